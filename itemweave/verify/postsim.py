"""Post-layout simulation of a cell against its Verilog model.

The cell's GDS is extracted by Magic with parasitics (C, or R+C), simulated in ngspice
with one transient per corner (all vectors as PWL sources), and the outputs sampled at
the end of every step are compared bit for bit with the same vector list run through
the cell's Verilog model in Icarus Verilog.

Vectors
-------
- combinational cells (``* @function`` headers): every input combination, one step each
  (binary counting order, so every input toggles both ways).
- sequential cells (``* @seq``): one input change per step; for every active edge
  (rising for ``dff``, both for ``dff_dual``; the falling edge of the enable for
  ``latch``) and every (old Q, D) pair, D is toggled while the clock does not move
  (hold), then the edge comes (capture).  A latch is also driven transparent with D
  rising and falling.  See :func:`seq_steps`.

Corners (``CORNERS``): tt 25 C 1.8 V and ss 100 C 1.6 V with the kit's combined
models ``libs.tech/combined/sky130.lib.spice`` (no bins below W = 0.42 um; a netlist
with a narrower device is simulated with ``libs.tech/ngspice/sky130.lib.spice`` instead
and the result says so).  By default tt uses the C-only extraction and ss the R+C one.

    r = postsim(gds, "sky130_iw_sc_hd__nand2_1", Path("cells/..sp"), "ss", work)
    r.ok, r.detail, r.mismatch
"""
from __future__ import annotations

import itertools
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .lvs import extract_pex, subckt_ports
from .ngspice import ngspice_batch, spice_values
from .tools import ToolError, need, pdk_root, run

# name -> (model section, VDD, temperature C)
CORNERS = {"tt": ("tt", 1.8, 25.0), "ss": ("ss", 1.6, 100.0)}
RC_DEFAULT = {"tt": False, "ss": True}   # extraction per corner: ss also has the R network
STEP_COMB = 5.0      # ns per vector, combinational (slow random fuzz gates settle at ss)
STEP_SEQ = 2.0       # ns per step, sequential (flops settle well inside it; longer steps only cost RC sim time)
SLEW = 0.06          # ns input transition
SAMPLE_AT = 0.9      # sample at this fraction of each step (after settling)
LOAD_FF = 4.0        # fF on every output (a fan-out of about two x1 inputs)
COMBINED_WMIN = 0.42  # um; the combined models have no bins below this width
LEVEL_BAND = 0.2     # a sample between (0.5 +- this) * VDD is "no valid level" -> failure


@dataclass
class Mismatch:
    step: int
    inputs: dict[str, int]
    expected: dict[str, str]   # '0' '1' from the Verilog model
    got: dict[str, str]        # '0' '1' from ngspice (threshold VDD/2)
    volts: dict[str, float]
    time_ns: float

    def text(self) -> str:
        ins = " ".join(f"{k}={v}" for k, v in self.inputs.items())
        exp = " ".join(f"{k}={v}" for k, v in self.expected.items())
        got = " ".join(f"{k}={self.got[k]} ({self.volts[k]:.3f} V)" for k in self.got)
        return f"vector {self.step} ({ins}) at {self.time_ns:.2f} ns: expected {exp}, got {got}"


@dataclass
class PostsimResult:
    cell: str
    corner: str
    ok: bool
    detail: str
    steps: int = 0
    compared: int = 0
    rc: bool = False
    models: str = ""
    mismatch: Mismatch | None = None
    mismatches: int = 0
    seconds: float = 0.0
    workdir: Path | None = None
    notes: list[str] = field(default_factory=list)

    def line(self) -> str:
        return (f"{self.cell}: postsim {self.corner}{' RC' if self.rc else ' C'}: "
                f"{'ok' if self.ok else 'FAIL'}: {self.detail} ({self.seconds:.1f} s)")


class PostsimError(RuntimeError):
    """The simulation could not be set up (no function header, unsupported inputs...)."""


# --------------------------------------------------------------------------
# vectors

def comb_steps(inputs: list[str]) -> list[dict[str, int]]:
    return [dict(zip(inputs, v)) for v in itertools.product((0, 1), repeat=len(inputs))]


