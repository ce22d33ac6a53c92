import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "losweep.py"
sys.path.insert(0, str(ROOT / "benches"))

import losweep  # noqa: E402
from scripts import run_script  # noqa: E402

LEVELS = [1, 0.8, 0.6, 0.5, 0.4, 0.3, 0.2]


def write_run(folder, gains, corner="tt", resistance=50):
    for level, gain in gains.items():
        run = folder / f"{corner}_loamp_{float(level)}_rlo_{float(resistance)}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"gain_db = {gain}\nif_mv = 40.1\n")
    return folder


def sweep(folder, levels="1,0.8,0.6,0.5,0.4,0.3,0.2", resistances="50", corners="tt"):
    return run_script(SCRIPT, str(folder), "--corners", corners, "--levels", levels,
                      "--resistances", resistances)


def test_known_table(tmp_path):
    write_run(tmp_path, dict(zip(LEVELS, [12.0, 11.9, 11.6, 11.2, 11.1, 10.1, 8.0])))
    write_run(tmp_path, dict(zip(LEVELS, [11.0, 10.7, 10.1, 9.7, 9.0, 7.9, 5.5])), resistance=1500)
    result = sweep(tmp_path, resistances="50,1500")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "corner rlo_ohm 1 0.8 0.6 0.5 0.4 0.3 0.2 least_loamp",
        "tt 50 12.0000 11.9000 11.6000 11.2000 11.1000 10.1000 8.0000 0.4",
        "tt 1500 11.0000 10.7000 10.1000 9.7000 9.0000 7.9000 5.5000 0.6",
    ]


@pytest.mark.parametrize("order", ["1,0.8,0.6,0.5,0.4,0.3,0.2", "0.2,0.3,0.4,0.5,0.6,0.8,1"])
def test_levels_in_either_order(tmp_path, order):
    write_run(tmp_path, dict(zip(LEVELS, [12.0, 11.9, 11.6, 11.2, 11.1, 10.1, 8.0])))
    result = sweep(tmp_path, levels=order)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1].split()[-1] == "0.4"


def test_gain_above_reference_counts_too():
    assert losweep.least_level({1.0: 12.0, 0.8: 13.5, 0.6: 12.2}) == 1.0
    assert losweep.least_level({0.6: 12.2, 0.8: 13.5, 1.0: 12.0}) == 1.0


def test_dip_that_recovers_stops_the_search():
    gains = {1.0: 12.0, 0.8: 10.7, 0.6: 11.8, 0.5: 11.5, 0.4: 9.0}
    assert losweep.least_level(gains) == 1.0


def test_exactly_one_db_is_within():
    assert losweep.least_level({1.0: 12.0, 0.5: 11.0, 0.4: 10.99}) == 0.5


def test_levels_above_reference_are_not_searched():
    assert losweep.least_level({1.2: 15.0, 1.0: 12.0, 0.5: 11.5}) == 0.5


def test_missing_run_fails_and_keeps_the_rest(tmp_path):
    gains = dict(zip(LEVELS, [12.0, 11.9, 11.6, 11.2, 11.1, 10.1, 8.0]))
    write_run(tmp_path, {level: gain for level, gain in gains.items() if level != 0.3})
    result = sweep(tmp_path)
    assert result.returncode == 1
    assert "tt_loamp_0.3_rlo_50.0/post.log" in result.stderr
    assert result.stdout.splitlines()[1] == "tt 50 12.0000 11.9000 11.6000 11.2000 11.1000 - 8.0000 -"


def test_missing_resistance_fails(tmp_path):
    write_run(tmp_path, dict(zip(LEVELS, [12.0] * 7)))
    result = sweep(tmp_path, resistances="50,1500")
    assert result.returncode == 1
    assert "rlo_1500.0" in result.stderr


@pytest.mark.parametrize("text, reason", [
    ("gain_db = nan\n", "non-finite"),
    ("gain_db = high\n", "gives gain_db as 'high'"),
    ("if_mv = 40\n", "0 times"),
    ("gain_db = 12\ngain_db = 11\n", "2 times"),
])
def test_garbled_log_fails(tmp_path, text, reason):
    write_run(tmp_path, {1: 12.0, 0.5: 11.5})
    (tmp_path / "tt_loamp_0.5_rlo_50.0" / "post.log").write_text(text)
    result = sweep(tmp_path, levels="1,0.5")
    assert result.returncode == 1
    assert reason in result.stderr


def test_levels_without_reference_fail(tmp_path):
    write_run(tmp_path, {0.8: 12.0, 0.5: 11.5})
    result = sweep(tmp_path, levels="0.8,0.5")
    assert result.returncode == 1
    assert "reference loamp 1" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("levels", ["1,half", "1,0.5,0.5", ""])
def test_garbled_levels_fail(tmp_path, levels):
    result = sweep(tmp_path, levels=levels)
    assert result.returncode == 1
    assert "levels" in result.stderr and result.stdout == ""
