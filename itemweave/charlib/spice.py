"""ngspice decks and sessions.

A :class:`Session` keeps one ngspice process in pipe mode (``ngspice -p``) with
one deck loaded, so the models are read once and many analyses run with
``alter`` in between; every command batch ends with an ``echo`` sentinel and the
printed ``meas`` results are parsed from the output.

Cell preparation (:func:`prepare_cell`): our cells are built from cells/*.sp
(cached in the run folder's gds/ by a hash of the netlist and the generator
sources), Magic-extracted with parasitic R and C (``extract_pex(..., rc=True)``)
and instantiated in Magic's port order.  Kit cells for the validation are read
at run time out of the kit's spice file (schematic, no parasitics) or out of
the kit's GDS through the same Magic extraction.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..netlist import POWER_PORTS
from ..views.function import CellFunction, read_function
from .corners import Corner, kit_spice, model_file

__all__ = ["SimError", "Session", "CellSetup", "prepare_cell", "prepare_kit_cell", "deck_header",
           "source_hash", "run_folder", "ROOT", "BUILD"]

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "charlib"
_RUN: dict[int, Path] = {}


def run_folder() -> Path:
    """This process's own work folder, build/charlib/runs/p<pid>, emptied on its first use in the
    process.  Builds, extractions and simulations go there, so a characterization, the sampled
    check and a test running at the same time never write into the same folder.  What runs share
    is only the result cache (build/charlib/cache), keyed by the hash of every input and written
    atomically (a temporary file per process, then a rename)."""
    pid = os.getpid()
    d = _RUN.get(pid)
    if d is None or not d.is_dir():
        d = BUILD / "runs" / f"p{pid}"
        shutil.rmtree(d, ignore_errors=True)
        d.mkdir(parents=True)
        _RUN[pid] = d
    return d


def clean_run_folders() -> None:
    """Remove the run folders of processes that are gone."""
    for d in (BUILD / "runs").glob("p*"):
        try:
            os.kill(int(d.name[1:]), 0)
        except ProcessLookupError:
            shutil.rmtree(d, ignore_errors=True)
        except (ValueError, PermissionError):
            pass
# tables (see measure.Pacer).  rshunt: 1e15 ohm from every node to ground (2 fA at 1.95 V) - at reltol
# 1e-5 the initial operating point of mux2i_1 / aoi21_1 at ff -40 C found no solution without it (their
# off stacks leave nodes on leakage alone); the tables move by 2e-6 of their values (aoi21_1 B1, tt)
TRAN_OPTIONS = "chgtol=1e-16 trtol=3 reltol=1e-5 rshunt=1e15"
# pass/fail runs (setup/hold, pulse width): near a boundary clock-to-Q changes by well under 1 ps per ps of
# setup (tdetff_1 ff, slews 1.5 ns: 0.16 ps/ps), so the criterion needs a smooth delay.  tdetff_1's ff
# setup/hold tables against reltol 1e-5: reltol 1e-3 up to 14 ps off (hold) and its clock-to-Q not monotonic
# in the setup; 1e-4 within 2.5 ps (the search's 2 ps), at 2x the time of 1e-3 (1e-5: 3x): scripts/cons_reltol.py.
CHECK_OPTIONS = "chgtol=1e-16 trtol=3 reltol=1e-4"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"   # one thread: the pool runs the cells in parallel
_MEAS = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.I)
_FATAL = ("timestep too small", "singular matrix", "could not find a valid modelname", "fatal error",
          "no such device", "unknown subckt", "no circuit loaded", "aren't any circuits",
          "no such file", "simulation(s) aborted", "is invalid")


class SimError(RuntimeError):
    pass


def _op_failed(low: str) -> bool:
    """ngspice found no DC solution by gmin or source stepping (its pseudo-transient
    fallback is not taken: it stops before the leakage currents settle)."""
    tried = "gmin stepping failed" in low or "source stepping failed" in low
    return tried and "gmin stepping completed" not in low and "source stepping completed" not in low


class Session:
    """One ngspice process in pipe mode with a deck loaded."""

    def __init__(self, deck: Path, cwd: Path):
        self.cwd = Path(cwd)
        self.cwd.mkdir(parents=True, exist_ok=True)
        (self.cwd / ".spiceinit").write_text(SPICEINIT)
        self.deck = Path(deck).resolve()
        self.log = open(self.cwd / (self.deck.stem + ".log"), "w")
        self.proc = subprocess.Popen([shutil.which("ngspice") or "ngspice", "-p", str(self.deck)], cwd=self.cwd,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                     text=True, bufsize=1)
        self.runs = 0
        self.tran_options = TRAN_OPTIONS
        out = self.cmd([])
        bad = [l for l in out.splitlines() if any(f in l.lower() for f in _FATAL) or l.startswith("Error")]
        if bad:
            raise SimError(f"{self.deck}: {bad[0]}")

    def cmd(self, lines: list[str]) -> str:
        p = self.proc
        for l in lines:
            p.stdin.write(l + "\n")
        p.stdin.write("echo @@END@@\n")
        p.stdin.flush()
        out = []
        while True:
            l = p.stdout.readline()
            if not l:
                self.log.write("".join(out))
                raise SimError(f"ngspice ended unexpectedly ({self.deck}): {''.join(out[-5:])}")
            if l.strip() == "@@END@@":
                break
            out.append(l)
        text = "".join(out)
        self.log.write(text)
        return text

    def measure(self, analysis: str, meas: list[str], extra: list[str] = ()) -> dict[str, float]:
        """Run one analysis, then the meas lines; {name: value} of those that succeeded.

        A transient that stops on "timestep too small" (it happens next to a metastable
        point of a flop) is re-run once with ngspice's default tolerances.
        """
        self.runs += 1
        text = self.cmd(list(extra) + [analysis] + list(meas) + ["destroy all"])
        low = text.lower()
        if analysis.startswith("tran") and _op_failed(low) and " uic" not in analysis:
            # no DC solution at t=0 (a dynamic node floats at the small gmin): start from uic;
            # every transient here writes its state with clock edges before it measures
            self.uic_retries = getattr(self, "uic_retries", 0) + 1
            analysis = analysis + " uic"
            text = self.cmd(list(extra) + [analysis] + list(meas) + ["destroy all"])
            low = text.lower()
        if "timestep too small" in low:
            self.retries = getattr(self, "retries", 0) + 1
            text = self.cmd(["option chgtol=1e-14 trtol=7 reltol=1e-3"] + list(extra) + [analysis] + list(meas)
                            + ["destroy all", f"option {self.tran_options}"])
            low = text.lower()
        for f in _FATAL:
            if f in low:
                raise SimError(f"{self.deck}: {analysis}: {f}")
        if _op_failed(low):
            raise SimError(f"{self.deck}: {analysis}: gmin stepping failed (no DC solution)")
        res = {}
        for line in text.splitlines():
            m = _MEAS.match(line.strip())
            if m:
                res[m.group(1).lower()] = float(m.group(2))
        return res

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=20)   # hang guard only: ngspice quits in well under a second
        except Exception:
            self.proc.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


@dataclass
class CellSetup:
    """Everything a worker needs to simulate one cell."""
    name: str                 # liberty cell name
    subckt: str               # subckt name in the netlist
    netlist: Path             # spice file holding the subckt
    ports: list[str]          # subckt port order of that file
    function: CellFunction
    area: float               # um^2
    ref: str                  # kit cell whose table indices we use
    devices: set[str] = field(default_factory=set)
    source: str = ""          # what was simulated, for the report
    gds: Path | None = None   # the layout extracted (our cells)

    @property
    def kind(self) -> str:
        return self.function.seq.kind if self.function.sequential else "comb"

    @property
    def footprint(self) -> str:
        return re.sub(r"_\d+$", "", self.name)


def devices_of(netlist: Path) -> set[str]:
    return set(re.findall(r"\b(sky130_fd_pr__\w+)", Path(netlist).read_text())) - {""}


def deck_header(c: Corner, setup: CellSetup, moddir: Path, reduced: bool = True, gmin: float = 1e-16,
                extra_options: str = "", tran_options: str | None = None, models: str = "combined") -> list[str]:
    """Deck start.  `extra_options` must not repeat a key of the tran options; `models`: the kit's
    model file (itemweave.models.MODEL_SETS)."""
    return [f"* {setup.name} at {c.name}, {models} models",
            model_file(c, setup.devices, moddir, reduced, models),
            f".include {Path(setup.netlist).resolve()}",
            f".temp {c.temp}",
            f".option gmin={gmin:g} noinit {tran_options or TRAN_OPTIONS} {extra_options}".rstrip()]


def instance(setup: CellSetup, name: str, nets: dict[str, str]) -> str:
    return f"X{name} " + " ".join(nets[p] for p in setup.ports) + f" {setup.subckt}"


# --------------------------------------------------------------------------
# hashing (cache keys)

def _hash_files(paths) -> str:
    h = hashlib.sha256()
    for p in sorted(str(x) for x in paths):
        h.update(_file_label(Path(p)).encode())
        h.update(code_bytes(Path(p)))
    return h.hexdigest()


def code_bytes(p: Path) -> bytes:
    """A file's content for a key: Python without its comments, trailing blanks and blank lines
    (they change nothing that runs, so they do not change a key), any other file by its bytes.
    The tokenizer only finds the comments; the text kept is the file's own, so the result does
    not depend on the Python version (an AST dump would)."""
    if Path(p).suffix != ".py":
        return Path(p).read_bytes()
    import io
    import tokenize
    src = Path(p).read_text()
    cut = {t.start[0] - 1: t.start[1] for t in tokenize.generate_tokens(io.StringIO(src).readline)
           if t.type == tokenize.COMMENT}
    lines = (line[:cut.get(i, len(line))].rstrip() for i, line in enumerate(src.splitlines()))
    return "\n".join(line for line in lines if line).encode()


def _file_label(p: Path) -> str:
    """A file's name in a key: relative to the checkout or to the kit, so that a key is the
    same in every clone and wherever the kit lies (a resolved absolute path is not)."""
    from ..verify.tools import pdk_root
    name = Path(p).resolve()
    for base, tag in ((ROOT, ""), (pdk_root().resolve(), "$PDK_ROOT/")):
        if base in name.parents:
            return tag + str(name.relative_to(base))
    return name.name


def _import_closure(start: Path) -> list[Path]:
    """The itemweave modules `start` imports, transitively (relative imports only)."""
    import ast
    pkg = ROOT / "itemweave"
    seen: set[Path] = set()
    todo = [start]
    while todo:
        f = todo.pop()
        if f in seen or not f.is_file():
            continue
        seen.add(f)
        for node in ast.walk(ast.parse(f.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level:
                base = f.parent
                for _ in range(node.level - 1):
                    base = base.parent
                parts = node.module.split(".") if node.module else []
                target = base.joinpath(*parts)
                cands = [target.with_suffix(".py"), target / "__init__.py"]
                if not node.module:
                    cands = [base / f"{a.name}.py" for a in node.names] + [base / a.name / "__init__.py" for a in node.names]
                else:
                    cands += [target / f"{a.name}.py" for a in node.names]
                todo += [c for c in cands if c.is_file() and pkg in c.parents]
    return sorted(seen)


def generator_files() -> list[Path]:
    """Every source the generated GDS depends on: build.py's import closure and the rule table."""
    files = _import_closure(ROOT / "itemweave" / "build.py")
    rules = ROOT / "rules"
    if rules.is_dir():
        files += sorted(p for p in rules.rglob("*") if p.is_file())
    return files