def _model_step(kind: str, q, prev_c, c, d):
    if kind == "latch":
        return d if c == 1 else q
    if prev_c is not None and c != prev_c and (kind == "dff_dual" or c == 1):
        return d
    return q


def seq_steps(kind: str, d: str, c: str) -> list[dict[str, int]]:
    """Stimulus for a latch / dff / dff_dual, one input change per step (see module doc).

    Starts with clock/enable 0 and D 0.  Covered: every active edge with each
    (Q before, D) pair in {0,1}^2, D rising and falling while the clock stands still
    before each edge, and for a latch D rising and falling while transparent.
    """
    steps: list[dict[str, int]] = []
    st = {"c": 0, "d": 0, "q": None, "pc": None}

    def put(cv=None, dv=None):
        if cv is not None:
            st["c"] = cv
        if dv is not None:
            st["d"] = dv
        st["q"] = _model_step(kind, st["q"], st["pc"], st["c"], st["d"])
        st["pc"] = st["c"]
        steps.append({d: st["d"], c: st["c"]})

    put()  # initial
    if kind == "latch":
        # transparent: D rises and falls, Q follows
        put(cv=1)
        put(dv=1)
        put(dv=0)
        put(dv=1)
        # closing edge with each (Q, D) pair; D toggles while closed (hold)
        for q0, dv in ((1, 1), (1, 0), (0, 0), (0, 1)):
            if st["c"] == 0:
                put(cv=1)
            if st["d"] != q0:
                put(dv=q0)           # Q follows to q0 while open
            if st["d"] != dv:
                put(dv=dv)
            put(cv=0)                # capture dv at the closing edge
            put(dv=1 - dv)           # hold while closed
            put(dv=dv)
        return steps
    edges = (1, 0) if kind == "dff_dual" else (1,)   # clock level after the active edge
    for after in edges:
        before = 1 - after
        for q0, dv in ((0, 1), (1, 0), (0, 0), (1, 1)):
            # Q to q0: D at q0, then clock toggles until an active edge has taken it
            if st["q"] != q0:
                if st["d"] != q0:
                    put(dv=q0)
                while st["q"] != q0:
                    put(cv=1 - st["c"])
            # clock to the level before the edge (for a dual-edge flop with D = Q)
            if st["c"] != before:
                if kind == "dff_dual" and st["d"] != q0:
                    put(dv=q0)
                put(cv=before)
            # hold: D moves to !dv and then to dv while the clock stands still
            if st["d"] != 1 - dv:
                put(dv=1 - dv)
            put(dv=dv)
            put(cv=after)            # the active edge: capture dv
            put(dv=1 - dv)           # hold after the edge
    return steps


def model_outputs(kind: str, roles: dict[str, str], steps: list[dict[str, int]]) -> list[dict[str, int | None]]:
    """Python reference of the @seq model (used to check the stimulus covers the edges)."""
    d, c = roles["D"], roles["enable"] if kind == "latch" else roles["clk"]
    q, pc, out = None, None, []
    for s in steps:
        q = _model_step(kind, q, pc, s[c], s[d])
        pc = s[c]
        out.append(q)
    return out


def vectors(cf) -> tuple[list[dict[str, int]], float]:
    """(steps, step time ns) for a CellFunction."""
    if cf.seq is None:
        return comb_steps(cf.inputs), STEP_COMB
    s = cf.seq
    c = s.roles["enable"] if s.kind == "latch" else s.roles["clk"]
    extra = [i for i in cf.inputs if i not in (s.roles["D"], c)]
    if extra:
        raise PostsimError(f"{cf.name}: @seq {s.kind} with extra inputs {' '.join(extra)} is not supported")
    return seq_steps(s.kind, s.roles["D"], c), STEP_SEQ


# --------------------------------------------------------------------------
# ngspice

_UNIT = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}


