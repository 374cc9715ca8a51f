"""Every reported figure beside a second, independent measurement (Specification S8.11).

The committed reports publish figures measured by one bench each.  Each is compared here with
another measurement that is already committed, so the comparison runs in seconds:

* ``reports/datasheet_detff.md`` (scripts/datasheet.py, benches of itemweave/verify/detff.py) against
  the Liberty files of lib/ (itemweave.charlib, its own benches): CLK-to-Q per clock edge and Q
  direction, setup and hold per clock edge, at tt / ss / ff, interpolated at the datasheet bench's
  slew and load; the power table (cell and pin power per data set) against a model built from the
  Liberty's internal power, pin capacitance and the load (:func:`energy_model`); every area of the
  datasheet against the LEF.
* ``reports/leakage.md`` / ``reports/figures/leakage.json`` (the sleep bench, itemweave/verify/leakage.py)
  against the tt Liberty's ``leakage_power`` per when-state: steady figures by value, states lost or
  not settled only as "both say so".
* ``reports/area.md`` / ``reports/figures/area.json`` (scripts/bench.py) against the LEF SIZE and the
  areaid.standardc (81/4) box of the GDS built from cells/.
* ``reports/block.md`` (scripts/block_check.py) worst slack against a separate OpenSTA run on the
  routed block (:func:`sta_worst_slack`).

The Liberty is read by a reader of its own (:func:`read_liberty`), not by itemweave.charlib: the
Liberty is the characterizer's measurement, and the comparison must not share its code.

Every comparison gives :class:`Entry` rows (source file and line, item, reported value, reference
value, verdict); a failure names the report, its line and the item.  Bad input raises
:class:`CrossCheckError` with one line ``FILE:LINE: problem``.

Tolerances (each justified by the spread measured over the whole library, written next to it) are
in TOL; ``tests/test_reported_figures.py`` checks every one just inside and just past its limit.
"""
from __future__ import annotations

import bisect
import json
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

PREFIX = "sky130_iw_sc_hd__"
CORNER_LIBS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}


class CrossCheckError(ValueError):
    """Bad input: one line, 'FILE:LINE: problem'."""


def _where(path, line: int | None) -> str:
    return f"{path}:{line}" if line else f"{path}"


# ============================================================================ tolerances
#
# Each limit is the largest disagreement that two sound measurements of the same figure show over
# the whole library (the spread, measured on the reports and the Liberty of lib/ as committed with
# this module), rounded up; every one is far below what a damaged figure gives: a factor of 2 is
# +100 % / -50 %, a swapped edge or Q direction moves an entry by the difference of the two, a
# minimum written for a maximum by the difference of the two D directions (swap_catches() counts
# the entries where that difference is past the limit, i.e. where such a swap is caught).


@dataclass(frozen=True)
class Tol:
    kind: str
    rel: float = 0.0        # |reported / reference - 1| allowed (0: not used)
    abs: float = 0.0        # |reported - reference| allowed, in the unit of the figure (0: not used)
    why: str = ""
    floor: float = 0.0      # both at or below this (unit of the figure): numerical noise, not compared
    band: tuple = ()        # (lo, hi): reported / reference within [lo, hi] (a reference that is a bound)

    def ok(self, reported: float, reference: float) -> bool:
        """Within the limit: |diff| <= abs, or |ratio - 1| <= rel (either one when both are set), or both
        at or below the floor; with a band, lo <= reported / reference <= hi instead."""
        if self.band:
            return reference > 0 and self.band[0] * (1 - 1e-12) <= reported / reference <= self.band[1] * (1 + 1e-12)
        if self.floor and abs(reported) <= self.floor and abs(reference) <= self.floor:
            return True
        d = abs(reported - reference)
        if self.abs and d <= self.abs * (1 + 1e-12):
            return True
        if self.rel and reference != 0 and abs(reported / reference - 1) <= self.rel * (1 + 1e-12):
            return True
        return False


TOL = {
    # CLK-to-Q: the datasheet's worst over 5 data sets x 2 repetitions (800 Mb/s, D set up 625 ps
    # before the edge, printed to 1 ps) against the Liberty's cell_rise / cell_fall of the arc at
    # the same slew and load.  Measured: the largest |datasheet / Liberty - 1| over 138 entries of
    # the 6 flops in the datasheet is 0.68 % (sdetsff_1 ff ↓CLK Q↓, 150 against 149.0 ps), the
    # largest difference 2.2 ps (sdetsff_2 ss ↑CLK Q↑, 339 against 336.8 ps); the datasheet is the
    # higher in 100 of the 138 (it takes the worst set), within its 0.5 ps rounding in 41 of the 72
    # table entries.  The regenerated datasheet with stdetff_1/2
    # (8 flops, 184 entries): the same 0.68 %.
    "clkq": Tol("clkq", rel=0.02, why="spread 0.68 % / 2.2 ps over 138 entries"),
    # setup / hold: the datasheet's worst of D rise and D fall (subdivision, 1.1 ps resolution, the
    # pass limit 1.1 x its CLK-to-Q at a 0.8 ns setup) against the larger of the Liberty's
    # rise_constraint and fall_constraint (bisection to 2 ps) at the bench's clock and data slews.
    # Measured over the 6 flops (42 entries each, summary rows included): setup up to 9.8 ps
    # (tdetff_1 ss setup ↓CLK, 479 against 488.8 ps; the datasheet is the lower in every entry),
    # hold up to 3.3 ps (tdetff_2 ss hold ↓CLK, 3 against 6.3 ps); with stdetff_1/2 (56 entries
    # each) the same.
    "setup": Tol("setup", abs=12.0, why="spread 9.8 ps over 42 entries"),
    "hold": Tol("hold", abs=5.0, why="spread 3.3 ps over 42 entries"),
    # power per data set at tt, 'cell' (VPWR + VPB, the load included) against energy_model from
    # the Liberty's internal power: largest |ratio - 1| 4.3 % over 30 entries (detsff_1 01010101,
    # 37.0 against 35.5 uW).
    # ... with the Liberty's CLK->Q power the larger of a dual-edge flop's two edges (the characterizer's
    # choice: Liberty has no group per clock edge), the model is an upper bound: measured 0.83-0.88 of it
    # over the 40 entries of the 8 flops (the mean of the two edges against the larger); band 0.70-1.06:
    # the 6 % above (the spread with the edges' mean, 4.3 %), and below the edges' mean / max (at least
    # 0.75 with edges up to 2x apart) less that spread.  A factor of 2 either way and a 4-toggle set's
    # figure written for an 8-toggle set's (0.48 x, 1.5 x) fall outside.
    "power_cell": Tol("power_cell", band=(0.70, 1.06), why="reported / upper bound 0.83-0.88 over 40 entries"),
    # the clock pin alone (mean over the sets) against n/2 C_CLK V^2 per repetition: 12.8 % over
    # 6 flops (detsff_2, 9.0 against 8.0 uW; the bench counts the pin's charge over the whole
    # period, the Liberty's capacitance over the ramp).
    "power_clk": Tol("power_clk", rel=0.15, why="spread 12.8 % over 6 entries"),
    # cell + pins (P uW, fJ per bit): the D driver delivers 1.6-1.8x the charge of the Liberty's D
    # capacitance (energy_model), the datasheet is 1.17-1.24x the model: 24.4 % over 78 entries
    # (sdetsff_1 fJ/bit range, 97 against 78.0); with stdetff_1/2 25.3 % (stdetff_1, 104 against
    # 83.0).  A factor of 2 still falls outside (0.60x, 2.4x); a set's figure written for another's
    # does not always (the cell column, power_cell, catches that).
    "energy_bit": Tol("energy_bit", rel=0.30, why="spread 24.4 % over 78 entries"),
    # areas and sizes: the reports print 2 decimals: half a unit of the last digit (spread 0.004 um2,
    # 0 um for widths and heights; LEF SIZE against the GDS boundary: equal)
    "area": Tol("area", abs=0.005, why="the reports' rounding to 2 decimals (spread 0.004)"),
    "width": Tol("width", abs=0.005, why="the reports' rounding to 2 decimals (spread 0)"),
    # leakage of a settled state, sleep bench (I(VPWR) + I(VPB), gmin 1e-16, D written at 4 ns)
    # against the Liberty's leakage_power / VDD (VPWR and the inputs held high, gmin 1e-18 in the
    # flops' hold transients, D written at 8 ns): largest |ratio - 1| 14.6 % (nand2_1 A=0 B=0, 10.5
    # against 9.2 fA), next 9.1 % and 4.9 %, over the 132 settled-state entries of leakage.md,
    # leakage.json and the datasheet.  Floor 25 fA: nand3_1's four states below it differ by a
    # constant ~10 fA (6.5-11.5 fA against 17.2-21.6 fA, the Liberty higher on every nand3_1 state,
    # 114 against 124.6 fA on a larger one): the size of gmin's own current (1e-16 S across the
    # cell's ~60 junctions at 1.8 V, about 10 fA), which the two benches place differently (a DC
    # point, a transient); above the floor a factor of 2 is still caught.
    "leakage": Tol("leakage", rel=0.20, floor=25e-15, why="spread 14.6 % over 132 entries; both below 25 fA "
                   "(gmin's own current, ~10 fA): not compared"),
    # the block's worst slack, 3 decimals (ns) in the report, against a separate OpenSTA run on
    # the same routed netlist, SPEF and SDC: the report's rounding and a Liberty characterized
    # again since (measured: 3.752 / 0.079 reported, 3.753 / 0.0793 with today's Liberty).
    "slack": Tol("slack", abs=0.005, why="the report's rounding to 1 ps; measured 1 ps"),
}


