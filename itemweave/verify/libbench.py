"""An independent bench for the committed Liberty (Specification S8.11, S7.3).

The characterizer (itemweave/charlib/) writes lib/sky130_iw_sc_hd__<corner>.lib.  This module
measures the same quantities again with its own code: its own Liberty reader (a small
brace/attribute parser below), its own SPICE decks, stimulus and ngspice ``meas`` statements.  It
imports nothing of itemweave.charlib.  Shared with the rest of the project: the layout generator
(itemweave.build), Magic's R+C extraction (verify.lvs.extract_pex), the function header
(views.function), the kit's model files (itemweave.models.model_include: the section's own
parameter lines and device models, copied at run time; tests/test_models.py checks them against
the full .lib) and the sleep-hold schedule (itemweave.models.holds_for).

Definitions (reports/characterization.md, "Method"; the thresholds are read from the Liberty):
  * delays 50 %-50 %, transitions 20 %-80 % (slew_derate_from_library 1); an input of slew s is a
    linear ramp of 0-100 % time s / 0.6.
  * output internal_power (pJ) = energy drawn from the supplies over the event's window minus
    C_load * Vdd^2 / 2.  Every instance has its own VPWR and VPB sources and both energies are kept
    ('power' = VPWR + VPB, 'power_vpwr'); the Liberty is VPWR + VPB (the pfets' drain junctions and
    the output's coupling to the n-well charge through VPB): on the 112 single-vector combinational
    power entries it agrees within the tolerance everywhere, VPWR alone nowhere (up to 43 widths).
    An arc with several sensitizing vectors: the largest power over them (the Liberty writes every
    arc at its worst vector, entry by entry).  A dual-edge flop's clock -> Q power: the larger of its
    two edges (Liberty has no power group per clock edge).
  * input pin capacitance = charge from the input source during its ramp / Vdd (rise, fall), at the
    third slew, averaged over four loads (combinational: any vector's value) or over the other
    input's levels (sequential pins); input-pin energy of a sequential cell: an input edge that
    leaves Q alone, averaged over the other input's levels.
  * setup / hold: a flop passes when Q reaches the captured value by 1.1 x the reference
    clock->Q delay (D settled long before) and keeps it; the latch when it keeps the captured
    value after it closes.  Each Liberty value v is checked by two pass/fail runs: pass at v + m,
    fail at v - m (CHECK_MARGIN, MPW_MARGIN).  min_pulse_width likewise, a pulse of width w
    (50 %-50 %); at its floor slew / 0.6 (a pulse that just reaches the rail) only v + m.
  * leakage_power per when-state: power delivered by all sources (VPWR, VPB and the inputs held
    high), the larger of the kit's two model files; combinational cells a DC point, sequential ones
    the largest over the sleep holds at which Q is still held, on the Method's schedule.
  Two quantities depend on timing the Liberty does not state, so the bench takes the characterizer's:
  the input-pin energies of the dual-edge flops depend on the time between input edges (PIN_GAP) and
  a sleep reading 100 ns after the last edge on the write schedule and the time points (LEAK_*).

Entries checked per cell and corner: one small and one mid point of every table (PT_*), every
arc, every sensitizing side-input vector (timing compared with the worst, which is named), every
clock edge, every check, edge and D direction, both pulse levels, every leakage state.

    m = measure(cells, ["tt_025C_1v80", "ss_100C_1v60"], Path("build/libbench"), jobs=2)
    rows = compare(Path("lib/sky130_iw_sc_hd__tt_025C_1v80.lib").read_text(), "tt_025C_1v80", m)
    print(report(rows))
"""
from __future__ import annotations

import itertools
import json
import math
import re
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .lvs import extract_pex, subckt_ports
from .ngspice import ngspice_batch, spice_values
from .tools import ToolError

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = "sky130_iw_sc_hd"

# corner -> (model section, VDD V, temperature C): the Liberty corners this bench simulates
CORNERS = {"tt_025C_1v80": ("tt", 1.80, 25.0), "ss_100C_1v60": ("ss", 1.60, 100.0)}

# --- table points: one small and one mid-table entry of every table (row, column)
PT_DELAY = ((1, 1), (3, 3))      # 7 x 7 delay / transition / output power tables
PT_CONS = ((0, 0), (1, 1))       # 3 x 3 setup / hold tables
PT_MPW = (0, 1)                  # 3-entry min_pulse_width tables
PT_PINPOW = (1, 3)               # 7-entry input-pin power tables
CAP_SLEW = 2                     # pin capacitance at the third slew of the delay index (the Method's "slew index 3")
CAP_LOADS = (0, 1, 2, 3)         # ... averaged over these loads (the Miller share moves with the load)
PIN_LOAD = 0                     # sequential input pins: output load index while they toggle
PIN_GAP, PIN_GAP_RAMPS = 1.0, 2.5  # ns and ramps between input-pin edges (the characterizer's pin benches: its
                                 # window 1 ns + 1.5 ramps after a ramp).  The dual-edge flops' energy per edge
                                 # depends on it (dynamic nodes droop): tdetff_1 ss CLK rise_power -0.44 fJ with
                                 # 1.1 ns between edges, +0.84 fJ with 3.5 ns
CHECK_LOAD = 2                   # setup / hold / pulse width: output load index
SLEW_TO_RAMP = 1 / 0.6           # 0-100 % ramp time per 20-80 % slew (the kit's normalized_driver_waveform)
T_D = 0.05                       # ns, D slew while clock->Q is measured (the Method)
DEGRADE = 1.1                    # a captured Q may come 10 % after the reference (violation_delay_degrade_pct 10)
HELD_TOL = 0.1                   # Q within this fraction of VDD of its level: held / captured
SETTLED = 0.02                   # an output within this fraction of VDD of its rail at a window's end has settled

# --- time line of the transient decks (ns); events of one deck fall at T0 + k * H
T0 = 1.0                         # the first event (after the DC start)
H = {"tt": 2.5, "ss": 3.5}       # between events: the slowest output here (ss, mid table) settles in < 1.5 ns
EARLY = 0.02                     # ns: a hold's D change follows the previous clock edge's end by this much

# --- ngspice: chgtol 1e-16 (the default 1e-14 C is more than a cell's node charge: steps too coarse
# for 20-80 % times), reltol 1e-4, largest step TMAX.  rshunt 1e15 ohm (2 fA per node at 1.8 V) gives
# the dual-edge flops' floating nodes a DC start.  gmin 1e-16 S like the Liberty's (the default
# 1e-12 S puts picoamperes across every junction).
TRAN_OPTIONS = ".options chgtol=1e-16 trtol=3 reltol=1e-4 gmin=1e-16 rshunt=1e15"
TMAX = 0.2                       # ns, largest transient step (0.02 and 0.5 gave the same tables within 0.3 %)
OP_OPTIONS = ".options gmin=1e-16 abstol=1e-16 reltol=1e-3"
LEAK_OPTIONS = ".options method=gear chgtol=1e-16 trtol=3 reltol=1e-4 gmin=1e-18 abstol=1e-16"
DECK_SIZE = 6                    # instances per deck: ngspice's time per instance and step grows with the deck
                                 # (detsff_1: 0.3 ms with 2 instances, 0.9 ms with 16, on a loaded host) ...
CHECK_DECK_SIZE = 3              # ... and every run of a check has its own D edge (detsff_1 tt checks: 11.2 s of
                                 # CPU with 2 per deck, 11.8 s with 3, 14.0 s with 6, 13.0 s with 1)
LEAK_DECK_SIZE = 8               # the hold transient: every state writes at the same times, one deck per file


class LibertyError(ValueError):
    """A Liberty text the reader cannot take: one line 'FILE:LINE: problem'."""


class BenchError(RuntimeError):
    """A measurement that did not come out (no crossing, an output that does not settle...)."""


# ============================================================================
# Liberty reader

@dataclass
class Group:
    """A Liberty group: ``type (args) { attrs; groups }`` with the text spans the damage edits need."""
    type: str
    args: list[str]
    line: int
    span: tuple[int, int] = (0, 0)              # whole group, text offsets
    type_span: tuple[int, int] = (0, 0)         # the type word
    attrs: dict = field(default_factory=dict)   # simple attribute -> value (str)
    attr_spans: dict = field(default_factory=dict)   # simple attribute -> value span
    complex: dict = field(default_factory=dict)  # complex attribute -> list of args
    complex_spans: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    src: str = ""                                 # the text's name (file), for messages

    def all(self, type_: str) -> list["Group"]:
        return [g for g in self.groups if g.type == type_]

    def one(self, type_: str) -> "Group | None":
        gs = self.all(type_)
        return gs[0] if gs else None

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""


_TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def _tokens(text: str, src: str):
    """(token, start, end, line) without blanks, comments and line continuations."""
    pos, line = 0, 1
    for m in _TOKEN.finditer(text):
        if m.start() != pos:
            raise LibertyError(f"{src}:{line}: unexpected character {text[pos]!r}")
        tok = m.group(0)
        if not (tok.isspace() or tok.startswith("/*") or tok == "\\\n"):
            yield tok, m.start(), m.end(), line
        line += tok.count("\n")
        pos = m.end()
    if pos != len(text):
        raise LibertyError(f"{src}:{line}: unexpected character {text[pos]!r}")


def _unquote(tok: str) -> str:
    return tok[1:-1] if tok.startswith('"') else tok


def parse_liberty(text: str, src: str = "<liberty>") -> Group:
    """The library group of a Liberty text (comments, quoted strings and backslash continuations)."""
    toks = list(_tokens(text, src))
    pos = 0

    def peek(k=0):
        return toks[pos + k] if pos + k < len(toks) else ("", len(text), len(text), toks[-1][3] if toks else 1)

    def expect(t):
        nonlocal pos
        tok = peek()
        if tok[0] != t:
            raise LibertyError(f"{src}:{tok[3]}: expected '{t}', got '{tok[0] or 'end of text'}'")
        pos += 1
        return tok

    def args():
        nonlocal pos
        out, spans = [], []
        expect("(")
        while peek()[0] != ")":
            tok = peek()
            if tok[0] in ("", "{", "}", ";"):
                raise LibertyError(f"{src}:{tok[3]}: unclosed '(' (got '{tok[0] or 'end of text'}')")
            if tok[0] != ",":
                out.append(_unquote(tok[0]))
                spans.append((tok[1], tok[2]))
            pos += 1
        expect(")")
        return out, spans

    def body(g: Group):
        nonlocal pos
        while True:
            tok = peek()
            if tok[0] == "}":
                pos += 1
                g.span = (g.span[0], tok[2])
                return
            if tok[0] in ("", "{", "(", ")", ";", ":", ","):
                raise LibertyError(f"{src}:{tok[3]}: expected an attribute or group name in "
                                   f"{g.type} ({', '.join(g.args)}), got '{tok[0] or 'end of text'}'")
            name = tok[0]
            pos += 1
            nxt = peek()
            if nxt[0] == ":":
                pos += 1
                val = peek()
                if val[0] in ("", ";", "{", "}"):
                    raise LibertyError(f"{src}:{val[3]}: attribute {name} has no value")
                pos += 1
                g.attrs[name] = _unquote(val[0])
                g.attr_spans[name] = (val[1], val[2])
                if peek()[0] == ";":
                    pos += 1
            elif nxt[0] == "(":
                a, spans = args()
                if peek()[0] == "{":
                    pos += 1
                    child = Group(name, a, tok[3], (tok[1], 0), (tok[1], tok[2]), src=src)
                    body(child)
                    g.groups.append(child)
                else:
                    g.complex[name] = a
                    g.complex_spans[name] = spans
                    if peek()[0] == ";":
                        pos += 1
            else:
                raise LibertyError(f"{src}:{nxt[3]}: after '{name}' expected ':' or '(', got "
                                   f"'{nxt[0] or 'end of text'}'")

    first = peek()
    if first[0] != "library":
        raise LibertyError(f"{src}:{first[3]}: expected 'library (NAME) {{', got '{first[0] or 'end of text'}'")
    pos += 1
    a, _ = args()
    lib = Group("library", a, first[3], (first[1], 0), (first[1], first[2]), src=src)
    expect("{")
    body(lib)
    if peek()[0]:
        raise LibertyError(f"{src}:{peek()[3]}: text after the library group")
    return lib


def numbers(args: list[str]) -> list[float]:
    return [float(x) for a in args for x in a.replace(",", " ").split()]


