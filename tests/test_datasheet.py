"""Datasheet benches of the dual-edge flip-flops (itemweave.verify.detff, scripts/datasheet.py).

- no tools: the stimulus puts one bit per capture edge with setup = hold = half a bit.
- detsff_1 as built, RC-extracted, captures two data sets at tt (a real acceptance check).
- the planted fault: the same layout with node X1 cut must fail LVS and the capture bench.
Both tool tests together take well under a minute on one core.
"""
from pathlib import Path

import pytest

from conftest import ROOT, lvs_report, require_tools, sleep_run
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


# ---------------------------------------------------------------- the Sleep section (Specification S11.2)

def _ds():
    """scripts/datasheet.py as a module (it imports no tool at load time)."""
    import importlib
    import sys
    sys.path.insert(0, str(ROOT / "scripts"))
    return importlib.import_module("datasheet")


FLOP = "sky130_iw_sc_hd__detsff_1"
STATES = ["CLK=0 D=0 Q=0", "CLK=0 D=1 Q=0", "CLK=1 D=1 Q=1"]


def _flat(corner, x):
    from itemweave.verify import leakage as L
    return [(x, True)] * len(L.CORNERS[corner].holds)


def _both(tt=None, ff=None, x=1e-12):
    """Readings of one state at both corners, both files: flat at x unless given (per file)."""
    out = {}
    for c, given in (("tt", tt), ("ff", ff)):
        out[c] = given if given is not None else {"combined": _flat(c, x), "ngspice": _flat(c, x / 2)}
    return out


def _figs(r, base, v="hvt"):
    return {c: [(s, r.figure(base, s, v, c)) for s in r.states[base]] for c in r.corners}


def test_sleep_sentence_held_lost_not_settled():
    """The three kinds of sentence: held and settled everywhere; Q lost (state, hold, corner, file);
    still rising at the last hold (not settled)."""
    from itemweave.verify import leakage as L
    D = _ds()
    held = sleep_run({(FLOP, "hvt"): {s: _both() for s in STATES}})
    assert D.sleep_sentence("detsff_1", _figs(held, FLOP)) == (
        "**detsff_1** holds its data with the clock stopped (every state held and settled at every hold up "
        "to 100 ms at tt 25 C and 10 ms at ff 125 C).")

    h = L.CORNERS["tt"].holds
    lost_tt = {"combined": _flat("tt", 1e-12),
               "ngspice": [(1e-12, True), (1e-12, True), (5e-7, False), (5e-7, False)]}   # lost at 10 ms
    lost = sleep_run({(FLOP, "hvt"): {STATES[0]: _both(), STATES[1]: _both(tt=lost_tt), STATES[2]: _both()}})
    s = D.sleep_sentence("detsff_1", _figs(lost, FLOP))
    assert s.startswith(f"**detsff_1** loses Q in state {STATES[1]} after {L.hold_label(h[2])} at tt 25 C "
                        f"(ngspice; still held at {L.hold_label(h[1])})"), s
    assert s.endswith("every state is held and settled up to 10 ms at ff 125 C."), s
    assert "holds its data" not in s and "not settled" not in s

    rising = {"combined": [(1e-12, True), (1e-12, True), (1e-10, True), (2e-9, True)],
              "ngspice": _flat("tt", 1e-12)}
    uns = sleep_run({(FLOP, "hvt"): {STATES[0]: _both(tt=rising), STATES[1]: _both(), STATES[2]: _both()}})
    s = D.sleep_sentence("detsff_1", _figs(uns, FLOP))
    assert s.startswith(f"**detsff_1** draws {L.fmt(2e-9)} after 100 ms in state {STATES[0]} at tt 25 C and is "
                        "still rising (not settled: +95 % over the last hold, combined)"), s
    assert "loses Q" not in s and s.endswith("up to 10 ms at ff 125 C.")

    # both at once, one per corner: lost at ff (first hold already), falling at tt
    falling = {"combined": [(1e-9, True), (1e-9, True), (1e-9, True), (1e-10, True)], "ngspice": _flat("tt", 1e-12)}
    gone = {"combined": [(1e-9, False)] * 3, "ngspice": _flat("ff", 1e-12)}
    both = sleep_run({(FLOP, "hvt"): {STATES[0]: _both(tt=falling, ff=gone), STATES[1]: _both(),
                                       STATES[2]: _both()}})
    s = D.sleep_sentence("detsff_1", _figs(both, FLOP))
    assert "still falling (not settled: -900 %" in s and \
        f"loses Q in state {STATES[0]} after 1 us at ff 125 C (combined; already at the first hold)" in s, s
    assert "held and settled" not in s


