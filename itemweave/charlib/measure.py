"""Measurements: NLDM delay/transition and internal-power tables, pin
capacitance, leakage per state, setup/hold and minimum pulse width.

Conventions (as the kit's Liberty header states them):
* input_net_transition and output transitions are 20 %-80 % times; an input is
  a linear ramp whose 0-100 % time is slew / 0.6 (the kit's "ramp" driver);
* delays are 50 %-50 %; output crossings are found on a cubic through the simulated
  points (waveform.crossing), not by meas's linear interpolation;
* internal energy of an output transition = energy drawn from VPWR in the
  event's window minus C_load * Vdd^2 / 2 (the kit's convention: its fall_power
  of inv_1 goes to -C*Vdd^2/2 at large loads), in pJ (pF * V^2);
  input-pin energy (sequential cells, no output change) = energy from VPWR;
* pin capacitance = charge delivered by the input source while its ramp runs
  (slew index 3, 0.053 ns in the kit's indices) / Vdd, rise and fall separately;
* leakage = power delivered by all sources (VPWR and the inputs held high) in
  nW, one value per state, the larger of the kit's two model files (combined,
  ngspice: itemweave.models).  Combinational cells: a DC operating point (the
  steady state).  Sequential cells: ONE transient per model file that writes every
  state and then holds the inputs static for the corner's sleep holds
  (models.holds_for); per state held at every hold and settled in both files its
  power at the last hold (steady), otherwise the largest power over the holds at
  which Q is still held (hold_figure).  A value below zero (only ever seen at ff -40 C, |value| < 1e-5 nW:
  the numerical floor of the solution) is written as 0.

Every table is measured on ``n`` instances of the cell in one deck (one load
each, sharing the input sources), one transient per input slew, so a 7x7 table
costs 7 transients.  Every window is checked for a settled output; a window
that is too short is doubled and the slew re-run.
"""
from __future__ import annotations

import itertools
import os
import math
from pathlib import Path

from ..views.function import evaluate, unateness
from .. import models as MD
from .corners import Corner
from . import waveform as W
from .spice import CHECK_OPTIONS, TRAN_OPTIONS, CellSetup, Session, SimError, deck_header, instance

__all__ = ["Bench", "comb_arcs", "arc_vectors", "comb_leakage", "seq_delay", "seq_pin_power",
           "constraints", "min_pulse", "seq_leakage", "seq_roles", "T_D_DEFAULT"]

PS = 1e-12
NS = 1e-9
PF = 1e-12
T0 = 20 * PS            # start of the first ramp
PRE_WRITE = {"tt": 1.0 * NS, "ff": 1.0 * NS, "ss": 2.0 * NS}   # clock pulse width / settling before D toggles
T_D_DEFAULT = 0.05      # ns, D slew while the clock-to-Q tables are measured
RSHUNT = 1e16           # ohm, only when a DC solution does not converge at GMIN
GMIN = 1e-16            # S; leakage currents measured are >= ~1e-15 A (tests: no change at GMIN/10)


def ramp(slew_ns: float) -> float:
    """0-100 % ramp time (s) of a linear input whose 20-80 % time is slew_ns."""
    return slew_ns * NS / 0.6


def fmt(x: float) -> str:
    return f"{x:.6g}"


class Bench:
    """A deck with n instances of the cell, one session.

    Inputs are shared PULSE (or PWL) sources ``v_<pin>``; instance k has its own
    supply ``vdd<k>`` and loads on ``o_<pin>_<k>``.  With ``own_sources`` every
    instance k gets its own sources ``v_<pin>_<k>`` instead.  `models`: the kit's
    model file (itemweave.models.MODEL_SETS); `supply_ramp` (s): the supplies rise
    from 0 over this time (a transient started from uic, every node at 0).
    """

    def __init__(self, setup: CellSetup, c: Corner, work: Path, tag: str, loads: list[float],
                 pwl: tuple[str, ...] = (), own_sources: bool = False, reduced: bool = True,
                 gmin: float = GMIN, options: str = "", tran_options: str | None = None,
                 extra_lines: list[str] = (), models: str = "combined", supply_ramp: float = 0.0):
        self.setup, self.c, self.loads = setup, c, list(loads)
        self.fn = setup.function
        self.n = len(loads)
        self.own = own_sources
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        self.models = models
        lines = deck_header(c, setup, self.work.parent / "models", reduced, gmin, options, tran_options, models)
        ins, outs = self.fn.inputs, self.fn.outputs
        for k in range(self.n):
            lines.append(f"vdd{k} vdd{k} 0 " + (f"PWL(0 0 {fmt(supply_ramp)} {c.vdd})" if supply_ramp else f"{c.vdd}"))
            nets = {"VPWR": f"vdd{k}", "VPB": f"vdd{k}", "VGND": "0", "VNB": "0"}
            for p in ins:
                nets[p] = f"i_{p.lower()}_{k}" if own_sources else f"i_{p.lower()}"
            for o in outs:
                nets[o] = f"o_{o.lower()}_{k}"
                lines.append(f"cl_{o.lower()}_{k} o_{o.lower()}_{k} 0 {fmt(loads[k] * PF)}")
            lines.append(instance(setup, f"dut{k}", nets))
        srcs = [(p, f"_{k}") for p in ins for k in range(self.n)] if own_sources else [(p, "") for p in ins]
        for p, suf in srcs:
            name = f"v_{p.lower()}{suf}"
            if p in pwl:
                lines.append(f"{name} i_{p.lower()}{suf} 0 PWL(0 0 1 0)")
            else:
                lines.append(f"{name} i_{p.lower()}{suf} 0 PULSE(0 0 0 1p 1p 1 2)")
        lines += list(extra_lines)
        lines.append(".end")
        self.deck = self.work / f"{tag}.sp"
        self.deck.write_text("\n".join(lines) + "\n")
        self.s = Session(self.deck, self.work)
        self.s.tran_options = tran_options or TRAN_OPTIONS

    def close(self):
        self.s.close()

    @property
    def runs(self) -> int:
        return self.s.runs

    # sources -------------------------------------------------------------
    def src(self, pin: str, k: int | None = None) -> str:
        return f"v_{pin.lower()}" + (f"_{k}" if k is not None else "")

    def dc(self, pin: str, level: int, k: int | None = None) -> str:
        v = self.c.vdd * level
        return f"alter @{self.src(pin, k)}[pulse] = [ {v} {v} 0 1p 1p 1 2 ]"

    def pulse(self, pin: str, v1: float, v2: float, td: float, tr: float, tf: float, pw: float, per: float,
              k: int | None = None) -> str:
        return (f"alter @{self.src(pin, k)}[pulse] = [ {fmt(v1)} {fmt(v2)} {fmt(td)} {fmt(tr)} {fmt(tf)} "
                f"{fmt(pw)} {fmt(per)} ]")

    def pwl(self, pin: str, pts: list[tuple[float, float]], k: int | None = None) -> str:
        flat = " ".join(f"{fmt(t)} {fmt(v)}" for t, v in pts)
        return f"alter @{self.src(pin, k)}[pwl] = [ {flat} ]"

    def tran(self, tstop: float, tmax: float) -> str:
        return f"tran {fmt(tmax)} {fmt(tstop)} 0 {fmt(tmax)}"

    def out(self, o: str, k: int) -> str:
        return f"v(o_{o.lower()}_{k})"

    def tran_edges(self, tstop: float, tmax: float, meas: list[str], cmds: list[str],
                   edges: dict[str, tuple]) -> dict[str, float]:
        """Run one transient: the `meas` lines' results plus, per name in `edges`, an edge
        measured on the written waveform (waveform.crossing, not meas's linear interpolation):
        ('delay', vector, t_trig, val, edge, td) -> crossing - t_trig;
        ('slew', vector, lo, hi, edge, td) -> crossing(hi) - crossing(lo).
        A name whose crossing is missing is left out, as a failed meas would be."""
        vecs = sorted({e[1] for e in edges.values()})
        dat = self.work / f"{self.s.deck.stem}.dat"
        if dat.exists():
            dat.unlink()
        r = self.s.measure(self.tran(tstop, tmax), list(meas) + [W.wrdata(dat, vecs)],
                           W.WRDATA_SETUP + list(cmds))
        if not dat.exists():
            return r
        data = W.read_wrdata(dat)
        t = data["time"]
        for name, (kind, vec, a, b, edge, td) in edges.items():
            v = data[vec.lower()]
            if kind == "delay":
                x = W.crossing(t, v, b, edge, td)
                if x is not None:
                    r[name] = x - a
            else:
                x0, x1 = W.crossing(t, v, a, edge, td), W.crossing(t, v, b, edge, td)
                if x0 is not None and x1 is not None:
                    r[name] = x1 - x0
        return r


