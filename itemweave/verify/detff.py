"""Benches for the dual-edge flip-flops (DETSFF, T_DETFF) and the kit's dfxtp_1 beside them.

One home for the transient benches used by ``bench/detff/run.py`` (schematic netlists)
and ``scripts/datasheet.py`` (Magic-extracted netlists with parasitics):

- :func:`capture_run`   data sets, one bit per capture edge (every clock edge of a
                        dual-edge flop, every rising edge of a single-edge flop); Q read
                        after every capture edge; CLK-to-Q; average power and energy.
- :func:`setup_hold`    setup and hold time by interval subdivision (a bisection that
                        tries ``K`` points per round in one deck).
- (leakage with the clock stopped: the sleep bench, itemweave/verify/leakage.py)
- :func:`retention`     longest clock half-period for which a dynamically held value
                        still comes out right.

Every deck has one instance per case, each with its own supply, clock and data sources,
so that one ngspice process (one model load) serves many cases.  A DUT is any netlist
with a ``.subckt`` whose ports are D, CLK, Q and the four supplies, in any order (the
Magic-extracted netlists and the kit's spice use different orders; :class:`Dut` keeps
the order read from the file).

Conventions: an edge time is the 50 % point of its 25 ps ramp (the ramp runs from
t - 12.5 ps to t + 12.5 ps); levels: '1' above 0.8 VDD, '0' below 0.2 VDD, else 'X'.
Currents are read with ``wrdata`` (one time column, ``wr_singlescale``); a voltage
source's current is positive into its + node, so a supply delivering current reads negative.
"""
from __future__ import annotations

import bisect
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .ngspice import spice_folder

# corner name -> (model section, temperature C, VDD)
CORNERS = {
    "tt": ("tt", 25.0, 1.8),
    "ss": ("ss", 100.0, 1.6),
    "ff": ("ff", -40.0, 1.95),
    "ff125": ("ff", 125.0, 1.95),
}


def add_corner(section: str, temp: float, vdd: float) -> str:
    """Register an extra corner (model section, temperature C, VDD) in CORNERS and return its
    name, e.g. ("ss", -40, 1.6) -> "ss_m40_1v60".  The four corners above are unchanged."""
    name = f"{section}_{'m' if temp < 0 else ''}{abs(temp):g}_{vdd:.2f}".replace(".", "v")
    have = CORNERS.get(name)
    if have is not None and have != (section, float(temp), float(vdd)):
        raise ValueError(f"corner {name} already means {have}")
    CORNERS[name] = (section, float(temp), float(vdd))
    return name


SETS = ["00001011", "00011010", "01010011", "01010110", "01010101"]
TR = 25e-12            # clock and data ramps (s)
LOAD = 5e-15           # F on Q
READ_CAP = 0.45        # Q read at edge + READ_CAP * bit time (captured) ...
READ_HELD = 0.97       # ... and at edge + READ_HELD * bit time (held until the next edge)
PUSHOUT = 1.10         # setup/hold criterion: CLK-to-Q at most 10 % above its value with a long setup/hold
GMIN_LEAK = 1e-15      # S: retention decks (ngspice default 1e-12 ~ the currents measured)
GMIN_CHECK = 1e-16     # S: the same decks again, tenfold lower
ABSTOL_LEAK = 1e-16    # A


class BenchError(RuntimeError):
    pass


def model_lib() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


FET_ONLY = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}