def table(g: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, rows) of a table group; a 1-D table has index_2 [] and one row."""
    i1 = numbers(g.complex.get("index_1", []))
    i2 = numbers(g.complex.get("index_2", []))
    rows = [numbers([r]) for r in g.complex.get("values", [])]
    if len(rows) == 1 and not i2:
        return i1, i2, rows
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise LibertyError(f"{g.src}:{g.line}: {g.type} table is not {len(i1)} x {len(i2)}")
    return i1, i2, rows


def at(g: Group, point) -> tuple[float, float | None, float]:
    """(index_1 value, index_2 value or None, table value) at point (i, j) or (i,)."""
    i1, i2, rows = table(g)
    if len(point) == 1 or not i2:
        i = point[0]
        return i1[i], None, rows[0][i] if len(rows) == 1 else rows[i][0]
    i, j = point
    return i1[i], i2[j], rows[i][j]


def thresholds(lib: Group) -> dict[str, float]:
    """The header's measurement thresholds (fractions of VDD) and slew derate."""
    keys = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
            "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
            "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")
    out = {}
    for k in keys:
        if k not in lib.attrs:
            raise LibertyError(f"{lib.src}:{lib.line}: library {lib.name} has no {k}")
        out[k] = float(lib.attrs[k]) / 100.0
    out["slew_derate"] = float(lib.attrs.get("slew_derate_from_library", 1.0))
    return out


def cells_of(lib: Group) -> dict[str, Group]:
    return {g.name: g for g in lib.all("cell")}


def pin(cell: Group, name: str) -> Group | None:
    return next((p for p in cell.all("pin") if p.name == name), None)


# ============================================================================
# the cells: layout, extraction, function

@dataclass
class Dut:
    """One cell ready to simulate: its R+C netlist (Magic's port order) and its function."""
    name: str
    sp: str
    pex: str
    ports: list[str]
    kind: str                      # comb | latch | dff | dff_dual
    inputs: list[str]
    outputs: list[str]
    clock: str = ""                # sequential: clock (or latch enable) pin
    data: str = ""
    q: str = ""                    # the output the checks watch
    q_inverted: bool = False
    seq_outputs: list = field(default_factory=list)   # [(output, inverted)]
    devices: list[str] = field(default_factory=list)


RC_DIGITS = 4                    # significant digits of the extracted R and C values (Magic writes some differently
                                 # in the sixth digit from run to run: 1.04121f / 1.0412f)


def _rounded(value: str) -> str:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", value)
    return f"{float(m.group(1)):.{RC_DIGITS}g}{m.group(2)}" if m else value


def canonical(src: Path, dst: Path) -> None:
    """The extraction with its R and C lines sorted, each element's two nodes in order and its value to
    RC_DIGITS digits: Magic writes the same elements in another order and some values differently from run
    to run, which moves ngspice's steps (and a pass / fail run near its boundary)."""
    lines = src.read_text().replace("\n+", " ").splitlines()
    head, rc, tail = [], [], []
    for ln in lines:
        w = ln.split()
        if w and w[0][0] in "RC" and len(w) == 4:
            a, b = sorted(w[1:3])
            rc.append((w[0][0], a, b, _rounded(w[3])))
        elif not rc:
            head.append(ln)
        else:
            tail.append(ln)
    body = [f"{t}{k} {a} {b} {v}" for k, (t, a, b, v) in enumerate(sorted(rc))]
    dst.write_text("\n".join(head + body + tail) + "\n")


def prepare(sp: Path, work: Path) -> Dut:
    """Build the cell's GDS, extract it with R and C (Magic), read its function header."""
    from ..build import build
    from ..views.function import read_function
    fn = read_function(sp)
    out = (Path(work) / "cells" / Path(sp).stem).resolve()
    r = build(Path(sp), out)
    raw = extract_pex(r.gds, r.cell.name, out / "pex", rc=True)
    pex = out / f"{r.cell.name}.rc.spice"
    canonical(raw, pex)
    devs = sorted(set(re.findall(r"\b(sky130_fd_pr__\w+)", pex.read_text())))
    d = Dut(fn.name, str(sp), str(pex), subckt_ports(pex, fn.name), fn.seq.kind if fn.seq else "comb",
            list(fn.inputs), list(fn.outputs), devices=devs)
    if fn.seq:
        ro = fn.seq.roles
        d.clock = ro["enable"] if fn.seq.kind == "latch" else ro["clk"]
        d.data = ro["D"]
        d.seq_outputs = [(ro[r], r == "QN") for r in ("Q", "QN") if r in ro]
        d.q, d.q_inverted = d.seq_outputs[0]
    missing = [p for p in d.inputs + d.outputs if p not in d.ports]
    if missing:
        raise BenchError(f"{pex}: the extraction has no port {' '.join(missing)}")
    return d


def function_of(d: Dut):
    from ..views.function import read_function
    return read_function(d.sp)


def arc_vectors(d: Dut, pin: str, out: str) -> list[tuple[dict, str]]:
    """Every sensitizing side-input vector of pin -> out: [(levels of the other inputs, sense)]."""
    if d.kind == "latch":
        return [({d.clock: 1}, "positive")] if pin == d.data else []
    if d.kind != "comb":
        return []
    from ..views.function import evaluate
    expr = function_of(d).function_of(out).expr
    others = [i for i in d.inputs if i != pin]
    vecs = []
    for vals in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, vals))
        lo, hi = evaluate(expr, {**env, pin: 0}), evaluate(expr, {**env, pin: 1})
        if lo != hi:
            vecs.append((env, "positive" if hi > lo else "negative"))
    return vecs


def vector_text(env: dict) -> str:
    return " ".join(f"{k}={v}" for k, v in env.items()) or "-"


# ============================================================================
# decks

def ramp(slew: float) -> float:
    """0-100 % time (ns) of an input of 20-80 % slew `slew` ns."""
    return slew * SLEW_TO_RAMP


def pwl(v0: float, edges: list[tuple[float, float, float]]) -> str:
    """PWL text from level v0 (V) through edges (50 % time ns, 0-100 % ramp ns, new level V)."""
    pts, v = [(0.0, v0)], v0
    for t50, r, lv in sorted(edges):
        a = t50 - r / 2
        if a < pts[-1][0] - 1e-9:
            raise BenchError(f"stimulus edges overlap at {t50:.4f} ns")
        pts += ([] if a <= pts[-1][0] + 1e-9 else [(a, v)]) + [(a + r, lv)]
        v = lv
    return "PWL(" + " ".join(f"{t:.6f}n {x:.6g}" for t, x in pts) + ")"


class Deck:
    """One ngspice deck: instances of one cell, each with its own sources (VPWR, VPB, inputs)."""

    def __init__(self, d: Dut, corner: str, workdir: Path, models: str = "combined"):
        self.d, self.corner = d, corner
        self.section, self.vdd, self.temp = CORNERS[corner]
        self.work = Path(workdir).resolve()
        self.models = models
        self.lines: list[str] = []
        self.meas: list[str] = []
        self.lets: list[str] = []
        self.n = 0
        self.tstop = 0.0                 # ns: the transient's end (the latest its instances need)

    def instance(self, drive: dict[str, object], load_pf: float) -> int:
        """drive: input pin -> 0 / 1 (DC) or a PWL text.  Returns the instance number k."""
        k, d = self.n, self.d
        self.n += 1
        nets = {"VPWR": f"pw{k}", "VPB": f"pb{k}", "VGND": "0", "VNB": "0"}
        self.lines += [f"Vpwr{k} pw{k} 0 {self.vdd}", f"Vpb{k} pb{k} 0 {self.vdd}"]
        for p in d.inputs:
            w = drive[p]
            nets[p] = f"i{p.lower()}{k}"
            val = w if isinstance(w, str) else f"{self.vdd * w:g}"
            self.lines.append(f"V{p.lower()}{k} i{p.lower()}{k} 0 {val}")
        for o in d.outputs:
            nets[o] = f"o{o.lower()}{k}"
            self.lines.append(f"Cl{o.lower()}{k} o{o.lower()}{k} 0 {load_pf * 1e3:.6g}f")
        self.lines.append(f"X{k} {' '.join(nets[p] for p in d.ports)} {d.name}")
        return k

    def out(self, o: str, k: int) -> str:
        return f"v(o{o.lower()}{k})"

    def src(self, p: str, k: int) -> str:
        return f"v{p.lower()}{k}"

    def m(self, name: str, text: str) -> str:
        self.meas.append(f"meas tran {name} {text}")
        return name

    def model_line(self) -> str:
        from ..models import model_include
        return model_include(self.models, self.section, set(self.d.devices), self.work.parent / "models")

    def text(self, analysis: str, options: str) -> str:
        head = [f"* libbench: {self.d.name}, {self.corner}, {self.models} models, {self.n} instances",
                self.model_line(), f".include {self.d.pex}", f".temp {self.temp:g}", options]
        ctl = [".control", analysis] + self.meas + self.lets + ["echo LIBBENCH_DONE", ".endc", ".end"]
        return "\n".join(head + self.lines + ctl) + "\n"

    def run(self, analysis: str, options: str = TRAN_OPTIONS) -> dict[str, float]:
        """Run the deck in its own folder (one ngspice thread); every meas / print result by name."""
        try:
            out = ngspice_batch(self.text(analysis, options), self.work, "deck.sp", timeout=None)   # no limit by seconds
        except ToolError as exc:
            raise BenchError(f"{self.d.name} {self.corner}: ngspice failed in {self.work}: {exc}") from None
        if "LIBBENCH_DONE" not in out:
            raise BenchError(f"{self.d.name} {self.corner}: ngspice did not finish {self.work}/deck.sp")
        return spice_values(out)


def tran(tstop: float) -> str:
    return f"tran {TMAX}n {tstop:.6f}n 0 {TMAX}n"


# ============================================================================
# measurements: edges of an output

class Edges:
    """The delay / transition / energy meas lines of output events, and their reading."""

    def __init__(self, th: dict):
        self.th = th
        self.items: list[tuple[Deck, str, dict]] = []

    def add(self, deck: Deck, key: str, k: int, out: str, direction: str, t_in: float, t_from: float,
            t_to: float, load_pf: float):
        """Output `out` of instance k makes a `direction` edge caused by an input crossing its threshold
        at t_in (ns); its energy window is [t_from, t_to] (ns)."""
        vdd, th = deck.vdd, self.th
        o, n = deck.out(out, k), f"{key}_".lower()
        mid = th[f"output_threshold_pct_{direction}"] * vdd
        lo, hi = th[f"slew_lower_threshold_pct_{direction}"] * vdd, th[f"slew_upper_threshold_pct_{direction}"] * vdd
        a, b = (lo, hi) if direction == "rise" else (hi, lo)
        td = f"td={t_from:.6f}n"
        deck.m(n + "d", f"when {o}={mid:.6g} {direction}=1 {td}")
        deck.m(n + "a", f"when {o}={a:.6g} {direction}=1 {td}")
        deck.m(n + "b", f"when {o}={b:.6g} {direction}=1 {td}")
        deck.m(n + "p", f"integ i(vpwr{k}) from={t_from:.6f}n to={t_to:.6f}n")
        deck.m(n + "w", f"integ i(vpb{k}) from={t_from:.6f}n to={t_to:.6f}n")
        deck.m(n + "f", f"find {o} at={t_to - 0.001:.6f}n")
        self.items.append((deck, n, {"t_in": t_in, "dir": direction, "load": load_pf, "key": key}))

    def read(self, r: dict) -> dict[str, dict]:
        """key -> {delay, transition (ns), power, power_vpwr (pJ: energy drawn minus C Vdd^2 / 2)}"""
        out = {}
        for deck, n, info in self.items:
            vdd, where = deck.vdd, f"{deck.d.name} {deck.corner}: {info['key']}"
            miss = [n + x for x in "dabpwf" if n + x not in r]
            if miss:
                raise BenchError(f"{where}: no {miss[0]} (see {deck.work}/ngspice.log)")
            want = vdd if info["dir"] == "rise" else 0.0
            if abs(r[n + "f"] - want) > SETTLED * vdd:
                raise BenchError(f"{where}: output at {r[n + 'f']:.3f} V at the end of its window "
                                 f"(wants {want:.2f} V; {deck.work})")
            half = 0.5 * info["load"] * vdd * vdd                       # pJ (pF * V^2)
            ep, ew = -vdd * r[n + "p"] * 1e12, -vdd * r[n + "w"] * 1e12   # pJ drawn from VPWR, VPB
            out[info["key"]] = {"delay": r[n + "d"] * 1e9 - info["t_in"],
                                "transition": (r[n + "b"] - r[n + "a"]) * 1e9,
                                "power": ep + ew - half, "power_vpwr": ep - half}
        return out


