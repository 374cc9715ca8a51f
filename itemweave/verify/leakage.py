"""Supply leakage of every cell, from its extracted layout, in every input / stored state.

Pipeline (see scripts/leakage.py and ``make leakage``):

1. :func:`prepare` builds a cell in each version (``VARIANTS``: hvt pull-ups = the library,
   svt pull-ups = sky130_iw_sc_hdsvt, long-L pull-downs = sky130_iw_sc_hdlp), runs LVS on
   each (must match) and extracts each from its GDS with parasitic C (Magic).
2. :func:`write_deck` puts every (cell, version, state) into ONE netlist per corner as a
   separate instance with its own four supply sources (VPWR, VPB, VGND, VNB) and its own
   input sources; a voltage source per rail per instance measures that rail's current.
   A driver deck sources the corner netlists one after the other in ONE ngspice process
   (``.control``: ``source`` / ``option gmin=...`` / ``op`` / ``tran`` / ``write``).
3. States.  Combinational cells: every input combination, DC sources.  Sequential cells
   (``* @seq``): every stored value Q in every static input combination of the hold
   (clock / enable and D): a short transient establishes the state (D = Q, then the
   capturing clock edge or the closing enable edge, then D moves to its final value)
   and the inputs then stay static for ``HOLD_NS``; the currents are read at the end of
   the transient, i.e. in the DC hold with clocks static.  (An ``.op`` cannot hold a
   stored value: its solution of a bistable cell is arbitrary, and ``.ic`` / ``.nodeset``
   would need the storage nets, which the extraction names by position, a_97_199#.)
   States that leave a storage net held by charge alone (switch level, :func:`_floating`:
   detsff X1/X2, a low on tdetff X1/X2) have no DC hold; their figure is the current
   ``HOLD_NS`` into the hold, and they are kept out of the gmin and ratio figures.  The same
   transient also carries the combinational instances; their end-of-transient currents
   are compared with the ``.op`` solution (``tran_vs_op``) to show that the transient has
   reached the DC values.  The output level at the end is checked against the state.
4. gmin: the default 1e-12 S puts ~1.8 pA across every junction, as large as the
   figures.  The figures are taken at ``GMIN`` and repeated at every gmin in
   ``GMIN_CHECK``; :func:`gmin_change` reports the largest relative change.

Currents are positive as drawn from the supply: ``total = I(VPWR) + I(VPB)`` (what the
supply delivers), ``VGND`` / ``VNB`` = current flowing out of the cell into that rail.
The input sources carry the rest of Kirchhoff's balance (gate / pass-gate leakage).
"""
from __future__ import annotations

import json
import math
import re
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .lvs import extract_pex, lvs, subckt_ports
from .tools import ToolError, need, pdk_root, run

# version -> keyword arguments of itemweave.build.build
NMOS_L = 180          # nm, long-L pull-downs (why not 250: reports/leakage.md, Method)
NMOS_SELECT = "all"   # every nfet (see reports/leakage.md for why not 'stack')
VARIANTS = {"hvt": {}, "svt": {"pullup_vt": "svt"}, "lp": {"nmos_l": NMOS_L, "select": NMOS_SELECT}}
# corner -> (model section, VDD, temperature C)
CORNERS = {"tt": ("tt", 1.8, 25.0), "ff": ("ff", 1.8, 125.0)}
GMIN = 1e-16          # S, the reported figures
GMIN_CHECK = (1e-15, 1e-17)  # S, repeated to show the figures do not move
GMIN_DEFAULT = 1e-12  # S, ngspice default: one .op only, to show the inflation
ABSTOL = 1e-16        # A, Newton current tolerance (default 1e-12 is a picoamp; 1e-18 stalls the transient)
SLEW_NS = 0.05
T_EDGE_NS = 2.0       # capturing edge (or closing enable)
T_D_NS = 4.0          # D moves to its final value
HOLD_NS = 1000.0      # then everything static until the end
TMAX_NS = 10.0        # largest transient step (the hold needs no fine steps)
ITL1 = 500            # .op Newton iterations before gmin/source stepping (stepping to 1e-16 S is slow)
METHOD = "gear"       # trapezoidal integration rings in the source currents (uA-size spikes)
T_END_NS = T_D_NS + HOLD_NS
T_MID_NS = T_D_NS + HOLD_NS / 2   # the settling check compares the figure here and at the end
SETTLE_TOL = 0.02     # a stored state whose total moves more than this over the second half is "not settled"
TIE_REL = 0.01        # hvt and svt equal within this (relative) ...
TIE_ABS = 1e-15       # ... plus this (A, about the solver noise of femtoampere figures) where no pull-up leaks
RAILS = ("VPWR", "VPB", "VGND", "VNB")
REF_L = (150, 180, 250, 500)   # nm: reference off nfets, W = 1 um, in every corner netlist


