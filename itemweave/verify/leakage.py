"""Supply leakage of every cell, from its extracted layout, in every input / stored state, at its
steady state with the clock stopped (Specification S11.2: what a sleep-heavy hub buys on).

Pipeline (scripts/leakage.py, ``make leakage``):

1. :func:`prepare` builds each cell in each version (``VARIANTS``: hvt pull-ups = the library,
   svt pull-ups = sky130_iw_sc_hdsvt, long-L pull-downs = sky130_iw_sc_hdlp), runs LVS on each
   (must match) and extracts each from its GDS with parasitic C (Magic); :func:`prepare_kit`
   extracts the kit's cell of the same function and drive (verify.kit.kit_counterpart) from the
   kit's GDS the same way, as the reference ("kit" version).
2. One netlist per run holds every (cell, version, state) as its own instance with its own four
   supply sources (VPWR, VPB, VGND, VNB) and input sources; a source per rail per instance
   measures that rail's current.  A run is (sleep corner, model file, gmin, step): ``sims``.
   The main runs are each sleep corner (models.SLEEP_CORNERS: tt 25 C, ff 125 C) with each of
   the kit's two model files (models.MODEL_SETS) at ``GMIN``; the check runs repeat them at
   ``GMIN_CHECK`` and with a FINE times finer step.  One ngspice process with one thread per
   run, the runs in parallel (``jobs``), each in its own folder.
3. States.  Combinational cells: every input combination, DC sources.  Sequential cells
   (``* @seq``): every stored value Q in every static input combination of the hold (clock or
   enable, and D): the transient establishes the state (D = Q, the capturing clock edge or the
   closing enable edge, then D moves to its final value) and the inputs then stay static.  The
   currents and the outputs are read after each hold of the corner (``SleepCorner.holds``, time
   since the last input change; 100 ns to 100 ms at tt 25 C, 1 us to 10 ms at ff 125 C) in the
   same transient, whose largest step is the longest hold / STEP_DIV with PER_DECADE breakpoints
   per decade after the last edge (models.breakpoints; a dummy PWL source puts them in).
   (An ``.op`` cannot hold a stored value: its solution of a bistable cell is arbitrary, and
   ``.ic`` / ``.nodeset`` would need the storage nets, which the extraction names by position.)
   States that leave a storage net held by charge alone (switch level, :func:`_floating`) are
   marked dynamic.
4. The figure of a state (:meth:`Run.figure`): for each model file, the largest total over the
   holds at which the state is still held (outputs within 10 % of VDD of the intended level);
   of the two files the larger.  A state is *lost* at the first hold at which a file finds an
   output wrong (the report names the hold and the file); *not settled* when its total still
   moves by more than models.SETTLE_TOL between the last two holds.
5. gmin: the default 1e-12 S puts ~1.8 pA across every junction, as large as the figures; the
   figures are taken at ``GMIN``, checked at ``GMIN_CHECK`` (:func:`change`), and one `.op` at
   the default shows the inflation.

Currents are positive as drawn from the supply: ``total = I(VPWR) + I(VPB)`` (what the supply
delivers), ``VGND`` / ``VNB`` = current flowing out of the cell into that rail.  The input
sources carry the rest of Kirchhoff's balance (gate / pass-gate leakage).
"""
from __future__ import annotations

import array
import json
import math
import re
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from ..models import (FINE, MODEL_SETS, PER_DECADE, SETTLE_TOL, SLEEP_CORNERS, STEP_DIV, breakpoints, hold_label,
                      model_include)
from .kit import KIT_SEQ_KIND, kit_counterpart, write_kit_gds
from .lvs import extract_pex, lvs, subckt_ports
from .ngspice import spice_folder
from .tools import ToolError, need, run

# version -> keyword arguments of itemweave.build.build
NMOS_L = 180          # nm, long-L pull-downs (why not 250: reports/leakage.md, Method)
NMOS_SELECT = "all"   # every nfet (see reports/leakage.md for why not 'stack')
VARIANTS = {"hvt": {}, "svt": {"pullup_vt": "svt"}, "lp": {"nmos_l": NMOS_L, "select": NMOS_SELECT}}
KIT = "kit"           # the version name of the kit's same-function cells
CORNERS = SLEEP_CORNERS   # "tt" / "ff" -> models.SleepCorner
GMIN = 1e-16          # S, the reported figures
GMIN_CHECK = 1e-17    # S, repeated to show the figures do not move
GMIN_DEFAULT = 1e-12  # S, ngspice default: one .op only, to show the inflation
ABSTOL = 1e-16        # A, Newton current tolerance (default 1e-12 is a picoamp; 1e-18 stalls the transient)
SLEW_NS = 0.05
T_EDGE_NS = 2.0       # capturing edge (or closing enable)
T_D_NS = 4.0          # D moves to its final value
T_LAST = (T_D_NS + SLEW_NS) * 1e-9   # s, the last input change: holds count from here
TSTEP_NS = (0.02, 0.01, 0.05)   # first transient step (the edges), in the order tried: ngspice sometimes stops
                      # with "timestep too small" (inv_4, tt, ngspice models, the finer step: at its first time
                      # point) with one of them and not with the next; the figures, read 100 ns and more after
                      # the last edge, do not depend on it (the runs that needed another are named in the report)