def fet_only_lib(section: str, work: Path) -> tuple[Path, str]:
    """A copy of the combined library's `section` that loads only the continuous FET models
    (parameters + models_global + models_fet, skipping BJTs, diodes, R, C and the legacy
    discrete models): about 0.5 s instead of 3.5 s per deck of a small cell, with output
    identical to the full library (checked at tt, ss, ff, ff 125 C).  Written into `work`
    from the kit's file at run time."""
    lib = model_lib()
    text = lib.read_text()
    m = re.search(rf"^\.lib {section}\s*$(.*?)^\.endl", text, re.M | re.S)
    if not m:
        raise BenchError(f"{lib}: no section {section}")
    keep = [f".lib {section}"]
    for ln in m.group(1).splitlines():
        if ln.startswith(".param"):
            keep.append(ln)
        elif ln.startswith(".include"):
            inc = ln.split()[1].strip('"')
            if re.search(r"continuous/(parameters_|models_global|models_fet)", inc):
                keep.append(f".include {(lib.parent / inc).resolve()}")
    keep.append(f".endl {section}")
    out = Path(work) / f"fet_{section}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(keep) + "\n")
    return out, section


def uses_only_fets(netlists) -> bool:
    for n in netlists:
        for mod in re.findall(r"\s(sky130_fd_pr__\w+)", Path(n).read_text()):
            if mod not in FET_ONLY:
                return False
    return True


def kit_spice() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


@dataclass
class Dut:
    label: str                 # name in tables, e.g. "detsff_1" or "dfxtp_1 (kit netlist)"
    cell: str                  # .subckt name
    netlist: str               # file to .include
    ports: list[str]           # port order of that .subckt
    dual: bool = True          # captures on both clock edges (False: rising edges only)
    probes: list[str] = field(default_factory=list)   # internal nets written too (schematic only)

    @staticmethod
    def from_file(label: str, netlist, cell: str | None = None, dual: bool = True, probes=()) -> "Dut":
        cell, ports = subckt_ports(netlist, cell)
        return Dut(label, cell, str(Path(netlist).resolve()), ports, dual, list(probes))


def subckt_ports(path, cell: str | None = None) -> tuple[str, list[str]]:
    """(name, ports) of `.subckt cell` (the first .subckt when cell is None); + lines joined."""
    text = Path(path).read_text().replace("\n+", " ")
    name = re.escape(cell) if cell else r"\S+"
    pat = r"^\.subckt\s+(" + name + r")\s+([^\n]*)$"
    m = re.search(pat, text, re.M | re.I)
    if not m:
        raise BenchError(f"{path}: no .subckt {cell or ''}")
    return m.group(1), [t for t in m.group(2).split() if "=" not in t]


# ---------------------------------------------------------------- deck pieces

def pwl(start: float, changes: list[tuple[float, float]]) -> str:
    """PWL text: level `start`, then each (t, level) a TR ramp centred on t."""
    pts = [(0.0, start)]
    lvl = start
    for t, v in sorted(changes):
        if v == lvl:
            continue
        a, b = t - TR / 2, t + TR / 2
        if a <= pts[-1][0]:
            raise BenchError(f"PWL transitions closer than the ramp at {t:.4e}")
        pts += [(a, lvl), (b, v)]
        lvl = v
    return "PWL(" + " ".join(f"{t:.12e} {v:.6g}" for t, v in pts) + ")"


def instance(dut: Dut, k: int, corner: str, clk: str, d: str, load: float = LOAD) -> list[str]:
    """Lines for instance k: own supply VDD{k}, sources VC{k}/VD{k}, load on q{k}."""
    vdd = CORNERS[corner][2]
    nodes = {"VPWR": f"vdd{k}", "VPB": f"vdd{k}", "VGND": "0", "VNB": "0",
             "D": f"d{k}", "CLK": f"clk{k}", "Q": f"q{k}"}
    miss = [p for p in dut.ports if p not in nodes]
    if miss:
        raise BenchError(f"{dut.cell}: ports {miss} not handled (expected D CLK Q VPWR VPB VGND VNB)")
    return [f"VDD{k} vdd{k} 0 {vdd}",
            f"VC{k} clk{k} 0 {clk}",
            f"VD{k} d{k} 0 {d}",
            f"X{k} {' '.join(nodes[p] for p in dut.ports)} {dut.cell}",
            f"CL{k} q{k} 0 {load:g}"]