class LeakageError(RuntimeError):
    pass


@dataclass
class State:
    name: str                      # "A=0 B=1" / "CLK=1 D=0 Q=1" / "GATE=1 D=1 (transparent)"
    sources: dict[str, str]        # input port -> SPICE source value ("DC 1.8" / "PWL(...)")
    expect: dict[str, int]         # output port -> logic level at the end
    stored: bool = False           # a sequential hold state (value established by a transient)
    quiet: bool = False            # switch level: no pull-up is off with a voltage across it
    floating: list[str] = field(default_factory=list)   # switch level: nets held by charge alone (dynamic)


@dataclass
class Prepared:
    base: str                      # library cell name (hvt)
    variant: str
    cell: str                      # this version's cell name
    pex: str                       # extracted netlist
    ports: list[str]               # Magic's port order
    lvs_ok: bool
    lvs_reason: str
    seconds: float


@dataclass
class Point:
    base: str
    state: str
    variant: str
    corner: str
    gmin: float
    analysis: str                  # "tran" (the figure) or "op"
    rails: dict[str, float]        # rail -> current (A), sign as in the module doc
    inputs: float                  # A, delivered by the input sources together
    out_ok: bool
    out_volts: dict[str, float] = field(default_factory=dict)
    drift: float = 0.0             # tran: (total(end) - total(mid-hold)) / |total(end)|

    @property
    def total(self) -> float:
        return self.rails["VPWR"] + self.rails["VPB"]


# ---------------------------------------------------------------- states

def _pwl(vdd: float, start: int, changes: list[tuple[float, int]]) -> str:
    pts = [(0.0, start)]
    level = start
    for t, v in changes:
        if v != level:
            pts += [(t, level), (t + SLEW_NS, v)]
            level = v
    return "PWL(" + " ".join(f"{t:g}n {v * vdd:g}" for t, v in pts) + ")"


def _pullups_quiet(sub, v: dict) -> bool:
    """True when no pfet that is not surely on has a voltage across it (switch-level values v).

    A floating node (X after settling) takes the value of its neighbours through off
    devices when they all agree (e.g. the node between two off pfets of a stack whose
    ends are both high)."""
    v = dict(v)
    changed = True
    while changed:
        changed = False
        for n in [n for n, x in v.items() if x is None]:
            vals = {v.get(d.s if d.d == n else d.d) for d in sub.devices if n in (d.d, d.s)}
            if len(vals) == 1 and None not in vals:
                v[n] = vals.pop()
                changed = True
    return not any(d.polarity == "p" and v.get(d.g) != 0 and (v.get(d.d) is None or v.get(d.d) != v.get(d.s))
                   for d in sub.devices)


