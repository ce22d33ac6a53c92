import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "modelbench.py"
sys.path.insert(0, str(ROOT / "benches"))

import modelbench  # noqa: E402
from scripts import run_script  # noqa: E402

ENV = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}


def test_sources_of_the_cells():
    sources = modelbench.cell_sources(CASES / "model_netlist_cells.spice")
    assert sources == {"petfold_core": "extracted", "petfold_lobuf": "schematic",
                       "petfold_biasn": "schematic", "petfold_biasp": "schematic",
                       "petfold_ifbuf": "schematic"}


def test_netlist_without_a_cell_fails(tmp_path):
    text = (CASES / "model_netlist_cells.spice").read_text().replace("* petfold_ifbuf", "* buffer")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(modelbench.BenchError, match="does not hold petfold_ifbuf"):
        modelbench.cell_sources(path)


def test_gain_deck_is_the_gain_bench():
    deck = modelbench.gain_deck(ENV).splitlines()
    bench = (ROOT / "benches" / "gain.sp").read_text().splitlines()
    assert deck[:3] == [bench[0], ".include /run/header.spice", ".include /run/cells.spice"]
    assert deck[3:] == [line.replace("wrdata gain.txt", "wrdata record.txt") for line in bench[1:]]


def test_short_runs_save_the_whole_window():
    deck = modelbench.onetone_deck(ENV, -30)
    assert "tran 9.8e-12 1.3e-07 2.9e-08 9.8e-12" in deck
    assert ".param prf_dbm=-30 loamp=1" in deck


def test_two_tone_deck_sets_the_second_tone_after_the_match():
    lines = modelbench.twotone_deck(ENV).splitlines()
    assert lines.index(".param vemf2={vemf}") > lines.index(".include benches/match.inc")
    assert ".param frf2=2.53e+09" in lines


def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = run_script(SCRIPT, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "run the bench through signoff" in result.stderr
