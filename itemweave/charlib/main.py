"""Characterize sky130_iw_sc_hd (or validate the method on kit cells) with ngspice.

    itemweave liberty [--jobs 2] [--out lib] [--report reports/characterization.md]
        -> lib/sky130_iw_sc_hd__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib
        + lib/sky130_iw_sc_hd.charkeys (the inputs of every job, the hashes of the files)
    itemweave liberty --regen [--jobs 2] [--out lib]
        -> full re-characterization into this run's folder (build/charlib/runs/p<pid>/regen),
           every number compared with lib/
    itemweave liberty --check [--jobs 2] [--out lib]
        -> is lib/ current? provenance keys + sampled re-simulation (charlib/regen.py)
    itemweave liberty --kit [--jobs 2] [--report ...]
        -> kit inv_1 / dfxtp_1 against the kit's Liberty (report section only)

Progress lines: 'cell i/n NAME, CORNER, PART: STEP, ELAPSED'.  Results are cached
under build/charlib/cache (see itemweave/charlib/flow.py); --no-cache empties it
first, for an honest benchmark.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import time
from pathlib import Path

from .corners import CORNERS, corner
from .flow import LIBRARY, characterize, library_cells, parts_of
from ..views.function import FunctionError
from .spice import BUILD, ROOT, run_folder


def replace_section(path: Path, name: str, body: str) -> None:
    begin, end = f"<!-- BEGIN {name} (itemweave liberty) -->", f"<!-- END {name} -->"
    text = path.read_text() if path.is_file() else f"# Characterization of {LIBRARY}\n"
    block = f"{begin}\n{body.rstrip()}\n{end}"
    if begin in text and end in text:
        text = re.sub(re.escape(begin) + r".*?" + re.escape(end), lambda m: block, text, flags=re.S)
    else:
        text = text.rstrip() + "\n\n" + block + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def load_text() -> str:
    try:
        return "load average %.1f / %.1f / %.1f" % os.getloadavg()
    except OSError:
        return "load average unknown"


def bench_section(r: dict, jobs: int, corners, cached: bool, load0: str) -> str:
    res = r["results"]
    lines = [f"Run: `itemweave liberty --jobs {jobs}`{' (cache emptied first)' if not cached else ''}, "
             f"{len(r['setups'])} cells x {len(corners)} corners, {os.cpu_count()} CPUs on the host, "
             f"{jobs} worker processes; host {load0} at the start, {load_text()} at the end "
             "(the host is shared with other jobs).", "",
             f"**Wall time {r['seconds']:.0f} s ({r['seconds'] / 60:.1f} min)**, of which build + Magic extraction "
             f"{r['prepare_seconds']:.0f} s (cached builds are reused).", ""]
    hits = sum(1 for v in res.values() if v.get("cached"))
    if hits:
        lines.append(f"{hits} of {len(res)} jobs came from the cache.\n")
    lines += ["| cell | kind | area um^2 | " + " | ".join(f"{c.name} s" for c in corners) + " | total s |",
              "|---|---|---|" + "---|" * len(corners) + "---|"]
    total_all = 0.0
    for s in r["setups"]:
        row, tot = [], 0.0
        for c in corners:
            t = sum(res[(s.name, c.name, p)].get("seconds", 0.0) for p in parts_of(s))
            tot += t
            row.append(f"{t:.0f}")
        total_all += tot
        lines.append(f"| {s.name} | {s.kind} | {s.area:.3f} | " + " | ".join(row) + f" | {tot:.0f} |")
    lines += ["", f"Sum of job times {total_all:.0f} s (simulation CPU time; single-threaded ngspice per job).", ""]
    runs = {}
    for (cell, cn, part), v in res.items():
        for key in ("arcs", "ckq", "cons", "mpw", "pinpow"):
            if isinstance(v.get(key), dict) and "runs" in v[key]:
                runs[key] = runs.get(key, 0) + v[key]["runs"]
    if runs:
        lines.append("Transient analyses run: " + ", ".join(f"{k} {n}" for k, n in sorted(runs.items())) + ".")
    notes_all = []
    for (cell, cn, part), v in sorted(res.items()):
        for key in ("cons", "mpw"):
            for n in (v.get(key) or {}).get("notes", []) if isinstance(v.get(key), dict) else []:
                notes_all.append(f"{cell} {cn}: {n}")
    if notes_all:
        lines += ["", "Notes:", ""] + [f"- {n}" for n in notes_all]
    return "\n".join(lines)


def vectors_section(r: dict, corners) -> str:
    """Every arc with more than one sensitizing side-input vector: each vector's mid-table cell_rise and
    cell_fall (slew and load index 3) at every corner, and the vector the written arc takes (the worst,
    entry by entry; the mark is at the mid-table entry)."""
    res = r["results"]
    lines = ["Written by `itemweave liberty` from the job results (measure.comb_arcs).  Arcs whose output "
             "depends on a side input: every sensitizing vector was simulated; the Liberty's arc is the "
             "largest over them, entry by entry.  Mid-table (slew and load index 3) cell_rise / cell_fall "
             "in ns; * = the largest at that entry.", "",
             "| cell | corner | arc | vector | sense | cell_rise | cell_fall |", "|---|---|---|---|---|---|---|"]
    for s in r["setups"]:
        if s.kind != "comb":
            continue
        for c in corners:
            arcs = res[(s.name, c.name, "comb")]["arcs"]
            for key in sorted(k for k in arcs if "|" in k):
                vs = arcs[key].get("vectors", [])
                if len(vs) < 2:
                    continue
                m = min(3, len(vs[0]["cell_rise"]) - 1)
                top = {t: max(v[t][m][m] for v in vs) for t in ("cell_rise", "cell_fall")}
                for v in vs:
                    cells = [f"{v[t][m][m]:.4f}" + (" *" if v[t][m][m] == top[t] else "") for t in top]
                    lines.append(f"| {s.name.split('__')[-1]} | {c.name} | {key.replace('|', '->')} | {v['when']} "
                                 f"| {v['sense']} | {cells[0]} | {cells[1]} |")
    return "\n".join(lines)


def leakage_section(r: dict, corners) -> str:
    """Where every leakage figure came from: per sequential cell and corner the worst state (model
    file, hold), the states lost and not settled; per corner which model file was larger for the
    combinational states; the time the leakage benches took."""
    from ..models import hold_label, holds_for
    res = r["results"]
    lines = ["Written by `itemweave liberty` from the job results (measure.comb_leakage / seq_leakage).  "
             "Sequential cells: per state the power at the last hold where Q is held at every hold and "
             "settled, otherwise the largest power over the holds at which Q is held, the larger "
             "of the combined and ngspice model files; 'lost' = Q more than 10 % of VDD off the written "
             "value at that hold (file at hold); 'not settled' = moved more than 5 % between the last two "
             "holds at which held.", "",
             "| cell | corner | holds | worst state | nW | file, hold | cell_leakage_power nW | lost | not settled |",
             "|---|---|---|---|---|---|---|---|---|"]
    seconds = 0.0
    for s in r["setups"]:
        for c in corners:
            v = res.get((s.name, c.name, "comb" if s.kind == "comb" else "misc"))
            if v is None:
                continue
            seconds += v.get("leakage_seconds", 0.0)
            if s.kind == "comb":
                continue
            leak = v["leakage"]
            w = max(leak, key=lambda x: x["value"])
            lost = []
            for x in leak:
                at = [f"{m} {hold_label(f['lost_at'])}" for m, f in x["files"].items() if f["lost_at"] is not None]
                if at:
                    lost.append(f"{x['when']} ({', '.join(at)})" + (" [before the first hold in both]"
                                                                    if x["lost_first"] else ""))
            uns = [x["when"] for x in leak if x["unsettled"]]
            mean = sum(x["value"] for x in leak) / len(leak)
            lines.append(f"| {s.name.split('__')[-1]} | {c.name} | {', '.join(hold_label(h) for h in holds_for(c.temp))} "
                         f"| {w['when']} | {w['value']:.4g} | {w['from'][0]}, {hold_label(w['from'][1])} | {mean:.4g} "
                         f"| {'; '.join(lost) or '-'} | {', '.join(uns) or '-'} |")
    lines += ["", "Combinational cells (DC operating point): states in which each model file gave the larger figure, "
              "and the largest ratio between the two files (figures below 1e-5 nW, the numerical floor, count as "
              "1e-5 nW).", "",
              "| corner | combined larger | ngspice larger | largest ratio (cell, state: combined / ngspice nW) |",
              "|---|---|---|---|"]
    for c in corners:
        n = {"combined": 0, "ngspice": 0}
        worst = None
        for s in r["setups"]:
            v = res.get((s.name, c.name, "comb"))
            if s.kind != "comb" or v is None:
                continue
            for x in v["leakage"]:
                f = x["files"]
                n[x["from"]] = n.get(x["from"], 0) + 1
                a, b = max(f["combined"], 1e-5), max(f["ngspice"], 1e-5)   # 1e-5 nW: the numerical floor
                ratio = max(a / b, b / a)
                if worst is None or ratio > worst[0]:
                    worst = (ratio, s.name.split("__")[-1], x["when"], f["combined"], f["ngspice"])
        if worst:
            lines.append(f"| {c.name} | {n['combined']} | {n['ngspice']} | {worst[0]:.3g} ({worst[1]}, {worst[2]}: "
                         f"{worst[3]:.4g} / {worst[4]:.4g}) |")
    lines += ["", f"Leakage benches: {seconds:.0f} s of job time in all (both model files; every job's "
              "`leakage_seconds`)."]
    return "\n".join(lines)


def fmt_pct(x: float) -> str:
    return f"{100 * x:+.1f} %"


def kit_section(out: dict, corners, modes, seconds: float) -> str:
    from itemweave.charlib.corners import kit_liberty
    from itemweave.charlib.liberty import read_cell
    from itemweave.charlib.validate import compare
    lines = [f"Run: `itemweave liberty --kit` ({seconds:.0f} s).  Difference = (ours - kit) / |kit|; "
             "for kit values below a floor (10 ps, 1 fJ, 0.1 fF, 1 pW) the floor is the denominator.  "
             "'mean' is signed (bias), 'mean abs diff' in ps / fJ / fF / pW, 'max' the largest magnitude with "
             "(ours, kit) at that entry.  The kit's ss and ff libraries use other indices than its tt library; "
             "their tables are interpolated at our (tt) index points.", ""]
    for m in modes:
        for c in corners:
            for cell in sorted({k[2] for k in out if k[0] == m and k[1] == c.name}):
                ours = out[(m, c.name, cell)]
                kit = read_cell(kit_liberty(c), cell)
                rows = compare(ours, kit)
                lines += [f"#### {cell}, {c.name}, netlist: {'kit spice (schematic)' if m == 'spice' else 'Magic R+C extraction of the kit GDS'}",
                          "", "| quantity | n | mean | mean abs | mean abs diff | max | at (ours, kit) |",
                          "|---|---|---|---|---|---|---|"]
                for r in rows:
                    flag = " **>15 %**" if abs(r["mean"]) > 0.15 else ""
                    q = r["quantity"]
                    unit, scale = (("fF", 1e3) if "capacitance" in q else ("fJ", 1e3) if "power" in q and "leakage" not in q
                                   else ("pW", 1e3) if "leakage" in q else ("ps", 1e3))
                    lines.append(f"| {q} | {r['n']} | {fmt_pct(r['mean'])}{flag} | "
                                 f"{100 * r['mean_abs']:.1f} % | {r['abs'] * scale:.3g} {unit} | {fmt_pct(r['max'])} | "
                                 f"({r['at'][0]:.5g}, {r['at'][1]:.5g}) |")
                lines.append("")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="itemweave liberty", description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", "-j", type=int, default=2)
    ap.add_argument("--out", default=str(ROOT / "lib"))
    ap.add_argument("--report", default=str(ROOT / "reports" / "characterization.md"))
    ap.add_argument("--corners", default=",".join(c.name for c in CORNERS))
    ap.add_argument("--cells", default="", help="comma-separated cell names (default: every cells/*.sp)")
    ap.add_argument("--kit", action="store_true", help="validate on the kit's inv_1 and dfxtp_1")
    ap.add_argument("--kit-modes", default="spice,pex")
    ap.add_argument("--no-cache", action="store_true", help="empty build/charlib/cache first")
    ap.add_argument("--no-report", action="store_true")
    ap.add_argument("--regen", action="store_true",
                    help="characterize everything into this run's folder and compare it with the libraries "
                         "in --out (full comparison, check.compare_libraries); exit 1 on a difference")
    ap.add_argument("--check", action="store_true",
                    help="check the libraries in --out against the sources (provenance keys + sampled "
                         "re-simulation, see charlib/regen.py); exit 1 on a difference")
    a = ap.parse_args(argv)
    corners = [corner(x) for x in a.corners.split(",") if x]
    load0 = load_text()
    if a.kit:
        from itemweave.charlib.validate import characterize_kit
        modes = [m for m in a.kit_modes.split(",") if m]
        if a.no_cache:
            shutil.rmtree(BUILD / "cache_kit", ignore_errors=True)
        t0 = time.monotonic()
        out = characterize_kit(corners, a.jobs, modes)
        if not a.no_report:
            replace_section(Path(a.report), "validation", kit_section(out, corners, modes, time.monotonic() - t0))
            print(f"wrote {a.report}")
        return 0
    try:
        paths = library_cells(ROOT / "cells")
    except FunctionError as e:
        print(f"itemweave liberty: {e}", file=sys.stderr)
        return 2
    if a.cells:
        want = set(a.cells.split(","))
        unknown = sorted(w for w in want if not any(w in (p.stem, p.stem.split("__")[-1]) for p in paths))
        if unknown:
            print(f"itemweave liberty: --cells: no cells/*.sp named {', '.join(unknown)}", file=sys.stderr)
            return 2
        paths = [p for p in paths if p.stem in want or p.stem.split("__")[-1] in want]
    if a.no_cache:
        shutil.rmtree(BUILD / "cache", ignore_errors=True)
    if a.check:
        from .regen import check
        t0 = time.monotonic()
        bad = check(paths, corners, Path(a.out), run_folder() / "sampled", a.jobs)
        for b in bad:
            print(b)
        print(f"library check: {len(bad)} difference(s) in {time.monotonic() - t0:.0f} s"
              + ("" if not bad else " - run make lib and commit lib/"))
        return 1 if bad else 0
    if a.regen:
        from .check import compare_libraries
        from .flow import lib_path
        regen = run_folder() / "regen"
        regen.mkdir(parents=True, exist_ok=True)
        r = characterize(paths, corners, regen, a.jobs)
        bad = [d for c in corners for d in compare_libraries(lib_path(regen, c), lib_path(Path(a.out), c))]
        for b in bad:
            print(b)
        print(f"full regeneration: {len(bad)} difference(s) in {r['seconds']:.0f} s")
        return 1 if bad else 0
    r = characterize(paths, corners, Path(a.out), a.jobs)
    print(f"characterized {len(r['setups'])} cells at {len(corners)} corners in {r['seconds']:.0f} s")
    if not a.cells and len(corners) == len(CORNERS):
        from .regen import write_keys
        print(f"wrote {write_keys(r, corners, Path(a.out))}")
    # the sections read off the results go with the library; the benchmark section (this run's times)
    # only when asked for (--no-report: `make lib`, a run whose times are not the benchmark's)
    if not a.cells and len(corners) == len(CORNERS):
        replace_section(Path(a.report), "leakage", leakage_section(r, corners))
        replace_section(Path(a.report), "vectors", vectors_section(r, corners))
        print(f"wrote the leakage and vectors sections of {a.report}")
    if not a.no_report:
        replace_section(Path(a.report), "benchmark",
                        bench_section(r, a.jobs, corners, not a.no_cache, load0))
        print(f"wrote {a.report}")
    record_time(r, a, corners)
    return 0


def record_time(r: dict, a, corners) -> None:
    """The characterization-time figure (targets.toml: char-time-2cores), recorded only by a run that
    measures it: the whole library at every corner, cache emptied first, 2 worker processes on a
    machine (or CPU affinity, `taskset -c 0,1`) of 2 CPUs.  Other runs leave the recorded figure alone."""
    from ..targets import record
    cpus = len(os.sched_getaffinity(0))
    if a.cells or len(corners) != len(CORNERS) or not a.no_cache or a.jobs != 2 or cpus != 2:
        print(f"characterization time not recorded (it counts only for the whole library, every corner, "
              f"--no-cache, --jobs 2 on 2 CPUs; this run: {cpus} CPUs, --jobs {a.jobs}"
              f"{', cache used' if not a.no_cache else ''}): see `make liberty-bench`")
        return
    p = record("characterization", [{
        "figure": "wall_2cpus", "item": "library", "value": round(r["seconds"], 1),
        "text": f"{len(r['setups'])} cells x {len(corners)} corners, 2 workers on 2 CPUs, cold cache, "
                f"{sum(v.get('seconds', 0.0) for v in r['results'].values()):.0f} s of job time"}],
        note="itemweave liberty --jobs 2 --no-cache on 2 CPUs (make liberty-bench)")
    print(f"wrote {p}")