# --------------------------------------------------------------------------
# combinational arcs

def arc_vectors(setup: CellSetup, pin: str, out: str, fixed: dict | None = None) -> list[tuple[dict, str]]:
    """[(side-input levels, 'positive'|'negative')]: every side-input vector that sensitizes the arc, in
    counting order (comb_arcs writes the worst of them: the first is often the fastest, aoi21_1 B1->Y
    with A1 = A2 = 0 is 0.57-0.73x the slowest vector's)."""
    fn = setup.function
    fixed = fixed or {}
    others = [i for i in fn.inputs if i != pin and i not in fixed]
    expr = fn.function_of(out).expr if not fn.sequential else None
    found = []
    for vals in itertools.product((0, 1), repeat=len(others)):
        env = {**dict(zip(others, vals)), **fixed}
        if expr is None:          # latch transparent: Q = D
            lo, hi = 0, 1
        else:
            lo, hi = evaluate(expr, {**env, pin: 0}), evaluate(expr, {**env, pin: 1})
        if lo != hi:
            found.append((env, "positive" if hi > lo else "negative"))
    return found


def _settle_window(slew_max_ns: float, cmax_pf: float, c: Corner) -> float:
    slow = 1.8 if c.process == "ss" else 1.0
    return 0.5 * NS + 1.5 * ramp(slew_max_ns) + slow * 40 * NS * cmax_pf


TMAX = 100 * PS         # largest transient step
TMAX_SEQ = TMAX
DC_OPTIONS = "reltol=1e-3"   # leakage operating points: reltol 1e-4 does not converge at ff -40 C


class Pacer:
    """Window length of the transients of one bench over a slew sweep.

    The first slew gets a generous window (from the largest load); every later run
    takes its window from the delays and transitions measured at the previous (smaller)
    slew.  The time step is left to ngspice's truncation-error control, made tight by
    TRAN_OPTIONS (chgtol 1e-16 C: the default 1e-14 C is larger than the charge of a
    cell's nodes; reltol 1e-5, trtol 3), with a largest step of 100 ps, and the 50 % and
    20/80 % crossings are taken on a cubic through the written points (waveform.py).
    The numbers agree within 1 % with a 1 ps-step run (tests/test_liberty.py) and, what
    the regeneration test needs, within 0.02 % between glibc's FMA and non-FMA maths
    (reltol 1e-4 and meas's linear interpolation: 0.3 %, more than the 0.1 % tolerance).
    """

    def __init__(self, c: Corner, loads: list[float]):
        self.c, self.loads = c, loads
        self.W = None
        self.tmax = TMAX

    def start(self, s: float):
        self.W = _settle_window(s, max(self.loads), self.c)

    def learn(self, s_next: float, delays: list[float], transitions: list[float]):
        d, t = max(delays), max(transitions)
        self.W = ramp(s_next) + 2.5 * (max(d, 0.0) + 2 * t) + 0.3 * NS


def comb_arcs(setup: CellSetup, c: Corner, work: Path, slews: list[float], loads: list[float],
              pins: list[str] | None = None, fixed: dict | None = None, tag: str = "arcs",
              outputs: list[str] | None = None, log=None, group: int = 4, reduced: bool = True) -> dict:
    """Tables for every (input -> output) arc.

    Returns {(pin, out): {'sense', 'cell_rise', 'cell_fall', 'rise_transition',
    'fall_transition', 'rise_power', 'fall_power'} (rows = slews, columns = loads)}
    and {'caps': {pin: (rise, fall)}}; `fixed` holds inputs at a level (latch GATE=1).
    The loads are split into benches of `group` (small loads need fine steps over a short
    window, large loads a long window with coarse steps).
    """
    fn = setup.function
    groups = [list(range(i, min(i + group, len(loads)))) for i in range(0, len(loads), group)]
    benches = [Bench(setup, c, Path(work), f"{tag}{g}", [loads[k] for k in ks], reduced=reduced)
               for g, ks in enumerate(groups)]
    res: dict = {"caps": {}}
    try:
        for out in outputs or fn.outputs:
            for pin in pins or [p for p in fn.inputs if p not in (fixed or {})]:
                vecs = arc_vectors(setup, pin, out, fixed)
                if not vecs:
                    continue
                per_vec = []
                for env, sense in vecs:
                    full = {k: [[0.0] * len(loads) for _ in slews] for k in _TABS}
                    for ks, b in zip(groups, benches):
                        part = _arc(b, pin, out, env, sense, slews, res, log)
                        for key in _TABS:
                            for i in range(len(slews)):
                                for j, k in enumerate(ks):
                                    full[key][i][k] = part[key][i][j]
                    per_vec.append(full)
                senses = {s for _, s in vecs}
                sense = "non_unate" if len(senses) > 1 else f"{senses.pop()}_unate"
                t = {"sense": sense}
                # the worst vector, entry by entry: an unconditional arc must bound every state
                # STA may meet (the kit writes one arc per input, no `when`)
                for key in _TABS:
                    t[key] = [[max(v[key][i][j] for v in per_vec) for j in range(len(loads))]
                              for i in range(len(slews))]
                t["vectors"] = [{"when": _when_of(env), "sense": sn, **{k: v[k] for k in _TABS}}
                                for (env, sn), v in zip(vecs, per_vec)]
                res[(pin, out)] = t
    finally:
        res["runs"] = sum(b.runs for b in benches)
        for b in benches:
            b.close()
    return res