ITL1 = 500            # .op Newton iterations before gmin/source stepping (stepping to 1e-16 S is slow)
METHOD = "gear"       # trapezoidal integration rings in the source currents (uA-size spikes)
LEVEL_TOL = 0.1       # an output within this fraction of VDD of its intended level holds the state
TIE_REL = 0.01        # hvt and svt equal within this (relative) ...
TIE_ABS = 1e-15       # ... plus this (A, about the solver noise of femtoampere figures) where no pull-up leaks
BIG = 1e-12           # A: the gmin and step checks quote the largest change among totals of at least this
STEP_TOL = 0.01       # the finer-step runs may move a settled figure of at least BIG by this much (relative)
RAILS = ("VPWR", "VPB", "VGND", "VNB")
REF_L = (150, 180, 250, 500)   # nm: reference off nfets, W = 1 um, in every main netlist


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
    base: str                      # library cell name (hvt); for the kit version: our cell it stands beside
    variant: str                   # hvt / svt / lp / kit
    cell: str                      # this version's cell name
    pex: str                       # extracted netlist
    ports: list[str]               # Magic's port order
    lvs_ok: bool
    lvs_reason: str
    seconds: float


@dataclass(frozen=True)
class Sim:
    """One ngspice run: one cell (every version of it and its kit cell) at a sleep corner with one model
    file at one gmin and step.  (One netlist of every cell was tried: its shared time step follows every
    cell's events, and it ran more than 10x longer than the cells one by one.)"""
    corner: str
    models: str
    gmin: float = GMIN
    fine: bool = False
    group: str = ""                # our cell

    @property
    def main(self) -> bool:
        return self.gmin == GMIN and not self.fine

    @property
    def kind(self) -> str:
        return f"{self.corner}_{self.models}_g{abs(int(round(math.log10(self.gmin))))}" + ("_fine" if self.fine else "")

    @property
    def tag(self) -> str:
        return f"{self.group.split('__')[-1]}_{self.kind}" if self.group else self.kind


@dataclass
class Point:
    base: str
    state: str
    variant: str
    corner: str
    models: str
    gmin: float
    fine: bool
    analysis: str                  # "tran" or "op"
    hold: float | None             # s after the last input change (tran), None (op)
    rails: dict[str, float]        # rail -> current (A), sign as in the module doc
    inputs: float                  # A, delivered by the input sources together
    out_ok: bool
    out_volts: dict[str, float] = field(default_factory=dict)

    @property
    def total(self) -> float:
        return self.rails["VPWR"] + self.rails["VPB"]


@dataclass
class Figure:
    """The published figures of one (cell, state, version, corner), from the main runs."""
    value: float | None            # A, the steady figure: the total at the last hold, the larger of the model
                                   # files; None when the state is lost in either file
    models: str                    # the file that gave `value` (or `budget` when lost)
    budget: float                  # A, the largest total over the holds at which the state is held, the larger
                                   # of the files (what the Liberty carries for a state that is lost or not
                                   # settled; a settled one it gives its steady value); lost before the first hold in
                                   # every file: the largest first-hold reading
    budget_models: str
    budget_hold: float
    lost: tuple | None             # (hold, model file) of the earliest loss, or None
    moved: dict                    # model file -> relative change between the last two holds
    per: dict                      # model file -> [(hold, total, held)]

    @property
    def settled(self) -> bool:
        return self.lost is None and all(abs(m) <= SETTLE_TOL for m in self.moved.values())

    @property
    def status(self) -> str:
        if self.lost:
            return f"lost at {hold_label(self.lost[0])} ({self.lost[1]})"
        bad = {m: x for m, x in self.moved.items() if abs(x) > SETTLE_TOL}
        if bad:
            m, x = max(bad.items(), key=lambda kv: abs(kv[1]))
            return f"not settled ({x * 100:+.0f} % over the last hold, {m})"
        return ""

    def text(self) -> str:
        """The figure as a table shows it: the steady value, or the value before the loss, marked."""
        if self.lost:
            return f"lost at {hold_label(self.lost[0])} ({self.lost[1]}; {fmt(self.budget)} before)"
        return fmt(self.value) + ("" if self.settled else " (not settled)")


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


def _prepare_kit_one(args) -> Prepared:
    base, out = args
    t0 = time.monotonic()
    kcell = kit_counterpart(base)
    gds = write_kit_gds(kcell, Path(out) / "kit" / kcell)
    pex = extract_pex(gds, kcell, Path(out) / "pex" / kcell)
    return Prepared(base, KIT, kcell, str(pex), subckt_ports(pex, kcell), True, "kit cell (not checked)",
                    time.monotonic() - t0)


def prepare(cells: list[Path], out: Path, variants=tuple(VARIANTS), jobs: int = 1,
            nmos_l: int = NMOS_L, select: str = NMOS_SELECT, kit: bool = True) -> list[Prepared]:
    """Build, LVS and extract every cell in every version, and extract each cell's kit counterpart
    (in parallel over cells)."""
    lp = {"nmos_l": nmos_l, "select": select}
    args = [(str(c), str(out), tuple(variants), lp) for c in cells]
    kargs = [(Path(c).stem, str(out)) for c in cells] if kit else []
    with ProcessPoolExecutor(max(1, jobs)) as ex:
        lists = list(ex.map(_prepare_one, args))
        kits = list(ex.map(_prepare_kit_one, kargs))
    return [p for lst in lists for p in lst] + kits


