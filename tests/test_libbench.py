"""The committed Liberty against an independent bench (Specification S8.11, S7.3).

itemweave/verify/libbench.py measures every cell of cells/ again at tt_025C_1v80 and ss_100C_1v60
with its own Liberty reader, decks, stimulus and meas statements (none of itemweave.charlib's code):
a small and a mid point of every table, every arc and sensitizing vector, every clock edge,
setup / hold / pulse width by pass-fail runs at the Liberty value +- m, every leakage state.

1. the committed lib/ files against the bench: every row ok (KNOWN would list arcs the
   characterizer is known to write wrongly: they must keep failing until fixed; none now);
2. every kind of damaged copy (libbench.DAMAGES) caught, planted on one item among good ones;
3. unit tests of the reader and of the comparison just inside and just past each tolerance.

The bench runs once per test run (a file lock: the run's parallel workers share it) into the run's
build folder (conftest.BUILD / libbench); LIBBENCH_JOBS worker processes (default 2).
"""
import copy
import fcntl
import json
import os
import re

import pytest

from conftest import BUILD, ROOT, require_tools
from itemweave.verify import libbench as LB

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
CASES = ROOT / "tests" / "cases" / "libbench"
WORK = BUILD / "libbench"
JOBS = int(os.environ.get("LIBBENCH_JOBS", "2"))

# (cell, arc) pairs the characterizer is known to write wrongly, flagged until fixed: none now (the arcs with
# side inputs were written at their first sensitizing vector, 0.58-0.96 x the worst vector's, until the
# characterizer took the worst of every vector)
KNOWN: set = set()