def source_hash(cell_sp: Path) -> str:
    return _hash_files(generator_files() + [Path(cell_sp)])


_FP: dict[str, str] = {}


def tool_version(tool: str) -> str:
    if tool not in _FP:
        arg = "--version" if tool == "magic" else "-v"
        if shutil.which(tool) is None:
            raise SimError(f"'{tool}' is not on PATH")
        # timeout: a hang guard only, far above the fraction of a second a version query takes
        out = subprocess.run([tool, arg], capture_output=True, text=True, timeout=60).stdout
        _FP[tool] = " ".join(out.split())
    return _FP[tool]


def magic_fingerprint() -> str:
    """Magic's version and the kit's Magic tech and rc files (the machine's part of an extraction)."""
    from ..verify.tools import pdk_root
    tech = pdk_root() / "sky130A" / "libs.tech" / "magic"
    files = [p for p in (tech / "sky130A.tech", tech / "sky130A.magicrc") if p.is_file()]
    return tool_version("magic") + _hash_files(files)


def xscripts_fingerprint() -> str:
    """The extraction scripts and the canonical form written here (the project's part)."""
    verify = ROOT / "itemweave" / "verify"
    files = [verify / "lvs.py", verify / "tools.py", verify / "tcl" / "ext_pex.tcl",
             Path(__file__)]                  # canonical_netlist
    return _hash_files([f for f in files if f.is_file()])


