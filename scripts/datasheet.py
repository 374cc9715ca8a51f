#!/usr/bin/env python3
"""Datasheet of the dual-edge flip-flops (Specification S3.4-S3.8) -> reports/datasheet_detff.md.

    .venv/bin/python scripts/datasheet.py [-j N] [--out reports/datasheet_detff.md]
    .venv/bin/python scripts/datasheet.py --report-only      # rewrite the report from the last results
    .venv/bin/python scripts/datasheet.py --only range [-j N] # operating-range sweep only, merged into
                                                              # the last results.json, then the report
    .venv/bin/python scripts/datasheet.py --only sleep [-j N] # the sleep bench only, likewise

1. Build the dual-edge flops (CELLS: the papers' detsff_{1,2}, tdetff_{1,2}; the static sdetsff_{1,2},
   stdetff_{1,2}) with itemweave.build, LVS against cells/*.sp, and
   extract each with Magic with parasitic R and C (itemweave.verify.lvs.extract_pex rc=True).
   The kit's dfxtp_1 is simulated twice: its spice netlist, read at run time from
   $PDK_ROOT/.../sky130_fd_sc_hd.spice (never copied), and its layout (the cell copied out
   of the kit GDS into build/ with klayout.db) extracted the same way as ours.
2. Planted fault: detsff_1 with node X1 cut in the layout (itemweave.verify.detff.cut_x1)
   must fail LVS and the capture bench.
3. Benches of itemweave.verify.detff, all in a ProcessPoolExecutor: capture (acceptance,
   CLK-to-Q, power) at tt/ss/ff, setup/hold by subdivision at tt/ss/ff, retention at ff 125 C
   and tt.
4. Operating range: the same capture (acceptance) bench on the five layouts over the grid
   RANGE_GRID of extra process / temperature / supply points (where it stops working).
5. Sleep (Specification S11.2): the sleep bench itemweave.verify.leakage on every cells/*.sp (the library's
   hvt version) and the kit's cell of the same function (kit layouts: dfxtp_1 / dfxtp_2 beside the
   flops, dlxtp_1, ...), every stored state held with the clock stopped, both of the kit's model
   files, at the sleep corners (tt 25 C: holds 100 ns-100 ms; ff 125 C: 1 us-10 ms), into
   build/datasheet/sleep/ (its leakage.json is re-read by --report-only).  Every leakage figure of
   the datasheet (the Sleep section, the summary, the detff-leakage target) is a steady figure of
   this bench (or marked lost / not settled); plots build/datasheet/sleep_{tt,ff}.svg.
Everything lands in build/datasheet/ (results.json, decks, waveforms); the report is
rewritten from results.json and build/datasheet/sleep/leakage.json.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from itemweave import references  # noqa: E402
from itemweave.models import MODEL_SETS, SETTLE_TOL, hold_label  # noqa: E402
from itemweave.targets import limit, record  # noqa: E402
from itemweave.verify import detff as B  # noqa: E402
from itemweave.verify import leakage as L  # noqa: E402

OUT = ROOT / "build" / "datasheet"
PAPER_CELLS = ["detsff_1", "detsff_2", "tdetff_1", "tdetff_2"]     # the papers' circuits (S3.1, S3.2)
STATIC_CELLS = ["sdetsff_1", "sdetsff_2", "stdetff_1", "stdetff_2"]     # held statically in every state (S3.3)
CELLS = PAPER_CELLS + STATIC_CELLS
PREFIX = "sky130_iw_sc_hd__"
KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
KIT_NET = "dfxtp_1 (kit netlist)"
KIT_LAY = "dfxtp_1 (kit layout)"
TIMING_CORNERS = ["tt", "ss", "ff"]
# sleep (Specification S11.2): the bench of itemweave.verify.leakage on every cell of the library and its kit cell
SLEEP_DIR = OUT / "sleep"
SLEEP_CORNERS = tuple(L.CORNERS)          # "tt" (tt 25 C 1.8 V), "ff" (ff 125 C 1.8 V)
SLEEP_OURS = CELLS + ["dlxtp_1"]          # our cells in the hold tables and sentences ...
SLEEP_KIT_OF = ["detsff_1", "detsff_2", "dlxtp_1"]   # ... and the kit cells beside these: dfxtp_1, dfxtp_2, dlxtp_1
SVG = {c: OUT / f"sleep_{c}.svg" for c in SLEEP_CORNERS}
RET_CELLS = ["detsff_1", "tdetff_1"]
RET_CORNERS = ["ff125", "tt"]
TB = 1.25e-9            # bit time: 800 Mb/s (DETFF clock 400 MHz, dfxtp_1 clock 800 MHz)
# the papers by the names they are cited as: docs/references/INDEX.md gives each one's file
PAPER = {"detsff": "the DETSFF paper", "tdetff": "the T-DETFF paper"}
T_START = time.monotonic()
# operating range: (model section, temperature C, VDD) beyond the timing corners above,
# each run through the same capture bench; lows are 1.60 V (the ss corner's supply)
RANGE_GRID = [("ss", -40, 1.6), ("ss", 25, 1.6), ("ss", 125, 1.6),
              ("ss", -40, 1.8), ("ss", 100, 1.8), ("ss", 125, 1.8),
              ("tt", -40, 1.6), ("tt", 100, 1.6), ("tt", 125, 1.6),
              ("tt", -40, 1.8), ("tt", 125, 1.8),
              ("ff", -40, 1.6), ("ff", 125, 1.6), ("ff", 25, 1.95), ("ff", 125, 1.95),
              ("sf", -40, 1.6), ("sf", 125, 1.6), ("fs", -40, 1.6), ("fs", 125, 1.6)]
RANGE_CORNERS = [B.add_corner(*g) for g in RANGE_GRID]
RANGE_LABELS = CELLS + [KIT_LAY]


def log(msg: str) -> None:
    print(f"[{time.monotonic() - T_START:7.1f} s] {msg}", flush=True)


# ---------------------------------------------------------------- preparation (worker processes)

def n_transistors(netlist: Path, cell: str) -> int:
    text = Path(netlist).read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", text, re.M | re.S | re.I)
    return sum(1 for ln in m.group(0).splitlines() if ln[:1].upper() == "X" and "sky130_fd_pr__" in ln)


def prep_cell(name: str) -> dict:
    from itemweave.build import build
    from itemweave.verify.lvs import extract_pex, lvs
    t0 = time.monotonic()
    sp = ROOT / "cells" / f"{PREFIX}{name}.sp"
    w = OUT / "prep" / name
    r = build(sp, w / "build")
    cell = r.cell.name
    ok, reason = lvs(r.gds, cell, sp, w / "lvs")
    pex = extract_pex(r.gds, cell, w / "pex", rc=True)
    return {"label": name, "cell": cell, "schematic": str(sp), "gds": str(r.gds), "pex": str(pex),
            "width": r.cell.width / 1000, "height": r.cell.height / 1000, "lvs_ok": ok, "lvs": reason,
            "transistors": n_transistors(sp, cell), "seconds": time.monotonic() - t0}


def prep_kit() -> dict:
    import klayout.db as kdb

    from itemweave.verify.kit import write_kit_gds
    from itemweave.verify.lvs import extract_pex
    t0 = time.monotonic()
    w = OUT / "prep" / "dfxtp_1"
    gds = write_kit_gds(KIT_CELL, w)
    ly = kdb.Layout()
    ly.read(str(gds))
    box = kdb.Region(ly.cell(KIT_CELL).begin_shapes_rec(ly.layer(81, 4))).bbox()
    pex = extract_pex(gds, KIT_CELL, w / "pex", rc=True)
    return {"label": "dfxtp_1", "cell": KIT_CELL, "schematic": str(B.kit_spice()), "gds": str(gds),
            "pex": str(pex), "width": box.width() * ly.dbu, "height": box.height() * ly.dbu,
            "lvs_ok": None, "lvs": "kit cell", "transistors": n_transistors(B.kit_spice(), KIT_CELL),
            "seconds": time.monotonic() - t0}


def prep_fault(gds: str) -> dict:
    """detsff_1 with X1 cut: LVS and the capture bench at tt must both fail."""
    from itemweave.verify.lvs import extract_pex, lvs
    t0 = time.monotonic()
    cell = f"{PREFIX}detsff_1"
    w = OUT / "fault"
    cut = w / f"{cell}_x1cut.gds"
    what = B.cut_x1(Path(gds), cell, cut)
    ok, reason = lvs(cut, cell, ROOT / "cells" / f"{cell}.sp", w / "lvs")
    pex = extract_pex(cut, cell, w / "pex", rc=True)
    dut = B.Dut.from_file("detsff_1 X1 cut", pex, cell)
    cap = B.capture_run(dut, "tt", B.SETS, w / "capture", TB, reps=1)
    return {"damage": what, "lvs_ok": ok, "lvs": reason,
            "capture": [{"bits": r["bits"], "got": r["got"], "fails": r["fails"]} for r in cap],
            "seconds": time.monotonic() - t0}


# ---------------------------------------------------------------- bench jobs (worker processes)

def job(kind: str, dut: dict, corner: str, extra=None) -> dict:
    d = B.Dut(**dut)
    tag = re.sub(r"[^A-Za-z0-9]+", "_", d.label).strip("_")
    w = OUT / kind / f"{tag}_{corner}"
    t0 = time.monotonic()
    if kind in ("capture", "range"):      # range: the same bench at an operating-range point
        res = B.capture_run(d, corner, B.SETS, w, TB, reps=2)
    elif kind == "setup_hold":
        case = B.ShCase(**extra)
        res = B.setup_hold(d, corner, case, w / case.name.replace(" ", "_"), tb=TB)
    elif kind == "retention":
        res = B.retention(d, corner, w)
    else:
        raise ValueError(kind)
    return {"kind": kind, "dut": d.label, "corner": corner, "extra": extra, "result": res,
            "seconds": time.monotonic() - t0}


# ---------------------------------------------------------------- orchestration

def main_run(jobs: int) -> dict:
    OUT.mkdir(parents=True, exist_ok=True)
    res: dict = {"prep": {}, "jobs": [], "times": {}}
    n = len(CELLS) + 1
    with ProcessPoolExecutor(jobs) as ex:
        log(f"step 1: build + LVS + RC extraction of {len(CELLS)} cells and the kit's dfxtp_1 ({jobs} workers)")
        futs = {ex.submit(prep_cell, c): (i + 1, c) for i, c in enumerate(CELLS)}
        futs[ex.submit(prep_kit)] = (n, "dfxtp_1")
        for f in as_completed(futs):
            i, c = futs[f]
            p = f.result()
            res["prep"][c] = p
            log(f"{c} {i}/{n}, build+LVS+extract, {p['seconds']:.1f} s "
                f"(LVS: {p['lvs']}, {p['width']:.2f} x {p['height']:.2f} um)")
        res["times"]["prepare"] = time.monotonic() - T_START
        bad = [c for c in CELLS if not res["prep"][c]["lvs_ok"]]
        if bad:
            log(f"LVS fails for {bad}: their figures below are of layouts that do not match the schematic")

        duts = make_duts(res)
        order = {d.label: i + 1 for i, d in enumerate(duts)}
        nd = len(duts)
        todo = []
        for d in duts:
            dd = d.__dict__
            if d.label in RET_CELLS:
                todo += [("retention", dd, c, None) for c in RET_CORNERS]
            for c in TIMING_CORNERS:
                for case in B.sh_cases(d):
                    todo.append(("setup_hold", dd, c, case.__dict__))
            todo += [("capture", dd, c, None) for c in TIMING_CORNERS]
        todo += range_jobs(duts)
        for c in CELLS:       # the same bench on the schematic (no parasitics), to show what layout costs
            sch = B.Dut.from_file(f"{c} (schematic)", res["prep"][c]["schematic"], res["prep"][c]["cell"])
            todo.append(("capture", sch.__dict__, "tt", None))
            order[sch.label] = order[c]
        prio = {"retention": 0, "setup_hold": 1, "capture": 2, "range": 3}
        todo.sort(key=lambda a: prio[a[0]])
        log(f"step 2: {len(todo)} bench jobs + the planted fault, {jobs} workers")
        t1 = time.monotonic()
        futs = {ex.submit(prep_fault, res["prep"]["detsff_1"]["gds"]): None}
        futs.update({ex.submit(job, *a): a for a in todo})
        done = 0
        for f in as_completed(futs):
            a = futs[f]
            done += 1
            if a is None:
                res["fault"] = f.result()
                fl = res["fault"]
                log(f"detsff_1 X1 cut, planted fault, LVS {'match' if fl['lvs_ok'] else 'FAIL'}, capture "
                    f"{sum(1 for r in fl['capture'] if r['fails'])}/5 sets fail ({done}/{len(futs)} jobs)")
                continue
            try:
                r = f.result()
            except Exception as exc:   # keep the others; the report shows the error
                r = {"kind": a[0], "dut": a[1]["label"], "corner": a[2], "extra": a[3], "error": str(exc)}
            res["jobs"].append(r)
            step = a[0] + (f" {B.ShCase(**a[3]).name}" if a[3] else "") + f" {a[2]}"
            log(f"{a[1]['label']} {order[a[1]['label']]}/{nd}, {step}, "
                f"{r.get('seconds', 0):.1f} s{' ERROR ' + r['error'] if 'error' in r else ''} "
                f"({done}/{len(futs)} jobs)")
        res["times"]["benches"] = time.monotonic() - t1
    # the sleep bench runs its own pools (build + extraction, then one ngspice process per corner and
    # model file): after the others, so that no more than `jobs` processes run at once
    t2 = time.monotonic()
    res["sleep"] = sleep_run(jobs)
    res["times"]["sleep"] = time.monotonic() - t2
    res["times"]["total"] = time.monotonic() - T_START
    res["jobs_n"] = jobs
    rj = [j for j in res["jobs"] if j["kind"] == "range"]
    res["range"] = {"grid": RANGE_GRID, "alone": False, "workers": jobs, "jobs": len(rj),
                    "cpu": sum(j.get("seconds", 0) for j in rj), "wall": None}
    (OUT / "results.json").write_text(json.dumps(res, indent=1))
    return res


def make_duts(res: dict) -> list:
    duts = []
    for c in CELLS:
        p = res["prep"][c]
        duts.append(B.Dut.from_file(c, p["pex"], p["cell"]))
    duts.append(B.Dut.from_file(KIT_NET, B.kit_spice(), KIT_CELL, dual=False))
    duts.append(B.Dut.from_file(KIT_LAY, res["prep"]["dfxtp_1"]["pex"], KIT_CELL, dual=False))
    return duts


def range_jobs(duts: list) -> list:
    return [("range", d.__dict__, c, None) for c in RANGE_CORNERS for d in duts if d.label in RANGE_LABELS]


def main_range(jobs: int) -> dict:
    """--only range: run the operating-range jobs on the extractions of the last full run and
    merge them into build/datasheet/results.json (the range jobs there are replaced, the rest kept)."""
    f = OUT / "results.json"
    if not f.exists():
        raise SystemExit(f"{f} missing: run the whole datasheet first")
    res = json.loads(f.read_text())
    for c in CELLS + ["dfxtp_1"]:
        if not Path(res["prep"][c]["pex"]).exists():
            raise SystemExit(f"{res['prep'][c]['pex']} missing: run the whole datasheet first")
    todo = range_jobs(make_duts(res))
    log(f"operating range: {len(todo)} capture jobs ({len(RANGE_CORNERS)} points x {len(RANGE_LABELS)} cells), "
        f"{jobs} workers")
    t1 = time.monotonic()
    new = []
    with ProcessPoolExecutor(jobs) as ex:
        futs = {ex.submit(job, *a): a for a in todo}
        for n, fu in enumerate(as_completed(futs), 1):
            a = futs[fu]
            try:
                r = fu.result()
            except Exception as exc:
                r = {"kind": a[0], "dut": a[1]["label"], "corner": a[2], "extra": a[3], "error": str(exc)}
            new.append(r)
            nf = "ERROR " + r["error"] if "error" in r else \
                f"{sum(1 for s in r['result'] if s['fails'])}/5 sets fail"
            log(f"{a[1]['label']}, range {a[2]}, {r.get('seconds', 0):.1f} s, {nf} ({n}/{len(todo)} jobs)")
    wall = time.monotonic() - t1
    res["jobs"] = [j for j in res["jobs"] if j["kind"] != "range"] + new
    res["range"] = {"grid": RANGE_GRID, "alone": True, "workers": jobs, "jobs": len(new),
                    "cpu": sum(j.get("seconds", 0) for j in new), "wall": wall}
    f.write_text(json.dumps(res, indent=1))
    return res


# ---------------------------------------------------------------- sleep (Specification S11.2)

def full(name: str) -> str:
    return name if name.startswith(PREFIX) else PREFIX + name


def short(name: str) -> str:
    return name.split("__", 1)[-1]


def sleep_run(jobs: int) -> dict:
    """Step 3: the sleep bench (itemweave.verify.leakage) on every cell of the library with the kit's
    cell of the same function beside it, both model files, no check runs; its points land in
    build/datasheet/sleep/leakage.json (re-read by load_sleep)."""
    cells = sorted((ROOT / "cells").glob("*.sp"))
    log(f"step 3: sleep bench: {len(cells)} cells and their kit cells, corners "
        + ", ".join(L.CORNERS[c].label for c in SLEEP_CORNERS) + f", model files {' and '.join(MODEL_SETS)} "
        f"({jobs} workers)")
    t0 = time.monotonic()
    try:
        r = L.leakage(cells, SLEEP_DIR, corners=SLEEP_CORNERS, jobs=jobs, models=MODEL_SETS, checks=False,
                      kit=True, variants=("hvt",), log=log)
    except Exception as exc:      # keep the other results; the report and the target show the error
        log(f"sleep bench ERROR {exc}")
        return {"error": f"{type(exc).__name__}: {exc}", "cells": [str(c) for c in cells],
                "seconds": time.monotonic() - t0}
    meta = {"dir": str(SLEEP_DIR), "cells": [str(c) for c in cells], "seconds": time.monotonic() - t0,
            "prepare": r.seconds_prepare, "sim": r.seconds_sim, "sim_seconds": r.sim_seconds,
            "n_instances": r.n_instances, "layouts": len(r.preps), "jobs": jobs}
    for b in SLEEP_OURS:
        for c in SLEEP_CORNERS:
            s, f = r.worst(full(b), "hvt", c)
            log(f"sleep: {b} {L.CORNERS[c].label}: worst [{s}] {f.text()}")
    return meta


def load_sleep(res: dict):
    """(Run or None, error text) of the sleep bench of this datasheet run."""
    meta = res.get("sleep")
    if not meta:
        return None, "the sleep bench was not run (results.json predates it: run `make datasheet`)"
    if "error" in meta:
        return None, meta["error"]
    f = Path(meta["dir"]) / "leakage.json"
    if not f.is_file():
        return None, f"{f} missing: run `make datasheet`"
    try:
        return L.load(f), ""
    except L.LeakageError as exc:
        return None, f"{exc} (run `make datasheet`)"


def corner_text(c: str) -> str:
    k = L.CORNERS[c]
    return f"{k.process} {k.temp:g} °C {k.vdd:.2f} V"


def ftext(f) -> str:
    """A Figure as the tables show it, with the file that gave a steady figure (c / n); a lost state
    names its file in its own text."""
    return f.text() if f.lost else f"{f.text()} {f.models[0]}"


def held_text(corners=SLEEP_CORNERS) -> str:
    return " and ".join(f"{hold_label(max(L.CORNERS[c].holds))} at {L.CORNERS[c].label}" for c in corners)


def sleep_sentence(name: str, figs: dict) -> str:
    """One plain sentence for a cell from its figures, figs: corner -> [(state, Figure)] (every state):
    held and settled everywhere; or, per corner, the earliest loss of Q (state, hold, model file), or
    the largest figure that is not settled and which way it moves."""
    parts, good = [], []
    for c, sf in figs.items():
        lab, last = L.CORNERS[c].label, hold_label(max(L.CORNERS[c].holds))
        lost, uns = L.split_states(sf)
        if lost:
            s, f = lost[0]
            extra = []
            if len(lost) > 1:
                extra.append(f"{len(lost)} of {len(sf)} states lost by {last}")
            if uns:
                extra.append(f"{len(uns)} more not settled")
            before = [h for h in L.CORNERS[c].holds if h < f.lost[0]]
            extra.insert(0, f"still held at {hold_label(before[-1])}" if before else "already at the first hold")
            parts.append(f"loses Q in state {s} after {hold_label(f.lost[0])} at {lab} ({f.lost[1]}; "
                         + "; ".join(extra) + ")")
        elif uns:
            s, f = uns[0]
            m, x = max(((m, x) for m, x in f.moved.items() if abs(x) > SETTLE_TOL), key=lambda kv: abs(kv[1]))
            more = f"; {len(uns)} of {len(sf)} states not settled" if len(uns) > 1 else ""
            parts.append(f"draws {L.fmt(f.value)} after {last} in state {s} at {lab} and is still "
                         f"{'rising' if x > 0 else 'falling'} (not settled: {x * 100:+.0f} % over the last hold, "
                         f"{m}{more})")
        else:
            good.append(c)
    if not parts:
        return (f"**{name}** holds its data with the clock stopped (every state held and settled at every "
                f"hold up to {held_text(list(figs))}).")
    tail = f"; every state is held and settled up to {held_text(good)}" if good else ""
    return f"**{name}** " + "; ".join(parts) + tail + "."


def worst_per_hold(f_by_state: list) -> list:
    """[(hold, amps, state, model file, states lost by then)] per hold: the largest reading over the
    states and both files (a lost state's reading counts too: the supply still delivers it)."""
    out = []
    files = list(f_by_state[0][1].per)
    for k, (h, _, _) in enumerate(f_by_state[0][1].per[files[0]]):
        best = max(((f.per[m][k][1], s, m) for s, f in f_by_state for m in files), key=lambda x: x[0])
        nlost = sum(1 for _, f in f_by_state if f.lost and f.lost[0] <= h)
        out.append((h, best[0], best[1], best[2], nlost))
    return out


def _ticks(lo: float, hi: float) -> tuple[int, int]:
    a, b = math.floor(math.log10(lo)), math.ceil(math.log10(hi))
    return a, (b if b > a else a + 1)


def svg_plot(path: Path, title: str, series: dict, xlabel: str, ylabel: str, xfmt=None, yfmt=None,
             dashed=()) -> Path:
    """A log-log line plot as plain SVG: series = {name: [(x, y, marked)]}, one polyline per series
    (points with y <= 0 are left out), a cross on marked points, a circle on the others; decade
    ticks and grid, both axes labelled, a legend."""
    import html
    xfmt = xfmt or (lambda v: f"{v:g}")
    yfmt = yfmt or (lambda v: f"{v:g}")
    pts = [(x, y) for s in series.values() for x, y, _ in s if x > 0 and y > 0]
    if not pts:
        raise ValueError(f"{path}: nothing to plot")
    xa, xb = _ticks(min(p[0] for p in pts), max(p[0] for p in pts))
    ya, yb = _ticks(min(p[1] for p in pts), max(p[1] for p in pts))
    W, H, ml, mr, mt, mb = 900, 520, 80, 250, 40, 60
    pw, ph = W - ml - mr, H - mt - mb

    def X(x):
        return ml + (math.log10(x) - xa) / (xb - xa) * pw

    def Y(y):
        return mt + ph - (math.log10(y) - ya) / (yb - ya) * ph

    colors = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#e377c2", "#17becf", "#7f7f7f",
              "#bcbd22"]
    o = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" viewBox="0 0 {W} {H}" '
         'font-family="sans-serif" font-size="12">',
         f'<rect x="0" y="0" width="{W}" height="{H}" fill="white"/>',
         f'<text x="{ml + pw / 2:.1f}" y="22" text-anchor="middle" font-size="15">{html.escape(title)}</text>']
    for e in range(xa, xb + 1):
        x = X(10.0 ** e)
        o.append(f'<line x1="{x:.1f}" y1="{mt}" x2="{x:.1f}" y2="{mt + ph}" stroke="#ddd"/>')
        o.append(f'<text x="{x:.1f}" y="{mt + ph + 16}" text-anchor="middle">{html.escape(xfmt(10.0 ** e))}</text>')
    for e in range(ya, yb + 1):
        y = Y(10.0 ** e)
        o.append(f'<line x1="{ml}" y1="{y:.1f}" x2="{ml + pw}" y2="{y:.1f}" stroke="#ddd"/>')
        o.append(f'<text x="{ml - 6}" y="{y + 4:.1f}" text-anchor="end">{html.escape(yfmt(10.0 ** e))}</text>')
    o.append(f'<rect x="{ml}" y="{mt}" width="{pw}" height="{ph}" fill="none" stroke="black"/>')
    o.append(f'<text x="{ml + pw / 2:.1f}" y="{H - 15}" text-anchor="middle">{html.escape(xlabel)}</text>')
    o.append(f'<text x="18" y="{mt + ph / 2:.1f}" text-anchor="middle" '
             f'transform="rotate(-90 18 {mt + ph / 2:.1f})">{html.escape(ylabel)}</text>')
    for k, (name, s) in enumerate(series.items()):
        col = colors[k % len(colors)]
        dash = ' stroke-dasharray="6 4"' if name in dashed else ""
        good = [(X(x), Y(y), m) for x, y, m in s if x > 0 and y > 0]
        o.append(f'<polyline fill="none" stroke="{col}" stroke-width="2"{dash} points="'
                 + " ".join(f"{x:.1f},{y:.1f}" for x, y, _ in good) + f'"><title>{html.escape(name)}</title>'
                 "</polyline>")
        for x, y, m in good:
            if m:
                o.append(f'<path d="M{x - 5:.1f},{y - 5:.1f} L{x + 5:.1f},{y + 5:.1f} M{x - 5:.1f},{y + 5:.1f} '
                         f'L{x + 5:.1f},{y - 5:.1f}" stroke="{col}" stroke-width="2"/>')
            else:
                o.append(f'<circle cx="{x:.1f}" cy="{y:.1f}" r="3" fill="{col}"/>')
        ly = mt + 10 + 20 * k
        lx = ml + pw + 20
        o.append(f'<line x1="{lx}" y1="{ly}" x2="{lx + 30}" y2="{ly}" stroke="{col}" stroke-width="2"{dash}/>')
        o.append(f'<text x="{lx + 36}" y="{ly + 4}">{html.escape(name)}</text>')
    ly = mt + 10 + 20 * len(series) + 10
    o.append(f'<path d="M{ml + pw + 30},{ly - 5} L{ml + pw + 40},{ly + 5} M{ml + pw + 30},{ly + 5} '
             f'L{ml + pw + 40},{ly - 5}" stroke="black" stroke-width="2"/>')
    o.append(f'<text x="{ml + pw + 56}" y="{ly + 4}">Q lost in a state by then</text>')
    o.append("</svg>")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(o) + "\n")
    return path