class Decks:
    """The decks of one part: instances go to a deck of their group (instances whose input corners
    coincide: ngspice cuts its step at every corner of every source), at most DECK_SIZE per deck."""

    def __init__(self, d: Dut, corner: str, work: Path, models: str = "combined", size: int = DECK_SIZE):
        self.d, self.corner, self.work, self.models, self.size = d, corner, Path(work), models, size
        self.decks: list[tuple[str, Deck]] = []
        self.vdd = CORNERS[corner][1]
        self.section = CORNERS[corner][0]

    def get(self, group: str) -> Deck:
        for g, dk in self.decks:
            if g == group and dk.n < self.size:
                return dk
        dk = Deck(self.d, self.corner, self.work / f"d{len(self.decks)}", self.models)
        self.decks.append((group, dk))
        return dk

    def run(self, analysis: str | None = None, options: str = TRAN_OPTIONS) -> dict[str, float]:
        """Every deck (analysis None: a transient to the deck's own tstop); the results by name."""
        out = {}
        for _, dk in self.decks:
            out.update(dk.run(analysis or tran(dk.tstop), options))
        return out

    @property
    def n(self) -> int:
        return sum(dk.n for _, dk in self.decks)


def cross_time(start: float, r: float, level: float, direction: str) -> float:
    """When a linear ramp (start ns, 0-100 % time r) crosses `level` (fraction of VDD)."""
    return start + (level if direction == "rise" else 1.0 - level) * r


def output_tables(ev: dict[str, dict], order: tuple[str, str]) -> dict[str, float]:
    """Liberty-named quantities of two output events (ev['a'], ev['b'] with directions `order`)."""
    out = {}
    for tag, dirn in zip("ab", order):
        e = ev[tag]
        out[f"cell_{dirn}"] = e["delay"]
        out[f"{dirn}_transition"] = e["transition"]
        out[f"{dirn}_power"] = e["power"]
        out[f"{dirn}_power_vpwr"] = e["power_vpwr"]
    return out


def part_arcs(d: Dut, corner: str, plan: dict, work: Path) -> dict:
    """Input -> output arcs (combinational cells; the latch's D -> Q while GATE = 1) at the table
    points, every sensitizing vector as its own instance: the input rises at E0 and falls at E1.
    Combinational input pins: capacitance at slew CAP_SLEW and loads CAP_LOADS, every vector."""
    ds = Decks(d, corner, work)
    vdd, th, h = ds.vdd, plan["th"], H[ds.section]
    E = [T0 + k * h for k in range(3)]
    ev = Edges(th)
    arcs, caps, cap_meas = [], {}, []
    for out in d.outputs:
        for p in d.inputs:
            for env, sense in arc_vectors(d, p, out):
                order = ("rise", "fall") if sense == "positive" else ("fall", "rise")
                for pt in PT_DELAY:
                    s, c = plan["slews"][pt[0]], plan["loads"][pt[1]]
                    r = ramp(s)
                    dk = ds.get(f"s{pt[0]}")
                    dk.tstop = E[2]
                    k = dk.instance({**env, p: pwl(0, [(E[0], r, vdd), (E[1], r, 0.0)])}, c)
                    key = f"a{len(arcs)}"
                    for tag, dirn, t in (("a", "rise", E[0]), ("b", "fall", E[1])):
                        ev.add(dk, key + tag, k, out, order["ab".index(tag)],
                               cross_time(t - r / 2, r, th[f"input_threshold_pct_{dirn}"], dirn), t - r / 2,
                               t + h - r / 2, c)
                    arcs.append({"pin": p, "out": out, "vector": vector_text(env), "sense": sense,
                                 "point": list(pt), "slew": s, "load": c, "key": key, "order": order})
    if d.kind == "comb":
        r = ramp(plan["slews"][CAP_SLEW])
        for p in d.inputs:
            for env, _ in arc_vectors(d, p, d.outputs[0]):
                for li in CAP_LOADS:
                    dk = ds.get(f"s{CAP_SLEW}")
                    dk.tstop = max(dk.tstop, E[1] + r)
                    k = dk.instance({**env, p: pwl(0, [(E[0], r, vdd), (E[1], r, 0.0)])}, plan["loads"][li])
                    q = f"q{len(cap_meas)}"
                    for tag, t in (("r", E[0]), ("f", E[1])):
                        dk.m(q + tag, f"integ i({dk.src(p, k)}) from={t - r / 2:.6f}n to={t + r / 2:.6f}n")
                    cap_meas.append((p, vector_text(env), q))
    res = ds.run()
    got = ev.read(res)
    for a in arcs:
        a.update(output_tables({"a": got[a["key"] + "a"], "b": got[a["key"] + "b"]}, a.pop("order")))
        del a["key"]
    for p, vec, q in cap_meas:
        if q + "r" not in res or q + "f" not in res:
            raise BenchError(f"{d.name} {corner}: no input charge of {p} ({work})")
        c = caps.setdefault(p, {}).setdefault(vec, {"rise": [], "fall": []})
        c["rise"].append(abs(res[q + "r"]) / vdd * 1e12)      # pF
        c["fall"].append(abs(res[q + "f"]) / vdd * 1e12)
    return {"arcs": arcs, "caps": caps, "cap_slew": plan["slews"][CAP_SLEW],
            "cap_loads": [plan["loads"][i] for i in CAP_LOADS], "instances": ds.n}


def active_edges(kind: str) -> list[str]:
    """Clock edges after which Q shows D: both for a dual-edge flop, the opening edge of the latch."""
    return ["rise", "fall"] if kind == "dff_dual" else ["rise"]


def check_edges(kind: str) -> list[str]:
    """Clock edges with setup / hold checks: the latch's closing edge."""
    return ["fall"] if kind == "latch" else active_edges(kind)


def pulse_levels(kind: str) -> list[str]:
    return ["high"] if kind == "latch" else ["high", "low"]


def clock_wave(vdd: float, first: str, times: list[float], r: float) -> str:
    """A clock whose first edge (at times[0]) is `first` ('rise' | 'fall'), toggling at every time."""
    lv = 0.0 if first == "rise" else vdd
    edges = []
    for t in times:
        lv = vdd - lv
        edges.append((t, r, lv))
    return pwl(vdd - edges[0][2], edges)


def part_seq(d: Dut, corner: str, plan: dict, work: Path) -> dict:
    """Clock -> Q of every active edge at the table points, and the clock and data pins'
    capacitance and internal energy (an input edge that leaves Q alone).

    Clock -> Q: the clock toggles at E0..E4 (its first edge the measured kind), D rises between
    E1 and E2 and falls between E3 and E4: Q rises at E2 and falls at E4 (windows to the next edge).
    Input pins on their own time line, edges PIN_GAP + PIN_GAP_RAMPS ramps apart, the second cycle
    measured: the clock pin with D held 0 and 1; the data pin with the clock held 0 and 1 (the latch:
    GATE = 0), after the clock went to the other level and back with D = 0 (every storage node at a rail)."""
    ds = Decks(d, corner, work)
    vdd, th, h = ds.vdd, plan["th"], H[ds.section]
    E = [T0 + k * h for k in range(6)]
    ev = Edges(th)
    ckq, pins = [], []
    rd = ramp(T_D)
    for e in active_edges(d.kind):
        for pt in PT_DELAY:
            s, c = plan["slews"][pt[0]], plan["loads"][pt[1]]
            r = ramp(s)
            dk = ds.get(f"c{pt[0]}")
            dk.tstop = E[5]
            dw = pwl(0, [((E[1] + E[2]) / 2, rd, vdd), ((E[3] + E[4]) / 2, rd, 0.0)])
            k = dk.instance({d.clock: clock_wave(vdd, e, E[:5], r), d.data: dw}, c)
            key = f"c{len(ckq)}"
            for o, inv in d.seq_outputs:
                order = ("fall", "rise") if inv else ("rise", "fall")
                for tag, t in (("a", E[2]), ("b", E[4])):
                    ev.add(dk, f"{key}{o}{tag}", k, o, order["ab".index(tag)],
                           cross_time(t - r / 2, r, th[f"input_threshold_pct_{e}"], e), t - r / 2, t + h - r / 2, c)
            ckq.append({"edge": e, "point": list(pt), "slew": s, "load": c, "key": key})
    conds = {d.clock: [0, 1], d.data: [0] if d.kind == "latch" else [0, 1]}
    for p in (d.clock, d.data):
        other = d.data if p == d.clock else d.clock
        for lv in conds[p]:
            for i in sorted({CAP_SLEW, *PT_PINPOW}):
                r = ramp(plan["pin_slews"][i])
                g = PIN_GAP + PIN_GAP_RAMPS * r
                F = [T0 + k * g for k in range(7)]
                dk = ds.get(f"p{i}")
                if p == d.clock:        # clock edges at F0..F3, the second cycle measured
                    drive, (tr, tf), end = {p: clock_wave(vdd, "rise", F[:4], r), other: lv}, F[2:4], F[4]
                else:                   # clock to !lv and back (F0, F1), D toggles at F2..F5, the second cycle measured
                    drive = {other: clock_wave(vdd, "fall" if lv else "rise", F[:2], r),
                             p: pwl(0, [(F[2], r, vdd), (F[3], r, 0.0), (F[4], r, vdd), (F[5], r, 0.0)])}
                    (tr, tf), end = F[4:6], F[6]
                dk.tstop = max(dk.tstop, end)
                k = dk.instance(drive, plan["loads"][PIN_LOAD])
                n = f"p{len(pins)}"
                for tag, t, b in (("r", tr, tf - r / 2), ("f", tf, end - r / 2)):
                    a = t - r / 2
                    dk.m(f"{n}{tag}p", f"integ i(vpwr{k}) from={a:.6f}n to={b:.6f}n")
                    dk.m(f"{n}{tag}w", f"integ i(vpb{k}) from={a:.6f}n to={b:.6f}n")
                    dk.m(f"{n}{tag}q", f"integ i({dk.src(p, k)}) from={a:.6f}n to={a + r:.6f}n")
                for o, _ in d.seq_outputs:
                    for f, x in (("max", "x"), ("min", "n")):
                        dk.m(f"{n}{o.lower()}{x}", f"{f} {dk.out(o, k)} from={tr - r / 2:.6f}n to={end:.6f}n")
                pins.append({"pin": p, "cond": f"{other}={lv}", "slew_index": i, "slew": plan["pin_slews"][i],
                             "n": n})
    res = ds.run()
    got = ev.read(res)
    for x in ckq:
        key = x.pop("key")
        for o, inv in d.seq_outputs:
            order = ("fall", "rise") if inv else ("rise", "fall")
            x[o] = output_tables({"a": got[f"{key}{o}a"], "b": got[f"{key}{o}b"]}, order)
    for x in pins:
        n = x.pop("n")
        for o, _ in d.seq_outputs:
            swing = res.get(f"{n}{o.lower()}x", vdd) - res.get(f"{n}{o.lower()}n", 0.0)
            if swing > HELD_TOL * vdd:
                raise BenchError(f"{d.name} {corner}: {o} moves by {swing:.2f} V while {x['pin']} toggles "
                                 f"({x['cond']}; {work})")
        for tag, dirn in (("r", "rise"), ("f", "fall")):
            if any(f"{n}{tag}{y}" not in res for y in "pwq"):
                raise BenchError(f"{d.name} {corner}: {x['pin']} ({x['cond']}): a meas failed ({work})")
            x[f"{dirn}_power"] = -vdd * (res[f"{n}{tag}p"] + res[f"{n}{tag}w"]) * 1e12
            x[f"{dirn}_power_vpwr"] = -vdd * res[f"{n}{tag}p"] * 1e12
            x[f"{dirn}_capacitance"] = abs(res[f"{n}{tag}q"]) / vdd * 1e12
    return {"ckq": ckq, "pins": pins, "instances": ds.n}


