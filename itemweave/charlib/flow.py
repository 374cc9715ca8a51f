"""Characterize a library: jobs, parallel runs, result cache, Liberty assembly.

    characterize(cells, corners, out_dir, jobs)  ->  lib/<library>__<corner>.lib

Work is split into jobs of one cell at one corner and one part (combinational
arcs + leakage; sequential: clock->Q tables, setup/hold, pulse width + pin
power + leakage), run longest first in a ProcessPoolExecutor.  Every job's
result is cached under build/charlib/cache/ keyed by a hash of everything the
result depends on: the extracted netlist's text (itself cached by the cell
netlist, the generator sources, Magic's version and tech file), the model file
text and the kit parameter files it includes, the ngspice version, the charlib
sources, the corner and the table indices.  Nothing else is an input, so a cache
hit reproduces the simulation exactly.
"""
from __future__ import annotations

import hashlib
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from ..views.function import FunctionError, to_text
from . import measure as M
from .. import models as MD
from ..models import MODEL_SETS, hold_label, holds_for, lib_path as lib_file
from .corners import CORNERS, Corner, corner, kit_liberty, model_text
from .liberty import cell_names, read_cell, table, write_library
from .spice import BUILD, ROOT, CellSetup, clean_run_folders, code_bytes, prepare_cell, tool_version

__all__ = ["LIBRARY", "characterize", "library_cells", "kit_indices", "prepare_all", "run_jobs", "assemble",
           "lib_path"]

LIBRARY = "sky130_iw_sc_hd"


def say(msg: str) -> None:
    print(msg, flush=True)
TT = CORNERS[0]
CHARLIB = Path(__file__).resolve().parent


def lib_path(out_dir: Path, c: Corner) -> Path:
    return Path(out_dir) / f"{LIBRARY}__{c.name}.lib"


# --------------------------------------------------------------------------
# kit indices

def kit_indices(ref: str) -> dict:
    """Table indices of the kit's cell `ref` (tt library, read at run time).

    slews/loads: the output's cell_rise index_1/index_2; cons_clk/cons_d: index_1/index_2
    of the data pin's setup table; mpw: index_1 of the clock's min_pulse_width table
    (from sky130_fd_sc_hd__dfxtp_1 when `ref` has none).
    """
    path = kit_liberty(TT)
    g = read_cell(path, ref)
    outs = [p for p in g.all("pin") if p.attr("direction") == "output"]
    t = outs[0].all("timing")[0]
    slews, loads, _ = table(t.one("cell_rise"))
    seqref = g if (g.all("ff") or g.all("latch")) else read_cell(path, "sky130_fd_sc_hd__dfxtp_1")
    cons = mpw = None
    for p in seqref.all("pin"):
        for tg in p.all("timing"):
            tt = tg.attr("timing_type")
            if tt and tt.startswith("setup") and cons is None:
                i1, i2, _ = table(tg.one("rise_constraint"))
                cons = (i1, i2)
            if tt == "min_pulse_width" and mpw is None:
                grp = (tg.all("rise_constraint") or tg.all("fall_constraint"))[0]
                mpw = table(grp)[0]
    return {"ref": ref, "slews": slews, "loads": loads, "cons_clk": cons[0], "cons_d": cons[1], "mpw": mpw}


# --------------------------------------------------------------------------
# cells

def library_cells(cells_dir: Path = ROOT / "cells") -> list[Path]:
    """Every netlist of the library; a cell without a function header is an error (FunctionError,
    naming the file), never a cell quietly left out of the Liberty."""
    from ..views.function import read_function
    paths = sorted(Path(cells_dir).glob("*.sp"))
    for p in paths:
        read_function(p)
    return paths


def _prep(args):
    path, kit_cells, rc, work = args
    t0 = time.monotonic()
    s = prepare_cell(Path(path), kit_cells, Path(work), rc=rc)
    return s, time.monotonic() - t0


