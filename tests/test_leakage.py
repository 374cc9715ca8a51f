"""Leakage versions: LVS tells hvt and svt pull-ups apart, and hvt leaks less than svt.

- An svt cell relabelled hvt (its GDS with hvtp 78/44 drawn over the pull-ups, checked
  against the svt schematic) must fail LVS; so must the reverse (the hvt GDS with hvtp
  removed, against the hvt schematic).  The undamaged copies must pass, and the damaged
  extraction must really carry the other device model.
- The sleep-leakage bench (itemweave.verify.leakage: build + LVS + extraction of the hvt and
  svt versions, one ngspice thread a run) on a subset of cells covering every kind of state
  (inverting gate, stack, quiet pull-up states, latch, dual-edge flop) at tt 25 C with both
  model files, holds 100 ns to 100 ms and the check runs: hvt must be below svt in every
  state (ties only where no pull-up leaks), the step fine enough.  The full set runs in
  `make leakage` (and its main runs in make test's leakage stage).
- The gates of a figure, each tried just inside and just past its limit on synthetic
  readings: settled (5 %), held (10 % of VDD), the step check (1 %), the larger model file,
  the Liberty budget over the held holds, the sleep-leakage target (0.5x the kit's cell).

Times go to build/tests/leakage_times.txt.
"""
import time
from pathlib import Path

import pytest

from conftest import BUILD, ROOT, require_tools, sleep_run

HVTP = (78, 44)
NWELL, DIFF = (64, 20), (65, 20)
CELL = ROOT / "cells" / "sky130_iw_sc_hd__nand2_1.sp"
SUBSET = ["inv_1", "nand2_1", "dlxtp_1", "tdetff_1"]


def _times(line: str):
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / "leakage_times.txt", "a") as f:
        f.write(line + "\n")