_TABS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def _when_of(env: dict) -> str:
    """{'A1': 0, 'A2': 1} -> '!A1&A2' (a side-input vector as a Liberty when-expression)."""
    return "&".join(("" if v else "!") + p for p, v in sorted(env.items())) or "1"


def _arc(b: Bench, pin, out, env, sense, slews, res, log) -> dict:
    """One sensitized arc on one bench: the input rises then falls; one transient per slew."""
    c, vdd, n, loads = b.c, b.c.vdd, b.n, b.loads
    tabs = {k: [[0.0] * n for _ in slews] for k in _TABS}
    setcmds = [b.dc(p, v) for p, v in env.items()]
    d1, d2 = ("rise", "fall") if sense == "positive" else ("fall", "rise")
    pace = Pacer(c, loads)

    def run(s, W, tmax):
        tr = ramp(s)
        tA = T0 + tr + W
        tstop = tA + tr + W
        cmds = setcmds + [b.pulse(pin, 0, vdd, T0, tr, tr, W, 4 * tstop)]
        meas = [f"meas tran qr integ i({b.src(pin)}) from={fmt(T0)} to={fmt(T0 + tr)}",
                f"meas tran qf integ i({b.src(pin)}) from={fmt(tA)} to={fmt(tA + tr)}"]
        edges = {}
        for k in range(n):
            o = b.out(out, k)
            for tag, tin, edge, t0, t1 in (("a", T0 + tr / 2, d1, T0, tA), ("b", tA + tr / 2, d2, tA, tstop)):
                lo, hi = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
                edges[f"d{tag}{k}"] = ("delay", o, tin, vdd / 2, edge, t0)
                edges[f"s{tag}{k}"] = ("slew", o, lo, hi, edge, t0)
                meas += [f"meas tran e{tag}{k} integ i(vdd{k}) from={fmt(t0)} to={fmt(t1)}",
                         f"meas tran f{tag}{k} find {o} at={fmt(t1 - PS)}"]
        r = b.tran_edges(tstop, tmax, meas, cmds, edges)
        ok = all(f"{x}{tag}{k}" in r for x in "dsef" for tag in "ab" for k in range(n))
        if ok:
            want = {"a": vdd if d1 == "rise" else 0.0, "b": vdd if d2 == "rise" else 0.0}
            ok = all(abs(r[f"f{tag}{k}"] - want[tag]) < 0.02 * vdd for tag in "ab" for k in range(n))
        if not ok and os.environ.get("CHARLIB_DEBUG"):
            print("retry", b.setup.name, pin, s, W, tmax, {k: v for k, v in r.items() if k[0] in "fd"})
        return r if ok else None

    def sweep_run(s, final: bool = True):
        for attempt in range(4):
            r = run(s, pace.W, pace.tmax)
            if r is not None:
                return r
            pace.W *= 3
        raise SimError(f"{b.setup.name} {pin}->{out} slew {s}: output does not settle / measure fails")

    for i, s in enumerate(slews):
        if i == 0:
            pace.start(s)
        r = sweep_run(s, True)
        if i + 1 < len(slews):
            pace.learn(slews[i + 1], [r[f"d{t}{k}"] for t in "ab" for k in range(n)],
                       [r[f"s{t}{k}"] for t in "ab" for k in range(n)])
        for k in range(n):
            half = 0.5 * loads[k] * PF * vdd * vdd
            for tag, edge in (("a", d1), ("b", d2)):
                tabs[f"cell_{edge}"][i][k] = r[f"d{tag}{k}"] / NS
                tabs[f"{edge}_transition"][i][k] = r[f"s{tag}{k}"] / NS
                tabs[f"{edge}_power"][i][k] = (-vdd * r[f"e{tag}{k}"] - half) / PF
        if i == min(2, len(slews) - 1) and loads[0] == b.loads[0] and pin not in res["caps"]:
            res["caps"][pin] = (abs(r["qr"]) / (n * vdd) / PF, abs(r["qf"]) / (n * vdd) / PF)
        if log:
            log(f"{pin}->{out} slew {s:g}")
    return tabs


# --------------------------------------------------------------------------
# leakage

def _when(names: list[str], vals) -> str:
    return "&".join(n if v else f"!{n}" for n, v in zip(names, vals))


def comb_leakage(setup: CellSetup, c: Corner, work: Path, gmin: float = GMIN, tag: str = "leak",
                 reduced: bool = True, models: tuple = MD.MODEL_SETS) -> list[dict]:
    """[{'when', 'value' (nW), 'files': {file: nW}, 'from': file}] for every input combination:
    the DC operating point (the steady state: a combinational cell holds no charge that a sleep
    hold could move) with every model file in `models`, one op each with one instance per state;
    the value is the larger (the kit's two files disagree by up to 1e6x on some off currents)."""
    fn = setup.function
    states = list(itertools.product((0, 1), repeat=len(fn.inputs)))
    per: dict[str, list[float]] = {}
    for m in models:
        b = Bench(setup, c, Path(work), f"{tag}_{m}", [0.0] * len(states), own_sources=True, gmin=gmin,
                  reduced=reduced, options="abstol=1e-16", tran_options=DC_OPTIONS, models=m)
        try:
            cmds = [b.dc(p, v, k) for k, st in enumerate(states) for p, v in zip(fn.inputs, st)]
            # power delivered by all sources (supply and the inputs held high)
            meas = []
            for k, st in enumerate(states):
                terms = [f"i(vdd{k})*{fmt(c.vdd)}"] + [f"i({b.src(p, k)})*{fmt(c.vdd)}"
                                                       for p, v in zip(fn.inputs, st) if v]
                meas.append(f"let p{k} = -({' + '.join(terms)})")
            meas += ["print " + " ".join(f"p{k}" for k in range(len(states)))]
            r = b.s.measure("op", meas, cmds)
        finally:
            b.close()
        for k, st in enumerate(states):
            if f"p{k}" not in r:
                raise SimError(f"{setup.name} ({m} models): leakage state {st} not measured")
        per[m] = [r[f"p{k}"] * 1e9 for k in range(len(states))]
    out = []
    for k, st in enumerate(states):
        files = {m: per[m][k] for m in models}
        top = max(models, key=lambda m: files[m])
        out.append({"when": _when(fn.inputs, st), "value": max(files[top], 0.0), "files": files, "from": top})
    return out


