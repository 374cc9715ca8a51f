"""Every device geometry the library uses, simulated alone in both of the kit's model files.

SKY130 ships its transistor models twice (``libs.tech/combined`` and ``libs.tech/ngspice``, see
:mod:`itemweave.models`); on picoamperes they disagree for some geometries and corners by orders of
magnitude.  This module lists every (device, W, L) of a set of netlists (:func:`geometries`),
simulates each one alone in every corner (:func:`corners`) with both files (:func:`measure`) and
writes a markdown section naming the ones where the files differ by more than ``DISAGREE``
(:func:`section`).

    python -m itemweave.verify.devtable --netlists cells/*.sp --work build/devtable -j 4
"""
from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

from ..models import MODEL_SETS, SLEEP_CORNERS, lib_path, model_include, reduced_text
from .ngspice import spice_folder
from .tools import need

__all__ = ["Geom", "Corner", "Row", "DevtableError", "DISAGREE", "GMIN", "ABSTOL", "geometries", "corners",
           "has_bin", "measure", "ratio", "disagrees", "fmt", "section", "main"]

DISAGREE = 2.0        # a row is flagged when the two files differ by more than this factor (off or on)
GMIN = 1e-16          # S  (ngspice's default 1e-12 S puts ~1.8 pA across every junction)
ABSTOL = 1e-16        # A
BIN_TOL = 1e-6        # relative: ngspice accepts a W or L this close to a bin edge (0.419999999 um is in)
PRINT_CHUNK = 40      # vectors per `print` command


class DevtableError(RuntimeError):
    """A netlist, model file or ngspice run that does not give what the table needs (one line)."""


@dataclass(frozen=True, order=True)
class Geom:
    device: str       # kit model name, e.g. sky130_fd_pr__pfet_01v8_hvt
    w: float          # um, width of ONE finger (w / nf), rounded to 1 nm
    l: float          # um, rounded to 1 nm

    @property
    def polarity(self) -> str:
        name = self.device.lower()
        if "nfet" in name:
            return "n"
        if "pfet" in name:
            return "p"
        raise DevtableError(f"{self.device}: neither an nfet nor a pfet")

    @property
    def short(self) -> str:
        return self.device.replace("sky130_fd_pr__", "")

    @property
    def label(self) -> str:
        return f"{self.short} W {self.w:g} L {self.l:g}"


class Corner(NamedTuple):
    name: str         # e.g. ss_100C_1v60
    section: str      # .lib section of both model files (tt, ss, ff)
    temp: float       # C
    vdd: float        # V


@dataclass
class Row:
    geom: Geom
    corner: str
    off: dict = field(default_factory=dict)   # model file -> |I drain| (A) gate off, or None (no bin)
    on: dict = field(default_factory=dict)    # model file -> |I drain| (A) |Vgs| = |Vds| = VDD, or None

    @property
    def off_ratio(self) -> float | None:
        return ratio(self.off)

    @property
    def on_ratio(self) -> float | None:
        return ratio(self.on)


def ratio(values: dict) -> float | None:
    """max / min of the two files' currents; None when a file has no figure (no bin)."""
    v = [values.get(m) for m in MODEL_SETS]
    if any(x is None for x in v):
        return None
    hi, lo = max(abs(x) for x in v), min(abs(x) for x in v)
    if lo <= 0:
        return math.inf if hi > 0 else 1.0
    return hi / lo


def disagrees(row: Row) -> bool:
    """The two model files differ by more than DISAGREE (strictly) in off OR on current."""
    return any(r is not None and r > DISAGREE for r in (row.off_ratio, row.on_ratio))


def _larger(values: dict) -> str:
    return max(MODEL_SETS, key=lambda m: abs(values[m]))


# ---------------------------------------------------------------- geometries

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)
_DEV = re.compile(r"^sky130_fd_pr__\w*fet\w*$", re.I)


