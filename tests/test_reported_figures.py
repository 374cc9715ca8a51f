"""Every reported figure beside a second, independent measurement (Specification S8.11).

The committed reports against measurements already committed (itemweave/verify/crosscheck.py):

- reports/datasheet_detff.md and reports/figures/datasheet_detff.json (the datasheet's benches)
  against lib/*.lib (the characterizer's benches): CLK-to-Q per clock edge and Q direction, setup
  and hold per clock edge at tt / ss / ff, power per data set, energy per bit, sleep leakage at tt;
  every area against the LEF;
- reports/leakage.md and reports/figures/leakage.json (the sleep bench) against the tt Liberty's
  leakage_power per when-state, lost and not-settled states as "both say so";
- reports/area.md and reports/figures/area.json against the LEF SIZE, and the LEF SIZE against the
  areaid.standardc (81/4) box of the GDS built from cells/;
- reports/block.md: the cells it names, and the worst-slack function (its own OpenSTA run) on a
  three-cell netlist against the same slack worked out by hand from the Liberty tables.

A cell of cells/ that a report lacks fails, naming it.  Each tolerance (crosscheck.TOL, with the
spread it rests on) is tried just inside and just past its limit on a real entry; a copy of a
report (or of the Liberty, the LEF) with ONE entry damaged (x2, rise/fall or clock edges swapped,
a minimum written for a maximum, a corner's figure at another, a status changed) must fail with
exactly that entry named, beside the failures the undamaged files already give.
"""
import fcntl
import json
import os
import re
import shutil
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from conftest import BUILD, ROOT, require_tools
from itemweave.verify import crosscheck as X

LIB = ROOT / "lib"
LEF = LIB / "sky130_iw_sc_hd.lef"
TT = LIB / "sky130_iw_sc_hd__tt_025C_1v80.lib"
CELLS = ROOT / "cells"
REP = ROOT / "reports"
DS, DS_JSON = REP / "datasheet_detff.md", REP / "figures" / "datasheet_detff.json"
LEAK, LEAK_JSON = REP / "leakage.md", REP / "figures" / "leakage.json"
AREA, AREA_JSON = REP / "area.md", REP / "figures" / "area.json"
BLOCK = REP / "block.md"
CASES = ROOT / "tests" / "cases" / "crosscheck"


# ------------------------------------------------------------------------------------ helpers

def datasheet(md=DS, js=DS_JSON, lib_dir=LIB, lef=LEF):
    return X.check_datasheet(md, lib_dir, CELLS, X.read_lef_sizes(lef), js)


def leakage(md=LEAK, js=LEAK_JSON, tt=TT):
    return X.check_leakage(md, js, X.read_liberty(tt), CELLS)


def area(gds, md=AREA, js=AREA_JSON, lef=LEF):
    return X.check_area(md, js, X.read_lef_sizes(lef), gds, CELLS)


def key(e) -> tuple:
    """An entry by report and item (unique in a report; its line moves when a copy drops a row)."""
    return (Path(e.source).name, e.item)


def failed(entries) -> dict:
    return {key(e): e for e in entries if not e.ok}


def find(entries, item: str, source: str | None = None):
    got = [e for e in entries if e.item == item and (source is None or Path(e.source).name == source)]
    assert len(got) == 1, f"{len(got)} entries '{item}' ({[e.item for e in entries if item[:12] in e.item][:6]})"
    return got[0]


def copy(src: Path, tmp: Path) -> Path:
    dst = tmp / src.name
    dst.write_text(src.read_text())
    return dst