def _edit_hvtp(gds: Path, top: str, out: Path, add: bool) -> Path:
    """A copy of gds with hvtp drawn over the p diffusion (add) or with every hvtp shape removed."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    li = ly.layer(*HVTP)
    if add:
        pdiff = (kdb.Region(cell.begin_shapes_rec(ly.layer(*DIFF)))
                 & kdb.Region(cell.begin_shapes_rec(ly.layer(*NWELL))))
        assert not pdiff.is_empty(), "no p diffusion found"
        assert kdb.Region(cell.begin_shapes_rec(li)).is_empty(), "the svt cell already has hvtp"
        cell.shapes(li).insert(pdiff.sized(180).merged())
    else:
        assert not kdb.Region(cell.begin_shapes_rec(li)).is_empty(), "the hvt cell has no hvtp"
        for c in [cell] + [ly.cell(i) for i in cell.called_cells()]:
            c.shapes(li).clear()
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def _models(spice: Path) -> set[str]:
    return {t for t in spice.read_text().split() if t.startswith("sky130_fd_pr__")}


@pytest.mark.parametrize("case", ["svt_relabelled_hvt", "hvt_relabelled_svt"])
def test_relabelled_threshold_fails_lvs(case, work):
    require_tools("magic", "netgen", "ngspice")
    from itemweave.build import build
    from itemweave.verify.lvs import extract, lvs
    t0 = time.monotonic()
    if case == "svt_relabelled_hvt":
        r = build(CELL, work / "b", pullup_vt="svt")     # svt GDS, svt schematic
        damaged = _edit_hvtp(r.gds, r.cell.name, work / "damaged" / r.gds.name, add=True)
        want, other = "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8"
    else:
        r = build(CELL, work / "b")                         # hvt GDS, hvt schematic
        damaged = _edit_hvtp(r.gds, r.cell.name, work / "damaged" / r.gds.name, add=False)
        want, other = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
    ok, reason = lvs(r.gds, r.cell.name, r.schematic, work / "lvs_clean")
    assert ok, f"undamaged {r.cell.name} must pass LVS: {reason}"
    ext = extract(damaged, r.cell.name, work / "ext_damaged")
    models = _models(ext)
    assert want in models and other not in models, f"damage did not change the pull-ups: {models}"
    ok, reason = lvs(damaged, r.cell.name, r.schematic, work / "lvs_damaged")
    assert not ok, f"{case}: LVS matched a cell whose pull-ups are {want} against a schematic with {other}"
    rpt = (work / "lvs_damaged" / f"{r.cell.name}.lvs.rpt").read_text()
    assert "(no matching element)" in rpt and want in rpt and other in rpt, "LVS failed for another reason"
    _times(f"{case}: {time.monotonic() - t0:.1f} s ({reason})")


def test_hvt_leaks_less_than_svt(work):
    """The sleep bench on a few cells at tt 25 C with both model files and its check runs (gmin, finer
    step): hvt below svt, the step fine enough, the static latch settled and held at every hold up to
    100 ms, the dual-edge flop's dynamic low drifting (Specification S11.2).  `make test` runs every cell at both
    corners (the main runs) in its leakage stage; `make leakage` adds the check runs."""
    require_tools("magic", "netgen", "ngspice")
    from itemweave.verify import leakage as L
    cells = [ROOT / "cells" / f"sky130_iw_sc_hd__{c}.sp" for c in SUBSET]
    t0 = time.monotonic()
    r = L.leakage(cells, work, corners=("tt",), jobs=4, checks=True, kit=False, variants=("hvt", "svt"))
    dt = time.monotonic() - t0
    _times(f"leakage subset {SUBSET}: {dt:.1f} s (prepare {r.seconds_prepare:.1f} s, ngspice "
           f"{r.seconds_sim:.1f} s, {r.n_instances} instances, {len(r.sims)} runs)")
    assert all(p.lvs_ok for p in r.preps), [(p.cell, p.lvs_reason) for p in r.preps if not p.lvs_ok]
    assert not L.violations(r), "\n".join(L.violations(r))
    assert not L.step_problems(r), L.step_problems(r)
    assert not L.figure_change(r, L.GMIN_CHECK)["flips"]
    # the figures are leakage, not simulator artefacts: every combinational total is positive and the
    # transient at the first hold agrees with the .op
    for p in r.points:
        if p.analysis == "tran" and p.state not in r.stored[p.base]:
            assert p.total > 0, p
    assert L.tran_vs_op(r)["max_rel"] < 0.05
    # a state where the pull-up leaks: svt at least 10x hvt
    inv = "sky130_iw_sc_hd__inv_1"
    assert r.figure(inv, "A=1", "svt", "tt").value > 10 * r.figure(inv, "A=1", "hvt", "tt").value
    # the static latch holds every state at every hold, settled; the dual-edge flop with its dynamic low
    # is not settled (or lost) at tt within 100 ms in some Q = 0 state
    lat, tff = "sky130_iw_sc_hd__dlxtp_1", "sky130_iw_sc_hd__tdetff_1"
    for s in r.states[lat]:
        assert r.figure(lat, s, "hvt", "tt").settled, (s, r.figure(lat, s, "hvt", "tt").status)
    assert any(not r.figure(tff, s, "hvt", "tt").settled for s in r.states[tff] if s.endswith("Q=0"))


# ---------------------------------------------------------------- the gates of a figure, both sides

def _run(per: dict, corner: str = "tt", fine: dict | None = None):
    """A Run of one cell, one state, version hvt, from readings per model file: [(total A, held)] per hold
    (and of its finer-step runs, `fine`)."""
    return sleep_run({("c", "hvt"): {"S": {corner: per}}}, fine and {("c", "hvt"): {"S": {corner: fine}}})


def _flat(x, n=4, last=None):
    return [(x, True)] * (n - 1) + [(last if last is not None else x, True)]


@pytest.mark.parametrize("moved, settled", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False),
                                            (0.05, True)])
def test_settling_gate_each_side(moved, settled):
    """Not settled when the total moves more than 5 % between the last two holds, up or down."""
    from itemweave.models import SETTLE_TOL
    assert SETTLE_TOL == 0.05
    last = 1e-12
    prev = last * (1 - moved)           # (last - prev) / last == moved
    r = _run({"combined": [(1e-12, True), (1e-12, True), (prev, True), (last, True)],
              "ngspice": _flat(0.5e-12)})
    f = r.figure("c", "S", "hvt", "tt")
    assert f.settled is settled, (moved, f.moved)
    assert (f.status == "") is settled and ("not settled" in f.status) is (not settled)


def test_figure_is_the_larger_file_either_way():
    for big, small in (("combined", "ngspice"), ("ngspice", "combined")):
        r = _run({big: _flat(3e-12), small: _flat(2e-12)})
        f = r.figure("c", "S", "hvt", "tt")
        assert f.value == 3e-12 and f.models == big and f.budget == 3e-12 and f.budget_models == big


def test_budget_is_the_largest_held_reading_and_lost_is_named():
    """The Liberty's figure (budget) is the largest reading at a held hold; a state lost in one file at
    the third hold has no steady value, names that hold and file, and its budget ignores the readings
    from the loss on (here the largest of all)."""
    from itemweave.verify import leakage as L
    h = L.CORNERS["tt"].holds
    r = _run({"combined": [(1e-12, True), (5e-12, True), (2e-12, True), (2e-12, True)],
              "ngspice": [(1e-12, True), (3e-12, True), (9e-9, False), (9e-9, False)]})
    f = r.figure("c", "S", "hvt", "tt")
    assert f.lost == (h[2], "ngspice") and f.value is None and not f.settled
    assert f.budget == 5e-12 and f.budget_models == "combined" and f.budget_hold == h[1]
    assert f.status == f"lost at {L.hold_label(h[2])} (ngspice)"
    # held everywhere: the steady value is the last hold's, the budget the largest earlier one
    r = _run({"combined": [(1e-12, True), (5e-12, True), (2e-12, True), (2e-12, True)],
              "ngspice": _flat(1e-12)})
    f = r.figure("c", "S", "hvt", "tt")
    assert f.value == 2e-12 and f.budget == 5e-12 and f.lost is None and f.settled


@pytest.mark.parametrize("off, ok", [(0.0999, True), (0.1, True), (0.1001, False)])
@pytest.mark.parametrize("level", [0, 1])
def test_held_level_gate_each_side(off, ok, level):
    """An output counts as holding its state within 10 % of VDD of its level, from either side."""
    from itemweave.verify import leakage as L
    vdd = 1.8
    v = (level - off if level else off) * vdd
    assert L.held({"Q": v}, {"Q": level}, vdd) is ok


@pytest.mark.parametrize("value, fault, met", [(0.5, "", True), (0.5001, "", False), (0.2, "Q lost in 1 state(s)", False)])
def test_sleep_target_each_side(tmp_path, value, fault, met):
    """targets.toml sleep-leakage: at most 0.5x the kit's cell, and no lost or unsettled state."""
    from itemweave import targets as T
    T.record("leakage", [{"figure": "sleep_leakage_ratio", "item": "inv_1 tt", "value": value, "fault": fault}],
             folder=tmp_path)
    rows = [x for x in T.evaluate(folder=tmp_path) if x.target.id == "sleep-leakage" and x.item == "inv_1 tt"]
    assert len(rows) == 1 and rows[0].met is met