def _floating(sub, steps: list[dict[str, int]]) -> list[str]:
    """Internal nets held by charge alone after the input steps (switch level, own evaluator).

    A fet conducts when its gate value is known and turns it on (unknown gates count as off);
    a fet longer than the cell's shortest one is weak (a keeper).  A net takes the value of the
    sources reached through strong conducting fets, else through weak ones, else keeps its
    value (stored charge): the last case is a floating (dynamic) net."""
    fixed = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
    lmin = min(d.l for d in sub.devices)
    adj: dict[str, list] = {}
    for d in sub.devices:
        adj.setdefault(d.d, []).append((d.s, d))
        adj.setdefault(d.s, []).append((d.d, d))
    nodes = sorted({n for d in sub.devices for n in (d.d, d.s, d.g)} - set(fixed) - set(steps[0]))
    v: dict = {n: None for n in nodes}

    def on(d, v):
        g = v.get(d.g)
        return g is not None and (g == 1 if d.polarity == "n" else g == 0)

    def reach(n, v, weak_ok):
        seen, stack, vals = {n}, [n], set()
        while stack:
            m = stack.pop()
            for other, d in adj.get(m, []):
                if other in seen or not on(d, v) or (d.l > lmin and not weak_ok):
                    continue
                seen.add(other)
                if other in fixed or other in inputs:
                    vals.add(v[other])
                else:
                    stack.append(other)
        return vals

    float_now: set = set()
    for inputs in steps:
        v.update(fixed)
        v.update(inputs)
        for _ in range(4 * len(nodes) + 4):
            new, float_now = {}, set()
            for n in nodes:
                vals = reach(n, v, False) or reach(n, v, True)
                if not vals:
                    float_now.add(n)
                    new[n] = v[n]
                else:
                    new[n] = vals.pop() if len(vals) == 1 else None
            if all(new[n] == v[n] for n in nodes):
                break
            v.update(new)
    return sorted(float_now)


def states(cf, vdd: float) -> list[State]:
    """Every input state of a combinational cell; every stored state of a sequential one."""
    import itertools

    from ..views.function import SwitchSim, evaluate

    if not cf.sequential:
        out = []
        sim = SwitchSim(cf.subckt, cf.inputs) if cf.subckt is not None else None
        for bits in itertools.product((0, 1), repeat=len(cf.inputs)):
            env = dict(zip(cf.inputs, bits))
            quiet = sim is not None and _pullups_quiet(cf.subckt, sim.settle(env))
            out.append(State(" ".join(f"{k}={v}" for k, v in env.items()),
                             {k: f"DC {v * vdd:g}" for k, v in env.items()},
                             {f.output: evaluate(f.expr, env) for f in cf.functions}, quiet=quiet))
        return out
    seq = cf.seq
    d, outs = seq.roles["D"], seq.roles
    others = [p for p in cf.inputs if p not in (d, seq.roles.get("clk"), seq.roles.get("enable"))]
    if others:
        raise LeakageError(f"{cf.name}: inputs {others} besides D and clock/enable are not handled")

    def expect(q):
        e = {}
        if "Q" in outs:
            e[outs["Q"]] = q
        if "QN" in outs:
            e[outs["QN"]] = 1 - q
        return e

    def floating(steps):
        return _floating(cf.subckt, steps) if cf.subckt is not None else []

    res = []
    if seq.kind == "latch":
        en = seq.roles["enable"]
        for dv in (0, 1):   # transparent
            res.append(State(f"{en}=1 {d}={dv} (transparent)", {en: f"DC {vdd:g}", d: f"DC {dv * vdd:g}"},
                             expect(dv), floating=floating([{en: 1, d: dv}])))
        for dv, q in itertools.product((0, 1), repeat=2):
            res.append(State(f"{en}=0 {d}={dv} Q={q}",
                             {en: _pwl(vdd, 1, [(T_EDGE_NS, 0)]), d: _pwl(vdd, q, [(T_D_NS, dv)])},
                             expect(q), stored=True,
                             floating=floating([{en: 1, d: q}, {en: 0, d: q}, {en: 0, d: dv}])))
        return res
    clk = seq.roles["clk"]
    for c, dv, q in itertools.product((0, 1), repeat=3):
        if seq.kind == "dff_dual":
            ck = _pwl(vdd, 1 - c, [(T_EDGE_NS, c)])
            steps = [{clk: 1 - c, d: q}, {clk: c, d: q}, {clk: c, d: dv}]
        elif seq.kind == "dff":
            ck = _pwl(vdd, 0, [(T_EDGE_NS, 1)] + ([(T_EDGE_NS + 1.0, 0)] if c == 0 else []))
            steps = [{clk: 0, d: q}, {clk: 1, d: q}] + ([{clk: 0, d: q}] if c == 0 else []) + [{clk: c, d: dv}]
        else:
            raise LeakageError(f"{cf.name}: sequential kind {seq.kind} not handled")
        res.append(State(f"{clk}={c} {d}={dv} Q={q}", {clk: ck, d: _pwl(vdd, q, [(T_D_NS, dv)])},
                         expect(q), stored=True, floating=floating(steps)))
    return res