# ---------------------------------------------------------------- the decks

@dataclass
class Inst:
    idx: int
    prep: Prepared
    state: State


def kit_function(cf, kit_cell: str):
    """Our cell's function as the kit cell of the same function has it: the same ports and states;
    a sequential kit cell is written as its own kind (dfxtp: single-edge), and no switch-level
    analysis (the kit's schematic is not ours to read)."""
    seq = cf.seq
    if seq is not None:
        func = kit_cell.split("__", 1)[1].rpartition("_")[0]
        kind = KIT_SEQ_KIND.get(func)
        if kind is None:
            raise LeakageError(f"{kit_cell}: no sequential kind known for the kit's {func}")
        seq = replace(seq, kind=kind)
    return replace(cf, name=kit_cell, seq=seq, subckt=None)


def instances(preps: list[Prepared], cell_states: dict[tuple[str, str], list[State]]) -> list[Inst]:
    """cell_states: (base, 'ours' or 'kit') -> states."""
    out = []
    for p in preps:
        for s in cell_states[(p.base, KIT if p.variant == KIT else "ours")]:
            out.append(Inst(len(out), p, s))
    return out


_MODEL_LINES: dict = {}


def model_line(models: str, corner: str, pex_files, folder: Path) -> str:
    """The model line of a run: the reduced file of the devices its netlists use (every run also has the
    reference nfets), written once into `folder` and computed once per (file, corner, devices)."""
    from ..charlib.spice import devices_of
    devs = frozenset(d for f in pex_files for d in devices_of(f)) | {"sky130_fd_pr__nfet_01v8"}
    key = (models, CORNERS[corner].process, devs, str(folder))
    if key not in _MODEL_LINES:
        _MODEL_LINES[key] = model_include(models, CORNERS[corner].process, set(devs), folder)
    return _MODEL_LINES[key]


def t_end(corner: str) -> float:
    return T_LAST + max(CORNERS[corner].holds)


def hold_times(corner: str) -> list[float]:
    return [T_LAST + h for h in CORNERS[corner].holds]


def netlist(insts: list[Inst], sim: Sim, work: Path) -> str:
    c = CORNERS[sim.corner]
    vdd = c.vdd
    pexs = sorted({i.prep.pex for i in insts})
    lines = [f"* leakage, {c.label}, {sim.models} models, gmin {sim.gmin:g}{', fine step' if sim.fine else ''}: "
             f"{len(insts)} instances, each with its own supply sources",
             model_line(sim.models, sim.corner, pexs, work.parent.parent / "models"),
             f".temp {c.temp:g}"]
    lines += [f".include {pex}" for pex in pexs]
    saves = []
    for i in insts:
        k = i.idx
        node = {}
        for r, v in zip(RAILS, (vdd, vdd, 0.0, 0.0)):
            node[r] = f"{r.lower()}_{k}"
            lines.append(f"V{r.lower()}_{k} {node[r]} 0 DC {v:g}")
            saves.append(f"i(v{r.lower()}_{k})")
        for port, val in i.state.sources.items():
            node[port] = f"in{k}_{port}"
            lines.append(f"Vin{k}_{port} {node[port]} 0 {val}")
            saves.append(f"i(vin{k}_{port})")
        for port in i.state.expect:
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
    # breakpoints: a log grid after the last edge and every hold's end exactly (a source driving nothing)
    per = PER_DECADE * (FINE if sim.fine else 1)
    # (times in whole picoseconds, strictly increasing: PWL refuses repeated time points)
    bps = sorted({round(t * 1e12) for t in breakpoints(T_LAST, t_end(sim.corner), per) + hold_times(sim.corner)})
    lines.append("Vbp bp 0 PWL(0 0 " + " ".join(f"{t}p 0" for t in bps if t > 0) + ")")
    lines.append("Rbp bp 0 1k")
    lines += [".save " + " ".join(saves[j:j + 8]) for j in range(0, len(saves), 8)]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def deck(insts: list[Inst], sim: Sim, work: Path) -> Path:
    """The netlist and its driver for one run, in `work` (the run's own folder)."""
    spice_folder(work)
    (work / "leak.cir").write_text(netlist(insts, sim, work))
    hold = max(CORNERS[sim.corner].holds)
    tmax = hold / (STEP_DIV * (FINE if sim.fine else 1))
    opt = f"option gmin={sim.gmin:g} abstol={ABSTOL:g} method={METHOD} klu itl1={ITL1}"
    ctl = [f"* leakage driver: {sim.tag}", ".control", "set num_threads=1", "set filetype=binary",
           "source leak.cir", opt]
    if sim.main:
        ctl += ["op", "write op.raw", f"option gmin={GMIN_DEFAULT:g} abstol=1e-12", "op", "write opdef.raw", opt]
    ctl += [f"tran {TSTEP_NS[0]:g}n {t_end(sim.corner):.6e} 0 {tmax:.6e}", "write tran.raw", "quit", ".endc", ".end"]
    d = work / "leak_run.sp"
    d.write_text("\n".join(ctl) + "\n")
    return d