def _min_width(spice: Path) -> float:
    """Smallest device width in um (the models' .option scale=1u: 'w=0.42' and 'w=420000u' are both 0.42)."""
    ws = []
    for line in Path(spice).read_text().replace("\n+", " ").splitlines():
        # the bin limit is that of the logic fets (special_nfet_01v8 has its own bins)
        if not re.search(r"\ssky130_fd_pr__(nfet_01v8|pfet_01v8|pfet_01v8_hvt)\s", line + " "):
            continue
        m = re.search(r"\bw=([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)", line)
        if m:
            ws.append(float(m.group(1)) * _UNIT.get(m.group(2).lower(), 1.0))
    return min(ws) if ws else COMBINED_WMIN


def model_lib(spice: Path) -> tuple[Path, str]:
    tech = pdk_root() / "sky130A" / "libs.tech"
    wmin = _min_width(spice)
    if wmin < COMBINED_WMIN - 1e-9:
        return tech / "ngspice" / "sky130.lib.spice", (f"libs.tech/ngspice models (W={wmin:g} um < "
                                                      f"{COMBINED_WMIN} um, no combined bin)")
    return tech / "combined" / "sky130.lib.spice", "libs.tech/combined models"


def _model_line(pex: Path, lib: Path, section: str, vdd: float, temp: float) -> str:
    """The deck's model line.  With the combined models: charlib's reduced file (the .lib
    section's parameters and only the devices the netlist uses, the same numbers, checked in
    tests/test_liberty.py), written beside the netlist: ngspice then starts in well under a
    second instead of ~7 s."""
    from ..charlib.corners import Corner, model_file
    from ..charlib.spice import devices_of
    if lib.parent.name == "combined":
        return model_file(Corner(section, section, temp, vdd), devices_of(pex), Path(pex).parent)
    return f".lib {lib} {section}"


def _pwl(values: list[int], vdd: float, step: float) -> str:
    pts = [(0.0, values[0])]
    for i in range(1, len(values)):
        if values[i] != values[i - 1]:
            t = i * step
            pts += [(t, values[i - 1]), (t + SLEW, values[i])]
    body = " ".join(f"{t:.4f}n {v * vdd:g}" for t, v in pts)
    return f"PWL({body})"


def spice_deck(pex: Path, top: str, cf, steps, step: float, corner: str) -> tuple[str, list[tuple[int, str, float]]]:
    section, vdd, temp = CORNERS[corner]
    lib, _ = model_lib(pex)
    ports = subckt_ports(pex, top)
    conn = []
    for p in ports:
        if p in ("VPWR", "VPB"):
            conn.append("vdd")
        elif p in ("VGND", "VNB"):
            conn.append("0")
        elif p in cf.inputs:
            conn.append(f"in_{p}")
        elif p in cf.outputs:
            conn.append(f"out_{p}")
        else:
            raise PostsimError(f"{top}: extracted port {p} is neither a supply nor a port of the function "
                               f"header ({' '.join(cf.inputs + cf.outputs)})")
    missing = [p for p in cf.inputs + cf.outputs if p not in ports]
    if missing:
        raise PostsimError(f"{top}: the extracted layout has no port {' '.join(missing)} "
                           f"(extracted ports: {' '.join(ports)})")
    L = [f"* post-layout simulation of {top}, corner {corner} ({section}, {vdd} V, {temp} C)",
         _model_line(pex, lib, section, vdd, temp),
         f".include {pex}",
         f".temp {temp}",
         f"Vdd vdd 0 {vdd}"]
    for p in cf.inputs:
        L.append(f"V_{p} in_{p} 0 {_pwl([s[p] for s in steps], vdd, step)}")
    L.append(f"Xdut {' '.join(conn)} {top}")
    for o in cf.outputs:
        L.append(f"Cload_{o} out_{o} 0 {LOAD_FF}f")
    tstop = len(steps) * step
    L.append(f".tran 2p {tstop:.4f}n 0 20p")
    L.append(".control")
    L.append("run")
    samples = []
    for i in range(len(steps)):
        t = (i + SAMPLE_AT) * step
        for o in cf.outputs:
            name = f"s{i}_{o}".lower()
            samples.append((i, o, t))
            L.append(f"meas tran {name} find v(out_{o}) at={t:.4f}n")
    L.append("echo POSTSIM_DONE")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n", samples