def deck(title: str, corner: str, duts: list[Dut], body: list[str], analyses: list[str],
         vectors: list[str], work: Path | None = None, options: str = "method=gear") -> str:
    """Deck text.  With `work`, a DUT made of the plain logic FETs only gets the reduced
    FET-only model library (:func:`fet_only_lib`, written into `work`); others (the kit's
    dfxtp_1 with its special_nfet_01v8) load the full combined library."""
    sect, temp, _ = CORNERS[corner]
    inc = sorted({d.netlist for d in duts})
    lib = model_lib()
    if work is not None and not any(Path(p) == kit_spice() for p in inc) and uses_only_fets(inc):
        lib, _ = fet_only_lib(sect, work)
    L = [f"* {title}", f".lib {lib} {sect}"] + [f".include {p}" for p in inc]
    L += [f".temp {temp:g}", f".option {options}"] + body
    L += [".control", "set wr_singlescale", "set wr_vecnames"]
    for i, a in enumerate(analyses):
        L += a.splitlines()
        L.append(f"wrdata out{i}.txt {' '.join(vectors)}")
    L += ["echo BENCH_DONE", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def run_deck(text: str, work: Path, timeout: int = 3600) -> list[dict[str, list[float]]]:   # timeout: hang guard only
    """Run a deck in `work`; return one {vector: values} per analysis (key 'time' too)."""
    spice_folder(work)
    (work / "tb.sp").write_text(text)
    for f in work.glob("out*.txt"):
        f.unlink()
    r = subprocess.run(["ngspice", "-b", "tb.sp"], cwd=work, capture_output=True, text=True,
                       timeout=timeout, stdin=subprocess.DEVNULL)
    (work / "ngspice.log").write_text(r.stdout + r.stderr)
    if "BENCH_DONE" not in r.stdout or r.returncode:
        raise BenchError(f"ngspice failed in {work} (rc {r.returncode}, see ngspice.log)")
    n = text.count("wrdata out")
    res = []
    for i in range(n):
        f = work / f"out{i}.txt"
        if not f.exists():
            raise BenchError(f"{f} missing (see ngspice.log)")
        lines = f.read_text().split("\n")
        names = lines[0].split()
        cols: list[list[float]] = [[] for _ in names]
        for line in lines[1:]:
            v = line.split()
            if len(v) == len(names):
                for c, x in zip(cols, v):
                    c.append(float(x))
        res.append({nm.lower(): c for nm, c in zip(names, cols)})
    return res


def vec(data: dict, name: str) -> list[float]:
    key = name.lower()
    for k in (key, key.replace("i(", "").replace(")", "") + "#branch"):
        if k in data:
            return data[k]
    raise BenchError(f"no vector {name} in the results ({sorted(data)[:6]}...)")


# ---------------------------------------------------------------- waveform helpers

def at(t: list[float], y: list[float], x: float) -> float:
    i = bisect.bisect_right(t, x)
    if i <= 0:
        return y[0]
    if i >= len(t):
        return y[-1]
    t0, t1 = t[i - 1], t[i]
    return y[i - 1] if t1 == t0 else y[i - 1] + (y[i] - y[i - 1]) * (x - t0) / (t1 - t0)


def crossings(t: list[float], y: list[float], a: float, b: float, lvl: float) -> list[float]:
    out = []
    i0 = max(bisect.bisect_left(t, a) - 1, 0)
    for i in range(i0, len(t) - 1):
        if t[i] > b:
            break
        if (y[i] - lvl) * (y[i + 1] - lvl) < 0 or (y[i + 1] == lvl and y[i] != lvl):
            tc = t[i] + (lvl - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
            if a <= tc <= b:
                out.append(tc)
    return out


def integral(t: list[float], y: list[float], a: float, b: float, positive_only: bool = False) -> float:
    """Trapezoid integral of y over [a, b] (y clipped at 0 when positive_only)."""
    s = 0.0
    ya = at(t, y, a)
    pts = [(a, ya)] + [(t[i], y[i]) for i in range(bisect.bisect_right(t, a), len(t)) if t[i] < b] \
        + [(b, at(t, y, b))]
    for (t0, y0), (t1, y1) in zip(pts, pts[1:]):
        if positive_only:
            y0, y1 = max(y0, 0.0), max(y1, 0.0)
        s += 0.5 * (y0 + y1) * (t1 - t0)
    return s


def level(v: float, vdd: float) -> str:
    return "1" if v > 0.8 * vdd else "0" if v < 0.2 * vdd else "X"


# ---------------------------------------------------------------- capture bench

def capture_stimulus(bits: str, tb: float, dual: bool, vdd: float) -> tuple[str, str, list[float], float]:
    """(clock PWL, data PWL, capture edge times, tstop) for bits, one per bit time tb.

    Dual-edge: CLK low, first (rising) edge at t0 = tb, then an edge every tb (clock
    period 2 tb).  Single-edge: a rising edge every tb (clock period tb), falling edges
    half way.  Bit k is on D from edge k - tb/2 to edge k + tb/2 (setup = hold = tb/2).
    """
    t0 = tb
    n = len(bits)
    edges = [t0 + k * tb for k in range(n)]
    ch = []
    if dual:
        for k in range(n + 1):
            ch.append((t0 + k * tb, vdd if k % 2 == 0 else 0.0))
    else:
        for k in range(n + 1):
            ch += [(t0 + k * tb, vdd), (t0 + k * tb + tb / 2, 0.0)]
    dch = [(edges[k] - tb / 2, vdd if b == "1" else 0.0) for k, b in enumerate(bits) if k]
    return (pwl(0.0, ch), pwl(vdd if bits[0] == "1" else 0.0, dch), edges, t0 + n * tb)


def analyse_capture(t, q, bits: str, edges: list[float], tb: float, vdd: float, dual: bool = True):
    """(got, failed edge numbers, delays [(q 'r'/'f', clock 'rise'/'fall', seconds)]).

    Edge k (from 0) is a rising clock edge when k is even or the flop is single-edge."""
    got, fails, delays = [], [], []
    prev = level(at(t, q, edges[0] - 0.05 * tb), vdd)
    for k, b in enumerate(bits):
        e = edges[k]
        cap = level(at(t, q, e + READ_CAP * tb), vdd)
        held = level(at(t, q, e + READ_HELD * tb), vdd)
        got.append(cap if cap == held else f"[{cap}/{held}]")
        if cap != b or held != b:
            fails.append(k + 1)
        if held == b and prev in "01" and prev != b:     # late captures get their delay too
            xs = crossings(t, q, e - 0.1 * tb, e + READ_HELD * tb, vdd / 2)
            if xs:
                delays.append(("r" if b == "1" else "f", "rise" if k % 2 == 0 or not dual else "fall", xs[-1] - e))
        prev = held
    return "".join(got), fails, delays


def capture_run(dut: Dut, corner: str, sets: list[str], work: Path, tb: float = 1.25e-9,
                reps: int = 2, load: float = LOAD) -> list[dict]:
    """All data sets of one DUT at one corner in one deck (one instance per set).

    Each set is applied `reps` times in a row; Q is checked after every capture edge of
    every repetition; power and energy are taken over the last repetition (a whole
    number of clock periods, the periodic steady state).  For a single-edge DUT the clock
    runs at 1/tb, for a dual-edge one at 1/(2 tb): the same data rate.
    """
    vdd = CORNERS[corner][2]
    body, vectors, meta = [], [], []
    tstop = 0.0
    for k, s in enumerate(sets):
        seq = s * reps
        clk, d, edges, ts = capture_stimulus(seq, tb, dut.dual, vdd)
        tstop = max(tstop, ts)
        body += instance(dut, k, corner, clk, d, load)
        vectors += [f"v(q{k})", f"i(VDD{k})", f"i(VC{k})", f"i(VD{k})"]
        vectors += [f"v(x{k}.{p})" for p in dut.probes]
        meta.append((s, seq, edges))
    ana = [f"tran 1p {tstop:.6e} 0 5p"]
    text = deck(f"capture {dut.label} {corner}", corner, [dut], body, ana, vectors, work)
    t0 = time.monotonic()
    data = run_deck(text, work)[0]
    secs = time.monotonic() - t0
    t = data["time"]
    out = []
    for k, (s, seq, edges) in enumerate(meta):
        q = vec(data, f"v(q{k})")
        got, fails, delays = analyse_capture(t, q, seq, edges, tb, vdd, dut.dual)
        # 'wrong': Q still wrong just before the next edge (a wrong capture, not a late one)
        wrong = [k + 1 for k, b in enumerate(seq) if level(at(t, q, edges[k] + READ_HELD * tb), vdd) != b]
        r = dict(dut=dut.label, corner=corner, bits=s, got=got, fails=fails, wrong=wrong, delays=delays,
                 dir=str(work), seconds=secs)
        if tstop >= edges[-1] + READ_HELD * tb and reps >= 2:
            n = len(s)
            a = edges[n * (reps - 1)] - tb / 2
            b = a + n * tb
            span = b - a
            e_sup = -vdd * integral(t, vec(data, f"i(VDD{k})"), a, b)
            neg = lambda y: [-x for x in y]   # noqa: E731  current out of the source
            e_clk = vdd * integral(t, neg(vec(data, f"i(VC{k})")), a, b, positive_only=True)
            e_d = vdd * integral(t, neg(vec(data, f"i(VD{k})")), a, b, positive_only=True)
            r.update(p_cell=e_sup / span, p_clk=e_clk / span, p_d=e_d / span,
                     p_total=(e_sup + e_clk + e_d) / span, bits_per_s=1 / tb,
                     e_bit=(e_sup + e_clk + e_d) / n, e_bit_cell=e_sup / n)
        out.append(r)
    return out


# ---------------------------------------------------------------- setup / hold

SH_LO, SH_HI = -0.4e-9, 0.8e-9    # search range of both setup and hold (s)
SH_T1 = 0.4e-9                    # first clock edge
SH_READ = 1.0e-9                  # Q read this long after the tested edge


@dataclass
class ShCase:
    kind: str      # "setup" / "hold"
    edge: str      # "rise" / "fall": the capturing clock edge
    v: int         # value captured (Q goes !v -> v)

    @property
    def name(self) -> str:
        return f"{self.kind} {self.edge} D{'r' if self.v else 'f'}"


def sh_cases(dut: Dut) -> list[ShCase]:
    edges = ("rise", "fall") if dut.dual else ("rise",)
    return [ShCase(k, e, v) for k in ("setup", "hold") for e in edges for v in (1, 0)]


def sh_stimulus(dut: Dut, case: ShCase, x: float, vdd: float, tb: float = 1.25e-9):
    """Clock: one capture edge at SH_T1 (takes !v), the tested capture edge te = SH_T1 + tb.

    D = !v before.  setup: D goes to v at te - x.  hold: D goes to v at te - SH_HI (long
    setup) and back to !v at te + x.  Q is read at te + SH_READ.
    """
    hi, lo = vdd, 0.0
    te = SH_T1 + tb
    if dut.dual:
        start = hi if case.edge == "rise" else lo
        ch = [(SH_T1, hi - start), (te, start)]
    else:
        start = lo
        ch = [(SH_T1, hi), (SH_T1 + tb / 2, lo), (te, hi), (te + tb / 2, lo)]
    v, nv = (hi, lo) if case.v else (lo, hi)
    if case.kind == "setup":
        dch = [(te - x, v)]
    else:
        dch = [(te - SH_HI, v), (te + x, nv)]
    return pwl(start, ch), pwl(nv, dch), te, te + SH_READ


def _sh_deck(dut: Dut, corner: str, points: list[tuple[ShCase, float]], work: Path, tb: float):
    vdd = CORNERS[corner][2]
    body, vectors, meta = [], [], []
    tstop = 0.0
    for k, (c, x) in enumerate(points):
        clk, d, te, tread = sh_stimulus(dut, c, x, vdd, tb)
        tstop = max(tstop, tread + 0.02e-9)
        body += instance(dut, k, corner, clk, d)
        vectors.append(f"v(q{k})")
        meta.append((te, tread))
    text = deck(f"setup/hold {dut.label} {corner}", corner, [dut], body,
                [f"tran 2p {tstop:.6e} 0 10p"], vectors, work)
    data = run_deck(text, work)[0]
    t = data["time"]
    res = []
    for k, ((c, x), (te, tread)) in enumerate(zip(points, meta)):
        q = vec(data, f"v(q{k})")
        ok = level(at(t, q, tread), vdd) == str(c.v)
        xs = crossings(t, q, te - 0.3e-9, tread, vdd / 2)
        res.append((ok, (xs[-1] - te) if (ok and xs) else None))
    return res


def setup_hold(dut: Dut, corner: str, case: ShCase, work: Path, k: int = 10, rounds: int = 3,
               tb: float = 1.25e-9) -> dict:
    """Setup or hold time of one (edge, D direction) case, by subdividing [SH_LO, SH_HI].

    Criterion: a point passes when Q has the new value at te + SH_READ and its last
    50 % crossing comes at most PUSHOUT x the CLK-to-Q of the same case at x = SH_HI.
    The result is the smallest x such that every tried point above it passes.  Round 1
    tries `k` points over the whole range, every later round `k` points inside the
    bracket (last failure, next pass) of the round before, so the resolution is
    (SH_HI - SH_LO) / ((k - 1) (k + 1)^(rounds - 1)).  One deck (k instances) per round.
    """
    t0 = time.monotonic()
    lo, hi = SH_LO, SH_HI
    ref = None
    best = None
    for r in range(rounds):
        if r == 0:
            xs = [lo + j * (hi - lo) / (k - 1) for j in range(k)]
        else:
            xs = [lo + j * (hi - lo) / (k + 1) for j in range(1, k + 1)]
        res = _sh_deck(dut, corner, [(case, x) for x in xs], work / f"round{r}", tb)
        if r == 0:
            ok, tq = res[-1]
            if not ok or tq is None:
                raise BenchError(f"{dut.label} {corner} {case.name}: fails even at x = {SH_HI * 1e9:.2f} ns")
            ref = tq
        grid = [(x, ok and tq is not None and tq <= PUSHOUT * ref) for x, (ok, tq) in zip(xs, res)]
        if r > 0:
            grid = [(lo, False)] + grid + [(hi, True)]
        fails = [i for i, g in enumerate(grid) if not g[1]]
        if not fails:            # round 0 only: everything passes down to SH_LO
            best = lo
            break
        i = max(fails)
        lo, hi = grid[i][0], grid[i + 1][0]
        best = hi
    return {"dut": dut.label, "corner": corner, "case": case.name, "kind": case.kind, "edge": case.edge,
            "v": case.v, "value": best, "ref_clkq": ref, "at_lower_bound": best == SH_LO,
            "resolution": (SH_HI - SH_LO) / ((k - 1) * (k + 1) ** (rounds - 1)),
            "seconds": time.monotonic() - t0}


# (leakage: the sleep bench, itemweave/verify/leakage.py, steady state with the clock stopped)


# ---------------------------------------------------------------- retention

RET_HMIN, RET_HMAX = 1.25e-9, 1.0
RET_BITS = "01010101"
RET_HOLD = 0.3e-9      # D changes to the next (opposite) bit this long after each edge


def _ret_stimulus(H: float, vdd: float):
    """Dual-edge clock with half period H; D opposite to the held value from edge + 0.3 ns."""
    t0 = H
    n = len(RET_BITS)
    edges = [t0 + k * H for k in range(n)]
    ch = [(t0 + k * H, vdd if k % 2 == 0 else 0.0) for k in range(n)]
    dch = [(e + RET_HOLD, vdd if RET_BITS[k + 1] == "1" else 0.0) for k, e in enumerate(edges[:-1])]
    return pwl(0.0, ch), pwl(vdd if RET_BITS[0] == "1" else 0.0, dch), edges


def _ret_deck(dut: Dut, corner: str, Hs: list[float], work: Path, gmin: float) -> list[bool]:
    vdd = CORNERS[corner][2]
    body, vectors, meta = [], [], []
    for k, H in enumerate(Hs):
        clk, d, edges = _ret_stimulus(H, vdd)
        body += instance(dut, k, corner, clk, d)
        vectors.append(f"v(q{k})")
        meta.append((H, edges))
    tstop = max(e[-1] + H for H, e in meta)
    tmax = min(max(Hs) / 50, tstop / 200)
    ana = [f"option gmin={gmin:g} abstol={ABSTOL_LEAK:g}\ntran 0.05n {tstop:.6e} 0 {tmax:.4e}"]
    data = run_deck(deck(f"retention {dut.label} {corner}", corner, [dut], body, ana, vectors, work), work)[0]
    t = data["time"]
    res = []
    for k, (H, edges) in enumerate(meta):
        q = vec(data, f"v(q{k})")
        # the held value must still be right at the end of every half period
        res.append(all(level(at(t, q, e + H - 0.02e-9), vdd) == RET_BITS[j] for j, e in enumerate(edges)))
    return res


def retention(dut: Dut, corner: str, work: Path, k: int = 8, rounds: int = 3,
              gmin: float = GMIN_LEAK, gmin_check: float | None = GMIN_CHECK) -> dict:
    """Longest clock half-period H (log-scale subdivision of [RET_HMIN, RET_HMAX]) for
    which Q is right at edge + H - 20 ps after each of 8 edges of 01010101, with D
    switched to the opposite value 0.3 ns after each edge (the held node leaks towards it).
    """
    t0 = time.monotonic()
    lo, hi = RET_HMIN, RET_HMAX
    last = None
    for r in range(rounds):
        if r == 0:
            Hs = [lo * (hi / lo) ** (j / (k - 1)) for j in range(k)]
        else:
            Hs = [lo * (hi / lo) ** (j / (k + 1)) for j in range(1, k + 1)]
        ok = _ret_deck(dut, corner, Hs, work / f"round{r}", gmin)
        grid = ([] if r == 0 else [(lo, True)]) + list(zip(Hs, ok)) + ([] if r == 0 else [(hi, False)])
        if r == 0 and not grid[0][1]:
            return {"dut": dut.label, "corner": corner, "H": None, "note": f"fails at H = {lo:g} s",
                    "seconds": time.monotonic() - t0}
        if r == 0 and all(g[1] for g in grid):
            return {"dut": dut.label, "corner": corner, "H": hi, "above": True,
                    "seconds": time.monotonic() - t0, "note": f"passes up to H = {hi:g} s"}
        first_fail = min(i for i, g in enumerate(grid) if not g[1])
        lo, hi = grid[first_fail - 1][0], grid[first_fail][0]
        last = (Hs, ok)
    res = {"dut": dut.label, "corner": corner, "H": lo, "H_fail": hi, "above": False,
           "gmin": gmin, "seconds": None}
    if gmin_check:
        ok2 = _ret_deck(dut, corner, last[0], work / "gmin_check", gmin_check)
        res["gmin_check"] = gmin_check
        res["gmin_same"] = ok2 == last[1]
    res["seconds"] = time.monotonic() - t0
    return res


# ---------------------------------------------------------------- planted fault

def cut_x1(gds: Path, top: str, out: Path) -> str:
    """Copy of `top` with node X1 cut between the pass-gate diffusion and the inverter gate.

    X1 is found in the layout, not by name: the unlabelled net with an S/D island next to
    an NMOS gate that is not on CLK (the CLKB-gated N1 / TG1N) whose other island is on D,
    and with at least one poly gate (the inverter P1/N4, or XI1P/XI1N).  Then li1 / met1
    shapes of that net are cut by a slab (or, failing that, its mcon / licon deleted one
    by one) until its S/D islands and its gates fall apart.  Uses the flat connectivity
    model of :mod:`itemweave.verify.damage`; writes the copy to `out`.
    """
    import klayout.db as kdb

    from .damage import LI1, LICON, MCON, MET1, Conn, DamageError, _li, _load, _region, _replace, _save

    ly, cell = _load(gds, top)
    conn = Conn(ly, cell)
    nsdm = _region(ly, cell, (93, 44))
    d_net, clk_net = conn.net_of("D"), conn.net_of("CLK")
    sd = conn.layers["sd"]
    terms = conn.terminals()
    cand = set()
    for j, g in enumerate(conn.gates):
        if terms.get(("gate", j)) in (clk_net, None):
            continue
        if (kdb.Region(g) & nsdm).is_empty():
            continue                      # a PMOS
        gb = kdb.Region(g).sized(5)
        isl = [i for i, p in enumerate(sd) if not (kdb.Region(p) & gb).is_empty()]
        nets = [conn.find(("sd", i)) for i in isl]
        if len(nets) == 2 and d_net in nets:
            other = nets[1 - nets.index(d_net)]
            if other not in conn.names:
                cand.add(other)
    cand = {r for r in cand if any(v == r for (kind, _), v in terms.items() if kind == "gate")}
    if len(cand) != 1:
        raise DamageError(f"{top}: {len(cand)} candidates for X1")
    x1 = cand.pop()
    gates = {t for t, r in terms.items() if r == x1 and t[0] == "gate"}
    isls = {t for t, r in terms.items() if r == x1 and t[0] == "sd"}

    def split(after: Conn) -> bool:
        ta = after.terminals()
        return not ({ta[t] for t in gates} & {ta[t] for t in isls})

    for lname, spec in (("li1", LI1), ("met1", MET1)):
        reg = _region(ly, cell, spec)
        boxes = [q.bbox() for i, p in enumerate(conn.layers[lname]) if conn.find((lname, i)) == x1
                 for q in p.decompose_convex()]
        for b in sorted(boxes, key=lambda b: -max(b.width(), b.height())):
            for frac in (2, 3, 4):
                w = 200
                if b.height() >= b.width():
                    ym = (b.bottom + (b.top - b.bottom) // frac) // 5 * 5
                    slab = kdb.Box(b.left - 5, ym - w // 2, b.right + 5, ym + w // 2)
                else:
                    xm = (b.left + (b.right - b.left) // frac) // 5 * 5
                    slab = kdb.Box(xm - w // 2, b.bottom - 5, xm + w // 2, b.top + 5)
                new = reg - kdb.Region(slab)
                if split(Conn(ly, cell, **{lname: new})):
                    _replace(ly, cell, spec, new)
                    _save(ly, cell, out)
                    return (f"X1: {lname} cut by a 0.20 um slab at ({slab.left / 1000:.3f},{slab.bottom / 1000:.3f};"
                            f"{slab.right / 1000:.3f},{slab.top / 1000:.3f})")
    for spec, name in ((MCON, "mcon"), (LICON, "licon")):
        li = _li(ly, spec)
        for s in list(cell.shapes(li).each()):
            poly = s.polygon
            cell.shapes(li).erase(s)
            if split(Conn(ly, cell)):
                _save(ly, cell, out)
                c = poly.bbox().center()
                return f"X1: {name} at ({c.x / 1000:.3f},{c.y / 1000:.3f}) removed"
            cell.shapes(li).insert(poly)
    raise DamageError(f"{top}: no cut separates X1's pass-gate diffusion from its gate")