@pytest.fixture(scope="module")
def measured():
    require_tools("magic", "ngspice")
    WORK.mkdir(parents=True, exist_ok=True)
    with open(WORK.parent / ".libbench.lock", "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        done = WORK / "libbench.json"
        if done.is_file():
            return json.loads(done.read_text())
        cells = sorted((ROOT / "cells").glob("*.sp"))
        return json.loads(json.dumps(LB.measure(cells, list(CORNERS), WORK, JOBS)))


@pytest.fixture(scope="module")
def libs():
    return {c: LB.lib_file(ROOT / "lib", c).read_text() for c in CORNERS}


@pytest.fixture(scope="module")
def baseline(measured, libs):
    return {c: LB.compare(libs[c], c, measured, str(LB.lib_file(ROOT / "lib", c))) for c in CORNERS}


def _known(r) -> bool:
    return (r.cell, r.item) in KNOWN


# ---------------------------------------------------------------------------------------------- 1

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_against_the_bench(corner, measured, baseline):
    rows = baseline[corner]
    (WORK / f"libbench_{corner}.md").write_text(LB.report(rows, measured))
    names = {f"{LB.LIBRARY}__{p.stem.split('__')[-1]}" for p in (ROOT / "cells").glob("*.sp")}
    assert set(measured["cells"]) == names
    bad = [r.text() for r in rows if not r.ok and not _known(r)]
    assert not bad, f"{len(bad)} of {len(rows)} rows fail (report: {WORK}/libbench_{corner}.md):\n" + "\n".join(bad)
    # the known first-vector arcs are still flagged, each on its worst vector
    for cell, arc in sorted(KNOWN):
        flagged = [r for r in rows if r.cell == cell and r.item == arc and not r.ok]
        assert flagged, f"{cell} {arc} passes now: the characterizer writes its worst vector, take it out of KNOWN"
        assert all(r.entry in LB.TIMING and "worst of" in r.note for r in flagged), [r.text() for r in flagged]


def test_every_entry_type_is_compared(measured, baseline):
    """Every cell at both corners has rows of every entry type its kind carries."""
    want = {"comb": {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
                     "rise_capacitance", "fall_capacitance", "leakage_power", "cell_leakage_power", "timing_sense"}}
    seq = want["comb"] | {"pin rise_power", "pin fall_power", "setup rise_constraint", "setup fall_constraint",
                          "hold rise_constraint", "hold fall_constraint", "min_pulse_width high"}
    want.update({"latch": seq, "dff": seq | {"min_pulse_width low"}, "dff_dual": seq | {"min_pulse_width low"}})
    for corner, rows in baseline.items():
        for name, m in measured["cells"].items():
            got = {r.entry for r in rows if r.cell == name}
            assert want[m["kind"]] <= got, (name, corner, sorted(want[m["kind"]] - got))
            items = {r.item for r in rows if r.cell == name}
            if m["kind"] == "dff_dual":     # both clock edges: arcs and checks
                assert {"CLK(rising_edge)->Q", "CLK(falling_edge)->Q", "D setup_rising", "D setup_falling",
                        "D hold_rising", "D hold_falling"} <= items, (name, corner)


# ---------------------------------------------------------------------------------------------- 2

# kind -> (cell, item, corner): ONE item damaged among good ones, where the two sides differ
PLANTED = {f"scale:{e}:{f}": p for f in (2, 0.5) for e, p in {
    "cell_rise": ("nand2_1", "A", "tt_025C_1v80"), "cell_fall": ("nand2_1", "A", "ss_100C_1v60"),
    "rise_transition": ("nor2_1", "B", "tt_025C_1v80"), "fall_transition": ("nor2_1", "B", "ss_100C_1v60"),
    "rise_power": ("nand3_1", "C", "tt_025C_1v80"), "fall_power": ("nand3_1", "C", "ss_100C_1v60"),
    "pin rise_power": ("detsff_1", "CLK", "tt_025C_1v80"), "pin fall_power": ("tdetff_1", "D", "ss_100C_1v60"),
    "rise_capacitance": ("inv_1", "A", "tt_025C_1v80"), "fall_capacitance": ("buf_1", "A", "ss_100C_1v60"),
    "leakage_power": ("inv_2", "!A", "tt_025C_1v80"), "cell_leakage_power": ("nor2_1", None, "ss_100C_1v60"),
    "setup rise_constraint": ("detsff_1", "setup_rising", "tt_025C_1v80"),
    "setup fall_constraint": ("tdetff_2", "setup_falling", "ss_100C_1v60"),
    "hold rise_constraint": ("sdetsff_1", "hold_rising", "tt_025C_1v80"),
    "hold fall_constraint": ("dlxtp_1", "hold_falling", "ss_100C_1v60"),
    "min_pulse_width high": ("detsff_2", None, "tt_025C_1v80"),
    "min_pulse_width low": ("tdetff_1", None, "ss_100C_1v60"),
}.items()}
PLANTED.update({
    "swap:cell_rise:cell_fall": ("nand2_1", "B", "tt_025C_1v80"),
    "swap:rise_transition:fall_transition": ("inv_2", "A", "ss_100C_1v60"),
    "swap:rise_power:fall_power": ("nor2_1", "A", "tt_025C_1v80"),
    "swap:rise_constraint:fall_constraint": ("detsff_1", "setup_rising", "ss_100C_1v60"),
    "swap:rise_capacitance:fall_capacitance": ("aoi21_1", "B1", "tt_025C_1v80"),
    "edges": ("tdetff_1", "Q", "tt_025C_1v80"),
    "setup_hold": ("sdetsff_2", "D", "ss_100C_1v60"),
    "sense": ("nor2_1", "B", "tt_025C_1v80"),
    "fastest_vector": ("mux2i_1", "S", "tt_025C_1v80"),
    "leak_min": ("detsff_2", None, "ss_100C_1v60"),
})


def test_every_damage_kind_is_planted():
    assert set(PLANTED) == set(LB.DAMAGES)


def _names_item(r, cell: str, item: str | None, kind: str) -> bool:
    if r.cell != f"{LB.LIBRARY}__{cell}":
        return False
    if item is None:
        return True
    if kind == "edges":                       # the clock -> Q arcs of pin Q
        return r.item.endswith(f"->{item}")
    if kind == "setup_hold":                  # the checks of pin D
        return r.item.startswith(f"{item} ")
    return item in (r.item, r.item.split("->")[0]) or r.item.endswith(f" {item}")


@pytest.mark.parametrize("kind", sorted(PLANTED))
def test_planted_damage_is_caught(kind, measured, libs, baseline):
    cell, item, corner = PLANTED[kind]
    text = LB.damage(libs[corner], kind, cell, item, measured)
    assert text != libs[corner]
    rows = LB.compare(text, corner, measured)
    before = {(r.cell, r.entry, r.item, r.point) for r in baseline[corner] if not r.ok}
    new = [r for r in rows if not r.ok and (r.cell, r.entry, r.item, r.point) not in before]
    assert new, f"{kind} on {cell} {item} at {corner} not caught"
    stray = [r.text() for r in new if not _names_item(r, cell, item, kind)]
    assert not stray, f"{kind}: rows fail that name another item:\n" + "\n".join(stray)


# damage kind -> {cell: corners} where applied to the whole library it cannot be seen (the damaged copy
# agrees with the bench within the tolerance):
#   leak_min: buf_1 tt, states 0.0027643 and 0.0027887 nW: the smallest is 0.44 % below the mean (tol. 3 %)
# (fastest_vector is caught everywhere now that the characterizer writes every arc at its worst vector)
# On single pins (test output names them): the rise / fall capacitance swap of aoi21_1 A1 ss (0.13 % apart),
# nand2_1 A ss (0.23 %), sdetsff_2 D tt (0.43 %), all inside 0.5 %; caught on every cell through its other pins.
UNCATCHABLE = {"leak_min": {"buf_1": ("tt_025C_1v80",)}}


def _changed_cells(before: str, after: str) -> set[str]:
    """Short names of the cells whose text differs between two Liberty texts."""
    a, b = (LB.cells_of(LB.parse_liberty(t)) for t in (before, after))
    return {n.split("__")[-1] for n in a if n in b and before[slice(*a[n].span)] != after[slice(*b[n].span)]}


@pytest.mark.parametrize("kind", sorted(LB.DAMAGES))
def test_library_wide_damage_is_caught(kind, measured, libs, baseline):
    """The damage in every cell at once: caught in every cell it changes, but for UNCATCHABLE."""
    for corner in CORNERS:
        text = LB.damage(libs[corner], kind, measured=measured)
        rows = LB.compare(text, corner, measured)
        before = {(r.cell, r.entry, r.item, r.point) for r in baseline[corner] if not r.ok}
        caught = {r.cell.split("__")[-1] for r in rows if not r.ok and (r.cell, r.entry, r.item, r.point) not in before}
        missed = _changed_cells(libs[corner], text) - caught
        expect = {c for c, cs in UNCATCHABLE.get(kind, {}).items() if corner in cs}
        assert missed == expect, f"{kind} at {corner}: missed {sorted(missed)}, expected {sorted(expect)}"


# ---------------------------------------------------------------------------------------------- 3

def _tiny():
    return (CASES / "tiny.lib").read_text()


def test_reader_tables_and_header():
    lib = LB.parse_liberty(_tiny(), "tiny.lib")
    cell = LB.cells_of(lib)["sky130_iw_sc_hd__t_1"]
    th = LB.thresholds(lib)
    assert th["slew_lower_threshold_pct_rise"] == 0.2 and th["output_threshold_pct_fall"] == 0.5
    assert th["slew_derate"] == 1.0
    tg = LB.timing_of(cell, "Y", "A", "combinational")
    assert LB.at(tg.one("cell_rise"), (1, 1)) == (0.02, 0.0011, 0.031)
    assert LB.at(tg.one("fall_transition"), (3, 3)) == (0.12, 0.0061, 0.033)
    assert LB.pin(cell, "A").attrs["rise_capacitance"] == "0.0020000000"
    assert [g.attrs["when"] for g in cell.all("leakage_power")] == ["!A", "A"]
    assert lib.complex["capacitive_load_unit"] == ["1.0000000000", "pf"]


@pytest.mark.parametrize("text, line, words", [
    ('library ("x") {\n  a : ;\n}\n', 2, "attribute a has no value"),
    ('library ("x") {\n  cell ("c") {\n    area : 1;\n', 3, "expected an attribute or group name"),
    ('library ("x") {\n  a : 1;\n  b 2;\n}\n', 3, "after 'b' expected ':' or '('"),
    ('cell ("x") {\n}\n', 1, "expected 'library (NAME) {'"),
    ('library ("x") {\n  t ("1, 2" {\n}\n', 2, "unclosed '('"),
    ('library ("x") {\n  a : "open;\n}\n', 2, "unexpected character"),
    ('library ("x") {\n  t () {\n    index_1("1, 2");\n    values("1, 2", "3");\n  }\n}\n', 2,
     "t table is not 2 x 0"),
])
def test_reader_errors_name_file_and_line(text, line, words):
    with pytest.raises(LB.LibertyError) as e:
        lib = LB.parse_liberty(text, "bad.lib")
        LB.table(lib.one("t"))
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(f"bad.lib:{line}: ") and words in msg, msg


@pytest.mark.parametrize("entry", sorted(LB.TOL))
def test_tolerance_just_inside_and_past(entry):
    tol = LB.TOL[entry]
    for bench in (1.0, -1.0, tol.abs / tol.rel / 10):       # the relative branch, negative, the absolute floor
        w = tol.width(bench)
        assert tol.ok(bench + 0.99 * w, bench) and tol.ok(bench - 0.99 * w, bench)
        assert not tol.ok(bench + 1.01 * w, bench) and not tol.ok(bench - 1.01 * w, bench)


def _away(v: float, tol, k: float) -> float:
    """The bench value b from which the Liberty value v is k tolerance widths away (above)."""
    b = v / (1 + k * tol.rel) if v > 0 else v / (1 - k * tol.rel)
    return b if tol.rel * abs(b) >= tol.abs else v - k * tol.abs


def _tiny_measured(entry: str | None = None, k: float = 0.0) -> dict:
    """A bench record of tiny.lib's t_1 equal to its Liberty values, but `entry` moved so that the
    Liberty is k tolerance widths away from it."""
    lib = LB.parse_liberty(_tiny())
    cell = LB.cells_of(lib)["sky130_iw_sc_hd__t_1"]
    tg, pw = LB.timing_of(cell, "Y", "A", "combinational"), LB.pin(cell, "Y").one("internal_power")

    class _S(dict):
        def get(self, q, default=None):
            return (lambda v: _away(v, LB.TOL[q], k)) if q == entry else (lambda v: v)
    s = _S()
    arcs = []
    for pt in LB.PT_DELAY:
        a = {"pin": "A", "out": "Y", "vector": "-", "sense": "negative", "point": list(pt),
             "slew": LB.at(tg.one("cell_rise"), pt)[0], "load": LB.at(tg.one("cell_rise"), pt)[1]}
        for q in LB.TIMING:
            a[q] = s.get(q)(LB.at(tg.one(q), pt)[2])
        for q in ("rise_power", "fall_power"):
            a[q] = s.get(q)(LB.at(pw.one(q), pt)[2])
        arcs.append(a)
    caps = {"A": {"-": {d: [s.get(f"{d}_capacitance")(float(LB.pin(cell, "A").attrs[f"{d}_capacitance"]))]
                        for d in ("rise", "fall")}}}
    leak = [{"state": {"A": v}, "power": [s.get("leakage_power")(p)], "power_novpb": [p], "q": None}
            for v, p in ((0, 0.002), (1, 0.004))]
    return {"margin": LB.CHECK_MARGIN, "cells": {"sky130_iw_sc_hd__t_1": {
        "kind": "comb", "q": "", "q_inverted": False, "clock": "", "data": "", "corners": {"tt_025C_1v80": {
            "arcs": {"arcs": arcs, "caps": caps, "cap_slew": 0.05},
            "leak": {"holds": [], "files": {"combined": leak, "ngspice": copy.deepcopy(leak)}}}}}}}


def test_compare_equal_is_all_ok():
    rows = LB.compare(_tiny(), "tt_025C_1v80", _tiny_measured())
    assert rows and all(r.ok for r in rows), [r.text() for r in rows if not r.ok]
    assert {r.entry for r in rows} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
                                       "fall_power", "rise_capacitance", "fall_capacitance", "leakage_power",
                                       "cell_leakage_power", "timing_sense"}