def _run_sim(args) -> tuple[str, float, float]:
    """Run one deck; on ngspice's 'timestep too small', again with the next first step of TSTEP_NS.
    Returns (deck, seconds, first step used in ns)."""
    deck_path, = args
    deck_path = Path(deck_path)
    t0 = time.monotonic()
    text = deck_path.read_text()
    for k, tstep in enumerate(TSTEP_NS):
        deck_path.write_text(re.sub(r"^tran \S+ ", f"tran {tstep:g}n ", text, flags=re.M))
        for f in deck_path.parent.glob("*.raw"):
            f.unlink()
        # hang guard only: the longest run takes minutes
        log = run([need("ngspice"), "-b", deck_path.name], deck_path.parent, timeout=4 * 3600)
        bad = [l for l in log.splitlines() if re.search(r"(?i)error|valid modelname|singular|timestep too", l)]
        if not bad:
            return str(deck_path), time.monotonic() - t0, tstep
        too_small = any("timestep too small" in l.lower() for l in bad)
        if not too_small or k == len(TSTEP_NS) - 1:
            raise ToolError(f"ngspice reported: {bad[:3]} (see {deck_path.parent}/ngspice.log)")
    raise AssertionError("unreachable")


# ---------------------------------------------------------------- reading

def read_raw(path: Path, times: list[float] | None = None) -> list[dict[str, float]]:
    """Points of a binary (or ASCII) rawfile: the last point (times None), or for each time the
    point nearest it; vector names lower-case."""
    data = Path(path).read_bytes()
    head_end = data.find(b"Binary:\n")
    ascii_mode = head_end < 0
    if ascii_mode:
        head_end = data.find(b"Values:\n")
    head = data[:head_end].decode(errors="replace").splitlines()
    nvars = next(int(l.split(":")[1]) for l in head if l.startswith("No. Variables:"))
    npts = next(int(l.split(":")[1]) for l in head if l.startswith("No. Points:"))
    vi = head.index("Variables:")
    names = [head[vi + 1 + j].split()[1].lower() for j in range(nvars)]
    if ascii_mode:
        toks = data[head_end + len(b"Values:\n"):].split()
        vals = array.array("d")
        j = 0
        for _ in range(npts):
            j += 1   # point index
            vals.extend(float(toks[j + m].split(b",")[0]) for m in range(nvars))
            j += nvars
    else:
        vals = array.array("d")
        vals.frombytes(data[head_end + len(b"Binary:\n"):head_end + len(b"Binary:\n") + 8 * nvars * npts])
    npts = len(vals) // nvars
    if npts == 0:
        raise LeakageError(f"{path}: no points")
    if times is None:
        rows = [npts - 1]
    else:
        if names[0] != "time":
            raise LeakageError(f"{path}: not a transient")
        t = vals[0::nvars]
        rows = []
        for x in times:
            k = min(range(npts), key=lambda j: abs(t[j] - x))
            if abs(t[k] - x) > 1e-3 * max(x - T_LAST, 1e-12):
                raise LeakageError(f"{path}: no time point at {x:g} s (nearest {t[k]:g} s)")
            rows.append(k)
    return [{n: vals[k * nvars + m] for m, n in enumerate(names)} for k in rows]


def _cur(raw: dict, src: str) -> float:
    src = src.lower()
    for key in (f"i({src})", f"{src}#branch"):
        if key in raw:
            return raw[key]
    raise LeakageError(f"no current of {src} in the results")


def held(volts: dict[str, float], expect: dict[str, int], vdd: float) -> bool:
    """Every output within LEVEL_TOL * VDD of its intended level."""
    return all(abs(volts[p] - lv * vdd) <= LEVEL_TOL * vdd for p, lv in expect.items())


def _points(raw: dict, insts: list[Inst], sim: Sim, analysis: str, hold, gmin: float) -> list[Point]:
    vdd = CORNERS[sim.corner].vdd
    pts = []
    for i in insts:
        k = i.idx
        st = i.state
        rails = {r: _cur(raw, f"v{r.lower()}_{k}") for r in RAILS}
        rails["VPWR"], rails["VPB"] = -rails["VPWR"], -rails["VPB"]
        inputs = -sum(_cur(raw, f"vin{k}_{p}") for p in st.sources)
        volts = {p: raw[f"v(out{k}_{p})".lower()] for p in st.expect}
        ok = held(volts, st.expect, vdd)
        if analysis == "op" and st.stored:
            ok = True   # an .op does not hold a stored value; only the transient counts
        pts.append(Point(i.prep.base, st.name, i.prep.variant, sim.corner, sim.models, gmin, sim.fine, analysis,
                         hold, rails, inputs, ok, volts))
    return pts


def collect(insts: list[Inst], sim: Sim, work: Path) -> list[Point]:
    holds = CORNERS[sim.corner].holds
    rows = read_raw(work / "tran.raw", hold_times(sim.corner))
    pts = []
    for h, raw in zip(holds, rows):
        pts += _points(raw, insts, sim, "tran", h, sim.gmin)
    if sim.main:
        pts += _points(read_raw(work / "op.raw")[0], insts, sim, "op", None, sim.gmin)
        pts += _points(read_raw(work / "opdef.raw")[0], insts, sim, "op", None, GMIN_DEFAULT)
    return pts


def reference(sim: Sim, work: Path) -> dict:
    raw = read_raw(work / "op.raw")[0]
    return {lnm: -_cur(raw, f"vref_l{lnm}") for lnm in REF_L}


# ---------------------------------------------------------------- the run

