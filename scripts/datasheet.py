#!/usr/bin/env python3
"""Datasheet of the dual-edge flip-flops (issue 6) -> reports/datasheet_detff.md.

    .venv/bin/python scripts/datasheet.py [-j N] [--out reports/datasheet_detff.md]
    .venv/bin/python scripts/datasheet.py --report-only      # rewrite the report from the last results
    .venv/bin/python scripts/datasheet.py --only range [-j N] # operating-range sweep only, merged into
                                                              # the last results.json, then the report

1. Build detsff_{1,2} and tdetff_{1,2} (itemweave.build), LVS against cells/*.sp, and
   extract each with Magic with parasitic R and C (itemweave.verify.lvs.extract_pex rc=True).
   The kit's dfxtp_1 is simulated twice: its spice netlist, read at run time from
   $PDK_ROOT/.../sky130_fd_sc_hd.spice (never copied), and its layout (the cell copied out
   of the kit GDS into build/ with klayout.db) extracted the same way as ours.
2. Planted fault: detsff_1 with node X1 cut in the layout (itemweave.verify.detff.cut_x1)
   must fail LVS and the capture bench.
3. Benches of itemweave.verify.detff, all in a ProcessPoolExecutor: capture (acceptance,
   CLK-to-Q, power) at tt/ss/ff, setup/hold by subdivision at tt/ss/ff, leakage at tt and
   ff 125 C at two gmin values, retention at ff 125 C and tt.
4. Operating range: the same capture (acceptance) bench on the five layouts over the grid
   RANGE_GRID of extra process / temperature / supply points (issue 6: where it stops working).
Everything lands in build/datasheet/ (results.json, decks, waveforms); the report is
rewritten from results.json.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from itemweave.targets import limit, record  # noqa: E402
from itemweave.verify import detff as B  # noqa: E402

OUT = ROOT / "build" / "datasheet"
CELLS = ["detsff_1", "detsff_2", "tdetff_1", "tdetff_2"]
PREFIX = "sky130_iw_sc_hd__"
KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
KIT_NET = "dfxtp_1 (kit netlist)"
KIT_LAY = "dfxtp_1 (kit layout)"
TIMING_CORNERS = ["tt", "ss", "ff"]
LEAK_CORNERS = ["tt", "ff125"]
RET_CELLS = ["detsff_1", "tdetff_1"]
RET_CORNERS = ["ff125", "tt"]
TB = 1.25e-9            # bit time: 800 Mb/s (DETFF clock 400 MHz, dfxtp_1 clock 800 MHz)
REF = {"detsff": "docs/references/000_81dbd6e2fe80dd5e.txt", "tdetff": "docs/references/001_2fd075a3e2e4b123.txt"}
T_START = time.monotonic()
# operating range (issue 6): (model section, temperature C, VDD) beyond the timing corners above,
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

    from itemweave.verify.lvs import extract_pex
    from itemweave.verify.tools import kit_gds
    t0 = time.monotonic()
    w = OUT / "prep" / "dfxtp_1"
    w.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.read(str(kit_gds()))
    c = ly.cell(KIT_CELL)
    box = kdb.Region(c.begin_shapes_rec(ly.layer(81, 4))).bbox()
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.select_cell(c.cell_index())
    gds = w / f"{KIT_CELL}.gds"
    ly.write(str(gds), opt)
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
    elif kind == "leakage":
        res = B.leakage(d, corner, w)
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
            todo += [("leakage", dd, c, None) for c in LEAK_CORNERS]
        todo += range_jobs(duts)
        for c in CELLS:       # the same bench on the schematic (no parasitics), to show what layout costs
            sch = B.Dut.from_file(f"{c} (schematic)", res["prep"][c]["schematic"], res["prep"][c]["cell"])
            todo.append(("capture", sch.__dict__, "tt", None))
            order[sch.label] = order[c]
        prio = {"retention": 0, "setup_hold": 1, "capture": 2, "range": 3, "leakage": 4}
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


# ---------------------------------------------------------------- report

def quote(path: str, needle: str) -> tuple[int, str]:
    for i, ln in enumerate((ROOT / path).read_text().splitlines(), 1):
        if needle in ln:
            return i, " ".join(ln.split())
    raise SystemExit(f"{path}: '{needle}' not found (reference text changed?)")


def ps(x):
    return "–" if x is None else f"{x * 1e12:.0f}"


# issue 6's targets against dfxtp_1 (ratio = ours / dfxtp_1 must be at most the limit): their limits
# live in targets.toml; the figures measured here go to reports/figures/datasheet_detff.json
TARGET_IDS = {"area": "detff-area", "leakage": "detff-leakage", "energy": "detff-energy", "clkq": "detff-clkq"}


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


def report(res: dict) -> str:
    J = res["jobs"]
    labels = CELLS + [KIT_NET, KIT_LAY]

    def get(kind, dut, corner, extra=None):
        for j in J:
            if j["kind"] == kind and j["dut"] == dut and j["corner"] == corner and \
                    (extra is None or j.get("extra") == extra):
                return j
        return None

    L = ["# Datasheet: dual-edge flip-flops DETSFF and T_DETFF (issue 6)", "",
         "Generated by `make datasheet` (`scripts/datasheet.py`; benches in `itemweave/verify/detff.py`, shared "
         "with `bench/detff/run.py`). Do not edit by hand.", "",
         f"- **Netlists:** the four cells are built by `itemweave.build`, pass LVS against `cells/*.sp`, and are "
         f"simulated as the **Magic-extracted layout with parasitic R and C** (`extract_pex(rc=True)`). "
         f"`{KIT_NET}` is the kit spice, read at run time from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/"
         f"sky130_fd_sc_hd.spice`. It has no parasitics. `{KIT_LAY}` is the kit GDS cell, extracted the same way as "
         f"our cells, which is the fair comparison.",
         "- **Simulator:** ngspice-45 with the kit's combined models (`libs.tech/combined/sky130.lib.spice`) and "
         "`method=gear`. Corners: tt 25 °C 1.8 V, ss 100 °C 1.6 V, ff −40 °C 1.95 V, and ff 125 °C 1.95 V for "
         "leakage and retention. The load on Q is 5 fF.",
         "- **Same data rate, 800 Mb/s:** the dual-edge cells run on a 400 MHz clock and capture on both edges. "
         "dfxtp_1 runs on an 800 MHz clock and captures on rising edges only. Clock and data edges take 25 ps "
         "(10–90 % ramp, with times given at 50 %).",
         f"- **Run:** {res['times']['total']:.0f} s in total (preparation {res['times']['prepare']:.0f} s, "
         f"benches {res['times']['benches']:.0f} s, {res['jobs_n']} parallel workers). Waveforms and decks are "
         f"in `build/datasheet/`.", ""]

    # -- headline
    L += ["## Summary at tt (25 °C, 1.8 V, 800 Mb/s, 5 fF)", "",
          "| cell | area µm² | T | CLK-Q worst ps | setup / hold worst ps | P µW (01010101, cell+pins) | "
          "fJ/bit | leakage mean tt pA / ff125 nA | retention ff125 / tt |", "|---|---|---|---|---|---|---|---|---|"]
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
        lk = []
        for c, sc in (("tt", 1e12), ("ff125", 1e9)):
            j = get("leakage", lab, c)
            lk.append("–" if j is None or "error" in j else
                      f"{sum(st['I'][0] for st in j['result']['states']) / 8 * sc:.3g}")
        rt = []
        for c in RET_CORNERS:
            j = get("retention", lab, c)
            if j is None or "error" in j:
                rt.append("static" if lab.startswith("dfxtp") else
                          f"as {lab[:-2]}_1" if lab[:-2] + "_1" in RET_CELLS else "–")
            else:
                r = j["result"]
                rt.append(f"> {fmt_t(r['H'])}" if r.get("above") else fmt_t(r["H"]) if r.get("H") else "fails")
        L.append(f"| {lab} | {p['width'] * p['height']:.2f} | {p['transistors']} | {cq} | "
                 f"{ps(max(su)) if su else '–'} / {ps(max(ho)) if ho else '–'} | {pw} | {eb} | "
                 f"{lk[0]} / {lk[1]} | {rt[0]} / {rt[1]} |")
    L += ["", "The details and criteria are in the sections below. The kit's spice netlist of dfxtp_1 carries no "
          "ad/as/pd/ps, so it has no junction capacitance, and no wiring either. Only the **kit layout** row "
          "compares like with like against our extracted cells.", ""]

    # -- targets
    L += targets(res, get)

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

    # -- leakage
    L += ["## Leakage", "",
          f"Each state (CLK, D, Q) is set up by a transient: Q is captured with D = Q, CLK goes to its final "
          f"level, and D moves to its final value at 3 ns. Everything then stays static for "
          f"{B.LEAK_HOLD * 1e9:.0f} ns. The figure is the mean supply current I(VPWR + VPB) over the last "
          f"10 % of that time, read with `.option gmin={B.GMIN_LEAK:g}` and abstol {B.ABSTOL_LEAK:g}. "
          f"ngspice's default gmin of 1e-12 S would put about 1.8 pA across every junction. The same deck is "
          f"run again at gmin {B.GMIN_CHECK:g}. 'Q lost' marks a state whose output was no longer right at "
          f"the end.", ""]
    for c in LEAK_CORNERS:
        unit, sc = ("pA", 1e12) if c == "tt" else ("nA", 1e9)
        L += [f"**{c} ({B.CORNERS[c][1]:.0f} °C, {B.CORNERS[c][2]} V), {unit}**", "",
              "| CLK D Q | " + " | ".join(labels) + " |", "|---|" + "---|" * len(labels)]
        cols, worst = {}, 0.0
        for lab in labels:
            j = get("leakage", lab, c)
            cols[lab] = None if (j is None or "error" in j) else j["result"]
        states = B.leak_states(None)
        for k, (ck, dv, qv) in enumerate(states):
            row = []
            for lab in labels:
                r = cols[lab]
                if r is None:
                    row.append("ERROR")
                    continue
                s = r["states"][k]
                i0, i1 = s["I"][0], s["I"][1]
                worst = max(worst, abs(i1 - i0) / max(abs(i0), 1e-30))
                row.append(f"{i0 * sc:.3g}" + ("" if all(s["q_ok"]) else " (Q lost)"))
            L.append(f"| {ck} {dv} {qv} | " + " | ".join(row) + " |")
        means = []
        for lab in labels:
            r = cols[lab]
            means.append("–" if r is None else f"{sum(s['I'][0] for s in r['states']) / 8 * sc:.3g}")
        L += ["| mean | " + " | ".join(means) + " |", "",
              f"The largest relative change between gmin {B.GMIN_LEAK:g} and {B.GMIN_CHECK:g} over all states "
              f"and cells at {c} is **{worst * 100:.2g} %**.", ""]

    # -- retention
    L += ["## Retention of the dynamic nodes", "",
          "The DETSFF holds the captured value on X1 (after a rising edge) or X2 (after a falling edge) as charge "
          "alone. The T_DETFF holds a low that way too, since its keeper only holds a high. The bench applies "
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
    L += ["", "dfxtp_1 is fully static, so it has no retention limit. Below that clock rate (half period longer "
          "than the time above) the dual-edge cells lose data: they must not be clock-gated or stopped for "
          "longer than that.", ""]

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
          "These are the papers' own numbers, in other processes and under other conditions, quoted from the text "
          "files. They were **not measured here**.", "",
          "| source (file:line) | quoted text | conditions |", "|---|---|---|"]
    # (paper, a phrase that finds the line, conditions[, our words instead of the line where it names the
    # paper's own process or simulator: the project names no process or tool that is not on this machine])
    q = [("detsff", "designed DETFF is verified at", "DETSFF paper: process", "the paper's 180 nm process, 1.8 V"),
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
         ("tdetff", "The simulation are carried at", "T_DETFF: process", "the paper's 130 nm simulation"),
         ("tdetff", "1.2 V supply voltage", "T_DETFF: supply",
          "the paper's simulation at 1.2 V supply and room temperature"),
         ("tdetff", "100fF is used as load", "T_DETFF: load"),
         ("tdetff", "Clock frequency used in the proposed", "T_DETFF: clock 100 MHz"),
         ("tdetff", "Number Of Transistors 22 38 18", "CDE-FF / ASRD-FF / **T_DETFF**"),
         ("tdetff", "D TO Q delay (ps)", "CDE-FF / ASRD-FF / **T_DETFF**"),
         ("tdetff", "Power Consumption(µw) 38.13", "α = 100 % (10101010)"),
         ("tdetff", "22.40 12.291 9.69", "α = 50 % (11110000)"),
         ("tdetff", "24.33 12.286 9.723", "α = 25 % (11000000)"),
         ("tdetff", "20.03 10.57 6.30", "α = 0 %, all 0s"),
         ("tdetff", "20.036 9.52 6.01", "α = 0 %, all 1s"),
         ("tdetff", ") 6.875 13.987 6.80", "area (µm²): CDE-FF / ASRD-FF / **T_DETFF**")]
    for key, needle, cond, *ours in q:
        n, text = quote(REF[key], needle)
        shown = f"(in our words) {ours[0]}" if ours else text.replace('|', '/')
        L.append(f"| `{REF[key]}:{n}` | {shown} | {cond} |")
    L += ["", "The DETSFF paper measures at an 800 MHz clock and 1.6 Gb/s, twice our data rate, in the paper's 180 nm process. "
          "The T_DETFF paper uses 100 MHz, 1.2 V and a 100 fF load. Neither paper says how power was "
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
          "- **T_DETFF** (`cells/sky130_iw_sc_hd__tdetff_*.sp`): the topology is as published (18 T, the paper's "
          "count only adds up with the clock inverter). The keepers are 0.42 × L 0.5. Figure 2.3(a) is missing, "
          "so assumptions A1–A3 apply.",
          "- **Length:** tdetff_1 draws every device the papers' sizing leaves at minimum length at **L 0.18** "
          "instead of SKY130's 0.15 (the `Length:` note in its netlist header): the off-state channel leakage of "
          "the hvt pfets, which dominates at ff 125 °C, falls several times, at the cost of CLK-to-Q "
          "(`reports/leakage_study_detff.md`, variant all_L0.18). On detsff_1, detsff_2 and tdetff_2 the same "
          "change made the ss acceptance fail late, so they stay at 0.15 (their netlist headers give the figures).",
          "- **Drive 2** against drive 1, read from `cells/*.sp` (w and l in µm, nf fingers): " + "; ".join(
              f"{fam}_2: " + ", ".join(ph) + (" (the output inverter only)" if only else "")
              for fam, (ph, only) in ((f, drive_diff(f)) for f in ("detsff", "tdetff"))) +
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


def targets(res: dict, get) -> list[str]:
    """## Targets: issue 6's limits (targets.toml) against dfxtp_1, computed from the results; the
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

    def leak(lab, c):
        j = get("leakage", lab, c)
        if j is None or "error" in j:
            return None
        return {(s["CLK"], s["D"], s["Q"]): (s["I"][0], all(s["q_ok"])) for s in j["result"]["states"]}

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
        # leakage, worst state per corner
        okc = True
        for cn in LEAK_CORNERS:
            unit, sc = ("pA", 1e12) if cn == "tt" else ("nA", 1e9)
            o, kl, kn = leak(c, cn), leak(KIT_LAY, cn), leak(KIT_NET, cn)
            if o is None or kl is None:
                okc = False
                rows.append([c, f"leakage ≤ {lim['leakage']:g} × in every state", cn, "ERROR", "", "–", "–", False])
                figs.append({"figure": "leakage", "item": f"{c} {cn}", "value": None,
                             "fault": "the leakage bench failed (see the report)"})
                continue
            st = max(o, key=lambda k: o[k][0] / kl[k][0])
            r = o[st][0] / kl[st][0]
            qlost = [k for k in o if not o[k][1]]
            ok = r <= lim["leakage"] and not qlost
            stn = max(o, key=lambda k: o[k][0] / kn[k][0]) if kn else None
            okc &= ok
            figs.append({"figure": "leakage", "item": f"{c} {cn}", "value": round(r, 4),
                         "text": f"{o[st][0] * sc:.3g} {unit} vs {kl[st][0] * sc:.3g} {unit}, "
                                 f"state CLK D Q = {''.join(map(str, st))}",
                         "fault": ("Q lost in " + ", ".join("".join(map(str, k)) for k in qlost)) if qlost else ""})
            rows.append([c, f"leakage ≤ {lim['leakage']:g} × in every state", cn,
                         f"{o[st][0] * sc:.3g} {unit} ({''.join(map(str, st))})",
                         f"{kl[st][0] * sc:.3g} {unit}", f"{r:.2f}",
                         "–" if stn is None else f"{o[stn][0] / kn[stn][0]:.2f} ({''.join(map(str, stn))})",
                         ok, ("Q lost in " + ", ".join("".join(map(str, k)) for k in qlost)) if qlost else ""])
        met[c]["leakage"] = okc
        # energy per captured bit, same data set, worst ratio over the sets
        o, kl, kn = ebit(c), ebit(KIT_LAY), ebit(KIT_NET)
        if o is None or kl is None:
            met[c]["energy"] = False
            rows.append([c, f"energy/bit ≤ {lim['energy']:g} ×", "tt", "ERROR", "", "–", "–", False])
            figs.append({"figure": "energy", "item": c, "value": None,
                         "fault": "the capture bench failed (see the report)"})
        else:
            s = max(o, key=lambda k: o[k] / kl[k])
            r = o[s] / kl[s]
            met[c]["energy"] = r <= lim["energy"]
            figs.append({"figure": "energy", "item": c, "value": round(r, 4),
                         "text": f"{o[s] * 1e15:.1f} fJ vs {kl[s] * 1e15:.1f} fJ, tt, data set {s}"})
            sn = max(o, key=lambda k: o[k] / kn[k]) if kn else None
            rows.append([c, f"energy/bit ≤ {lim['energy']:g} ×", f"tt, set {s}", f"{o[s] * 1e15:.1f} fJ",
                         f"{kl[s] * 1e15:.1f} fJ", f"{r:.2f}",
                         "–" if sn is None else f"{o[sn] / kn[sn]:.2f} ({sn})", r <= lim["energy"]])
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

    name = {"area": "area", "leakage": "leakage", "energy": "energy per bit", "clkq": "CLK-to-Q"}
    L = ["## Targets", "",
         f"Issue 6's targets, each as a ratio ours / dfxtp_1 that must not exceed the limit. The verdict is against "
         f"**{KIT_LAY}** (the kit GDS extracted the same way as our cells). The ratio against {KIT_NET} (no "
         f"parasitics, so optimistic for dfxtp_1) is shown for reference only. **Area:** cell width × height. "
         f"**Leakage:** I(VPWR + VPB) at gmin {B.GMIN_LEAK:g} in each static (CLK, D, Q) state, compared state "
         f"by state; the row gives the state with the largest ratio (the kit-netlist column names its own worst "
         f"state). **Energy per captured bit:** the fJ/bit of the power table, (cell + pins) × 1.25 ns at "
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
    ap.add_argument("--report-only", action="store_true", help="rewrite the report from build/datasheet/results.json")
    ap.add_argument("--only", choices=["range"], help="run only these jobs, merge them into results.json, "
                    "rewrite the whole report")
    a = ap.parse_args()
    if a.report_only:
        res = json.loads((OUT / "results.json").read_text())
    elif a.only == "range":
        res = main_range(a.jobs)
    else:
        res = main_run(a.jobs)
    Path(a.out).write_text(report(res) + "\n")
    log(f"wrote {a.out}; total {res['times']['total']:.0f} s")
    bad = [j for j in res["jobs"] if "error" in j]
    fails = [(j["dut"], j["corner"]) for j in res["jobs"] if j["kind"] == "capture" and "error" not in j
             and any(r["fails"] for r in j["result"])]
    # the kit's dfxtp_1 is the reference, not ours: its failures are in the report, not the exit status
    kit_fails = [f for f in fails if f[0] not in CELLS]
    fails = [f for f in fails if f[0] in CELLS]
    if kit_fails:
        log(f"reference (kit) acceptance failures, reported only: {kit_fails}")
    fault_caught = res.get("fault") and not res["fault"]["lvs_ok"] and any(r["fails"] for r in res["fault"]["capture"])
    if bad or fails or not fault_caught:
        log(f"PROBLEMS: {len(bad)} bench errors, acceptance failures {fails}, planted fault caught: {bool(fault_caught)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