@pytest.mark.parametrize("entry", ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
                                   "fall_power", "rise_capacitance", "fall_capacitance", "leakage_power"])
def test_compare_just_inside_and_past(entry):
    """The bench moved so that the Liberty is 0.99 / 1.01 tolerance widths away: only that entry's rows flip."""
    for k, ok in ((0.99, True), (1.01, False)):
        rows = LB.compare(_tiny(), "tt_025C_1v80", _tiny_measured(entry, k))
        mine = [r for r in rows if r.entry == entry]
        assert mine and all(r.ok is ok for r in mine), [r.text() for r in mine]
        others = [r for r in rows if r.entry not in (entry, "cell_leakage_power")]
        assert all(r.ok for r in others), [r.text() for r in others if not r.ok]


def test_compare_worst_vector():
    """Timing and power are compared with the worst vector (named): a second vector 1.5x slower and 1.5x
    costlier makes both the cell_rise and the rise_power rows fail, naming it."""
    m = _tiny_measured()
    arcs = m["cells"]["sky130_iw_sc_hd__t_1"]["corners"]["tt_025C_1v80"]["arcs"]["arcs"]
    slow = [dict(a, vector="B=1", cell_rise=a["cell_rise"] * 1.5, rise_power=a["rise_power"] * 1.5) for a in arcs]
    arcs += slow
    rows = LB.compare(_tiny(), "tt_025C_1v80", m)
    bad = [r for r in rows if not r.ok]
    assert {r.entry for r in bad} == {"cell_rise", "rise_power"}
    assert all("worst of 2 vectors: B=1" in r.note for r in bad)