def test_sleep_leakage_target_faults():
    """detff-leakage from the sleep bench: worst steady state / dfxtp_1's worst; a lost or unsettled state
    is a fault (the row stays unmet whatever the ratio); held and settled below the limit is met."""
    from itemweave.verify import leakage as L
    D = _ds()
    kit = {s: _both(x=10e-12) for s in STATES}

    def run(ours):
        return sleep_run({(FLOP, "hvt"): ours, (FLOP, L.KIT): kit})

    r = run({s: _both(x=4e-12) for s in STATES})
    fig, row = D.leak_target(r, "detsff_1", "tt", 0.5)
    assert fig["value"] == 0.4 and fig["fault"] == "" and row[7] is True and fig["item"] == "detsff_1 tt"
    assert "dfxtp_1" in fig["text"] and STATES[0] in fig["text"]
    fig, row = D.leak_target(run({s: _both(x=6e-12) for s in STATES}), "detsff_1", "ff", 0.5)
    assert fig["value"] == 0.6 and fig["fault"] == "" and row[7] is False

    lost_tt = {"combined": _flat("tt", 1e-12), "ngspice": [(1e-12, True), (1e-12, False), (1e-12, False),
                                                           (1e-12, False)]}
    fig, row = D.leak_target(run({STATES[0]: _both(x=1e-12), STATES[1]: _both(tt=lost_tt, x=1e-12),
                                  STATES[2]: _both(x=1e-12)}), "detsff_1", "tt", 0.5)
    assert fig["value"] is None and row[7] is False
    assert fig["fault"] == f"Q lost in [{STATES[1]}] at 1 ms (ngspice)", fig

    rising = {"combined": [(1e-12, True), (1e-12, True), (1e-12, True), (2e-12, True)], "ngspice": _flat("tt", 1e-12)}
    fig, row = D.leak_target(run({STATES[0]: _both(x=1e-12), STATES[1]: _both(x=1e-12),
                                  STATES[2]: _both(tt=rising, x=1e-12)}), "detsff_1", "tt", 0.5)
    assert fig["value"] == 0.2 and row[7] is False and "not settled" in fig["fault"] and STATES[2] in fig["fault"]
    # the same run at ff: held and settled there, so met
    fig, row = D.leak_target(run({STATES[0]: _both(x=1e-12), STATES[1]: _both(x=1e-12),
                                  STATES[2]: _both(tt=rising, x=1e-12)}), "detsff_1", "ff", 0.5)
    assert fig["fault"] == "" and row[7] is True
    # the bench missing: not measured, with a fault
    fig, row = D.leak_target(None, "detsff_1", "tt", 0.5)
    assert fig["value"] is None and fig["fault"] and row[7] is False


def test_svg_plot_one_polyline_per_cell(tmp_path):
    """The plain-Python SVG: written, well-formed, one polyline per cell with its points (y <= 0 left
    out), a cross per marked point, both axes labelled, every cell in the legend."""
    import xml.etree.ElementTree as ET

    D = _ds()
    series = {"detsff_1": [(1e-7, 1e-11, False), (1e-3, 2e-11, False), (1e-2, 3e-8, True), (1e-1, 6e-6, True)],
              "dfxtp_1 (kit layout)": [(1e-7, 2.8e-10, False), (1e-3, 1.1e-11, False), (1e-2, 1.1e-11, False),
                                       (1e-1, 0.0, False)],
              "dlxtp_1": [(1e-7, 9.8e-12, False), (1e-1, 9.8e-12, False)]}
    f = D.svg_plot(tmp_path / "p.svg", "title <&>", series, "hold time", "supply current",
                   dashed={"dfxtp_1 (kit layout)"})
    assert f.is_file()
    root = ET.parse(f).getroot()
    ns = "{http://www.w3.org/2000/svg}"
    lines = root.findall(f"{ns}polyline")
    assert len(lines) == len(series)
    assert [len(p.get("points").split()) for p in lines] == [4, 3, 2]
    texts = [t.text for t in root.iter(f"{ns}text")]
    assert "hold time" in texts and "supply current" in texts and "title <&>" in texts
    assert all(name in texts for name in series)
    assert len(root.findall(f"{ns}path")) == 2 + 1       # two marked points and the legend's cross
    assert lines[1].get("stroke-dasharray") and not lines[0].get("stroke-dasharray")