def prepare_all(paths: list[Path], jobs: int, rc: bool = True, log=say) -> list[CellSetup]:
    """Build and extract the cells in parallel, into the calling process's run folder (the
    workers end before the jobs run; the netlists stay with the run that uses them)."""
    from .spice import run_folder
    kit_cells = set(cell_names(kit_liberty(TT)))
    work = str(run_folder())
    t0 = time.monotonic()
    out = {}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(_prep, (str(p), kit_cells, rc, work)): p for p in paths}
        for f in as_completed(futs):
            s, dt = f.result()
            out[futs[f]] = s
            log(f"prepare {s.name}: build + extraction {dt:.1f}s, elapsed {time.monotonic() - t0:.0f}s")
    return [out[p] for p in paths]


# --------------------------------------------------------------------------
# jobs

@dataclass
class Job:
    setup: CellSetup
    corner: Corner
    part: str
    idx: dict
    index: int        # cell number (1-based) for progress lines
    count: int
    reduced: bool = True

    @property
    def weight(self) -> float:
        """Rough cost, for longest-first scheduling."""
        k = self.setup.kind
        base = {"comb": 1.0, "delay": 4.0, "cons": 4.0, "misc": 1.5}[self.part]
        if k == "dff_dual" and self.part in ("delay", "cons"):
            base *= 2
        n = len(self.setup.function.inputs)
        return base * (n if k == "comb" else 1) * (1.5 if self.corner.process == "ss" else 1.0)


def parts_of(setup: CellSetup) -> list[str]:
    return ["comb"] if setup.kind == "comb" else ["delay", "cons", "misc"]


def make_jobs(setups: list[CellSetup], corners: list[Corner], idx_of) -> list[Job]:
    """Every (cell, corner, part) job; idx_of(setup, part) gives its table indices."""
    return [Job(s, c, part, idx_of(s, part), i, len(setups))
            for i, s in enumerate(setups, 1) for c in corners for part in parts_of(s)]


# the code a job result depends on, relative to the itemweave package (models.py: the model files'
# reduced text and the sleep holds of the leakage benches)
SIM_SOURCES = ("charlib/corners.py", "charlib/spice.py", "charlib/measure.py", "charlib/waveform.py",
               "charlib/flow.py", "models.py")


def _charlib_hash() -> str:
    h = hashlib.sha256()
    for p in sorted(CHARLIB.parent / n for n in SIM_SOURCES):
        h.update(p.name.encode())
        h.update(code_bytes(p))
    return h.hexdigest()


def short_hash(data: str | bytes) -> str:
    return hashlib.sha256(data.encode() if isinstance(data, str) else data).hexdigest()[:16]


def models_of(job: Job) -> tuple[str, ...]:
    """The kit model files a job simulates with: leakage (parts comb and misc) uses every one of
    MODEL_SETS, the delay and constraint tables the combined file."""
    return MODEL_SETS if job.part in ("comb", "misc") else ("combined",)


def _models_id(job: Job) -> str:
    """The models a job simulates with, by content: per model file (models_of) the reduced model
    text with the kit's location replaced by a name, and the bytes of every file it includes (or
    of the whole .lib file)."""
    h = [_model_file_id(job.corner, frozenset(job.setup.devices), m, job.reduced) for m in models_of(job)]
    return h[0] if len(h) == 1 else short_hash(" ".join(h))


_MODEL_IDS: dict = {}


def _model_file_id(c: Corner, devices: frozenset, models: str, reduced: bool) -> str:
    key = (c.process, devices, models, reduced)
    if key not in _MODEL_IDS:
        from ..verify.tools import pdk_root
        kit = str(pdk_root())
        mt = model_text(c, set(devices), models) if reduced else None
        if mt is None:
            lib = lib_file(models)
            _MODEL_IDS[key] = short_hash(str(lib).replace(kit, "$PDK_ROOT").encode() + lib.read_bytes())
        else:
            inc = sorted(l.split(None, 1)[1] for l in mt.splitlines() if l.lower().startswith(".include"))
            _MODEL_IDS[key] = short_hash(mt.replace(kit, "$PDK_ROOT").encode()
                                         + b"".join(Path(f).read_bytes() for f in inc))
    return _MODEL_IDS[key]


