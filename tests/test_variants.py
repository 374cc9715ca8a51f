"""Library variants pass the full sign-off like the library itself: standard-Vt pull-ups
(sky130_iw_sc_hdsvt) and long-L pull-downs (sky130_iw_sc_hdlp), each against its derived
schematic: DRC (both decks, both contexts), LVS, post-layout simulation, kit XOR."""
import pytest

from conftest import ROOT, require_tools
from itemweave.build import build

CELLS = ["inv_1", "nand2_1", "aoi21_1", "dlxtp_1", "tdetff_1"]
VARIANTS = {"svt": dict(pullup_vt="svt"), "lp": dict(nmos_l=180, select="all")}


@pytest.fixture(autouse=True)
def _tools():
    require_tools("magic", "klayout", "netgen", "ngspice", "iverilog", "vvp")


@pytest.mark.parametrize("variant", sorted(VARIANTS))
@pytest.mark.parametrize("cell", CELLS)
def test_variant_signoff(cell, variant, work):
    from itemweave.verify.signoff import check_cell
    r = build(ROOT / "cells" / f"sky130_iw_sc_hd__{cell}.sp", work, **VARIANTS[variant])
    assert r.cell.name.startswith("sky130_iw_sc_hdsvt__" if variant == "svt" else "sky130_iw_sc_hdlp__")
    text = r.schematic.read_text()
    if variant == "svt":
        assert "pfet_01v8_hvt" not in text and not r.cell.layer_rects("hvtp")
    else:
        assert all(" l=0.18" in ln or " l=0.5" in ln or " l=1" in ln for ln in text.splitlines()
                   if "nfet_01v8" in ln)
    bad = [x.line() for x in check_cell(r.gds, r.cell.name, r.schematic, work / "signoff") if not x.ok]
    assert not bad, "\n".join(bad)
