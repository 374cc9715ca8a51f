"""Liberty of sky130_iw_sc_hd (Specification S7.3): OpenSTA reads it, it is what the
characterization produces (provenance keys + sampled re-simulation, charlib/regen.py),
and its tables agree with a re-simulation off the grid.

Slow parts: test_library_is_current re-runs every job on its sample through the result
cache of build/charlib/cache (warmed by the liberty check stage of `make test`); with a
cold cache that is ~25 min of CPU.  The off-grid checks simulate one point per cell.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, require_tools

from itemweave.charlib import measure as M
from itemweave.charlib import spice as S
from itemweave.charlib import regen
from itemweave.charlib.check import check_cell, compare_libraries, compare_sampled, damage
from itemweave.charlib.corners import CORNERS, kit_liberty
from itemweave.charlib.flow import LIBRARY, characterize, kit_indices, lib_path, library_cells
from itemweave.charlib.liberty import cell_names, format_library, interpolate, parse, read_cell, table
from itemweave.charlib.spice import build_cached, prepare_cell
from itemweave.views.function import FunctionError

LIBDIR = ROOT / "lib"
LIBS = [lib_path(LIBDIR, c) for c in CORNERS]
TT = CORNERS[0]


@pytest.fixture(autouse=True)
def _tools():
    require_tools("ngspice", "sta", "magic")


def cells_with_header() -> list[Path]:
    """Every cells/*.sp (library_cells raises FunctionError, naming the file, for one without a header)."""
    return library_cells(ROOT / "cells")


def kit_cells() -> set[str]:
    return set(cell_names(kit_liberty(TT)))


def sta_problems(lib: Path, work: Path) -> list[str]:
    """Error / Warning lines of OpenSTA reading `lib` and reporting every cell (empty: clean)."""
    script = work / f"{lib.stem}.tcl"
    cells = cell_names(lib)
    lines = [f"if {{[catch {{read_liberty {lib}}} err]}} {{ puts \"LIBERTY_ERROR: $err\"; exit 1 }}"]
    lines += [f"report_lib_cell {lib.stem}/{c}" for c in cells]
    lines.append('puts "STA_DONE"')
    script.write_text("\n".join(lines) + "\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       timeout=300)   # timeout: hang guard only
    out = p.stdout + p.stderr
    bad = [l for l in out.splitlines() if re.match(r"^(Warning|Error)", l) or "LIBERTY_ERROR" in l]
    if p.returncode != 0 or "STA_DONE" not in out:
        bad.append(f"sta exit {p.returncode}, STA_DONE {'STA_DONE' in out}")
    return bad


# --------------------------------------------------------------------------
# OpenSTA

@pytest.mark.parametrize("lib", LIBS, ids=[c.name for c in CORNERS])
def test_sta_reads_lib(lib, work):
    assert lib.is_file(), f"{lib} missing: make liberty"
    assert sta_problems(lib, work) == []


def _line_of(text: str, pos: int) -> int:
    return text.count("\n", 0, pos) + 1


def _cell_at(text: str, pos: int) -> str:
    """The name of the Liberty cell group the text at pos lies in."""
    return re.findall(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', text[:pos], re.M)[-1]


def test_sta_check_can_fail(work):
    """The same check flags a warning (a leakage 'when' naming an unknown pin: that pin) and a
    syntax error (at the line where it was planted)."""
    text = LIBS[0].read_text()
    bad = work / "bad_when.lib"
    m = re.search(r'when : "([^"]*)";', text)
    bad.write_text(text[:m.start()] + f'when : "{m.group(1)}&NOPIN";' + text[m.end():])
    problems = sta_problems(bad, work)
    assert any(l.startswith("Warning") and "when references unknown port NOPIN" in l for l in problems), problems
    bad2 = work / "bad_syntax.lib"
    m = re.search(r"\bcell_leakage_power :", text)
    bad2.write_text(text[:m.start()] + "cell_leakage_power" + text[m.end():])
    problems = sta_problems(bad2, work)
    assert any(f"line {_line_of(text, m.start())}, syntax error" in l for l in problems), problems


def test_sta_dual_edge(work):
    """A dual-edge flop's falling-edge arcs and checks are used by OpenSTA: paths start and end on both edges."""
    dual = [p.stem for p in cells_with_header() if "@seq dff_dual" in p.read_text()]
    assert dual, "no dual-edge cell (@seq dff_dual) in cells/"
    cell = dual[0]
    v = work / "dual.v"
    v.write_text(f"module top(input clk, input d, output q);\n  wire n1, n2;\n"
                 f"  {cell} f1 (.D(d), .CLK(clk), .Q(n1));\n"
                 f"  {LIBRARY}__inv_1 i1 (.A(n1), .Y(n2));\n"
                 f"  {cell} f2 (.D(n2), .CLK(clk), .Q(q));\nendmodule\n")
    tcl = work / "dual.tcl"
    tcl.write_text(f"read_liberty {LIBS[0]}\nread_verilog {v}\nlink_design top\n"
                   "create_clock -name clk -period 4 [get_ports clk]\n"
                   "report_checks -from [get_pins f1/CLK] -to [get_pins f2/D] -group_path_count 4 -endpoint_path_count 4\n"
                   "report_checks -path_delay min -from [get_pins f1/CLK] -to [get_pins f2/D] -endpoint_path_count 4\n"
                   "report_check_types -min_pulse_width -verbose\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)   # timeout: hang guard only
    out = p.stdout
    assert p.returncode == 0, out + p.stderr
    assert "falling edge-triggered" in out and "rising edge-triggered" in out
    assert "library setup time" in out and "library hold time" in out
    assert "clock clk (fall edge)" in out and "clock clk (rise edge)" in out


def _single_edge_form(text: str, cell: str) -> str:
    """The Liberty text with `cell` written as a plain rising-edge flop (one ff group, Q = IQ): the form
    every tool takes for a single-edge flop."""
    i = text.index(f'cell ("{cell}")')
    j = text.find("\n    cell (", i + 1)
    j = len(text) if j < 0 else j
    body = text[i:j]
    body = re.sub(r'ff \("IQ1","IQ1_N"\) \{[^}]*\}\s*ff \("IQ2","IQ2_N"\) \{[^}]*\}',
                  'ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }', body)
    body = body.replace('function : "(CLK&IQ1)|(!CLK&IQ2)"', 'function : "IQ"')
    return text[:i] + body + text[j:]


@pytest.mark.parametrize("form", ["library", "single-edge"])
def test_dfflibmap_never_picks_a_dual_edge_cell(work, form):
    """Specification S7.4: yosys's dfflibmap, given the Liberty, maps no rising- or falling-edge flop
    ($_DFF_P_, $_DFF_N_) onto a dual-edge cell (two ff groups, one per clock edge, Q picking the one of
    the clock's level).  The same cell written as a one-edge flop (the damaged case) is mapped: the test
    sees what it checks for."""
    require_tools("yosys")
    dual = sorted(p.stem for p in cells_with_header() if "@seq dff_dual" in p.read_text())
    text = LIBS[0].read_text()
    if form == "single-edge":
        text = _single_edge_form(text, dual[0])
    lib = work / "lib.lib"
    lib.write_text(text)
    v = work / "flops.v"
    v.write_text("module top(input clk, input d, output reg qp, output reg qn);\n"
                 "  always @(posedge clk) qp <= d;\n  always @(negedge clk) qn <= d;\nendmodule\n")
    out = work / "mapped.v"
    p = subprocess.run(["yosys", "-q", "-p", f"read_verilog {v}; proc; opt; techmap; opt; dfflibmap -liberty {lib}; "
                        f"write_verilog -noattr {out}"], capture_output=True, text=True, timeout=300,
                       env={**os.environ, "TMPDIR": "/tmp"})   # timeout: hang guard only
    if form == "library":
        # the library has no single-edge flop: dfflibmap finds no cell and says so (never a dual-edge one)
        assert p.returncode != 0 and "cannot be legalized" in p.stdout + p.stderr, p.stdout + p.stderr
        assert not out.exists()
    else:
        assert p.returncode == 0, p.stdout + p.stderr
        assert [c for c in dual if c in out.read_text()] == [dual[0]], out.read_text()


# --------------------------------------------------------------------------
# contents

def test_cell_without_header_is_an_error():
    """A cells folder holding a netlist without a function header: library_cells raises FunctionError
    naming that file (the cell is never quietly left out of the Liberty)."""
    case = ROOT / "tests" / "cases" / "noheader"
    sp = case / f"{LIBRARY}__inv_1.sp"
    with pytest.raises(FunctionError) as ei:
        library_cells(case)
    msg = str(ei.value)
    assert msg.startswith(f"{sp}:") and "header" in msg and "\n" not in msg, msg


def test_libs_cover_cells_and_areas():
    paths = cells_with_header()
    assert paths
    for lib in LIBS:
        assert sorted(cell_names(lib)) == sorted(p.stem for p in paths), lib
    for p in paths:
        _, w, h, _ = build_cached(p, S.run_folder() / "gds")
        for lib in LIBS:
            assert float(read_cell(lib, p.stem).attr("area")) == pytest.approx(w * h / 1e6, abs=1e-9)


def test_indices_from_kit():
    """7x7 delay tables use the kit's index values of the same kind of cell."""
    for p in cells_with_header():
        cell = read_cell(LIBS[0], p.stem)
        out = [x for x in cell.all("pin") if x.attr("direction") == "output"][0]
        i1, i2, rows = table(out.all("timing")[0].one("cell_rise"))
        assert len(i1) == 7 and len(i2) == 7 and len(rows) == 7 and all(len(r) == 7 for r in rows)
        ref = prepare_cell(p, kit_cells()).ref
        idx = kit_indices(ref)
        assert i1 == pytest.approx(idx["slews"]) and i2 == pytest.approx(idx["loads"])


def test_library_is_current(work):
    """The committed libraries are what the characterization makes now: every job's inputs
    hash to the committed key, the files hash to theirs, and every job re-simulated on its
    sample of the indices gives the committed numbers (regen.check; `make test` runs it as a
    stage first, so the jobs come from the result cache)."""
    bad = regen.check(cells_with_header(), list(CORNERS), LIBDIR, work, jobs=2, notes=[], log=lambda s: None)
    assert bad == [], "run make lib"


def _edit_part(line: str, part: str, value: str = "0" * 16) -> str:
    """A key line with one named part (or the combined key, part 'key') replaced."""
    f = line.split()
    if part == "key":
        f[4] = "0" * len(f[4])
    else:
        f = [f"{part}={value}" if x.startswith(part + "=") else x for x in f]
    return " ".join(f)


def test_provenance_check_can_fail(work):
    """A changed project input (one named part, or only the combined key), a missing job and an
    edit of a library number that the sampled re-simulation does not look at are each reported
    as stale; a job whose key differs only in the machine's parts (ngspice, models, Magic) is
    reported apart, as written on another machine."""
    from itemweave.charlib.flow import MACHINE_PARTS, prepare_all
    setups = prepare_all(cells_with_header(), 2, log=lambda s: None)
    lib = work / "lib"
    lib.mkdir()
    for p in LIBS + [regen.keys_path(LIBDIR)]:
        (lib / p.name).write_text(p.read_text())
    assert regen.check_provenance(setups, list(CORNERS), lib) == ([], [])
    keys = regen.keys_path(lib)
    good = keys.read_text()
    lines = good.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("job ") and " delay " in l)

    have = regen.key_lines(setups, list(CORNERS), lib, {s.name: kit_indices(s.ref) for s in setups})

    def with_line(new):
        keys.write_text("\n".join(lines[:k] + ([new] if new else []) + lines[k + 1:]) + "\n")
        return regen.check_provenance(setups, list(CORNERS), lib, have_lines=have)

    for part in ("layout", "xscripts", "charlib", "job", "indices"):
        stale, machine = with_line(_edit_part(_edit_part(lines[k], part), "key"))
        assert len(stale) == 1 and "inputs changed" in stale[0] and part in stale[0] and machine == [], (part, stale)
    stale, machine = with_line(_edit_part(lines[k], "key"))
    assert len(stale) == 1 and "inputs changed" in stale[0] and machine == [], stale
    for part in MACHINE_PARTS:
        stale, machine = with_line(_edit_part(_edit_part(lines[k], part), "key"))
        assert stale == [] and len(machine) == 1 and f"another {part}" in machine[0], (part, machine)
    stale, machine = with_line(_edit_part(_edit_part(_edit_part(lines[k], "ngspice"), "layout"), "key"))
    assert len(stale) == 1 and "(layout;" in stale[0], stale
    job = " ".join(lines[k].split()[:4])
    stale, machine = with_line(None)
    assert len(stale) == 1 and f"{job}: not in the committed keys" in stale[0] and machine == [], stale
    keys.write_text(good)
    cell = cells_with_header()[0].stem
    edited = lib / LIBS[0].name
    edited.write_text(damage(LIBS[0].read_text(), cell, factor=1.0001, k=6))   # [6][6]: outside the sample
    stale, machine = regen.check_provenance(setups, list(CORNERS), lib)
    assert len(stale) == 1 and f"{LIBS[0].name}: edited" in stale[0] and machine == [], stale


def test_key_of_code_ignores_comments_only(work):
    """Sources enter the keys without their comments: a comment or blank line changes no key, a
    changed constant, or a '#' inside a string, does."""
    src = (ROOT / "itemweave" / "charlib" / "spice.py").read_text()
    a, b, c = work / "a.py", work / "b.py", work / "c.py"
    a.write_text(src)
    b.write_text("# a comment\n\n" + src.replace("\n\n\n", "\n\n\n# another\n", 1))
    c.write_text(src.replace('reltol=1e-4"', 'reltol=2e-4"', 1))
    assert c.read_text() != src
    assert S.code_bytes(a) == S.code_bytes(b)
    assert S.code_bytes(a) != S.code_bytes(c)
    d = work / "d.py"
    d.write_text(src.replace('"set ngbehavior=hsa', '"#set ngbehavior=hsa', 1))
    assert d.read_text() != src and S.code_bytes(a) != S.code_bytes(d)


def test_machine_difference_compares_every_number(work, monkeypatch):
    """When only the machine's parts differ, check() characterizes everything again and compares
    every number: a 1 % edit at a point outside the sample is then found (here the full run is
    stood in for by the committed libraries with that edit)."""
    cell = cells_with_header()[0].stem
    calls = []

    def fake_characterize(paths, corners, out_dir, jobs, notes=(), log=None):
        calls.append(out_dir)
        for c in corners:
            text = lib_path(LIBDIR, c).read_text()
            lib_path(out_dir, c).write_text(damage(text, cell, factor=1.01, k=6) if c == TT else text)

    monkeypatch.setattr(regen, "check_provenance", lambda *a, **k: ([], ["job x: written with another ngspice"]))
    monkeypatch.setattr(regen, "characterize", fake_characterize)
    monkeypatch.setattr(regen, "sampled_check", lambda *a, **k: pytest.fail("the sample is not enough here"))
    bad = regen.check(cells_with_header(), list(CORNERS), LIBDIR, work, jobs=2, log=lambda s: None)
    assert len(calls) == 1 and len(bad) == 1 and cell in bad[0], bad


def test_sampled_comparison_can_fail(work):
    """The sampled comparison catches a halved delay at a sampled point (cell_rise[3][3] of a
    combinational cell: the first bench), an index value missing from the committed table and a
    missing leakage state (the committed library stands in for a sampled one: every index matches)."""
    text = LIBS[0].read_text()
    assert compare_sampled(LIBS[0], LIBS[0]) == []
    cell = cells_with_header()[0].stem
    bad = work / "halved.lib"
    bad.write_text(damage(text, cell))
    diffs = compare_sampled(bad, LIBS[0])
    assert diffs and all(f"/cell({cell})/" in d and "/cell_rise(" in d for d in diffs), diffs
    m = re.compile(r'index_1\("([0-9.]+),').search(text, text.index("cell_rise"))
    bad.write_text(text[:m.start()] + f'index_1("{float(m.group(1)) * 1.5:.10f},' + text[m.end():])
    diffs = compare_sampled(bad, LIBS[0])
    assert any(f"/cell({_cell_at(text, m.start())})/" in d and "index values" in d for d in diffs), diffs
    m = re.search(r"\n\s*leakage_power \(\) \{[^}]*\}", text)
    bad.write_text(text.replace(m.group(0), "", 1))
    diffs = compare_sampled(bad, LIBS[0])
    assert any(f"cell({_cell_at(text, m.start())}): groups" in d and "leakage_power" in d for d in diffs), diffs


def test_sample_benches_are_the_characterization_benches():
    """regen.GROUP is the bench size the table measurements use, so a sampled bench is one of the
    full run's decks."""
    import inspect
    assert inspect.signature(M.comb_arcs).parameters["group"].default == regen.GROUP
    assert inspect.signature(M.seq_delay).parameters["group"].default == regen.GROUP


def test_library_comparison_can_fail(work):
    """The equality check catches a halved delay, a changed leakage and a missing 'when' state."""
    ref = LIBS[0]
    text = ref.read_text()
    assert compare_libraries(ref, ref) == []
    cell = cells_with_header()[0].stem
    bad = work / "halved.lib"
    bad.write_text(damage(text, cell))
    diffs = compare_libraries(bad, ref)
    assert diffs and all(f"/cell({cell})/" in d and "/cell_rise(" in d for d in diffs), diffs
    m = re.search(r"\bcell_leakage_power : ([0-9.]+);", text)     # a cell's, not default_cell_leakage_power
    bad.write_text(text[:m.start()] + f"cell_leakage_power : {float(m.group(1)) * 1.01 + 1e-4:.10f};" + text[m.end():])
    diffs = compare_libraries(bad, ref)
    assert diffs and all(f"/cell({_cell_at(text, m.start())}).cell_leakage_power:" in d for d in diffs), diffs
    m = re.search(r"\n\s*leakage_power \(\) \{[^}]*\}", text)
    bad.write_text(text.replace(m.group(0), "", 1))
    diffs = compare_libraries(bad, ref)
    assert any(f"cell({_cell_at(text, m.start())}): groups" in d and "leakage_power" in d for d in diffs), diffs


# --------------------------------------------------------------------------
# re-simulation off the grid

@pytest.mark.parametrize("cell", [p.stem for p in cells_with_header()])
def test_offgrid_resimulation(cell, work):
    """One arc per cell at a point between index 3 and 4 of both axes: within 10 % of the table;
    the same check on a copy with one delay halved fails."""
    setup = prepare_cell(ROOT / "cells" / f"{cell}.sp", kit_cells())
    res = check_cell(LIBS[0], setup, TT, work)
    assert res["ok"], res
    bad = work / "damaged.lib"
    bad.write_text(damage(LIBS[0].read_text(), cell))
    res2 = check_cell(bad, setup, TT, work, sim=res["sim"])
    assert not res2["ok"], res2
    assert res2["cell_rise"][2] > 0.10


# --------------------------------------------------------------------------
# numerics

def _avg(xs):
    return sum(x["value"] for x in xs) / len(xs)


def _same_leakage(a, b, rel=0.01, floor=2e-5):
    assert [x["when"] for x in a] == [x["when"] for x in b]
    for x, y in zip(a, b):
        assert abs(x["value"] - y["value"]) <= max(rel * abs(y["value"]), floor), (x, y)
    assert _avg(a) == pytest.approx(_avg(b), rel=rel)


def test_leakage_independent_of_gmin(work):
    """Leakage (per state and the cell average, with both model files) does not move when gmin drops
    tenfold; with the ngspice default gmin (1e-12) it does, so the check can fail.  Sequential cells
    (sleep holds at measure.SLEEP_GMIN, one cell of each kind): every state within 1 % and lost at the
    same holds; a dual-edge flop's drifting states at gmin 1e-16 (the combinational cells' gmin) are
    more than 1 % off (why the sleep benches use 1e-18)."""
    from itemweave.models import MODEL_SETS
    kc = kit_cells()
    inv = prepare_cell(ROOT / "cells" / f"{LIBRARY}__inv_1.sp", kc)
    a = M.comb_leakage(inv, TT, work / "a", gmin=M.GMIN)
    b = M.comb_leakage(inv, TT, work / "b", gmin=M.GMIN / 10)
    _same_leakage(a, b)
    for m in MODEL_SETS:
        _same_leakage([dict(x, value=x["files"][m]) for x in a], [dict(x, value=x["files"][m]) for x in b])
    c = M.comb_leakage(inv, TT, work / "c", gmin=1e-12)
    assert abs(_avg(c) - _avg(a)) > 0.05 * _avg(a)
    seq = [p for p in cells_with_header() if "@seq" in p.read_text()]
    kinds = {}
    for p in seq:        # one cell of each sequential kind (latch, dff_dual)
        kinds.setdefault(re.search(r"@seq\s+(\w+)", p.read_text()).group(1), p)
    assert {"latch", "dff_dual"} <= set(kinds), kinds
    for kind, p in kinds.items():
        s = prepare_cell(p, kc)
        a = M.seq_leakage(s, TT, work / f"{p.stem}_a", gmin=M.SLEEP_GMIN)
        b = M.seq_leakage(s, TT, work / f"{p.stem}_b", gmin=M.SLEEP_GMIN / 10)
        _same_leakage(a, b)
        for x, y in zip(a, b):
            assert {m: f["lost_at"] for m, f in x["files"].items()} == {m: f["lost_at"] for m, f in y["files"].items()}
        if kind == "dff_dual":
            c = M.seq_leakage(s, TT, work / f"{p.stem}_c", gmin=M.GMIN)
            assert any(abs(x["value"] - z["value"]) > 0.01 * x["value"] for x, z in zip(a, c)), (a, c)


def test_comb_leakage_larger_model_file(work):
    """A combinational state's figure is the larger of the two model files' operating points, and both
    files' figures are the reduced files' (== the kit's whole .lib sections, 1e-6)."""
    from itemweave.models import MODEL_SETS
    s = prepare_cell(ROOT / "cells" / f"{LIBRARY}__nand2_1.sp", kit_cells())
    ss = CORNERS[1]
    a = M.comb_leakage(s, ss, work / "red")
    b = M.comb_leakage(s, ss, work / "full", reduced=False)
    assert len(a) == 4
    for x, y in zip(a, b):
        assert set(x["files"]) == set(MODEL_SETS)
        assert x["value"] == max(x["files"].values()) and x["files"][x["from"]] == x["value"]
        for m in MODEL_SETS:
            assert x["files"][m] == pytest.approx(y["files"][m], rel=1e-6), (x, y)


def test_hold_figure_rules():
    """Not steady (lost or moving): the largest power over the holds at which Q is held (within 10 % of VDD), over both files; a
    file that loses the state contributes the holds before; lost before the first hold in both: the
    first hold's figure, recorded; a figure moving more than SETTLE_TOL between the last two held holds
    is 'not settled'."""
    holds, vdd = [1e-7, 1e-3, 1e-2, 1e-1], 1.8
    ok, bad = [0.0] * 4, [0.0, 0.0, 0.0, 1.8]
    r = M.hold_figure(holds, {"combined": ([1, 2, 3, 4], ok), "ngspice": ([1, 5, 9, 1000], bad)}, 0.0, vdd)
    assert r["value"] == 9 and r["from"] == ["ngspice", 1e-2] and not r["lost_first"]
    assert r["files"]["ngspice"]["lost_at"] == 1e-1 and r["files"]["combined"]["lost_at"] is None
    assert r["unsettled"] == ["combined", "ngspice"]           # 3 -> 4 (33 %), 5 -> 9
    q = [0.0, 0.1 * vdd - 1e-9, 0.1 * vdd + 1e-9, 0.0]         # just inside, then just past 10 % (lost at 10 ms)
    r = M.hold_figure(holds, {"combined": ([1, 2, 3, 4], q)}, 0.0, vdd)
    assert r["value"] == 2 and r["files"]["combined"]["lost_at"] == 1e-2 and r["unsettled"] == ["combined"]
    r = M.hold_figure(holds, {"combined": ([1, 1.04, 1.049, 1.05], ok)}, 0.0, vdd)
    assert r["unsettled"] == [] and r["value"] == 1.05         # 1.049 -> 1.05: settled
    r = M.hold_figure(holds, {"combined": ([7, 1, 1, 1], [1.8] * 4), "ngspice": ([6, 8, 8, 8], [1.8] * 4)}, 0.0, vdd)
    assert r["lost_first"] and r["value"] == 7 and r["from"] == ["combined", 1e-7]
    r = M.hold_figure(holds, {"combined": ([700, 1, 1, 1], [1.8] * 4), "ngspice": ([6, 8, 8, 8], ok)}, 0.0, vdd)
    assert not r["lost_first"] and r["value"] == 8 and r["from"] == ["ngspice", 1e-3]   # combined: nothing


@pytest.mark.parametrize("last, steady", [(1 / (1 - 0.049), True), (1 / (1 - 0.051), False)])
def test_hold_figure_steady_state(last, steady):
    """A state held at every hold and settled in both files (the last two holds within SETTLE_TOL, 5 %)
    is a steady leakage: its power at the last hold, the larger file, not the write's settling current
    at the first hold (700); moved just past SETTLE_TOL in one file, it is not steady and the largest
    reading over the holds counts.  Tried just inside and just past the limit, and with the moving file
    each of the two."""
    holds, vdd, ok = [1e-7, 1e-3, 1e-2, 1e-1], 1.8, [0.0] * 4
    for moving in ("combined", "ngspice"):
        other = "ngspice" if moving == "combined" else "combined"
        r = M.hold_figure(holds, {moving: ([700, 1, 1, last], ok), other: ([6, 0.9, 0.9, 0.9], ok)}, 0.0, vdd)
        assert r["steady"] is steady and r["unsettled"] == ([] if steady else [moving])
        if steady:
            assert r["value"] == last and r["from"] == [moving, 1e-1]
        else:
            assert r["value"] == 700 and r["from"] == [moving, 1e-7]
    # the larger file at the last hold, whichever it is
    r = M.hold_figure(holds, {"combined": ([700, 1, 1, 1], ok), "ngspice": ([6, 8, 8, 8], ok)}, 0.0, vdd)
    assert r["steady"] and r["value"] == 8 and r["from"] == ["ngspice", 1e-1]
    # lost in one file at the last hold: not steady, the largest over the holds at which held
    r = M.hold_figure(holds, {"combined": ([700, 1, 1, 1], ok), "ngspice": ([6, 8, 8, 8], [0, 0, 0, 1.8])}, 0.0, vdd)
    assert not r["steady"] and r["value"] == 700


def test_step_check_gate():
    """The step check's gate (measure.step_differences): a figure just inside STEP_TOL passes, one
    just past it fails, as does a state lost at another hold."""
    def res(v, lost=None):
        return [{"when": "D&CLK&Q", "value": v, "files": {"combined": {"lost_at": lost}}}]
    tol = M.STEP_TOL
    assert M.step_differences(res(1.0 * (1 + 0.99 * tol)), res(1.0)) == []
    assert M.step_differences(res(1.0 * (1 + 1.01 * tol)), res(1.0)) != []
    assert M.step_differences(res(1e-4 + 0.99 * M.STEP_FLOOR), res(1e-4)) == []     # below the floor
    assert M.step_differences(res(1e-4 + 1.01 * M.STEP_FLOOR), res(1e-4)) != []
    assert M.step_differences(res(1.0, 1e-2), res(1.0, 1e-1)) != []


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_sleep_leakage_step_check(corner, work):
    """A dual-edge flop's sleep-hold leakage (both model files, every state) with FINE x smaller largest
    steps and FINE x more breakpoints per decade: every figure within STEP_TOL (1 %; the largest seen
    here: 0.19 % at tt, 0.03 % at ss; over the five sequential cells at the three corners 0.68 %) and lost
    at the same holds."""
    from itemweave.models import FINE, PER_DECADE, STEP_DIV
    from itemweave.charlib.corners import corner as corner_of
    c = corner_of(corner)
    s = prepare_cell(ROOT / "cells" / f"{LIBRARY}__tdetff_1.sp", kit_cells())
    a = M.seq_leakage(s, c, work / "std")
    b = M.seq_leakage(s, c, work / "fine", step_div=STEP_DIV * FINE, per_decade=PER_DECADE * FINE)
    assert M.step_differences(a, b) == []
    assert max(x["value"] for x in a) > 1.0           # the check covers a drifting (dynamic) state too


def test_lib_leakage_comments():
    """Every cell of every committed library says in a comment how its leakage_power was found: the
    holds of its corner for sequential cells, both model files, the states lost and not settled."""
    from itemweave.models import hold_label, holds_for
    for c, lib in zip(CORNERS, LIBS):
        text = lib.read_text()
        holds = ", ".join(hold_label(h) for h in holds_for(c.temp))
        for p in cells_with_header():
            m = re.search(r'cell \("' + p.stem + r'"\) \{\n((?:\s*/\*.*\*/\n)+)', text)
            assert m, (lib.name, p.stem)
            note = m.group(1)
            assert "leakage_power:" in note and "combined and ngspice model files" in note, note
            if "@seq" in p.read_text():
                assert f"holds {holds} after" in note and "lost (" in note and "not settled (" in note, note