def test_load_run_from_saved_points(tmp_path):
    """--report-only: the Run rebuilt from the bench's leakage.json (verify.leakage.save / load) and
    the cell's header gives the same figures and states, with the dynamic states of the switch-level
    analysis."""
    from itemweave.verify import leakage as L
    sp = ROOT / "cells" / f"{FLOP}.sp"
    names = [s.name for s in L.cell_states([sp], "tt", kit=False)[(FLOP, "ours")]]
    assert len(names) == 8
    lost_tt = {"combined": _flat("tt", 1e-12), "ngspice": [(1e-12, True), (3e-12, True), (5e-7, False),
                                                           (5e-7, False)]}
    r = sleep_run({(FLOP, "hvt"): {s: _both(tt=lost_tt if k == 2 else None, x=(k + 1) * 1e-12)
                                    for k, s in enumerate(names)},
                    (FLOP, L.KIT): {s: _both(x=7e-12) for s in names}})
    L.save(r, [sp], tmp_path / "leakage.json")
    r2 = L.load(tmp_path / "leakage.json")
    assert r2.states == {FLOP: names} and r2.corners == ["tt", "ff"] and r2.models == ["combined", "ngspice"]
    assert r2.kit_cell(FLOP) == "sky130_fd_sc_hd__dfxtp_1"
    assert r2.dynamic[FLOP] and all(s in names for s in r2.dynamic[FLOP])
    for c in ("tt", "ff"):
        for v in ("hvt", L.KIT):
            assert r2.worst(FLOP, v, c) == r.worst(FLOP, v, c)
            for s in names:
                assert r2.figure(FLOP, s, v, c) == r.figure(FLOP, s, v, c)
    assert r2.figure(FLOP, names[2], "hvt", "tt").lost == (L.CORNERS["tt"].holds[2], "ngspice")


# ---------------------------------------------------------------- the published figures

# where each quoted line stands in its paper, read by eye in the paper's text (in QUOTES' order)
QUOTED_IN = ["the DETSFF paper, abstract"] + ["the DETSFF paper, Table 1"] * 2 + ["the DETSFF paper, Table 2"] * 5 + \
    ["the DETSFF paper, Table 3"] + ["the DETSFF paper, section 3.1. Simulation Results"] * 2 + \
    ["the T-DETFF paper, section III. RESULTS AND DISCUSSIONS"] * 4 + ["the T-DETFF paper, Table 1"] * 8


def test_published_figures_cited_by_document_and_table():
    """Every quote of the datasheet is found by its phrase through docs/references/INDEX.md and cited
    by the paper's name and the section or table its line stands in, not by a file or a line number."""
    ds = _ds()
    got = [ds.quote(key, needle) for key, needle, *_ in ds.QUOTES]
    assert [cite for cite, _ in got] == QUOTED_IN
    for (key, needle, *_), (cite, text) in zip(ds.QUOTES, got):
        assert needle in text and cite.startswith(ds.PAPER[key] + ", ")


def test_published_figure_not_in_the_text_fails_naming_the_paper():
    ds = _ds()
    with pytest.raises(SystemExit) as exc:
        ds.quote("tdetff", "Number Of Transistors 22 38 17")
    msg = str(exc.value)
    assert "\n" not in msg
    assert msg.startswith('the T-DETFF paper ("Multi-Threshold Based Low Power Dual Edge Triggered Flip-Flop"): '
                          '"Number Of Transistors 22 38 17" not found'), msg


# ---------------------------------------------------------------- the figures of S3.4-S3.6

def _bench_results(D, fails=(), no_hold=(), ret_note=None):
    """A results.json for the four cells: every capture, setup/hold and retention job present; `fails`:
    (cell, corner) whose third data set is not captured; `no_hold`: (cell, corner) without a hold."""
    jobs = []
    for c in D.CELLS:
        for cn in D.TIMING_CORNERS:
            sets = [{"bits": f"set{i}", "fails": (c, cn) in fails and i == 2, "delays": [(0, 0, 2e-10)],
                     "p_total": 1e-5} for i in range(5)]
            jobs.append({"kind": "capture", "dut": c, "corner": cn, "result": sets})
            for kind in ("setup", "hold"):
                if kind == "hold" and (c, cn) in no_hold:
                    continue
                jobs.append({"kind": "setup_hold", "dut": c, "corner": cn,
                             "result": {"kind": kind, "edge": "rise", "value": 2e-11}})
    for c in D.RET_CELLS:
        r = {"H": None, "note": ret_note} if ret_note else {"H": 2e-5}
        jobs.append({"kind": "retention", "dut": c, "corner": "ff125", "result": r})

    def get(kind, dut, corner, extra=None):
        return next((j for j in jobs if j["kind"] == kind and j["dut"] == dut and j["corner"] == corner), None)
    return {"jobs": jobs}, get


