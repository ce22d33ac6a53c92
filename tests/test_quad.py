import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "spectrum.py"
sys.path.insert(0, str(ROOT / "benches"))

import spectrum  # noqa: E402

FLO = 2.5e9
VDD = 1.5
TAU = 50e-12


def lo_line(time, phase, centre=0.95, amplitude=0.28, edge=50e-12):
    # trapezoidal lo about centre with finite edges, high for the first half period when phase is 0
    position = ((time * FLO + phase) % 1.0) / FLO
    half = 0.5 / FLO
    rise = np.clip(position / edge, 0, 1)
    fall = np.clip((position - half) / edge, 0, 1)
    return centre + amplitude * (2 * (rise - fall) - 1)


def quad_record(side_p, side_n, load_p=460.0, load_n=440.0, stop=20e-9, step=1e-12, centre=0.95,
                amplitude=0.28):
    time = np.arange(0, stop + step / 2, step)
    logp = lo_line(time, 0.0, centre, amplitude)
    logn = lo_line(time, 0.5, centre, amplitude)
    share = (logp - logn + 2 * amplitude) / (4 * amplitude)
    into_p = share * side_p + (1 - share) * side_n
    into_n = share * side_n + (1 - share) * side_p
    outp = np.empty_like(time)
    outn = np.empty_like(time)
    outp[0] = VDD - load_p * into_p[0]
    outn[0] = VDD - load_n * into_n[0]
    decay = np.exp(-step / TAU)
    for index in range(1, len(time)):
        outp[index] = decay * outp[index - 1] + (1 - decay) * (VDD - load_p * into_p[index])
        outn[index] = decay * outn[index - 1] + (1 - decay) * (VDD - load_n * into_n[index])
    return {"time": time, "outp": outp, "outn": outn, "logp": logp, "logn": logn,
            "supply": np.full_like(time, VDD)}


# the load rc settles for about three time constants in a clean phase, so a starved side reads
# high by a few percent of the difference between the sides
@pytest.mark.parametrize("side_p, side_n, tolerance", [
    (1.2e-3, 0.8e-3, 0.02), (0.8e-3, 1.2e-3, 0.02), (0.1e-3, 1.0e-3, 0.05), (1.0e-3, 0.1e-3, 0.05)])
def test_sides_known_answer_both_orders(side_p, side_n, tolerance):
    values = spectrum.measure_quad(quad_record(side_p, side_n), FLO, 10e-9, 450.0)
    assert [name for name, _ in values] == ["quad_ma", "quad_ma"]
    assert values[0][1] == pytest.approx(side_p * 1e3, abs=tolerance)
    assert values[1][1] == pytest.approx(side_n * 1e3, abs=tolerance)


def test_nominal_resistor_scales_the_answer():
    record = quad_record(1.0e-3, 1.0e-3, load_p=450.0, load_n=450.0)
    nominal = spectrum.measure_quad(record, FLO, 10e-9, 450.0)
    doubled = spectrum.measure_quad(record, FLO, 10e-9, 900.0)
    assert nominal[0][1] == pytest.approx(1.0, abs=0.01)
    assert doubled[0][1] == pytest.approx(0.5, abs=0.01)


def test_command_line_prints_two_figures(tmp_path):
    record = quad_record(1.1e-3, 0.9e-3, stop=12e-9, step=2e-12)
    path = tmp_path / "quad.txt"
    names = ["time", "outp", "outn", "logp", "logn", "supply"]
    np.savetxt(path, np.column_stack([record[name] for name in names]), fmt="%.8e",
               header=" ".join(names), comments="")
    result = subprocess.run([sys.executable, str(SCRIPT), "quad", "--file", str(path), "--rl", "450"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["quad_ma", "quad_ma"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(1.1, abs=0.02)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(0.9, abs=0.02)


def test_coupled_peaks_do_not_set_the_high_level():
    record = quad_record(1.2e-3, 0.8e-3)
    peaks = (np.arange(len(record["time"])) % 400) == 10
    record["logp"] = np.where(peaks, 1.6, record["logp"])
    values = spectrum.measure_quad(record, FLO, 10e-9, 450.0)
    assert values[0][1] == pytest.approx(1.2, abs=0.02)
    assert values[1][1] == pytest.approx(0.8, abs=0.02)


@pytest.mark.parametrize("centre", [0.3, 0.95, 1.3])
def test_common_level_of_the_lines_does_not_matter(centre):
    values = spectrum.measure_quad(quad_record(1.2e-3, 0.8e-3, centre=centre), FLO, 10e-9, 450.0)
    assert values[0][1] == pytest.approx(1.2, abs=0.02)
    assert values[1][1] == pytest.approx(0.8, abs=0.02)


def test_swapped_lines_swap_the_sides():
    record = quad_record(1.2e-3, 0.8e-3)
    record["logp"], record["logn"] = record["logn"], record["logp"]
    values = spectrum.measure_quad(record, FLO, 10e-9, 450.0)
    assert values[0][1] == pytest.approx(0.8, abs=0.02)
    assert values[1][1] == pytest.approx(1.2, abs=0.02)


def test_still_lo_fails():
    record = quad_record(1.0e-3, 1.0e-3)
    record["logp"] = np.full_like(record["time"], 0.95)
    record["logn"] = np.full_like(record["time"], 0.95)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.measure_quad(record, FLO, 10e-9, 450.0)


def test_weak_lo_fails():
    record = quad_record(1.0e-3, 1.0e-3, amplitude=0.02)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.measure_quad(record, FLO, 10e-9, 450.0)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "quad.txt"
    time = np.arange(0, 12e-9, 2e-12)
    np.savetxt(path, np.column_stack([time, time, time]), fmt="%.8e", header="time outp outn",
               comments="")
    result = subprocess.run([sys.executable, str(SCRIPT), "quad", "--file", str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "quad_ma" not in result.stdout