# --------------------------------------------------------------------------
# sequential cells

def seq_roles(setup: CellSetup) -> dict:
    seq = setup.function.seq
    ck = seq.roles["enable"] if seq.kind == "latch" else seq.roles["clk"]
    return {"kind": seq.kind, "clock": ck, "data": seq.roles["D"],
            "outputs": [(seq.roles[r], r == "QN") for r in ("Q", "QN") if r in seq.roles]}


def active_edges(kind: str) -> list[str]:
    """Clock edges that change the outputs: 'rise' = clk 0->1 (latch: opening)."""
    return ["rise", "fall"] if kind == "dff_dual" else ["rise"]


def seq_delay(setup: CellSetup, c: Corner, work: Path, slews: list[float], loads: list[float],
              edges: list[str] | None = None, tag: str = "ckq", log=None, group: int = 4) -> dict:
    """Clock->output tables per active edge: {edge: {out: {cell_rise, ..., rise_power, fall_power}}}.

    Clock: edges e1 (captures D=0), e2 (D became 1 a quarter period before: Q rises),
    e3 (D back to 0: Q falls); for the falling-edge tables the clock is inverted.
    """
    ro = seq_roles(setup)
    groups = [list(range(i, min(i + group, len(loads)))) for i in range(0, len(loads), group)]
    benches = [Bench(setup, c, Path(work), f"{tag}{g}", [loads[k] for k in ks]) for g, ks in enumerate(groups)]
    res = {}
    try:
        for edge in edges or active_edges(ro["kind"]):
            tabs = {o: {k: [[0.0] * len(loads) for _ in slews] for k in _TABS} for o, _ in ro["outputs"]}
            for ks, b in zip(groups, benches):
                part = _ckq(b, ro, edge, slews, log)
                for o in part:
                    for key in _TABS:
                        for i in range(len(slews)):
                            for j, k in enumerate(ks):
                                tabs[o][key][i][k] = part[o][key][i][j]
            res[edge] = tabs
    finally:
        res["runs"] = sum(b.runs for b in benches)
        for b in benches:
            b.close()
    return res


def _ckq(b: Bench, ro: dict, edge: str, slews: list[float], log) -> dict:
    c, vdd, n, loads = b.c, b.c.vdd, b.n, b.loads
    ck, d = ro["clock"], ro["data"]
    c0, c1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    trd = ramp(T_D_DEFAULT)
    tabs = {o: {k: [[0.0] * n for _ in slews] for k in _TABS} for o, _ in ro["outputs"]}
    pace = Pacer(c, loads)
    names = [(o, inv, tag2, k) for o, inv in ro["outputs"] for tag2 in "ab" for k in range(n)]

    def nm(o, tag2, k):
        return f"{o.lower()}{tag2}{k}"

    def run(s, W, tmax):
        trc = ramp(s)
        P = 2 * (trc + W)
        e1 = T0 + trc / 2
        e2, e3 = e1 + P, e1 + 2 * P
        tstop = e3 + P / 2 - trc / 2
        cmds = [b.pulse(ck, c0, c1, T0, trc, trc, P / 2 - trc, P),
                b.pulse(d, 0, vdd, e2 - P / 4 - trd / 2, trd, trd, P - trd, 4 * tstop)]
        meas, edges = [], {}
        for o, inv, tag2, k in names:
            te, t1 = (e2, e2 + P / 2 - trc / 2) if tag2 == "a" else (e3, tstop)
            rising = (tag2 == "a") != inv
            edge_o = "rise" if rising else "fall"
            lo, hi = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
            t0 = te - trc / 2
            q, x = b.out(o, k), nm(o, tag2, k)
            edges["d" + x] = ("delay", q, te, vdd / 2, edge_o, t0)
            edges["s" + x] = ("slew", q, lo, hi, edge_o, t0)
            meas += [f"meas tran e{x} integ i(vdd{k}) from={fmt(t0)} to={fmt(t1)}",
                     f"meas tran f{x} find {q} at={fmt(t1 - PS)}"]
        r = b.tran_edges(tstop, tmax, meas, cmds, edges)
        for o, inv, tag2, k in names:
            want = vdd if ((tag2 == "a") != inv) else 0.0
            x = nm(o, tag2, k)
            if not all(y + x in r for y in "dsef") or abs(r["f" + x] - want) > 0.02 * vdd:
                return None
        return r

    def sweep_run(s, final=True):
        for attempt in range(4):
            r = run(s, pace.W, pace.tmax)
            if r is not None:
                return r
            pace.W *= 3
        raise SimError(f"{b.setup.name} {ck}({edge})->Q slew {s}: output does not settle / capture")

    for i, s in enumerate(slews):
        if i == 0:
            pace.start(s)
        r = sweep_run(s, True)
        if i + 1 < len(slews):
            pace.learn(slews[i + 1], [r["d" + nm(o, t, k)] for o, _, t, k in names],
                       [r["s" + nm(o, t, k)] for o, _, t, k in names])
        for o, inv, tag2, k in names:
            edge_o = "rise" if ((tag2 == "a") != inv) else "fall"
            x = nm(o, tag2, k)
            half = 0.5 * loads[k] * PF * vdd * vdd
            tabs[o][f"cell_{edge_o}"][i][k] = r["d" + x] / NS
            tabs[o][f"{edge_o}_transition"][i][k] = r["s" + x] / NS
            tabs[o][f"{edge_o}_power"][i][k] = (-vdd * r["e" + x] - half) / PF
        if log:
            log(f"{ck} {edge} slew {s:g}")
    return tabs


def pin_conditions(kind: str, pin_role: str) -> list[int]:
    """Levels of the other input while a pin toggles without changing the outputs.

    Clock pin: D held at 0 and at 1.  Data pin: latch GATE=0 (closed); flops CLK=0 and
    CLK=1 (one of the two masters is open in each, for a dual-edge flop; for a
    rising-edge flop the master is open at 0 and closed at 1).  Results are averaged.
    """
    if pin_role == "clock":
        return [0, 1]
    return [0] if kind == "latch" else [0, 1]