# The named parts of a job's key.  The machine's: the simulator, the models, and (in regen's keys)
# Magic with the kit's tech file.  The project's: everything else.
MACHINE_PARTS = ("magic", "models", "ngspice")


def key_parts(job: Job, netlist: dict[str, str] | None = None) -> dict[str, str]:
    """Everything a job's result depends on, as named hashes.  The extracted netlist enters
    by its text, or by `netlist`: named hashes of its inputs (regen.py, see there)."""
    fn = job.setup.function
    parts = dict(netlist or {"netlist": short_hash(Path(job.setup.netlist).read_bytes())})
    parts["models"] = _models_id(job)
    parts["ngspice"] = short_hash(tool_version("ngspice"))
    parts["charlib"] = short_hash(_charlib_hash())
    parts["job"] = short_hash(json.dumps([job.setup.name, job.setup.ports, job.corner.__dict__, job.part,
                                          fn.inputs, fn.outputs, [f.text for f in fn.functions],
                                          fn.seq.kind if fn.seq else None, fn.seq.roles if fn.seq else None,
                                          job.reduced], sort_keys=True, default=str))
    parts["indices"] = short_hash(json.dumps(job.idx, sort_keys=True, default=str))   # from the kit's Liberty
    return parts


def job_key(job: Job, netlist: dict[str, str] | None = None) -> str:
    """The hash of key_parts (the result cache's key)."""
    return combine_parts(key_parts(job, netlist))


def combine_parts(parts: dict[str, str]) -> str:
    return hashlib.sha256("".join(f"{k}={parts[k]}\n" for k in sorted(parts)).encode()).hexdigest()[:24]


def _jsonable(res):
    if isinstance(res, dict):
        return {("|".join(k) if isinstance(k, tuple) else k): _jsonable(v) for k, v in res.items()}
    if isinstance(res, (list, tuple)):
        return [_jsonable(v) for v in res]
    return res


def run_job(job: Job, work_root: Path | None = None) -> dict:
    """Simulate one job in `work_root` (default: this process's run folder, spice.run_folder)."""
    from .spice import run_folder
    s, c, idx = job.setup, job.corner, job.idx
    t0 = time.monotonic()
    work = Path(work_root if work_root is not None else run_folder()) / "sim" / c.name / s.name / job.part

    def log(step):
        print(f"cell {job.index}/{job.count} {s.name}, {c.name}, {job.part}: {step}, "
              f"{time.monotonic() - t0:.0f}s", flush=True)

    out: dict = {}
    if job.part == "comb":
        out["arcs"] = M.comb_arcs(s, c, work, idx["slews"], idx["loads"], log=log)
        tl = time.monotonic()
        out["leakage"] = M.comb_leakage(s, c, work, reduced=job.reduced)
        out["leakage_seconds"] = time.monotonic() - tl
        log("leakage")
    elif job.part == "delay":
        out["ckq"] = M.seq_delay(s, c, work, idx["slews"], idx["loads"], log=log)
        if s.kind == "latch":
            ro = M.seq_roles(s)
            out["arcs"] = M.comb_arcs(s, c, work, idx["slews"], idx["loads"], pins=[ro["data"]],
                                      fixed={ro["clock"]: 1}, log=log)
    elif job.part == "cons":
        out["cons"] = M.constraints(s, c, work, idx["cons_clk"], idx["cons_d"], idx["loads"][2], log=log)
    elif job.part == "misc":
        out["mpw"] = M.min_pulse(s, c, work, idx["mpw"], idx["loads"][2], log=log)
        out["pinpow"] = M.seq_pin_power(s, c, work, idx["slews"], idx["loads"][0], log=log)
        tl = time.monotonic()
        out["leakage"] = M.seq_leakage(s, c, work, reduced=job.reduced)
        out["leakage_seconds"] = time.monotonic() - tl
        log("leakage")
    out["seconds"] = time.monotonic() - t0
    return _jsonable(out)