def extraction_fingerprint() -> str:
    """What the simulated netlist depends on besides the GDS."""
    return magic_fingerprint() + xscripts_fingerprint()


RC_DIGITS = 3     # significant digits of an extracted R or C value (canonical_netlist)


def _round_value(v: str) -> str:
    """'1.04121f' -> '1.04f', '21.0829' -> '21.1' (RC_DIGITS significant digits, unit suffix kept)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", v)
    if not m:
        raise SimError(f"extracted R/C value '{v}' is not a number")
    return f"{float(m.group(1)):.{RC_DIGITS}g}{m.group(2)}"


def canonical_netlist(src: Path, dst: Path, top: str) -> Path:
    """The .subckt of `src` with its elements in a canonical order and renumbered.

    Magic writes the same coupling capacitors in a different order (and numbering), and
    the two nodes of a capacitor in either order, from run to run; ngspice then sums the
    same matrix in another order and the tables move.  Sorting the nodes of every R and C
    and then the element lines (by their text without the element name) makes the
    simulated netlist a function of the extracted circuit alone.
    Magic also writes an R or C value that differs in its sixth digit from run to run
    (stdetff_2: one of 231 capacitors 1.04121f or 1.0412f, two outcomes in eight runs);
    ngspice's time steps then differ, and a setup/hold search that meets its limit where
    the delay hardly moves lands 2-4 ps apart (stdetff_2 ss hold, 2 ps search).  Every R
    and C value is written to RC_DIGITS significant digits, far below what the
    extraction itself can tell (0.5 % at most), so both outcomes give the same netlist.
    """
    text = Path(src).read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise SimError(f"{src}: no .subckt {top}")
    lines = m.group(0).splitlines()
    head, body = lines[0], lines[1:-1]
    elems: dict[str, list[str]] = {}
    for l in body:
        l = l.split("$", 1)[0].strip()
        if not l or l.startswith("*"):
            continue
        kind, rest = l[0].upper(), l.split(None, 1)[1]
        if kind in "RC":
            # a resistor or capacitor is symmetric: Magic writes its two nodes in either
            # order from run to run (and checkout to checkout); put them in sorted order
            f = rest.split()
            rest = " ".join(sorted(f[:2]) + [_round_value(f[2])] + f[3:])
        elems.setdefault(kind, []).append(rest)
    out = [f"* canonical form of {Path(src).name} (elements sorted and renumbered)", head]
    for kind in sorted(elems):
        for n, rest in enumerate(sorted(elems[kind])):
            out.append(f"{kind}{n} {rest}")
    out.append(".ends")
    Path(dst).write_text("\n".join(out) + "\n")
    return Path(dst)


# --------------------------------------------------------------------------
# cell preparation

def _kit_ref(name: str, fn: CellFunction, kit_cells: set[str]) -> str:
    """The kit cell of the same kind: same name, or the kit's spelling of an and-or-invert
    (aoi21 -> a21oi, oai21 -> o21ai); flops -> dfxtp, else the inverter of the same drive."""
    base = name.split("__", 1)[1]
    spelled = re.sub(r"^aoi(\d+)_", r"a\1oi_", re.sub(r"^oai(\d+)_", r"o\1ai_", base))
    for b in (base, spelled):
        cand = f"sky130_fd_sc_hd__{b}"
        if cand in kit_cells:
            return cand
    drive = re.search(r"_(\d+)$", base)
    d = drive.group(1) if drive else "1"
    if fn.sequential:
        for c in (f"sky130_fd_sc_hd__dfxtp_{d}", "sky130_fd_sc_hd__dfxtp_1"):
            if c in kit_cells:
                return c
    for c in (f"sky130_fd_sc_hd__inv_{d}", "sky130_fd_sc_hd__inv_1"):
        if c in kit_cells:
            return c
    raise KeyError(f"no kit reference cell for {name}")


def build_cached(cell_sp: Path, out: Path):
    """(gds path, width nm, height nm): build(...) unless build/charlib/gds holds this exact input's result."""
    from ..build import build
    key = source_hash(cell_sp)[:16]
    d = Path(out) / key
    meta = d / "meta.txt"
    if meta.is_file():
        name, w, h = meta.read_text().split()
        return d / "gds" / f"{name}.gds", int(w), int(h), key
    r = build(Path(cell_sp), d)
    meta.write_text(f"{r.cell.name} {r.cell.width} {r.cell.height}\n")
    return Path(r.gds), r.cell.width, r.cell.height, key


