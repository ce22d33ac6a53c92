import pathlib
import statistics
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "seeds.py"
sys.path.insert(0, str(ROOT / "benches"))

import seeds  # noqa: E402
from scripts import run_script  # noqa: E402

OFFSETS = [1.5, -4.0, 2.5, 0.25]


def write_run(folder, values, extra="", prefix="tt"):
    for seed, value in enumerate(values, start=1):
        sample = folder / f"{prefix}_sample_{seed}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(
            f"offset_mv = {value}\nlo_leak_dbm = -70\n{extra}quad_ma = 1.2\nquad_ma = 1.1\n")
    return folder


def write_gain_run(folder, gains, prefix="tt_loamp_1.0"):
    for seed, gain in enumerate(gains, start=1):
        sample = folder / f"{prefix}_sample_{seed}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(f"gain_db = {gain}\nif_mv = 18.2\n")
    return folder


def summary(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def test_known_statistics(tmp_path):
    result = run_script(SCRIPT, str(write_run(tmp_path, OFFSETS)), "4")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:5] == ["seed offset_mv", "1 1.5", "2 -4", "3 2.5", "4 0.25"]
    figures = summary(result.stdout)
    assert float(figures["mean"]) == pytest.approx(0.0625)
    assert float(figures["sigma"]) == pytest.approx(statistics.stdev(OFFSETS), rel=1e-5)
    assert figures["worst"] == "-4" and figures["worst_seed"] == "2"


def test_worst_by_magnitude_in_either_order():
    assert seeds.statistics([(1, 3.0), (2, -3.5)])[2:] == (-3.5, 2)
    assert seeds.statistics([(1, -3.5), (2, 3.0)])[2:] == (-3.5, 1)
    assert seeds.statistics([(1, -2.0), (2, 3.0)])[2:] == (3.0, 2)


def test_missing_sample_fails(tmp_path):
    result = run_script(SCRIPT, str(write_run(tmp_path, OFFSETS)), "5")
    assert result.returncode == 1
    assert "tt_sample_5" in result.stderr and result.stdout == ""


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, [1.0, "nan"])
    result = run_script(SCRIPT, str(tmp_path), "2")
    assert result.returncode == 1 and "non-finite" in result.stderr


def test_figure_given_twice_fails(tmp_path):
    write_run(tmp_path, [1.0, 2.0], extra="offset_mv = 3\n")
    result = run_script(SCRIPT, str(tmp_path), "2")
    assert result.returncode == 1 and "2 times" in result.stderr


def test_one_sample_gives_no_sigma(tmp_path):
    result = run_script(SCRIPT, str(write_run(tmp_path, [1.0])), "1")
    assert result.returncode == 1 and "no sigma" in result.stderr


GAINS = [12.1, 11.8, 12.4]


def test_gain_samples_with_swept_parameter(tmp_path):
    write_gain_run(tmp_path, GAINS)
    result = run_script(SCRIPT, str(tmp_path), "3", "--figure", "gain_db", "--prefix", "tt_loamp_1.0",
                        "--worst", "least")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:4] == ["seed gain_db", "1 12.1", "2 11.8", "3 12.4"]
    figures = summary(result.stdout)
    assert float(figures["mean"]) == pytest.approx(statistics.mean(GAINS))
    assert float(figures["sigma"]) == pytest.approx(statistics.stdev(GAINS), rel=1e-5)
    assert figures["worst"] == "11.8" and figures["worst_seed"] == "2"


def test_least_and_greatest_in_either_order():
    assert seeds.statistics([(1, 12.1), (2, 11.8)], "least")[2:] == (11.8, 2)
    assert seeds.statistics([(1, 11.8), (2, 12.1)], "least")[2:] == (11.8, 1)
    assert seeds.statistics([(1, 12.1), (2, 11.8)], "greatest")[2:] == (12.1, 1)
    assert seeds.statistics([(1, 11.8), (2, 12.1)], "greatest")[2:] == (12.1, 2)


def test_wrong_prefix_fails(tmp_path):
    write_gain_run(tmp_path, GAINS)
    result = run_script(SCRIPT, str(tmp_path), "3", "--figure", "gain_db")
    assert result.returncode == 1
    assert "tt_sample_1" in result.stderr and result.stdout == ""


def test_garbled_gain_fails(tmp_path):
    write_gain_run(tmp_path, [12.1, "12,4"])
    result = run_script(SCRIPT, str(tmp_path), "2", "--figure", "gain_db", "--prefix", "tt_loamp_1.0")
    assert result.returncode == 1 and "'12,4'" in result.stderr