# ---------------------------------------------------------------- build, LVS, extraction

def _prepare_one(args) -> list[Prepared]:
    from ..build import build
    spice, out, variants, lp = args
    kinds = dict(VARIANTS, lp=lp)
    res = []
    for v in variants:
        t0 = time.monotonic()
        vout = Path(out) / v
        r = build(Path(spice), vout, **kinds[v])
        name = r.cell.name
        ok, reason = lvs(r.gds, name, r.schematic, Path(out) / "lvs" / name)
        pex = extract_pex(r.gds, name, Path(out) / "pex" / name)
        res.append(Prepared(Path(spice).stem, v, name, str(pex), subckt_ports(pex, name), ok, reason,
                            time.monotonic() - t0))
    return res


def prepare(cells: list[Path], out: Path, variants=tuple(VARIANTS), jobs: int = 1,
            nmos_l: int = NMOS_L, select: str = NMOS_SELECT) -> list[Prepared]:
    """Build, LVS and extract every cell in every version (in parallel over cells)."""
    lp = {"nmos_l": nmos_l, "select": select}
    args = [(str(c), str(out), tuple(variants), lp) for c in cells]
    if jobs <= 1:
        lists = [_prepare_one(a) for a in args]
    else:
        with ProcessPoolExecutor(jobs) as ex:
            lists = list(ex.map(_prepare_one, args))
    return [p for lst in lists for p in lst]


# ---------------------------------------------------------------- the deck

@dataclass
class Inst:
    idx: int
    prep: Prepared
    state: State


def instances(preps: list[Prepared], cell_states: dict[str, list[State]]) -> list[Inst]:
    out = []
    for p in preps:
        for s in cell_states[p.base]:
            out.append(Inst(len(out), p, s))
    return out


def _corner_netlist(insts: list[Inst], corner: str, states_for: dict) -> str:
    section, vdd, temp = CORNERS[corner]
    lib = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [f"* leakage, corner {corner}: {len(insts)} instances, each with its own supply sources",
             f".lib {lib} {section}", f".temp {temp:g}"]
    for pex in sorted({i.prep.pex for i in insts}):
        lines.append(f".include {pex}")
    saves = []
    for i in insts:
        k = i.idx
        st = states_for[(i.prep.base, i.state.name)][corner]
        node = {}
        for r, v in zip(RAILS, (vdd, vdd, 0.0, 0.0)):
            node[r] = f"{r.lower()}_{k}"
            lines.append(f"V{r.lower()}_{k} {node[r]} 0 DC {v:g}")
            saves.append(f"i(v{r.lower()}_{k})")
        for port, val in st.sources.items():
            node[port] = f"in{k}_{port}"
            lines.append(f"Vin{k}_{port} {node[port]} 0 {val}")
            saves.append(f"i(vin{k}_{port})")
        for port in st.expect:
            node[port] = f"out{k}_{port}"
            saves.append(f"v(out{k}_{port})")
        missing = [p for p in i.prep.ports if p not in node]
        if missing:
            raise LeakageError(f"{i.prep.cell}: extracted ports {missing} have no connection")
        lines.append(f"X{k} {' '.join(node[p] for p in i.prep.ports)} {i.prep.cell}")
    for lnm in REF_L:   # one off nfet per length (W = 1 um, Vds = VDD): why L = NMOS_L (see the report)
        lines += [f"Vref_l{lnm} dref_l{lnm} 0 DC {vdd:g}",
                  f"Xref_l{lnm} dref_l{lnm} 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l={lnm / 1000:g}"]
        saves.append(f"i(vref_l{lnm})")
    lines += [".save " + " ".join(saves[j:j + 8]) for j in range(0, len(saves), 8)]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _tag(corner: str, gmin: float, analysis: str) -> str:
    return f"{analysis}_{corner}_g{abs(int(round(math.log10(gmin))))}"