def _run_cached(args):
    job, cache_dir = args
    key = job_key(job)
    path = Path(cache_dir) / f"{job.setup.name}__{job.corner.name}__{job.part}__{key}.json"
    if path.is_file():
        res = json.loads(path.read_text())
        res["cached"] = True
        print(f"cell {job.index}/{job.count} {job.setup.name}, {job.corner.name}, {job.part}: cached", flush=True)
        return res
    res = run_job(job)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(f".tmp{os.getpid()}")
    tmp.write_text(json.dumps(res, sort_keys=True))
    tmp.replace(path)
    res["cached"] = False
    return res


def run_jobs(jobs: list[Job], n: int, cache_dir: Path | None = None, log=say) -> dict:
    """{(cell, corner, part): result}, longest jobs first."""
    cache_dir = Path(cache_dir or BUILD / "cache")
    order = sorted(jobs, key=lambda j: -j.weight)
    t0 = time.monotonic()
    out = {}
    with ProcessPoolExecutor(max_workers=max(1, n)) as ex:
        futs = {ex.submit(_run_cached, (j, cache_dir)): j for j in order}
        done = 0
        for f in as_completed(futs):
            j = futs[f]
            res = f.result()
            done += 1
            out[(j.setup.name, j.corner.name, j.part)] = res
            took = "cached" if res.get("cached") else "%.0fs" % res["seconds"]
            log(f"done {done}/{len(jobs)}: {j.setup.name} {j.corner.name} {j.part} ({took}), "
                f"elapsed {time.monotonic() - t0:.0f}s")
    return out


# --------------------------------------------------------------------------
# Liberty assembly

def _max2(*tabs) -> float:
    return max(max(max(r) for r in t) for t in tabs)


def _max_tables(a, b):
    return [[max(x, y) for x, y in zip(ra, rb)] for ra, rb in zip(a, b)]


# the output of a dual-edge flop: the register of the rising edge (IQ1) while the clock is high, that of
# the falling edge (IQ2) while it is low (liberty.py writes the two ff groups)
DUAL_FUNCTION = "({ck}&IQ1)|(!{ck}&IQ2)"