def sleep_cells(r) -> list:
    """(label, base, variant) of the cells of the hold tables, plots and sentences: our flops and
    dlxtp_1, then the kit's dfxtp_1, dfxtp_2, dlxtp_1 (kit layouts)."""
    out = [(b, full(b), "hvt") for b in SLEEP_OURS if full(b) in r.states]
    for b in SLEEP_KIT_OF:
        kc = r.kit_cell(full(b))
        if kc:
            out.append((f"{short(kc)} (kit layout)", full(b), L.KIT))
    return out


def draw_sleep(r) -> list:
    """build/datasheet/sleep_{corner}.svg: hold time against the worst state's current, one line per cell."""
    out = []
    for c in r.corners:
        series = {}
        for lab, b, v in sleep_cells(r):
            w = worst_per_hold([(s, r.figure(b, s, v, c)) for s in r.states[b]])
            series[lab] = [(h, x, n > 0) for h, x, _, _, n in w]
        out.append(svg_plot(SVG[c], f"Supply leakage with the clock stopped, worst state, {corner_text(c)}",
                            series, "hold: time since the last input change", "I(VPWR + VPB), larger of the two "
                            "model files", xfmt=hold_label, yfmt=L.fmt,
                            dashed={lab for lab, _, v in sleep_cells(r) if v == L.KIT}))
    return out


