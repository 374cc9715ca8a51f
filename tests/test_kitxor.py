"""No cell of ours equals a kit cell (diff/poly/li1/met1 XOR after aligning the 81/4 box),
and the checker flags a kit cell passed off as ours, also mirrored."""
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import ROOT, require_kit
from test_postsim import built
from itemweave.verify.kitxor import kit_xor
from itemweave.verify.tools import kit_gds

CELLS = sorted((ROOT / "cells").glob("*.sp"))


@pytest.fixture(autouse=True)
def _tools():
    require_kit(kit_gds)


def _fake(kit_cell: str, out: Path, name: str, trans=kdb.Trans.R0, damage=False) -> Path:
    """A kit cell copied (flattened) under our name into its own GDS."""
    kit = kdb.Layout()
    kit.read(str(kit_gds()))
    ly = kdb.Layout()
    ly.dbu = kit.dbu
    dst = ly.create_cell(name)
    src = kit.cell(kit_cell)
    for li in kit.layer_indexes():
        info = kit.get_info(li)
        reg = kdb.Region(src.begin_shapes_rec(li))
        if not reg.is_empty():
            dst.shapes(ly.layer(info)).insert(reg.transformed(kdb.Trans(trans)))
    if damage:   # one extra li1 square
        dst.shapes(ly.layer(67, 20)).insert(kdb.Box(0, 1200, 170, 1370))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


@pytest.mark.parametrize("kit_cell", ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfxtp_1"])
def test_kit_copy_is_flagged(kit_cell, work):
    g = _fake(kit_cell, work / "copy.gds", "sky130_iw_sc_hd__fake_1")
    r = kit_xor(g, "sky130_iw_sc_hd__fake_1")
    assert not r.ok, r.detail
    assert (kit_cell, "R0") in r.equal, r.equal
    assert f"equal to kit cell {kit_cell} (orientation R0)" in r.detail, r.detail


def test_mirrored_kit_copy_is_flagged(work):
    g = _fake("sky130_fd_sc_hd__a21oi_1", work / "mirror.gds", "sky130_iw_sc_hd__fake_2", kdb.Trans.M90)
    r = kit_xor(g, "sky130_iw_sc_hd__fake_2")
    assert not r.ok, r.detail
    assert ("sky130_fd_sc_hd__a21oi_1", "MY") in r.equal, r.equal
    assert "equal to kit cell sky130_fd_sc_hd__a21oi_1 (orientation MY)" in r.detail, r.detail


def test_changed_kit_copy_is_not_equal(work):
    """One li1 square more: no longer equal (the definition is 'identical shapes')."""
    g = _fake("sky130_fd_sc_hd__nand2_1", work / "changed.gds", "sky130_iw_sc_hd__fake_3", damage=True)
    r = kit_xor(g, "sky130_iw_sc_hd__fake_3")
    assert r.ok, r.detail


@pytest.mark.parametrize("sp", CELLS, ids=[p.stem.replace("sky130_iw_sc_hd__", "") for p in CELLS])
def test_our_cell_is_no_kit_copy(sp):
    gds, name = built(sp)
    x = kit_xor(gds, name)
    print(x.line())
    assert x.ok, x.detail
