"""Leakage versions: LVS tells hvt and svt pull-ups apart, and hvt leaks less than svt.

- An svt cell relabelled hvt (its GDS with hvtp 78/44 drawn over the pull-ups, checked
  against the svt schematic) must fail LVS; so must the reverse (the hvt GDS with hvtp
  removed, against the hvt schematic).  The undamaged copies must pass, and the damaged
  extraction must really carry the other device model.
- The leakage flow (itemweave.verify.leakage: build + LVS + extraction of the hvt, svt and
  long-L versions, one ngspice process) on a subset of cells covering every kind of state
  (inverting gate, stack, quiet pull-up states, latch, dual-edge flop), tt 25 C and
  ff 125 C: hvt must be below svt in every state (ties only where no pull-up leaks).
  The full set runs in `make leakage`.

Times go to build/tests/leakage_times.txt.
"""
import time
from pathlib import Path

import pytest

from conftest import BUILD, ROOT, require_tools

HVTP = (78, 44)
NWELL, DIFF = (64, 20), (65, 20)
CELL = ROOT / "cells" / "sky130_iw_sc_hd__nand2_1.sp"
SUBSET = ["inv_1", "nand2_1", "nor2_1", "dlxtp_1", "tdetff_1"]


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
    require_tools("magic", "netgen", "ngspice")
    from itemweave.verify import leakage as L
    cells = [ROOT / "cells" / f"sky130_iw_sc_hd__{c}.sp" for c in SUBSET]
    t0 = time.monotonic()
    r = L.leakage(cells, work, corners=("tt", "ff"), jobs=2, gmin_check=(), gmin_default=None)
    dt = time.monotonic() - t0
    _times(f"leakage subset {SUBSET}: {dt:.1f} s (prepare {r.seconds_prepare:.1f} s, ngspice "
           f"{r.seconds_sim:.1f} s, {r.n_instances} instances per corner)")
    assert all(p.lvs_ok for p in r.preps), [(p.cell, p.lvs_reason) for p in r.preps if not p.lvs_ok]
    assert {p.variant for p in r.preps} == {"hvt", "svt", "lp"}
    assert not L.violations(r), "\n".join(L.violations(r))
    # the figures are leakage, not simulator artefacts: every combinational total is positive and the
    # end of the transient agrees with the .op
    for p in r.points:
        if p.analysis == "tran" and p.state not in r.stored[p.base]:
            assert p.total > 0, p
    assert L.tran_vs_op(r)["max_rel"] < 0.05
    # a state where the pull-up leaks: svt at least 10x hvt
    inv = "sky130_iw_sc_hd__inv_1"
    assert r.figure(inv, "A=1", "svt", "tt").total > 10 * r.figure(inv, "A=1", "hvt", "tt").total
