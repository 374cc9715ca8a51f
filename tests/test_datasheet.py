"""Datasheet benches of the dual-edge flip-flops (itemweave.verify.detff, scripts/datasheet.py).

- no tools: the stimulus puts one bit per capture edge with setup = hold = half a bit.
- detsff_1 as built, RC-extracted, captures two data sets at tt (a real acceptance check).
- the planted fault: the same layout with node X1 cut must fail LVS and the capture bench.
Both tool tests together take well under a minute on one core.
"""
from pathlib import Path

import pytest

from conftest import ROOT, lvs_report, require_tools
from itemweave.verify import detff as B

CELL = "sky130_iw_sc_hd__detsff_1"
SP = ROOT / "cells" / f"{CELL}.sp"
QUICK_SETS = ["01010101", "00011010"]


def test_capture_stimulus_one_bit_per_edge():
    tb, vdd = 1.25e-9, 1.8
    for dual in (True, False):
        clk, d, edges, tstop = B.capture_stimulus("01101", tb, dual, vdd)
        assert [round((e - edges[0]) / tb, 6) for e in edges] == [0, 1, 2, 3, 4]
        pts = [float(x) for x in clk[4:-1].split()]
        ts, vs = pts[0::2], pts[1::2]
        assert ts == sorted(ts)
        # the clock is at 50 % exactly at every capture edge, rising for the single-edge flop
        for k, e in enumerate(edges):
            assert B.at(ts, vs, e) == pytest.approx(vdd / 2)
            rising = B.at(ts, vs, e + B.TR / 4) > vdd / 2
            assert rising == (k % 2 == 0 or not dual)
        dp = [float(x) for x in d[4:-1].split()]
        dt, dv = dp[0::2], dp[1::2]
        for k, b in enumerate("01101"):     # D is the bit from edge - tb/2 to edge + tb/2
            for x in (-0.45, 0.0, 0.45):
                assert B.level(B.at(dt, dv, edges[k] + x * tb), vdd) == b
        assert tstop > edges[-1] + B.READ_HELD * tb


def _extracted(gds: Path, work: Path, tag: str) -> B.Dut:
    from itemweave.verify.lvs import extract_pex
    pex = extract_pex(gds, CELL, work / tag, rc=True)
    return B.Dut.from_file(tag, pex, CELL)


def test_detsff_1_extracted_captures_at_tt(work):
    require_tools("magic", "netgen", "ngspice")
    from test_postsim import built
    gds, _ = built(SP)
    res = B.capture_run(_extracted(gds, work, "pex"), "tt", QUICK_SETS, work / "capture", reps=1)
    for r in res:
        assert not r["fails"], f"{r['bits']}: Q read {r['got']} (failed edges {r['fails']}, see {r['dir']})"
        assert r["delays"], "Q never toggled"


def test_detsff_1_x1_cut_fails_lvs_and_capture(work):
    require_tools("magic", "netgen", "ngspice")
    from itemweave.verify.lvs import lvs
    from test_postsim import built
    gds, _ = built(SP)
    cut = work / f"{CELL}_x1cut.gds"
    what = B.cut_x1(gds, CELL, cut)
    assert "X1" in what
    ok, reason = lvs(cut, CELL, SP, work / "lvs")
    assert not ok, f"LVS did not notice the cut X1 ({what})"
    rep = lvs_report(work / "lvs" / f"{CELL}.lvs.rpt")
    named = {n for n in rep["nets"] if not n.startswith("layout:")}
    assert named == {"X1"}, f"LVS failed for another reason than the cut X1: {reason}; nets {sorted(rep['nets'])}"
    res = B.capture_run(_extracted(cut, work, "pex_cut"), "tt", QUICK_SETS, work / "capture", reps=1)
    assert any(r["fails"] for r in res), f"capture bench passed with X1 cut ({what}): {[r['got'] for r in res]}"