def sims(corners, models=MODEL_SETS, checks: bool = True, groups=("",)) -> list[Sim]:
    out = []
    for g in groups:
        for c in corners:
            for m in models:
                out.append(Sim(c, m, group=g))
                if checks:
                    out += [Sim(c, m, gmin=GMIN_CHECK, group=g), Sim(c, m, fine=True, group=g)]
    return out


@dataclass
class Run:
    preps: list[Prepared]
    points: list[Point]
    states: dict[str, list[str]]               # our cell -> state names (the kit cell has the same ones)
    stored: dict[str, list[str]]
    quiet: dict[str, list[str]]
    dynamic: dict[str, dict[str, list[str]]]   # cell -> state -> floating nets (dynamic storage)
    corners: list[str]
    models: list[str]
    sims: list[Sim]
    seconds_prepare: float
    seconds_sim: float
    sim_seconds: dict                          # tag -> s
    n_instances: int
    ref: dict = field(default_factory=dict)    # corner -> {L nm: off current of a W=1 um nfet (A)}
    nmos_l: int = NMOS_L
    select: str = NMOS_SELECT
    retried: dict = field(default_factory=dict)   # run tag -> the first step (ns) it needed, when not the first

    def __post_init__(self):
        self._index = {}
        for p in self.points:
            self._index[(p.base, p.state, p.variant, p.corner, p.models, p.gmin, p.fine, p.analysis, p.hold)] = p

    @property
    def variants(self) -> list[str]:
        return list(dict.fromkeys(p.variant for p in self.preps))

    def kit_cell(self, base: str) -> str | None:
        return next((p.cell for p in self.preps if p.base == base and p.variant == KIT), None)

    def point(self, base, state, variant, corner, models, hold, gmin=GMIN, fine=False, analysis="tran") -> Point:
        key = (base, state, variant, corner, models, gmin, fine, analysis, hold)
        if key not in self._index:
            raise KeyError(key)
        return self._index[key]

    def figure(self, base, state, variant, corner, gmin=GMIN, fine=False) -> Figure:
        holds = CORNERS[corner].holds
        per, best, lost, moved = {}, None, None, {}
        for m in self.models:
            seq = []
            for h in holds:
                p = self.point(base, state, variant, corner, m, h, gmin, fine)
                seq.append((h, p.total, p.out_ok))
            per[m] = seq
            first_bad = next((h for h, _, ok in seq if not ok), None)
            if first_bad is not None and (lost is None or first_bad < lost[0]):
                lost = (first_bad, m)
            held = [(h, x) for h, x, _ in seq if first_bad is None or h < first_bad]
            if first_bad is None:
                a, b = seq[-2][1], seq[-1][1]
                moved[m] = (b - a) / abs(b) if b else 0.0
            for h, x in held:
                if best is None or x > best[0]:
                    best = (x, m, h)
        if best is None:   # lost before the first hold in every file: the first hold's largest reading
            x, m = max((per[m][0][1], m) for m in self.models)
            best = (x, m, holds[0])
        if lost:
            value, vm = None, best[1]
        else:
            value, vm = max((per[m][-1][1], m) for m in self.models)
        return Figure(value, vm, best[0], best[1], best[2], lost, moved, per)

    def worst(self, base, variant, corner) -> tuple[str, Figure]:
        """The state with the largest steady figure; a lost state counts as the largest (with its
        reading before the loss), the first lost one if several."""
        figs = [(s, self.figure(base, s, variant, corner)) for s in self.states[base]]
        lost = [sf for sf in figs if sf[1].lost]
        if lost:
            return min(lost, key=lambda sf: sf[1].lost[0])
        return max(figs, key=lambda sf: sf[1].value)


def cell_function(sp: Path):
    """The cell's function header (every cell of cells/ carries one)."""
    from ..views.function import read_function
    return read_function(sp)


def cell_states(cells: list[Path], corner: str, kit: bool = True) -> dict[tuple[str, str], list[State]]:
    vdd = CORNERS[corner].vdd
    out = {}
    for sp in cells:
        cf = cell_function(sp)
        base = Path(sp).stem
        out[(base, "ours")] = states(cf, vdd)
        if kit:
            ks = states(kit_function(cf, kit_counterpart(base)), vdd)
            if [s.name for s in ks] != [s.name for s in out[(base, "ours")]]:
                raise LeakageError(f"{base}: the kit cell's states differ from ours")
            out[(base, KIT)] = ks
    return out