def run_ngspice(deck: str, workdir: Path) -> dict[str, float]:
    out = ngspice_batch(deck, workdir, "tb.spice", timeout=1200)   # hang guard only: a run takes seconds
    if "POSTSIM_DONE" not in out:
        raise ToolError(f"ngspice did not finish the deck in {workdir} (see ngspice.log)")
    return spice_values(out, r"s\d+_\w+")


# --------------------------------------------------------------------------
# Icarus Verilog

def _lib_model(top: str, lib_v: Path | None) -> str | None:
    if lib_v and Path(lib_v).is_file():
        text = Path(lib_v).read_text()
        if re.search(rf"^module {re.escape(top)}\b", text, re.M):
            return text
    return None


def verilog_model(cf, lib_v: Path | None) -> tuple[str, str]:
    """(Verilog text, where from): the module of lib_v when it has the cell, else the
    same writer (itemweave.views.verilog) run on this cell's header alone."""
    text = _lib_model(cf.name, lib_v)
    if text is not None:
        return text, str(lib_v)
    from ..views.verilog import verilog_text
    return verilog_text([cf]), "itemweave.views.verilog from the cell header (lib view absent)"


def verilog_tb(cf, steps, step: float) -> str:
    ins, outs = cf.inputs, cf.outputs
    L = ["`timescale 1ns / 1ps", "module postsim_tb;"]
    L += [f"    reg {p};" for p in ins]
    L += [f"    wire {p};" for p in outs]
    conns = ", ".join(f".{p}({p})" for p in outs + ins)
    L.append(f"    {cf.name} dut ({conns});")
    L.append("    initial begin")
    for i, s in enumerate(steps):
        L.append("        " + " ".join(f"{p} = 1'b{s[p]};" for p in ins))
        L.append(f"        #{SAMPLE_AT * step:.4f};")
        fmt = " ".join("%b" for _ in outs)
        L.append(f'        $display("V {i} {fmt}", {", ".join(outs)});')
        L.append(f"        #{(1 - SAMPLE_AT) * step:.4f};")
    L.append('        $display("POSTSIM_DONE");')
    L.append("        $finish;")
    L.append("    end")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def run_iverilog(cf, steps, step: float, workdir: Path, lib_v: Path | None) -> tuple[list[list[str]], str]:
    workdir.mkdir(parents=True, exist_ok=True)
    model, src = verilog_model(cf, lib_v)
    (workdir / "model.v").write_text(model)
    (workdir / "tb.v").write_text(verilog_tb(cf, steps, step))
    run([need("iverilog"), "-g2012", "-s", "postsim_tb", "-o", "tb.vvp", "model.v", "tb.v"], workdir)
    out = run([need("vvp"), "-n", "tb.vvp"], workdir)
    if "POSTSIM_DONE" not in out:
        raise ToolError(f"vvp did not finish in {workdir}")
    rows: list[list[str]] = [None] * len(steps)  # type: ignore[list-item]
    for m in re.finditer(r"^V (\d+) (.*)$", out, re.M):
        rows[int(m.group(1))] = m.group(2).split()
    if any(r is None for r in rows):
        raise ToolError(f"vvp printed fewer rows than vectors in {workdir}")
    return rows, src


# --------------------------------------------------------------------------

def default_lib_v() -> Path:
    return Path(__file__).resolve().parents[2] / "lib" / "sky130_iw_sc_hd.v"