def sleep_section(res: dict, r, err: str) -> list[str]:
    """## Sleep: leakage with the clock stopped (the sleep bench, itemweave/verify/leakage.py)."""
    L_ = ["## Sleep: leakage with the clock stopped", ""]
    if r is None:
        return L_ + [f"**ERROR:** {err}", ""]
    meta = res["sleep"]
    nm = {c: corner_text(c) for c in r.corners}
    L_ += [f"A sensor hub stops its clock for milliseconds to seconds. The sleep bench "
           f"(`itemweave/verify/leakage.py`, the same as `make leakage`) writes every stored state of each cell "
           f"(CLK, D, Q: D = Q, the capturing clock edge at {L.T_EDGE_NS:g} ns, D to its final value at "
           f"{L.T_D_NS:g} ns; the latch: its closing enable) and then holds every input static. It reads the total "
           f"supply current I(VPWR) + I(VPB) and the output after each hold (time since the last input change) "
           f"in one transient: " + "; ".join(f"{nm[c]}: " + ", ".join(hold_label(h) for h in L.CORNERS[c].holds)
                                            for c in r.corners) + ". "
           f"Each run is made with both of the kit's model files (`libs.tech/combined` and `libs.tech/ngspice`, "
           f"which differ by far more than 2x for some devices). The cells are the library's layouts "
           f"(built, LVS-matched) and the kit's cells of the same function (its GDS), extracted with parasitic "
           f"C by Magic; gmin {L.GMIN:g} S, abstol {L.ABSTOL:g} A.",
           f"- **Steady figure** of a state: the total at the last hold, the larger of the two files. **Lost**: "
           f"an output is more than {L.LEVEL_TOL * 100:g} % of VDD off its level at a hold, in either file (the "
           f"earliest hold and the file are named). **Not settled**: the total still moves by more than "
           f"{SETTLE_TOL * 100:g} % between the last two holds.",
           f"- The kit's dfxtp_1 stands beside detsff_1 and tdetff_1 (dfxtp_2 beside the drive-2 flops); the kit "
           f"is simulated from its layout only (no kit-netlist figure in this section or in the leakage target).",
           f"- Bench time: {meta['seconds']:.0f} s ({meta['layouts']} layouts built / extracted in "
           f"{meta['prepare']:.0f} s; {meta['n_instances']} instances (cell x state) per corner and model file in "
           f"{len(meta['sim_seconds'])} ngspice runs, {meta['sim']:.0f} s on {meta['jobs']} workers, the longest run "
           + "{1} ({0:.0f} s)".format(*max((s, t) for t, s in meta["sim_seconds"].items()))
           + "). Decks and results: `build/datasheet/sleep/`.", ""]
    cells = sleep_cells(r)
    # -- sentences
    L_ += ["### Does it keep its data?", ""]
    for lab, b, v in cells:
        L_.append("- " + sleep_sentence(lab, {c: [(s, r.figure(b, s, v, c)) for s in r.states[b]]
                                              for c in r.corners}))
    L_ += ["", "The plots `build/datasheet/sleep_tt.svg` and `build/datasheet/sleep_ff.svg` (log-log: hold time "
           "against the worst state's current, one line per cell, the kit's cells dashed, a cross where a state "
           "has lost Q) are drawn by `make datasheet` and again by `make datasheet-report` from the saved results; "
           "they are not committed.", ""]
    # -- worst state per hold
    for c in r.corners:
        hs = L.CORNERS[c].holds
        L_ += [f"### {nm[c]}", "",
               "Worst state per cell at each hold: the largest reading over the states and the two files (the "
               "state and the file, c = combined, n = ngspice); *(k lost)*: k states have lost Q by that hold. "
               "Last column: the steady figure of the worst state (as in the summary and the targets).", "",
               "| cell | " + " | ".join(hold_label(h) for h in hs) + " | steady, worst state |",
               "|---|" + "---|" * (len(hs) + 1)]
        for lab, b, v in cells:
            sf = [(s, r.figure(b, s, v, c)) for s in r.states[b]]
            row = [f"{L.fmt(x)} {m[0]} [{s}]" + (f" *({n} lost)*" if n else "") for _, x, s, m, n in worst_per_hold(sf)]
            ws, wf = r.worst(b, v, c)
            L_.append(f"| {lab} | " + " | ".join(row) + f" | {wf.text()} [{ws}] |")
        L_ += ["", f"Every state, combined / ngspice (A), **!** where Q is lost at that hold:", "",
               "| cell | state | " + " | ".join(hold_label(h) for h in hs) + " | status |",
               "|---|---|" + "---|" * (len(hs) + 1)]
        for lab, b, v in cells:
            for s in r.states[b]:
                f = r.figure(b, s, v, c)
                dyn = r.dynamic.get(b, {}).get(s) if v == "hvt" else None
                row = [" / ".join(L.fmt(f.per[m][k][1]) + ("" if f.per[m][k][2] else " **!**") for m in r.models)
                       for k in range(len(hs))]
                L_.append(f"| {lab} | {s}{f' (dyn {chr(44).join(dyn)})' if dyn else ''} | " + " | ".join(row)
                          + f" | {f.status or 'settled'} |")
        L_.append("")
    L_ += ["*(dyn N)*: a state of ours that leaves net N held by charge alone (switch-level analysis of the "
           "schematic).", ""]
    # -- the rest of the library
    L_ += ["### The other cells of the library beside the kit's", "",
           "Worst state of each cell at its steady state beside the worst state of the kit's cell of the same "
           "function and drive (same bench, same extraction, larger of the two files; c / n: the file).", "",
           "| cell | kit cell | corner | worst state | ours | kit's worst state | kit | ours / kit |",
           "|---|---|---|---|---|---|---|---|"]
    for b in r.states:
        if short(b) in CELLS:
            continue
        for c in r.corners:
            x = L.beside_kit(r, b, c)
            kc, kf = x["kit"], x["kit_fig"]
            ratio = f"{x['ratio']:.2f}" if x["ratio"] is not None else "–"
            L_.append(f"| {short(b)} | {short(kc) if kc else '–'} | {nm[c]} | {x['state']} | {ftext(x['fig'])} | "
                      f"{x['kit_state'] or '–'} | {ftext(kf) if kf else '–'} | {ratio} |")
    L_.append("")
    return L_


