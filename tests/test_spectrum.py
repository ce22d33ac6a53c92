import math
import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "spectrum.py"
sys.path.insert(0, str(ROOT / "benches"))

import spectrum  # noqa: E402
from scripts import GARBLED_RECORDS, figures, run_script  # noqa: E402

FIF = 10e6
FRF = 2.51e9
FLO = 2.5e9
EMF = math.sqrt(200 * 1e-3 * 10 ** (-40 / 10))


def uneven_grid(stop, seed, smallest=2e-12, largest=20e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop - smallest / 2]
    return np.append(time, stop)


def write_record(path, time, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [columns[name] for name in columns])
    header = " " + " ".join(f"{name:<15}" for name in names)
    np.savetxt(path, data, fmt="%.8e", header=header, comments="")
    return path


def run(*arguments, env=None):
    return run_script(SCRIPT, *arguments, env=env)


def gain_columns(time, if_amplitude=10e-3, settling_amplitude=25e-3):
    settled = time >= time[-1] - 100e-9
    amplitude = np.where(settled, if_amplitude, settling_amplitude)
    wanted = amplitude * np.cos(2 * np.pi * FIF * time + 0.3)
    unwanted = (40e-3 * np.cos(2 * np.pi * FLO * time + 1.1)
                + 15e-3 * np.sin(2 * np.pi * 5.01e9 * time)
                + 5e-3 * np.cos(2 * np.pi * FRF * time + 0.7)
                + 3e-3)
    common = 1.05 + 20e-3 * np.cos(2 * np.pi * FLO * time)
    emf = EMF * np.sin(2 * np.pi * FRF * time)
    return {
        "ifp": common + (wanted + unwanted) / 2,
        "ifn": common - (wanted + unwanted) / 2,
        "emfp": emf + 1e-3 * np.cos(2 * np.pi * FLO * time),
        "emfn": -emf,
    }


def offset_columns(time, offset=3.2e-3, leak_p=0.2e-3, leak_n=0.1e-3):
    settled = time >= time[-1] - 10e-9
    dc = np.where(settled, offset, -7e-3)
    ripple = 30e-3 * np.cos(2 * np.pi * FLO * time + 0.2) + 10e-3 * np.cos(2 * np.pi * 2 * FLO * time)
    return {
        "ifp": 1.05 + dc / 2 + ripple,
        "ifn": 1.05 - dc / 2,
        "lkp": 0.4 + leak_p * np.cos(2 * np.pi * FLO * time + 0.5) + 1e-3 * np.cos(2 * np.pi * 2 * FLO * time),
        "lkn": 0.4 + leak_n * np.cos(2 * np.pi * FLO * time + 2.0),
    }


@pytest.fixture(scope="module")
def gain_grid():
    return uneven_grid(200e-9, seed=7)


@pytest.fixture(scope="module")
def offset_grid():
    return uneven_grid(20e-9, seed=11)


def test_tone_amplitude_rejects_neighbours_on_uneven_grid():
    time = uneven_grid(120e-9, seed=3)
    signal = (0.3 * np.cos(2 * np.pi * FRF * time + 0.4)
              + 0.2 * np.cos(2 * np.pi * FLO * time)
              + 0.1 * np.sin(2 * np.pi * 5.01e9 * time)
              + 0.05 * np.cos(2 * np.pi * FIF * time)
              + 0.7)
    start = time[-1] - 100e-9
    assert spectrum.tone_amplitude(time, signal, FRF, start, time[-1]) == pytest.approx(0.3, rel=1e-3)
    assert spectrum.tone_amplitude(time, signal, FLO, start, time[-1]) == pytest.approx(0.2, rel=1e-3)
    assert spectrum.tone_amplitude(time, signal, FIF, start, time[-1]) == pytest.approx(0.05, rel=1e-3)