def assemble(setup: CellSetup, c: Corner, idx: dict, res: dict) -> dict:
    """The cell dict of liberty.format_library from the job results of one corner."""
    fn = setup.function
    slews, loads = idx["slews"], idx["loads"]
    cell = {"name": setup.name, "area": setup.area, "footprint": setup.footprint}
    pins = []
    if setup.kind == "comb":
        arcs = res["comb"]["arcs"]
        leak = res["comb"]["leakage"]
        for p in fn.inputs:
            rc, fc = arcs["caps"][p]
            pins.append({"name": p, "direction": "input", "rise_cap": rc, "fall_cap": fc})
        for o in fn.outputs:
            timing, power, trans = [], [], []
            for p in fn.inputs:
                t = arcs.get(f"{p}|{o}")
                if not t:
                    continue
                timing.append({"related": p, "sense": t["sense"], "type": "combinational", "index_1": slews,
                               "index_2": loads, **{k: t[k] for k in M._TABS[:4]}})
                power.append({"related": p, "index_1": slews, "index_2": loads, "rise": t["rise_power"],
                              "fall": t["fall_power"]})
                trans += [t["rise_transition"], t["fall_transition"]]
            pins.append({"name": o, "direction": "output", "function": f"({to_text(fn.function_of(o).expr)})",
                         "max_cap": loads[-1], "max_transition": _max2(*trans), "timing": timing, "power": power})
    else:
        ro = M.seq_roles(setup)
        ck, d, kind = ro["clock"], ro["data"], ro["kind"]
        dl, cons, misc = res["delay"], res["cons"]["cons"], res["misc"]
        cell["seq"] = {"kind": kind, "clock": ck, "data": d}
        leak = misc["leakage"]
        pp = misc["pinpow"]
        mpw = misc["mpw"]
        for p in fn.inputs:
            entry = {"name": p, "direction": "input", "rise_cap": pp[p]["cap"][0], "fall_cap": pp[p]["cap"][1],
                     "power": {"index": slews, "rise": pp[p]["rise"], "fall": pp[p]["fall"]}}
            if p == ck:
                entry["clock"] = True
                entry["mpw"] = {"index": idx["mpw"], "high": mpw.get("high"), "low": mpw.get("low")}
            if p == d:
                entry["constraints"] = []
                for key, tabs in sorted(cons.items()):
                    if key in ("notes", "runs"):
                        continue
                    check, edge = key.split("|")
                    entry["constraints"].append({"type": f"{check}_{'rising' if edge == 'rise' else 'falling'}",
                                                 "related": ck, "index_1": idx["cons_clk"], "index_2": idx["cons_d"],
                                                 "rise": tabs["rise"], "fall": tabs["fall"]})
                # kit order: setup before hold per edge
                entry["constraints"].sort(key=lambda e: (e["type"].split("_")[1], e["type"].startswith("hold")))
            pins.append(entry)
        for o, inv in ro["outputs"]:
            timing, trans = [], []
            ckq = dl["ckq"]
            edges = [e for e in ("rise", "fall") if e in ckq]
            if "arcs" in dl:          # latch: D -> Q while transparent
                t = dl["arcs"][f"{d}|{o}"]
                timing.append({"related": d, "sense": t["sense"], "type": "combinational", "index_1": slews,
                               "index_2": loads, **{k: t[k] for k in M._TABS[:4]}})
                trans += [t["rise_transition"], t["fall_transition"]]
            for e in edges:
                t = ckq[e][o]
                timing.append({"related": ck, "sense": "non_unate",
                               "type": "rising_edge" if e == "rise" else "falling_edge",
                               "index_1": slews, "index_2": loads, **{k: t[k] for k in M._TABS[:4]}})
                trans += [t["rise_transition"], t["fall_transition"]]
            # one internal_power per related pin (Liberty has no power group per clock edge): the
            # clock's is the larger over the active edges, entry by entry (the dual-edge flops' two
            # edges differ by up to 2x; a mean would under-state the worse edge)
            rp = [ckq[e][o]["rise_power"] for e in edges]
            fp = [ckq[e][o]["fall_power"] for e in edges]
            power = [{"related": ck, "index_1": slews, "index_2": loads,
                      "rise": rp[0] if len(rp) == 1 else _max_tables(*rp),
                      "fall": fp[0] if len(fp) == 1 else _max_tables(*fp)}]
            if "arcs" in dl:
                t = dl["arcs"][f"{d}|{o}"]
                power.append({"related": d, "index_1": slews, "index_2": loads, "rise": t["rise_power"],
                              "fall": t["fall_power"]})
            if kind == "dff_dual":
                func = DUAL_FUNCTION.format(ck=ck)
                func = f"!({func})" if inv else func
            else:
                func = "IQ_N" if inv else "IQ"
            pins.append({"name": o, "direction": "output", "function": func,
                         "max_cap": loads[-1], "max_transition": _max2(*trans), "timing": timing, "power": power})
    cell["pins"] = pins
    cell["leakage"] = leak
    cell["cell_leakage"] = sum(x["value"] for x in leak) / len(leak)
    cell["comment"] = leakage_note(setup, c, leak)
    return cell


def _files(ms) -> str:
    return " and ".join(ms)