def main_sleep(jobs: int) -> dict:
    """--only sleep: run the sleep bench again and merge it into build/datasheet/results.json."""
    f = OUT / "results.json"
    if not f.exists():
        raise SystemExit(f"{f} missing: run the whole datasheet first")
    res = json.loads(f.read_text())
    t0 = time.monotonic()
    res["sleep"] = sleep_run(jobs)
    old = res["times"].get("sleep", 0.0)
    res["times"]["sleep"] = time.monotonic() - t0
    res["times"]["total"] += res["times"]["sleep"] - old
    f.write_text(json.dumps(res, indent=1))
    return res


# ---------------------------------------------------------------- report

# The papers' published figures: (paper, a phrase that finds the line, conditions[, our words instead of
# the line where it names the paper's own process or simulator: the project names no process or tool that
# is not on this machine]). Each is cited by the paper's title and the section or table the line lies in.
QUOTES = [
    ("detsff", "designed DETFF is verified at", "DETSFF paper: process", "the paper's 180 nm process, 1.8 V"),
    ("detsff", "Clock Frequency", "DETSFF: clock (DET), i.e. 1.6 Gb/s"),
    ("detsff", "Nominal Conditions", "DETSFF"),
    ("detsff", "1 00001011", "DETSFF power, set 1"),
    ("detsff", "2 00011010", "set 2"),
    ("detsff", "3 01010011", "set 3"),
    ("detsff", "4 01010110", "set 4"),
    ("detsff", "5 01010101", "set 5"),
    ("detsff", "15 79 26.02", "DETSFF: transistors, delay (ps), power, PDP (fJ)"),
    ("detsff", "equal to 25 ps and 7 ps", "DETSFF setup / hold"),
    ("detsff", "The area of the designed layout", "DETSFF layout area (µm²)"),
    ("tdetff", "The simulation are carried at", "T-DETFF: process", "the paper's 130 nm simulation"),
    ("tdetff", "1.2 V supply voltage", "T-DETFF: supply",
     "the paper's simulation at 1.2 V supply and room temperature"),
    ("tdetff", "100fF is used as load", "T-DETFF: load"),
    ("tdetff", "Clock frequency used in the proposed", "T-DETFF: clock 100 MHz"),
    ("tdetff", "Number Of Transistors 22 38 18", "CDE-FF / ASRD-FF / **T-DETFF**"),
    ("tdetff", "D TO Q delay (ps)", "CDE-FF / ASRD-FF / **T-DETFF**"),
    ("tdetff", "Power Consumption(µw) 38.13", "α = 100 % (10101010)"),
    ("tdetff", "22.40 12.291 9.69", "α = 50 % (11110000)"),
    ("tdetff", "24.33 12.286 9.723", "α = 25 % (11000000)"),
    ("tdetff", "20.03 10.57 6.30", "α = 0 %, all 0s"),
    ("tdetff", "20.036 9.52 6.01", "α = 0 %, all 1s"),
    ("tdetff", ") 6.875 13.987 6.80", "area (µm²): CDE-FF / ASRD-FF / **T-DETFF**")]


def quote(key: str, needle: str, folder: Path = references.REFS) -> tuple[str, str]:
    """(citation, line) of the first line of paper `key` holding `needle`: the citation names the paper
    and the section or table of the line ("the DETSFF paper, Table 2"); the paper's file is found
    through docs/references/INDEX.md. A phrase or a paper not found stops the run with one line."""
    try:
        cite, text, _ = references.quote(PAPER[key], needle, folder)
    except references.ReferenceError as exc:
        raise SystemExit(str(exc)) from None
    return cite, text


def ps(x):
    return "–" if x is None else f"{x * 1e12:.0f}"


# the targets of Specification S3.8 against dfxtp_1 (ratio = ours / dfxtp_1 must be at most the limit): their limits
# live in targets.toml; the figures measured here go to reports/figures/datasheet_detff.json
TARGET_IDS = {"area": "detff-area", "leakage": "detff-leakage", "energy": "detff-energy", "clkq": "detff-clkq",
              "energy_static": "static-detff-energy"}


def devices(netlist: Path, cell: str) -> dict:
    """Instance name -> (nets, {parameter: value}) of the transistors in a subckt."""
    text = Path(netlist).read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", text, re.M | re.S | re.I)
    out = {}
    for ln in m.group(0).splitlines():
        t = ln.split()
        if t and t[0][:1].upper() == "X" and "sky130_fd_pr__" in ln:
            k = next(i for i, x in enumerate(t) if x.startswith("sky130_fd_pr__"))
            par = dict(x.lower().split("=", 1) for x in t[k + 1:] if "=" in x)
            par.setdefault("nf", "1")
            out[t[0]] = (t[1:k], par)
    return out


def drive_diff(family: str) -> tuple[list[str], bool]:
    """What drive 2 changes against drive 1, read from cells/*.sp: (phrases, only the output inverter)."""
    a = devices(ROOT / "cells" / f"{PREFIX}{family}_1.sp", f"{PREFIX}{family}_1")
    b = devices(ROOT / "cells" / f"{PREFIX}{family}_2.sp", f"{PREFIX}{family}_2")
    groups: dict = {}
    only_out = set(a) == set(b)
    for name in a:
        if name in b and a[name] != b[name]:
            pa, pb = a[name][1], b[name][1]
            ch = ", ".join(f"{k} {pa.get(k, '–')} → {pb.get(k, '–')}" for k in sorted(set(pa) | set(pb))
                           if pa.get(k) != pb.get(k))
            if a[name][0] != b[name][0]:
                ch += (", " if ch else "") + "connections"
            groups.setdefault(ch, []).append(name)
            only_out &= a[name][0][0] == "Q" and b[name][0][0] == "Q"     # drain on Q: the output inverter
    phrases = [f"{', '.join(names)} ({ch})" for ch, names in groups.items()]
    extra = sorted(set(a) ^ set(b))
    if extra:
        phrases.append("only in one drive: " + ", ".join(extra))
    return phrases, only_out


def sleep_labels() -> list[str]:
    return [L.CORNERS[c].label for c in SLEEP_CORNERS]


def sleep_summary(r, lab: str, c: str) -> str:
    """The summary table's sleep-leakage entry of a datasheet label at sleep corner c."""
    if r is None:
        return "ERROR"
    if lab == KIT_NET:
        return "– (layout only)"
    b, v = (full("detsff_1"), L.KIT) if lab == KIT_LAY else (full(lab), "hvt")
    s, f = r.worst(b, v, c)
    return f"{f.text()} [{s}]"


