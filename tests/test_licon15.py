"""layout/licon15.py on the GDS2 text cases of tests/cases (written by licon15_cases.sh) and on the
LO buffer drawn with the planted fault tests/faults/lobuf_npc_short.patch. The script needs the
klayout module, so it runs under $PYTHON_EXE, as in the Makefile."""

import os
import shutil
import subprocess

from scripts import ROOT

PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CHECK = ROOT / "layout" / "licon15.py"
CASES = ROOT / "tests" / "cases"


def run(*paths):
    return subprocess.run([PYTHON_EXE, str(CHECK), *map(str, paths)], capture_output=True, text=True, cwd=ROOT)


def test_enclosure_of_exactly_0p1_um_passes():
    result = run(CASES / "licon15_exact.gds.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "1 poly contacts checked, 0 problems" in result.stdout


def test_enclosure_of_0p05_um_fails_at_its_place():
    result = run(CASES / "licon15_short.gds.txt")
    assert result.returncode == 1
    assert "1 poly contacts checked, 1 problems" in result.stdout
    assert "by 0.050 um, under 0.1 um, at (0.395, 0.250)" in result.stdout


def test_contact_outside_npc_fails():
    result = run(CASES / "licon15_uncovered.gds.txt")
    assert result.returncode == 1
    assert "poly contact not covered by npc at (0.285, 0.250)" in result.stdout


def test_file_without_poly_contact_fails():
    result = run(CASES / "licon15_no_contact.gds.txt")
    assert result.returncode == 1
    assert "holds no poly contact" in result.stdout


def test_two_top_cells_fail():
    result = run(CASES / "licon15_two_tops.gds.txt")
    assert result.returncode == 1
    assert "has 2 top cells" in result.stdout


def test_garbled_and_missing_files_fail():
    for path in (CASES / "licon15_garbled.gds.txt", CASES / "no_such_file.gds"):
        result = run(path)
        assert result.returncode == 1, path
        assert "can't read" in result.stdout, path


def test_no_file_named_fails():
    assert run().returncode == 1


def test_one_failing_file_fails_the_run():
    result = run(CASES / "licon15_exact.gds.txt", CASES / "licon15_short.gds.txt")
    assert result.returncode == 1
    assert result.stdout.startswith("PASS")


def test_planted_npc_short_in_lo_buffer_fails(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "lobuf_npc_short.patch")],
                   cwd=tmp_path, check=True)
    gds = tmp_path / "petfold_lobuf.gds"
    subprocess.run([PYTHON_EXE, str(tmp_path / "layout" / "lobuf.py"), str(gds)], cwd=tmp_path, check=True,
                   capture_output=True)
    result = run(gds)
    assert result.returncode == 1
    assert "1 problems" in result.stdout
    assert "by 0.030 um, under 0.1 um, at (26.605, 5.005)" in result.stdout
