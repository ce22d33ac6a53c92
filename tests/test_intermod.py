import math
import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "intermod.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import intermod  # noqa: E402
from scripts import GARBLED_RECORDS, figures, run_script  # noqa: E402
from spectrum import MeasurementError  # noqa: E402
from test_spectrum import uneven_grid, write_record  # noqa: E402

FRF1 = 2.51e9
FRF2 = 2.515e9
FLO = 2.5e9
FIF1, FIF2, FLOW, FHIGH = 10e6, 15e6, 5e6, 20e6

# cubic with a gain of 4 and an IIP3 of -9 dBm in available differential volts
A1 = 4.0
IIP3_DBM = -9.0
A_IIP3 = math.sqrt(200 * 1e-3 * 10 ** (IIP3_DBM / 10))
A3 = -4 / 3 * A1 / A_IIP3 ** 2


def emf(dbm):
    return math.sqrt(200 * 1e-3 * 10 ** (dbm / 10))


def run(*arguments, env=None):
    return run_script(SCRIPT, *arguments, env=env)


def source(time, emf1, emf2):
    tones = emf1 * np.sin(2 * np.pi * FRF1 * time) + emf2 * np.sin(2 * np.pi * FRF2 * time + 0.4)
    return {"emfp": tones, "emfn": -tones}


def output(time, differential, settling=0.05):
    # unsettled start, lo feedthrough, rf leakage, common mode and offset around the wanted output
    settled = time >= time[-1] - 201e-9
    differential = np.where(settled, differential, differential + settling * np.cos(2 * np.pi * 7e6 * time))
    differential = (differential + 40e-3 * np.cos(2 * np.pi * FLO * time + 1.1)
                    + 15e-3 * np.sin(2 * np.pi * 5.01e9 * time)
                    + 5e-3 * np.cos(2 * np.pi * FRF1 * time + 0.7) + 3e-3)
    common = 1.05 + 20e-3 * np.cos(2 * np.pi * FLO * time)
    return {"ifp": common + differential / 2, "ifn": common - differential / 2}


def cubic_record(time, emf1, emf2, a1=A1, a3=A3):
    # the available voltage of each tone, moved to its IF, through y = a1 x + a3 x^3
    x = emf1 * np.cos(2 * np.pi * FIF1 * time + 0.3) + emf2 * np.cos(2 * np.pi * FIF2 * time - 0.8)
    return dict(source(time, emf1, emf2), **output(time, a1 * x + a3 * x ** 3), time=time)


def cubic_iip3(emf1, emf2, a1=A1, a3=A3):
    # exact tone amplitudes of the cubic, with the compression of each fundamental
    pin = (intermod.dbm(emf1, 100) + intermod.dbm(emf2, 100)) / 2
    fundamental1 = abs(a1 * emf1 + a3 * (0.75 * emf1 ** 3 + 1.5 * emf1 * emf2 ** 2))
    fundamental2 = abs(a1 * emf2 + a3 * (0.75 * emf2 ** 3 + 1.5 * emf2 * emf1 ** 2))
    low = abs(0.75 * a3 * emf1 ** 2 * emf2)
    high = abs(0.75 * a3 * emf2 ** 2 * emf1)
    return min(pin + 10 * math.log10(fundamental1 / low), pin + 10 * math.log10(fundamental2 / high))


def lines_record(time, amplitudes, level_dbm=-25):
    # output built tone by tone, amplitudes in volts at 10, 15, 5 and 20 MHz
    differential = sum(amplitude * np.cos(2 * np.pi * frequency * time + phase)
                       for (frequency, phase), amplitude in zip(
                           ((FIF1, 0.3), (FIF2, -0.8), (FLOW, 1.9), (FHIGH, -2.4)), amplitudes))
    level = emf(level_dbm)
    return dict(source(time, level, level), **output(time, differential), time=time)


@pytest.fixture(scope="module")
def grid():
    # steps up to 9 ps, as the bench's 5 ps limit gives, within the measurement's limit of 9.9 ps
    return uneven_grid(300e-9, seed=17, smallest=1e-12, largest=9e-12)


