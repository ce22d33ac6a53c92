import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import noisefig  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "noisefig.py")
CASES = os.path.join(HERE, "cases")
PATTERN = r"\.xifbuf\.|^onoise_r\.xdut\.xcore\.xquad\.xrlp\."


def write(path, entries):
    with open(path, "w") as handle:
        for name, value in entries.items():
            handle.write(f"{name} = {value:.6e}\n")


def point(source, gm, load, buffer):
    entries = {"frequency": 1e9}
    entries["onoise_rsp"] = source
    entries["onoise_rsp_thermal"] = source
    entries["onoise_rsn"] = source
    entries["onoise.m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt"] = gm
    entries["onoise.m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt.id"] = gm
    entries["onoise_r.xdut.xcore.xquad.xrlp.rbody"] = load
    entries["onoise_r.xdut.xcore.xquad.xrlp.rbody_thermal"] = load
    entries["onoise.m.xdut.xifbuf.xm9.msky130_fd_pr__nfet_01v8_lvt"] = buffer
    entries["onoise.m.xdut.xifbuf.xm9.msky130_fd_pr__nfet_01v8_lvt.1overf"] = 0.0
    entries["onoise_spectrum"] = math.sqrt(2 * source ** 2 + gm ** 2 + load ** 2 + buffer ** 2)
    return entries


def run(tmp_path, rf, if_, transfer=(1.0, 1.0)):
    write(tmp_path / "noise_rf.txt", rf)
    write(tmp_path / "noise_if.txt", if_)
    write(tmp_path / "transfer.txt", {"h_rf": transfer[0], "h_if": transfer[1]})
    with open(os.path.join(CASES, "noise_netlist_schematic.spice")) as handle:
        (tmp_path / "cells.spice").write_text(handle.read())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def test_known_factor(tmp_path):
    rf = point(source=1e-9, gm=1e-9, load=0.5e-9, buffer=0.5e-9)
    if_ = point(source=0.1e-9, gm=0.1e-9, load=1e-9, buffer=1e-9)
    # (2 + 1 + (pi/2)^2 * 2) / 2 in units of 1e-18
    expected = (2 + 1 + (math.pi / 2) ** 2 * 2) / 2
    result = run(tmp_path, rf, if_)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "nf_dsb_db"
    assert float(value) == pytest.approx(10 * math.log10(expected), abs=1e-3)


def test_filtered_output_stage_is_referred_back(tmp_path):
    # the output share at the IF is referred back by (h_rf / h_if)**2: a filter that passes a
    # quarter of the current's transfer at the RF shrinks it 16 times
    rf = point(source=1e-9, gm=1e-9, load=0.5e-9, buffer=0.5e-9)
    if_ = point(source=0.1e-9, gm=0.1e-9, load=1e-9, buffer=1e-9)
    expected = (2 + 1 + (math.pi / 2) ** 2 * 2 / 16) / 2
    result = run(tmp_path, rf, if_, transfer=(25.0, 100.0))
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(10 * math.log10(expected), abs=1e-3)


@pytest.mark.parametrize("case, prefix", [
    ("noise_netlist_schematic.spice", "onoise_r.xdut.xcore.xquad.xrlp."),
    ("noise_netlist_extracted.spice", "onoise_r.xdut.xcore.x9.")])
def test_loads_found_by_their_nodes(case, prefix):
    pattern = noisefig.load_pattern(os.path.join(CASES, case))
    assert noisefig.re.search(pattern, prefix + "rbody")
    # the gate resistors and the ones on the supply alone are not loads
    for other in ("onoise_r.xdut.xcore.xgm.xrgnp.rbody", "onoise_r.xdut.xcore.x14.x0.rbody",
                  "onoise_r.xdut.xcore.x16.x0.rbody", "onoise_r.xdut.xbiasn.xr.rbody"):
        assert not noisefig.re.search(pattern, other)


def test_netlist_without_loads_fails():
    with pytest.raises(noisefig.MeasureError):
        noisefig.load_pattern(os.path.join(CASES, "noise_unparsed.txt"))


@pytest.mark.parametrize("text", ["h_rf = 1.0\n", "h_rf = 1.0\nh_if = 0\n", "h_rf = x\nh_if = 1\n"])
def test_bad_transfer_fails(tmp_path, text):
    path = tmp_path / "transfer.txt"
    path.write_text(text)
    with pytest.raises(noisefig.MeasureError):
        noisefig.read_transfer(str(path))


@pytest.mark.parametrize("missing", ["transfer.txt", "cells.spice"])
def test_missing_bench_file_fails(tmp_path, missing):
    good = point(source=1e-9, gm=1e-9, load=1e-9, buffer=1e-9)
    run(tmp_path, good, good)
    os.remove(tmp_path / missing)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_output_stage_is_scaled_not_dropped():
    rf = point(source=1e-9, gm=0, load=0, buffer=0)
    quiet = point(source=1e-12, gm=0, load=1e-9, buffer=0)
    loud = point(source=1e-12, gm=0, load=2e-9, buffer=0)
    small = noisefig.noise_factor(rf, quiet, PATTERN)
    large = noisefig.noise_factor(rf, loud, PATTERN)
    assert small == pytest.approx(1 + (math.pi / 2) ** 2 / 2)
    assert large == pytest.approx(1 + 4 * (math.pi / 2) ** 2 / 2)


def test_sub_parts_are_not_counted_twice():
    totals = noisefig.device_totals(point(source=1e-9, gm=2e-9, load=0, buffer=0))
    assert "onoise_rsp_thermal" not in totals
    assert "onoise.m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt.id" not in totals
    assert "onoise_r.xdut.xcore.xquad.xrlp.rbody_thermal" not in totals
    assert "onoise.m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt" in totals


def test_missing_device_is_caught():
    entries = point(source=1e-9, gm=2e-9, load=1e-9, buffer=1e-9)
    del entries["onoise.m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt"]
    del entries["onoise.m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt.id"]
    with pytest.raises(noisefig.MeasureError):
        noisefig.device_totals(entries)


@pytest.mark.parametrize("case", ["noise_garbled.txt", "noise_unparsed.txt"])
def test_garbled_input_fails(tmp_path, case):
    good = point(source=1e-9, gm=1e-9, load=1e-9, buffer=1e-9)
    run(tmp_path, good, good)
    with open(os.path.join(HERE, "cases", case)) as handle:
        (tmp_path / "noise_rf.txt").write_text(handle.read())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "nf_dsb_db" not in result.stdout


def test_missing_file_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_source_fails():
    rf = point(source=1e-9, gm=1e-9, load=1e-9, buffer=1e-9)
    del rf["onoise_rsn"]
    with pytest.raises(noisefig.MeasureError):
        noisefig.noise_factor(rf, rf, PATTERN)


def test_no_output_stage_fails():
    rf = point(source=1e-9, gm=1e-9, load=1e-9, buffer=1e-9)
    with pytest.raises(noisefig.MeasureError):
        noisefig.noise_factor(rf, rf, pattern="nothing-matches")