def simulate(netlist: Path, top: str, cf, corner: str, workdir: Path, lib_v: Path | None = None,
             rc: bool = False) -> PostsimResult:
    """Compare a (extracted) netlist of `top` with the Verilog model of `cf` at one corner."""
    t0 = time.monotonic()
    if corner not in CORNERS:
        raise PostsimError(f"unknown corner {corner} (known: {' '.join(CORNERS)})")
    steps, step = vectors(cf)
    deck, samples = spice_deck(netlist, top, cf, steps, step, corner)
    _, models = model_lib(netlist)
    vdd = CORNERS[corner][1]
    vals = run_ngspice(deck, workdir / "spice")
    rows, src = run_iverilog(cf, steps, step, workdir / "verilog", lib_v)
    res = PostsimResult(top, corner, True, "", steps=len(steps), rc=rc, models=models, workdir=workdir)
    res.notes.append(f"model: {src}")
    # a sequential cell's power-up state is undefined until its first capture; the
    # Verilog model may already have a state there (X->0 of the clock at time 0 is an
    # edge to it), so those steps are not compared
    known = [True] * len(steps)
    if cf.seq is not None:
        known = [q is not None for q in model_outputs(cf.seq.kind, cf.seq.roles, steps)]
    bad_steps = []
    compared = 0
    for i, s in enumerate(steps):
        exp = dict(zip(cf.outputs, rows[i] if known[i] else ["x"] * len(cf.outputs)))
        got, volts, wrong = {}, {}, False
        for o in cf.outputs:
            key = f"s{i}_{o}".lower()
            if key not in vals:
                raise ToolError(f"ngspice gave no sample {key} (see {workdir}/spice/ngspice.log)")
            v = vals[key]
            volts[o] = v
            got[o] = "1" if v > vdd / 2 else "0"
            if abs(v - vdd / 2) < LEVEL_BAND * vdd:
                got[o] = "?"
            if exp[o] in ("0", "1"):
                compared += 1
                wrong |= got[o] != exp[o]
        if wrong:
            bad_steps.append(Mismatch(i, dict(s), exp, got, volts, (i + SAMPLE_AT) * step))
    res.compared = compared
    res.seconds = time.monotonic() - t0
    if compared == 0:
        res.ok, res.detail = False, "the Verilog model gave no 0/1 output to compare (all X)"
    elif bad_steps:
        res.ok = False
        res.mismatch = bad_steps[0]
        res.mismatches = len(bad_steps)
        res.detail = f"{len(bad_steps)}/{len(steps)} vectors differ; first: {bad_steps[0].text()}"
    else:
        res.detail = f"{len(steps)} vectors, {compared} output samples match ({models})"
    return res


def postsim(gds: Path, top: str, schematic: Path, corner: str, workdir: Path,
            rc: bool | None = None, lib_v: Path | None = None) -> PostsimResult:
    """Extract `top` from `gds` with parasitics and compare it with its model at `corner`.

    `schematic` is the cell's netlist file with the @function/@seq header.
    """
    from ..views.function import read_function
    t0 = time.monotonic()
    cf = read_function(schematic)
    rc = RC_DEFAULT.get(corner, False) if rc is None else rc
    pex = extract_pex(gds, top, workdir / ("pex_rc" if rc else "pex_c"), rc=rc)
    r = simulate(pex, top, cf, corner, workdir / corner, lib_v if lib_v is not None else default_lib_v(), rc=rc)
    r.seconds = time.monotonic() - t0
    return r


def has_header(schematic: Path) -> tuple[bool, str]:
    """(True, '') when the netlist has a readable @function/@seq header, else (False, why)."""
    from ..views.function import FunctionError, read_function
    try:
        read_function(schematic)
    except FunctionError as exc:
        return False, str(exc)
    return True, ""


def check_postsim(gds: Path, top: str, schematic: Path, work: Path, corners=("tt", "ss")):
    """Sign-off style results (itemweave.verify.signoff.CheckResult), one per corner."""
    from ..views.function import FunctionError
    from .signoff import CheckResult
    out = []
    for c in corners:
        t0 = time.monotonic()
        try:
            r = postsim(gds, top, schematic, c, work / "postsim")
            out.append(CheckResult(top, f"postsim {c}", r.ok, r.detail, time.monotonic() - t0))
        except FunctionError as exc:
            out.append(CheckResult(top, f"postsim {c}", False, f"no function header: {exc}",
                                   time.monotonic() - t0))
        except (PostsimError, ToolError) as exc:
            out.append(CheckResult(top, f"postsim {c}", False, str(exc), time.monotonic() - t0))
    return out