def test_known_cubic_at_low_level(tmp_path, grid):
    level = emf(-35)
    path = write_record(tmp_path / "twotone.txt", grid, {
        name: value for name, value in cubic_record(grid, level, level).items() if name != "time"})
    result = run("--file", str(path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["iip3_dbm"] == pytest.approx(cubic_iip3(level, level), abs=0.02)
    assert values["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.1)
    assert values["pin_dbm"] == pytest.approx(-35, abs=0.01)
    assert values["if_mv"] == pytest.approx(A1 * level * 1e3, rel=0.02)
    assert values["im3_low_dbc"] == pytest.approx(2 * (-35 - IIP3_DBM), abs=0.2)
    assert values["im3_high_dbc"] == pytest.approx(2 * (-35 - IIP3_DBM), abs=0.2)


@pytest.mark.parametrize("a3", [A3, -A3])
def test_cubic_at_bench_level_either_sign(grid, a3):
    level = emf(-25)
    values = intermod.measure_intermod(cubic_record(grid, level, level, a3=a3), FRF1, FRF2, FLO, 200e-9, 100)
    assert values["iip3_dbm"] == pytest.approx(cubic_iip3(level, level, a3=a3), abs=0.02)
    assert values["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.4)


@pytest.mark.parametrize("stronger", [1, 2])
def test_unequal_tones_either_way(grid, stronger):
    strong, weak = emf(-34), emf(-40)
    emf1, emf2 = (strong, weak) if stronger == 1 else (weak, strong)
    values = intermod.measure_intermod(cubic_record(grid, emf1, emf2), FRF1, FRF2, FLO, 200e-9, 100)
    assert values["pin_dbm"] == pytest.approx(-37, abs=0.01)
    assert values["iip3_dbm"] == pytest.approx(cubic_iip3(emf1, emf2), abs=0.05)
    assert values["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.1)


def test_output_polarity_does_not_matter(grid):
    level = emf(-25)
    record = cubic_record(grid, level, level)
    swapped = dict(record, ifp=record["ifn"], ifn=record["ifp"])
    expected = intermod.measure_intermod(record, FRF1, FRF2, FLO, 200e-9, 100)
    assert intermod.measure_intermod(swapped, FRF1, FRF2, FLO, 200e-9, 100) == pytest.approx(expected)


@pytest.mark.parametrize("amplitudes, worst", [
    ((0.1, 0.1, 1e-3, 1e-4), "low"),
    ((0.1, 0.1, 1e-4, 1e-3), "high"),
])
def test_worst_product_is_taken(grid, amplitudes, worst):
    values = intermod.measure_intermod(lines_record(grid, amplitudes), FRF1, FRF2, FLO, 200e-9, 100)
    assert values["im3_low_dbc"] == pytest.approx(20 * math.log10(amplitudes[2] / 0.1), abs=0.01)
    assert values["im3_high_dbc"] == pytest.approx(20 * math.log10(amplitudes[3] / 0.1), abs=0.01)
    # -25 dBm a tone and a product 40 dB down
    assert values["iip3_dbm"] == pytest.approx(-5, abs=0.01)
    assert values[f"im3_{worst}_dbc"] == pytest.approx(-40, abs=0.01)


def test_product_is_referred_to_its_own_fundamental(grid):
    values = intermod.measure_intermod(lines_record(grid, (0.1, 0.01, 1e-3, 1e-4)), FRF1, FRF2, FLO, 200e-9, 100)
    assert values["im3_low_dbc"] == pytest.approx(-40, abs=0.01)
    assert values["im3_high_dbc"] == pytest.approx(-40, abs=0.01)
    assert values["iip3_dbm"] == pytest.approx(-5, abs=0.01)


def test_tones_named_in_either_order(grid):
    record = lines_record(grid, (0.1, 0.1, 1e-3, 1e-4))
    values = intermod.measure_intermod(record, FRF2, FRF1, FLO, 200e-9, 100)
    assert values["iip3_dbm"] == pytest.approx(-5, abs=0.01)
    assert values["im3_low_dbc"] == pytest.approx(-40, abs=0.01)


def test_reads_signoff_dir(tmp_path, grid):
    record = lines_record(grid, (0.1, 0.1, 1e-3, 1e-3))
    write_record(tmp_path / "twotone.txt", grid, {name: record[name] for name in intermod.COLUMNS})
    result = run(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == {"iip3_dbm", "pin_dbm", "if_mv", "im3_low_dbc", "im3_high_dbc"}


def test_window_too_short_for_the_low_product(tmp_path, grid):
    record = lines_record(grid, (0.1, 0.1, 1e-3, 1e-3))
    path = write_record(tmp_path / "twotone.txt", grid, {name: record[name] for name in intermod.COLUMNS})
    result = run("--file", str(path), "--window", "100e-9")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "whole number" in result.stderr


def test_coarse_time_step_fails(tmp_path):
    time = uneven_grid(300e-9, seed=23)
    record = lines_record(time, (0.1, 0.1, 1e-3, 1e-3))
    path = write_record(tmp_path / "twotone.txt", time, {name: record[name] for name in intermod.COLUMNS})
    result = run("--file", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "time step" in result.stderr


def test_record_shorter_than_window_fails(tmp_path):
    time = uneven_grid(150e-9, seed=19, smallest=1e-12, largest=9e-12)
    record = lines_record(time, (0.1, 0.1, 1e-3, 1e-3))
    path = write_record(tmp_path / "twotone.txt", time, {name: record[name] for name in intermod.COLUMNS})
    result = run("--file", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "shorter than" in result.stderr


@pytest.mark.parametrize("amplitudes", [(0.1, 0.1, 0.0, 1e-3), (0.1, 0.1, 1e-3, 1e-6)])
def test_product_too_small_fails(grid, amplitudes):
    with pytest.raises(MeasurementError, match="IM3 product"):
        intermod.measure_intermod(lines_record(grid, amplitudes), FRF1, FRF2, FLO, 200e-9, 100)


def test_linear_output_fails(grid):
    level = emf(-25)
    with pytest.raises(MeasurementError, match="IM3 product"):
        intermod.measure_intermod(cubic_record(grid, level, level, a3=0.0), FRF1, FRF2, FLO, 200e-9, 100)


def test_missing_input_tone_fails(tmp_path, grid):
    level = emf(-25)
    record = dict(cubic_record(grid, level, level), **source(grid, level, 0.0))
    path = write_record(tmp_path / "twotone.txt", grid, {name: record[name] for name in intermod.COLUMNS})
    result = run("--file", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no tone at 2.515e+09" in result.stderr


def test_missing_if_tone_fails(grid):
    record = lines_record(grid, (0.1, 0.0, 1e-3, 1e-3))
    with pytest.raises(MeasurementError, match="no tone at 1.5e"):
        intermod.measure_intermod(record, FRF1, FRF2, FLO, 200e-9, 100)


def test_colliding_frequencies_fail(grid):
    record = lines_record(grid, (0.1, 0.1, 1e-3, 1e-3))
    with pytest.raises(MeasurementError, match="distinct"):
        intermod.measure_intermod(record, FRF1, FRF2, 2.5125e9, 200e-9, 100)


@pytest.mark.parametrize("name, reason", GARBLED_RECORDS)
def test_garbled_records_fail(name, reason):
    result = run("--file", str(CASES / name))
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


def test_record_without_if_column_fails(tmp_path, grid):
    record = lines_record(grid, (0.1, 0.1, 1e-3, 1e-3))
    path = write_record(tmp_path / "twotone.txt", grid, {name: record[name] for name in ("ifp", "emfp", "emfn")})
    result = run("--file", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "lacks column ifn" in result.stderr


def test_missing_record_fails(tmp_path):
    result = run("--file", str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_missing_signoff_dir_fails(tmp_path):
    result = run(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("a3, sign", [(A3, -1), (-A3, 1)])
def test_product_sign_known_answer(grid, a3, sign):
    level = emf(-25)
    record = cubic_record(grid, level, level, a3=a3)
    measured, cosines = intermod.product_signs(record, FRF1, FRF2, FLO, 200e-9)
    assert measured == sign
    assert cosines == pytest.approx([sign, sign], abs=1e-3)


@pytest.mark.parametrize("a3, sign", [(A3, -1), (-A3, 1)])
def test_product_sign_with_tones_named_in_either_order(grid, a3, sign):
    level = emf(-25)
    record = cubic_record(grid, level, level, a3=a3)
    assert intermod.product_signs(record, FRF2, FRF1, FLO, 200e-9)[0] == sign


@pytest.mark.parametrize("a3, sign", [(A3, -1), (-A3, 1)])
def test_product_sign_with_tones_below_the_lo(grid, a3, sign):
    # 2.49 and 2.485 GHz fall at the same IF lines as the record's tones, mirrored
    level = emf(-25)
    record = cubic_record(grid, level, level, a3=a3)
    assert intermod.product_signs(record, 2 * FLO - FRF1, 2 * FLO - FRF2, FLO, 200e-9)[0] == sign


def test_product_sign_ignores_output_polarity(grid):
    level = emf(-25)
    record = cubic_record(grid, level, level)
    swapped = dict(record, ifp=record["ifn"], ifn=record["ifp"])
    assert intermod.product_signs(swapped, FRF1, FRF2, FLO, 200e-9)[0] == -1


def test_product_in_quadrature_fails(grid):
    # products a quarter period out of phase with the cubic's
    time = grid
    level = emf(-25)
    record = cubic_record(time, level, level, a3=0.0)
    phase1, phase2 = 0.3, -0.8
    extra = 1e-3 * (np.cos(2 * np.pi * FLOW * time + 2 * phase1 - phase2 + np.pi / 2)
                    + np.cos(2 * np.pi * FHIGH * time + 2 * phase2 - phase1 + np.pi / 2))
    record = dict(record, ifp=record["ifp"] + extra / 2, ifn=record["ifn"] - extra / 2)
    with pytest.raises(MeasurementError, match="quadrature"):
        intermod.product_signs(record, FRF1, FRF2, FLO, 200e-9)


def test_products_of_opposite_sign_fail(grid):
    time = grid
    level = emf(-25)
    record = cubic_record(time, level, level, a3=0.0)
    phase1, phase2 = 0.3, -0.8
    extra = 1e-3 * (np.cos(2 * np.pi * FLOW * time + 2 * phase1 - phase2)
                    - np.cos(2 * np.pi * FHIGH * time + 2 * phase2 - phase1))
    record = dict(record, ifp=record["ifp"] + extra / 2, ifn=record["ifn"] - extra / 2)
    with pytest.raises(MeasurementError, match="disagree"):
        intermod.product_signs(record, FRF1, FRF2, FLO, 200e-9)


def test_tones_across_the_lo_fail(grid):
    level = emf(-25)
    record = cubic_record(grid, level, level)
    with pytest.raises(MeasurementError, match="one side of the LO"):
        intermod.product_signs(record, FRF1, 2 * FLO - FRF2, FLO, 200e-9)