def part_checks(d: Dut, corner: str, plan: dict, work: Path) -> dict:
    """Pass / fail runs of the setup, hold and min_pulse_width entries at the offsets in `plan`
    ('cons': [{type, dir, point, offsets}], 'mpw': [{level, point, widths}]), every run its own
    instance.  The checked clock edge is at E2 (edges at E0, E1, E2; the latch: close, open, close).

    setup (D direction `dir`): D goes !want -> want with 50 % at E2 - x; the Q it captures at E2.
    hold: D is !old, goes to old right after the E1 edge, and back to !old with 50 % at E2 + x;
    Q must capture old (a rise_constraint names D's late rising edge: old = 0).
    A flop passes when Q crosses 50 % towards the value by DEGRADE x the reference delay (an instance
    with D settled right after E1) and is within HELD_TOL of it before the next edge would come
    (E3 - ramp/2); the latch when it holds the value then.
    min_pulse_width (level L, width w): the clock idles at !L; with D = !v a full pulse at E0-E1
    sets Q = !v, D goes to v between E1 and E2, a pulse of width w (50 %-50 %) starts at E2; pass
    when Q ends at v (read at E3), for v = 0 and v = 1."""
    ds = Decks(d, corner, work, size=CHECK_DECK_SIZE)
    vdd, th, h = ds.vdd, plan["th"], H[ds.section]
    E = [T0 + k * h for k in range(4)]
    qth = {dirn: th[f"output_threshold_pct_{dirn}"] * vdd for dirn in ("rise", "fall")}
    load = plan["loads"][CHECK_LOAD]
    seq: list[tuple[str, dict]] = []        # (its reference run's meas prefix or "", record)
    refs: dict[tuple, str] = {}

    def capture(dk, k, n, want_q, rc, delay=True):
        dirn = "rise" if want_q else "fall"
        if delay:
            dk.m(n + "t", f"when {dk.out(d.q, k)}={qth[dirn]:.6g} {dirn}=1 td={E[2] - rc / 2:.6f}n")
        dk.m(n + "e", f"find {dk.out(d.q, k)} at={E[3] - rc / 2 - 0.01:.6f}n")

    for c in plan.get("cons", []):
        e = "rise" if c["type"].endswith("rising") else "fall"
        sc, sd = plan["cons_clk"][c["point"][0]], plan["cons_d"][c["point"][1]]
        rc, rd, rf = ramp(sc), ramp(sd), ramp(plan["cons_d"][0])
        t_clk = cross_time(E[2] - rc / 2, rc, th[f"input_threshold_pct_{e}"], e)
        after = E[1] + rc / 2 + EARLY          # the E1 edge is over
        setup = c["type"].startswith("setup")
        want = (1 if c["dir"] == "rise" else 0) if setup else (0 if c["dir"] == "rise" else 1)
        want_q = want ^ int(d.q_inverted)
        clk = clock_wave(vdd, e, E[:3], rc)
        grp = f"k{c['point'][0]}{e}"
        if d.kind != "latch" and (e, want_q, tuple(c["point"])) not in refs:
            dk = ds.get(grp)
            k = dk.instance({d.clock: clk, d.data: pwl(vdd * (1 - want), [(after + rd / 2, rd, vdd * want)])}, load)
            n = f"r{len(refs)}"
            capture(dk, k, n, want_q, rc)
            refs[(e, want_q, tuple(c["point"]))] = n
        rec = {**c, "clk_slew": sc, "d_slew": sd, "tests": []}
        for x in c["offsets"]:
            if setup:
                t50 = t_clk - x
                ok = t50 - rd / 2 > after
                dw = pwl(vdd * (1 - want), [(t50, rd, vdd * want)]) if ok else None
            else:
                t_old = after + rf / 2
                t50 = t_clk + x
                ok = t50 - rd / 2 > t_old + rf / 2 and t50 + rd / 2 < E[3] - rc / 2
                dw = pwl(vdd * (1 - want), [(t_old, rf, vdd * want), (t50, rd, vdd * (1 - want))]) if ok else None
            if not ok:
                rec["tests"].append({"at": x, "pass": None, "note": "D edge outside the clock period"})
                continue
            dk = ds.get(grp)
            k = dk.instance({d.clock: clk, d.data: dw}, load)
            n = f"t{len(seq)}_{len(rec['tests'])}"
            capture(dk, k, n, want_q, rc, d.kind != "latch")
            rec["tests"].append({"at": x, "n": n})
        seq.append((refs.get((e, want_q, tuple(c["point"])), ""), rec))
    mpws = []
    for c in plan.get("mpw", []):
        L = 1 if c["level"] == "high" else 0
        sc = plan["mpw_slews"][c["point"][0]]
        rc, rd = ramp(sc), ramp(T_D)
        rec = {**c, "slew": sc, "ramp": rc, "tests": []}
        for w in c["widths"]:
            ns = []
            for v in (0, 1):
                dk = ds.get(f"m{c['point'][0]}")
                idle, top = vdd * (1 - L), vdd * L
                pts = [(E[0], rc, top), (E[1], rc, idle)]
                if w >= rc:
                    clk = pwl(idle, pts + [(E[2], rc, top), (E[2] + w, rc, idle)])
                else:                              # a pulse too short to reach the rail: a triangle
                    peak = idle + (top - idle) * (w / 2 + rc / 2) / rc
                    clk = pwl(idle, pts + [(E[2] + (w / 2 - rc / 2) / 2, w / 2 + rc / 2, peak),
                                           (E[2] + w / 2 + (w / 2 + rc / 2) / 2, w / 2 + rc / 2, idle)])
                dw = pwl(vdd * (1 - v), [((E[1] + E[2]) / 2, rd, vdd * v)])
                k = dk.instance({d.clock: clk, d.data: dw}, load)
                n = f"w{len(mpws)}_{len(rec['tests'])}_{v}"
                dk.m(n + "e", f"find {dk.out(d.q, k)} at={E[3] - 0.01:.6f}n")
                ns.append((v, n))
            rec["tests"].append({"at": w, "n": ns})
        mpws.append(rec)
    res = ds.run(tran(E[3]))

    def delay_of(n):
        return res[n + "t"] * 1e9 if n + "t" in res else None

    out_cons = []
    for ref, rec in seq:
        want_q = (("rise" if rec["type"].startswith("setup") else "fall") == rec["dir"]) ^ d.q_inverted
        e = "rise" if rec["type"].endswith("rising") else "fall"
        t_clk = cross_time(E[2] - ramp(rec["clk_slew"]) / 2, ramp(rec["clk_slew"]), th[f"input_threshold_pct_{e}"], e)
        dref = None
        if ref:
            tq = delay_of(ref)
            if tq is None or abs(res.get(ref + "e", -9) - vdd * want_q) > HELD_TOL * vdd:
                raise BenchError(f"{d.name} {corner}: no capture with D settled ({rec['type']} {rec['dir']}; {work})")
            dref = tq - t_clk
            rec["ref_delay"] = dref
        for t in rec["tests"]:
            n = t.pop("n", None)
            if n is None:
                continue
            held = abs(res.get(n + "e", -9) - vdd * want_q) <= HELD_TOL * vdd
            tq = delay_of(n)
            t["delay"] = None if tq is None else tq - t_clk
            t["pass"] = bool(held and (dref is None or (tq is not None and tq - t_clk <= DEGRADE * dref)))
        out_cons.append(rec)
    for rec in mpws:
        for t in rec["tests"]:
            got = {v: abs(res.get(n + "e", -9) - vdd * (v ^ int(d.q_inverted))) <= HELD_TOL * vdd
                   for v, n in t.pop("n")}
            t["pass"] = all(got.values())
            t["by_value"] = {str(v): ok for v, ok in got.items()}
    return {"cons": out_cons, "mpw": mpws, "instances": ds.n}


# ============================================================================
# leakage

MODEL_FILES = ("combined", "ngspice")    # the kit's two model files; the Liberty takes the larger figure
# the hold schedule of the Method (a reading 100 ns after the last input change still carries the decay of
# the write: sdetsff_1 tt 0.23 nW at 100 ns, 0.012 nW at 1 ms; with D final at 5 ns instead of 8 ns the
# 100 ns readings came out 2-5 % lower)
LEAK_RAMP = 1.0                  # ns: supplies and inputs rise from 0 (the hold transient starts from uic)
LEAK_SEG = 2.0                   # ns: clock segments of the write, the first from LEAK_RAMP
LEAK_LAST = 8.0                  # ns: D moves to its final value; the holds count from the end of this edge
LEAK_EDGE = 0.05                 # ns: input edges of the write
LEAK_STEPS = 100                 # largest step = longest hold / this
SETTLE_TOL, SETTLE_FLOOR = 0.05, 1e-5   # settled: moved at most 5 % (or 1e-5 nW) between the last two held holds
# which hold reading is the figure of a stored state (leak_figures): "steady" (the Method of this library's
# Liberty: the last hold for a state held and settled in both files, else the largest over the held holds), or
# "largest" over the held holds (the earlier Method; kept to show the bench tells the two apart)
LEAK_RULE = "steady"
LEAK_GRID = (10e-9, 20)          # s, per decade: time points on a log grid from 10 ns after the last input
                                 # change (and one at every hold): the 100 ns readings sit in a decay


def leak_states(d: Dut) -> list[dict[str, int]]:
    """Every when-state: input levels (and for a sequential cell the stored Q, key 'Q')."""
    if d.kind == "comb":
        return [dict(zip(d.inputs, v)) for v in itertools.product((0, 1), repeat=len(d.inputs))]
    out = []
    for cl, dv, qv in itertools.product((0, 1), repeat=3):
        if not (d.kind == "latch" and cl == 1 and dv != qv):      # a transparent latch has Q = D
            out.append({d.clock: cl, d.data: dv, "Q": qv})
    return out


def state_text(st: dict[str, int]) -> str:
    return " ".join(f"{k}={v}" for k, v in st.items())


def write_clock(kind: str, cl: int) -> list[int]:
    """Clock levels before and after the writing edges, ending at cl with the state captured."""
    if kind == "dff_dual":
        return [1 - cl, cl]
    if kind == "dff":
        return [0, 1] if cl else [0, 1, 0]
    return [1, 0] if cl == 0 else [1]          # latch: transparent, then closed if cl = 0


def power_terms(dk: Deck, k: int, levels: dict[str, int], with_vpb: bool = True) -> str:
    """ngspice expression of the power (W) delivered by instance k's sources at Vdd."""
    srcs = [f"vpwr{k}"] + ([f"vpb{k}"] if with_vpb else []) + [dk.src(p, k) for p in dk.d.inputs if levels.get(p)]
    return f"-({' + '.join(f'i({s})' for s in srcs)})*{dk.vdd:g}"


def leak_comb(d: Dut, corner: str, models: str, work: Path) -> list[dict]:
    """DC operating point of every input state (a combinational cell stores nothing)."""
    ds = Decks(d, corner, work, models)
    states = leak_states(d)
    names = []
    for j, st in enumerate(states):
        dk = ds.get("op")
        k = dk.instance(st, 0.0)
        dk.lets += [f"let lk{j} = {power_terms(dk, k, st)}", f"let lv{j} = {power_terms(dk, k, st, False)}",
                    f"print lk{j} lv{j}"]
        names.append(j)
    res = ds.run("op", OP_OPTIONS)
    out = []
    for j, st in zip(names, states):
        if f"lk{j}" not in res:
            raise BenchError(f"{d.name} {corner} {models}: no operating point for {state_text(st)} ({work})")
        out.append({"state": st, "power": [res[f"lk{j}"] * 1e9], "power_novpb": [res[f"lv{j}"] * 1e9],
                    "q": None})
    return out