def simulate(preps: list[Prepared], cells: list[Path], work: Path, corners, models=MODEL_SETS, checks: bool = True,
             jobs: int = 1, log=print) -> tuple[list[Point], dict, int, dict, list[Sim], dict]:
    """Every run (cell x corner x model file x check) in a pool of `jobs` processes, one ngspice thread each."""
    kit = any(p.variant == KIT for p in preps)
    groups = [Path(c).stem for c in cells]
    per_corner = {c: cell_states(cells, c, kit) for c in corners}
    todo = sims(corners, models, checks, groups)
    insts = {c: instances(preps, per_corner[c]) for c in corners}
    mine = {(g, c): [i for i in insts[c] if i.prep.base == g] for g in groups for c in corners}
    decks = {s.tag: deck(mine[(s.group, s.corner)], s, work / s.group.split("__")[-1] / s.kind) for s in todo}
    # longest first: the sequential cells, the 100 ms corner, the fine steps
    seq = {g for g in groups for s in per_corner[corners[0]][(g, "ours")] if s.stored}
    order = sorted(todo, key=lambda s: (s.group not in seq, -max(CORNERS[s.corner].holds), not s.fine, s.tag))
    secs, tsteps = {}, {}
    t0 = time.monotonic()
    from concurrent.futures import as_completed
    with ProcessPoolExecutor(max(1, min(jobs, len(order)))) as ex:
        futs = {ex.submit(_run_sim, (str(decks[s.tag]),)): s for s in order}
        for n, f in enumerate(as_completed(futs), 1):
            s = futs[f]
            _, secs[s.tag], tsteps[s.tag] = f.result()
            if n % 10 == 0 or n == len(order):
                log(f"leakage: run {n} of {len(order)} done (last: {s.tag}, {secs[s.tag]:.0f} s; "
                    f"{time.monotonic() - t0:.0f} s elapsed)")
    pts = []
    for s in todo:
        pts += collect(mine[(s.group, s.corner)], s, Path(decks[s.tag]).parent)
    first = {c: next(s for s in todo if s.corner == c and s.main) for c in corners}
    ref = {c: reference(first[c], Path(decks[first[c].tag]).parent) for c in corners}
    retried = {k: v for k, v in tsteps.items() if v != TSTEP_NS[0]}
    return pts, per_corner[corners[0]], sum(len(v) for k, v in mine.items() if k[1] == corners[0]), ref, todo, \
        {"seconds": secs, "retried": retried}


def leakage(cells: list[Path], out: Path, corners=tuple(CORNERS), jobs: int = 1, models=MODEL_SETS,
            checks: bool = True, kit: bool = True, nmos_l: int = NMOS_L, select: str = NMOS_SELECT,
            variants=tuple(VARIANTS), log=print) -> Run:
    cells = [Path(c) for c in cells]
    corners, models = list(corners), list(models)
    t0 = time.monotonic()
    log(f"leakage: step 1 of 2: build + LVS + extraction of {len(cells)} cells x {len(variants)} versions"
        + (" and their kit cells" if kit else ""))
    preps = prepare(cells, out, variants=variants, jobs=jobs, nmos_l=nmos_l, select=select, kit=kit)
    t1 = time.monotonic()
    bad = [p for p in preps if not p.lvs_ok]
    if bad:
        raise LeakageError("LVS does not match: " + "; ".join(f"{p.cell}: {p.lvs_reason}" for p in bad))
    log(f"leakage: step 2 of 2: {len(sims(corners, models, checks, cells))} ngspice runs ({t1 - t0:.0f} s elapsed)")
    pts, cst, n, ref, todo, info = simulate(preps, cells, Path(out) / "sim", corners, models, checks, jobs, log)
    secs = info["seconds"]
    t2 = time.monotonic()
    ours = {b: ss for (b, who), ss in cst.items() if who == "ours"}
    states_names = {b: [s.name for s in ss] for b, ss in ours.items()}
    stored = {b: [s.name for s in ss if s.stored] for b, ss in ours.items()}
    quiet = {b: [s.name for s in ss if s.quiet] for b, ss in ours.items()}
    dynamic = {b: {s.name: s.floating for s in ss if s.floating} for b, ss in ours.items()}
    r = Run(preps, pts, states_names, stored, quiet, dynamic, corners, models, todo, t1 - t0, t2 - t1, secs, n, ref,
            nmos_l, select, info["retried"])
    save(r, cells, Path(out) / "leakage.json")
    return r


def save(r: Run, cells: list[Path], path: Path) -> None:
    """Everything load() needs to give the Run back (for a report written again without simulating)."""
    path.write_text(json.dumps(
        {"cells": [str(c) for c in cells], "preps": [asdict(p) for p in r.preps], "points": [asdict(p) for p in r.points],
         "corners": r.corners, "models": r.models, "sims": [asdict(s) for s in r.sims],
         "seconds_prepare": r.seconds_prepare, "seconds_sim": r.seconds_sim, "sim_seconds": r.sim_seconds,
         "n_instances": r.n_instances, "ref": {c: {str(k): v for k, v in x.items()} for c, x in r.ref.items()},
         "nmos_l": r.nmos_l, "select": r.select, "retried": r.retried}, indent=0))


def load(path: Path) -> Run:
    """The Run a leakage() call saved in `path` (its leakage.json), with the state lists read again from the
    cells' function headers; LeakageError when a cell's states differ from its netlist now."""
    data = json.loads(Path(path).read_text())
    cells = [Path(c) for c in data["cells"]]
    corners = data["corners"]
    cst = cell_states(cells, corners[0], kit=False)
    ours = {b: ss for (b, who), ss in cst.items() if who == "ours"}
    pts = [Point(**p) for p in data["points"]]
    names = {b: [s.name for s in ss] for b, ss in ours.items()}
    seen = {(p.base, p.state) for p in pts if p.variant == "hvt"}
    for b, ss in names.items():
        if {(b, s) for s in ss} != {x for x in seen if x[0] == b}:
            raise LeakageError(f"{path}: the states of {b} differ from its netlist now: run the bench again")
    return Run([Prepared(**p) for p in data["preps"]], pts, names,
               {b: [s.name for s in ss if s.stored] for b, ss in ours.items()},
               {b: [s.name for s in ss if s.quiet] for b, ss in ours.items()},
               {b: {s.name: s.floating for s in ss if s.floating} for b, ss in ours.items()},
               corners, data["models"], [Sim(**s) for s in data["sims"]], data["seconds_prepare"],
               data["seconds_sim"], data["sim_seconds"], data["n_instances"],
               {c: {int(k): v for k, v in x.items()} for c, x in data["ref"].items()}, data["nmos_l"],
               data["select"], data["retried"])