def write_deck(insts: list[Inst], states_for: dict, work: Path, corners=tuple(CORNERS),
               gmin: float = GMIN, gmin_check=GMIN_CHECK, gmin_default: float | None = GMIN_DEFAULT) -> Path:
    """The corner netlists and the driver deck that runs them all in one ngspice process."""
    work.mkdir(parents=True, exist_ok=True)
    # one thread: ngspice's second OpenMP thread spins and takes a core from the other runs
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    ctl = ["* leakage driver: one ngspice process, every corner, every gmin", ".control",
           "set num_threads=1", "set filetype=ascii"]
    for c in corners:
        (work / f"leak_{c}.cir").write_text(_corner_netlist(insts, c, states_for))
        ctl.append(f"source leak_{c}.cir")
        runs = [(gmin, True)] + [(g, True) for g in gmin_check]
        for g, tran in runs:
            ctl += [f"option gmin={g:g} abstol={ABSTOL:g} method={METHOD} klu itl1={ITL1}", "op", f"write {_tag(c, g, 'op')}.raw"]
            if tran:
                ctl += [f"tran 0.02n {T_END_NS:g}n {T_MID_NS - 1:g}n {TMAX_NS:g}n",
                        f"write {_tag(c, g, 'tran')}.raw"]
        if gmin_default:
            ctl += [f"option gmin={gmin_default:g} abstol=1e-12", "op",
                    f"write {_tag(c, gmin_default, 'op')}.raw"]
    ctl += ["quit", ".endc", ".end"]
    deck = work / "leakage_run.sp"
    deck.write_text("\n".join(ctl) + "\n")
    return deck


def read_raw(path: Path, at: float | None = None) -> dict[str, float]:
    """Last point (or the point nearest time `at`) of every vector of an ASCII rawfile (lower-case names)."""
    lines = Path(path).read_text().splitlines()
    nvars = next(int(l.split(":")[1]) for l in lines if l.startswith("No. Variables:"))
    vi = lines.index("Variables:")
    names = [lines[vi + 1 + j].split()[1].lower() for j in range(nvars)]
    di = lines.index("Values:")
    vals: list[str] = []
    for l in lines[di + 1:]:
        vals += l.split()
    # points: index value, then nvars-1 values
    npts = len(vals) // (nvars + 1)
    k = npts - 1
    if at is not None and names[0] == "time":
        k = min(range(npts), key=lambda j: abs(float(vals[j * (nvars + 1) + 1]) - at))
    last = vals[k * (nvars + 1):(k + 1) * (nvars + 1)]
    return {n: float(v.split(",")[0]) for n, v in zip(names, last[1:])}


def _cur(raw: dict, src: str) -> float:
    src = src.lower()
    for key in (f"i({src})", f"{src}#branch"):
        if key in raw:
            return raw[key]
    raise LeakageError(f"no current of {src} in the results")