def report(res: dict, sleep: tuple | None = None) -> str:
    """The datasheet from results.json; `sleep`: the (Run, error) of load_sleep, read here if not given."""
    J = res["jobs"]
    labels = CELLS + [KIT_NET, KIT_LAY]

    def get(kind, dut, corner, extra=None):
        for j in J:
            if j["kind"] == kind and j["dut"] == dut and j["corner"] == corner and \
                    (extra is None or j.get("extra") == extra):
                return j
        return None

    run, sleep_err = sleep or load_sleep(res)
    L = ["# Datasheet: dual-edge flip-flops DETSFF and T-DETFF (Specification S3)", "",
         "Generated by `make datasheet` (`scripts/datasheet.py`; benches in `itemweave/verify/detff.py`, shared "
         "with `bench/detff/run.py`). Do not edit by hand.", "",
         f"- **Netlists:** the four cells are built by `itemweave.build`, pass LVS against `cells/*.sp`, and are "
         f"simulated as the **Magic-extracted layout with parasitic R and C** (`extract_pex(rc=True)`). "
         f"`{KIT_NET}` is the kit spice, read at run time from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/"
         f"sky130_fd_sc_hd.spice`. It has no parasitics. `{KIT_LAY}` is the kit GDS cell, extracted the same way as "
         f"our cells, which is the fair comparison.",
         "- **Simulator:** ngspice-45 with the kit's combined models (`libs.tech/combined/sky130.lib.spice`) and "
         "`method=gear`. Corners: tt 25 °C 1.8 V, ss 100 °C 1.6 V, ff −40 °C 1.95 V, and ff 125 °C 1.95 V for "
         "retention. The load on Q is 5 fF. **Leakage** comes from the sleep bench alone (section Sleep): "
         "steady state with the clock stopped, both of the kit's model files (combined and ngspice, the larger "
         "taken), at " + " and ".join(corner_text(c) for c in SLEEP_CORNERS) + ", kit cells from their layout.",
         "- **Same data rate, 800 Mb/s:** the dual-edge cells run on a 400 MHz clock and capture on both edges. "
         "dfxtp_1 runs on an 800 MHz clock and captures on rising edges only. Clock and data edges are linear "
         "ramps of 25 ps from rail to rail (20 ps 10–90 %, 15 ps 20–80 %: the Liberty's slew of 0.015 ns), times "
         "given at 50 %.",
         f"- **Run:** {res['times']['total']:.0f} s in total (preparation {res['times']['prepare']:.0f} s, "
         f"benches {res['times']['benches']:.0f} s, sleep bench {res['times'].get('sleep', 0):.0f} s, "
         f"{res['jobs_n']} parallel workers). Waveforms and decks are in `build/datasheet/`.", ""]

    # -- headline
    L += ["## Summary at tt (25 °C, 1.8 V, 800 Mb/s, 5 fF)", "",
          "| cell | area µm² | T | CLK-Q worst ps | setup / hold worst ps | P µW (01010101, cell+pins) | "
          "fJ/bit | sleep leakage, worst state, steady: " + " / ".join(sleep_labels()) + " | retention ff125 / tt |", "|---|---|---|---|---|---|---|---|---|"]
    for lab in labels:
        base = "dfxtp_1" if lab.startswith("dfxtp_1") else lab
        p = res["prep"][base]
        cap = get("capture", lab, "tt")
        cq = pw = eb = "–"
        if cap and "error" not in cap:
            d = [x for r in cap["result"] for _, _, x in r["delays"]]
            cq = ps(max(d)) if d else "–"
            pw = f"{cap['result'][-1]['p_total'] * 1e6:.1f}"
            e = [r["e_bit"] * 1e15 for r in cap["result"]]
            eb = f"{min(e):.0f}–{max(e):.0f}"
        su = [j["result"]["value"] for j in J if j["kind"] == "setup_hold" and j["dut"] == lab and j["corner"] == "tt"
              and "error" not in j and j["result"]["kind"] == "setup"]
        ho = [j["result"]["value"] for j in J if j["kind"] == "setup_hold" and j["dut"] == lab and j["corner"] == "tt"
              and "error" not in j and j["result"]["kind"] == "hold"]
        lk = [sleep_summary(run, lab, c) for c in SLEEP_CORNERS]
        rt = []
        for c in RET_CORNERS:
            j = get("retention", lab, c)
            if j is None or "error" in j:
                rt.append("static" if lab.startswith("dfxtp") or lab in STATIC_CELLS else
                          f"as {lab[:-2]}_1" if lab[:-2] + "_1" in RET_CELLS else "–")
            else:
                r = j["result"]
                rt.append(f"> {fmt_t(r['H'])}" if r.get("above") else fmt_t(r["H"]) if r.get("H") else "fails")
        L.append(f"| {lab} | {p['width'] * p['height']:.2f} | {p['transistors']} | {cq} | "
                 f"{ps(max(su)) if su else '–'} / {ps(max(ho)) if ho else '–'} | {pw} | {eb} | "
                 f"{lk[0]} / {lk[1]} | {rt[0]} / {rt[1]} |")
    L += ["", "The details and criteria are in the sections below. The kit's spice netlist of dfxtp_1 carries no "
          "ad/as/pd/ps, so it has no junction capacitance, and no wiring either. Only the **kit layout** row "
          "compares like with like against our extracted cells. **Sleep leakage** is the steady figure of the "
          "cell's worst state with the clock stopped (the total at the last hold, " + held_text() + ", the larger "
          "of the kit's two model files), or the hold at which a state loses Q (section Sleep); the sleep bench "
          "simulates the kit's dfxtp_1 from its layout only, so the kit-netlist row has no leakage figure.", ""]

    # -- targets
    L += targets(res, get, run, sleep_err)

    # -- cells
    L += ["## Cells", "", "| cell | transistors | width × height (µm) | area (µm²) | LVS |", "|---|---|---|---|---|"]
    for c in CELLS + ["dfxtp_1"]:
        p = res["prep"][c]
        L.append(f"| {c} | {p['transistors']} | {p['width']:.2f} × {p['height']:.2f} | "
                 f"{p['width'] * p['height']:.2f} | {p['lvs']} |")
    L += ["", "Areas come from the build (cell width × height). dfxtp_1 uses its areaid.standardc box in the kit GDS.", ""]

    # -- acceptance
    L += ["## Acceptance", "",
          "Each data set is applied twice in a row (16 bits), one bit per capture edge (every edge of the 400 MHz "
          "clock, or every rising edge at 800 MHz for dfxtp_1). Bit k is on D from edge k − 625 ps to "
          "edge k + 625 ps. Q is read after **every** capture edge (rising and falling) twice: at edge + 0.45 bit "
          "(captured) and at edge + 0.97 bit (held). A '1' is above 0.8 VDD and a '0' below 0.2 VDD. A set "
          "passes when all 32 reads are right. Any failed read is marked **FAIL**, with the reads shown as "
          "[captured/held] where they differ. **FAIL late** means every held read was right, so Q arrived after "
          "the 0.45-bit read but before the next edge.", "",
          "| cell | corner | " + " | ".join(B.SETS) + " |", "|---|---|" + "---|" * len(B.SETS)]
    for lab in labels:
        for c in TIMING_CORNERS:
            j = get("capture", lab, c)
            if j is None or "error" in j:
                L.append(f"| {lab} | {c} | " + " | ".join(["ERROR"] * len(B.SETS)) + " |")
                continue
            cells = ["PASS" if not r["fails"] else
                     f"**FAIL{' late' if not r.get('wrong') else ''}** ({r['got']})" for r in j["result"]]
            L.append(f"| {lab} | {c} | " + " | ".join(cells) + " |")
    L.append("")

    # -- operating range
    L += operating_range(res, get)

    # -- clk to q
    L += ["## CLK-to-Q (ps)", "",
          "The delay runs from the CLK 50 % point to the Q 50 % point, on every capture edge where Q toggles "
          "(late captures included, up to edge + 0.97 bit). The table "
          "gives the worst case over the 5 sets × 2 repetitions, with data set up 625 ps before the edge and 5 fF on Q.",
          "", "| cell | corner | ↑CLK Q↑ | ↑CLK Q↓ | ↓CLK Q↑ | ↓CLK Q↓ |", "|---|---|---|---|---|---|"]
    for lab in labels:
        for c in TIMING_CORNERS:
            j = get("capture", lab, c)
            if j is None or "error" in j:
                continue
            m = {}
            for r in j["result"]:
                for qd, ed, x in r["delays"]:
                    m[(ed, qd)] = max(m.get((ed, qd), 0.0), x)
            L.append(f"| {lab} | {c} | " + " | ".join(ps(m.get(k)) for k in
                                                    [("rise", "r"), ("rise", "f"), ("fall", "r"), ("fall", "f")]) + " |")
    L.append("")

    # -- setup / hold
    j0 = next((j for j in J if j["kind"] == "setup_hold" and "error" not in j), None)
    resol = j0["result"]["resolution"] if j0 else 0
    L += ["## Setup and hold (ps)", "",
          f"Setup: D changes from !v to v at edge − t_su. Hold: D goes to v 0.8 ns before the edge and back to !v at "
          f"edge + t_h. **Criterion:** a point passes when Q holds v 1 ns after the edge and its last 50 % "
          f"crossing comes at most {B.PUSHOUT:.2f} × the CLK-to-Q with a 0.8 ns setup/hold (push-out ≤ 10 %; a "
          f"wrong capture fails too). The search subdivides [−0.4, +0.8] ns: 10 points per round over 3 rounds, "
          f"each round inside the last-fail/first-pass bracket of the round before. The resolution is "
          f"{resol * 1e12:.1f} ps. The reported value is the smallest passing point above the last failure. "
          f"Each entry is the worst of D↑ and D↓, and a negative value means D may change after the edge.", "",
          "| cell | corner | setup ↑CLK | setup ↓CLK | hold ↑CLK | hold ↓CLK |", "|---|---|---|---|---|---|"]
    for lab in labels:
        for c in TIMING_CORNERS:
            vals = {}
            err = False
            for j in J:
                if j["kind"] == "setup_hold" and j["dut"] == lab and j["corner"] == c:
                    if "error" in j:
                        err = True
                        continue
                    r = j["result"]
                    k = (r["kind"], r["edge"])
                    v = r["value"]
                    vals[k] = v if k not in vals else max(vals[k], v)
            if not vals and not err:
                continue
            row = []
            for k in [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]:
                row.append("ERROR" if err and k not in vals else ps(vals.get(k)) if k in vals else "–")
            L.append(f"| {lab} | {c} | " + " | ".join(row) + " |")
    L.append("")

    # -- power
    L += ["## Power and energy at tt (800 Mb/s)", "",
          "Power is averaged over the second repetition of each set, which is 8 bit times, a whole number of "
          "clock periods, and the periodic steady state. **cell** is the energy from VPWR + VPB, which includes "
          "the 5 fF load. **pins** adds what the CLK and D drivers deliver into the cell's inputs: VDD × the "
          "charge that leaves each source (a CMOS driver draws that from its supply). **Energy per captured bit** "
          "is (cell + pins) × 1.25 ns.", "",
          "| cell | " + " | ".join(f"{s} µW cell / +pins" for s in B.SETS) + " | fJ/bit (range) |",
          "|---|" + "---|" * (len(B.SETS) + 1)]
    for lab in labels:
        j = get("capture", lab, "tt")
        if j is None or "error" in j:
            continue
        rs = j["result"]
        cells = [f"{r['p_cell'] * 1e6:.1f} / {r['p_total'] * 1e6:.1f}" for r in rs]
        eb = [r["e_bit"] * 1e15 for r in rs]
        L.append(f"| {lab} | " + " | ".join(cells) + f" | {min(eb):.1f}–{max(eb):.1f} |")
    L += ["", "Clock-pin power alone (µW, mean over the sets): " + ", ".join(
        f"{lab} {sum(r['p_clk'] for r in get('capture', lab, 'tt')['result']) / len(B.SETS) * 1e6:.1f}"
        for lab in labels if get("capture", lab, "tt") and "error" not in get("capture", lab, "tt")) + ".", ""]

    # -- sleep (Specification S11.2): every leakage figure of the datasheet comes from here
    L += sleep_section(res, run, sleep_err)

    # -- retention
    L += ["## Retention of the dynamic nodes", "",
          "The DETSFF holds the captured value on X1 (after a rising edge) or X2 (after a falling edge) as charge "
          "alone. The T-DETFF holds a low that way too, since its keeper only holds a high. The bench applies "
          "01010101 on a dual-edge clock with half period H. Then **D switches to the opposite value 0.3 ns "
          "after each edge**, so the held node leaks towards the wrong value. **Criterion:** Q must still read "
          "the captured bit (above 0.8 VDD or below 0.2 VDD) at edge + H − 20 ps, after each of the 8 edges. "
          f"H is searched on a log scale in [{fmt_t(B.RET_HMIN)}, {fmt_t(B.RET_HMAX)}]: 8 points, then "
          f"8 points inside the bracket, for 3 rounds. gmin is {B.GMIN_LEAK:g}. The last round is repeated at "
          f"{B.GMIN_CHECK:g}.", "",
          "| cell | corner | longest H that passes | first H that fails | same at gmin ÷10 |", "|---|---|---|---|---|"]
    for lab in RET_CELLS:
        for c in RET_CORNERS:
            j = get("retention", lab, c)
            if j is None or "error" in j:
                L.append(f"| {lab} | {c} | ERROR {j and j.get('error', '')} | | |")
                continue
            r = j["result"]
            if r.get("above"):
                L.append(f"| {lab} | {c} | > {fmt_t(r['H'])} (every H tried passes) | – | – |")
            elif r.get("H") is None:
                L.append(f"| {lab} | {c} | {r.get('note')} | | |")
            else:
                L.append(f"| {lab} | {c} | {fmt_t(r['H'])} | {fmt_t(r['H_fail'])} | "
                         f"{'yes' if r.get('gmin_same') else 'NO'} |")
    L += ["", "dfxtp_1 is fully static, so it has no retention limit. This is a limit on the **clock rate** while "
          "the cell runs, with D switched against the held value 0.3 ns after every edge: with a half period "
          "longer than the time above the dual-edge cells lose data. It is not a sleep figure. With the clock "
          "stopped and D static, each stored state leaves its held node facing other voltages for as long as "
          "the clock stays stopped; how long each state keeps Q then, and what the cell draws meanwhile, is in "
          "the Sleep section above (ff 125 °C at 1.8 V there, 1.95 V here).", ""]

    # -- planted fault
    fl = res.get("fault")
    if fl:
        nf = sum(1 for r in fl["capture"] if r["fails"])
        L += ["## Planted fault", "",
              f"A copy of the detsff_1 layout under `build/datasheet/fault/` has its X1 node cut ({fl['damage']}). "
              f"X1 is found in the layout as the net of the CLKB-gated pass diffusion that drives the inverter gate. "
              f"LVS: **{'match (the fault was NOT caught)' if fl['lvs_ok'] else fl['lvs']}**. The capture bench at "
              f"tt (RC extraction of the copy) fails **{nf}/5** sets: " + ", ".join(
                  f"{r['bits']} → {r['got']}" for r in fl["capture"]) +
              ". The same checks run in `tests/test_datasheet.py`.", ""]

    # -- schematic vs layout, observations
    L += ["## Layout parasitics at tt (same bench, schematic netlist `cells/*.sp` vs extracted RC)", "",
          "| cell | CLK-Q worst ps: schematic → layout | P 01010101 µW cell+pins: schematic → layout |",
          "|---|---|---|"]
    for c in CELLS:
        a, b = get("capture", f"{c} (schematic)", "tt"), get("capture", c, "tt")
        if not a or not b or "error" in a or "error" in b:
            continue
        da = max(x for r in a["result"] for _, _, x in r["delays"])
        db = max(x for r in b["result"] for _, _, x in r["delays"])
        L.append(f"| {c} | {ps(da)} → {ps(db)} (+{(db / da - 1) * 100:.0f} %) | "
                 f"{a['result'][-1]['p_total'] * 1e6:.1f} → {b['result'][-1]['p_total'] * 1e6:.1f} |")
    L += ["", "The schematic netlists carry no ad/as/pd/ps and no wiring, so they are optimistic in the same way "
          "the kit's spice netlist is.", ""]
    obs = []
    for lab in labels:
        for c in TIMING_CORNERS:
            j = get("capture", lab, c)
            if j and "error" not in j:
                bad = [r for r in j["result"] if r["fails"]]
                if bad:
                    kind = "late (Q right before the next edge)" if not any(r["wrong"] for r in bad) else \
                        "wrong value held"
                    obs.append(f"**{lab} fails acceptance at {c}** in {len(bad)}/5 sets: {kind}. At the "
                               f"0.45-bit read (edge + {B.READ_CAP * TB * 1e12:.0f} ps), Q has not yet reached a "
                               f"valid level (0.2 / 0.8 VDD). Compare the 50 % CLK-to-Q in the table above.")
    pr = res["prep"]
    if pr["tdetff_1"]["width"] > pr["tdetff_2"]["width"]:
        differs = "only the output inverter differs" if drive_diff("tdetff")[1] else "drive 2 is the larger cell"
        obs.append(f"tdetff_1 ({pr['tdetff_1']['width']:.2f} µm) is wider than tdetff_2 "
                   f"({pr['tdetff_2']['width']:.2f} µm), although {differs}. The generator's "
                   f"placement/routing of drive 1 is worse. Its setup time is longer too, which is likely the longer wiring.")
    clk = {lab: sum(r["p_clk"] for r in get("capture", lab, "tt")["result"]) / 5
           for lab in labels if get("capture", lab, "tt") and "error" not in get("capture", lab, "tt")}
    pin_d = {lab: sum(r["p_d"] for r in get("capture", lab, "tt")["result"]) / 5
             for lab in labels if get("capture", lab, "tt") and "error" not in get("capture", lab, "tt")}
    if "detsff_1" in clk and KIT_LAY in clk:
        obs.append(f"The clock pin runs at half the frequency but costs more: detsff_1 takes {clk['detsff_1'] * 1e6:.1f} µW "
                   f"at 400 MHz, against {clk[KIT_LAY] * 1e6:.1f} µW for dfxtp_1 (kit layout) at 800 MHz. The clock "
                   f"drives four pass/transmission-gate gates plus the clock inverter. D drives transmission-gate "
                   f"diffusions and the dynamic nodes behind them, not a gate: the D pin takes "
                   f"{pin_d['detsff_1'] * 1e6:.1f} µW against {pin_d[KIT_LAY] * 1e6:.1f} µW for dfxtp_1, so it "
                   f"needs a real driver.")
    if obs:
        L += ["## Observations", ""] + [f"- {o}" for o in obs] + [""]

    # -- paper
    L += ["## Published figures (for comparison only)", "",
          "These are the papers' own numbers, in other processes and under other conditions, quoted from the papers' "
          "text (`docs/references/`) and cited by title and the section or table they stand in. They were "
          "**not measured here**.", "",
          "| source (document, section / table) | quoted text | conditions |", "|---|---|---|"]
    for key, needle, cond, *ours in QUOTES:
        cite, text = quote(key, needle)
        shown = f"(in our words) {ours[0]}" if ours else text.replace('|', '/')
        L.append(f"| {cite} | {shown} | {cond} |")
    L += ["", "The DETSFF paper measures at an 800 MHz clock and 1.6 Gb/s, twice our data rate, in the paper's 180 nm process. "
          "The T-DETFF paper uses 100 MHz, 1.2 V and a 100 fF load. Neither paper says how power was "
          "integrated or what drives the inputs.", ""]

    # -- changes
    L += ["## Where the cells differ from the papers", "",
          "- **DETSFF** (`cells/sky130_iw_sc_hd__detsff_*.sp`, CHANGES C1–C3): the NMOS passes N1, N2 (master) "
          "and N5, N6 (slave) became **transmission gates** (+4 PMOS: XT1P, XT2P, XT5P, XT6P), and the slave "
          "feedback NMOS **N7 was removed**. The slave keeper is the weak PMOS restorer P3 (0.42 × L 1.0) alone. "
          "That gives **17 transistors** including the clock inverter, against the paper's 15 and our "
          "as-published reconstruction of 14. Figure 4 is missing from the text, so the topology is "
          "reconstructed (assumptions A1–A3 in the netlist header). Why: with NMOS passes X1, X2 and S reach only "
          "VDD − Vtn, and the ratioed slave write fails at every corner (`reports/detff_schematic.md`).",
          "- **T-DETFF** (`cells/sky130_iw_sc_hd__tdetff_*.sp`): the topology is as published (18 T, the paper's "
          "count only adds up with the clock inverter). The keepers are 0.42 × L 0.5. Figure 2.3(a) is missing, "
          "so assumptions A1–A3 apply.",
          "- **Static DETSFF** (`cells/sky130_iw_sc_hd__sdetsff_*.sp`, CHANGES S1–S2; Specification S3.3): "
          "detsff with a **clocked feedback inverter** on each master (XF1P/XF1PC/XF1NC/XF1N from Y1 back to X1, "
          "on while CLK = 1; XF2* for X2, on while CLK = 0): off whenever its master is written, so nothing "
          "fights a write, and both levels are driven while the master holds. The slave restorer P3 is gone (S "
          "is always driven from Y1 or Y2). 24 T, every device at L 0.18.",
          "- **Static T-DETFF** (`cells/sky130_iw_sc_hd__stdetff_*.sp`, CHANGE S1; Specification S3.3): tdetff "
          "with a **clocked pull-down keeper** on each storage node (XK1N gate X1B in series with XK1C gate CLK, "
          "XK2N / XK2C gate CLKB): on only while the path holds, so it never fights the path's write, and with "
          "the paper's PMOS keeper it holds both levels statically. 22 T, every pull-up at L 0.18 (keepers XK1, "
          "XK2 at L 0.5), the nfets at L 0.18 in stdetff_1 and L 0.15 in stdetff_2 (speed at ss). The static "
          "cells' retention is therefore static; the Sleep section holds every state to its last hold.",
          "- **Length:** tdetff_1 draws every device the papers' sizing leaves at minimum length at **L 0.18** "
          "instead of SKY130's 0.15 (the `Length:` note in its netlist header): the off-state channel leakage of "
          "the hvt pfets, which dominates at ff 125 °C, falls several times, at the cost of CLK-to-Q "
          "(`reports/leakage_study_detff.md`, variant all_L0.18). On detsff_1, detsff_2 and tdetff_2 the same "
          "change made the ss acceptance fail late, so they stay at 0.15 (their netlist headers give the figures).",
          "- **Drive 2** against drive 1, read from `cells/*.sp` (w and l in µm, nf fingers): " + "; ".join(
              f"{fam}_2: " + ", ".join(ph) + (" (the output inverter only)" if only else "")
              for fam, (ph, only) in ((f, drive_diff(f)) for f in ("detsff", "tdetff", "sdetsff", "stdetff"))) +
          ". The detsff_2 changes beyond the output inverter are CHANGES C4 in its netlist.", ""]
    return "\n".join(L)