# ============================================================================ Liberty reader

@dataclass
class Group:
    kind: str
    args: list[str]
    line: int
    attrs: dict = field(default_factory=dict)     # name -> (value: str | list[str], line)
    groups: list = field(default_factory=list)
    comments: list = field(default_factory=list)  # (text, line) inside this group, outside subgroups

    def sub(self, kind: str, *args: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (not args or list(args) == g.args[:len(args)])]

    def one(self, kind: str, *args: str, path="") -> "Group":
        got = self.sub(kind, *args)
        if len(got) != 1:
            raise CrossCheckError(f"{_where(path, self.line)}: {self.kind}({', '.join(self.args)}) has "
                                  f"{len(got)} {kind}({', '.join(args)}) groups, expected 1")
        return got[0]

    def attr(self, name: str, default=None):
        v = self.attrs.get(name)
        return default if v is None else v[0]


_TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\r?\n|[(){}:;,]|[^\s(){}:;,"]+|\s+', re.S)


def parse_liberty(text: str, path="<liberty>") -> Group:
    """The library group of a Liberty text, with every group, attribute and comment."""
    nl = [i for i, c in enumerate(text) if c == "\n"]
    toks = []
    pos = 0
    for m in _TOKEN.finditer(text):
        if m.start() != pos:
            line = bisect.bisect_right(nl, pos - 1) + 1
            raise CrossCheckError(f"{path}:{line}: unreadable text {text[pos:pos + 20]!r}")
        pos = m.end()
        t = m.group()
        if t.isspace() or t.startswith("\\"):
            continue
        toks.append((t, bisect.bisect_right(nl, m.start() - 1) + 1))
    if pos != len(text):
        line = bisect.bisect_right(nl, pos - 1) + 1
        raise CrossCheckError(f"{path}:{line}: unreadable text {text[pos:pos + 20]!r}")

    def unq(t):
        return t[1:-1] if t.startswith('"') else t

    root = Group("<file>", [], 1)
    stack = [root]
    i = 0
    n = len(toks)
    while i < n:
        t, line = toks[i]
        if t.startswith("/*"):
            stack[-1].comments.append((t[2:-2].strip(), line))
            i += 1
            continue
        if t == "}":
            if len(stack) == 1:
                raise CrossCheckError(f"{path}:{line}: '}}' without an open group")
            stack.pop()
            i += 1
            if i < n and toks[i][0] == ";":
                i += 1
            continue
        if t in "(){}:;,":
            raise CrossCheckError(f"{path}:{line}: unexpected '{t}'")
        if i + 1 >= n:
            raise CrossCheckError(f"{path}:{line}: '{t}' at the end of the file")
        nxt = toks[i + 1][0]
        if nxt == ":":
            if i + 2 >= n:
                raise CrossCheckError(f"{path}:{line}: attribute {t} without a value")
            val = toks[i + 2][0]
            j = i + 3
            while j < n and toks[j][0] not in (";", "}") and toks[j][1] == line:   # unquoted expressions
                val += " " + toks[j][0]
                j += 1
            if j < n and toks[j][0] == ";":
                j += 1
            stack[-1].attrs[t] = (unq(val), line)
            i = j
            continue
        if nxt == "(":
            j = i + 2
            args = []
            while j < n and toks[j][0] != ")":
                if toks[j][0] not in (",",) and not toks[j][0].startswith("/*"):
                    if toks[j][0] in "(){};:":
                        raise CrossCheckError(f"{path}:{toks[j][1]}: unexpected '{toks[j][0]}' in the "
                                              f"arguments of {t}")
                    args.append(unq(toks[j][0]))
                j += 1
            if j >= n:
                raise CrossCheckError(f"{path}:{line}: {t}( not closed")
            j += 1
            if j < n and toks[j][0] == "{":
                g = Group(t, args, line)
                stack[-1].groups.append(g)
                stack.append(g)
                i = j + 1
                continue
            if j < n and toks[j][0] == ";":
                j += 1
            stack[-1].attrs[t] = (args, line)      # complex attribute: index_1(...), values(...)
            i = j
            continue
        raise CrossCheckError(f"{path}:{line}: expected ':' or '(' after '{t}', got '{nxt}'")
    if len(stack) != 1:
        raise CrossCheckError(f"{path}:{stack[-1].line}: group {stack[-1].kind}({', '.join(stack[-1].args)}) "
                              f"not closed")
    libs = root.sub("library")
    if len(libs) != 1:
        raise CrossCheckError(f"{path}:1: {len(libs)} library groups, expected 1")
    return libs[0]


@dataclass
class Liberty:
    path: Path
    lib: Group

    @property
    def vdd(self) -> float:
        return float(self.lib.attr("nom_voltage"))

    def cell(self, name: str) -> Group | None:
        got = self.lib.sub("cell", name)
        return got[0] if got else None

    def cells(self) -> list[str]:
        return [g.args[0] for g in self.lib.sub("cell")]

    def template(self, name: str) -> Group | None:
        for kind in ("lu_table_template", "power_lut_template"):
            got = self.lib.sub(kind, name)
            if got:
                return got[0]
        return None

    def lookup(self, table: Group, **at: float) -> float:
        """Value of a table at named variables (input_net_transition=..., total_output_net_capacitance=...,
        related_pin_transition=..., constrained_pin_transition=..., input_transition_time=...):
        bilinear interpolation inside, linear extrapolation outside (as the timers do)."""
        tpl = self.template(table.args[0]) if table.args else None
        names, idx = [], []
        for k in (1, 2):
            var = tpl.attr(f"variable_{k}") if tpl else None
            ind = table.attr(f"index_{k}") or (tpl.attr(f"index_{k}") if tpl else None)
            if var is None and ind is None:
                break
            if var is None or ind is None:
                raise CrossCheckError(f"{_where(self.path, table.line)}: {table.kind} lacks variable_{k} or index_{k}")
            names.append(var)
            idx.append([float(x) for x in ",".join(ind).replace(" ", "").split(",") if x])
        rows = [[float(x) for x in r.replace(" ", "").split(",") if x] for r in table.attr("values") or []]
        if not rows:
            raise CrossCheckError(f"{_where(self.path, table.line)}: {table.kind} has no values")
        for v in names:
            if v not in at:
                raise CrossCheckError(f"{_where(self.path, table.line)}: {table.kind} needs {v}")
        if len(names) == 1:
            vals = rows[0] if len(rows) == 1 else [r[0] for r in rows]
            return _interp1(idx[0], vals, at[names[0]], f"{_where(self.path, table.line)}: {table.kind}")
        if len(rows) != len(idx[0]) or any(len(r) != len(idx[1]) for r in rows):
            raise CrossCheckError(f"{_where(self.path, table.line)}: {table.kind} values are not "
                                  f"{len(idx[0])} x {len(idx[1])}")
        x, y = at[names[0]], at[names[1]]
        col = [_interp1(idx[1], r, y, "") for r in rows]
        return _interp1(idx[0], col, x, "")


def _interp1(xs: list[float], ys: list[float], x: float, where: str) -> float:
    if len(xs) != len(ys):
        raise CrossCheckError(f"{where}: {len(xs)} indices, {len(ys)} values")
    if len(xs) == 1:
        return ys[0]
    i = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    x0, x1 = xs[i], xs[i + 1]
    return ys[i] + (ys[i + 1] - ys[i]) * (x - x0) / (x1 - x0)


def read_liberty(path) -> Liberty:
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as exc:
        raise CrossCheckError(f"{p}: cannot read ({exc.strerror})") from None
    return Liberty(p, parse_liberty(text, p))


# --- what the reports need from a Liberty cell

def _pin(lib: Liberty, cell: Group, name: str) -> Group:
    return cell.one("pin", name, path=lib.path)


def _timing(lib: Liberty, pin: Group, related: str, ttype: str) -> Group:
    got = [t for t in pin.sub("timing")
           if t.attr("related_pin") == related and t.attr("timing_type", "combinational") == ttype]
    if len(got) != 1:
        raise CrossCheckError(f"{_where(lib.path, pin.line)}: pin {pin.args[0]}: {len(got)} timing groups "
                              f"{ttype} related to {related}, expected 1")
    return got[0]


def clk_to_q(lib: Liberty, cell: str, clock_edge: str, q_dir: str, slew: float, load: float,
             q: str = "Q", clk: str = "CLK") -> float:
    """ns: cell_rise / cell_fall of the rising_edge / falling_edge arc CLK -> Q."""
    c = lib.cell(cell)
    if c is None:
        raise CrossCheckError(f"{lib.path}: no cell {cell}")
    t = _timing(lib, _pin(lib, c, q), clk, f"{clock_edge}_edge")
    return lib.lookup(t.one(f"cell_{q_dir}", path=lib.path), input_net_transition=slew,
                      total_output_net_capacitance=load)


def arc_delay(lib: Liberty, cell: str, out: str, related: str, ttype: str, out_dir: str, slew: float,
              load: float) -> tuple[float, float]:
    """(delay, transition) ns of the arc related -> out of timing_type `ttype` for the output
    direction `out_dir` ('rise' / 'fall') at an input slew (ns) and load (pF)."""
    c = lib.cell(cell)
    if c is None:
        raise CrossCheckError(f"{lib.path}: no cell {cell}")
    t = _timing(lib, _pin(lib, c, out), related, ttype)
    at = dict(input_net_transition=slew, total_output_net_capacitance=load)
    return (lib.lookup(t.one(f"cell_{out_dir}", path=lib.path), **at),
            lib.lookup(t.one(f"{out_dir}_transition", path=lib.path), **at))


def pin_cap(lib: Liberty, cell: str, pin: str, direction: str) -> float:
    """pF: rise_capacitance / fall_capacitance of an input pin (its capacitance if it has neither)."""
    c = lib.cell(cell)
    if c is None:
        raise CrossCheckError(f"{lib.path}: no cell {cell}")
    p = _pin(lib, c, pin)
    v = p.attr(f"{direction}_capacitance", p.attr("capacitance"))
    if v is None:
        raise CrossCheckError(f"{_where(lib.path, p.line)}: pin {pin} of {cell} has no capacitance")
    return float(v)


def constraint(lib: Liberty, cell: str, kind: str, clock_edge: str, d_dir: str, clk_slew: float,
               d_slew: float, d: str = "D", clk: str = "CLK") -> float:
    """ns: setup_rising / hold_falling ... rise_constraint (d_dir 'rise') or fall_constraint."""
    c = lib.cell(cell)
    if c is None:
        raise CrossCheckError(f"{lib.path}: no cell {cell}")
    t = _timing(lib, _pin(lib, c, d), clk, f"{kind}_{clock_edge}")
    return lib.lookup(t.one(f"{d_dir}_constraint", path=lib.path), related_pin_transition=clk_slew,
                      constrained_pin_transition=d_slew)


# ============================================================================ markdown reports

@dataclass
class Table:
    path: Path
    heading: str
    header: list[str]
    rows: list[tuple[int, list[str]]]     # (line, cells)
    line: int = 0                         # the header's line

    def col(self, name: str) -> int:
        if name not in self.header:
            raise CrossCheckError(f"{self.path}: table under '{self.heading}' has no column '{name}' "
                                  f"(columns: {', '.join(self.header)})")
        return self.header.index(name)


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def md_tables(path) -> list[Table]:
    """Every pipe table of a markdown file with the heading above it."""
    p = Path(path)
    try:
        lines = p.read_text().splitlines()
    except OSError as exc:
        raise CrossCheckError(f"{p}: cannot read ({exc.strerror})") from None
    out, heading, i = [], "", 0
    while i < len(lines):
        ln = lines[i]
        if ln.startswith("#"):
            heading = ln.lstrip("#").strip()
        if ln.startswith("|") and i + 1 < len(lines) and re.match(r"^\|(\s*:?-+:?\s*\|)+\s*$", lines[i + 1]):
            header = _cells(ln)
            rows = []
            j = i + 2
            while j < len(lines) and lines[j].startswith("|"):
                cells = _cells(lines[j])
                if len(cells) != len(header):
                    raise CrossCheckError(f"{p}:{j + 1}: {len(cells)} columns, the table's header has {len(header)}")
                rows.append((j + 1, cells))
                j += 1
            out.append(Table(p, heading, header, rows, i + 1))
            i = j
            continue
        i += 1
    return out


def md_table(path, heading: str, first_col: str = "cell") -> Table:
    got = [t for t in md_tables(path) if t.heading.startswith(heading) and t.header and t.header[0] == first_col]
    if not got:
        raise CrossCheckError(f"{path}: no table under a heading '{heading}...' starting with column '{first_col}'")
    return got[0]


def _num(text: str, path, line: int, what: str) -> float | None:
    """A number of a table cell ('–' / '-' / '' : None); '**x**' and units after it allowed."""
    t = text.replace("**", "").replace("−", "-").strip()
    if t in ("–", "-", ""):
        return None
    m = re.match(r"^(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)", t)
    if not m:
        raise CrossCheckError(f"{path}:{line}: {what}: '{text}' is not a number")
    return float(m.group(1))


def _line_of(path, pattern: str) -> tuple[int, re.Match]:
    lines = Path(path).read_text().splitlines()
    for i, ln in enumerate(lines):
        m = re.search(pattern, ln)
        if m:
            return i + 1, m
    raise CrossCheckError(f"{path}: no line matches {pattern!r}")


# ============================================================================ comparisons

@dataclass
class Entry:
    source: str        # report file
    line: int          # its line
    kind: str          # tolerance kind (TOL) or 'state' for lost / not settled
    item: str          # what the figure is, e.g. "detsff_1 tt ↑CLK Q↓"
    reported: object
    reference: object
    ok: bool
    note: str = ""

    def __str__(self):
        return (f"{self.source}:{self.line}: {self.item}: reported {_fmt(self.reported)}, "
                f"independent {_fmt(self.reference)}" + (f" ({self.note})" if self.note else "")
                + ("" if self.ok else f" -> MISMATCH ({_limit(self.kind)})"))


def _fmt(v) -> str:
    return f"{v:.4g}" if isinstance(v, float) else str(v)


def _limit(kind: str) -> str:
    t = TOL.get(kind)
    if t is None:
        return "must agree"
    parts = ([f"±{t.rel * 100:g} %"] if t.rel else []) + ([f"±{t.abs:g}"] if t.abs else [])
    return " or ".join(parts)


def _cmp(kind, source, line, item, reported, reference, note="") -> Entry:
    return Entry(str(source), line, kind, item, reported, reference, TOL[kind].ok(reported, reference), note)


def failures(entries: list[Entry]) -> list[str]:
    return [str(e) for e in entries if not e.ok]


# ---------------------------------------------------------------------------- cells of the library

def library_cells(cells_dir) -> dict[str, str]:
    """{short name: kind} of cells/*.sp: 'dff_dual', 'latch', ... from '* @seq KIND', else 'comb'."""
    out = {}
    for sp in sorted(Path(cells_dir).glob(f"{PREFIX}*.sp")):
        m = re.search(r"^\*\s*@seq\s+(\w+)", sp.read_text(), re.M)
        out[sp.stem[len(PREFIX):]] = m.group(1) if m else "comb"
    return out


# ---------------------------------------------------------------------------- datasheet

ARROW = {"↑": "rise", "↓": "fall"}


@dataclass(frozen=True)
class Bench:
    """The datasheet bench's conditions, as Liberty variables (ns, pF)."""
    slew: float          # Liberty slew (20-80 %, slew_derate_from_library 1) of the clock and data ramps
    load: float          # pF on Q
    tb: float            # ns per bit
    ramp_ps: float       # the bench's ramp, 0-100 % (itemweave/verify/detff.py pwl: t - TR/2 .. t + TR/2)
    corners: dict        # {'tt': (temperature C, VDD), ...} as the report states them


def datasheet_bench(md_path) -> Bench:
    """The bench's conditions from the report text, checked against the bench's code.

    The report states "Clock and data edges are linear ramps of 25 ps from rail to rail"; detff.pwl
    draws a linear ramp from t - TR/2 to t + TR/2, i.e. 0-100 % in TR.  A full-swing linear ramp of T
    has a 20-80 % time of 0.6 T, the Liberty's slew (slew_derate_from_library 1, thresholds 20/80 %):
    15 ps for the 25 ps ramp."""
    from . import detff   # the bench's definition of its stimulus (not the characterizer's code)
    ln_r, m = _line_of(md_path, r"Clock and data edges are linear ramps of (\d+(?:\.\d+)?) ps from rail to rail")
    ln_l, ml = _line_of(md_path, r"load on Q is (\d+(?:\.\d+)?) fF")
    _, mb = _line_of(md_path, r"Same data rate, (\d+) Mb/s")
    ln_c, mc = _line_of(md_path, r"Corners: (.*?)(?:, and |\. )")
    ramp, load, rate = float(m.group(1)), float(ml.group(1)), float(mb.group(1))
    if abs(ramp - detff.TR * 1e12) > 1e-6:
        raise CrossCheckError(f"{md_path}:{ln_r}: the report says {ramp:g} ps edges, the bench "
                              f"(itemweave/verify/detff.py TR) draws {detff.TR * 1e12:g} ps")
    if abs(load - detff.LOAD * 1e15) > 1e-6:
        raise CrossCheckError(f"{md_path}:{ln_l}: the report says {load:g} fF on Q, the bench "
                              f"(itemweave/verify/detff.py LOAD) has {detff.LOAD * 1e15:g} fF")
    corners = {}
    for name, temp, vdd in re.findall(r"(\w+) ([−-]?\d+) °C (\d+(?:\.\d+)?) V", mc.group(1)):
        corners[name] = (float(temp.replace("−", "-")), float(vdd))
    if not corners:
        raise CrossCheckError(f"{md_path}:{ln_c}: no 'NAME T °C V V' corners in '{mc.group(1)}'")
    return Bench(slew=0.6 * ramp * 1e-3, load=load * 1e-3, tb=1e3 / rate, ramp_ps=ramp, corners=corners)


def check_corners(md_path, bench: Bench, libs: dict) -> list[Entry]:
    """The report's corners (temperature, VDD) are the Liberty files' operating conditions."""
    ln, _ = _line_of(md_path, r"Corners: ")
    out = []
    for c, lib in libs.items():
        have = bench.corners.get(c)
        ref = (float(lib.lib.attr("nom_temperature")), lib.vdd)
        ok = have is not None and abs(have[0] - ref[0]) < 1e-6 and abs(have[1] - ref[1]) < 1e-6
        out.append(Entry(str(md_path), ln, "corner", f"corner {c} (°C, V)", have, ref, ok, lib.path.name))
    return out


def _cell_of(label: str) -> str | None:
    """'detsff_1' -> library cell name; the kit's rows ('dfxtp_1 (kit layout)', 'dfxtp_1') -> None."""
    return None if "(kit" in label or label.startswith("dfxtp") else PREFIX + label


def _lib_for(libs, corner, path, line) -> Liberty:
    if corner not in libs:
        raise CrossCheckError(f"{path}:{line}: corner '{corner}' has no Liberty (have {', '.join(libs)})")
    return libs[corner]


def _need_cell(lib: Liberty, cell: str, path, line, label):
    if lib.cell(cell) is None:
        raise CrossCheckError(f"{path}:{line}: {label} is not in {lib.path}")


def worst_clk_to_q(lib: Liberty, cell: str, bench: Bench) -> float:
    """ps: the largest of the four CLK -> Q arcs (clock edge x Q direction)."""
    return max(clk_to_q(lib, cell, e, q, bench.slew, bench.load) for e in ("rising", "falling")
               for q in ("rise", "fall")) * 1e3


def constraint_pair(lib: Liberty, cell: str, kind: str, edge: str, bench: Bench) -> tuple[float, float]:
    """ps: (D rise, D fall) of setup / hold at a clock edge ('rising' / 'falling'), at the bench's slews."""
    return tuple(constraint(lib, cell, kind, edge, d, bench.slew, bench.slew) * 1e3 for d in ("rise", "fall"))


def _cell_rows(t, libs: dict, md_path):
    """(line, row, library cell, Liberty of the row's corner) of a table whose rows are 'cell | corner | ...';
    the kit's rows are left out, a cell the Liberty lacks is an error naming the line."""
    for line, row in t.rows:
        cell = _cell_of(row[0])
        if cell is None:
            continue
        lib = _lib_for(libs, row[1], md_path, line)
        _need_cell(lib, cell, md_path, line, row[0])
        yield line, row, cell, lib


def check_clkq(md_path, libs: dict[str, Liberty], bench: Bench) -> list[Entry]:
    t = md_table(md_path, "CLK-to-Q (ps)")
    cols = []
    for k, h in enumerate(t.header[2:], start=2):
        m = re.fullmatch(r"([↑↓])CLK Q([↑↓])", h)
        if not m:
            raise CrossCheckError(f"{md_path}: CLK-to-Q table: column '{h}' is not '↑CLK Q↓'-like")
        cols.append((k, "rising" if m.group(1) == "↑" else "falling", ARROW[m.group(2)], h))
    out = []
    for line, row, cell, lib in _cell_rows(t, libs, md_path):
        for k, ce, qd, h in cols:
            item = f"{row[0]} {row[1]} {h} CLK-to-Q ps"
            v = _num(row[k], md_path, line, item)
            ref = clk_to_q(lib, cell, ce, qd, bench.slew, bench.load) * 1e3
            if v is None:
                out.append(Entry(str(md_path), line, "clkq", item, None, ref, False, "no figure in the report"))
            else:
                out.append(_cmp("clkq", md_path, line, item, v, ref, f"Liberty {ce}_edge cell_{qd}"))
    return out


def check_setup_hold(md_path, libs: dict[str, Liberty], bench: Bench) -> list[Entry]:
    """Each entry (the worst of D rise and D fall) against the larger of the Liberty's two."""
    t = md_table(md_path, "Setup and hold (ps)")
    cols = []
    for k, h in enumerate(t.header[2:], start=2):
        m = re.fullmatch(r"(setup|hold) ([↑↓])CLK", h)
        if not m:
            raise CrossCheckError(f"{md_path}: setup/hold table: column '{h}' is not 'setup ↑CLK'-like")
        cols.append((k, m.group(1), "rising" if m.group(2) == "↑" else "falling", h))
    out = []
    for line, row, cell, lib in _cell_rows(t, libs, md_path):
        for k, kind, edge, h in cols:
            item = f"{row[0]} {row[1]} {h} ps"
            v = _num(row[k], md_path, line, item)
            r, f = constraint_pair(lib, cell, kind, edge, bench)
            note = f"Liberty {kind}_{edge}: D rise {r:.1f}, D fall {f:.1f}"
            if v is None:
                out.append(Entry(str(md_path), line, kind, item, None, max(r, f), False, "no figure in the report"))
            else:
                out.append(_cmp(kind, md_path, line, item, v, max(r, f), note))
    return out


def check_summary(md_path, libs: dict[str, Liberty], bench: Bench, lef: dict) -> list[Entry]:
    """The summary row of each cell (tt): area, CLK-Q worst, setup / hold worst, power, energy per
    bit, sleep leakage at tt; the targets rows (area, CLK-Q per corner, energy per bit, sleep leakage
    at tt); the cells table (width x height, area); the operating-range rows of the three timing
    corners; the layout side of the parasitics table: each against the same independent figures as
    the tables."""
    out = []
    tt = _lib_for(libs, "tt", md_path, 0)
    t = md_table(md_path, "Summary at tt")
    ca, cq, csh = t.col("area µm²"), t.col("CLK-Q worst ps"), t.col("setup / hold worst ps")
    cp, ce = t.col("P µW (01010101, cell+pins)"), t.col("fJ/bit")
    cl = [k for k, h in enumerate(t.header) if h.startswith("sleep leakage")]
    for line, row in t.rows:
        cell = _cell_of(row[0])
        if cell is None:
            continue
        _need_cell(tt, cell, md_path, line, row[0])
        out += _area_entries(md_path, line, row[0], _num(row[ca], md_path, line, "area"), None, lef,
                             what="area (summary)")
        out.append(_cmp("clkq", md_path, line, f"{row[0]} tt CLK-Q worst ps (summary)",
                        _num(row[cq], md_path, line, "CLK-Q"), worst_clk_to_q(tt, cell, bench)))
        parts = row[csh].split("/")
        if len(parts) != 2:
            raise CrossCheckError(f"{md_path}:{line}: setup / hold '{row[csh]}' is not 'S / H'")
        for kind, txt in zip(("setup", "hold"), parts):
            ref = max(max(constraint_pair(tt, cell, kind, e, bench)) for e in ("rising", "falling"))
            out.append(_cmp(kind, md_path, line, f"{row[0]} tt {kind} worst ps (summary)",
                            _num(txt, md_path, line, kind), ref))
        model = energy_model(tt, cell, "01010101", bench)
        out.append(_cmp("energy_bit", md_path, line, f"{row[0]} tt P 01010101 cell+pins µW (summary)",
                        _num(row[cp], md_path, line, "P"), model["total"] * 1e6))
        out += _range_entries(md_path, line, f"{row[0]} tt fJ/bit range (summary)", row[ce], tt, cell, bench)
        if cl:
            tt_part = row[cl[0]].split(" / ")[0]
            out.append(_sleep_text_entry(md_path, line, row[0], tt_part, tt, "summary"))
    t = md_table(md_path, "Targets")
    ct, cc, co = t.col("target"), t.col("corner / case"), t.col("ours")
    for line, row in t.rows:
        cell = _cell_of(row[0])
        if cell is None:
            continue
        if row[ct].startswith("area"):
            out += _area_entries(md_path, line, row[0], _num(row[co], md_path, line, "area"), None, lef,
                                 what="area (targets)")
        elif row[ct].startswith("CLK-Q"):
            lib = _lib_for(libs, row[cc], md_path, line)
            out.append(_cmp("clkq", md_path, line, f"{row[0]} {row[cc]} CLK-Q worst ps (targets)",
                            _num(row[co], md_path, line, "CLK-Q"), worst_clk_to_q(lib, cell, bench)))
        elif row[ct].startswith("energy/bit"):
            m = re.search(r"set ([01]{8})", row[cc])
            if not m:
                raise CrossCheckError(f"{md_path}:{line}: energy case '{row[cc]}' names no data set")
            model = energy_model(tt, cell, m.group(1), bench)
            out.append(_cmp("energy_bit", md_path, line, f"{row[0]} tt {m.group(1)} fJ/bit (targets)",
                            _num(row[co], md_path, line, "energy"), model["total"] * bench.tb * 1e6))
        elif row[ct].startswith("sleep leakage") and row[cc].startswith("tt"):
            out.append(_sleep_text_entry(md_path, line, row[0], row[co], tt, "targets"))
    t = md_table(md_path, "Cells")
    cw, car = t.col("width × height (µm)"), t.col("area (µm²)")
    for line, row in t.rows:
        if _cell_of(row[0]) is None:
            continue
        m = re.fullmatch(r"(\d+(?:\.\d+)?) × (\d+(?:\.\d+)?)", row[cw])
        if not m:
            raise CrossCheckError(f"{md_path}:{line}: width × height '{row[cw]}' is not 'W × H'")
        out += _area_entries(md_path, line, row[0], _num(row[car], md_path, line, "area"),
                             (float(m.group(1)), float(m.group(2))), lef, what="area (cells)")
    t = md_table(md_path, "Operating range", "process T VDD")
    for line, row in t.rows:
        m = re.fullmatch(r"(\w+) ([−-]?\d+) °C (\d+\.\d+) V \*req\.\*", row[0])
        if not m:
            continue
        temp, vdd = float(m.group(2).replace("−", "-")), float(m.group(3))
        corner = [c for c, lib in libs.items() if abs(float(lib.lib.attr("nom_temperature")) - temp) < 1e-6
                  and abs(lib.vdd - vdd) < 1e-6
                  and lib.lib.attr("default_operating_conditions", "").startswith(m.group(1))]
        if len(corner) != 1:
            raise CrossCheckError(f"{md_path}:{line}: '{row[0]}' is marked req. but is not the corner of one "
                                  f"Liberty ({', '.join(l.path.name for l in libs.values())})")
        for k, h in enumerate(t.header[1:], start=1):
            cell = _cell_of(h)
            if cell is None:
                continue
            mm = re.match(r"PASS \((\d+)\)", row[k])
            if not mm:
                out.append(Entry(str(md_path), line, "clkq", f"{h} {corner[0]} operating-range CLK-Q ps", row[k],
                                 None, False, "no PASS (ps) entry at a timing corner"))
                continue
            out.append(_cmp("clkq", md_path, line, f"{h} {corner[0]} operating-range CLK-Q worst ps",
                            float(mm.group(1)), worst_clk_to_q(libs[corner[0]], cell, bench)))
    t = md_table(md_path, "Layout parasitics")
    cq = [k for k, h in enumerate(t.header) if h.startswith("CLK-Q")]
    cp = [k for k, h in enumerate(t.header) if h.startswith("P 01010101")]
    for line, row in t.rows:
        cell = _cell_of(row[0])
        if cell is None:
            continue
        for ks, kind in ((cq, "clkq"), (cp, "energy_bit")):
            if not ks:
                continue
            m = re.search(r"→ (\d+(?:\.\d+)?)", row[ks[0]])
            if not m:
                raise CrossCheckError(f"{md_path}:{line}: '{row[ks[0]]}' is not 'schematic → layout'")
            if kind == "clkq":
                out.append(_cmp("clkq", md_path, line, f"{row[0]} tt CLK-Q worst ps (layout, parasitics table)",
                                float(m.group(1)), worst_clk_to_q(tt, cell, bench)))
            else:
                out.append(_cmp("energy_bit", md_path, line, f"{row[0]} tt P 01010101 cell+pins µW (layout)",
                                float(m.group(1)), energy_model(tt, cell, "01010101", bench)["total"] * 1e6))
    return out


def _range_entries(src, line, item, text, lib, cell, bench) -> list[Entry]:
    """'46–74' / '46.0–73.6' fJ per bit over the data sets: both ends against the model's."""
    m = re.fullmatch(r"(\d+(?:\.\d+)?)\s*[–-]\s*(\d+(?:\.\d+)?)", text.strip())
    if not m:
        raise CrossCheckError(f"{src}:{line}: '{text}' is not a range 'A–B'")
    e = [energy_model(lib, cell, s, bench)["total"] * bench.tb * 1e6 for s in SETS]
    return [_cmp("energy_bit", src, line, f"{item}, lowest", float(m.group(1)), min(e)),
            _cmp("energy_bit", src, line, f"{item}, highest", float(m.group(2)), max(e))]


# ---------------------------------------------------------------------------- energy

SETS = ("00001011", "00011010", "01010011", "01010110", "01010101")   # the datasheet's data sets (S3.4)
SETS_RE = re.compile(r"^([01]{8}) µW cell / \+pins$")


def toggles(bits: str) -> int:
    """Changes of the bit value per repetition of a set applied over and over (periodic)."""
    return sum(bits[i] != bits[i - 1] for i in range(len(bits)))


def energy_model(lib: Liberty, cell: str, bits: str, bench: Bench) -> dict:
    """Power (W) of a dual-edge flop running the repeated data set `bits`, one bit per clock edge,
    from the Liberty (pJ, pF, V).  Per repetition of n bits (n clock edges, n/2 of them rising),
    with k = toggles(bits) changes of Q and of D:

      cell (VPWR + VPB, the datasheet's 'cell'):
          k (E_Q + C_L V^2 / 2)   CLK->Q internal_power (the characterizer's convention: energy from
                                  VPWR over the event's window, the clock edge included, less
                                  C_L V^2/2), mean of rise_power and fall_power (the Liberty's one
                                  group is the larger of the two clock edges: an upper bound of
                                  the cell's mean); plus what the load takes from the supply per toggle
        + (n - k) E_CLK           CLK internal_power: a clock edge that leaves Q (mean rise / fall)
        + k E_D                   D internal_power: a D edge that leaves Q (mean rise / fall)
      pins (the drivers, the datasheet's '+pins' less 'cell'):
          n/2 C_CLK V^2           CLK rise_capacitance: the charge of each rising edge, from VDD
        + k/2 C_D V^2             D rise_capacitance
    over n tb.  Leakage is left out (below 1e-4 of the total for a state that holds).

    The D term is low: the bench's D source keeps delivering charge into the storage node through
    the open transmission gate after its ramp, which the Liberty's pin capacitance (the charge
    during the ramp) does not count; the datasheet's pins are 1.6-1.8x this model's (TOL)."""
    c = lib.cell(cell)
    if c is None:
        raise CrossCheckError(f"{lib.path}: no cell {cell}")
    v = lib.vdd
    s, cl = bench.slew, bench.load
    qp = [g for g in _pin(lib, c, "Q").sub("internal_power") if g.attr("related_pin") == "CLK"]
    if len(qp) != 1:
        raise CrossCheckError(f"{_where(lib.path, c.line)}: {cell} pin Q: {len(qp)} internal_power groups "
                              f"related to CLK, expected 1")
    e_q = sum(lib.lookup(qp[0].one(k, path=lib.path), input_transition_time=s, input_net_transition=s,
                         total_output_net_capacitance=cl) for k in ("rise_power", "fall_power")) / 2

    def pin_e(name):
        ip = _pin(lib, c, name).one("internal_power", path=lib.path)
        return sum(lib.lookup(ip.one(k, path=lib.path), input_transition_time=s)
                   for k in ("rise_power", "fall_power")) / 2

    def cap(name):
        val = _pin(lib, c, name).attr("rise_capacitance")
        if val is None:
            raise CrossCheckError(f"{_where(lib.path, c.line)}: {cell} pin {name} has no rise_capacitance")
        return float(val)

    n, k = len(bits), toggles(bits)
    e_cell = k * (e_q + cl * v * v / 2) + (n - k) * pin_e("CLK") + k * pin_e("D")
    e_clk = n / 2 * cap("CLK") * v * v
    e_d = k / 2 * cap("D") * v * v
    span = n * bench.tb * 1e-9
    return {"cell": e_cell * 1e-12 / span, "clk": e_clk * 1e-12 / span, "d": e_d * 1e-12 / span,
            "total": (e_cell + e_clk + e_d) * 1e-12 / span, "toggles": k}


def check_power(md_path, lib_tt: Liberty, bench: Bench) -> list[Entry]:
    """The power table at tt: 'cell' and 'cell + pins' per data set against energy_model, the
    fJ/bit range; and the clock-pin power (mean over the sets, the line under the table)."""
    t = md_table(md_path, "Power and energy at tt")
    sets = []
    for k, h in enumerate(t.header):
        m = SETS_RE.match(h)
        if m:
            sets.append((k, m.group(1)))
    if not sets:
        raise CrossCheckError(f"{md_path}: power table: no '01010101 µW cell / +pins' columns")
    cr = t.col("fJ/bit (range)")
    out = []
    for line, row in t.rows:
        cell = _cell_of(row[0])
        if cell is None:
            continue
        _need_cell(lib_tt, cell, md_path, line, row[0])
        for k, bits in sets:
            parts = row[k].split("/")
            if len(parts) != 2:
                raise CrossCheckError(f"{md_path}:{line}: '{row[k]}' is not 'cell / +pins'")
            model = energy_model(lib_tt, cell, bits, bench)
            note = f"{model['toggles']} toggles per {len(bits)} bits"
            out.append(_cmp("power_cell", md_path, line, f"{row[0]} tt {bits} cell µW",
                            _num(parts[0], md_path, line, f"{row[0]} {bits} cell"), model["cell"] * 1e6, note))
            out.append(_cmp("energy_bit", md_path, line, f"{row[0]} tt {bits} cell+pins µW",
                            _num(parts[1], md_path, line, f"{row[0]} {bits} +pins"), model["total"] * 1e6, note))
        out += _range_entries(md_path, line, f"{row[0]} tt fJ/bit range", row[cr], lib_tt, cell, bench)
    line, _ = _line_of(md_path, r"^Clock-pin power alone")
    text = Path(md_path).read_text().splitlines()[line - 1]
    for name, val in re.findall(r"(\w+_\d+(?: \(kit \w+\))?) (\d+(?:\.\d+)?)", text.split(":", 1)[1]):
        cell = _cell_of(name)
        if cell is None:
            continue
        model = energy_model(lib_tt, cell, SETS[0], bench)
        out.append(_cmp("power_clk", md_path, line, f"{name} tt clock-pin µW", float(val), model["clk"] * 1e6,
                        "n/2 C_CLK V^2 per n tb"))
    return out


def check_datasheet_json(json_path, libs: dict[str, Liberty], bench: Bench, lef: dict) -> list[Entry]:
    """reports/figures/datasheet_detff.json: our figure of each clkq / energy / area / leakage (tt)
    entry (in its 'text': its 'value' is the ratio to dfxtp_1)."""
    figs = _figures(json_path)
    jl = _json_lines(json_path)
    out = []
    for f in figs:
        fig, item, text = f.get("figure"), f.get("item", ""), f.get("text", "")
        line = jl.get((fig, item), 0)
        name = item.split()[0] if item else ""
        cell = _cell_of(name) if name else None
        if cell is None or fig not in ("clkq", "energy", "area", "leakage"):
            continue
        if fig == "clkq":
            m = re.match(r"(\d+(?:\.\d+)?) ps vs ", text)
            corner = item.split()[1] if len(item.split()) > 1 else ""
            if not m:
                raise CrossCheckError(f"{json_path}:{line}: clkq text '{text}' is not 'N ps vs ...'")
            lib = _lib_for(libs, corner, json_path, line)
            out.append(_cmp("clkq", json_path, line, f"{item} CLK-Q worst ps", float(m.group(1)),
                            worst_clk_to_q(lib, cell, bench)))
        elif fig == "energy":
            m = re.match(r"(\d+(?:\.\d+)?) fJ vs .*data set ([01]{8})", text)
            if not m:
                raise CrossCheckError(f"{json_path}:{line}: energy text '{text}' is not 'N fJ vs ... data set BITS'")
            model = energy_model(libs["tt"], cell, m.group(2), bench)
            out.append(_cmp("energy_bit", json_path, line, f"{item} tt {m.group(2)} fJ/bit", float(m.group(1)),
                            model["total"] * bench.tb * 1e6))
        elif fig == "area":
            m = re.match(r"(\d+(?:\.\d+)?) um2 vs ", text)
            if not m:
                raise CrossCheckError(f"{json_path}:{line}: area text '{text}' is not 'N um2 vs ...'")
            out += _area_entries(json_path, line, name, float(m.group(1)), None, lef)
        elif fig == "leakage" and item.endswith(" tt"):
            m = re.match(r"tt [^:]*: (\[[^\]]*\]) (.*?) vs ", text)
            if not m:
                raise CrossCheckError(f"{json_path}:{line}: leakage text '{text}' is not "
                                      f"'tt ...: [STATE] FIGURE vs ...'")
            fig_text = re.sub(r" \((combined|ngspice)\)$", "", m.group(2))
            out.append(_sleep_text_entry(json_path, line, name, f"{fig_text} {m.group(1)}", libs["tt"], "figures"))
    return out


def check_datasheet_sleep(md_path, lib_tt: Liberty) -> list[Entry]:
    """The datasheet's Sleep section at tt 25 °C, every state: the larger of the two files at the
    last hold (a settled state) or its status, against the tt Liberty."""
    tabs = [t for t in md_tables(md_path) if t.heading.startswith("tt 25") and t.header[:2] == ["cell", "state"]]
    if not tabs:
        raise CrossCheckError(f"{md_path}: no per-state table under a heading 'tt 25 ...'")
    t = tabs[0]
    last, cs = len(t.header) - 2, t.col("status")
    out = []
    for line, row in t.rows:
        cell = _cell_of(row[0])
        if cell is None:
            continue
        vals = []
        for part in row[last].split("/"):
            m = re.fullmatch(r"(\d+(?:\.\d+)?(?:e[-+]?\d+)?) (\w+)( \*\*!\*\*)?", part.strip())
            if not m or m.group(2) not in UNITS:
                raise CrossCheckError(f"{md_path}:{line}: '{row[last]}' is not 'X pA / Y pA'")
            vals.append(float(m.group(1)) * UNITS[m.group(2)])
        st = row[cs]
        ml = re.match(r"lost at (\d+(?:\.\d+)?\s*\w+) \((\w+)\)", st)
        if ml:
            fig = SleepFigure(None, ml.group(1), ml.group(2), False)
        elif st.startswith("not settled"):
            fig = SleepFigure(max(vals), None, None, True)
        elif st == "settled":
            fig = SleepFigure(max(vals), None, None, False)
        else:
            raise CrossCheckError(f"{md_path}:{line}: status '{st}' is not settled / not settled / lost at")
        out.append(sleep_entry(md_path, line, row[0], row[1], fig, lib_tt, f"at {t.header[last]}"))
    return out


def check_datasheet(md_path, lib_dir, cells_dir, lef: dict, json_path=None) -> list[Entry]:
    """Every figure of the datasheet that has a second measurement.  A dual-edge flop of cells/
    (@seq dff_dual) that the CLK-to-Q table lacks at a corner is a failed entry naming it."""
    libs = {c: read_liberty(Path(lib_dir) / f"{PREFIX[:-2]}__{v}.lib") for c, v in CORNER_LIBS.items()}
    bench = datasheet_bench(md_path)
    out = check_corners(md_path, bench, libs)
    out += check_clkq(md_path, libs, bench) + check_setup_hold(md_path, libs, bench)
    out += check_summary(md_path, libs, bench, lef) + check_power(md_path, libs["tt"], bench)
    out += check_datasheet_sleep(md_path, libs["tt"])
    if json_path is not None:
        out += check_datasheet_json(json_path, libs, bench, lef)
    duals = {n for n, k in library_cells(cells_dir).items() if k == "dff_dual"}
    out += _missing_cells(md_path, "CLK-to-Q (ps)", duals, corners=("tt", "ss", "ff"))
    out += _missing_cells(md_path, "Setup and hold (ps)", duals, corners=("tt", "ss", "ff"))
    out += _missing_cells(md_path, "Power and energy at tt", duals)
    return out


def _missing_cells(md_path, heading, want: set[str], corners=None, first_col="cell") -> list[Entry]:
    t = md_table(md_path, heading, first_col)
    have = {}
    for line, row in t.rows:
        have.setdefault(row[0], set()).add(row[1] if corners else "")
    out = []
    for c in sorted(want):
        need = set(corners) if corners else {""}
        lack = need - have.get(c, set())
        if lack:
            out.append(Entry(str(md_path), t.line, "cells", f"{c} (cells/{PREFIX}{c}.sp) in '{heading}'", "absent",
                             "in the library", False, "the report lacks it" + (f" at {', '.join(sorted(lack))}"
                                                                               if corners else "")))
    return out


# ---------------------------------------------------------------------------- areas

def read_lef_sizes(path) -> dict[str, tuple[float, float, int]]:
    """{macro: (width, height, line)} from 'MACRO name ... SIZE w BY h ;'."""
    p = Path(path)
    try:
        lines = p.read_text().splitlines()
    except OSError as exc:
        raise CrossCheckError(f"{p}: cannot read ({exc.strerror})") from None
    out, macro = {}, None
    for i, ln in enumerate(lines, start=1):
        s = ln.split()
        if s[:1] == ["MACRO"]:
            if len(s) != 2:
                raise CrossCheckError(f"{p}:{i}: MACRO line '{ln.strip()}' is not 'MACRO name'")
            macro = s[1]
        elif s[:1] == ["SIZE"]:
            if macro is None or len(s) != 5 or s[2] != "BY" or s[4] != ";":
                raise CrossCheckError(f"{p}:{i}: SIZE line '{ln.strip()}' is not 'SIZE w BY h ;' inside a MACRO")
            try:
                out[macro] = (float(s[1]), float(s[3]), i)
            except ValueError:
                raise CrossCheckError(f"{p}:{i}: SIZE '{ln.strip()}' has no numbers") from None
        elif s[:1] == ["END"] and len(s) == 2 and s[1] == macro:
            macro = None
    return out


def _area_entries(src, line, name, area, wh, lef, what="area") -> list[Entry]:
    macro = PREFIX + name
    if macro not in lef:
        return [Entry(str(src), line, "area", f"{name} {what}", area, None, False, "no LEF macro")]
    w, h, _ = lef[macro]
    out = []
    if area is not None:
        out.append(_cmp("area", src, line, f"{name} {what} µm²", area, w * h, f"LEF SIZE {w:.3f} x {h:.3f}"))
    if wh is not None:
        out.append(_cmp("width", src, line, f"{name} width µm", wh[0], w, "LEF SIZE"))
        out.append(_cmp("width", src, line, f"{name} height µm", wh[1], h, "LEF SIZE"))
    return out


def gds_boundary(gds, cell: str, layer=(81, 4)) -> tuple[float, float]:
    """(width, height) um of the bounding box of `layer` (areaid.standardc) in `cell` of a GDS."""
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise CrossCheckError(f"{gds}: not readable as GDS ({str(exc).splitlines()[0]})") from None
    c = ly.cell(cell)
    if c is None:
        raise CrossCheckError(f"{gds}: no cell {cell}")
    li = ly.find_layer(*layer)
    bb = c.bbox_per_layer(li) if li is not None else None
    if bb is None or bb.empty():
        raise CrossCheckError(f"{gds}: cell {cell} has no {layer[0]}/{layer[1]} (areaid.standardc) shape")
    return bb.width() * ly.dbu, bb.height() * ly.dbu


def check_area(md_path, json_path, lef: dict, gds: dict[str, tuple[float, float]], cells_dir,
               lef_name="lib/sky130_iw_sc_hd.lef") -> list[Entry]:
    """reports/area.md (width, area per cell) and area.json (area_um2) against the LEF SIZE, and the
    LEF SIZE against the GDS boundary (gds: {short name: (w, h)} of the cells built from cells/).  A
    cell of cells/ the report or the figures file lacks is a failed entry."""
    out = []
    t = md_table(md_path, "Generator benchmark")
    cw, ca = t.col("width um"), t.col("area um2")
    for line, row in t.rows:
        name = row[0]
        out += _area_entries(md_path, line, name, _num(row[ca], md_path, line, "area"), None, lef)
        if PREFIX + name in lef:
            out.append(_cmp("width", md_path, line, f"{name} width µm", _num(row[cw], md_path, line, "width"),
                            lef[PREFIX + name][0], "LEF SIZE"))
    figs = _figures(json_path)
    jl = _json_lines(json_path)
    for f in figs:
        if f.get("figure") == "area_um2":
            line = jl.get(("area_um2", f["item"]), 0)
            out += _area_entries(json_path, line, f["item"], float(f["value"]), None, lef, what="area_um2")
            m = re.match(r"(\d+(?:\.\d+)?) um wide", f.get("text", ""))
            if m and PREFIX + f["item"] in lef:
                out.append(_cmp("width", json_path, line, f"{f['item']} width µm (area_um2 text)", float(m.group(1)),
                                lef[PREFIX + f["item"]][0], "LEF SIZE"))
    cells = library_cells(cells_dir)
    for name in sorted(cells):
        macro = PREFIX + name
        if name not in gds:
            out.append(Entry("GDS", 0, "width", f"{name} GDS boundary", None, None, False, "not built"))
            continue
        if macro in lef:
            w, h, ln = lef[macro]
            gw, gh = gds[name]
            out.append(_cmp("width", lef_name, ln, f"{name} LEF SIZE width µm", w, gw, "GDS areaid.standardc 81/4"))
            out.append(_cmp("width", lef_name, ln, f"{name} LEF SIZE height µm", h, gh, "GDS areaid.standardc 81/4"))
        else:
            out.append(Entry(lef_name, 0, "cells", f"{name} LEF macro", "absent", "in the library", False))
    out += _missing_cells(md_path, "Generator benchmark", set(cells))
    have = {f["item"] for f in figs if f.get("figure") == "area_um2"}
    for name in sorted(set(cells) - have):
        out.append(Entry(str(json_path), 0, "cells", f"{name} area_um2", "absent", "in the library", False,
                         "the figures file lacks it"))
    return out


def _figures(path) -> list[dict]:
    try:
        figs = json.loads(Path(path).read_text())["figures"]
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise CrossCheckError(f"{path}: not a figures file ({exc})") from None
    if not isinstance(figs, list):
        raise CrossCheckError(f"{path}: 'figures' is not a list")
    return figs


def _json_lines(path) -> dict[tuple[str, str], int]:
    """(figure, item) -> line of its '"item": ...' in a figures file written one key per line."""
    out, fig = {}, None
    for i, ln in enumerate(Path(path).read_text().splitlines(), start=1):
        m = re.search(r'"figure": "([^"]*)"', ln)
        if m:
            fig = m.group(1)
        m = re.search(r'"item": "([^"]*)"', ln)
        if m and fig:
            out.setdefault((fig, m.group(1)), i)
    return out


# ---------------------------------------------------------------------------- leakage

UNITS = {"fA": 1e-15, "pA": 1e-12, "nA": 1e-9, "uA": 1e-6, "µA": 1e-6, "mA": 1e-3, "A": 1.0}


@dataclass
class SleepFigure:
    amps: float | None       # steady figure (or the largest before a loss)
    lost: str | None         # the hold at which it was lost, e.g. "100 ms"
    lost_file: str | None
    unsettled: bool


def parse_sleep_cell(text: str, path, line: int) -> SleepFigure:
    """'8.21 pA c', '244 nA (not settled) n', '6.98 pA (c)', 'lost at 100 us (ngspice; 17.4 uA before)'."""
    t = text.strip()
    m = re.fullmatch(r"lost at (\d+(?:\.\d+)?\s*\w+) \((\w+); (\d+(?:\.\d+)?(?:e[-+]?\d+)?) (\w+) before\)", t)
    if m:
        if m.group(4) not in UNITS:
            raise CrossCheckError(f"{path}:{line}: unit '{m.group(4)}' in '{t}'")
        return SleepFigure(float(m.group(3)) * UNITS[m.group(4)], m.group(1), m.group(2), False)
    m = re.fullmatch(r"(\d+(?:\.\d+)?(?:e[-+]?\d+)?) (\w+)( \(not settled\))?(?: \(?[cn]\)?)?", t)
    if not m or m.group(2) not in UNITS:
        raise CrossCheckError(f"{path}:{line}: '{t}' is not a leakage figure ('1.5 pA c', "
                              f"'2 nA (not settled) n', 'lost at 1 ms (combined; 3 nA before)')")
    return SleepFigure(float(m.group(1)) * UNITS[m.group(2)], None, None, bool(m.group(3)))


def parse_state(text: str, path, line: int) -> dict[str, int]:
    """'CLK=0 D=1 Q=0 (dyn X2)' / 'GATE=1 D=0 (transparent)' -> {pin: level}."""
    t = re.sub(r"\s*\(.*\)\s*$", "", text.strip())
    out = {}
    for part in t.split():
        m = re.fullmatch(r"(\w+)=([01])", part)
        if not m:
            raise CrossCheckError(f"{path}:{line}: state '{text}' is not 'PIN=0 PIN=1 ...'")
        out[m.group(1)] = int(m.group(2))
    if not out:
        raise CrossCheckError(f"{path}:{line}: empty state '{text}'")
    return out


def parse_when(text: str, where: str) -> dict[str, int]:
    out = {}
    for part in text.split("&"):
        m = re.fullmatch(r"(!?)(\w+)", part.strip())
        if not m:
            raise CrossCheckError(f"{where}: when '{text}' is not a product of pins")
        out[m.group(2)] = 0 if m.group(1) else 1
    return out


def liberty_leakage(lib: Liberty, cell: str) -> dict:
    """{'states': [(when dict, nW, line, when text)], 'lost': {when: (file, hold)}, 'unsettled': {when}}
    from the cell's leakage_power groups and its comments ('lost (...): W (FILE at HOLD)', 'not settled
    (...): W (FILES)')."""
    cache = lib.__dict__.setdefault("_leakage", {})
    if cell in cache:
        return cache[cell]
    c = lib.cell(cell)
    if c is None:
        raise CrossCheckError(f"{lib.path}: no cell {cell}")
    states = []
    for g in c.sub("leakage_power"):
        w = g.attr("when")
        if w is None:
            continue
        states.append((parse_when(w, _where(lib.path, g.line)), float(g.attr("value")), g.line, w))
    lost, unsettled = {}, set()
    for text, line in c.comments:
        m = re.match(r"lost \(.*?\):\s*(.*?)\.?$", text, re.S)
        if m and m.group(1).strip() != "none":
            for w, f, h in re.findall(r"([!\w&]+) \((\w+) at ([^)]*)\)", m.group(1)):
                lost[w] = (f, h)
        m = re.match(r"not settled \(.*?\):\s*(.*?)\.?$", text, re.S)
        if m and m.group(1).strip() != "none":
            for w in re.findall(r"([!\w&]+) \([^)]*\)", m.group(1)):
                unsettled.add(w)
    out = {"states": states, "lost": lost, "unsettled": unsettled, "line": c.line}
    cache[cell] = out
    return out


def sleep_entry(src, line, name: str, state_text: str, fig: SleepFigure, lib: Liberty, where="") -> Entry:
    """One sleep figure of a state against the Liberty: a steady figure by value (TOL['leakage']);
    a state lost or not settled in either only as 'both say so' (lost: at the same hold)."""
    cell = PREFIX + name
    item = f"{name} [{state_text}] tt sleep leakage" + (f" ({where})" if where else "")
    if lib.cell(cell) is None:
        return Entry(str(src), line, "state", item, "reported", "absent", False, f"{lib.path} has no {cell}")
    ll = liberty_leakage(lib, cell)
    got = [s for s in ll["states"] if all(s[0].get(k) == v for k, v in parse_state(state_text, src, line).items())]
    if len(got) != 1:
        return Entry(str(src), line, "state", item, state_text, f"{len(got)} Liberty states", False,
                     "no single when-state of the Liberty matches")
    _, nw, lline, wtext = got[0]
    lib_lost = wtext in ll["lost"]
    rep = "lost" if fig.lost else "not settled" if fig.unsettled else "steady"
    ref = "lost" if lib_lost else "not settled" if wtext in ll["unsettled"] else "steady"
    at = f"Liberty {lib.path.name}:{lline} when {wtext}"
    if rep == "not settled" and ref == "steady" and fig.amps is not None:
        # the two benches' 5 % settling rule met from either side by one state (detsff_2 tt CLK=0 D=1 Q=1:
        # the sleep bench's reading moved 5.06 % over the last hold, the Liberty's less): a report more
        # cautious than the Liberty, whose value must still agree; the difference is named.  The other
        # way (the report calls steady what the Liberty finds moving) fails on the status
        return _cmp("leakage", src, line, item + " A", fig.amps, nw * 1e-9 / lib.vdd,
                    f"{at}: {nw:.4g} nW / {lib.vdd:g} V; {rep} in the report, {ref} in the Liberty")
    if rep != ref:
        return Entry(str(src), line, "state", item + " status", rep, ref, False,
                     at + (f" (lost at {ll['lost'][wtext][1]}, {ll['lost'][wtext][0]})" if lib_lost else
                           f", {nw:.4g} nW" if ref != "not settled" else ""))
    if rep == "lost":
        lf, lh = ll["lost"][wtext]
        return Entry(str(src), line, "state", item + " lost at", f"{fig.lost} ({fig.lost_file})", f"{lh} ({lf})",
                     _hold_s(lh, src, line) == _hold_s(fig.lost, src, line), at)
    if rep == "not settled":
        return Entry(str(src), line, "state", item + " status", rep, ref, True, at)
    return _cmp("leakage", src, line, item + " A", fig.amps, nw * 1e-9 / lib.vdd, f"{at}: {nw:.4g} nW / {lib.vdd:g} V")


def _sleep_text_entry(src, line, name, text, lib, where) -> Entry:
    """'6.98 pA c [CLK=1 D=0 Q=0]' / '6.28 uA (not settled) n [...]' / 'lost at ... [...]'."""
    m = re.fullmatch(r"(.*?)\s*\[([^\]]+)\]", text.strip())
    if not m:
        raise CrossCheckError(f"{src}:{line}: '{text}' is not 'FIGURE [STATE]'")
    return sleep_entry(src, line, name, m.group(2), parse_sleep_cell(m.group(1), src, line), lib, where)


def _hold_s(text: str, src="", line=0) -> float:
    m = re.fullmatch(r"(\d+(?:\.\d+)?)\s*(ns|us|µs|ms|s)", text.strip())
    if not m:
        raise CrossCheckError(f"{_where(src, line)}: hold '{text}' is not 'N ns|us|ms|s'")
    return float(m.group(1)) * {"ns": 1e-9, "us": 1e-6, "µs": 1e-6, "ms": 1e-3, "s": 1.0}[m.group(2)]


def check_leakage(md_path, json_path, lib_tt: Liberty, cells_dir, corner_col="tt 25 C hvt") -> list[Entry]:
    """reports/leakage.md at tt 25 C: every state of the steady table and the worst state of each
    cell (the sleep table), and leakage.json (states_lost, sleep_leakage_ratio at tt), against the
    tt Liberty.  A cell of cells/ the table or the figures file lacks is a failed entry."""
    t = md_table(md_path, "Steady supply leakage")
    col = t.col(corner_col)
    out = []
    for line, row in t.rows:
        out.append(sleep_entry(md_path, line, row[0], row[1], parse_sleep_cell(row[col], md_path, line), lib_tt))
    t = md_table(md_path, "Sleep: every cell")
    cc, cs, co = t.col("corner"), t.col("worst state"), t.col("ours")
    for line, row in t.rows:
        if row[cc].startswith("tt"):
            out.append(sleep_entry(md_path, line, row[0], row[cs], parse_sleep_cell(row[co], md_path, line), lib_tt,
                                   "worst state"))
    cells = library_cells(cells_dir)
    out += _missing_cells(md_path, "Steady supply leakage", set(cells))
    figs = _figures(json_path)
    jl = _json_lines(json_path)
    lost_seen = set()
    for f in figs:
        item = f.get("item", "")
        if not item.endswith(" tt"):
            continue
        name = item[:-3]
        line = jl.get((f.get("figure"), item), 0)
        if lib_tt.cell(PREFIX + name) is None:
            out.append(Entry(str(json_path), line, "state", f"{item} in the Liberty", "reported", "absent", False))
            continue
        ll = liberty_leakage(lib_tt, PREFIX + name)
        if f.get("figure") == "states_lost":
            lost_seen.add(name)
            out.append(Entry(str(json_path), line, "state", f"{name} tt states lost", int(f["value"]),
                             len(ll["lost"]), int(f["value"]) == len(ll["lost"]),
                             "Liberty: " + (", ".join(sorted(ll["lost"])) or "none")))
        elif f.get("figure") == "sleep_leakage_ratio":
            m = re.match(r"\[([^\]]*)\] (.*?)(?: \((?:combined|ngspice)\))? vs ", f.get("text", ""))
            if not m:
                raise CrossCheckError(f"{json_path}:{line}: text '{f.get('text')}' is not "
                                      f"'[STATE] FIGURE (file) vs ...'")
            out.append(sleep_entry(json_path, line, name, m.group(1), parse_sleep_cell(m.group(2), json_path, line),
                                   lib_tt, "sleep_leakage_ratio"))
    for name in sorted(n for n, k in cells.items() if k != "comb"):
        if name not in lost_seen:
            out.append(Entry(str(json_path), 0, "cells", f"{name} tt states_lost", "absent", "in the library", False,
                             "the figures file lacks it"))
    return out


# ---------------------------------------------------------------------------- block

STA_TCL = """\
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
{spef}
puts "XCHK_WS max [sta::worst_slack_cmd max]"
puts "XCHK_WS min [sta::worst_slack_cmd min]"
"""


def sta_worst_slack(netlist, sdc, libs: list, top: str, spef=None, work=None, timeout: int = 600) -> dict:
    """Worst setup ('max') and hold ('min') slack in ns of a netlist by OpenSTA (`sta` on PATH), with
    its own script: the Liberty files, the verilog, the SDC and (if given) the SPEF."""
    import tempfile
    work = Path(work) if work else Path(tempfile.mkdtemp(prefix="xchk_sta_"))
    work.mkdir(parents=True, exist_ok=True)
    for p in [netlist, sdc, *libs] + ([spef] if spef else []):
        if not Path(p).is_file():
            raise CrossCheckError(f"{p}: missing (sta input)")
    tcl = STA_TCL.format(libs=" ".join(str(Path(p).resolve()) for p in libs), netlist=Path(netlist).resolve(),
                         top=top, sdc=Path(sdc).resolve(),
                         spef=f"read_spef {Path(spef).resolve()}" if spef else "")
    (work / "xchk_sta.tcl").write_text(tcl)
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(work / "xchk_sta.tcl")], cwd=work,
                       capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    (work / "xchk_sta.log").write_text(r.stdout + r.stderr)
    ws = dict(re.findall(r"^XCHK_WS (max|min) (\S+)", r.stdout, re.M))
    if set(ws) != {"max", "min"}:
        raise CrossCheckError(f"{work / 'xchk_sta.log'}: sta gave no worst slack (rc {r.returncode})")
    try:
        return {k: float(v) * 1e9 for k, v in ws.items()}      # sta's internal unit is the second
    except ValueError:
        raise CrossCheckError(f"{work / 'xchk_sta.log'}: worst slack {ws} is not a number") from None