def collect(insts: list[Inst], states_for: dict, work: Path, corners, gmins, gmin_default) -> list[Point]:
    pts = []
    for c in corners:
        vdd = CORNERS[c][1]
        runs = [(g, a) for g in gmins for a in ("op", "tran")] + ([(gmin_default, "op")] if gmin_default else [])
        for g, a in runs:
            raw = read_raw(work / f"{_tag(c, g, a)}.raw")
            mid = read_raw(work / f"{_tag(c, g, a)}.raw", at=T_MID_NS * 1e-9) if a == "tran" else raw
            for i in insts:
                k = i.idx
                st = states_for[(i.prep.base, i.state.name)][c]
                rails = {r: _cur(raw, f"v{r.lower()}_{k}") for r in RAILS}
                rails["VPWR"], rails["VPB"] = -rails["VPWR"], -rails["VPB"]
                inputs = -sum(_cur(raw, f"vin{k}_{p}") for p in st.sources)
                volts = {p: raw[f"v(out{k}_{p})".lower()]
                         for p in st.expect}
                ok = all(abs(volts[p] - lv * vdd) < 0.1 * vdd for p, lv in st.expect.items())
                if a == "op" and st.stored:
                    ok = True   # an .op does not hold a stored value; only the transient counts
                tot_mid = -_cur(mid, f"vvpwr_{k}") - _cur(mid, f"vvpb_{k}")
                tot = rails["VPWR"] + rails["VPB"]
                drift = (tot - tot_mid) / abs(tot) if tot else 0.0
                pts.append(Point(i.prep.base, i.state.name, i.prep.variant, c, g, a, rails, inputs, ok, volts,
                                 drift))
    return pts


@dataclass
class Run:
    preps: list[Prepared]
    points: list[Point]
    states: dict[str, list[str]]
    stored: dict[str, list[str]]
    quiet: dict[str, list[str]]
    dynamic: dict[str, dict[str, list[str]]]   # cell -> state -> floating nets (dynamic storage)
    corners: list[str]
    gmin: float
    gmin_check: list[float]
    gmin_default: float | None
    seconds_prepare: float
    seconds_sim: float
    n_instances: int
    deck: str
    ref: dict = field(default_factory=dict)   # corner -> {L nm: off current of a W=1 um nfet (A)}
    nmos_l: int = NMOS_L
    select: str = NMOS_SELECT

    def figure(self, base, state, variant, corner, gmin=None, analysis="tran") -> Point:
        g = self.gmin if gmin is None else gmin
        for p in self.points:
            if (p.base, p.state, p.variant, p.corner, p.analysis) == (base, state, variant, corner, analysis) \
                    and abs(p.gmin - g) <= 1e-3 * g:
                return p
        raise KeyError((base, state, variant, corner, g, analysis))


def cell_function(sp: Path):
    """The cell's function header (every cell of cells/ carries one)."""
    from ..views.function import read_function
    return read_function(sp)


def simulate(preps: list[Prepared], cells: list[Path], work: Path, corners=tuple(CORNERS), gmin: float = GMIN,
             gmin_check=GMIN_CHECK, gmin_default: float | None = GMIN_DEFAULT) -> tuple[list[Point], dict, int, str, dict]:
    cell_states = {}
    states_for = {}
    for sp in cells:
        cf = cell_function(sp)
        per = {c: states(cf, CORNERS[c][1]) for c in corners}
        cell_states[Path(sp).stem] = per[corners[0]]
        for c in corners:
            for s in per[c]:
                states_for.setdefault((Path(sp).stem, s.name), {})[c] = s
    insts = instances(preps, cell_states)
    deck = write_deck(insts, states_for, work, corners, gmin, gmin_check, gmin_default)
    for f in work.glob("*.raw"):
        f.unlink()
    log = run([need("ngspice"), "-b", deck.name], work, timeout=3600)   # hang guard: the deck runs in minutes
    if re.search(r"(?i)\berror\b|could not find a valid modelname|singular matrix|timestep too small", log):
        bad = [l for l in log.splitlines() if re.search(r"(?i)error|valid modelname|singular|timestep too", l)]
        raise ToolError(f"ngspice reported: {bad[:3]} (see {work}/ngspice.log)")
    pts = collect(insts, states_for, work, corners, (gmin, *gmin_check), gmin_default)
    ref = {}
    for c in corners:
        raw = read_raw(work / f"{_tag(c, gmin, 'op')}.raw")
        ref[c] = {lnm: -_cur(raw, f"vref_l{lnm}") for lnm in REF_L}
    return pts, cell_states, len(insts), str(deck), ref