# ---------------------------------------------------------------- checks

def order_breaks(r: Run, settled: bool) -> list[tuple[str, str, str, Figure, Figure]]:
    """(cell, state, corner, hvt figure, svt figure) of every state held in both versions where the hvt
    figure is not below the svt figure: where both versions are settled (settled=True) or where either
    is not (settled=False).  Exception (see ties()): in a state where, at switch level, every pull-up is
    on or has no voltage across it (e.g. nand2 with the output high), the pull-up threshold does not
    enter the leakage; there hvt and svt need only be equal within TIE_REL.  States lost in either
    version are listed by lost_states()."""
    out = []
    for base, names in r.states.items():
        for s in names:
            for c in r.corners:
                h = r.figure(base, s, "hvt", c)
                sv = r.figure(base, s, "svt", c)
                if h.lost or sv.lost:
                    continue
                if (h.settled and sv.settled) != settled:
                    continue
                if h.value < sv.value:
                    continue
                if s in r.quiet[base] and abs(sv.value - h.value) <= TIE_REL * abs(h.value) + TIE_ABS:
                    continue
                out.append((base, s, c, h, sv))
    return out


def order_text(b: tuple) -> str:
    base, s, c, h, sv = b
    tail = "" if h.settled and sv.settled else f" (hvt {h.status or 'settled'}; svt {sv.status or 'settled'})"
    return f"{base} [{s}] {c}: hvt {fmt(h.value)} is not below svt {fmt(sv.value)}{tail}"


def violations(r: Run) -> list[str]:
    """Every (cell, state, corner) where the settled hvt figure is not below the settled svt figure
    (order_breaks); states not settled in either version: drift_order()."""
    return [order_text(b) for b in order_breaks(r, settled=True)]


def drift_order(r: Run) -> list[str]:
    """The same comparison where a version is not settled: a dynamic node still drifting after the last
    hold (the dual-edge flops at tt).  Not a leakage ordering but a fault of the cell; make leakage
    records their number per cell and corner for the unmet list (targets.toml hvt-below-svt)."""
    return [order_text(b) for b in order_breaks(r, settled=False)]


def ties(r: Run) -> list[tuple[str, str, str, float]]:
    """(cell, state, corner, svt/hvt - 1) of the quiet states (no pull-up leakage path)."""
    out = []
    for base, names in r.quiet.items():
        for s in names:
            for c in r.corners:
                h = r.figure(base, s, "hvt", c).value
                out.append((base, s, c, r.figure(base, s, "svt", c).value / h - 1))
    return out


def figures(r: Run, variants=None):
    """(base, state, variant, corner, Figure) of every state."""
    for base, names in r.states.items():
        for v in variants or r.variants:
            for s in names:
                for c in r.corners:
                    yield base, s, v, c, r.figure(base, s, v, c)


def unsettled(r: Run, variants=None) -> list[tuple]:
    return [x for x in figures(r, variants) if not x[4].lost and not x[4].settled]


def lost_states(r: Run, variants=None) -> list[tuple]:
    return [x for x in figures(r, variants) if x[4].lost]


def split_states(sf: list[tuple[str, Figure]]) -> tuple[list, list]:
    """Of [(state, Figure)]: ([(state, Figure)] of the states lost, earliest loss first; [(state,
    Figure)] of the states held but not settled, largest figure first)."""
    lost = sorted([x for x in sf if x[1].lost], key=lambda x: x[1].lost[0])
    moving = sorted([x for x in sf if not x[1].lost and not x[1].settled], key=lambda x: -x[1].value)
    return lost, moving


def lost_and_unsettled(r: Run, base: str, variant: str, corner: str) -> tuple[list, list]:
    """split_states of every state of one cell version at one corner."""
    return split_states([(s, r.figure(base, s, variant, corner)) for s in r.states[base]])


def beside_kit(r: Run, base: str, corner: str, ref: str | None = None) -> dict:
    """Our cell's (hvt) worst state beside the worst state of the kit cell that stands beside `ref`
    (default: beside this cell, its own kit counterpart): {'state', 'fig', 'lost', 'unsettled' (as
    lost_and_unsettled), 'kit' (kit cell name or None), 'kit_state', 'kit_fig', 'ratio' (steady figure
    over the kit's, or None when ours is lost or there is no kit cell)}."""
    s, f = r.worst(base, "hvt", corner)
    lost, moving = lost_and_unsettled(r, base, "hvt", corner)
    out = {"state": s, "fig": f, "lost": lost, "unsettled": moving, "kit": r.kit_cell(ref or base),
           "kit_state": None, "kit_fig": None, "ratio": None}
    if out["kit"]:
        ks, kf = r.worst(ref or base, KIT, corner)
        out.update(kit_state=ks, kit_fig=kf)
        if f.value is not None and kf.value:
            out["ratio"] = f.value / kf.value
    return out