def test_reduced_models_equal_full_lib(work):
    """The reduced model file gives the same numbers as the kit's whole .lib section."""
    s = prepare_cell(ROOT / "cells" / f"{LIBRARY}__nand2_1.sp", kit_cells())
    a = M.comb_arcs(s, TT, work / "red", [0.05], [0.005], pins=["A"], reduced=True)
    b = M.comb_arcs(s, TT, work / "full", [0.05], [0.005], pins=["A"], reduced=False)
    for k in M._TABS:
        assert a[("A", "Y")][k][0][0] == pytest.approx(b[("A", "Y")][k][0][0], rel=1e-6), k


def test_timestep_control(work, monkeypatch):
    """Delays and transitions with the characterization's step control agree within 1 % (or 0.5 ps)
    with a run forced to 1 ps steps and ngspice's tight default-free tolerances."""
    s = prepare_cell(ROOT / "cells" / f"{LIBRARY}__nand2_1.sp", kit_cells())
    idx = kit_indices(s.ref)
    slews, loads = [idx["slews"][0], idx["slews"][-1]], [idx["loads"][0], idx["loads"][-1]]
    a = M.comb_arcs(s, TT, work / "a", slews, loads, pins=["B"])
    monkeypatch.setattr(M, "TMAX", 1e-12)
    monkeypatch.setattr(S, "TRAN_OPTIONS", "chgtol=1e-17 trtol=1 reltol=1e-5")
    b = M.comb_arcs(s, TT, work / "b", slews, loads, pins=["B"])
    for k in M._TABS[:4]:
        for ra, rb in zip(a[("B", "Y")][k], b[("B", "Y")][k]):
            for x, y in zip(ra, rb):
                assert abs(x - y) <= max(0.01 * abs(y), 0.0005), (k, x, y)