def leak_seq(d: Dut, corner: str, models: str, work: Path, holds: list[float]) -> list[dict]:
    """One transient (per deck) holding every state: supplies and inputs rise over LEAK_RAMP from
    uic, D = Q, the writing clock edges (write_clock), D to its final value at LEAK_LAST, then static
    inputs; the power (nW) and Q are read at every hold (s after the last input change)."""
    ds = Decks(d, corner, work, models, size=LEAK_DECK_SIZE)
    vdd = ds.vdd
    t_last = LEAK_LAST + LEAK_EDGE                      # ns
    states = leak_states(d)
    for j, st in enumerate(states):
        dk = ds.get("hold")
        levels = write_clock(d.kind, st[d.clock])
        ck = [(0.0, 0.0), (LEAK_RAMP, vdd * levels[0])]
        for m, lv in enumerate(levels[1:]):
            t = LEAK_RAMP + LEAK_SEG * (m + 1)
            ck += [(t, vdd * levels[m]), (t + LEAK_EDGE, vdd * lv)]
        dw = [(0.0, 0.0), (LEAK_RAMP, vdd * st["Q"]), (LEAK_LAST, vdd * st["Q"]), (t_last, vdd * st[d.data])]
        drive = {d.clock: "PWL(" + " ".join(f"{t:.6f}n {v:g}" for t, v in ck) + ")",
                 d.data: "PWL(" + " ".join(f"{t:.6f}n {v:g}" for t, v in dw) + ")"}
        k = dk.instance(drive, 0.0)
        for sup in ("Vpwr", "Vpb"):
            i = dk.lines.index(f"{sup}{k} {'pw' if sup == 'Vpwr' else 'pb'}{k} 0 {vdd}")
            dk.lines[i] = f"{sup}{k} {'pw' if sup == 'Vpwr' else 'pb'}{k} 0 PWL(0 0 {LEAK_RAMP}n {vdd})"
        lv = {d.clock: st[d.clock], d.data: st[d.data]}
        dk.lets += [f"let lk{j} = {power_terms(dk, k, lv)}", f"let lv{j} = {power_terms(dk, k, lv, False)}"]
        for h, hold in enumerate(holds):
            t = t_last * 1e-9 + hold
            dk.lets += [f"meas tran lk{j}_{h} find lk{j} at={t:.9g}", f"meas tran lv{j}_{h} find lv{j} at={t:.9g}",
                        f"meas tran lq{j}_{h} find {dk.out(d.q, k)} at={t:.9g}"]
    tstop = t_last * 1e-9 + max(holds)
    grid = log_grid(t_last * 1e-9, tstop, [t_last * 1e-9 + h for h in holds])
    for _, dk in ds.decks:
        dk.lines += ["Vbp bp 0 PWL(0 0 " + " ".join(f"{t:.12g} {j % 2}" for j, t in enumerate(grid, 1)) + ")",
                     "Rbp bp 0 1"]
    res = ds.run(f"tran 0.01n {tstop:.9g} 0 {max(holds) / LEAK_STEPS:.9g} uic", LEAK_OPTIONS)
    out = []
    for j, st in enumerate(states):
        keys = [f"l{x}{j}_{h}" for x in "kvq" for h in range(len(holds))]
        if any(x not in res for x in keys):
            raise BenchError(f"{d.name} {corner} {models}: state {state_text(st)} not read at every hold ({work})")
        out.append({"state": st, "power": [res[f"lk{j}_{h}"] * 1e9 for h in range(len(holds))],
                    "power_novpb": [res[f"lv{j}_{h}"] * 1e9 for h in range(len(holds))],
                    "q": [res[f"lq{j}_{h}"] for h in range(len(holds))]})
    return out


def log_grid(t0: float, t_end: float, at: list[float]) -> list[float]:
    """Breakpoints (s): LEAK_GRID's log grid from t0 + first to t_end, and the times `at`; a grid
    point within 0.1 % of one of `at` is dropped (12 digits keep them increasing)."""
    first, per = LEAK_GRID
    n = int(math.ceil(per * math.log10((t_end - t0) / first)))
    grid = [t0 + first * 10 ** (k / per) for k in range(n + 1)]
    grid = [t for t in grid if t < t_end and all(abs(t - a) > 1e-3 * (a - t0) for a in at)]
    return sorted(grid + list(at))


def part_leak(d: Dut, corner: str, plan: dict, work: Path) -> dict:
    """Leakage of every state with both model files (one run per file)."""
    from ..models import holds_for
    holds = sorted(holds_for(CORNERS[corner][2])) if d.kind != "comb" else []
    per = {m: (leak_comb(d, corner, m, work / m) if d.kind == "comb" else leak_seq(d, corner, m, work / m, holds))
           for m in MODEL_FILES}
    return {"holds": holds, "files": per}


# ============================================================================
# plans (the table indices and the checked values, from the Liberty) and the run

# m of the pass / fail runs (pass at v + m, fail at v - m).  A ladder of runs 1 ps apart from v - 5 ps to
# v + 4 ps around every setup / hold and pulse-width entry of the library (tt and ss: 234 and 26 entries)
# put the bench's boundary in (v - 3 ps, v + 2 ps] for setup / hold and in (v - 4 ps, v + 4 ps] for the
# pulse widths (the characterizer bisects to 2 ps; its pulse benches hold the cell longer before the pulse)
CHECK_MARGIN = 0.005             # ns, setup / hold
MPW_MARGIN = 0.008               # ns, min_pulse_width
CHECK_MARGIN_WHY = {"constraint": "a 1 ps ladder of runs around all 234 setup / hold entries put the bench's "
                                  "boundary in (v - 3 ps, v + 2 ps]",
                    "pulse": "a 1 ps ladder around all 26 non-floor pulse widths put the boundary in "
                             "(v - 4 ps, v + 4 ps]; floors (slew / 0.6) pass at every offset"}
CHECK_TYPES = {"rise": ("setup_rising", "hold_rising"), "fall": ("setup_falling", "hold_falling")}
PARTS = {"comb": ("arcs", "leak"), "latch": ("arcs", "seq", "checks", "leak"),
         "dff": ("seq", "checks", "leak"), "dff_dual": ("seq", "checks", "leak")}
COST = {"arcs": 1.0, "seq": 4.0, "checks": 12.0, "leak": 2.0}   # rough relative cost: longest jobs first


def lib_kind(g: Group) -> str:
    if g.all("latch"):
        return "latch"
    if g.all("ff"):
        types = {t.attrs.get("timing_type") for p in g.all("pin") for t in p.all("timing")}
        return "dff_dual" if "falling_edge" in types else "dff"
    return "comb"


def pulse_timing(cell: Group, clock: str) -> Group | None:
    """The clock pin's min_pulse_width group."""
    ck = pin(cell, clock)
    return next((t for t in (ck.all("timing") if ck is not None else [])
                 if t.attrs.get("timing_type") == "min_pulse_width"), None)


def check_types(kind: str) -> list[str]:
    return [t for e in check_edges(kind) for t in CHECK_TYPES[e]]


def timing_of(cell: Group, out: str, related: str, ttype: str) -> Group | None:
    p = pin(cell, out)
    if p is None:
        return None
    return next((t for t in p.all("timing") if t.attrs.get("related_pin") == related
                 and t.attrs.get("timing_type", "combinational") == ttype), None)


def plan_for(d: Dut, lib: Group, margin: float = CHECK_MARGIN, ladder: list[float] | None = None,
             mpw_margin: float = MPW_MARGIN) -> dict:
    """Table indices (the cell's own Liberty group, else one of the same kind: a cell missing from
    the Liberty is still simulated) and the check runs: offsets v - m, v + m around each Liberty value v
    (a `ladder` of offsets instead: the calibration); a pulse width at the rail-reaching floor
    (slew / 0.6) is run at v + m only (a shorter pulse does not reach the rail)."""
    cells = cells_of(lib)
    g = cells.get(d.name)
    ref = g or next((c for c in cells.values() if lib_kind(c) == d.kind), None)
    if ref is None:
        raise BenchError(f"{d.name}: the Liberty {lib.name} has no cell of kind {d.kind} to take indices from")
    out = d.q if d.kind != "comb" else d.outputs[0]
    tg = next(t for t in pin(ref, out).all("timing") if t.one("cell_rise") is not None)
    slews, loads, _ = table(tg.one("cell_rise"))
    plan = {"th": thresholds(lib), "in_lib": g is not None, "slews": slews, "loads": loads, "cons": [], "mpw": []}
    if d.kind == "comb":
        return plan
    ck = pin(ref, d.clock)
    ip = ck.one("internal_power") if ck is not None else None
    plan["pin_slews"] = table(ip.one("rise_power"))[0] if ip is not None else slews
    offsets = ladder if ladder is not None else [-margin, margin]
    dp = pin(ref, d.data)
    for t in (dp.all("timing") if dp is not None else []):
        if t.attrs.get("timing_type") not in check_types(d.kind):
            continue
        for dirn in ("rise", "fall"):
            tb = t.one(f"{dirn}_constraint")
            if tb is None:
                continue
            plan["cons_clk"], plan["cons_d"], _ = table(tb)
            for pt in PT_CONS:
                v = at(tb, pt)[2]
                plan["cons"].append({"type": t.attrs["timing_type"], "dir": dirn, "point": list(pt), "lib": v,
                                     "offsets": [v + x for x in offsets]})
    mt = pulse_timing(ref, d.clock)
    for level in pulse_levels(d.kind):
        tb = mt.one("rise_constraint" if level == "high" else "fall_constraint") if mt is not None else None
        if tb is None:
            continue
        plan["mpw_slews"] = table(tb)[0]
        for i in PT_MPW:
            s, _, v = at(tb, (i,))
            floor = v - mpw_margin < ramp(s) - 1e-9     # v - m would not be a full-swing pulse
            ws = ([v + mpw_margin] if floor else [v - mpw_margin, v + mpw_margin]) if ladder is None else \
                [v + x for x in ladder if v + x > 0]
            plan["mpw"].append({"level": level, "point": [i], "lib": v, "floor": floor, "widths": ws})
    if not g:                     # values of another cell: nothing to check
        plan["cons"], plan["mpw"] = [], []
    return plan


def lib_file(lib_dir: Path, corner: str) -> Path:
    return Path(lib_dir) / f"{LIBRARY}__{corner}.lib"


def _prepare_job(args):
    sp, work = args
    t = time.monotonic()
    try:
        return prepare(Path(sp), Path(work)), time.monotonic() - t
    except Exception as exc:          # one picklable line (FunctionError's are 'FILE:LINE: problem')
        raise BenchError(str(exc) if str(exc).startswith(str(sp)) else f"{sp}: {exc}") from None


def _part_job(args):
    """One (cell, corner, part) in a worker process: (key, result, wall s, ngspice CPU s)."""
    import resource
    d, corner, part, plan, work = args
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t = time.monotonic()
    fn = {"arcs": part_arcs, "seq": part_seq, "checks": part_checks, "leak": part_leak}[part]
    try:
        res = fn(d, corner, plan, Path(work))
    except Exception as exc:
        raise BenchError(f"{d.name} {corner} {part}: {exc}") from None
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (d.name, corner, part), res, time.monotonic() - t, (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime)


def measure(cells: list[Path], corners: list[str], work: Path, jobs: int, lib_dir: Path = ROOT / "lib",
            margin: float = CHECK_MARGIN, ladder: list[float] | None = None, parts: tuple = tuple(COST),
            mpw_margin: float = MPW_MARGIN, log=print) -> dict:
    """Everything the bench measures for `cells` at `corners` (JSON-able), saved to work/libbench.json.

    Steps: build + R+C extraction of every cell, then every (cell, corner, part) job in `jobs`
    worker processes (one ngspice thread each, one run folder per job).  The table indices and the
    values the checks are run around come from lib_dir's Liberty files.  `ladder` (ns offsets) runs
    every check at v + each offset instead of v -+ margin (the calibration of CHECK_MARGIN, with
    parts=("checks",))."""
    import resource
    work = Path(work).resolve()
    t0 = time.monotonic()
    for c in corners:
        if c not in CORNERS:
            raise BenchError(f"unknown corner {c} (known: {', '.join(CORNERS)})")
    missing = [str(lib_file(lib_dir, c)) for c in corners if not lib_file(lib_dir, c).is_file()]
    if missing:
        raise BenchError(f"{missing[0]}: no such Liberty file")
    libs = {c: parse_liberty(lib_file(lib_dir, c).read_text(), str(lib_file(lib_dir, c))) for c in corners}
    log(f"libbench: step 1 of 2: build + R+C extraction of {len(cells)} cells ({jobs} workers)")
    duts = {}
    with ProcessPoolExecutor(max(1, jobs)) as ex:
        for d, sec in ex.map(_prepare_job, [(str(sp), str(work)) for sp in cells]):
            duts[d.name] = d
    todo = []
    for d in duts.values():
        for c in corners:
            plan = plan_for(d, libs[c], margin, ladder, mpw_margin)
            for part in [x for x in PARTS[d.kind] if x in parts]:
                todo.append((d, c, part, plan, str(work / "sim" / c / d.name.split("__")[-1] / part)))
    todo.sort(key=lambda a: (-COST[a[2]] * (len(a[0].inputs) if a[0].kind == "comb" else 3), a[0].name, a[1]))
    log(f"libbench: step 2 of 2: {len(todo)} jobs ({len(duts)} cells x {len(corners)} corners), "
        f"{time.monotonic() - t0:.0f} s elapsed")
    out = {"version": 1, "corners": list(corners), "lib_dir": str(lib_dir), "margin": margin,
           "mpw_margin": mpw_margin, "ladder": ladder,
           "cells": {n: {"kind": d.kind, "sp": d.sp, "inputs": d.inputs, "outputs": d.outputs, "clock": d.clock,
                         "data": d.data, "q": d.q, "q_inverted": d.q_inverted, "corners": {}}
                     for n, d in sorted(duts.items())}}
    per_job = []
    with ProcessPoolExecutor(max(1, jobs)) as ex:
        futs = [ex.submit(_part_job, a) for a in todo]
        for i, f in enumerate(as_completed(futs), 1):
            (name, c, part), res, sec, cpu = f.result()
            slot = out["cells"][name]["corners"].setdefault(c, {})
            slot[part] = res
            slot["plan"] = next(a[3] for a in todo if a[0].name == name and a[1] == c)
            per_job.append({"cell": name, "corner": c, "part": part, "seconds": round(sec, 2), "cpu": round(cpu, 2)})
            log(f"libbench: job {i} of {len(todo)} done: {name.split('__')[-1]} {c} {part} "
                f"({sec:.1f} s); {time.monotonic() - t0:.0f} s elapsed")
    ru_c, ru_s = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    out["runtime"] = {"wall": round(time.monotonic() - t0, 1), "workers": jobs, "jobs": len(todo),
                      "cpu": round(ru_c.ru_utime + ru_c.ru_stime + ru_s.ru_utime + ru_s.ru_stime, 1),
                      "ngspice_cpu": round(sum(j["cpu"] for j in per_job), 1), "per_job": per_job}
    (work / "libbench.json").write_text(json.dumps(out, indent=0, sort_keys=True))
    log(f"libbench: done in {out['runtime']['wall']:.0f} s wall, {out['runtime']['cpu']:.0f} s CPU "
        f"({jobs} workers); {work / 'libbench.json'}")
    return out


