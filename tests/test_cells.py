"""Every cell of cells/: built by the generator, DRC clean with both decks in a tap
sandwich and a two-row abutment array with kit neighbours, LVS clean against its netlist,
post-layout simulation equal to the Verilog model at tt and ss, unlike every kit cell.
Also a fixed set of random gates (the generator fuzz test; `make fuzz` runs more)."""
from pathlib import Path

import pytest

from conftest import ROOT, require_tools
from fuzzgates import write
from itemweave.build import build

CELLS = sorted((ROOT / "cells").glob("*.sp"))
FUZZ_SEEDS = [1, 3, 7, 11, 19, 23, 29, 42]


@pytest.fixture(autouse=True)
def _tools():
    require_tools("magic", "klayout", "netgen", "ngspice", "iverilog", "vvp")


def _signoff(sp: Path, work: Path):
    from itemweave.verify.signoff import check_cell
    r = build(sp, work)
    results = check_cell(r.gds, r.cell.name, sp, work / "signoff")
    bad = [x.line() for x in results if not x.ok]
    assert not bad, "\n".join(bad)
    assert {x.check for x in results} == {"magic drc sandwich", "klayout drc sandwich", "magic drc array",
                                          "klayout drc array", "lvs", "postsim tt", "postsim ss", "kit xor"}


@pytest.mark.parametrize("sp", CELLS, ids=[p.stem.replace("sky130_iw_sc_hd__", "") for p in CELLS])
def test_cell_signoff(sp, work):
    _signoff(sp, work)


@pytest.mark.parametrize("seed", FUZZ_SEEDS)
def test_fuzz_gate(seed, work):
    _signoff(write(seed, work / "sp"), work)