def prepare_cell(cell_sp: Path, kit_cells: set[str], work: Path | None = None, rc: bool = True) -> CellSetup:
    """Build (cached), extract with parasitics, and describe one of our cells (in `work`, default
    this process's run folder)."""
    work = Path(work) if work is not None else run_folder()
    from ..verify.lvs import extract_pex, subckt_ports
    fn = read_function(cell_sp)
    gds, w, h, key = build_cached(cell_sp, Path(work) / "gds")
    # the extraction is cached by the GDS itself (a generator change that leaves the GDS
    # alone keeps the netlist) and by Magic, its tech file and the extraction scripts
    xkey = hashlib.sha256(Path(gds).read_bytes() + extraction_fingerprint().encode()).hexdigest()[:16]
    xdir = Path(work) / "pex" / f"{fn.name}_{xkey}_{'rc' if rc else 'c'}"
    net = xdir / f"{fn.name}.canon.spice"
    if not net.is_file():
        tmp = Path(work) / "pex" / f"tmp_{fn.name}_{os.getpid()}"
        shutil.rmtree(tmp, ignore_errors=True)
        p = extract_pex(gds, fn.name, tmp, rc=rc)
        canonical_netlist(p, tmp / net.name, fn.name)
        shutil.rmtree(xdir, ignore_errors=True)
        try:
            tmp.rename(xdir)
        except OSError:          # another process got there first
            shutil.rmtree(tmp, ignore_errors=True)
    ports = subckt_ports(net, fn.name)
    if sorted(ports) != sorted(fn.ports):
        raise SimError(f"{net}: ports {ports} differ from the schematic's {fn.ports}")
    return CellSetup(fn.name, fn.name, net, ports, fn, w * h / 1e6, _kit_ref(fn.name, fn, kit_cells),
                     devices_of(net), f"Magic extraction {'R+C' if rc else 'C'} of the generated GDS", Path(gds))