def seq_pin_power(setup: CellSetup, c: Corner, work: Path, slews: list[float], load: float,
                  tag: str = "pinpow", log=None) -> dict:
    """Input-pin internal energy (no output change) and capacitance of the clock and data pins,
    averaged over pin_conditions.  {pin: {'rise': [..], 'fall': [..], 'cap': (rise, fall)}}
    """
    ro = seq_roles(setup)
    ck, d = ro["clock"], ro["data"]
    vdd = c.vdd
    b = Bench(setup, c, Path(work), tag, [load])
    res = {}
    try:
        for pin, other, role in ((ck, d, "clock"), (d, ck, "data")):
            conds = pin_conditions(ro["kind"], role)
            rise, fall = [0.0] * len(slews), [0.0] * len(slews)
            cap = [0.0, 0.0]
            for lv in conds:
                for i, s in enumerate(slews):
                    tr = ramp(s)
                    W = 1.0 * NS + 1.5 * tr
                    P = 2 * (tr + W)
                    if role == "data":
                        # the clock (gate) held at lv leaves a storage node that D does not reach
                        # floating: its DC start value is arbitrary and a mid-rail value makes the
                        # following inverter conduct through the measured window.  So first pulse
                        # the clock to !lv and back, with D = 0: every storage node holds a rail.
                        tw = PRE_WRITE[c.process] if c.process in PRE_WRITE else PRE_WRITE["tt"]
                        t1 = T0 + tw
                        other_cmd = b.pulse(other, lv * vdd, (1 - lv) * vdd, T0, 20 * PS, 20 * PS, tw - 20 * PS,
                                            1000 * NS)
                        start = t1 + tw
                    else:
                        other_cmd, start = b.dc(other, lv), T0
                    e1 = start + tr / 2
                    e2 = e1 + P
                    tstop = e2 + P - tr / 2
                    cmds = [other_cmd, b.pulse(pin, 0, vdd, start, tr, tr, P / 2 - tr, P)]
                    w1 = (e2 - tr / 2, e2 + P / 2 - tr / 2)
                    w2 = (e2 + P / 2 - tr / 2, tstop)
                    meas = [f"meas tran er integ i(vdd0) from={fmt(w1[0])} to={fmt(w1[1])}",
                            f"meas tran ef integ i(vdd0) from={fmt(w2[0])} to={fmt(w2[1])}",
                            f"meas tran qr integ i({b.src(pin)}) from={fmt(w1[0])} to={fmt(w1[0] + tr)}",
                            f"meas tran qf integ i({b.src(pin)}) from={fmt(w2[0])} to={fmt(w2[0] + tr)}"]
                    for o, _ in ro["outputs"]:
                        meas += [f"meas tran mx{o.lower()} max {b.out(o, 0)} from={fmt(e1 + P / 2)} to={fmt(tstop)}",
                                 f"meas tran mn{o.lower()} min {b.out(o, 0)} from={fmt(e1 + P / 2)} to={fmt(tstop)}"]
                    r = b.s.measure(b.tran(tstop, TMAX_SEQ), meas, cmds)
                    for o, _ in ro["outputs"]:
                        if r[f"mx{o.lower()}"] - r[f"mn{o.lower()}"] > 0.1 * vdd:
                            raise SimError(f"{setup.name}: output {o} toggles while {pin} is measured")
                    rise[i] += -vdd * r["er"] / PF / len(conds)
                    fall[i] += -vdd * r["ef"] / PF / len(conds)
                    if i == min(2, len(slews) - 1):
                        cap[0] += abs(r["qr"]) / vdd / PF / len(conds)
                        cap[1] += abs(r["qf"]) / vdd / PF / len(conds)
                if log:
                    log(f"pin power {pin} ({other}={lv})")
            res[pin] = {"rise": rise, "fall": fall, "cap": tuple(cap)}
    finally:
        res["runs"] = b.runs
        b.close()
    return res


def _search(test, lo: float, hi: float, pred: float | None = None, tol: float = 2 * PS,
            step: float = 10 * PS) -> tuple[float, str]:
    """Smallest x in [lo, hi] with test(x) True (False below, True above), to within tol.

    With a prediction the bracket is found by doubling steps away from it, so a good
    prediction (from the neighbouring table entries) costs ~6 simulations instead of ~14.
    Returns (x, note); note is set when the answer is a search limit.
    """
    if pred is not None:
        x0 = min(max(pred, lo), hi)
        d = step
        if test(x0):
            h = x0
            while True:
                x = max(h - d, lo)
                if test(x):
                    h = x
                    if x <= lo:
                        return lo, "passes at the lower search limit"
                    d *= 2
                else:
                    lo, hi = x, h
                    break
        else:
            l = x0
            while True:
                x = min(l + d, hi)
                if not test(x):
                    l = x
                    if x >= hi:
                        return hi, "fails at the upper search limit"
                    d *= 2
                else:
                    lo, hi = l, x
                    break
    else:
        if not test(hi):
            return hi, "fails at the upper search limit"
        if test(lo):
            return lo, "passes at the lower search limit"
    while hi - lo > tol:
        mid = (lo + hi) / 2
        if test(mid):
            hi = mid
        else:
            lo = mid
    return hi, ""


def _predict(tab: list[list[float]], i: int, j: int) -> float | None:
    """A guess for tab[i][j] from the entries already found (row by row)."""
    if i > 0 and j > 0:
        return tab[i][j - 1] + tab[i - 1][j] - tab[i - 1][j - 1]
    if j > 1:
        return 2 * tab[i][j - 1] - tab[i][j - 2]
    if j == 1:
        return tab[i][0]
    if i > 1:
        return 2 * tab[i - 1][0] - tab[i - 2][0]
    if i == 1:
        return tab[0][0]
    return None