def leakage(cells: list[Path], out: Path, corners=tuple(CORNERS), jobs: int = 1, gmin: float = GMIN,
            gmin_check=GMIN_CHECK, gmin_default: float | None = GMIN_DEFAULT,
            nmos_l: int = NMOS_L, select: str = NMOS_SELECT) -> Run:
    cells = [Path(c) for c in cells]
    t0 = time.monotonic()
    preps = prepare(cells, out, jobs=jobs, nmos_l=nmos_l, select=select)
    t1 = time.monotonic()
    bad = [p for p in preps if not p.lvs_ok]
    if bad:
        raise LeakageError("LVS does not match: " + "; ".join(f"{p.cell}: {p.lvs_reason}" for p in bad))
    pts, cell_states, n, deck, ref = simulate(preps, cells, Path(out) / "sim", list(corners), gmin, gmin_check,
                                         gmin_default)
    t2 = time.monotonic()
    states_names = {b: [s.name for s in ss] for b, ss in cell_states.items()}
    stored = {b: [s.name for s in ss if s.stored] for b, ss in cell_states.items()}
    quiet = {b: [s.name for s in ss if s.quiet] for b, ss in cell_states.items()}
    dynamic = {b: {s.name: s.floating for s in ss if s.floating} for b, ss in cell_states.items()}
    r = Run(preps, pts, states_names, stored, quiet, dynamic, list(corners), gmin, list(gmin_check), gmin_default,
            t1 - t0, t2 - t1, n, deck, ref, nmos_l, select)
    (Path(out) / "leakage.json").write_text(json.dumps(
        {"preps": [asdict(p) for p in preps], "points": [asdict(p) for p in pts],
         "seconds_prepare": r.seconds_prepare, "seconds_sim": r.seconds_sim}, indent=1))
    return r


# ---------------------------------------------------------------- checks

def violations(r: Run) -> list[str]:
    """Every (cell, state, corner) where the hvt total is not below the svt total.

    Exception (see ties()): in a state where, at switch level, every pull-up is on or has
    no voltage across it (e.g. nand2 with the output high), the pull-up threshold does not
    enter the leakage; there hvt and svt need only be equal within TIE_REL."""
    out = []
    for base, names in r.states.items():
        for s in names:
            for c in r.corners:
                h = r.figure(base, s, "hvt", c)
                sv = r.figure(base, s, "svt", c)
                if h.total < sv.total:
                    continue
                if s in r.quiet[base] and abs(sv.total - h.total) <= TIE_REL * abs(h.total) + TIE_ABS:
                    continue
                out.append(f"{base} [{s}] {c}: hvt {fmt(h.total)} is not below svt {fmt(sv.total)}")
    return out


def ties(r: Run) -> list[tuple[str, str, str, float]]:
    """(cell, state, corner, svt/hvt - 1) of the quiet states (no pull-up leakage path)."""
    out = []
    for base, names in r.quiet.items():
        for s in names:
            for c in r.corners:
                h = r.figure(base, s, "hvt", c).total
                out.append((base, s, c, r.figure(base, s, "svt", c).total / h - 1))
    return out


def unsettled(r: Run) -> list[Point]:
    """Stored states whose total still moves by more than SETTLE_TOL over the second half of the hold."""
    return [p for p in r.points if p.analysis == "tran" and abs(p.gmin - r.gmin) <= 1e-3 * r.gmin
            and p.state in r.stored[p.base] and abs(p.drift) > SETTLE_TOL]