# ============================================================================
# comparison

@dataclass(frozen=True)
class Tol:
    """|Liberty - bench| <= max(rel * |bench|, abs): rel for the large entries, abs for the small ones."""
    rel: float
    abs: float
    unit: str
    why: str

    def width(self, bench: float) -> float:
        return max(self.rel * abs(bench), self.abs)

    def ok(self, lib: float, bench: float) -> bool:
        return abs(lib - bench) <= self.width(bench)

    def text(self) -> str:
        return f"{self.rel:.1%} or {self.abs:g} {self.unit}"


# per entry type, about twice the largest spread between the bench and the committed tt and ss Liberty over
# the library (the arcs written at their first vector left out); report() shows the spread of a run
TOL = {
    "cell_rise": Tol(0.01, 0.0003, "ns", "largest spread 0.52 % (aoi21_1 A1->Y ss [1][1])"),
    "cell_fall": Tol(0.01, 0.0003, "ns", "largest spread 0.23 % (inv_4 A->Y ss [3][3]); below 30 ps at most "
                                         "0.015 ps"),
    "rise_transition": Tol(0.02, 0.0003, "ns", "largest spread 1.12 % (inv_1 A->Y tt [3][3]; meas interpolates "
                                                "linearly between time points)"),
    "fall_transition": Tol(0.02, 0.0003, "ns", "largest spread 1.00 % (inv_1 A->Y ss [3][3]); below 15 ps at most "
                                                "0.1 ps"),
    "rise_power": Tol(0.03, 0.0001, "pJ", "largest spread 0.59 % (nand3_1 C->Y ss [1][1]); the fall_power's "
                                          "1.8 % holds for both"),
    "fall_power": Tol(0.03, 0.0001, "pJ", "largest spread 1.8 % (tdetff_2 CLK->Q ss: a dynamic flop's clock-edge "
                                          "energy depends on the time since the previous edge, +3.8 % with 1.5 ns, "
                                          "-1.8 % with the bench's 3.5 ns; the Liberty does not state it); under "
                                          "the floor at most 0.051 fJ (aoi21_1 A1->Y ss [1][1]; values cross zero)"),
    "pin rise_power": Tol(0.015, 0.0001, "pJ", "largest spread 0.02 %; under the floor at most 0.032 fJ "
                                               "(tdetff_1 D ss)"),
    "pin fall_power": Tol(0.015, 0.0001, "pJ", "largest spread 0.07 % (tdetff_2 D ss)"),
    "rise_capacitance": Tol(0.005, 0.000002, "pF", "largest spread 0.12 % (dlxtp_1 D tt)"),
    "fall_capacitance": Tol(0.005, 0.000002, "pF", "largest spread 0.24 % (dlxtp_1 D ss)"),
    "leakage_power": Tol(0.03, 0.0001, "nW", "largest spread 1.7 % (sdetsff_2 tt D&!CLK&Q: a static flop "
                                            "whose node between two off devices settles by leakage reads 1.7 % "
                                            "apart at 100 ms with the extraction's values to three and to four "
                                            "digits, 0.4 % with both at three); the other cells 0.48 % (inv_4 tt "
                                            "A); under the floor at most 0.076 pW (inv_4 tt !A).  The floor: sub-pW "
                                            "DC readings move with the netlist's numbers, inv_4 tt !A by 0.051 pW "
                                            "(6 %) when the extracted values are rounded to four digits, A by "
                                            "0.046 pW with Magic's element order"),
    "cell_leakage_power": Tol(0.03, 0.0001, "nW", "largest spread 1.3 % (sdetsff_2 tt, its states above); the "
                                                 "other cells 0.31 % (inv_4 ss); under the floor 0.064 pW (inv_4 tt)"),
}
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Row:
    cell: str
    corner: str
    entry: str                 # Liberty entry type, e.g. cell_rise, setup rise_constraint, leakage_power
    item: str                  # pin / arc / edge / state
    point: str                 # table point and its index values
    lib: float | None
    bench: float | None
    tol: str
    ok: bool
    note: str = ""
    bench_text: str = ""       # for checks: the runs' outcome; for envelopes: the range over vectors

    def text(self) -> str:
        lib = "-" if self.lib is None else f"{self.lib:.6g}"
        b = self.bench_text or ("-" if self.bench is None else f"{self.bench:.6g}")
        ratio = ""
        if self.lib is not None and self.bench and not self.bench_text:
            ratio = f", Liberty/bench {self.lib / self.bench:.3f}"
        note = f" ({self.note})" if self.note else ""
        return (f"{'ok  ' if self.ok else 'FAIL'} {self.cell.split('__')[-1]} {self.corner} {self.entry} {self.item} "
                f"{self.point}: Liberty {lib}, bench {b}{ratio}, tolerance {self.tol}{note}")


def _pt(point, a, b=None, units=("ns", "pF")) -> str:
    idx = "".join(f"[{i}]" for i in point)
    vals = ", ".join(f"{x:g} {u}" for x, u in zip((a, b), units) if x is not None)
    return f"{idx} ({vals})"


def _direct(rows, base, entry, item, point, lib_tab, bench, note="", envelope=None):
    """A row comparing a Liberty table value with the bench's (or with an envelope [lo, hi])."""
    tol = TOL[entry]
    if lib_tab is None:
        rows.append(Row(*base, entry, item, point, None, bench, tol.text(), False, "not in the Liberty"))
        return
    v = lib_tab
    if envelope:
        lo, hi = envelope
        ok = lo - tol.width(lo) <= v <= hi + tol.width(hi)
        near = min((lo, hi), key=lambda x: abs(x - v))
        rows.append(Row(*base, entry, item, point, v, near, tol.text(), ok, note,
                        "" if abs(hi - lo) < 1e-15 else f"{lo:.6g}..{hi:.6g}"))
    else:
        rows.append(Row(*base, entry, item, point, v, bench, tol.text(), tol.ok(v, bench), note))


def _lib_value(g: Group | None, name: str, point, want: tuple) -> tuple[float | None, str]:
    """(value at point, problem) of table `name` in group g; want = the index values the bench used."""
    if g is None or g.one(name) is None:
        return None, "not in the Liberty"
    a, b, v = at(g.one(name), point)
    moved = abs(a - want[0]) > 1e-9 or (b is not None and len(want) > 1 and abs(b - want[1]) > 1e-12)
    if moved:
        return None, f"index differs from the one measured ({a:g}, {b} vs {want})"
    return v, ""


def _compare_arcs(rows, base, cell, recs):
    groups: dict[tuple, list] = {}
    for r in recs:
        groups.setdefault((r["pin"], r["out"], tuple(r["point"])), []).append(r)
    senses: dict[tuple, set] = {}
    for r in recs:
        senses.setdefault((r["pin"], r["out"]), set()).add(r["sense"])
    for (p, o), ss in senses.items():
        _sense_row(rows, base, timing_of(cell, o, p, "combinational"), f"{p}->{o}",
                   "non_unate" if len(ss) > 1 else f"{ss.pop()}_unate")
    for (p, o, pt), vs in groups.items():
        tg = timing_of(cell, o, p, "combinational")
        pw = next((g for g in (pin(cell, o).all("internal_power") if pin(cell, o) else [])
                   if g.attrs.get("related_pin") == p), None)
        point = _pt(pt, vs[0]["slew"], vs[0]["load"])
        for q in TIMING:
            worst = max(vs, key=lambda r: r[q])
            v, prob = _lib_value(tg, q, pt, (vs[0]["slew"], vs[0]["load"]))
            note = ""
            if len(vs) > 1:
                near = min(vs, key=lambda r: abs(r[q] - v)) if v is not None else worst
                note = f"worst of {len(vs)} vectors: {worst['vector']}"
                if near is not worst:
                    note += f"; the Liberty is nearest vector {near['vector']} ({near[q]:.6g})"
            if prob:
                rows.append(Row(*base, q, f"{p}->{o}", point, None, worst[q], TOL[q].text(), False, prob))
            else:
                _direct(rows, base, q, f"{p}->{o}", point, v, worst[q], note)
        for q in ("rise_power", "fall_power"):
            v, prob = _lib_value(pw, q, pt, (vs[0]["slew"], vs[0]["load"]))
            worst = max(vs, key=lambda r: r[q])
            if prob:
                rows.append(Row(*base, q, f"{p}->{o}", point, None, worst[q], TOL[q].text(), False, prob))
            else:
                _direct(rows, base, q, f"{p}->{o}", point, v, worst[q],
                        f"worst of {len(vs)} vectors: {worst['vector']}" if len(vs) > 1 else "")


def _sense_row(rows, base, tg: Group | None, item: str, want: str):
    """The arc's timing_sense against the one its sensitizing vectors show (both ways: non_unate)."""
    got = tg.attrs.get("timing_sense") if tg is not None else None
    rows.append(Row(*base, "timing_sense", item, "-", None, None, "exact", got == want,
                    f"Liberty {got or 'has no such arc'}", want))


def _compare_caps(rows, base, cell, caps, slew):
    for p, per_vec in caps.items():
        pg = pin(cell, p)
        for dirn in ("rise", "fall"):
            q = f"{dirn}_capacitance"
            vals = [sum(x[dirn]) / len(x[dirn]) for x in per_vec.values()]
            v = float(pg.attrs[q]) if pg is not None and q in pg.attrs else None
            _direct(rows, base, q, p, f"(slew {slew:g} ns)", v, vals[0],
                    f"any of {len(vals)} vectors" if len(vals) > 1 else "", envelope=(min(vals), max(vals)))


