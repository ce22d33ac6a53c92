import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "ifspectrum.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import ifspectrum  # noqa: E402
from scripts import run_script  # noqa: E402
from test_intermod import lines_record  # noqa: E402
from test_spectrum import uneven_grid, write_record  # noqa: E402

# volts at 10, 15, 5 and 20 MHz
AMPLITUDES = (0.1, 0.05, 0.002, 0.0005)


@pytest.fixture(scope="module")
def grid():
    return uneven_grid(300e-9, seed=23, smallest=1e-12, largest=9e-12)


def record(path, time, amplitudes):
    columns = {name: value for name, value in lines_record(time, amplitudes).items() if name != "time"}
    return write_record(path, time, columns)


def table(stdout):
    lines = stdout.splitlines()
    return lines[0].split(), {float(line.split()[0]): [float(v) for v in line.split()[1:]]
                              for line in lines[1:]}


def test_known_lines_in_two_records(tmp_path, grid):
    first = record(tmp_path / "first.txt", grid, AMPLITUDES)
    second = record(tmp_path / "second.txt", grid, tuple(reversed(AMPLITUDES)))
    result = run_script(SCRIPT, f"transistor={first}", f"model={second}")
    assert result.returncode == 0, result.stderr
    header, rows = table(result.stdout)
    assert header == ["if_mhz", "transistor_dbv", "model_dbv"]
    assert sorted(rows) == [5, 10, 15, 20, 25, 30, 35, 40, 45, 50]
    for frequency, amplitude, swapped in zip((10, 15, 5, 20), AMPLITUDES, reversed(AMPLITUDES)):
        assert rows[frequency][0] == pytest.approx(20 * math.log10(amplitude), abs=0.05)
        assert rows[frequency][1] == pytest.approx(20 * math.log10(swapped), abs=0.05)
    # the lines that are not there stay far below the smallest one
    assert max(rows[frequency][0] for frequency in (25, 30, 35, 40, 45, 50)) < -100


def test_silent_line_is_printed_at_the_floor():
    assert ifspectrum.dbv(0.0) == ifspectrum.FLOOR_DBV
    assert ifspectrum.dbv(1.0) == 0.0


def test_coarse_record_fails(tmp_path):
    time = np.linspace(0, 300e-9, 30001)
    path = record(tmp_path / "coarse.txt", time, AMPLITUDES)
    result = run_script(SCRIPT, f"model={path}")
    assert result.returncode == 1 and "time step" in result.stderr and result.stdout == ""


def test_missing_record_fails(tmp_path, grid):
    first = record(tmp_path / "first.txt", grid, AMPLITUDES)
    result = run_script(SCRIPT, f"transistor={first}", f"model={tmp_path / 'none.txt'}")
    assert result.returncode == 1 and "cannot read" in result.stderr and result.stdout == ""


def test_argument_without_name_fails(tmp_path, grid):
    first = record(tmp_path / "first.txt", grid, AMPLITUDES)
    result = run_script(SCRIPT, str(first))
    assert result.returncode == 1 and "NAME=FILE" in result.stderr