def test_crossing_cubic_beats_linear():
    """waveform.crossing on a smooth edge sampled every 5 ps: the cubic's 20-80 % time is within
    0.01 % of the exact one, while meas-style linear interpolation misses by more (the fault the
    cubic is for)."""
    import math
    from itemweave.charlib.waveform import crossing
    tau, t0 = 20e-12, 200e-12
    t = [i * 5e-12 + (1.3e-12 if i % 3 == 0 else 0.0) for i in range(100)]
    v = [1.8 / (1 + math.exp(-(x - t0) / tau)) for x in t]
    exact = tau * (math.log(0.8 / 0.2) - math.log(0.2 / 0.8))
    cub = crossing(t, v, 1.8 * 0.8, "rise") - crossing(t, v, 1.8 * 0.2, "rise")
    assert abs(cub - exact) < 1e-4 * exact

    def linear(val):
        i = next(i for i in range(1, len(t)) if v[i - 1] < val <= v[i])
        return t[i - 1] + (t[i] - t[i - 1]) * (val - v[i - 1]) / (v[i] - v[i - 1])
    lin = linear(1.8 * 0.8) - linear(1.8 * 0.2)
    assert abs(lin - exact) > 10 * abs(cub - exact)
    fall = [1.8 - x for x in v]
    assert crossing(t, fall, 0.9, "fall") == pytest.approx(t0, abs=1e-15)
    assert crossing(t, fall, 0.9, "fall", td=t0 + 1e-12) is None
    assert crossing(t, fall, 0.9, "rise") is None