def _compare_seq(rows, base, cell, m, seq):
    q, ck = m["q"], m["clock"]
    per_edge = {}
    for e in sorted({r["edge"] for r in seq["ckq"]}):
        tt = "rising_edge" if e == "rise" else "falling_edge"      # Q shows D: neither sense (the kit's way)
        _sense_row(rows, base, timing_of(cell, q, ck, tt), f"{ck}({tt})->{q}", "non_unate")
    for r in seq["ckq"]:
        per_edge.setdefault(tuple(r["point"]), []).append(r)
        tt = "rising_edge" if r["edge"] == "rise" else "falling_edge"
        tg = timing_of(cell, q, ck, tt)
        point = _pt(r["point"], r["slew"], r["load"])
        for x in TIMING:
            v, prob = _lib_value(tg, x, r["point"], (r["slew"], r["load"]))
            if prob:
                rows.append(Row(*base, x, f"{ck}({tt})->{q}", point, None, r[q][x], TOL[x].text(), False, prob))
            else:
                _direct(rows, base, x, f"{ck}({tt})->{q}", point, v, r[q][x])
    pw = next((g for g in (pin(cell, q).all("internal_power") if pin(cell, q) else [])
               if g.attrs.get("related_pin") == ck), None)
    for pt, rs in per_edge.items():
        for x in ("rise_power", "fall_power"):
            b = max(r[q][x] for r in rs)
            v, prob = _lib_value(pw, x, pt, (rs[0]["slew"], rs[0]["load"]))
            note = "the larger of the rising- and falling-edge events" if len(rs) > 1 else ""
            if prob:
                rows.append(Row(*base, x, f"{ck}->{q}", _pt(pt, rs[0]["slew"], rs[0]["load"]), None, b,
                                TOL[x].text(), False, prob))
            else:
                _direct(rows, base, x, f"{ck}->{q}", _pt(pt, rs[0]["slew"], rs[0]["load"]), v, b, note)
    by_pin: dict[tuple, list] = {}
    for r in seq["pins"]:
        by_pin.setdefault((r["pin"], r["slew_index"]), []).append(r)
    for (p, i), rs in sorted(by_pin.items()):
        pg = pin(cell, p)
        conds = ", ".join(r["cond"] for r in rs)
        if i == CAP_SLEW:
            for dirn in ("rise", "fall"):
                x = f"{dirn}_capacitance"
                b = sum(r[x] for r in rs) / len(rs)
                v = float(pg.attrs[x]) if pg is not None and x in pg.attrs else None
                _direct(rows, base, x, p, f"(slew {rs[0]['slew']:g} ns)", v, b, f"mean of {conds}")
        if i in PT_PINPOW:
            ip = pg.one("internal_power") if pg is not None else None
            for dirn in ("rise", "fall"):
                x = f"{dirn}_power"
                b = sum(r[x] for r in rs) / len(rs)
                v, prob = _lib_value(ip, x, (i,), (rs[0]["slew"],))
                if prob:
                    rows.append(Row(*base, "pin " + x, p, _pt((i,), rs[0]["slew"]), None, b, TOL["pin " + x].text(),
                                    False, prob))
                else:
                    _direct(rows, base, "pin " + x, p, _pt((i,), rs[0]["slew"]), v, b, f"mean of {conds}")


def _runs(tests: list[dict]) -> str:
    return "runs at " + ", ".join(f"{t['at']:.4f}" for t in tests)


def judge_runs(tests: list[dict], v: float, m: float, floor: bool = False) -> tuple[bool, str]:
    """Do the pass / fail runs (made at any offsets) contradict the claim that the boundary lies in
    (v - m, v + m]?  (A run failing at or above v + m, or passing at or below v - m.)  With `floor`
    (a pulse width at the rail-reaching minimum) only the upper side is claimed."""
    done = [t for t in tests if t.get("pass") is not None]
    fails = [t["at"] for t in done if not t["pass"]]
    passes = [t["at"] for t in done if t["pass"]]
    lo = max(fails) if fails else None
    hi = min(passes) if passes else None
    text = (f"boundary in ({'-inf' if lo is None else f'{lo:.4f}'}, {'inf' if hi is None else f'{hi:.4f}'}]"
            if lo is None or hi is None or lo < hi else f"fails at {lo:.4f} above a pass at {hi:.4f}")
    eps = 1e-9
    bad = any(x >= v + m - eps for x in fails) or (not floor and any(x <= v - m + eps for x in passes))
    if not done:
        return False, "no run"
    return not bad and (lo is None or hi is None or lo < hi), text


def _compare_checks(rows, base, cell, m, chk, margins):
    margin, mpw_margin = margins
    dp = pin(cell, m["data"])
    for r in chk["cons"]:
        tg = next((t for t in (dp.all("timing") if dp is not None else [])
                   if t.attrs.get("timing_type") == r["type"] and t.attrs.get("related_pin") == m["clock"]), None)
        entry = f"{r['type'].split('_')[0]} {r['dir']}_constraint"
        item = f"{m['data']} {r['type']}"
        point = _pt(r["point"], r["clk_slew"], r["d_slew"], ("ns", "ns"))
        v, prob = _lib_value(tg, f"{r['dir']}_constraint", r["point"], (r["clk_slew"], r["d_slew"]))
        if prob:
            rows.append(Row(*base, entry, item, point, None, None, f"±{margin * 1e3:g} ps", False, prob))
            continue
        ok, text = judge_runs(r["tests"], v, margin)
        rows.append(Row(*base, entry, item, point, v, None,
                        f"pass at v+{margin * 1e3:g} ps, fail at v-{margin * 1e3:g} ps", ok, _runs(r["tests"]), text))
    mt = pulse_timing(cell, m["clock"])
    for r in chk["mpw"]:
        name = "rise_constraint" if r["level"] == "high" else "fall_constraint"
        entry, item = f"min_pulse_width {r['level']}", f"{m['clock']}"
        point = _pt(r["point"], r["slew"])
        v, prob = _lib_value(mt, name, r["point"], (r["slew"],))
        tol = (f"pass at v+{mpw_margin * 1e3:g} ps, fail at v-{mpw_margin * 1e3:g} ps "
               "(a full-swing pulse: v >= slew/0.6)")
        if prob:
            rows.append(Row(*base, entry, item, point, None, None, tol, False, prob))
            continue
        if v < r["ramp"] - 1e-6:
            rows.append(Row(*base, entry, item, point, v, None, tol, False,
                            f"below the rail-reaching width {r['ramp']:.4f} ns"))
            continue
        floor = v - mpw_margin < r["ramp"] - 1e-9          # v - m is no full-swing pulse: the upper side only
        ok, text = judge_runs(r["tests"], v, mpw_margin, floor)
        rows.append(Row(*base, entry, item, point, v, None, tol, ok,
                        ("at the floor slew/0.6: only v+m is claimed; " if floor else "") +
                        _runs(r["tests"]), text))


def leak_figures(m: dict, leak: dict, vdd: float, rule: str = LEAK_RULE) -> list[dict]:
    """Per state the Liberty's figure from the readings at the holds in both model files.  Held: Q within
    HELD_TOL of the written value; settled: at most SETTLE_TOL (or SETTLE_FLOOR) change between the last two
    held holds.  rule "largest": the largest power over the holds at which Q is held, over the files;
    rule "steady": a state held at every hold and settled in both files takes its last-hold power (the
    larger file), any other the largest.  Lost before the first hold in every file: the largest first-hold
    power."""
    files = leak["files"]
    n = len(next(iter(files.values())))
    out = []
    for j in range(n):
        st = files[MODEL_FILES[0]][j]["state"]
        want = vdd * (st["Q"] ^ int(m["q_inverted"])) if "Q" in st else None
        best, best_novpb, where, steady = None, None, "", []
        for f, recs in files.items():
            r = recs[j]
            p = r["power"]
            held = len(p) if r["q"] is None else next(
                (i for i, q in enumerate(r["q"]) if abs(q - want) > HELD_TOL * vdd), len(r["q"]))
            for i in range(held):
                if best is None or p[i] > best:
                    best, best_novpb, where = p[i], r["power_novpb"][i], f"{f}, hold {i}"
            settled = held < 2 or abs(p[held - 1] - p[held - 2]) <= max(SETTLE_TOL * abs(p[held - 1]), SETTLE_FLOOR)
            if held == len(p) and settled:
                steady.append((p[-1], r["power_novpb"][-1], f"{f}, last hold (steady)"))
        if rule == "steady" and len(steady) == len(files):
            best, best_novpb, where = max(steady)
        if best is None:
            best = max(files[f][j]["power"][0] for f in files)
            best_novpb = max(files[f][j]["power_novpb"][0] for f in files)
            where = "lost before the first hold"
        out.append({"state": st, "value": max(best, 0.0), "novpb": max(best_novpb, 0.0),
                    "settled": len(steady) == len(files), "from": where})
    return out


def when_levels(when: str, q: str) -> dict[str, int]:
    out = {}
    for t in when.replace(" ", "").split("&"):
        name = t.lstrip("!")
        out["Q" if name == q else name] = 0 if t.startswith("!") else 1
    return out


def _compare_leak(rows, base, cell, m, leak, vdd, rule=LEAK_RULE):
    figs = leak_figures(m, leak, vdd, rule)
    lib = {}
    for g in cell.all("leakage_power"):
        if "when" in g.attrs:
            lib[frozenset(when_levels(g.attrs["when"], m["q"]).items())] = (g.attrs["when"], float(g.attrs["value"]))
    seen = set()
    for f in figs:
        key = frozenset(f["state"].items())
        seen.add(key)
        when, v = lib.get(key, (state_text(f["state"]), None))
        note = f"from {f['from']}" + ("" if f["settled"] else "; still moving at the last hold")
        _direct(rows, base, "leakage_power", when, "-", v, f["value"], note)
    for key, (when, v) in lib.items():
        if key not in seen:
            rows.append(Row(*base, "leakage_power", when, "-", v, None, TOL["leakage_power"].text(), False,
                            "a when-state the bench does not know"))
    mean = sum(f["value"] for f in figs) / len(figs)
    v = float(cell.attrs["cell_leakage_power"]) if "cell_leakage_power" in cell.attrs else None
    _direct(rows, base, "cell_leakage_power", "-", "-", v, mean, f"mean of {len(figs)} states")


def compare(lib_text: str, corner: str, measured: dict, src: str = "<liberty>",
            leak_rule: str = LEAK_RULE) -> list[Row]:
    """Rows for every measured entry of every measured cell at `corner` against the Liberty text
    (leak_rule: how a stored state's hold readings make its figure, see leak_figures)."""
    lib = parse_liberty(lib_text, src)
    cells = cells_of(lib)
    vdd = CORNERS[corner][1]
    rows: list[Row] = []
    lv = float(lib.attrs.get("nom_voltage", "nan"))
    if abs(lv - vdd) > 1e-6:
        rows.append(Row(lib.name, corner, "nom_voltage", "-", "-", lv, vdd, "exact", False,
                        "the Liberty is not of this corner"))
    margin = (measured.get("margin", CHECK_MARGIN), measured.get("mpw_margin", MPW_MARGIN))
    for name, m in sorted(measured["cells"].items()):
        data = m["corners"].get(corner)
        if data is None:
            continue
        base = (name, corner)
        cell = cells.get(name)
        if cell is None:
            rows.append(Row(*base, "cell", "-", "-", None, None, "-", False, "missing from the Liberty"))
            continue
        if "arcs" in data:
            _compare_arcs(rows, base, cell, data["arcs"]["arcs"])
            _compare_caps(rows, base, cell, data["arcs"]["caps"], data["arcs"]["cap_slew"])
        if "seq" in data:
            _compare_seq(rows, base, cell, m, data["seq"])
        if "checks" in data:
            _compare_checks(rows, base, cell, m, data["checks"], margin)
        if "leak" in data:
            _compare_leak(rows, base, cell, m, data["leak"], vdd, leak_rule)
    return rows


# ============================================================================
# damaged copies of a Liberty text (to show what the comparison catches)

SCALED = tuple(TOL) + ("setup rise_constraint", "setup fall_constraint", "hold rise_constraint",
                       "hold fall_constraint", "min_pulse_width high", "min_pulse_width low")
SWAPS = (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("rise_power", "fall_power"),
         ("rise_constraint", "fall_constraint"), ("rise_capacitance", "fall_capacitance"))
EDGE_SWAP = {"rising_edge": "falling_edge", "setup_rising": "setup_falling", "hold_rising": "hold_falling"}
DAMAGES = ([f"scale:{e}:{f}" for e in SCALED for f in (2, 0.5)] + [f"swap:{a}:{b}" for a, b in SWAPS]
           + ["edges", "setup_hold", "sense", "fastest_vector", "leak_min"])


def _cells(lib: Group, cell: str | None) -> list[Group]:
    return [c for c in lib.all("cell") if cell is None or c.name in (cell, f"{LIBRARY}__{cell}")]


def _hit(item: str | None, *names) -> bool:
    return item is None or item in names