@pytest.mark.parametrize("phase", [0.4, 2.9, -1.7])
def test_tone_phasor_known_phase(phase):
    time = uneven_grid(120e-9, seed=4)
    start = time[-1] - 100e-9
    signal = (0.05 * np.cos(2 * np.pi * FIF * (time - start) + phase)
              + 0.2 * np.cos(2 * np.pi * FLO * time) + 0.7)
    phasor = spectrum.tone_phasor(time, signal, FIF, start, time[-1])
    assert abs(phasor) == pytest.approx(0.05, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(phase, abs=1e-3)


def test_window_mean_ignores_lo_ripple():
    time = uneven_grid(20e-9, seed=5)
    signal = 3.2e-3 + 0.1 * np.cos(2 * np.pi * FLO * time + 0.9)
    assert spectrum.window_mean(time, signal, 10e-9, 20e-9) == pytest.approx(3.2e-3, abs=1e-5)


def test_gain_known_answer(tmp_path, gain_grid):
    path = write_record(tmp_path / "gain.txt", gain_grid, gain_columns(gain_grid))
    result = run("gain", "--file", str(path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_db"] == pytest.approx(20 * math.log10(10e-3 / EMF), abs=0.05)
    assert values["gain_db"] == pytest.approx(6.99, abs=0.05)
    assert values["if_mv"] == pytest.approx(10.0, rel=5e-3)


def test_gain_ignores_output_polarity(gain_grid):
    columns = gain_columns(gain_grid, if_amplitude=20e-3)
    swapped = dict(columns, ifp=columns["ifn"], ifn=columns["ifp"])
    record = dict(swapped, time=gain_grid)
    values = spectrum.measure_gain(record, FIF, FRF, FLO, 100e-9)
    assert values["gain_db"] == pytest.approx(20 * math.log10(20e-3 / EMF), abs=0.05)


def test_gain_reads_signoff_dir(tmp_path, gain_grid):
    write_record(tmp_path / "gain.txt", gain_grid, gain_columns(gain_grid))
    result = run("gain", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == {"gain_db", "if_mv"}


def test_gain_accepts_ngspice_vector_names(tmp_path, gain_grid):
    columns = {f"v({name})": value for name, value in gain_columns(gain_grid).items()}
    path = write_record(tmp_path / "gain.txt", gain_grid, columns)
    result = run("gain", "--file", str(path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_db"] == pytest.approx(6.99, abs=0.05)


@pytest.mark.parametrize("offset, expected", [(3.2e-3, 3.2), (-3.2e-3, -3.2)])
def test_offset_sign(tmp_path, offset_grid, offset, expected):
    path = write_record(tmp_path / "offset.txt", offset_grid, offset_columns(offset_grid, offset=offset))
    result = run("offset", "--file", str(path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["offset_mv"] == pytest.approx(expected, abs=0.01)


def test_offset_swapped_outputs(tmp_path, offset_grid):
    columns = offset_columns(offset_grid)
    swapped = dict(columns, ifp=columns["ifn"], ifn=columns["ifp"])
    path = write_record(tmp_path / "offset.txt", offset_grid, swapped)
    result = run("offset", "--file", str(path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["offset_mv"] == pytest.approx(-3.2, abs=0.01)


@pytest.mark.parametrize("leak_p, leak_n, expected", [
    (0.2e-3, 0.1e-3, -63.0103),
    (0.1e-3, 0.2e-3, -63.0103),
    (0.2e-3, 0.0, -63.9794),
    (0.0, 0.2e-3, -63.9794),
])
def test_lo_leakage_sums_both_resistors(offset_grid, leak_p, leak_n, expected):
    record = dict(offset_columns(offset_grid, leak_p=leak_p, leak_n=leak_n), time=offset_grid)
    values = spectrum.measure_offset(record, FLO, 10e-9, 50.0)
    assert values["lo_leak_dbm"] == pytest.approx(expected, abs=0.05)


def test_lo_leakage_follows_source_resistor(offset_grid):
    record = dict(offset_columns(offset_grid), time=offset_grid)
    values = spectrum.measure_offset(record, FLO, 10e-9, 25.0)
    assert values["lo_leak_dbm"] == pytest.approx(-63.0103 + 3.0103, abs=0.05)


def flatness_columns(time, low_amplitude, reference_amplitude):
    # 2 MHz and 10 MHz IF tones from rf tones at 2.502 and 2.51 GHz, with lo feedthrough
    low = low_amplitude * np.cos(2 * np.pi * 2e6 * time + 0.8)
    reference = reference_amplitude * np.cos(2 * np.pi * FIF * time - 1.2)
    feedthrough = 40e-3 * np.cos(2 * np.pi * FLO * time + 1.1)
    emf = EMF * (np.sin(2 * np.pi * 2.502e9 * time) + np.sin(2 * np.pi * FRF * time + 0.5))
    return {
        "ifp": 1.05 + (low + reference + feedthrough) / 2,
        "ifn": 1.05 - (low + reference + feedthrough) / 2,
        "emfp": emf,
        "emfn": -emf,
    }


@pytest.fixture(scope="module")
def flatness_grid():
    return uneven_grid(520e-9, seed=13, smallest=5e-12, largest=40e-12)


FLATNESS = ("--fif", "2e6", "--frf", "2.502e9", "--fif2", "10e6", "--frf2", "2.51e9")


@pytest.mark.parametrize("low, reference", [(10e-3, 10e-3), (5e-3, 10e-3), (10e-3, 5e-3)])
def test_flatness_known_answer(tmp_path, flatness_grid, low, reference):
    path = write_record(tmp_path / "flatness.txt", flatness_grid, flatness_columns(flatness_grid, low, reference))
    result = run("flatness", "--file", str(path), *FLATNESS)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_db"] == pytest.approx(20 * math.log10(low / EMF), abs=0.05)
    assert values["gain_ref_db"] == pytest.approx(20 * math.log10(reference / EMF), abs=0.05)
    assert values["flatness_db"] == pytest.approx(abs(20 * math.log10(low / reference)), abs=0.05)


def test_flatness_of_equal_tones_fails(tmp_path, flatness_grid):
    path = write_record(tmp_path / "flatness.txt", flatness_grid, flatness_columns(flatness_grid, 1e-2, 1e-2))
    result = run("flatness", "--file", str(path), "--fif", "10e6", "--frf", "2.51e9")
    assert result.returncode != 0
    assert "must differ" in result.stderr


def test_flatness_short_record_fails(tmp_path, gain_grid):
    path = write_record(tmp_path / "flatness.txt", gain_grid, flatness_columns(gain_grid, 1e-2, 1e-2))
    result = run("flatness", "--file", str(path), *FLATNESS)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "shorter than" in result.stderr


@pytest.mark.parametrize("name, reason", GARBLED_RECORDS)
def test_flatness_garbled_files_fail(name, reason):
    result = run("flatness", "--file", str(CASES / name), *FLATNESS)
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


@pytest.mark.parametrize("name, reason", GARBLED_RECORDS)
def test_garbled_files_fail(name, reason):
    result = run("gain", "--file", str(CASES / name))
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


def test_missing_file_fails(tmp_path):
    result = run("gain", "--file", str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_missing_signoff_dir_fails(tmp_path):
    result = run("offset", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert result.stdout == ""


def test_decreasing_time_fails(tmp_path, offset_grid):
    time = offset_grid.copy()
    time[[500, 501]] = time[[501, 500]]
    path = write_record(tmp_path / "offset.txt", time, offset_columns(offset_grid))
    result = run("offset", "--file", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not increasing" in result.stderr


def test_repeated_time_fails(tmp_path, offset_grid):
    time = offset_grid.copy()
    time[300] = time[299]
    path = write_record(tmp_path / "offset.txt", time, offset_columns(offset_grid))
    result = run("offset", "--file", str(path))
    assert result.returncode != 0
    assert "not increasing" in result.stderr


def test_record_shorter_than_window_fails(tmp_path):
    time = uneven_grid(90e-9, seed=13)
    path = write_record(tmp_path / "gain.txt", time, gain_columns(time))
    result = run("gain", "--file", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "shorter than" in result.stderr


def test_requested_window_longer_than_record_fails(tmp_path, offset_grid):
    path = write_record(tmp_path / "offset.txt", offset_grid, offset_columns(offset_grid))
    result = run("offset", "--file", str(path), "--window", "30e-9")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "shorter than" in result.stderr


def test_too_few_points_fails(tmp_path):
    time = np.linspace(0, 200e-9, 10)
    path = write_record(tmp_path / "gain.txt", time, gain_columns(time))
    result = run("gain", "--file", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "points" in result.stderr


def test_coarse_time_step_fails(tmp_path):
    time = np.linspace(0, 200e-9, 2001)
    path = write_record(tmp_path / "gain.txt", time, gain_columns(time))
    result = run("gain", "--file", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "time step" in result.stderr


def test_window_of_partial_periods_fails(tmp_path, offset_grid):
    path = write_record(tmp_path / "offset.txt", offset_grid, offset_columns(offset_grid))
    result = run("offset", "--file", str(path), "--window", "9.9e-9")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "whole number" in result.stderr


WAKE_START = 100.05e-9


def wake_columns(time, amplitudes, vdd=1.5):
    # one amplitude for each 100 ns window after EN crosses half the supply, and a dc step at the edge
    en = vdd * np.clip((time - 100e-9) / 0.1e-9, 0, 1)
    index = np.clip(np.floor((time - WAKE_START) / 100e-9), 0, len(amplitudes) - 1).astype(int)
    awake = time >= WAKE_START
    amplitude = np.where(awake, np.asarray(amplitudes)[index], 0.5e-3)
    wanted = amplitude * np.cos(2 * np.pi * FIF * (time - WAKE_START) + 0.6)
    unwanted = (40e-3 * np.cos(2 * np.pi * FLO * time + 1.1) * awake
                + 5e-3 * np.cos(2 * np.pi * FRF * time + 0.7)
                + np.where(awake, 3e-3, -20e-3))
    return {
        "ifp": 1.05 + (wanted + unwanted) / 2,
        "ifn": 1.05 - (wanted + unwanted) / 2,
        "en": en,
    }


@pytest.fixture(scope="module")
def wake_grid():
    time = uneven_grid(702e-9, seed=17)
    return time[time >= 95e-9]


@pytest.mark.parametrize("ratios, wake_ns", [
    ([0.1, 0.5, 0.9, 0.97, 1.0, 1.0], 300),
    ([0.1, 0.3, 0.6, 0.8, 0.95, 1.0], 400),
    ([0.96, 1.02, 0.99, 1.0, 1.0, 1.0], 0),
])
def test_wake_known_answer(tmp_path, wake_grid, ratios, wake_ns):
    amplitudes = [10e-3 * ratio for ratio in ratios]
    path = write_record(tmp_path / "wake.txt", wake_grid, wake_columns(wake_grid, amplitudes))
    result = run("wake", "--file", str(path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = [20 * math.log10(ratio) for ratio in ratios]
    windows = [values[f"window_{start}_{start + 100}_ns_db"] for start in range(0, 600, 100)]
    assert windows == pytest.approx(expected, abs=0.02)
    assert values["wake_ns"] == wake_ns
    shortfalls = [values[f"shortfall_{start}_{start + 100}_ns_db"] for start in range(0, 400, 100)]
    assert shortfalls == pytest.approx([-level for level in expected[:4]], abs=0.02)


def test_wake_band_follows_tolerance(tmp_path, wake_grid):
    columns = wake_columns(wake_grid, [10e-3 * ratio for ratio in [0.1, 0.5, 0.9, 0.97, 1.0, 1.0]])
    path = write_record(tmp_path / "wake.txt", wake_grid, columns)
    result = run("wake", "--file", str(path), "--tolerance", "1")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["wake_ns"] == 200


def test_wake_not_settled_fails(tmp_path, wake_grid):
    columns = wake_columns(wake_grid, [10e-3 * ratio for ratio in [0.1, 0.3, 0.5, 0.7, 0.8, 1.0]])
    path = write_record(tmp_path / "wake.txt", wake_grid, columns)
    result = run("wake", "--file", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not settled" in result.stderr


def test_wake_short_record_fails(tmp_path, wake_grid):
    time = wake_grid[wake_grid <= 550e-9]
    path = write_record(tmp_path / "wake.txt", time, wake_columns(time, [10e-3] * 6))
    result = run("wake", "--file", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "4 windows" in result.stderr


@pytest.mark.parametrize("level, reason", [(0.0, "ends low"), (1.5, "already high")])
def test_wake_without_enable_edge_fails(tmp_path, wake_grid, level, reason):
    columns = dict(wake_columns(wake_grid, [10e-3] * 6), en=np.full(len(wake_grid), level))
    path = write_record(tmp_path / "wake.txt", wake_grid, columns)
    result = run("wake", "--file", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


def test_wake_missing_file_fails(tmp_path):
    result = run("wake", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


# the wake record has no emfn, so the records without an en column fail on that first
WAKE_REASONS = {"header_only.txt": "lacks column en", "missing_column.txt": "lacks column en"}


@pytest.mark.parametrize("name, reason", GARBLED_RECORDS)
def test_wake_garbled_files_fail(name, reason):
    result = run("wake", "--file", str(CASES / name))
    assert result.returncode != 0
    assert result.stdout == ""
    assert WAKE_REASONS.get(name, reason) in result.stderr