def constraints(setup: CellSetup, c: Corner, work: Path, index_clk: list[float], index_d: list[float],
                load: float, edges: list[str] | None = None, tag: str = "cons", log=None,
                tran_options: str = CHECK_OPTIONS) -> dict:
    """Setup and hold tables (rows = clock slew, columns = D slew), in ns.

    Flops: pass = the output reaches the captured value by 1.1 x the reference clock->Q
    delay (delay degraded by at most 10 %, the kit's violation_delay_degrade_pct) and
    keeps it; latches: pass = the latch holds the captured value after it closes.
    Returns {(check, edge): {'rise': rows, 'fall': rows}} with check 'setup'|'hold' and
    edge the clock edge checked ('rise'|'fall'; a latch's 'fall' is its closing edge);
    'rise'/'fall' name the D transition constrained.
    """
    ro = seq_roles(setup)
    ck, d = ro["clock"], ro["data"]
    kind = ro["kind"]
    vdd = c.vdd
    q, inv = ro["outputs"][0]
    b = Bench(setup, c, Path(work), tag, [load], tran_options=tran_options)
    qn = b.out(q, 0)
    res: dict = {"notes": []}
    tfast = ramp(index_d[0])
    if edges is None:
        edges = ["fall"] if kind == "latch" else active_edges(kind)
    try:
        for edge in edges:
            c0, c1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
            for check in ("setup", "hold"):
                tabs = {"rise": [[0.0] * len(index_d) for _ in index_clk],
                        "fall": [[0.0] * len(index_d) for _ in index_clk]}
                for dirn in ("rise", "fall"):
                    for i, sc in enumerate(index_clk):
                        trc = ramp(sc)
                        dref = None
                        for j, sd in enumerate(index_d):
                            trd = ramp(sd)
                            W = 1.5 * NS + trd / 2 + (1.0 * NS if c.process == "ss" else 0.0)
                            P = 2 * (trc + W)
                            e1 = T0 + trc / 2
                            e2 = e1 + P
                            tstop = e2 + P / 2 - trc / 2 - 10 * PS
                            after_prev = e2 - P / 2 + trc / 2 + 20 * PS   # the edge before e2 is over
                            before_next = e2 + P / 2 - trc / 2 - 20 * PS  # the edge after e2 has not begun
                            if check == "setup":
                                want = 1 if dirn == "rise" else 0
                                # D: !want -> want, ramp trd, 50 % at e2 - x

                                def dwave(x, want=want, trd=trd, e2=e2, P=P):
                                    return b.pulse(d, vdd * (1 - want), vdd * want, e2 - x - trd / 2, trd, trd,
                                                   10 * P, 40 * P)
                                lo = -(before_next - trd / 2 - e2)
                                hi = e2 - (after_prev + trd / 2)
                            else:
                                old = 0 if dirn == "rise" else 1
                                want = old
                                # D: !old -> old (fast, right after the previous edge), then
                                # old -> !old with ramp trd, 50 % at e2 + x

                                def dwave(x, old=old, trd=trd, e2=e2, P=P, start=after_prev):
                                    pw = (e2 + x - trd / 2) - (start + tfast)
                                    return b.pulse(d, vdd * (1 - old), vdd * old, start, tfast, trd, pw, 40 * P)
                                lo = after_prev + tfast + trd / 2 + 10 * PS - e2
                                hi = before_next - trd / 2 - e2
                            qwant = vdd * (want ^ int(inv))
                            rising = qwant > 0

                            def sim(x):
                                cmds = [b.pulse(ck, c0, c1, T0, trc, trc, P / 2 - trc, P), dwave(x)]
                                meas = [f"meas tran qend find {qn} at={fmt(tstop - PS)}",
                                        f"meas tran tq when {qn}={fmt(vdd / 2)} {'rise' if rising else 'fall'}=1 "
                                        f"td={fmt(e2 - trc / 2)}"]
                                return b.s.measure(b.tran(tstop, TMAX_SEQ), meas, cmds)

                            if dref is None and kind != "latch":
                                r = sim(hi)
                                if "tq" not in r or abs(r["qend"] - qwant) > 0.1 * vdd:
                                    raise SimError(f"{setup.name}: no capture with a {check} of {hi / NS:.3f} ns")
                                dref = r["tq"] - e2

                            def test(x, dref=dref):
                                r = sim(x)
                                if abs(r.get("qend", -1) - qwant) > 0.1 * vdd:
                                    return False
                                if kind == "latch":
                                    return True
                                return "tq" in r and r["tq"] - e2 <= 1.1 * dref

                            pred = _predict(tabs[dirn], i, j)
                            val, note = _search(test, lo, hi, None if pred is None else pred * NS)
                            if note:
                                res["notes"].append(f"{check} {edge} {dirn} clk {sc} d {sd}: {note}")
                            tabs[dirn][i][j] = val / NS
                        if log:
                            log(f"{check} {edge} {dirn} clk slew {sc:g}")
                res[(check, edge)] = tabs
    finally:
        res["runs"] = b.runs
        b.close()
    return res


def pulse_levels(kind: str) -> list[str]:
    """Pulse levels with a minimum width: 'high' and/or 'low'."""
    return ["high"] if kind == "latch" else ["high", "low"]


def min_pulse(setup: CellSetup, c: Corner, work: Path, index: list[float], load: float, tag: str = "mpw",
              log=None, tran_options: str = CHECK_OPTIONS) -> dict:
    """Minimum clock pulse width (50 %-50 %) per level and clock slew: {'high': [...], 'low': [...]}.

    The cell is first set to !v by a long pulse with D=!v, D becomes v, then a pulse of
    width w; it passes when the output ends at v.  The worse of v=0 and v=1 is kept.
    As in the kit's tables, a pulse reaches the rail: w is at least the 0-100 % ramp
    time (slew / 0.6), so a cell that works with any full-swing pulse gets that value.
    """
    ro = seq_roles(setup)
    ck, d = ro["clock"], ro["data"]
    vdd = c.vdd
    q, inv = ro["outputs"][0]
    b = Bench(setup, c, Path(work), tag, [load], pwl=(ck,), tran_options=tran_options)
    qn = b.out(q, 0)
    res: dict = {"notes": []}
    try:
        for level in pulse_levels(ro["kind"]):
            L = 1 if level == "high" else 0
            a = 1 - L
            vals = []
            for sc in index:
                trc = ramp(sc)
                slow = 1.0 * NS if c.process == "ss" else 0.0
                Tp = 2 * NS + trc + slow
                tp0 = T0 + trc / 2                # 50 % of the preconditioning pulse start
                tdv = tp0 + Tp + trc / 2 + 1 * NS  # D -> v
                t1 = tdv + 1 * NS + trc / 2        # test pulse 50 % start
                wmax = 3 * NS + trc + slow
                tstop = t1 + wmax + trc / 2 + 2.5 * NS + slow

                def clk(w):
                    va, vl = vdd * a, vdd * L
                    pts = [(0, va), (tp0 - trc / 2, va), (tp0 + trc / 2, vl), (tp0 + Tp - trc / 2, vl),
                           (tp0 + Tp + trc / 2, va), (t1 - trc / 2, va)]
                    if w >= trc:
                        pts += [(t1 + trc / 2, vl), (t1 + w - trc / 2, vl), (t1 + w + trc / 2, va)]
                    else:
                        frac = (w / 2 + trc / 2) / trc
                        pts += [(t1 + w / 2, va + (vl - va) * frac), (t1 + w + trc / 2, va)]
                    pts.append((tstop + 1 * NS, va))
                    return b.pwl(ck, pts)

                worst = 0.0
                for v in (0, 1):
                    qwant = vdd * (v ^ int(inv))
                    trd = ramp(T_D_DEFAULT)
                    dcmd = b.pulse(d, vdd * (1 - v), vdd * v, tdv - trd / 2, trd, trd, 10 * tstop, 40 * tstop)

                    def test(w):
                        r = b.s.measure(b.tran(tstop, TMAX_SEQ),
                                        [f"meas tran qend find {qn} at={fmt(tstop - PS)}"], [clk(w), dcmd])
                        return abs(r.get("qend", -1) - qwant) < 0.1 * vdd

                    w, note = _search(test, trc, wmax, None if not vals else max(vals[-1] * NS, trc))
                    if note and "lower" not in note:      # a full-swing pulse always works: fine
                        res["notes"].append(f"mpw {level} slew {sc} v={v}: {note}")
                    worst = max(worst, w)
                vals.append(worst / NS)
                if log:
                    log(f"min pulse {level} slew {sc:g}")
            res[level] = vals
    finally:
        res["runs"] = b.runs
        b.close()
    return res