def operating_range(res: dict, get) -> list[str]:
    """## Operating range: the acceptance bench over RANGE_GRID (+ the three timing corners)."""
    meta = res.get("range")
    if not meta or not any(j["kind"] == "range" for j in res["jobs"]):
        return []
    order = {"ss": 0, "tt": 1, "ff": 2, "sf": 3, "fs": 4}
    pts = [(B.CORNERS[c], "capture", c, True) for c in TIMING_CORNERS]
    pts += [((s_, float(t), float(v)), "range", B.add_corner(s_, t, v), False) for s_, t, v in meta["grid"]]
    pts.sort(key=lambda p: (order.get(p[0][0], 9), p[0][2], p[0][1]))

    def pname(sec, t, v):
        return f"{sec} {t:.0f} °C {v:.2f} V".replace("-", "−")

    def verdict(j):
        """(text, status) with status 'pass' / 'late' / 'wrong' / 'error'."""
        if j is None or "error" in j:
            return "ERROR", "error"
        rs = j["result"]
        bad = [(i + 1, r) for i, r in enumerate(rs) if r["fails"]]
        d = [x for r in rs for _, _, x in r["delays"]]
        if not bad:
            return f"PASS ({ps(max(d)) if d else '–'})", "pass"
        late = [i for i, r in bad if not r["wrong"]]
        wrong = [i for i, r in bad if r["wrong"]]
        parts = []
        if wrong:
            parts.append(f"set{'s' if len(wrong) > 1 else ''} {', '.join(map(str, wrong))} wrong")
        if late:
            parts.append(f"set{'s' if len(late) > 1 else ''} {', '.join(map(str, late))} late")
        st = "wrong" if wrong else "late"
        return f"**FAIL{' late' if not wrong else ''}** ({'; '.join(parts)})", st

    hdr = "" if meta.get("wall") is None else \
        f", {meta['wall']:.0f} s wall time when run alone (`--only range`) on {meta['workers']} workers"
    L = ["## Operating range", "",
         f"The acceptance bench above (the same 5 data sets twice, 800 Mb/s, 5 fF, the same 32 reads per set and "
         f"the same criterion) on the RC-extracted layouts of our four cells and {KIT_LAY}, at "
         f"{len(meta['grid'])} extra points of process (model section of the combined library), temperature and "
         f"supply, beside the three timing corners of the sections above (marked *req.*). Stimulus levels follow "
         f"VDD. The supply is 1.80 V (1.95 V for ff, as at its timing corner) or the ss corner's low, 1.60 V. "
         f"Entries: **PASS** with the worst CLK-to-Q in ps (50 % to 50 %, as in the CLK-to-Q table), or **FAIL** "
         f"with the failing sets (numbered 1–5 in the order {', '.join(B.SETS)}): *late* means every held read "
         f"(edge + 0.97 bit) was right but a captured read (edge + 0.45 bit) was not, *wrong* means Q still held "
         f"a wrong value before the next edge. Bench time: {meta['jobs']} capture decks, "
         f"{meta['cpu']:.0f} s CPU in total{hdr}.", "",
         "| process T VDD | " + " | ".join(RANGE_LABELS) + " |", "|---|" + "---|" * len(RANGE_LABELS)]
    status = {lab: [] for lab in RANGE_LABELS}
    for (sec, t, v), kind, c, req in pts:
        row = []
        for lab in RANGE_LABELS:
            txt, st = verdict(get(kind, lab, c))
            status[lab].append(((sec, t, v), st))
            row.append(txt)
        L.append(f"| {pname(sec, t, v)}{' *req.*' if req else ''} | " + " | ".join(row) + " |")
    L += ["", "Where each cell stops working (from the table):", ""]
    for lab in RANGE_LABELS:
        sts = status[lab]
        fail = [(p, st) for p, st in sts if st != "pass"]
        if not fail:
            L.append(f"- **{lab}** passes at all {len(sts)} points: it does not stop working inside this grid "
                     f"(−40 to 125 °C, 1.60 V to the nominal supply, processes "
                     f"{', '.join(sorted({p[0] for p, _ in sts}, key=lambda x: order.get(x, 9)))}).")
            continue
        groups: dict = {}
        for (sec, t, v), st in fail:
            groups.setdefault((sec, v), []).append((t, st))
        parts = []
        for (sec, v), ts in sorted(groups.items(), key=lambda g: (order.get(g[0][0], 9), g[0][1])):
            tried = sorted(t for (s2, t, v2), _ in sts if s2 == sec and v2 == v)
            kinds = sorted({st for _, st in ts})
            parts.append(f"{sec} {v:.2f} V at {', '.join(f'{t:.0f}'.replace('-', '−') for t, _ in sorted(ts))} °C "
                         f"(of {', '.join(f'{t:.0f}'.replace('-', '−') for t in tried)} °C tried; "
                         f"{'/'.join(kinds)})")
        vmin_ok = [v for v in sorted({p[2] for p, _ in sts})
                   if all(st == "pass" for p, st in sts if p[2] >= v)]
        tail = f" It passes at every point tried with VDD ≥ {vmin_ok[0]:.2f} V." if vmin_ok else \
            " It fails at some point at every supply tried."
        L.append(f"- **{lab}** fails at {len(fail)} of {len(sts)} points: {'; '.join(parts)}.{tail}")
    L.append("")
    return L