def test_compare_missing_cell_is_a_failing_row():
    m = _tiny_measured()
    m["cells"]["sky130_iw_sc_hd__stdetff_1"] = {"kind": "dff_dual", "q": "Q", "q_inverted": False, "clock": "CLK",
                                                "data": "D", "corners": {"tt_025C_1v80": {}}}
    rows = LB.compare(_tiny(), "tt_025C_1v80", m)
    bad = [r for r in rows if not r.ok]
    assert len(bad) == 1 and bad[0].cell.endswith("stdetff_1") and "missing from the Liberty" in bad[0].text()


def test_check_runs_just_inside_and_past():
    """Runs made at v - m (fail) and v + m (pass): a Liberty value v' is contradicted from |v' - v| >= 2 m."""
    m, v = LB.CHECK_MARGIN, 0.1
    runs = [{"at": v - m, "pass": False}, {"at": v + m, "pass": True}]
    for dv, ok in ((0, True), (1.99 * m, True), (-1.99 * m, True), (2.01 * m, False), (-2.01 * m, False)):
        assert LB.judge_runs(runs, v + dv, m)[0] is ok, dv
    assert not LB.judge_runs([{"at": v - m, "pass": True}, {"at": v + m, "pass": True}], v, m)[0]   # passes below
    assert not LB.judge_runs([{"at": v - m, "pass": False}, {"at": v + m, "pass": False}], v, m)[0]  # fails above
    # a pulse width at the rail-reaching floor claims only the upper side
    assert LB.judge_runs([{"at": v + m, "pass": True}], v, m, floor=True)[0]
    assert not LB.judge_runs([{"at": v + m, "pass": False}], v, m, floor=True)[0]


