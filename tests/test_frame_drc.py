"""Frames of 1, 2, 4 sites are DRC clean beside kit cells, with both decks; a planted fault is caught by both."""
import pytest

from conftest import require_tools
from itemweave.frame import frame
from itemweave.writers.gds import write_gds


@pytest.fixture(autouse=True)
def _tools():
    require_tools("magic", "klayout")


@pytest.mark.parametrize("kind", ["sandwich", "array"])
@pytest.mark.parametrize("n", [1, 2, 4])
def test_frame_drc_clean(n, kind, work):
    from itemweave.verify import context, drc
    c = frame(n)
    write_gds(work / f"{c.name}.gds", c)
    top = context.build(work / f"{c.name}.gds", c.name, kind, work / "ctx.gds")
    m, mr = drc.magic_drc(work / "ctx.gds", top, work / "magic")
    k, kr = drc.klayout_drc(work / "ctx.gds", top, work / "klayout")
    assert (m, mr) == (0, {})
    assert (k, kr) == (0, {})


def test_spacing_fault_caught_by_both_decks(work):
    """A li1 shape 0.10 um from the VGND rail (li.3 asks 0.17 um)."""
    from itemweave.rules import load
    from itemweave.verify import context, drc
    space = load().rule("li.3")
    c = frame(2, name="frame_damaged")
    rail_top = load().template("rails.VGND.li1_y")[1]
    gap = space - 70
    c.rect("li1", 300, rail_top + gap, 500, rail_top + gap + 340)
    write_gds(work / "d.gds", c)
    top = context.build(work / "d.gds", c.name, "sandwich", work / "ctx.gds")
    m, mr = drc.magic_drc(work / "ctx.gds", top, work / "magic")
    k, kr = drc.klayout_drc(work / "ctx.gds", top, work / "klayout")
    assert any("li.3" in r for r in mr), mr
    assert "li.3" in kr, kr