def leakage_note(setup: CellSetup, c: Corner, leak: list[dict]) -> list[str]:
    """The cell's Liberty comment on its leakage_power groups: how they were found, from which model
    file (and hold) each came, the states lost and the states not settled."""
    if setup.kind == "comb":
        files = MODEL_SETS
        n = {m: sum(1 for x in leak if x["from"] == m) for m in files}
        return [f"leakage_power: per when-state the DC operating point (the steady state), the larger of the "
                f"kit's {_files(files)} model files ("
                + ", ".join(f"{m} in {n[m]} of {len(leak)}" for m in files) + "); "
                "cell_leakage_power: the mean of the states."]
    holds = holds_for(c.temp)
    files = list(leak[0]["files"])
    lines = [f"leakage_power: per when-state the power (VPWR and the inputs held high) at the holds "
             f"{', '.join(hold_label(h) for h in holds)} after the last input change (clock and D static), the "
             f"larger of the kit's {_files(files)} model files (one transient each): a state that holds Q (within "
             f"{M.HELD_TOL * 100:g} % of VDD) at every hold and has settled, its power at the last hold; any other, "
             f"the largest over the holds at which it still holds Q; cell_leakage_power: the mean of the states.",
             "from: " + "; ".join(f"{x['when']} {x['from'][0]} {hold_label(x['from'][1])}" for x in leak) + "."]
    lost = [f"{x['when']} ({', '.join(f'{m} at {hold_label(f[m])}' for m in files if f[m] is not None)})"
            for x in leak for f in [{m: x["files"][m]["lost_at"] for m in files}] if any(f.values())]
    lines.append("lost (Q not held; the value is the largest over the holds before): "
                 + ("; ".join(lost) if lost else "none") + ".")
    first = [x["when"] for x in leak if x["lost_first"]]
    if first:
        lines.append("lost before the first hold in every file (the value is the first hold's): "
                     + "; ".join(first) + ".")
    uns = [f"{x['when']} ({', '.join(x['unsettled'])})" for x in leak if x["unsettled"]]
    lines.append(f"not settled (moved more than {MD.SETTLE_TOL * 100:g} % between the last two holds at which held): "
                 + ("; ".join(uns) if uns else "none") + ".")
    return lines


def header_comment(c: Corner, setups: list[CellSetup], notes: list[str]) -> str:
    holds = ", ".join(hold_label(h) for h in holds_for(c.temp))
    lines = [f"{LIBRARY} at {c.name}: {c.process} models of the kit, {c.temp:g} C, {c.vdd:g} V.",
             "Characterized by itemweave.charlib with ngspice on the Magic-extracted R+C netlists of the "
             "generated layouts.",
             "Table indices from the kit's sky130_fd_sc_hd tt library (same kind of cell).",
             f"gmin {M.GMIN:g} S ({M.SLEEP_GMIN:g} S in the sleep-hold transients of the sequential cells).  "
             "Dual-edge flops: ff group clocked_on the clock, timing arcs and checks on both clock edges.",
             "Delay, transition, internal power and constraint tables: libs.tech/combined/sky130.lib.spice.",
             f"leakage_power: the larger of libs.tech/{MODEL_SETS[0]} and libs.tech/{MODEL_SETS[1]} "
             "(they disagree by up to 1e6x on some off currents).  Combinational cells: the DC operating point.  "
             f"Sequential cells: the largest over the sleep holds {holds} (clock stopped) at which the state "
             "still holds Q; each cell's comment names the file and hold of every state, the states lost "
             "and those not settled."]
    return "\n".join(lines + notes)


def characterize(paths: list[Path], corners: list[Corner], out_dir: Path, jobs: int = 2, rc: bool = True,
                 notes: list[str] = (), log=say) -> dict:
    """Characterize the cells at the corners and write one Liberty file per corner.

    Returns {'setups', 'results', 'libs', 'seconds', 'prepare_seconds'}.
    """
    t0 = time.monotonic()
    clean_run_folders()
    setups = prepare_all(paths, jobs, rc, log)
    tprep = time.monotonic() - t0
    idxs = {s.name: kit_indices(s.ref) for s in setups}
    joblist = make_jobs(setups, corners, lambda s, part: idxs[s.name])
    results = run_jobs(joblist, jobs, log=log)
    libs = []
    for c in corners:
        cells = []
        for s in setups:
            res = {part: results[(s.name, c.name, part)] for part in parts_of(s)}
            cells.append(assemble(s, c, idxs[s.name], res))
        libs.append(write_library(lib_path(out_dir, c), f"{LIBRARY}__{c.name}", c, cells,
                                  header_comment(c, setups, list(notes))))
        log(f"wrote {libs[-1]}")
    return {"setups": setups, "results": results, "libs": libs, "seconds": time.monotonic() - t0,
            "prepare_seconds": tprep, "indices": idxs}
