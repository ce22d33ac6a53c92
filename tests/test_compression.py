import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "compression.py"
sys.path.insert(0, str(ROOT / "benches"))

import compression  # noqa: E402
from scripts import figures, run_script  # noqa: E402

KNOWN = [(-40, 12.0), (-30, 12.0), (-25, 11.8), (-20, 11.5), (-15, 10.5), (-10, 9.0)]


def write_table(path, rows, header="prf_dbm gain_db"):
    lines = [header] + [f"{power:g} {gain:g}" for power, gain in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments, env=None):
    return run_script(SCRIPT, *arguments, env=env)


def test_known_point():
    assert compression.compression_point(KNOWN) == (12.0, pytest.approx(-17.5, abs=1e-9))


def test_shuffled_rows(tmp_path):
    shuffled = [KNOWN[index] for index in (3, 5, 0, 4, 2, 1)]
    result = run(str(write_table(tmp_path / "table.txt", shuffled)))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"gain_ss_db": 12.0, "p1db_in_dbm": pytest.approx(-17.5, abs=1e-9)}


def test_small_signal_gain_is_lowest_level_not_largest():
    rows = [(-10, 9.0), (-20, 12.4), (-30, 12.1), (-40, 11.9), (-15, 10.0)]
    small_signal, p1db = compression.compression_point(rows)
    assert small_signal == 11.9
    assert p1db == pytest.approx(-20 + (12.4 - 10.9) / (12.4 - 10.0) * 5, abs=1e-9)


def test_columns_in_either_order(tmp_path):
    rows = [(gain, power) for power, gain in KNOWN]
    result = run(str(write_table(tmp_path / "table.txt", rows, header="gain_db prf_dbm")))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["p1db_in_dbm"] == pytest.approx(-17.5, abs=1e-9)


def test_point_on_a_row():
    rows = [(-40, 12.0), (-30, 11.6), (-20, 11.0), (-10, 9.0)]
    assert compression.compression_point(rows)[1] == pytest.approx(-20, abs=1e-9)


def test_first_crossing_is_taken():
    rows = [(-40, 12.0), (-30, 10.5), (-20, 11.5), (-10, 9.0)]
    assert compression.compression_point(rows)[1] == pytest.approx(-40 + 1 / 1.5 * 10, abs=1e-9)


def test_table_path_from_signoff_dir(tmp_path):
    write_table(tmp_path / "table.txt", KNOWN)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run("$SIGNOFF_DIR/table.txt", env=env)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["p1db_in_dbm"] == pytest.approx(-17.5, abs=1e-9)


def test_no_compression_exits_3(tmp_path):
    rows = [(-40, 12.0), (-30, 11.9), (-20, 11.6), (-10, 11.1)]
    result = run(str(write_table(tmp_path / "table.txt", rows)))
    assert result.returncode == 3
    assert "p1db" not in result.stdout
    assert figures(result.stdout) == {"gain_ss_db": 12.0}
    assert "within 1 dB" in result.stderr


@pytest.mark.parametrize("name, reason", [
    ("compression_garbled.txt", "non-numeric"),
    ("compression_wrong_header.txt", "header"),
    ("empty.txt", "empty"),
])
def test_garbled_tables_fail(name, reason):
    result = run(str(CASES / name))
    assert result.returncode not in (0, 3)
    assert result.stdout == ""
    assert reason in result.stderr


def test_two_rows_fail(tmp_path):
    result = run(str(write_table(tmp_path / "table.txt", KNOWN[:2])))
    assert result.returncode not in (0, 3)
    assert result.stdout == ""
    assert "rows" in result.stderr


def test_repeated_level_fails(tmp_path):
    result = run(str(write_table(tmp_path / "table.txt", KNOWN + [(-20, 11.4)])))
    assert result.returncode not in (0, 3)
    assert result.stdout == ""


def test_missing_table_fails(tmp_path):
    result = run(str(tmp_path / "absent.txt"))
    assert result.returncode not in (0, 3)
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_no_argument_fails():
    result = run()
    assert result.returncode != 0
    assert result.stdout == ""