def replace_once(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert text.count(old) == 1, f"{path.name}: '{old}' occurs {text.count(old)} times"
    path.write_text(text.replace(old, new))


def set_cell(path: Path, heading: str, row_key: tuple, col: str, new: str, first_col: str = "cell") -> str:
    """Write `new` into one cell of a markdown table (row: its first cells == row_key); return the old text."""
    t = X.md_table(path, heading, first_col)
    k = t.col(col)
    lines = path.read_text().split("\n")
    rows = [(ln, cells) for ln, cells in t.rows if tuple(cells[:len(row_key)]) == tuple(row_key)]
    assert len(rows) == 1, f"{path.name}: {len(rows)} rows {row_key} under '{heading}'"
    ln, cells = rows[0]
    old = cells[k]
    cells = list(cells)
    cells[k] = new
    lines[ln - 1] = "| " + " | ".join(cells) + " |"
    path.write_text("\n".join(lines))
    return old


def new_failures(base: list, damaged: list) -> dict:
    b = failed(base)
    return {k: e for k, e in failed(damaged).items() if k not in b}


@pytest.fixture(scope="module")
def base_ds():
    return datasheet()


@pytest.fixture(scope="module")
def base_leak():
    return leakage()


def _build_one(sp: str, out: str):
    from itemweave.build import build
    r = build(Path(sp), Path(out))
    return Path(sp).stem[len(X.PREFIX):], X.gds_boundary(r.gds, r.cell.name)


@pytest.fixture(scope="module")
def gds():
    """{cell: (w, h)} of the areaid.standardc box of every cell of cells/, built now (2 processes)
    into this test run's folder; the run's parallel workers build once (a file lock) and share it."""
    out = BUILD / "xchk_gds"
    out.mkdir(parents=True, exist_ok=True)
    with open(out / ".lock", "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        done = out / "boundaries.json"
        if not done.is_file():
            t0 = time.monotonic()
            sps = sorted(str(p) for p in CELLS.glob(f"{X.PREFIX}*.sp"))
            with ProcessPoolExecutor(max_workers=max(1, min(2, os.cpu_count() or 1))) as ex:
                res = dict(ex.map(_build_one, sps, [str(out)] * len(sps)))
            done.write_text(json.dumps(res, sort_keys=True))
            print(f"built {len(res)} cells in {time.monotonic() - t0:.1f} s")
        return {k: tuple(v) for k, v in json.loads(done.read_text()).items()}


def _spread_text(entries) -> str:
    return "; ".join(f"{k}: n {s['n']}, |ratio-1| {s['rel'] * 100:.2f} %, |diff| {s['abs']:.4g} ({s['rel_item']})"
                     for k, s in sorted(X.spread(entries).items()))


# ------------------------------------------------------------------------ the committed reports

def test_datasheet_figures_match_the_liberty(base_ds):
    print(_spread_text(base_ds))
    print("swaps caught (caught, pairs):", X.swap_catches(base_ds))
    bad = X.failures(base_ds)
    assert not bad, f"{len(bad)} datasheet figures disagree with the Liberty:\n" + "\n".join(bad)


def test_leakage_figures_match_the_liberty(base_leak):
    print(_spread_text(base_leak))
    bad = X.failures(base_leak)
    assert not bad, f"{len(bad)} sleep-bench figures disagree with the Liberty:\n" + "\n".join(bad)


def test_areas_match_the_lef_and_the_gds(gds):
    entries = area(gds)
    print(_spread_text(entries))
    bad = X.failures(entries)
    assert not bad, f"{len(bad)} areas disagree:\n" + "\n".join(bad)


def test_block_report_names_every_cell():
    line, m = X._line_of(BLOCK, r"Our cells \((\d+)\): (.*)$")
    named = [c.strip() for c in m.group(2).split(",")]
    want = sorted(X.library_cells(CELLS))
    assert int(m.group(1)) == len(named), f"{BLOCK}:{line}: says {m.group(1)} cells, names {len(named)}"
    lack = sorted(set(want) - set(named))
    assert not lack, f"{BLOCK}:{line}: the block report lacks {', '.join(lack)} (cells/ has {len(want)})"


# ------------------------------------------------------------------------ the Liberty reader

def test_liberty_tables_interpolate_bilinearly():
    """tiny.lib's tables are 1 + 2x + 3y + 4xy: bilinear interpolation is exact inside and outside."""
    lib = X.read_liberty(CASES / "tiny.lib")
    for x, y in ((0.1, 0.0), (0.2, 0.25), (0.3, 2.0), (0.05, 3.0), (0.5, -0.1)):
        want = 1 + 2 * x + 3 * y + 4 * x * y
        for q in ("rise", "fall"):       # cell_rise from the template's indices, cell_fall with its own
            assert X.clk_to_q(lib, "c1", "rising", q, x, y) == pytest.approx(want, abs=1e-12)
    # constraint tables: variable_1 the clock's slew, variable_2 the data's
    assert X.constraint(lib, "c1", "setup", "rising", "rise", 2.0, 1.0) == pytest.approx(16.0)
    assert X.constraint(lib, "c1", "setup", "rising", "rise", 1.0, 2.0) == pytest.approx(17.0)
    ll = X.liberty_leakage(lib, "c1")
    assert ll["lost"] == {"D&CLK&!Q": ("ngspice", "10 ms")} and ll["unsettled"] == {"!D&CLK&Q"}


@pytest.mark.parametrize("text,line,problem", [
    ('library ("x") {\n  cell ("a") {\n    area : 1.0;\n', 2, "not closed"),
    ('library ("x") {\n  area : 1.0;\n}\n}\n', 4, "without an open group"),
    ('library ("x") {\n  area 1.0;\n}\n', 2, "expected ':' or '('"),
    ('library ("x") {\n  values("1, 2" ;\n}\n', 2, "unexpected ';'"),
])
def test_bad_liberty_one_line_naming_file_and_line(tmp_path, text, line, problem):
    p = tmp_path / "bad.lib"
    p.write_text(text)
    with pytest.raises(X.CrossCheckError) as ei:
        X.read_liberty(p)
    msg = str(ei.value)
    assert "\n" not in msg and msg.startswith(f"{p}:{line}: ") and problem in msg, msg


def test_bad_report_one_line_naming_file_and_line(tmp_path):
    md = copy(DS, tmp_path)
    old = set_cell(md, "CLK-to-Q (ps)", ("detsff_1", "tt"), "↑CLK Q↓", "fast")
    with pytest.raises(X.CrossCheckError) as ei:
        datasheet(md=md)
    t = X.md_table(md, "CLK-to-Q (ps)")
    line = [ln for ln, c in t.rows if c[:2] == ["detsff_1", "tt"]][0]
    msg = str(ei.value)
    assert "\n" not in msg and msg.startswith(f"{md}:{line}: ") and "'fast' is not a number" in msg, msg
    set_cell(md, "CLK-to-Q (ps)", ("detsff_1", "tt"), "↑CLK Q↓", old)
    lines = md.read_text().split("\n")
    lines[line - 1] += " 1 |"                     # one column too many
    md.write_text("\n".join(lines))
    with pytest.raises(X.CrossCheckError, match=rf"^{re.escape(str(md))}:{line}: 7 columns, the table's header has 6$"):
        datasheet(md=md)
    lk = copy(LEAK, tmp_path)
    set_cell(lk, "Steady supply leakage", ("inv_1", "A=1"), "tt 25 C hvt", "1.5 pF c")
    with pytest.raises(X.CrossCheckError, match=r"leakage\.md:\d+: '1\.5 pF c' is not a leakage figure"):
        leakage(md=lk)
    lef = tmp_path / "bad.lef"
    lef.write_text("MACRO sky130_iw_sc_hd__inv_1\n  SIZE 1.380 2.720 ;\nEND sky130_iw_sc_hd__inv_1\n")
    with pytest.raises(X.CrossCheckError, match=rf"^{re.escape(str(lef))}:2: SIZE line"):
        X.read_lef_sizes(lef)
    js = tmp_path / "area.json"
    js.write_text('{"figures": ')
    with pytest.raises(X.CrossCheckError, match=rf"^{re.escape(str(js))}: not a figures file"):
        X.check_area(AREA, js, X.read_lef_sizes(LEF), {}, CELLS)


def test_report_conditions_are_the_bench_code():
    """The datasheet's 25 ps edges and 5 fF are detff.TR / LOAD; 25 ps full swing is a 15 ps Liberty slew."""
    b = X.datasheet_bench(DS)
    assert b.slew == pytest.approx(0.015) and b.load == pytest.approx(0.005) and b.tb == pytest.approx(1.25)
    assert b.corners == {"tt": (25.0, 1.8), "ss": (100.0, 1.6), "ff": (-40.0, 1.95)}


def test_report_conditions_other_than_the_bench_fail(tmp_path):
    md = copy(DS, tmp_path)
    replace_once(md, "The load on Q is 5 fF.", "The load on Q is 10 fF.")
    with pytest.raises(X.CrossCheckError, match=r"datasheet_detff\.md:\d+: the report says 10 fF on Q, the bench"):
        X.datasheet_bench(md)
    md = copy(DS, tmp_path)
    replace_once(md, "ss 100 °C 1.6 V, ff −40 °C 1.95 V", "ss 100 °C 1.6 V, ff 125 °C 1.95 V")
    bad = new_failures(datasheet(), datasheet(md=md))
    assert [k[1] for k in bad] == ["corner ff (°C, V)"], list(bad)


# ------------------------------------------------------------------------ editing copies of the reports

NUM = re.compile(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?")


def _fmt(v: float) -> str:
    return f"{v:.6g}"


def scaled(text: str, f: float) -> str:
    """`text` with its first number times f (the rest as it was)."""
    return NUM.sub(lambda m: _fmt(float(m.group()) * f), text, count=1)


def _row(t, where: dict):
    rows = [(ln, c) for ln, c in t.rows
            if all((v(c[t.col(k)]) if callable(v) else c[t.col(k)] == v) for k, v in where.items())]
    assert len(rows) == 1, f"{t.path.name}: {len(rows)} rows {where} under '{t.heading}'"
    return rows[0]


def get_where(path: Path, heading: str, where: dict, col: str, first_col: str = "cell") -> str:
    t = X.md_table(path, heading, first_col)
    return _row(t, where)[1][t.col(col)]


def set_where(path: Path, heading: str, where: dict, col: str, new: str, first_col: str = "cell") -> str:
    """Write `new` into one cell of a markdown table, the row where each column named in `where`
    equals its value (or satisfies it, a callable); return the old text."""
    t = X.md_table(path, heading, first_col)
    ln, cells = _row(t, where)
    k = t.col(col)
    old, cells = cells[k], list(cells)
    cells[k] = new
    lines = path.read_text().split("\n")
    lines[ln - 1] = "| " + " | ".join(cells) + " |"
    path.write_text("\n".join(lines))
    return old


def json_field(path: Path, figure: str, item: str, field: str, edit) -> None:
    """Apply edit(old text of the value) to one field of one entry of a figures file, in place."""
    lines = path.read_text().split("\n")
    i = X._json_lines(path)[(figure, item)] - 1
    j = next(k for k in range(i, i + 6) if lines[k].strip().startswith(f'"{field}": '))
    head, val = lines[j].split(": ", 1)
    comma = "," if val.endswith(",") else ""
    lines[j] = f"{head}: {edit(val.rstrip(','))}{comma}"
    path.write_text("\n".join(lines))


def sub_line(path: Path, start: str, pattern: str, edit) -> None:
    """Apply edit(match) to the first match of `pattern` on the one line starting with `start`."""
    lines = path.read_text().split("\n")
    at = [i for i, ln in enumerate(lines) if ln.startswith(start)]
    assert len(at) == 1, f"{path.name}: {len(at)} lines start with '{start}'"
    lines[at[0]] = re.sub(pattern, edit, lines[at[0]], count=1)
    path.write_text("\n".join(lines))


def caught(base: list, changes: dict) -> set:
    """The items that must fail when each entry (by item) now reports changes[item]: those whose
    new value is past the limit around their independent figure."""
    by = {e.item: e for e in base}
    return {it for it, v in changes.items() if not X.TOL[by[it].kind].ok(v, by[it].reference)}


# ------------------------------------------------------------------------ every limit: just inside, just past

def _around(kind: str, ref: float) -> list[tuple[float, bool]]:
    """(value, within the limit): just inside and just past TOL[kind] above `ref`; a band's two ends,
    each from both sides."""
    t = X.TOL[kind]
    if t.band:
        lo, hi = t.band
        return [(ref * lo * 1.02, True), (ref * lo * 0.98, False), (ref * hi * 0.98, True), (ref * hi * 1.02, False)]
    if t.abs:
        return [(ref + 0.98 * t.abs, True), (ref + 1.02 * t.abs, False)]
    return [(ref * (1 + 0.98 * t.rel), True), (ref * (1 + 1.02 * t.rel), False)]


def _write_cell_power(p, cell, bits, v):
    col = f"{bits} µW cell / +pins"
    pins = get_where(p, "Power and energy at tt", {"cell": cell}, col).split("/")[1].strip()
    set_where(p, "Power and energy at tt", {"cell": cell}, col, f"{_fmt(v)} / {pins}")


def _targets_energy(cell):
    return lambda p, v: set_where(p, "Targets", {"cell": cell, "target": lambda x: x.startswith("energy/bit")},
                                  "ours", f"{_fmt(v)} fJ")


LIMIT_CASES = {
    # kind: (report, check, item, source, how to write the value)
    "clkq": (DS, "datasheet", "detsff_1 tt ↑CLK Q↑ CLK-to-Q ps", None,
             lambda p, v: set_where(p, "CLK-to-Q (ps)", {"cell": "detsff_1", "corner": "tt"}, "↑CLK Q↑", _fmt(v))),
    "setup": (DS, "datasheet", "tdetff_1 ss setup ↓CLK ps", None,
              lambda p, v: set_where(p, "Setup and hold (ps)", {"cell": "tdetff_1", "corner": "ss"}, "setup ↓CLK",
                                     _fmt(v))),
    "hold": (DS, "datasheet", "tdetff_1 tt hold ↑CLK ps", None,
             lambda p, v: set_where(p, "Setup and hold (ps)", {"cell": "tdetff_1", "corner": "tt"}, "hold ↑CLK",
                                    _fmt(v))),
    "power_cell": (DS, "datasheet", "sdetsff_1 tt 01010101 cell µW", None,
                   lambda p, v: _write_cell_power(p, "sdetsff_1", "01010101", v)),
    "power_clk": (DS, "datasheet", "tdetff_1 tt clock-pin µW", None,
                  lambda p, v: sub_line(p, "Clock-pin power alone", r"(?<=tdetff_1 )\d+(?:\.\d+)?", lambda m: _fmt(v))),
    "energy_bit": (DS, "datasheet", "detsff_1 tt 01010101 fJ/bit (targets)", None, _targets_energy("detsff_1")),
    "area": (AREA, "area", "inv_1 area µm²", "area.md",
             lambda p, v: set_where(p, "Generator benchmark", {"cell": "inv_1"}, "area um2", _fmt(v))),
    "width": (AREA, "area", "mux2i_1 width µm", "area.md",
              lambda p, v: set_where(p, "Generator benchmark", {"cell": "mux2i_1"}, "width um", _fmt(v))),
    "leakage": (LEAK, "leakage", "sdetsff_1 [CLK=1 D=0 Q=0 (dyn F2P)] tt sleep leakage A", "leakage.md",
                lambda p, v: set_where(p, "Steady supply leakage",
                                       {"cell": "sdetsff_1", "state": "CLK=1 D=0 Q=0 (dyn F2P)"},
                                       "tt 25 C hvt", f"{_fmt(v * 1e12)} pA c")),
}


@pytest.mark.parametrize("kind", sorted(LIMIT_CASES))
def test_limit_just_inside_and_just_past(kind, tmp_path, base_ds, base_leak, request):
    report, check, item, source, write = LIMIT_CASES[kind]
    run = {"datasheet": lambda p: datasheet(md=p), "leakage": lambda p: leakage(md=p),
           "area": lambda p: area(request.getfixturevalue("gds"), md=p)}[check]
    base = {"datasheet": base_ds, "leakage": base_leak}.get(check) or run(report)
    e0 = find(base, item, source)
    assert e0.kind == kind and e0.ok, str(e0)
    for value, ok in _around(kind, e0.reference):
        p = copy(report, tmp_path)
        write(p, value)
        e = find(run(p), item, source)
        assert e.reported == pytest.approx(float(_fmt(value))) and e.ok is ok, \
            f"{kind}: {e} (limit {X.TOL[kind]})"


def test_block_slack_just_inside_and_just_past():
    _, rep = X.block_reported_slack(BLOCK)
    for mm in ("max", "min"):
        for d, ok in ((0.98, True), (1.02, False)):
            sta = dict(rep)
            sta[mm] = rep[mm] + d * X.TOL["slack"].abs
            got = {e.item: e.ok for e in X.check_block(BLOCK, sta)}
            name = f"block worst slack {'setup' if mm == 'max' else 'hold'} ns"
            assert got[name] is ok and all(v for k, v in got.items() if k != name), got


# ------------------------------------------------------------------------ damaged copies: ONE entry wrong
#
# Each damage returns the items that must now fail (and nothing else may).  Where it picks an entry,
# it picks the one the damage moves most (a swap of two nearly equal figures is no damage).

CLKQ_COLS = ("↑CLK Q↑", "↑CLK Q↓", "↓CLK Q↑", "↓CLK Q↓")


def _rows(base, pattern):
    """{(cell, corner): {column: entry}} of the entries whose item matches `pattern` (groups: cell,
    corner, column)."""
    out = {}
    for e in base:
        m = re.fullmatch(pattern, e.item)
        if m and isinstance(e.reported, (int, float)):
            out.setdefault((m.group(1), m.group(2)), {})[m.group(3)] = e
    return out


def _swap_most(base, p, heading, pattern, pairs):
    """Swap, in the row and column pair where the two differ most, the two figures; return the items
    caught (both, for the pair chosen)."""
    rows = _rows(base, pattern)
    (cell, corner), (a, b) = max(((k, pr) for k, r in rows.items() for pr in pairs if pr[0] in r and pr[1] in r),
                                 key=lambda kp: abs(rows[kp[0]][kp[1][0]].reported - rows[kp[0]][kp[1][1]].reported))
    ea, eb = rows[(cell, corner)][a], rows[(cell, corner)][b]
    where = {"cell": cell, "corner": corner}
    va = set_where(p, heading, where, a, get_where(p, heading, where, b))
    set_where(p, heading, where, b, va)
    want = caught(base, {ea.item: eb.reported, eb.item: ea.reported})
    assert want == {ea.item, eb.item}, f"the largest swap {cell} {corner} {a}/{b} is not past the limit: {want}"
    return want


def d_clkq_x2(base, p):
    set_where(p, "CLK-to-Q (ps)", {"cell": "detsff_1", "corner": "tt"}, "↑CLK Q↓",
              scaled(get_where(p, "CLK-to-Q (ps)", {"cell": "detsff_1", "corner": "tt"}, "↑CLK Q↓"), 2))
    return {"detsff_1 tt ↑CLK Q↓ CLK-to-Q ps"}


def d_clkq_q_swapped(base, p):
    return _swap_most(base, p, "CLK-to-Q (ps)", r"(\S+) (\S+) (\S+ \S+) CLK-to-Q ps",
                      [("↑CLK Q↑", "↑CLK Q↓"), ("↓CLK Q↑", "↓CLK Q↓")])


def d_clkq_edges_swapped(base, p):
    return _swap_most(base, p, "CLK-to-Q (ps)", r"(\S+) (\S+) (\S+ \S+) CLK-to-Q ps",
                      [("↑CLK Q↑", "↓CLK Q↑"), ("↑CLK Q↓", "↓CLK Q↓")])


def d_setup_edges_swapped(base, p):
    return _swap_most(base, p, "Setup and hold (ps)", r"(\S+) (\S+) (setup \S+) ps", [("setup ↑CLK", "setup ↓CLK")])


def d_summary_best_for_worst(base, p):
    """The summary's CLK-Q worst at tt written as the best of the four arcs (the cell where they differ most)."""
    rows = _rows(base, r"(\S+) (tt) (\S+ \S+) CLK-to-Q ps")
    cell = max((c for c, _ in rows), key=lambda c: max(e.reported for e in rows[(c, "tt")].values())
               - min(e.reported for e in rows[(c, "tt")].values()))
    best = min(e.reported for e in rows[(cell, "tt")].values())
    set_where(p, "Summary at tt", {"cell": cell}, "CLK-Q worst ps", _fmt(best))
    return caught(base, {f"{cell} tt CLK-Q worst ps (summary)": best}) | {f"{cell} tt CLK-Q worst ps (summary)"}


def d_targets_ss_at_ff(base, p):
    clkq = {"cell": "detsff_1", "target": lambda x: x.startswith("CLK-Q")}
    ss = get_where(p, "Targets", {**clkq, "corner / case": "ss"}, "ours")
    set_where(p, "Targets", {**clkq, "corner / case": "ff"}, "ours", ss)
    return {"detsff_1 ff CLK-Q worst ps (targets)"}


def d_setup_min_for_max(base, p):
    """A setup entry written as the smaller of the two D directions (the Liberty's), where they differ most."""
    lib = {c: X.read_liberty(LIB / f"sky130_iw_sc_hd__{v}.lib") for c, v in X.CORNER_LIBS.items()}
    bench = X.datasheet_bench(DS)
    rows = _rows(base, r"(\S+) (\S+) (setup \S+) ps")
    best = None
    for (cell, corner), r in rows.items():
        for col in r:
            edge = "rising" if "↑" in col else "falling"
            pair = X.constraint_pair(lib[corner], X.PREFIX + cell, "setup", edge, bench)
            if best is None or abs(pair[0] - pair[1]) > best[0]:
                best = (abs(pair[0] - pair[1]), cell, corner, col, min(pair))
    _, cell, corner, col, low = best
    set_where(p, "Setup and hold (ps)", {"cell": cell, "corner": corner}, col, f"{low:.0f}")
    return {f"{cell} {corner} {col} ps"}


def d_hold_x2(base, p):
    rows = _rows(base, r"(\S+) (\S+) (hold \S+) ps")
    (cell, corner), col = max(((k, c) for k, r in rows.items() for c in r), key=lambda kc: rows[kc[0]][kc[1]].reported)
    set_where(p, "Setup and hold (ps)", {"cell": cell, "corner": corner}, col,
              scaled(get_where(p, "Setup and hold (ps)", {"cell": cell, "corner": corner}, col), 2))
    return {f"{cell} {corner} {col} ps"}


POWER = "Power and energy at tt"


def d_cell_power_x2(base, p):
    col = "01010101 µW cell / +pins"
    set_where(p, POWER, {"cell": "detsff_1"}, col, scaled(get_where(p, POWER, {"cell": "detsff_1"}, col), 2))
    return {"detsff_1 tt 01010101 cell µW"}


def d_cell_power_sets_swapped(base, p):
    a, b = "00001011 µW cell / +pins", "01010101 µW cell / +pins"
    ta, tb = get_where(p, POWER, {"cell": "detsff_1"}, a), get_where(p, POWER, {"cell": "detsff_1"}, b)
    set_where(p, POWER, {"cell": "detsff_1"}, a, tb.split("/")[0].strip() + " / " + ta.split("/")[1].strip())
    set_where(p, POWER, {"cell": "detsff_1"}, b, ta.split("/")[0].strip() + " / " + tb.split("/")[1].strip())
    return {"detsff_1 tt 00001011 cell µW", "detsff_1 tt 01010101 cell µW"}


def d_clock_pin_x2(base, p):
    sub_line(p, "Clock-pin power alone", r"(?<=detsff_1 )\d+(?:\.\d+)?", lambda m: _fmt(2 * float(m.group())))
    return {"detsff_1 tt clock-pin µW"}


def d_energy_x2(base, p):
    where = {"cell": "detsff_1", "target": lambda x: x.startswith("energy/bit")}
    set_where(p, "Targets", where, "ours", scaled(get_where(p, "Targets", where, "ours"), 2))
    return {"detsff_1 tt 01010101 fJ/bit (targets)"}


def d_summary_sleep_x2(base, p):
    col = [h for h in X.md_table(p, "Summary at tt").header if h.startswith("sleep leakage")][0]
    text = get_where(p, "Summary at tt", {"cell": "sdetsff_1"}, col)
    set_where(p, "Summary at tt", {"cell": "sdetsff_1"}, col, scaled(text, 2))
    state = re.search(r"\[([^\]]+)\]", text).group(1)
    return {f"sdetsff_1 [{state}] tt sleep leakage (summary) A"}


DS_DAMAGE = {
    "clkq x2": d_clkq_x2,
    "clkq Q rise/fall swapped": d_clkq_q_swapped,
    "clkq clock edges swapped": d_clkq_edges_swapped,
    "summary CLK-Q: the best arc for the worst": d_summary_best_for_worst,
    "targets CLK-Q: the ss figure at ff": d_targets_ss_at_ff,
    "setup: the smaller D direction for the larger": d_setup_min_for_max,
    "setup clock edges swapped": d_setup_edges_swapped,
    "hold x2": d_hold_x2,
    "cell power x2": d_cell_power_x2,
    "cell power: two data sets swapped": d_cell_power_sets_swapped,
    "clock-pin power x2": d_clock_pin_x2,
    "energy per bit x2": d_energy_x2,
    "summary sleep leakage x2": d_summary_sleep_x2,
}


@pytest.mark.parametrize("name", sorted(DS_DAMAGE))
def test_damaged_datasheet_names_the_entry(name, tmp_path, base_ds):
    md = copy(DS, tmp_path)
    want = DS_DAMAGE[name](base_ds, md)
    got = {k[1] for k in new_failures(base_ds, datasheet(md=md))}
    assert got == want, f"{name}: new failures {sorted(got)}, expected {sorted(want)}"


def test_damaged_datasheet_figures_file_names_the_entry(tmp_path, base_ds):
    js = copy(DS_JSON, tmp_path)
    json_field(js, "clkq", "detsff_1 tt", "text", lambda v: scaled(v, 2))
    got = new_failures(base_ds, datasheet(js=js))
    assert set(got) == {("datasheet_detff.json", "detsff_1 tt CLK-Q worst ps")}, list(got)


STEADY = "Steady supply leakage"


def _leak_rows(p, pred):
    t = X.md_table(p, STEADY)
    col = t.col("tt 25 C hvt")
    return [(c[0], c[1], c[col]) for _, c in t.rows if pred(c[col])]


def l_steady_x2(base, p):
    where = {"cell": "sdetsff_1", "state": "CLK=1 D=0 Q=0 (dyn F2P)"}
    set_where(p, STEADY, where, "tt 25 C hvt", scaled(get_where(p, STEADY, where, "tt 25 C hvt"), 2))
    return {"sdetsff_1 [CLK=1 D=0 Q=0 (dyn F2P)] tt sleep leakage A"}


def l_unsettled_as_steady(base, p):
    cell, state, text = _leak_rows(p, lambda v: "(not settled)" in v)[0]
    set_where(p, STEADY, {"cell": cell, "state": state}, "tt 25 C hvt", text.replace(" (not settled)", ""))
    return {f"{cell} [{state}] tt sleep leakage status"}


def l_lost_elsewhere(base, p):
    cell, state, text = _leak_rows(p, lambda v: v.startswith("lost at"))[0]
    hold = re.match(r"lost at (\S+ \S+)", text).group(1)
    other = "10 ms" if hold != "10 ms" else "100 ms"
    set_where(p, STEADY, {"cell": cell, "state": state}, "tt 25 C hvt",
              text.replace(f"lost at {hold}", f"lost at {other}"))
    return {f"{cell} [{state}] tt sleep leakage lost at"}


def l_worst_state_x2(base, p):
    where = {"cell": "dlxtp_1", "corner": "tt 25 C"}
    set_where(p, "Sleep: every cell", where, "ours", scaled(get_where(p, "Sleep: every cell", where, "ours"), 2))
    state = get_where(p, "Sleep: every cell", where, "worst state")
    return {f"dlxtp_1 [{state}] tt sleep leakage (worst state) A"}


LEAK_DAMAGE = {
    "steady x2": l_steady_x2,
    "not settled written as steady": l_unsettled_as_steady,
    "lost at another hold": l_lost_elsewhere,
    "worst state x2 (sleep table)": l_worst_state_x2,
}


@pytest.mark.parametrize("name", sorted(LEAK_DAMAGE))
def test_damaged_leakage_report_names_the_entry(name, tmp_path, base_leak):
    md = copy(LEAK, tmp_path)
    want = LEAK_DAMAGE[name](base_leak, md)
    got = {k[1] for k in new_failures(base_leak, leakage(md=md))}
    assert got == want, f"{name}: new failures {sorted(got)}, expected {sorted(want)}"


def test_damaged_leakage_figures_file_names_the_entry(tmp_path, base_leak):
    js = copy(LEAK_JSON, tmp_path)
    json_field(js, "states_lost", "tdetff_2 tt", "value", lambda v: str(int(v) + 1))
    got = new_failures(base_leak, leakage(js=js))
    assert set(got) == {("leakage.json", "tdetff_2 tt states lost")}, list(got)


def test_damaged_liberty_leakage_names_the_state(tmp_path, base_leak, base_ds):
    """The tt Liberty with one state's leakage_power x2: every figure of that state fails, nothing else."""
    lib = tmp_path / "lib"
    shutil.copytree(LIB, lib)
    ll = X.liberty_leakage(X.read_liberty(TT), X.PREFIX + "sdetsff_1")
    _, nw, line, _ = [s for s in ll["states"] if s[3] == "!D&CLK&!Q"][0]
    lines = (lib / TT.name).read_text().split("\n")
    assert lines[line].strip().startswith("value :"), lines[line]
    lines[line] = re.sub(r"value : \S+;", f"value : {2 * nw:.10f};", lines[line])
    (lib / TT.name).write_text("\n".join(lines))
    got = {**new_failures(base_leak, leakage(tt=lib / TT.name)), **new_failures(base_ds, datasheet(lib_dir=lib))}
    assert got and all(k[1].startswith("sdetsff_1 [CLK=1 D=0 Q=0") for k in got), sorted(k[1] for k in got)
    assert ("leakage.md", "sdetsff_1 [CLK=1 D=0 Q=0 (dyn F2P)] tt sleep leakage A") in got, sorted(got)


def test_damaged_liberty_swapped_clock_edges_name_the_cell(tmp_path, base_ds):
    """sdetsff_2's rising_edge and falling_edge arcs exchanged in the tt Liberty: only sdetsff_2 tt
    CLK-to-Q figures fail, and each of its table entries whose two edges differ past the limit."""
    lib = tmp_path / "lib"
    shutil.copytree(LIB, lib)
    text = (lib / TT.name).read_text()
    a = text.index('cell ("sky130_iw_sc_hd__sdetsff_2")')
    b = text.index("    cell (", a + 10)
    cell = (text[a:b].replace('"rising_edge"', '"TMP"').replace('"falling_edge"', '"rising_edge"')
            .replace('"TMP"', '"falling_edge"'))
    (lib / TT.name).write_text(text[:a] + cell + text[b:])
    got = {k[1] for k in new_failures(base_ds, datasheet(lib_dir=lib))}
    rows = _rows(base_ds, r"(sdetsff_2) (tt) (\S+ \S+) CLK-to-Q ps")[("sdetsff_2", "tt")]
    flip = {"↑": "↓", "↓": "↑"}
    want = caught(base_ds, {e.item: rows[flip[c[0]] + c[1:]].reference for c, e in rows.items()})
    assert want and want <= got and all(g.startswith("sdetsff_2 tt") for g in got), (sorted(want), sorted(got))


def a_area_x2(p):
    set_where(p, "Generator benchmark", {"cell": "inv_2"}, "area um2",
              scaled(get_where(p, "Generator benchmark", {"cell": "inv_2"}, "area um2"), 2))
    return {("area.md", "inv_2 area µm²")}


def a_width_of_another(p):
    w2 = get_where(p, "Generator benchmark", {"cell": "nand2_1"}, "width um")
    w3 = get_where(p, "Generator benchmark", {"cell": "nand3_1"}, "width um")
    assert w2 != w3, (w2, w3)
    set_where(p, "Generator benchmark", {"cell": "nand2_1"}, "width um", w3)
    return {("area.md", "nand2_1 width µm")}


def a_json_x2(p):
    json_field(p, "area_um2", "mux2i_1", "value", lambda v: _fmt(2 * float(v)))
    return {("area.json", "mux2i_1 area_um2 µm²")}


AREA_DAMAGE = {"area x2": (AREA, a_area_x2), "width of another cell": (AREA, a_width_of_another),
               "figures file area x2": (AREA_JSON, a_json_x2)}


@pytest.mark.parametrize("name", sorted(AREA_DAMAGE))
def test_damaged_area_report_names_the_entry(name, tmp_path, gds):
    src, edit = AREA_DAMAGE[name]
    p = copy(src, tmp_path)
    want = edit(p)
    kw = {"md": p} if src == AREA else {"js": p}
    got = set(new_failures(area(gds), area(gds, **kw)))
    assert got == want, f"{name}: new failures {sorted(got)}, expected {sorted(want)}"


def test_damaged_lef_size_names_the_macro(tmp_path, gds):
    """inv_4's LEF SIZE twice as wide: the LEF against the GDS fails, and so does every reported
    inv_4 area and width against the LEF; nothing else."""
    lef = copy(LEF, tmp_path)
    text = lef.read_text()
    i = text.index("MACRO sky130_iw_sc_hd__inv_4\n")
    m = re.compile(r"SIZE (\d+\.\d+) BY").search(text, i)
    lef.write_text(text[:m.start(1)] + f"{2 * float(m.group(1)):.3f}" + text[m.end(1):])
    got = set(new_failures(area(gds), area(gds, lef=lef)))
    assert ("sky130_iw_sc_hd.lef", "inv_4 LEF SIZE width µm") in got, sorted(got)
    assert all(g[1].startswith("inv_4 ") for g in got), sorted(got)


def test_cell_the_report_lacks_is_named(tmp_path, base_ds):
    """tdetff_2's rows removed from the CLK-to-Q table: the check names tdetff_2 and the corners."""
    md = copy(DS, tmp_path)
    lines = md.read_text().split("\n")
    t = X.md_table(md, "CLK-to-Q (ps)")
    drop = {ln for ln, c in t.rows if c[0] == "tdetff_2"}
    md.write_text("\n".join(ln for i, ln in enumerate(lines, start=1) if i not in drop))
    got = list(new_failures(base_ds, datasheet(md=md)).values())
    want = [f"tdetff_2 (cells/{X.PREFIX}tdetff_2.sp) in 'CLK-to-Q (ps)'"]
    assert [e.item for e in got] == want, [str(e) for e in got]
    assert "at ff, ss, tt" in got[0].note and got[0].line == t.line


def test_damaged_block_report_names_the_slack(tmp_path):
    _, rep = X.block_reported_slack(BLOCK)
    md = copy(BLOCK, tmp_path)
    replace_once(md, f"worst slack setup {rep['max']:.3f} ns", f"worst slack setup {2 * rep['max']:.3f} ns")
    bad = [e.item for e in X.check_block(md, rep) if not e.ok]
    assert bad == ["block worst slack setup ns"], bad
    md = copy(BLOCK, tmp_path)
    replace_once(md, f"worst slack setup {rep['max']:.3f} ns, hold {rep['min']:.3f} ns",
                 f"worst slack setup {rep['min']:.3f} ns, hold {rep['max']:.3f} ns")
    bad = [e.item for e in X.check_block(md, rep) if not e.ok]
    assert bad == ["block worst slack setup ns", "block worst slack hold ns"], bad


# ------------------------------------------------------------------------ the worst-slack function

def _slack_by_hand(lib, wire: dict | None = None) -> dict:
    """mini.v / mini.sdc worked out from the Liberty tables: 2 ns clock (ideal, 15 ps edges), a
    arrives 0.3 ns after the rising edge, q is needed 0.5 ns before it and drives 5 fF.  The load
    of n1 / n2 is the pin's capacitance, plus with `wire` (mini.spef: 2 / 3 fF, 1 ohm, whose RC of
    5e-15 s is no delay) the net's capacitance."""
    s, T, din, dout, cl = 0.015, 2.0, 0.3, 0.5, 0.005
    inv, ff, buf = (X.PREFIX + n for n in ("inv_1", "detsff_1", "buf_1"))
    wire = wire or {}
    setup, hold = [], []
    for d in ("rise", "fall"):            # a -> inv_1 -> D of the dual-edge flop
        load = X.pin_cap(lib, ff, "D", d) + wire.get("n1", 0.0)
        dl, tr = X.arc_delay(lib, inv, "Y", "A", "combinational", d, s, load)
        arr = din + dl
        for edge, t_cap, t_hold in (("rising", T, 0.0), ("falling", T / 2, T / 2 - T)):
            setup.append(t_cap - X.constraint(lib, ff, "setup", edge, d, s, tr) - arr)
            hold.append(arr - (t_hold + X.constraint(lib, ff, "hold", edge, d, s, tr)))
    for edge, t0 in (("rising", 0.0), ("falling", T / 2)):     # CLK -> Q -> buf_1 -> q
        for q in ("rise", "fall"):
            load = X.pin_cap(lib, buf, "A", q) + wire.get("n2", 0.0)
            dq, tq = X.arc_delay(lib, ff, "Q", "CLK", f"{edge}_edge", q, s, load)
            db, _ = X.arc_delay(lib, buf, "X", "A", "combinational", q, tq, cl)
            arr = t0 + dq + db
            setup.append(T - dout - arr)
            hold.append(arr - (0.0 - dout))
    return {"max": min(setup), "min": min(hold)}


@pytest.mark.parametrize("spef", [None, "mini.spef"])
def test_sta_worst_slack_equals_the_tables_by_hand(tmp_path, spef):
    require_tools("sta", kit=False)
    sta = X.sta_worst_slack(CASES / "block" / "mini.v", CASES / "block" / "mini.sdc", [TT], "mini",
                            spef=CASES / "block" / spef if spef else None, work=tmp_path)
    hand = _slack_by_hand(X.read_liberty(TT), {"n1": 0.002, "n2": 0.003} if spef else None)
    for mm in ("max", "min"):
        assert sta[mm] == pytest.approx(hand[mm], abs=1e-4), f"{mm}: sta {sta[mm]:.5f} ns, by hand {hand[mm]:.5f} ns"
    # and the comparison with a report fails when the report is off by more than the limit
    md = tmp_path / "block.md"
    md.write_text(f"| sta | PASS | worst slack setup {sta['max'] + 0.004:.3f} ns, hold {sta['min']:.3f} ns, TNS 0 |\n")
    assert all(e.ok for e in X.check_block(md, sta))
    md.write_text(f"| sta | PASS | worst slack setup {sta['max'] + 0.007:.3f} ns, hold {sta['min']:.3f} ns, TNS 0 |\n")
    assert [e.item for e in X.check_block(md, sta) if not e.ok] == ["block worst slack setup ns"]


def test_sta_worst_slack_bad_input_one_line(tmp_path):
    with pytest.raises(X.CrossCheckError, match=r"^\S*nothing\.v: missing \(sta input\)$"):
        X.sta_worst_slack(tmp_path / "nothing.v", CASES / "block" / "mini.sdc", [TT], "mini", work=tmp_path)


def test_leakage_floor_just_inside_and_just_past():
    """Both leakage figures at or below the floor (25 fA, gmin's own current): not compared; one just past
    it: compared by ratio, and a factor of 2 fails; the floor applies to both sides, not either."""
    t = X.TOL["leakage"]
    f = t.floor
    assert t.ok(0.99 * f, 0.4 * f)                  # both inside the floor: 2.5x apart, not compared
    assert not t.ok(1.01 * f, 0.4 * f)              # one just past it: compared, 2.5x fails
    assert not t.ok(0.4 * f, 1.01 * f)
    assert t.ok(1.01 * f, 1.01 * f / 1.19)          # past the floor, inside the 20 %
    assert not t.ok(2.2 * f, 1.1 * f)               # a factor of 2 above the floor