def leak_target(r, cell: str, c: str, lim: float) -> tuple[dict, list]:
    """The detff-leakage figure of one flop at sleep corner c: its worst state's steady figure against the
    worst state of the kit's dfxtp_1 (kit layout), both from the sleep bench. A flop with a state lost or
    not settled at c gets a fault, so the row stays unmet whatever the ratio. (figure, report row)"""
    name = f"{cell} {c}"
    what = f"sleep leakage ≤ {lim:g} × (worst state, steady, Q kept)"
    if r is None:
        return ({"figure": "leakage", "item": name, "value": None,
                 "fault": "the sleep bench failed or was not run (see the report)"},
                [cell, what, c, "ERROR", "", "–", "–", False, "sleep bench missing"])
    b, ref = full(cell), full("detsff_1")
    kc = r.kit_cell(ref)
    if kc != "sky130_fd_sc_hd__dfxtp_1":
        raise SystemExit(f"the sleep bench's kit cell beside detsff_1 is {kc}, not dfxtp_1")
    x = L.beside_kit(r, b, c, ref=ref)
    s, f, ks, kf, ratio, lost, uns = (x["state"], x["fig"], x["kit_state"], x["kit_fig"], x["ratio"], x["lost"],
                                      x["unsettled"])
    n = len(r.states[b])
    faults = []
    if lost:
        y, g = lost[0]
        faults.append(f"Q lost in [{y}] at {hold_label(g.lost[0])} ({g.lost[1]})"
                      + (f", {len(lost)} of {n} states lost" if len(lost) > 1 else ""))
    if uns:
        y, g = uns[0]
        faults.append(f"[{y}] {g.status}" + (f"; {len(uns)} of {n} states not settled" if len(uns) > 1 else ""))
    if not kf.settled:
        faults.append(f"dfxtp_1 (kit layout) [{ks}] {kf.status}")
    ok = ratio is not None and ratio <= lim and not faults
    lab = L.CORNERS[c].label
    fig = {"figure": "leakage", "item": name, "value": None if ratio is None else round(ratio, 4),
           "text": f"{lab}: [{s}] {f.text()}{'' if f.lost else f' ({f.models})'} vs dfxtp_1 (kit layout) [{ks}] "
                   f"{kf.text()}{'' if kf.lost else f' ({kf.models})'}; "
                   f"steady with the clock stopped, larger of the two model files",
           "fault": "; ".join(faults)}
    row = [cell, what, lab, f"{ftext(f)} [{s}]", f"{ftext(kf)} [{ks}]",
           "–" if ratio is None else f"{ratio:.2f}" if ratio < 100 else f"{ratio:.3g}", "– (sleep bench: kit layout only)",
           ok, "; ".join(faults)]
    return fig, row