def test_reproducible_across_math_libraries(work, monkeypatch):
    """Clock-to-Q tables of a dual-edge flop do not move by more than a fifth of the regeneration
    tolerance (0.1 %) when ngspice runs on glibc's non-FMA exp/log/pow: the committed libraries then
    regenerate on other machines (CI once failed on 0.14 % transition differences before the
    crossings were taken on a cubic and the tolerances tightened)."""
    s = prepare_cell(ROOT / "cells" / f"{LIBRARY}__tdetff_1.sp", kit_cells())
    idx = kit_indices(s.ref)
    slews, loads = [idx["slews"][1], idx["slews"][-1]], [idx["loads"][0], idx["loads"][4]]
    a = M.seq_delay(s, TT, work / "a", slews, loads, edges=["rise"])
    monkeypatch.setenv("GLIBC_TUNABLES", "glibc.cpu.hwcaps=-AVX2,-FMA,-AVX512F")
    b = M.seq_delay(s, TT, work / "b", slews, loads, edges=["rise"])
    for k in M._TABS[:4]:
        for ra, rb in zip(a["rise"]["Q"][k], b["rise"]["Q"][k]):
            for x, y in zip(ra, rb):
                assert abs(x - y) <= max(0.0002 * abs(y), 1e-5), (k, x, y)


