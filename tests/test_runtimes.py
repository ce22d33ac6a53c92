import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "runtimes.py"
sys.path.insert(0, str(ROOT / "benches"))

from scripts import run_script  # noqa: E402


def tool(folder, name, start, end, command="ngspice -b run.sp"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.log.cmd").write_text(command)
    (folder / f"{name}.log").write_text("")
    os.utime(folder / f"{name}.log.cmd", (start, start))
    os.utime(folder / f"{name}.log", (end, end))


def rows(stdout):
    found = {}
    for line in stdout.splitlines()[1:-1]:
        fields = line.split()
        found[" ".join(fields[:-3])] = (int(fields[-3]), float(fields[-2]))
    return found


def tree(root):
    tool(root / "petfold" / "spec" / "gain" / "tt", "run", 1000, 1100)
    tool(root / "petfold" / "spec" / "gain" / "ss_cold", "run", 1000, 1300)
    tool(root / "petfold" / "spec" / "gain" / "ss_cold", "post", 1300, 1302)
    tool(root / "petfold" / "spec" / "op" / "tt", "run", 1000, 1010)
    model = root / "petfold" / "spec" / "model" / "tt"
    tool(model, "command", 1000, 1100)
    for name, start, end in (("gain", 1000, 1080), ("twotone", 1000, 1090)):
        (model / name).mkdir()
        (model / name / "run.sp").write_text("")
        (model / name / "run.log").write_text("")
        os.utime(model / name / "run.sp", (start, start))
        os.utime(model / name / "run.log", (end, end))
    fault = root / "petfold" / "faults" / "startup_injector"
    tool(fault, "run", 1000, 1500, command="cd copy && signoff run signoff/petfold.toml --only x")
    tool(fault / "run" / "spec" / "startup" / "tt", "run", 1000, 1040)
    tool(root / "core" / "cells" / "petfold_core", "extract", 1000, 1006)
    return root


def test_known_times(tmp_path):
    result = run_script(SCRIPT, str(tree(tmp_path)))
    assert result.returncode == 0, result.stderr
    found = rows(result.stdout)
    assert found["petfold bench gain"] == (3, 402)
    assert found["petfold bench op"] == (1, 10)
    assert found["petfold bench model"] == (2, 170)
    assert found["petfold fault startup_injector"] == (1, 40)
    assert found["core layout petfold_core"] == (1, 6)
    assert result.stdout.splitlines()[1].split()[:3] == ["petfold", "bench", "gain"]
    assert result.stdout.splitlines()[-1] == "single-threaded run time = 10.5 min"


def test_missing_log_fails(tmp_path):
    tree(tmp_path)
    (tmp_path / "petfold" / "spec" / "op" / "tt" / "run.log").unlink()
    result = run_script(SCRIPT, str(tmp_path))
    assert result.returncode == 1 and "has no run.log" in result.stderr


def test_log_older_than_start_fails(tmp_path):
    tool(tmp_path / "petfold" / "spec" / "op" / "tt", "run", 1000, 900)
    result = run_script(SCRIPT, str(tmp_path))
    assert result.returncode == 1 and "older" in result.stderr


def test_empty_or_missing_folder_fails(tmp_path):
    result = run_script(SCRIPT, str(tmp_path))
    assert result.returncode == 1 and "no tool run" in result.stderr
    result = run_script(SCRIPT, str(tmp_path / "absent"))
    assert result.returncode == 1 and "not a folder" in result.stderr