def block_reported_slack(md_path) -> tuple[int, dict]:
    """(line, {'max': ns, 'min': ns}) of 'worst slack setup X ns, hold Y ns' in reports/block.md."""
    line, m = _line_of(md_path, r"worst slack setup (-?\d+(?:\.\d+)?) ns, hold (-?\d+(?:\.\d+)?) ns")
    return line, {"max": float(m.group(1)), "min": float(m.group(2))}


def check_block(md_path, sta: dict) -> list[Entry]:
    """reports/block.md's worst slack against `sta` ({'max', 'min'} ns from sta_worst_slack)."""
    line, rep = block_reported_slack(md_path)
    return [_cmp("slack", md_path, line, f"block worst slack {'setup' if k == 'max' else 'hold'} ns", rep[k], sta[k])
            for k in ("max", "min")]


# ---------------------------------------------------------------------------- spread

def swap_catches(entries: list[Entry]) -> dict[str, tuple[int, int]]:
    """How many swaps the limits catch: {what: (caught, pairs)} over the rows of the CLK-to-Q and
    setup / hold tables ('Q rise/fall': the two Q directions of one clock edge exchanged; 'clock
    edge': the two clock edges of one Q direction; 'setup/hold edge': the two clock edges of one
    check).  A swap is caught when either written value is past the limit around the other's
    independent figure."""
    rows: dict = {}
    for e in entries:
        m = re.match(r"(\S+ \S+) (([↑↓])CLK Q([↑↓])|(setup|hold) ([↑↓])CLK) ", e.item)
        if m and isinstance(e.reported, (int, float)) and isinstance(e.reference, (int, float)):
            rows.setdefault(m.group(1), {})[m.group(2)] = e
    out = {"Q rise/fall": [0, 0], "clock edge": [0, 0], "setup/hold edge": [0, 0]}

    def swap(a, b, what):
        if a is None or b is None:
            return
        out[what][1] += 1
        if not TOL[a.kind].ok(b.reported, a.reference) or not TOL[b.kind].ok(a.reported, b.reference):
            out[what][0] += 1

    for r in rows.values():
        for e in "↑↓":
            swap(r.get(f"{e}CLK Q↑"), r.get(f"{e}CLK Q↓"), "Q rise/fall")
        for q in "↑↓":
            swap(r.get(f"↑CLK Q{q}"), r.get(f"↓CLK Q{q}"), "clock edge")
        for k in ("setup", "hold"):
            swap(r.get(f"{k} ↑CLK"), r.get(f"{k} ↓CLK"), "setup/hold edge")
    return {k: tuple(v) for k, v in out.items()}

def spread(entries: list[Entry]) -> dict[str, dict]:
    """Per kind: number of entries compared and the largest |ratio - 1| and |difference| (with its item)."""
    out = {}
    for e in entries:
        if not isinstance(e.reported, (int, float)) or not isinstance(e.reference, (int, float)) \
                or isinstance(e.reported, bool) or e.kind not in TOL:
            continue
        s = out.setdefault(e.kind, {"n": 0, "rel": 0.0, "rel_item": "", "abs": 0.0, "abs_item": ""})
        s["n"] += 1
        if e.reference:
            r = abs(e.reported / e.reference - 1)
            if r > s["rel"]:
                s["rel"], s["rel_item"] = r, f"{e.item} ({_fmt(e.reported)} vs {_fmt(e.reference)})"
        d = abs(e.reported - e.reference)
        if d > s["abs"]:
            s["abs"], s["abs_item"] = d, f"{e.item} ({_fmt(e.reported)} vs {_fmt(e.reference)})"
    return out
