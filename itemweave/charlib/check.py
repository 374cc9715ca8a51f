"""Off-grid check: re-simulate one arc of a cell at a point between the table
indices and compare with the bilinear interpolation of the Liberty table.

The same check is run on a damaged copy (one delay of the table halved), which
it must catch.
"""
from __future__ import annotations

import re
from pathlib import Path

from . import measure as M
from .corners import Corner
from .liberty import Group, interpolate, parse, read_cell, table
from .spice import CellSetup

__all__ = ["offgrid_point", "first_arc", "check_cell", "damage", "compare_libraries", "compare_sampled"]

FRACTION = 0.7   # position between index k and k+1 (0.7: the upper grid point weighs 0.49)
CELL_K = 2       # between the 3rd and 4th index values


def offgrid_point(i1: list[float], i2: list[float], k: int = CELL_K, f: float = FRACTION) -> tuple[float, float]:
    return i1[k] + f * (i1[k + 1] - i1[k]), i2[k] + f * (i2[k + 1] - i2[k])


def first_arc(cell: Group) -> tuple[str, Group]:
    """(output pin, its first timing group)."""
    for p in cell.all("pin"):
        if p.attr("direction") == "output" and p.all("timing"):
            return p.name, p.all("timing")[0]
    raise KeyError(f"{cell.name}: no output timing")


def simulate_point(setup: CellSetup, c: Corner, work: Path, out: str, tg: Group, slew: float,
                   load: float) -> dict:
    """cell_rise / cell_fall of the timing group's arc at (slew, load), by the characterization code."""
    related = tg.attr("related_pin")
    ttype = tg.attr("timing_type")
    if ttype in ("rising_edge", "falling_edge"):
        r = M.seq_delay(setup, c, work, [slew], [load], edges=["rise" if ttype == "rising_edge" else "fall"],
                        tag="offgrid")
        t = r["rise" if ttype == "rising_edge" else "fall"][out]
    else:
        fixed = None
        if setup.function.sequential:
            ro = M.seq_roles(setup)
            fixed = {ro["clock"]: 1}
        r = M.comb_arcs(setup, c, work, [slew], [load], pins=[related], outputs=[out], fixed=fixed, tag="offgrid")
        t = r[(related, out)]
    return {"cell_rise": t["cell_rise"][0][0], "cell_fall": t["cell_fall"][0][0]}


def check_cell(lib: Path, setup: CellSetup, c: Corner, work: Path, sim: dict | None = None,
               tol: float = 0.10) -> dict:
    """Compare a re-simulated off-grid point with the table interpolation.

    Returns {'ok', 'slew', 'load', 'related', 'type', per table: (sim, table, rel. error)};
    pass `sim` (from an earlier call) to check another copy of the library without
    re-simulating the same point.
    """
    cell = read_cell(lib, setup.name)
    out, tg = first_arc(cell)
    i1, i2, _ = table(tg.one("cell_rise"))
    slew, load = offgrid_point(i1, i2)
    if sim is None:
        sim = simulate_point(setup, c, Path(work), out, tg, slew, load)
    res = {"slew": slew, "load": load, "related": tg.attr("related_pin"), "type": tg.attr("timing_type"),
           "out": out, "sim": sim, "ok": True}
    for kind in ("cell_rise", "cell_fall"):
        a, b, rows = table(tg.one(kind))
        want = interpolate(a, b, rows, slew, load)
        err = abs(want - sim[kind]) / abs(sim[kind])
        res[kind] = (sim[kind], want, err)
        res["ok"] &= err <= tol
    return res


def damage(text: str, cell: str, factor: float = 0.5, k: int = CELL_K + 1) -> str:
    """The library text with cell_rise[k][k] of the cell's first output timing group multiplied by factor."""
    m = re.search(r'^\s*cell\s*\(\s*"' + re.escape(cell) + r'"\s*\)\s*\{', text, re.M)
    if not m:
        raise KeyError(cell)
    start = m.end()
    pin = re.compile(r'pin\s*\(\s*"[^"]+"\s*\)\s*\{\s*direction\s*:\s*"output"').search(text, start)
    tim = text.index("timing ()", pin.end())
    cr = text.index("cell_rise", tim)
    vals = text.index("values(", cr)
    end = text.index(");", vals)
    rows = re.findall(r'"([^"]*)"', text[vals:end])
    nums = [r.split(",") for r in rows]
    nums[k][k] = f" {float(nums[k][k]) * factor:.10f}" if k else f"{float(nums[k][k]) * factor:.10f}"
    new_rows = [",".join(r) for r in nums]
    block = text[vals:end]
    for old, new in zip(rows, new_rows):
        block = block.replace(f'"{old}"', f'"{new}"', 1)
    return text[:vals] + block + text[end:]


# --------------------------------------------------------------------------
# committed library == regenerated library

REL_TOL = 1e-3        # every number: 0.1 % ...
ABS_TOL = 1e-5        # ... or 1e-5 in the library's units (10 fs, 10 aF, 10 aJ, 10 fW)
SEARCH_TOL = M.PS * 2 / M.NS + 1e-5   # constraint tables come from a search to 2 ps