def spec_figures(res: dict, get, run=None) -> list[dict]:
    """The figures of Specification S3.4-S3.6 for the unmet list: per cell and timing corner, the data
    sets not captured ('capture'); per cell, the datasheet entries missing ('entries_missing': CLK-to-Q,
    setup and hold per timing corner, power at tt, leakage of every state per sleep corner); per
    retention cell, the longest half-period that holds at ff 125 C ('retention')."""
    J = res["jobs"]
    figs = []
    for c in CELLS:
        missing = []
        for cn in TIMING_CORNERS:
            j = get("capture", c, cn)
            r = None if j is None or "error" in j else j["result"]
            figs.append({"figure": "capture", "item": f"{c} {cn}",
                         "value": None if r is None else sum(1 for s in r if s["fails"]),
                         "text": "" if r is None else f"of {len(r)} data sets, both edges, RC extraction",
                         "fault": "" if r is not None else "the capture bench failed"})
            if r is None or not [x for s in r for _, _, x in s["delays"]]:
                missing.append(f"CLK-to-Q {cn}")
            for kind in ("setup", "hold"):
                if not any(j["kind"] == "setup_hold" and j["dut"] == c and j["corner"] == cn and "error" not in j
                           and j["result"]["kind"] == kind and j["result"]["value"] is not None for j in J):
                    missing.append(f"{kind} {cn}")
        j = get("capture", c, "tt")
        if j is None or "error" in j or not all("p_total" in s for s in j["result"]):
            missing.append("power tt")
        for cn in SLEEP_CORNERS:
            try:
                for s in run.states[full(c)]:
                    run.figure(full(c), s, "hvt", cn)
            except (AttributeError, KeyError):
                missing.append(f"leakage per state {cn}")
        figs.append({"figure": "entries_missing", "item": c, "value": len(missing),
                     "text": ", ".join(missing) if missing else "every entry stated"})
    for c in RET_CELLS:
        j = get("retention", c, "ff125")
        r = None if j is None or "error" in j else j["result"]
        if r is None or (r.get("H") is None and not r.get("above")):
            figs.append({"figure": "retention", "item": c, "value": None,
                         "fault": "retention bench failed" if r is None else str(r.get("note") or "fails")})
        else:
            figs.append({"figure": "retention", "item": c, "value": r["H"],
                         "text": f"{'> ' if r.get('above') else ''}{fmt_t(r['H'])} half-period holds at ff 125 C"})
    return figs


def targets(res: dict, get, run=None, sleep_err: str = "") -> list[str]:
    """## Targets: the limits of Specification S3.8 (targets.toml) against dfxtp_1, computed from the results; the
    figures are recorded in reports/figures/datasheet_detff.json for the unmet list."""
    lim = {k: limit(tid).max for k, tid in TARGET_IDS.items()}
    figs: list[dict] = []

    def area(lab):
        p = res["prep"]["dfxtp_1" if lab.startswith("dfxtp_1") else lab]
        return p["width"] * p["height"]

    def cap(lab, c):
        j = get("capture", lab, c)
        return None if j is None or "error" in j else j["result"]

    def clkq(lab, c):
        r = cap(lab, c)
        d = [x for s in r for _, _, x in s["delays"]] if r else []
        return max(d) if d else None

    def ebit(lab):
        r = cap(lab, "tt")
        return None if r is None else {s["bits"]: s["e_bit"] for s in r}

    def rat(a, b):
        return None if a is None or b is None or b <= 0 else a / b

    def f(x, fmt="{:.2f}"):
        return "–" if x is None else fmt.format(x)

    rows, met = [], {c: {} for c in CELLS}
    for c in CELLS:
        # area
        a, ra, rn = area(c), area(KIT_LAY), area(KIT_NET)
        ok = a <= lim["area"] * ra
        met[c]["area"] = ok
        figs.append({"figure": "area", "item": c, "value": round(a / ra, 4),
                     "text": f"{a:.2f} um2 vs {ra:.2f} um2"})
        rows.append([c, f"area ≤ {lim['area']:g} ×", "", f"{a:.2f} µm²", f"{ra:.2f} µm²", f"{a / ra:.2f}",
                     f"{a / rn:.2f}", ok])
        # leakage: the sleep bench, worst state's steady figure per sleep corner
        okc = True
        for cn in SLEEP_CORNERS:
            fig, row = leak_target(run, c, cn, lim["leakage"])
            figs.append(fig)
            rows.append(row)
            okc &= row[7]
        met[c]["leakage"] = okc
        # energy per captured bit, same data set, worst ratio over the sets (the static cells' own limit)
        e_lim = lim["energy_static"] if c in STATIC_CELLS else lim["energy"]
        o, kl, kn = ebit(c), ebit(KIT_LAY), ebit(KIT_NET)
        if o is None or kl is None:
            met[c]["energy"] = False
            rows.append([c, f"energy/bit ≤ {e_lim:g} ×", "tt", "ERROR", "", "–", "–", False])
            figs.append({"figure": "energy", "item": c, "value": None,
                         "fault": "the capture bench failed (see the report)"})
        else:
            s = max(o, key=lambda k: o[k] / kl[k])
            r = o[s] / kl[s]
            met[c]["energy"] = r <= e_lim
            figs.append({"figure": "energy", "item": c, "value": round(r, 4),
                         "text": f"{o[s] * 1e15:.1f} fJ vs {kl[s] * 1e15:.1f} fJ, tt, data set {s}"})
            sn = max(o, key=lambda k: o[k] / kn[k]) if kn else None
            rows.append([c, f"energy/bit ≤ {e_lim:g} ×", f"tt, set {s}", f"{o[s] * 1e15:.1f} fJ",
                         f"{kl[s] * 1e15:.1f} fJ", f"{r:.2f}",
                         "–" if sn is None else f"{o[sn] / kn[sn]:.2f} ({sn})", r <= e_lim])
        # CLK-to-Q per corner
        okc = True
        for cn in TIMING_CORNERS:
            o, kl, kn = clkq(c, cn), clkq(KIT_LAY, cn), clkq(KIT_NET, cn)
            fails = cap(c, cn) is None or any(s["fails"] for s in cap(c, cn))
            r = rat(o, kl)
            ok = r is not None and r <= lim["clkq"] and not fails
            okc &= ok
            figs.append({"figure": "clkq", "item": f"{c} {cn}", "value": None if r is None else round(r, 4),
                         "text": f"{ps(o)} ps vs {ps(kl)} ps",
                         "fault": "fails acceptance" if fails else ("not measured" if r is None else "")})
            ref_note = ""
            rl = cap(KIT_LAY, cn)
            if rl and any(s["fails"] for s in rl):
                ref_note = "dfxtp_1 (kit layout) fails acceptance here (late); its CLK-Q is still measured"
            rows.append([c, f"CLK-Q ≤ {lim['clkq']:g} ×", cn, f"{ps(o)} ps", f"{ps(kl)} ps", f(r), f(rat(o, kn)),
                         ok, ("; ".join(x for x in ["fails acceptance" if fails else "", ref_note] if x))])
        met[c]["clkq"] = okc

    figs += spec_figures(res, get, run)
    name = {"area": "area", "leakage": "leakage", "energy": "energy per bit", "clkq": "CLK-to-Q"}
    L = ["## Targets", "",
         f"The targets of Specification S3.8, each as a ratio ours / dfxtp_1 that must not exceed the limit. The verdict is against "
         f"**{KIT_LAY}** (the kit GDS extracted the same way as our cells). The ratio against {KIT_NET} (no "
         f"parasitics, so optimistic for dfxtp_1) is shown for reference only. **Area:** cell width × height. "
         f"**Leakage:** the sleep bench (section Sleep): the steady figure of the flop's worst state with the "
         f"clock stopped (total I(VPWR + VPB) at the last hold, {held_text()}, the larger of the kit's two model "
         f"files) against the worst state of {KIT_LAY} on the same bench (dfxtp_1 for both drives, as the target "
         f"says), per sleep corner. A state that loses Q or has not settled leaves the row unmet whatever the "
         f"ratio (note column). The sleep bench simulates the kit from its layout only, so this row has no "
         f"kit-netlist ratio. **Energy per captured bit:** the fJ/bit of the power table, (cell + pins) × 1.25 ns at "
         f"800 Mb/s, tt; compared data set by data set (dfxtp_1 at 800 MHz on the same set), the row gives the "
         f"set with the largest ratio (the kit-netlist column names its own). **CLK-to-Q:** the worst over all edges and sets of the CLK-to-Q table, per "
         f"corner. A corner where our cell fails acceptance does not meet the target.", "",
         f"| cell | target | corner / case | ours | {KIT_LAY} | ratio | verdict | ratio vs {KIT_NET} | note |",
         "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        note = r[8] if len(r) > 8 else ""
        L.append(f"| {r[0]} | {r[1]} | {r[2]} | {r[3]} | {r[4]} | {r[5]} | "
                 f"{'MET' if r[7] else '**NOT MET**'} | {r[6]} | {note} |")
    L.append("")
    for c in CELLS:
        yes = [name[k] for k in name if met[c][k]]
        no = [name[k] for k in name if not met[c][k]]
        L.append(f"- **{c}** meets {', '.join(yes) if yes else 'none of the targets'}; "
                 f"does not meet {', '.join(no) if no else 'none'}.")
    L.append("")
    record("datasheet_detff", figs, note="scripts/datasheet.py (make datasheet)")
    return L


def fmt_t(x: float) -> str:
    if x >= 1:
        return f"{x:.3g} s"
    if x >= 1e-3:
        return f"{x * 1e3:.3g} ms"
    return f"{x * 1e6:.3g} µs" if x >= 1e-6 else f"{x * 1e9:.3g} ns"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--out", default=str(ROOT / "reports" / "datasheet_detff.md"))
    ap.add_argument("--report-only", action="store_true", help="rewrite the report (and the sleep plots) from "
                    "build/datasheet/results.json and build/datasheet/sleep/leakage.json")
    ap.add_argument("--only", choices=["range", "sleep"], help="run only these jobs (the operating range, or "
                    "the sleep bench), merge them into results.json, rewrite the whole report")
    a = ap.parse_args()
    if a.report_only:
        res = json.loads((OUT / "results.json").read_text())
    elif a.only == "range":
        res = main_range(a.jobs)
    elif a.only == "sleep":
        res = main_sleep(a.jobs)
    else:
        res = main_run(a.jobs)
    run, sleep_err = load_sleep(res)
    Path(a.out).write_text(report(res, (run, sleep_err)) + "\n")
    log(f"wrote {a.out}; total {res['times']['total']:.0f} s")
    if run is not None:
        log("drew " + ", ".join(str(f.relative_to(ROOT)) for f in draw_sleep(run)))
    bad = [j for j in res["jobs"] if "error" in j]
    fails = [(j["dut"], j["corner"]) for j in res["jobs"] if j["kind"] == "capture" and "error" not in j
             and any(r["fails"] for r in j["result"])]
    # the kit's dfxtp_1 is the reference, not ours: its failures are in the report, not the exit status
    kit_fails = [f for f in fails if f[0] not in CELLS]
    fails = [f for f in fails if f[0] in CELLS]
    if kit_fails:
        log(f"reference (kit) acceptance failures, reported only: {kit_fails}")
    fault_caught = res.get("fault") and not res["fault"]["lvs_ok"] and any(r["fails"] for r in res["fault"]["capture"])
    if sleep_err:
        log(f"sleep bench: {sleep_err}")
    if bad or fails or not fault_caught or sleep_err:
        log(f"PROBLEMS: {len(bad)} bench errors, acceptance failures {fails}, planted fault caught: {bool(fault_caught)}"
            + (", sleep bench missing" if sleep_err else ""))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