def change(r: Run, gmin: float = GMIN_CHECK, fine: bool = False) -> dict:
    """Largest relative change of the totals of the check run (gmin, or the finer step) against the
    main run, over every cell, version, state, corner, model file and hold at which both runs hold
    the state; among totals of at least BIG, and the largest absolute change of any rail (the
    published figures: figure_change)."""
    worst_rel, where, worst_big, where_big, worst_abs, where_abs = 0.0, "", 0.0, "", 0.0, ""
    n = 0
    for p in r.points:
        if p.analysis != "tran" or p.gmin != GMIN or p.fine or not p.out_ok:
            continue
        try:
            q = r.point(p.base, p.state, p.variant, p.corner, p.models, p.hold, gmin, fine)
        except KeyError:
            continue
        if not q.out_ok:
            continue
        n += 1
        label = f"{p.base}/{p.variant} [{p.state}] {p.corner} {p.models} {hold_label(p.hold)}"
        rel = abs(q.total - p.total) / abs(p.total) if p.total else 0.0
        if rel > worst_rel:
            worst_rel, where = rel, label
        if abs(p.total) >= BIG and rel > worst_big:
            worst_big, where_big = rel, label
        for rail in RAILS:
            d = abs(q.rails[rail] - p.rails[rail])
            if d > worst_abs:
                worst_abs, where_abs = d, f"{label} {rail}"
    return {"gmin": gmin, "fine": fine, "n": n, "max_rel_total": worst_rel, "where": where,
            "max_rel_total_big": worst_big, "where_big": where_big, "max_abs_rail": worst_abs,
            "where_abs": where_abs}


def figure_change(r: Run, gmin: float = GMIN_CHECK, fine: bool = False) -> dict:
    """Largest relative change of the published (steady) figures when the main runs are replaced by
    the check runs (gmin, or the finer step), over the states settled in both; and the number of
    states whose status (lost / not settled / settled) differs between the two."""
    worst, where, n, flips, big, where_big = 0.0, "", 0, [], 0.0, ""
    for base, names in r.states.items():
        for v in r.variants:
            for s in names:
                for c in r.corners:
                    a, b = r.figure(base, s, v, c), r.figure(base, s, v, c, gmin, fine)
                    if a.settled != b.settled or bool(a.lost) != bool(b.lost):
                        flips.append(f"{base}/{v} [{s}] {c}: {a.status or 'settled'} -> {b.status or 'settled'}")
                    if not (a.settled and b.settled):
                        continue
                    n += 1
                    rel = abs(b.value - a.value) / abs(a.value) if a.value else 0.0
                    if rel > worst:
                        worst, where = rel, f"{base}/{v} [{s}] {c} ({fmt(a.value)})"
                    if abs(a.value) >= BIG and rel > big:
                        big, where_big = rel, f"{base}/{v} [{s}] {c} ({fmt(a.value)})"
    return {"n": n, "max_rel": worst, "where": where, "max_rel_big": big, "where_big": where_big, "flips": flips}


def step_problems(r: Run) -> list[str]:
    """Why the time step is not fine enough (empty when it is): a settled figure of at least BIG that
    the FINE runs move by more than STEP_TOL, or a state whose status (lost / not settled / settled)
    the FINE runs change.  Nothing to say when the FINE runs were not made."""
    if not any(s.fine for s in r.sims):
        return []
    fc = figure_change(r, GMIN, fine=True)
    out = [f"status changes with a {FINE}x finer step: {x}" for x in fc["flips"]]
    if fc["max_rel_big"] > STEP_TOL:
        out.append(f"a {FINE}x finer step moves {fc['where_big']} by {fc['max_rel_big'] * 100:.2f} % "
                   f"(limit {STEP_TOL * 100:g} %)")
    return out


def tran_vs_op(r: Run) -> dict:
    """Largest relative difference of the totals, transient at the first hold vs .op, for the
    combinational states (both model files, every version)."""
    worst, where = 0.0, ""
    for p in r.points:
        if p.analysis != "tran" or p.gmin != GMIN or p.fine or p.hold != CORNERS[p.corner].holds[0]:
            continue
        if p.state in r.stored[p.base]:
            continue
        q = r.point(p.base, p.state, p.variant, p.corner, p.models, None, analysis="op")
        rel = abs(q.total - p.total) / abs(q.total)
        if rel > worst:
            worst, where = rel, f"{p.base}/{p.variant} [{p.state}] {p.corner} {p.models}"
    return {"max_rel": worst, "where": where}


def default_gmin_inflation(r: Run) -> dict:
    """corner -> (min, max) of op(default gmin) / op(GMIN) over the combinational states."""
    out = {}
    for c in r.corners:
        rs = []
        for p in r.points:
            if p.analysis != "op" or p.gmin != GMIN_DEFAULT or p.corner != c or p.state in r.stored[p.base]:
                continue
            q = r.point(p.base, p.state, p.variant, p.corner, p.models, None, analysis="op")
            rs.append(p.total / q.total)
        if rs:
            out[c] = (min(rs), max(rs))
    return out


def fmt(i: float | None) -> str:
    if i is None:
        return "-"
    a = abs(i)
    if a < 1e-12:
        return f"{i * 1e15:.3g} fA"
    if a < 1e-9:
        return f"{i * 1e12:.3g} pA"
    if a < 1e-6:
        return f"{i * 1e9:.3g} nA"
    if a < 1e-3:
        return f"{i * 1e6:.3g} uA"
    return f"{i * 1e3:.3g} mA"