# --------------------------------------------------------------------------
# reader / writer

def test_interpolation_and_writer_roundtrip():
    i1, i2 = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    rows = [[1.0, 2.0, 3.0], [2.0, 3.0, 4.0], [5.0, 6.0, 7.0]]
    assert interpolate(i1, i2, rows, 0.01, 0.001) == 1.0
    assert interpolate(i1, i2, rows, 0.055, 0.0055) == pytest.approx(2.0)
    assert interpolate(i1, i2, rows, 2.0, 0.1) == pytest.approx(7.0 + 1.0 / 0.9 * 3.0)   # extrapolated
    cell = {"name": "x__inv_1", "area": 1.0, "footprint": "x__inv", "cell_leakage": 0.5,
            "leakage": [{"when": "A", "value": 0.4}, {"when": "!A", "value": 0.6}],
            "pins": [{"name": "A", "direction": "input", "rise_cap": 0.002, "fall_cap": 0.001},
                     {"name": "Y", "direction": "output", "function": "(!A)", "max_cap": 0.1, "max_transition": 1.0,
                      "power": [], "timing": [{"related": "A", "sense": "negative_unate", "type": "combinational",
                                               "index_1": i1, "index_2": i2, "cell_rise": rows, "cell_fall": rows,
                                               "rise_transition": rows, "fall_transition": rows}]}]}
    g = parse(format_library("x", TT, [cell])).one("library")
    c = g.one("cell", "x__inv_1")
    a, b, r = table(c.one("pin", "Y").all("timing")[0].one("cell_fall"))
    assert (a, b, r) == (i1, i2, rows)
    assert float(c.one("pin", "A").attr("capacitance")) == pytest.approx(0.0015)