def _state_clock(kind: str, cl: int) -> list[int] | None:
    """Clock levels, one per 2 ns segment, that leave the cell holding the D of the first segments."""
    if kind == "dff":
        return [0, 1] if cl == 1 else [0, 1, 0]
    if kind == "dff_dual":
        return [1 - cl, cl]
    if kind == "latch":
        return [1, 0] if cl == 0 else [1]
    raise KeyError(kind)


# The sleep-hold transient: gear (trapezoidal rings in the source currents), no rshunt (1e15 ohm would
# discharge a 1 fF floating node with a time constant of 1 s and add ~2 fA per node).  reltol 1e-5
# stops with "timestep too small" at a largest step of hold / STEP_DIV.
LEAK_TRAN_OPTIONS = "method=gear chgtol=1e-16 trtol=3 reltol=1e-4"
# gmin of the sleep-hold transient: a floating node of a dual-edge flop drifts on the difference of
# femtoampere leakages, and gmin (across every junction) takes part: detsff_1 tt, the drifting states'
# figures at 100 ms moved by up to 3.5 % from gmin 1e-16 to 1e-18, and by 0.04 % from 1e-18 to 1e-19
# (test_leakage_independent_of_gmin).  With the uic start no DC solution is needed at this gmin.
SLEEP_GMIN = 1e-18
LEAK_RAMP = 1 * NS         # supplies and inputs rise from 0 (the transient starts from uic: no DC start,
                           # which at gmin 1e-18 often has no solution with a dynamic node floating)
LEAK_SEG = 2 * NS          # clock segment while a state is written (the first from LEAK_RAMP)
LEAK_EDGE = 50 * PS        # input edges while a state is written
T_WRITE_END = LEAK_RAMP + 3 * LEAK_SEG + 1 * NS   # D moves to its final value here (every state, every kind) ...
T_LAST = T_WRITE_END + LEAK_EDGE      # ... and this is the last input change: the holds count from it
HELD_TOL = 0.1             # a state is held while Q is within this fraction of VDD of the written value
SETTLE_FLOOR = 1e-5        # nW: below this change between the last two holds a state counts as settled


def seq_states(kind: str) -> list[tuple[int, int, int]]:
    """(clock level, D, stored Q) of every leakage state; a transparent latch (GATE=1) cannot hold Q != D."""
    return [(cl, dv, qv) for cl, dv, qv in itertools.product((0, 1), repeat=3)
            if not (kind == "latch" and cl == 1 and dv != qv)]


def _bp_source(times: list[float]) -> list[str]:
    """A dummy source whose PWL corners are `times`: ngspice puts a time point on every corner."""
    pts = [f"{t:.12g} 0" for t in times]
    lines = ["vbp bp 0 PWL(0 0"]
    for j in range(0, len(pts), 8):
        lines.append("+ " + " ".join(pts[j:j + 8]))
    lines[-1] += ")"
    return lines + ["rbp bp 0 1"]


def hold_run(setup: CellSetup, c: Corner, work: Path, models: str, holds: tuple, step_div: int = MD.STEP_DIV,
             per_decade: int = MD.PER_DECADE, gmin: float = SLEEP_GMIN, reduced: bool = True,
             tag: str = "sleak") -> dict:
    """ONE transient of every leakage state of a sequential cell with one model file.

    Every state is its own instance with its own sources.  The transient starts from uic with the
    supplies and inputs rising from 0 over LEAK_RAMP (no DC start to fail); then D = Q, clock edges
    (_state_clock) that leave the cell holding Q, and D to its final value at T_WRITE_END; after the last input change
    (T_LAST) the inputs stay static for the longest hold.  The step is fine around the edges (the
    input PWL corners are breakpoints, the truncation error control does the rest) and then grows
    under a log grid of `per_decade` breakpoints per decade (models.breakpoints) plus one at every
    hold, with a largest step of the longest hold / `step_div`.  At each hold (time after T_LAST)
    the power delivered by all sources (VPWR and the inputs held high) and the output are read.
    Returns {'states': [(cl, dv, qv)], 'power': [[nW per hold] per state], 'q': [[V per hold]],
    'retries': n}."""
    ro = seq_roles(setup)
    ck, d = ro["clock"], ro["data"]
    q, inv = ro["outputs"][0]
    vdd = c.vdd
    states = seq_states(ro["kind"])
    n = len(states)
    holds = sorted(holds)
    t_end = T_LAST + holds[-1]
    # the log grid without its points next to a hold (a corner closer than 0.1 % is dropped, so that
    # the 12 digits written keep every corner increasing), plus the holds
    at = [T_LAST + h for h in holds]
    bps = sorted([t for t in MD.breakpoints(T_LAST, t_end, per_decade)
                  if all(abs(t - a) > 1e-3 * (a - T_LAST) for a in at)] + at)
    b = Bench(setup, c, Path(work), f"{tag}_{models}", [0.0] * n, pwl=(ck, d), own_sources=True, gmin=gmin,
              reduced=reduced, options="abstol=1e-16", tran_options=LEAK_TRAN_OPTIONS,
              extra_lines=_bp_source(bps), models=models, supply_ramp=LEAK_RAMP)
    cmds = []
    for k, (cl, dv, qv) in enumerate(states):
        levels = _state_clock(ro["kind"], cl)
        pts = [(0, 0.0), (LEAK_RAMP, vdd * levels[0])]
        for m, lv in enumerate(levels[1:], 1):
            t = LEAK_RAMP + m * LEAK_SEG
            pts += [(t, vdd * levels[m - 1]), (t + LEAK_EDGE, vdd * lv)]
        cmds.append(b.pwl(ck, pts, k))
        cmds.append(b.pwl(d, [(0, 0.0), (LEAK_RAMP, vdd * qv), (T_WRITE_END, vdd * qv), (T_LAST, vdd * dv)], k))
    dat = (Path(work) / f"{tag}_{models}.dat").resolve()
    if dat.exists():
        dat.unlink()
    lets = []
    for k, (cl, dv, qv) in enumerate(states):
        terms = [f"i(vdd{k})*{fmt(vdd)}", f"i({b.src(ck, k)})*{fmt(vdd * cl)}", f"i({b.src(d, k)})*{fmt(vdd * dv)}"]
        lets.append(f"let p{k} = -({' + '.join(terms)})")
    vecs = [f"p{k}" for k in range(n)] + [b.out(q, k) for k in range(n)]
    try:
        b.s.measure(f"tran 10p {t_end:.12g} 0 {holds[-1] / step_div:.12g} uic", lets + [W.wrdata(dat, vecs)],
                    W.WRDATA_SETUP + cmds)
        retries = getattr(b.s, "retries", 0)   # "timestep too small": re-run with looser tolerances (Session.measure)
    finally:
        b.close()
    data = W.read_wrdata(dat)
    t = data["time"]
    power, qs = [[] for _ in range(n)], [[] for _ in range(n)]
    for h in holds:
        want = T_LAST + h
        j = min(range(len(t)), key=lambda i: (abs(t[i] - want), -i))
        if abs(t[j] - want) > 1e-6 * h:
            raise SimError(f"{setup.name} {c.name} {models}: no time point at the hold {MD.hold_label(h)} "
                           f"(nearest {t[j] - T_LAST:.6g} s)")
        for k in range(n):
            power[k].append(data[f"p{k}"][j] * 1e9)
            qs[k].append(data[b.out(q, k).lower()][j])
    return {"states": states, "holds": holds, "power": power, "q": qs, "retries": retries, "points": len(t)}