def _number(text: str, where: str) -> float:
    m = _NUM.match(text.strip())
    if not m:
        raise DevtableError(f"{where}: cannot read the number {text!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def _logical_lines(path: Path):
    """(line number, text) of a SPICE file with '+' continuation lines joined and comments dropped."""
    cur, start = None, 0
    for n, raw in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        s = raw.split("$")[0].split(";")[0].rstrip()
        if s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+"):
            if cur is not None:
                cur += " " + s.lstrip()[1:]
            continue
        if cur is not None:
            yield start, cur
        cur, start = s, n
    if cur is not None:
        yield start, cur


def geometries(netlists: list[Path]) -> list[Geom]:
    """Every distinct (model, W, L) of the fets instantiated in `netlists` (X or M lines naming a
    sky130_fd_pr__*fet* model), sorted.  W and L are in um as the kit writes them (its models use
    ``.option scale=1.0u``): ``w=0.42`` and the kit's ``w=420000u`` are both 0.42 um.  W is the
    width of one finger (w / nf; an extracted netlist has one line per finger), both rounded to 1 nm."""
    out = set()
    for path in netlists:
        for n, line in _logical_lines(Path(path)):
            toks = re.sub(r"\s*=\s*", "=", line).split()
            if not toks or toks[0][0].lower() not in "xm":
                continue
            dev = next((t for t in toks[1:] if "=" not in t and _DEV.match(t)), None)
            if dev is None:
                continue
            params = {k.lower(): v for k, _, v in (t.partition("=") for t in toks if "=" in t)}
            where = f"{path}:{n}"
            if "w" not in params or "l" not in params:
                raise DevtableError(f"{where}: {dev} without w= or l=")
            w, l = _number(params["w"], where), _number(params["l"], where)
            nf = _number(params["nf"], where) if "nf" in params else 1.0
            if nf < 1:
                raise DevtableError(f"{where}: nf={params['nf']}")
            w /= nf
            if not (0.01 <= w <= 1000 and 0.01 <= l <= 1000):
                raise DevtableError(f"{where}: {dev} w={params['w']} l={params['l']} is not a size in um")
            out.add(Geom(dev, round(w, 3), round(l, 3)))
    return sorted(out)


# ---------------------------------------------------------------- corners

def corners() -> list[Corner]:
    """The library's Liberty corners (charlib.corners.CORNERS) and the sleep corners
    (models.SLEEP_CORNERS), once per name, Liberty corners first."""
    from ..charlib.corners import CORNERS
    out: dict[str, Corner] = {}
    for c in list(CORNERS) + list(SLEEP_CORNERS.values()):
        out.setdefault(c.name, Corner(c.name, c.process, float(c.temp), float(c.vdd)))
    return list(out.values())


# ---------------------------------------------------------------- bins

def _model_blocks(text: str) -> list[str]:
    """The text of every `.model NAME.N nmos/pmos` statement (continuation lines joined)."""
    blocks, cur = [], None
    for line in text.splitlines():
        s = line.strip()
        if re.match(r"\.model\s+\S+\s+[np]mos\b", s, re.I):
            if cur is not None:
                blocks.append(cur)
            cur = s
        elif cur is not None and s.startswith("+"):
            cur += " " + s[1:]
        elif cur is not None and (not s or s.startswith("*")):
            continue
        elif cur is not None:
            blocks.append(cur)
            cur = None
    if cur is not None:
        blocks.append(cur)
    return blocks


@lru_cache(maxsize=None)
def _bins(models: str, section: str, device: str) -> tuple | None:
    """(lmin, lmax, wmin, wmax) in m of every model bin of `device` in the `section` of one model
    file, or None when the file has no such device.  Read from the device's own text: its
    .subckt block (combined) or the kit files the corner includes for it (ngspice)."""
    text = reduced_text(models, section, {device})
    if text is None:
        return None
    texts, seen = [text], set()

    def follow(t: str, base: Path):
        for m in re.finditer(r'^\s*\.include\s+"?([^"\s]+)"?', t, re.M | re.I):
            p = Path(m.group(1))
            p = p if p.is_absolute() else (base / p).resolve()
            if p.name.startswith(device + "__") and p not in seen and p.is_file():
                seen.add(p)
                tx = p.read_text(errors="replace")
                texts.append(tx)
                follow(tx, p.parent)

    follow(text, lib_path(models).parent)
    out = []
    for t in texts:
        for b in _model_blocks(t):
            vals = []
            for key, default in (("lmin", 0.0), ("lmax", math.inf), ("wmin", 0.0), ("wmax", math.inf)):
                m = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)(?![\w{{])", b, re.I)
                vals.append(float(m.group(1)) if m else default)
            out.append(tuple(vals))
    if not out:
        raise DevtableError(f"{lib_path(models)} section {section}: no .model statement found for {device}")
    return tuple(out)


def has_bin(models: str, section: str, g: Geom) -> bool:
    """ngspice can pick a model bin for `g` in this file and section (binning rule
    lmin <= L < lmax, wmin <= W < wmax, W and L scaled by 1e-6; it accepts ~1e-9 relative off an
    edge, this check BIN_TOL).  False also when the file has no such device at all."""
    bins = _bins(models, section, g.device)
    if bins is None:
        return False
    l, w = g.l * 1e-6, g.w * 1e-6
    lo, hi = 1 - BIN_TOL, 1 + BIN_TOL
    return any(lmin * lo <= l < lmax * hi and wmin * lo <= w < wmax * hi for lmin, lmax, wmin, wmax in bins)


# ---------------------------------------------------------------- simulation



def _deck(models: str, c: Corner, geoms: list[tuple[int, Geom]], folder: Path, reduced: bool) -> str:
    devices = {g.device for _, g in geoms}
    o = [f"* devtable: {models} model file, corner {c.name} (.lib section {c.section}, {c.temp:g} C, VDD {c.vdd:g} V)",
         "* every geometry alone, twice: off (gate at its source) and on (|Vgs| = |Vds| = VDD); no ad/as/pd/ps",
         model_include(models, c.section, devices, folder, reduced=reduced) if devices else "",
         f".temp {c.temp:g}",
         f"vsup vdd 0 DC {c.vdd:g}"]
    for k, g in geoms:
        o.append(f"* {k}: {g.label}")
        if g.polarity == "n":      # off: g=s=b=0, d=VDD; on: g=d=VDD, s=b=0
            o += [f"vf{k} df{k} 0 DC {c.vdd:g}", f"xf{k} df{k} 0 0 0 {g.device} w={g.w:g} l={g.l:g}",
                  f"vn{k} dn{k} 0 DC {c.vdd:g}", f"xn{k} dn{k} vdd 0 0 {g.device} w={g.w:g} l={g.l:g}"]
        else:                      # off: g=s=b=VDD, d=0; on: g=0, s=b=VDD, d=0
            o += [f"vf{k} df{k} 0 DC 0", f"xf{k} df{k} vdd vdd vdd {g.device} w={g.w:g} l={g.l:g}",
                  f"vn{k} dn{k} 0 DC 0", f"xn{k} dn{k} 0 vdd vdd {g.device} w={g.w:g} l={g.l:g}"]
    vecs = [f"i(v{t}{k})" for k, _ in geoms for t in "fn"]
    o += [".control", f"option gmin={GMIN:g} abstol={ABSTOL:g}", "op", "set numdgt=12"]
    o += ["print " + " ".join(vecs[i:i + PRINT_CHUNK]) for i in range(0, len(vecs), PRINT_CHUNK)]
    o += [".endc", ".end", ""]
    return "\n".join(o)


_ERR = re.compile(r"error|could not|not found|interrupted|singular|failed|no simulations", re.I)


def _run_one(models: str, c: Corner, geoms: list[tuple[int, Geom]], folder: Path, reduced: bool,
             ngspice: str) -> dict[str, float]:
    """One ngspice process: every geometry of `geoms` in one netlist.  {'f3': A, 'n3': A, ...}."""
    spice_folder(folder)
    (folder / "deck.sp").write_text(_deck(models, c, geoms, folder, reduced))
    where = f"ngspice ({models} models, {c.name}, {folder / 'ngspice.log'})"
    try:
        proc = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=1200)
    except subprocess.TimeoutExpired:
        raise DevtableError(f"{where}: no answer in 1200 s") from None
    out = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(out)
    got = {f"{m.group(1)}{m.group(2)}": float(m.group(3))
           for m in re.finditer(r"^i\(v([fn])(\d+)\)\s*=\s*(\S+)", out, re.M)}
    want = {f"{t}{k}" for k, _ in geoms for t in "fn"}
    errs = [ln.strip() for ln in out.splitlines() if _ERR.search(ln)]
    if proc.returncode != 0 or errs or not want <= set(got):
        lines = out.splitlines()
        if any("valid modelname" in e.lower() for e in errs):
            bad = {int(k) for k in re.findall(r"\bm\.x[fn](\d+)\.", out)}
            labels = [g.label for k, g in geoms if k in bad] or ["an instance"]
            detail = f"could not find a valid modelname for {', '.join(labels)} (has_bin() found a bin)"
        elif errs:
            detail = errs[0]
            if re.match(r"error on line", detail, re.I):   # the message proper follows the echoed line
                i = lines.index(next(ln for ln in lines if ln.strip() == detail))
                detail += " " + next((ln.strip() for ln in lines[i + 2:i + 4] if ln.strip()), "")
        else:
            detail = lines[-1].strip() if lines else "no output"
        raise DevtableError(f"{where}: exit {proc.returncode}, {len(want - set(got))} of {len(want)} currents "
                            f"missing: {detail[:300]}")
    return {k: abs(got[k]) for k in want}


def _task(args):
    return _run_one(*args)


def measure(geoms: list[Geom], work: Path, jobs: int = 1, *, reduced: bool = True,
            only: list[Corner] | None = None, files: tuple = MODEL_SETS) -> list[Row]:
    """Off and on drain current of every geometry in every corner with every model file.

    off: gate off with |Vds| = VDD (nfet g = s = b = 0, d = VDD; pfet g = s = b = VDD, d = 0);
    on:  |Vgs| = |Vds| = VDD (nfet g = d = VDD, s = b = 0; pfet g = d = 0, s = b = VDD);
    |I| of the drain's own voltage source.  Each device is alone (its own drain source, nothing
    else on the drain) and is given only w and l: no ad/as/pd/ps (no junction area or perimeter
    leakage; each file's own defaults for the rest, e.g. nrd/nrs).  `option gmin=1e-16
    abstol=1e-16`, `op`.  ONE netlist and ONE ngspice process (`.spiceinit`: ngbehavior=hsa,
    ng_nomodcheck, num_threads=1) per (model file, corner), each in its own folder under `work`,
    `jobs` of them at a time.  Models: the reduced per-device files of itemweave.models (`reduced`)
    or the kit's full `.lib` section.  A geometry that has no bin in a file (:func:`has_bin`, e.g.
    W < 0.42 um in combined) is left out of that file's netlist; its figures there are None.
    `only`: a subset of :func:`corners`; `files`: a subset of MODEL_SETS."""
    ngspice = need("ngspice")
    cs = list(only) if only is not None else corners()
    work = Path(work)
    tasks, keys = [], []
    for models in files:
        for c in cs:
            inside = [(k, g) for k, g in enumerate(geoms) if has_bin(models, c.section, g)]
            tasks.append((models, c, inside, (work / f"{models}_{c.name}").resolve(), reduced, ngspice))
            keys.append((models, c.name))
    if jobs <= 1:
        results = [_task(t) for t in tasks]
    else:
        with ProcessPoolExecutor(max_workers=jobs) as ex:
            results = list(ex.map(_task, tasks))
    got = dict(zip(keys, results))
    rows = []
    for k, g in enumerate(geoms):
        for c in cs:
            r = Row(g, c.name)
            for models in files:
                res = got[(models, c.name)]
                r.off[models] = res.get(f"f{k}")
                r.on[models] = res.get(f"n{k}")
            rows.append(r)
    return rows


# ---------------------------------------------------------------- report

def fmt(i: float | None) -> str:
    """A current as itemweave.verify.leakage.fmt writes it (fA / pA / nA / uA / mA); "no bin" for None."""
    from .leakage import fmt as amps
    return "no bin" if i is None else amps(i)


def _fr(r: float | None) -> str:
    if r is None:
        return "-"
    return "inf" if math.isinf(r) else f"{r:.3g}"


def _which(values: dict, what: str) -> str:
    a, b = MODEL_SETS
    r = ratio(values)
    return (f"{what} {a} {fmt(values[a])}, {b} {fmt(values[b])} ({_fr(r)}x, {_larger(values)} more)")


def section(rows: list[Row]) -> list[str]:
    """Markdown lines of the '## Models: combined vs ngspice, every device geometry the library uses'
    section: method, one table row per (geometry, corner), the list of disagreements."""
    a, b = MODEL_SETS
    geoms = sorted({r.geom for r in rows})
    cnames = list(dict.fromkeys(r.corner for r in rows))
    cinfo = {c.name: c for c in corners()}
    flagged = [r for r in rows if disagrees(r)]
    nobin = [r for r in rows if any(v is None for v in list(r.off.values()) + list(r.on.values()))]
    o = ["## Models: combined vs ngspice, every device geometry the library uses", "",
         f"Each of the {len(geoms)} distinct (device, W, L) of the netlists (W of one finger) is simulated alone "
         f"in each corner with both kit model files, `libs.tech/{a}/sky130.lib.spice` and "
         f"`libs.tech/{b}/sky130.lib.spice` (reduced per-device files, itemweave/models.py). "
         "**off** = |drain current| with the gate off and |Vds| = VDD (nfet: gate = source = bulk = 0, "
         "drain = VDD; pfet: gate = source = bulk = VDD, drain = 0); **on** = |drain current| at "
         "|Vgs| = |Vds| = VDD. Each device has its own drain source and is given only w and l: no ad/as/pd/ps, "
         "so no drain/source junction area or perimeter leakage is in the figures. "
         f"`option gmin={GMIN:g} abstol={ABSTOL:g}`, `op`; one netlist and one ngspice process per model file "
         "and corner (every geometry in it as its own pair of instances).",
         "Corners: " + ", ".join(
             f"{n} (`{cinfo[n].section}`, {cinfo[n].temp:g} C, {cinfo[n].vdd:g} V)" if n in cinfo else n
             for n in cnames) + f". Flag: the two files differ by more than {DISAGREE:g}x in off or on current"
         + (" ('no bin': the file has no model bin for that geometry)." if nobin else "."), "",
         f"| device | W | L | corner | off {a} | off {b} | ratio | on {a} | on {b} | ratio | flag |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        flag = f"**> {DISAGREE:g}x**" if disagrees(r) else ("no bin" if r in nobin else "")
        o.append(f"| {r.geom.short} | {r.geom.w:g} | {r.geom.l:g} | {r.corner} | {fmt(r.off.get(a))} | "
                 f"{fmt(r.off.get(b))} | {_fr(r.off_ratio)} | {fmt(r.on.get(a))} | {fmt(r.on.get(b))} | "
                 f"{_fr(r.on_ratio)} | {flag} |")
    o.append("")
    if flagged:
        o.append(f"{len(flagged)} of {len(rows)} (geometry, corner) rows disagree by more than {DISAGREE:g}x:")
        o.append("")
        for r in flagged:
            parts = []
            if r.off_ratio is not None and r.off_ratio > DISAGREE:
                parts.append(_which(r.off, "off"))
            if r.on_ratio is not None and r.on_ratio > DISAGREE:
                parts.append(_which(r.on, "on"))
            o.append(f"- {r.geom.label}, {r.corner}: " + "; ".join(parts))
    else:
        o.append(f"No (geometry, corner) row disagrees by more than {DISAGREE:g}x.")
    if nobin:
        o += ["", "No bin in one file: " + "; ".join(
            f"{r.geom.label}, {r.corner} ({', '.join(m for m in MODEL_SETS if r.off.get(m) is None)})" for r in nobin)]
    o.append("")
    return o


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itemweave.verify.devtable", description=__doc__.split("\n\n")[0])
    ap.add_argument("--netlists", nargs="+", required=True, type=Path)
    ap.add_argument("--work", type=Path, default=Path("build/devtable"))
    ap.add_argument("-j", "--jobs", type=int, default=1)
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        geoms = geometries(a.netlists)
        rows = measure(geoms, a.work, a.jobs)
    except DevtableError as exc:
        print(f"devtable: {exc}", file=sys.stderr)
        return 2
    print("\n".join(section(rows)))
    print(f"devtable: {len(geoms)} geometries x {len(corners())} corners x {len(MODEL_SETS)} model files, "
          f"{len(MODEL_SETS) * len(corners())} ngspice runs, {time.time() - t0:.1f} s with -j {a.jobs}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