def _numbers(s: str) -> list[float] | None:
    try:
        return [float(x) for x in re.split(r"[\s,]+", s.strip()) if x]
    except ValueError:
        return None


TABLE_KINDS = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
               "rise_constraint", "fall_constraint"}
# maxima over a pin's whole tables: a sample of the tables has other ones (the provenance
# hash of the file and the full regeneration cover them)
DERIVED = {"max_capacitance", "max_transition"}


def compare_libraries(ours, ref, limit: int = 10) -> list[str]:
    """Differences between two Liberty files ('' when none): the group tree, every name,
    string and keyword must be equal; numbers within REL_TOL or ABS_TOL, and the setup /
    hold / pulse-width tables (rise_constraint, fall_constraint) within the 2 ps of the
    search that made them.  Bit-equality is not asked: the same ngspice on another CPU
    (libm's FMA or non-FMA paths) moves a table in its 7th digit, which says nothing
    about the library.  Returns at most `limit` lines."""
    return _compare(ours, ref, limit, sampled=False)


def compare_sampled(ours, ref, limit: int = 10) -> list[str]:
    """The same for a library characterized on a subset of the table indices
    (regen.sample_indices) against the full one: a table entry of `ours` is compared with
    `ref`'s entry at the same index values (a sampled index value missing from `ref` is a
    difference); tables are told apart by kind only (their template names carry the table
    size) and the DERIVED maxima are not compared."""
    return _compare(ours, ref, limit, sampled=True)


def _positions(sub: list[float], full: list[float]) -> list[int] | None:
    pos = []
    for x in sub:
        k = [i for i, y in enumerate(full) if abs(x - y) <= 1e-9 * max(abs(y), 1e-12)]
        if not k:
            return None
        pos.append(k[0])
    return pos


def _compare(ours, ref, limit: int, sampled: bool) -> list[str]:
    out: list[str] = []

    def num_ok(a: float, b: float, tol_abs: float) -> bool:
        return abs(a - b) <= max(REL_TOL * abs(b), tol_abs)

    def attr_values(x, y, where, tol_abs):
        xs, ys = (x if isinstance(x, list) else [x]), (y if isinstance(y, list) else [y])
        if len(xs) != len(ys):
            out.append(f"{where}: {len(xs)} vs {len(ys)} values")
            return
        for u, v in zip(xs, ys):
            nu, nv = _numbers(u), _numbers(v)
            if nu is None or nv is None or len(nu) != len(nv):
                if u != v:
                    out.append(f"{where}: {u!r} vs {v!r}")
                continue
            for a, b in zip(nu, nv):
                if not num_ok(a, b, tol_abs):
                    out.append(f"{where}: {a:g} vs {b:g}")
                    return

    def table_cmp(g: Group, h: Group, where: str, tol_abs: float):
        i1, i2, rows = table(g)
        j1, j2, ref_rows = table(h)
        p1 = _positions(i1, j1)
        p2 = _positions(i2, j2) if i2 else []
        if p1 is None or p2 is None or (not sampled and (len(i1), len(i2)) != (len(j1), len(j2))):
            out.append(f"{where}: index values {i1} / {i2} vs {j1} / {j2}")
            return
        if [len(r) for r in rows] != [len(i2 or i1)] * len(rows) or len(rows) != (len(i1) if i2 else 1):
            out.append(f"{where}: values not {len(i1)} x {len(i2)}")
            return
        for a, ra in enumerate(rows):
            for b, x in enumerate(ra):
                y = ref_rows[p1[a]][p2[b]] if i2 else ref_rows[0][p1[b]]
                if not num_ok(x, y, tol_abs):
                    at = f"[{i1[a]:g}][{i2[b]:g}]" if i2 else f"[{i1[b]:g}]"
                    out.append(f"{where}{at}: {x:g} vs {y:g}")
                    return

    def key(x: Group):
        return (x.kind,) if sampled and x.kind in TABLE_KINDS else (x.kind, tuple(x.args))

    def walk(g: Group, h: Group, where: str, tol_abs: float):
        if len(out) >= limit:
            return
        if g.kind in TABLE_KINDS and g.attr("values") is not None:
            table_cmp(g, h, where, tol_abs)
            return
        if [k for k, _ in g.attrs] != [k for k, _ in h.attrs]:
            out.append(f"{where}: attributes {[k for k, _ in g.attrs]} vs {[k for k, _ in h.attrs]}")
            return
        for (k, a), (_, b) in zip(g.attrs, h.attrs):
            if not (sampled and k in DERIVED):
                attr_values(a, b, f"{where}.{k}", tol_abs)
        if [key(x) for x in g.groups] != [key(x) for x in h.groups]:
            out.append(f"{where}: groups {[key(x) for x in g.groups]} vs {[key(x) for x in h.groups]}")
            return
        for n, (x, y) in enumerate(zip(g.groups, h.groups)):
            t = SEARCH_TOL if x.kind in ("rise_constraint", "fall_constraint") else tol_abs
            walk(x, y, f"{where}/{x.kind}({x.name or n})", t)

    walk(parse(Path(ours).read_text()), parse(Path(ref).read_text()), Path(ref).name, ABS_TOL)
    return out[:limit]