def lost_states(r: Run) -> list[str]:
    return [f"{p.base}/{p.variant} [{p.state}] {p.corner}: "
            + ", ".join(f"{k} = {v:.3f} V" for k, v in p.out_volts.items()) + " at the end of the hold"
            for p in r.points if p.analysis == "tran" and abs(p.gmin - r.gmin) <= 1e-3 * r.gmin and not p.out_ok]


def gmin_change(r: Run, g_other: float, settled_only: bool = True) -> dict:
    """Largest relative change of the totals (and largest absolute change of any rail) vs gmin g_other.

    settled_only leaves out the states with dynamic storage (Run.dynamic) and those listed by
    unsettled(): their current depends on the level a floating node was left at (charge
    sharing, clock feed-through) and on how leakage moves it, which any perturbation changes."""
    worst_rel, where, worst_abs, where_abs = 0.0, "", 0.0, ""
    worst_big, where_big = 0.0, ""
    skip = {(p.base, p.state, p.variant, p.corner) for p in unsettled(r)} if settled_only else set()
    if settled_only:
        skip |= {(p.base, p.state, p.variant, p.corner) for p in r.points if p.state in r.dynamic[p.base]}
    for p in r.points:
        if p.analysis != "tran" or abs(p.gmin - r.gmin) > 1e-3 * r.gmin:
            continue
        if (p.base, p.state, p.variant, p.corner) in skip:
            continue
        q = r.figure(p.base, p.state, p.variant, p.corner, g_other)
        rel = abs(q.total - p.total) / abs(p.total)
        if rel > worst_rel:
            worst_rel, where = rel, f"{p.base}/{p.variant} [{p.state}] {p.corner}"
        if abs(p.total) >= 1e-12 and rel > worst_big:
            worst_big, where_big = rel, f"{p.base}/{p.variant} [{p.state}] {p.corner}"
        for rail in RAILS:
            d = abs(q.rails[rail] - p.rails[rail])
            if d > worst_abs:
                worst_abs, where_abs = d, f"{p.base}/{p.variant} [{p.state}] {p.corner} {rail}"
    return {"gmin": g_other, "max_rel_total": worst_rel, "where": where, "max_abs_rail": worst_abs,
            "where_abs": where_abs, "max_rel_total_1pA": worst_big, "where_1pA": where_big}


def tran_vs_op(r: Run) -> dict:
    """Largest relative difference of the totals, end of transient vs .op, for combinational states."""
    worst, where = 0.0, ""
    for p in r.points:
        if p.analysis != "tran" or abs(p.gmin - r.gmin) > 1e-3 * r.gmin or p.state in r.stored[p.base]:
            continue
        q = r.figure(p.base, p.state, p.variant, p.corner, analysis="op")
        rel = abs(q.total - p.total) / abs(p.total)
        if rel > worst:
            worst, where = rel, f"{p.base}/{p.variant} [{p.state}] {p.corner}"
    return {"max_rel": worst, "where": where}


def default_gmin_inflation(r: Run) -> dict:
    """Range of op(default gmin) / op(GMIN) over the combinational states."""
    ratios = []
    for p in r.points:
        if p.analysis != "op" or r.gmin_default is None or abs(p.gmin - r.gmin_default) > 1e-3 * r.gmin_default:
            continue
        if p.state in r.stored[p.base]:
            continue
        q = r.figure(p.base, p.state, p.variant, p.corner, analysis="op")
        ratios.append((p.total / q.total, p.corner))
    out = {}
    for c in r.corners:
        rs = [x for x, cc in ratios if cc == c]
        if rs:
            out[c] = (min(rs), max(rs))
    return out


def fmt(i: float) -> str:
    a = abs(i)
    if a < 1e-9:
        return f"{i * 1e12:.3g} pA"
    if a < 1e-6:
        return f"{i * 1e9:.3g} nA"
    return f"{i * 1e6:.3g} uA"