def test_spec_figures_name_the_item():
    """capture (S3.4), entries_missing (S3.5) and retention (S3.6): all present -> 0 and stated; one
    data set failing at one corner of one cell, one hold missing, a cell absent from the sleep run,
    a retention search that finds no passing half-period: each named on its own item only."""
    D = _ds()
    run = sleep_run({(D.full(c), "hvt"): {s: _both(x=1e-12) for s in STATES} for c in D.CELLS})
    res, get = _bench_results(D)
    figs = {(f["figure"], f["item"]): f for f in D.spec_figures(res, get, run)}
    assert all(f["value"] == 0 for k, f in figs.items() if k[0] in ("capture", "entries_missing"))
    assert len([k for k in figs if k[0] == "capture"]) == 3 * len(D.CELLS)
    assert figs["retention", "detsff_1"]["value"] == 2e-5 and not figs["retention", "detsff_1"].get("fault")

    part = sleep_run({(D.full(c), "hvt"): {s: _both(x=1e-12) for s in STATES} for c in D.CELLS if c != "tdetff_1"})
    res, get = _bench_results(D, fails=[("tdetff_2", "ss")], no_hold=[("detsff_2", "ff")], ret_note="fails at every H")
    figs = {(f["figure"], f["item"]): f for f in D.spec_figures(res, get, part)}
    assert [k for k, f in figs.items() if k[0] == "capture" and f["value"]] == [("capture", "tdetff_2 ss")]
    assert figs["capture", "tdetff_2 ss"]["value"] == 1
    bad = {k[1]: f["text"] for k, f in figs.items() if k[0] == "entries_missing" and f["value"]}
    assert bad == {"detsff_2": "hold ff", "tdetff_1": "leakage per state tt, leakage per state ff"}, bad
    assert figs["retention", "detsff_1"]["value"] is None and figs["retention", "detsff_1"]["fault"] == "fails at every H"


@pytest.mark.parametrize("paper, static", [(0.5999, 0.7999), (0.6001, 0.8001)])
def test_energy_limit_is_the_cells_own(monkeypatch, paper, static):
    """Specification S3.8: energy per captured bit at most 0.6x dfxtp_1 for the papers' flops and 0.8x for the
    static ones (targets.toml detff-energy, static-detff-energy): each just inside and just past its own limit,
    the other cells of the datasheet far inside; the verdict and the recorded figure on that cell only."""
    D = _ds()
    recorded = {}
    monkeypatch.setattr(D, "record", lambda src, figs, note="": recorded.setdefault(src, figs))
    kit = 1e-13
    ratio = {c: 0.1 for c in D.CELLS}
    ratio.update({"detsff_1": paper, "sdetsff_1": static})
    jobs, prep = [], {}
    for lab, e in [(c, ratio[c] * kit) for c in D.CELLS] + [(D.KIT_LAY, kit), (D.KIT_NET, kit)]:
        for cn in D.TIMING_CORNERS:
            jobs.append({"kind": "capture", "dut": lab, "corner": cn,
                         "result": [{"bits": "01010101", "fails": False, "delays": [(0, 0, 2e-10)], "p_total": 1e-5,
                                     "e_bit": e}]})
    for c in D.CELLS + ["dfxtp_1"]:
        prep[c] = {"width": 7.36, "height": 2.72}

    def get(kind, dut, corner, extra=None):
        return next((j for j in jobs if j["kind"] == kind and j["dut"] == dut and j["corner"] == corner), None)
    lines = D.targets({"jobs": jobs, "prep": prep}, get, None)
    energy = {f["item"]: f for f in recorded["datasheet_detff"] if f["figure"] == "energy"}
    assert energy["detsff_1"]["value"] == round(paper, 4) and energy["sdetsff_1"]["value"] == round(static, 4)
    inside = paper < 0.6
    rows = {r.split(" | ")[0][2:]: r for r in lines if r.startswith("| ") and "energy/bit" in r}
    assert "energy/bit ≤ 0.6 ×" in rows["detsff_1"] and "energy/bit ≤ 0.8 ×" in rows["sdetsff_1"]
    for c in ("detsff_1", "sdetsff_1"):
        assert ("**NOT MET**" not in rows[c]) is inside, rows[c]
    assert all("**NOT MET**" not in rows[c] for c in D.CELLS if c not in ("detsff_1", "sdetsff_1"))
    from itemweave import targets as T
    assert T.limit("detff-energy").max == 0.6 and T.limit("static-detff-energy").max == 0.8
