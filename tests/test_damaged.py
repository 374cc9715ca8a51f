"""Damaged copies of real cells must be caught (tests/cases/damaged/cases.json; Specification
S8.8, and S4.8 for the latch):
(a) li1 spacing below li.3 -> both DRC decks; (b) the only contact of an output
diffusion removed -> LVS; (c) two inputs of an asymmetric cell swapped -> LVS and the
post-layout simulation (also D with GATE on dlxtp_1, S4.8); (d) an inner net cut -> LVS and the simulation.
Each case first runs the same checks on the undamaged cell, which must pass them; each
failure must name the planted fault: the DRC rule, the net without its contact, the two
swapped pins (and a vector where they differ), the one inner net cut."""
import json
from pathlib import Path

import pytest

from conftest import ROOT, lvs_report, require_tools
from itemweave.build import build
from itemweave.verify import damage

CASES = json.loads((Path(__file__).parent / "cases" / "damaged" / "cases.json").read_text())["cases"]
LAYERS = {"li1": damage.LI1, "met1": damage.MET1}


@pytest.fixture(autouse=True)
def _tools():
    require_tools("magic", "klayout", "netgen", "ngspice", "iverilog", "vvp")


def _checks(gds: Path, name: str, sp: Path, wanted: list[str], work: Path) -> dict:
    from itemweave.verify.lvs import lvs
    from itemweave.verify.postsim import postsim
    from itemweave.verify.signoff import check_drc
    out = {}
    kinds = sorted({w.split()[-1] for w in wanted if " drc " in w})
    if kinds:
        for r in check_drc(gds, name, work / "drc", kinds=kinds):
            out[r.check] = (r.ok, r.detail)
    if "lvs" in wanted:
        out["lvs"] = lvs(gds, name, sp, work / "lvs")
    for c in ("tt", "ss"):
        if f"postsim {c}" in wanted:
            r = postsim(gds, name, sp, c, work / "postsim")
            out[f"postsim {c}"] = (r.ok, r.detail, r.mismatch)
    return {k: v for k, v in out.items() if k in wanted}


def _lvs_names_the_fault(case: dict, rpt: Path, sp: Path) -> None:
    """The netgen report of the damaged copy names what was planted, and only that."""
    from itemweave.netlist import read_spice
    r = lvs_report(rpt)
    ref_nets = {n for n in r["nets"] if not n.startswith("layout:")}
    why = f"{case['id']}: {rpt}: pins {sorted(r['pins'])}, nets {sorted(r['nets'])}, final {r['final']}"
    if case["damage"] == "remove_contact":       # the net loses the devices behind the contact
        assert ref_nets == {case["args"]["net"]}, why
    elif case["damage"] == "swap_labels":        # the netlists match, the two pins do not
        assert r["pins"] == {case["args"]["a"], case["args"]["b"]} and ref_nets == set(), why
    elif case["damage"] == "cut_net":            # one net of the schematic, not a port, falls apart
        assert len(ref_nets) == 1 and not ref_nets & set(read_spice(sp).ports), why
    else:
        raise AssertionError(f"{case['id']}: no LVS expectation for damage {case['damage']}")


@pytest.mark.parametrize("case", CASES, ids=[c["id"] for c in CASES])
def test_damaged_copy_is_caught(case, work):
    sp = ROOT / "cells" / f"sky130_iw_sc_hd__{case['cell']}.sp"
    r = build(sp, work)
    name = r.cell.name
    args = dict(case["args"])
    if "layer" in args:
        args["layer"] = LAYERS[args["layer"]]
    bad_gds = work / "damaged" / f"{name}.gds"
    what = getattr(damage, case["damage"])(r.gds, name, bad_gds, **args)
    print(f"{case['id']}: {what}")

    good = _checks(r.gds, name, sp, case["must_fail"], work / "good")
    assert all(v[0] for v in good.values()), f"undamaged {name} already fails: {good}"

    bad = _checks(bad_gds, name, sp, case["must_fail"], work / "bad")
    assert set(bad) == set(case["must_fail"])
    missed = [k for k, v in bad.items() if v[0]]
    assert not missed, f"{case['id']} ({what}) not caught by {missed}: {bad}"
    for k, v in bad.items():
        print(f"  {k}: {v[1]}")
        if " drc " in k and case.get("rule"):
            assert case["rule"] in v[1], f"{k} did not report {case['rule']}: {v[1]}"
        if k == "lvs":
            _lvs_names_the_fault(case, work / "bad" / "lvs" / f"{name}.lvs.rpt", sp)
        if k.startswith("postsim"):
            assert v[2] is not None, f"{k}: no mismatching vector named: {v[1]}"
            if case["damage"] == "swap_labels":   # only a vector where the swapped inputs differ shows it
                a, b = case["args"]["a"], case["args"]["b"]
                assert v[2].inputs[a] != v[2].inputs[b], f"{k}: {v[1]}"


def test_damage_keeps_the_original(work):
    """The damage functions write a copy and leave the source GDS alone."""
    sp = ROOT / "cells" / "sky130_iw_sc_hd__inv_1.sp"
    r = build(sp, work)
    before = r.gds.read_bytes()
    damage.remove_contact(r.gds, r.cell.name, work / "x" / "a.gds", "Y")
    damage.cut_spacing(r.gds, r.cell.name, work / "x" / "b.gds")
    assert r.gds.read_bytes() == before
    assert (work / "x" / "a.gds").read_bytes() != before



def planted_missing(cases: list[dict], cells_dir: Path) -> list[str]:
    """What the damaged cases lack of Specification S8.8 (in the layout: a spacing cut below the rule,
    the only contact of a node removed, two inputs of an asymmetric cell swapped, an inner node cut)
    and of S4.8 (every latch of cells_dir, @seq latch, with its D swapped with its enable, caught by
    LVS and by the simulation against the model at tt and ss)."""
    kinds = {c["damage"] for c in cases}
    out = [f"no {k} case" for k in ("cut_spacing", "remove_contact", "swap_labels", "cut_net") if k not in kinds]
    swaps = {(c["cell"], frozenset((c["args"]["a"], c["args"]["b"]))): set(c["must_fail"])
             for c in cases if c["damage"] == "swap_labels"}
    latches = 0
    for sp in sorted(Path(cells_dir).glob("sky130_iw_sc_hd__*.sp")):
        for line in sp.read_text().splitlines():
            if line.startswith("* @seq latch"):
                latches += 1
                pins = dict(w.split("=", 1) for w in line.split()[3:])
                cell = sp.stem.split("__", 1)[1]
                if not {"lvs", "postsim tt", "postsim ss"} <= swaps.get((cell, frozenset((pins["D"], pins["enable"]))), set()):
                    out.append(f"{cell}: no {pins['D']}/{pins['enable']} swap caught by LVS and post-layout simulation")
    return out + ([] if latches else [f"no latch (@seq latch) in {cells_dir}"])


def test_planted_faults_of_the_specification():
    """The cases hold every planted fault of S8.8 made in the layout (the LEF pin and the Liberty
    delay are damaged in tests/test_views.py, test_block.py and test_liberty.py) and the S4.8 swap
    for every latch; without the latch's case, the latch is named."""
    assert planted_missing(CASES, ROOT / "cells") == []
    without = [c for c in CASES if c["id"] != "swap_D_GATE_dlxtp_1"]
    assert planted_missing(without, ROOT / "cells") == ["dlxtp_1: no D/GATE swap caught by LVS and post-layout simulation"]
    no_cut = [c for c in CASES if c["damage"] != "cut_net"]
    assert planted_missing(no_cut, ROOT / "cells") == ["no cut_net case"]