def _run_folder_of_worker(_):
    from itemweave.charlib.spice import run_folder
    return str(run_folder())


def test_run_folders_are_per_process():
    """Every process writes into a work folder of its own (build/charlib/runs/p<pid>): a full
    characterization, the sampled check and a test running at the same time never share one; a
    forked worker does not inherit its parent's."""
    from concurrent.futures import ProcessPoolExecutor
    from itemweave.charlib.spice import BUILD as CHAR_BUILD, run_folder
    mine = run_folder()
    assert mine == CHAR_BUILD / "runs" / f"p{os.getpid()}" and run_folder() == mine
    with ProcessPoolExecutor(max_workers=2) as ex:
        theirs = set(ex.map(_run_folder_of_worker, range(4)))
    assert str(mine) not in theirs and 1 <= len(theirs) <= 2
    assert all(Path(t).parent == CHAR_BUILD / "runs" for t in theirs)


@pytest.mark.parametrize("cell, pin, vectors", [
    ("aoi21_1", "B1", [("!A1&!A2", "negative"), ("!A1&A2", "negative"), ("A1&!A2", "negative")]),
    ("aoi21_1", "A1", [("A2&!B1", "negative")]),
    ("mux2i_1", "A0", [("!A1&!S", "negative"), ("A1&!S", "negative")]),
    ("mux2i_1", "S", [("!A0&A1", "negative"), ("A0&!A1", "positive")]),
])
def test_every_sensitizing_vector(cell, pin, vectors):
    """comb_arcs simulates every side-input vector that sensitizes an arc (not only the first, which for
    aoi21_1 B1 is the fastest) and writes the worst of them."""
    from itemweave.views.function import read_function
    fn = read_function(ROOT / "cells" / f"{LIBRARY}__{cell}.sp")
    setup = S.CellSetup(fn.name, fn.name, Path("x"), fn.ports, fn, 1.0, "")
    out = fn.outputs[0]
    assert [(M._when_of(env), s) for env, s in M.arc_vectors(setup, pin, out)] == vectors


def test_canonical_netlist_is_one_for_magics_two_outcomes(tmp_path):
    """Magic writes the same extraction with its elements in another order, the nodes of an R or C
    swapped and a value differing in its sixth digit (stdetff_2: 1.04121f or 1.0412f); the canonical
    netlist is the same text for all of them, and a value that differs in the third digit stays
    different."""
    head = ".subckt top A Y VGND\n"
    a = head + "C3 VGND a_27_369.n4 1.04121f\nR1 A A.n1 21.0829\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n"
    b = head + "R7 A.n1 A 21.0829\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nC0 a_27_369.n4 VGND 1.0412f\n.ends\n"
    c = a.replace("1.04121f", "1.05121f")
    out = []
    for n, text in enumerate((a, b, c)):
        src = tmp_path / f"{n}.spice"
        src.write_text(text)
        out.append(S.canonical_netlist(src, tmp_path / f"{n}.canon.spice", "top").read_text().split("\n", 1)[1])
    assert out[0] == out[1] and out[0] != out[2]
    assert "C0 VGND a_27_369.n4 1.04f" in out[0] and "R0 A A.n1 21.1" in out[0]
    with pytest.raises(S.SimError, match="not a number"):
        S._round_value("1.2.3f")