def hold_figure(holds: list[float], per_file: dict, want: float, vdd: float) -> dict:
    """One state's leakage figure from its readings at the holds in every model file.

    per_file: {file: (power nW per hold, Q volts per hold)}; `want`: the written Q level (V).  The
    state is held at a hold while Q is within HELD_TOL x VDD of `want`; from the first hold at which
    it is not, it is lost in that file.  'unsettled': the files in which the power moved more than
    SETTLE_TOL (and SETTLE_FLOOR) between the last two holds at which the state is held.
    Figure ('steady' True): a state held at every hold and settled in every file has a steady
    leakage, its power at the last hold, the larger of the files; the earlier holds only show the
    write settling (a node left between two off devices charging by leakage: stdetff_1 tt, 0.54 nW
    at 100 ns, 0.0097 nW from 1 ms on), which is not what the cell draws while it sleeps.
    Otherwise ('steady' False: a dynamic node drifts or loses the state) the largest power over the
    holds at which it is held, over the files; a file in which it is lost before the first hold
    contributes nothing; lost before the first hold in every file: the largest first-hold power
    ('lost_first').
    Returns {'value', 'files': {file: {'power', 'q', 'lost_at'}}, 'from': [file, hold], 'lost_first',
    'unsettled', 'steady'}."""
    files, best, unsettled = {}, None, []
    for m, (pw, qq) in per_file.items():
        lost = next((i for i, v in enumerate(qq) if abs(v - want) > HELD_TOL * vdd), None)
        held = len(holds) if lost is None else lost
        files[m] = {"power": list(pw), "q": list(qq), "lost_at": None if lost is None else holds[lost]}
        for i in range(held):
            if best is None or pw[i] > best[0]:
                best = (pw[i], m, holds[i])
        if held >= 2 and abs(pw[held - 1] - pw[held - 2]) > max(MD.SETTLE_TOL * abs(pw[held - 1]), SETTLE_FLOOR):
            unsettled.append(m)
    steady = not unsettled and all(f["lost_at"] is None for f in files.values())
    if steady:
        best = max(((pw[-1], m, holds[-1]) for m, (pw, qq) in per_file.items()), key=lambda x: x[0])
    lost_first = best is None
    if lost_first:
        best = max(((pw[0], m, holds[0]) for m, (pw, qq) in per_file.items()), key=lambda x: x[0])
    return {"value": max(best[0], 0.0), "files": files, "from": [best[1], best[2]], "lost_first": lost_first,
            "unsettled": unsettled, "steady": steady}


def seq_leakage(setup: CellSetup, c: Corner, work: Path, gmin: float = SLEEP_GMIN, tag: str = "sleak",
                reduced: bool = True, models: tuple = MD.MODEL_SETS, step_div: int = MD.STEP_DIV,
                per_decade: int = MD.PER_DECADE) -> list[dict]:
    """Leakage of every (clock, D, stored state) after the sleep holds of the corner
    (models.holds_for(c.temp)), with every model file in `models` (hold_run: one transient each),
    combined by hold_figure: a state held at every hold and settled, its power at the last hold;
    any other, the largest power over the holds at which it still holds Q; the larger file.  Leakage = power delivered by all sources (VPWR, the inputs held high).  States
    a transparent latch cannot hold (GATE=1 with Q != D) are left out.
    Returns [{'when', 'value' nW, 'files': {file: {'power': [nW per hold], 'q': [V per hold],
    'lost_at': hold s | None, 'retries'}}, 'from': [file, hold s], 'lost_first', 'unsettled': [file...],
    'steady', 'holds'}]."""
    ro = seq_roles(setup)
    ck, d = ro["clock"], ro["data"]
    fn = setup.function
    q, inv = ro["outputs"][0]
    holds = sorted(MD.holds_for(c.temp))
    runs = {m: hold_run(setup, c, work, m, holds, step_div, per_decade, gmin, reduced, tag) for m in models}
    names = [ck, d] if fn.inputs.index(ck) < fn.inputs.index(d) else [d, ck]
    out = []
    for k, (cl, dv, qv) in enumerate(seq_states(ro["kind"])):
        r = hold_figure(holds, {m: (runs[m]["power"][k], runs[m]["q"][k]) for m in models},
                        c.vdd * (qv ^ int(inv)), c.vdd)
        for m in models:
            r["files"][m]["retries"] = runs[m]["retries"]
        lv = {ck: cl, d: dv}
        when = _when(names, [lv[x] for x in names]) + "&" + (q if qv ^ int(inv) else f"!{q}")
        out.append({"when": when, **r, "holds": holds})
    return out


STEP_TOL = 0.01    # the step check: relative ...
STEP_FLOOR = 1e-5  # ... or absolute (nW, the Liberty comparison's ABS_TOL) difference of a state's figure allowed


def step_differences(a: list[dict], b: list[dict], rel: float = STEP_TOL, floor: float = STEP_FLOOR) -> list[str]:
    """Differences between two seq_leakage results of the same cell and corner (the figures at
    the standard step and at FINE x smaller steps with FINE x more breakpoints): every state's
    figure within `rel` (or `floor` nW) and the same holds at which it is lost."""
    out = []
    if [x["when"] for x in a] != [x["when"] for x in b]:
        return [f"states {[x['when'] for x in a]} vs {[x['when'] for x in b]}"]
    for x, y in zip(a, b):
        if abs(x["value"] - y["value"]) > max(rel * abs(y["value"]), floor):
            out.append(f"{x['when']}: {x['value']:.6g} vs {y['value']:.6g} nW "
                       f"({abs(x['value'] - y['value']) / max(abs(y['value']), 1e-30):.2%})")
        la = {m: f["lost_at"] for m, f in x["files"].items()}
        lb = {m: f["lost_at"] for m, f in y["files"].items()}
        if la != lb:
            out.append(f"{x['when']}: lost at {la} vs {lb}")
    return out