@pytest.mark.parametrize("moved, ok", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_step_gate_each_side(moved, ok):
    """The finer-step runs may move a settled figure of 1 pA and more by at most 1 %, either way."""
    from itemweave.verify import leakage as L
    assert L.STEP_TOL == 0.01
    r = _run({"combined": _flat(2e-12), "ngspice": _flat(1e-12)},
             fine={"combined": _flat(2e-12 * (1 + moved)), "ngspice": _flat(1e-12)})
    assert (not L.step_problems(r)) is ok, L.step_problems(r)


def test_step_gate_status_change():
    """A state the finer step finds lost (or not settled) fails the step check whatever the numbers."""
    from itemweave.verify import leakage as L
    lost = [(2e-12, True), (2e-12, True), (2e-12, False), (2e-12, False)]
    moving = [(2e-12, True), (2e-12, True), (1e-12, True), (2e-12, True)]
    for bad in (lost, moving):
        r = _run({"combined": _flat(2e-12), "ngspice": _flat(1e-12)}, fine={"combined": bad, "ngspice": _flat(1e-12)})
        assert any("status changes" in x for x in L.step_problems(r)), L.step_problems(r)
    # and below 1 pA a change of the figure alone does not count (solver noise of femtoampere figures)
    r = _run({"combined": _flat(2e-13), "ngspice": _flat(1e-13)}, fine={"combined": _flat(3e-13), "ngspice": _flat(1e-13)})
    assert not L.step_problems(r)


@pytest.mark.parametrize("lost_at", [None, 3, 0])
def test_states_lost_gate_names_the_state(tmp_path, lost_at):
    """Specification S3.3 (targets.toml static-detff-hold): a static flop holds Q in every state to the last
    hold of each sleep corner.  Every state held to the last hold: 0 (met); one state of three lost at the last
    hold (just past) or at the first, the others held: 1, naming that state, its hold and file, at that corner
    only (not met)."""
    import sys
    sys.path.insert(0, str(ROOT / "scripts"))
    import leakage as script
    from itemweave import targets as T
    from itemweave.verify import leakage as L
    states = ["CLK=0 D=0 Q=0", "CLK=0 D=1 Q=1", "CLK=1 D=1 Q=1"]

    def seq(c, bad):
        n = len(L.CORNERS[c].holds)
        return [(1e-12, not (bad and k >= (n - 1 if lost_at == 3 else 0))) for k in range(n)]

    readings = {("sky130_iw_sc_hd__sdetsff_1", "hvt"): {
        s: {c: {"combined": seq(c, lost_at is not None and s == states[1] and c == "ff"),
                "ngspice": seq(c, False)} for c in ("tt", "ff")} for s in states}}
    figs = {f["item"]: f for f in script.lost_figures(sleep_run(readings))}
    assert set(figs) == {"sdetsff_1 tt", "sdetsff_1 ff"}
    assert figs["sdetsff_1 tt"]["value"] == 0
    if lost_at is None:
        assert figs["sdetsff_1 ff"]["value"] == 0 and "every one of 3 states held to 10 ms" in figs["sdetsff_1 ff"]["text"]
    else:
        hold = L.CORNERS["ff"].holds[-1 if lost_at == 3 else 0]
        assert figs["sdetsff_1 ff"]["value"] == 1
        assert figs["sdetsff_1 ff"]["text"] == f"[{states[1]}] lost at {L.hold_label(hold)} (combined)"
    T.record("leakage", list(figs.values()), folder=tmp_path)
    rows = [x for x in T.evaluate(folder=tmp_path) if x.target.id == "static-detff-hold" and x.item.startswith("sdetsff_1")]
    assert rows and all(x.met is (lost_at is None) for x in rows if x.item == "sdetsff_1 ff")
    assert all(x.met for x in rows if x.item == "sdetsff_1 tt")