def test_damage_edits_only_the_named_item():
    text = _tiny()
    lib0 = LB.cells_of(LB.parse_liberty(text))["sky130_iw_sc_hd__t_1"]
    d = LB.damage(text, "scale:cell_rise:2", "t_1", "A")
    c = LB.cells_of(LB.parse_liberty(d))["sky130_iw_sc_hd__t_1"]
    tg, tg0 = LB.timing_of(c, "Y", "A", "combinational"), LB.timing_of(lib0, "Y", "A", "combinational")
    assert LB.table(tg.one("cell_rise"))[2] == [[2 * x for x in row] for row in LB.table(tg0.one("cell_rise"))[2]]
    assert LB.table(tg.one("cell_fall")) == LB.table(tg0.one("cell_fall"))
    s = LB.damage(text, "swap:cell_rise:cell_fall", "t_1")
    tg = LB.timing_of(LB.cells_of(LB.parse_liberty(s))["sky130_iw_sc_hd__t_1"], "Y", "A", "combinational")
    assert LB.table(tg.one("cell_rise")) == LB.table(tg0.one("cell_fall"))
    sense = LB.damage(text, "sense", "t_1")
    bad = [r for r in LB.compare(sense, "tt_025C_1v80", _tiny_measured()) if not r.ok]
    assert [(r.entry, r.item, r.bench_text) for r in bad] == [("timing_sense", "A->Y", "negative_unate")]
    low = LB.damage(text, "leak_min", "t_1")
    assert re.search(r"cell_leakage_power : 0\.0020000000;", low)
    with pytest.raises(ValueError):
        LB.damage(text, "edges", "t_1")          # no clock edges in t_1: nothing to change