def kit_subckt_text(cell: str) -> str:
    text = kit_spice().read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise KeyError(f"{kit_spice()}: no subckt {cell}")
    return m.group(0)


def prepare_kit_cell(cell: str, header: str, area: float, work: Path | None = None, mode: str = "spice") -> CellSetup:
    """A kit cell for validation: mode 'spice' = the kit's schematic netlist, 'pex' = Magic R+C of the kit GDS.

    `header` is our function header line(s) for it, e.g. '* @function Y = !A'.
    """
    d = (Path(work) if work is not None else run_folder()) / "kit" / cell
    d.mkdir(parents=True, exist_ok=True)
    sp = d / f"{cell}.spice"
    sp.write_text(f"* {cell} read from {kit_spice()} at run time\n{header}\n{kit_subckt_text(cell)}\n")
    fn = read_function(sp)
    if mode == "spice":
        net, ports, src = sp, fn.ports, "kit schematic netlist (no parasitics)"
    else:
        from ..verify.lvs import extract_pex, subckt_ports
        from ..verify.tools import kit_gds
        xdir = d / "pex"
        net = xdir / f"{cell}.canon.spice"
        if not net.is_file():
            canonical_netlist(extract_pex(kit_gds(), cell, xdir, rc=True), net, cell)
        ports = subckt_ports(net, cell)
        src = "Magic extraction R+C of the kit GDS"
    return CellSetup(cell, cell, net, ports, fn, area, cell, devices_of(net), src)