def _entry_tables(c: Group, entry: str, item: str | None) -> list[Group]:
    """The table groups of one entry type in cell c (item: a pin, related pin or timing type)."""
    out = []
    for p in c.all("pin"):
        output = p.attrs.get("direction") == "output"
        for t in p.all("timing"):
            tt = t.attrs.get("timing_type", "combinational")
            if not _hit(item, p.name, t.attrs.get("related_pin"), tt):
                continue
            if entry in TIMING and tt in ("combinational", "rising_edge", "falling_edge"):
                out.append(t.one(entry))
            elif entry.split(" ")[0] in ("setup", "hold") and tt.startswith(entry.split(" ")[0]):
                out.append(t.one(entry.split(" ")[1]))
            elif entry.startswith("min_pulse_width") and tt == "min_pulse_width":
                out.append(t.one("rise_constraint" if entry.endswith("high") else "fall_constraint"))
        for g in p.all("internal_power"):
            if not _hit(item, p.name, g.attrs.get("related_pin")):
                continue
            if (entry in ("rise_power", "fall_power") and output) or (entry.startswith("pin ") and not output):
                out.append(g.one(entry.split(" ")[-1]))
    return [g for g in out if g is not None]


def _row_text(vals: list[float]) -> str:
    return '"' + ", ".join(f"{v:.10f}" for v in vals) + '"'


def _scale_edits(lib: Group, entry: str, factor: float, cell, item) -> list[tuple[int, int, str]]:
    edits = []
    for c in _cells(lib, cell):
        if entry in ("rise_capacitance", "fall_capacitance"):
            for p in c.all("pin"):
                if entry in p.attr_spans and _hit(item, p.name):
                    edits.append((*p.attr_spans[entry], f"{float(p.attrs[entry]) * factor:.10f}"))
        elif entry == "leakage_power":
            for g in c.all("leakage_power"):
                if _hit(item, g.attrs.get("when")):
                    edits.append((*g.attr_spans["value"], f"{float(g.attrs['value']) * factor:.10f}"))
        elif entry == "cell_leakage_power":
            edits.append((*c.attr_spans[entry], f"{float(c.attrs[entry]) * factor:.10f}"))
        else:
            for tb in _entry_tables(c, entry, item):
                for arg, span in zip(tb.complex["values"], tb.complex_spans["values"]):
                    edits.append((*span, _row_text([x * factor for x in numbers([arg])])))
    return edits


def _swap_edits(lib: Group, a: str, b: str, cell, item) -> list[tuple[int, int, str]]:
    edits = []
    for c in _cells(lib, cell):
        for p in c.all("pin"):
            if a.endswith("capacitance") and _hit(item, p.name) and a in p.attr_spans and b in p.attr_spans:
                edits += [(*p.attr_spans[a], p.attrs[b]), (*p.attr_spans[b], p.attrs[a])]
            for g in p.all("timing") + p.all("internal_power"):
                if not _hit(item, p.name, g.attrs.get("related_pin"), g.attrs.get("timing_type")):
                    continue
                for t in g.groups:
                    if t.type in (a, b):
                        edits.append((*t.type_span, b if t.type == a else a))
    return edits


def _timing_attr_edits(lib: Group, swap: dict, cell, item, attr: str = "timing_type") -> list[tuple[int, int, str]]:
    """Timing groups' `attr` values exchanged pairwise (swap: value -> value)."""
    both = {**swap, **{v: k for k, v in swap.items()}}
    edits = []
    for c in _cells(lib, cell):
        for p in c.all("pin"):
            for t in p.all("timing"):
                v = t.attrs.get(attr)
                if v in both and _hit(item, p.name, t.attrs.get("related_pin"), t.attrs.get("timing_type")):
                    edits.append((*t.attr_spans[attr], both[v]))
    return edits


def _fastest_edits(lib: Group, corner: str, measured: dict, cell, item) -> list[tuple[int, int, str]]:
    """The measured points of every multi-vector arc rewritten with the fastest vector's values
    (per output direction: the vector of the smallest delay, its delay and transition)."""
    edits = []
    for c in _cells(lib, cell):
        data = measured["cells"].get(c.name, {}).get("corners", {}).get(corner, {})
        recs = data.get("arcs", {}).get("arcs", [])
        groups: dict[tuple, list] = {}
        for r in recs:
            groups.setdefault((r["pin"], r["out"]), []).append(r)
        for (p, o), rs in groups.items():
            tg = timing_of(c, o, p, "combinational")
            if tg is None or not _hit(item, p) or len({r["vector"] for r in rs}) < 2:
                continue
            new = {}
            for pt in {tuple(r["point"]) for r in rs}:
                at_pt = [r for r in rs if tuple(r["point"]) == pt]
                for dirn in ("rise", "fall"):
                    best = min(at_pt, key=lambda r: r[f"cell_{dirn}"])
                    for q in (f"cell_{dirn}", f"{dirn}_transition"):
                        new.setdefault(q, {})[pt] = best[q]
            for q, pts in new.items():
                tb = tg.one(q)
                rows = [numbers([a]) for a in tb.complex["values"]]
                for (i, j), v in pts.items():
                    rows[i][j] = v
                edits += [(*span, _row_text(row)) for span, row in zip(tb.complex_spans["values"], rows)]
    return edits


def damage(lib_text: str, kind: str, cell: str | None = None, item: str | None = None,
           measured: dict | None = None) -> str:
    """A damaged copy of a Liberty text (kinds: DAMAGES), in every cell or one `cell` (full or short
    name), optionally only `item` (a pin, related pin, timing type or leakage when-state):
      scale:ENTRY:F       every value of one entry type times F
      swap:A:B            the two tables (or pin attributes) A and B exchanged
      edges               rising_edge <-> falling_edge, setup/hold_rising <-> _falling (dual-edge flops)
      setup_hold          setup_X <-> hold_X
      sense               timing_sense positive_unate <-> negative_unate
      fastest_vector      multi-vector arcs at the measured points: the fastest vector (needs `measured`)
      leak_min            cell_leakage_power = the smallest when-state's leakage_power
    """
    lib = parse_liberty(lib_text)
    if kind.startswith("scale:"):
        _, entry, f = kind.split(":")
        edits = _scale_edits(lib, entry, float(f), cell, item)
    elif kind.startswith("swap:"):
        _, a, b = kind.split(":")
        edits = _swap_edits(lib, a, b, cell, item)
    elif kind == "edges":
        edits = _timing_attr_edits(lib, EDGE_SWAP, cell, item)
    elif kind == "setup_hold":
        edits = _timing_attr_edits(lib, {"setup_rising": "hold_rising", "setup_falling": "hold_falling"}, cell, item)
    elif kind == "sense":
        edits = _timing_attr_edits(lib, {"positive_unate": "negative_unate"}, cell, item, "timing_sense")
    elif kind == "fastest_vector":
        if measured is None:
            raise ValueError("damage fastest_vector needs the measured vectors")
        corner = lib.name.split("__")[-1]
        edits = _fastest_edits(lib, corner, measured, cell, item)
    elif kind == "leak_min":
        edits = []
        for c in _cells(lib, cell):
            low = min(float(g.attrs["value"]) for g in c.all("leakage_power"))
            edits.append((*c.attr_spans["cell_leakage_power"], f"{low:.10f}"))
    else:
        raise ValueError(f"unknown damage {kind!r} (known: {', '.join(DAMAGES)})")
    if not edits:
        raise ValueError(f"damage {kind}: nothing to change (cell {cell}, item {item})")
    out = lib_text
    for a, b, new in sorted(set(edits), reverse=True):
        out = out[:a] + new + out[b:]
    return out


# ============================================================================
# report

def difference(r: Row) -> float | None:
    """|Liberty - bench| of a direct row (outside the range for a range of vectors); None for checks."""
    if r.lib is None or r.bench is None or (r.bench_text and ".." not in r.bench_text):
        return None
    if ".." in r.bench_text:
        lo, hi = (float(x) for x in r.bench_text.split(".."))
        return max(0.0, lo - r.lib, r.lib - hi)
    return abs(r.lib - r.bench)


def spread(rows: list[Row]) -> dict[str, dict]:
    """Per entry type: rows, failing, and among the passing rows the largest share of the tolerance used,
    the largest relative difference where the relative tolerance applies, the largest absolute where the
    floor applies: (value, cell, corner, item, point)."""
    out: dict[str, dict] = {}
    for r in rows:
        s = out.setdefault(r.entry, {"rows": 0, "failing": 0, "share": None, "rel": None, "abs": None})
        s["rows"] += 1
        s["failing"] += not r.ok
        d = difference(r)
        if d is None or not r.ok or r.entry not in TOL:
            continue
        tol = TOL[r.entry]
        where = (r.cell.split("__")[-1], r.corner[:2], r.item, r.point.split(" ")[0])
        rel_branch = tol.rel * abs(r.bench) >= tol.abs
        for key, v in (("share", d / tol.width(r.bench)), ("rel" if rel_branch else "abs",
                                                          d / abs(r.bench) if rel_branch else d)):
            if s[key] is None or v > s[key][0]:
                s[key] = (v, *where)
    return out


def report(rows: list[Row], measured: dict | None = None) -> str:
    """Markdown: per entry type the tolerance, its reason and the spread; per cell and corner the
    counts; every failing row."""
    L = ["# Liberty against the independent bench (itemweave/verify/libbench.py; Specification S8.11, S7.3)", ""]
    if measured and "runtime" in measured:
        rt = measured["runtime"]
        L += [f"Bench run: {len(measured['cells'])} cells x {len(measured['corners'])} corners, {rt['jobs']} jobs on "
              f"{rt['workers']} workers: {rt['wall']:.0f} s wall, {rt['cpu']:.0f} s CPU "
              f"(ngspice {rt['ngspice_cpu']:.0f} s).", ""]
    L += ["| entry type | rows | failing | tolerance | passing rows: most of the tolerance used | largest relative "
          "difference | largest difference under the floor | why this tolerance |", "|---|---|---|---|---|---|---|---|"]
    sp = spread(rows)
    for e, s in sorted(sp.items()):
        tol = TOL[e].text() if e in TOL else next((r.tol for r in rows if r.entry == e), "")
        why = TOL[e].why if e in TOL else next((w for k, w in CHECK_MARGIN_WHY.items() if k in e), "")

        def fmt(x, f):
            return "-" if not x else f"{f(x[0])} ({' '.join(x[1:])})"
        L.append(f"| {e} | {s['rows']} | {s['failing']} | {tol} | {fmt(s['share'], lambda v: f'{v:.2f}')} | "
                 f"{fmt(s['rel'], lambda v: f'{v:.2%}')} | {fmt(s['abs'], lambda v: f'{v:.2g}')} | {why} |")
    L += ["", "| cell | corner | rows | failing |", "|---|---|---|---|"]
    per: dict[tuple, list] = {}
    for r in rows:
        per.setdefault((r.cell.split("__")[-1], r.corner), []).append(r)
    for (c, k), rs in sorted(per.items()):
        L.append(f"| {c} | {k} | {len(rs)} | {sum(not r.ok for r in rs)} |")
    bad = [r for r in rows if not r.ok]
    L += ["", f"Failing rows: {len(bad)}", ""] + [f"- {r.text()}" for r in bad]
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------------------------------------- command

SECTION = ("<!-- BEGIN libbench (make libbench) -->", "<!-- END libbench -->")


def write_section(path: Path, body: str) -> None:
    """Put `body` between the SECTION marks of `path` (appended with its marks when they are missing)."""
    begin, end = SECTION
    text = Path(path).read_text() if Path(path).is_file() else ""
    block = f"{begin}\n{body.rstrip()}\n{end}"
    if begin in text and end in text:
        text = text[:text.index(begin)] + block + text[text.index(end) + len(end):]
    else:
        text = text.rstrip() + "\n\n" + block + "\n"
    Path(path).write_text(text)


def main(argv=None) -> int:
    """make libbench: measure every cell of cells/ at tt and ss, compare lib/ with it, write the section of
    reports/characterization.md; exit 1 when a row fails."""
    import argparse
    ap = argparse.ArgumentParser(description="the committed Liberty against the independent bench")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--work", type=Path, default=ROOT / "build" / "libbench")
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "characterization.md")
    a = ap.parse_args(argv)
    cells = sorted((ROOT / "cells").glob("*.sp"))
    m = measure(cells, list(CORNERS), a.work, a.jobs)
    rows = [r for c in CORNERS for r in compare(lib_file(ROOT / "lib", c).read_text(), c, m,
                                                 str(lib_file(ROOT / "lib", c)))]
    body = report(rows, m).split("\n", 1)[1].lstrip("\n")      # the section has its own heading in the report
    write_section(a.report, "Written by `make libbench` (`python -m itemweave.verify.libbench`).\n\n" + body)
    bad = [r for r in rows if not r.ok]
    print(f"libbench: {len(rows)} rows, {len(bad)} failing; wrote the section of {a.report}")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