def test_canonical_netlist_is_one_text(tmp_path):
    """Magic's element order, a capacitor's node order and a sixth-digit value difference give one netlist."""
    head = ".subckt c A Y VPWR VGND\nX0 Y A VGND VGND nfet w=1\n"
    a = head + "C0 A Y 1.04121f\nR0 Y Y.n0 585.754\nC1 VGND Y 0.5f\n.ends\n"
    b = head + "C3 VGND Y 0.5f\nR1 Y.n0 Y 585.7541\nC2 Y A 1.0412f\n.ends\n"
    out = []
    for n, text in enumerate((a, b)):
        (tmp_path / f"{n}.spice").write_text(text)
        LB.canonical(tmp_path / f"{n}.spice", tmp_path / f"{n}.out")
        out.append((tmp_path / f"{n}.out").read_text())
    assert out[0] == out[1] and out[0].rstrip().endswith(".ends") and "C0 A Y 1.041f" in out[0]


@pytest.mark.parametrize("last, rule, want", [
    (1.0525, "largest", 2.0),                 # the largest over the held holds (the first carries the write)
    (1.0525, "steady", 1.0525),               # moved 4.99 % of the last reading: settled, its last hold
    (1.053, "steady", 2.0),                   # moved 5.03 %: still moving, the largest
])
def test_leak_figure_rules(last, rule, want):
    m = {"q_inverted": False}
    recs = {f: [{"state": {"CLK": 0, "D": 1, "Q": 1}, "power": [2.0, 1.0, last], "power_novpb": [2.0, 1.0, last],
                 "q": [1.8, 1.8, 1.8]}] for f in LB.MODEL_FILES}
    fig = LB.leak_figures(m, {"files": recs}, 1.8, rule)[0]
    assert fig["value"] == pytest.approx(want)
    # Q lost at the second hold: only the first hold counts, whichever rule
    for f in recs:
        recs[f][0]["q"] = [1.8, 0.3, 0.3]
    assert LB.leak_figures(m, {"files": recs}, 1.8, rule)[0]["value"] == pytest.approx(2.0)
