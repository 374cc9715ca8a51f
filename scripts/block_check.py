"""Checks of the routed test block (after scripts/block_flow.py).

    block_check.py [--work build/block] [--run] [--num-cores N] [--report reports/block.md]

* route: detailed routing ends with 0 violations (5_2_route.log, 5_route_drc.rpt);
* cells: every cell of the library is in 6_final.v under its own instance and master;
* sta: OpenSTA (flow/block/sta.tcl) reads the kit and our Liberty; check_setup is
  silent; every timing arc our cells must have is there; every signal pin of
  our cells is on a constrained path (setup and hold); no negative slack;
* magic_drc: Magic drc(full) of 6_final.gds, 0 errors;
* klayout_drc: kit deck sky130A_mr.drc (feol beol offgrid), 0 items;
* lvs: Magic extraction of 6_final.gds against OpenROAD write_cdl of 6_final.odb
  (masters: kit spice + cells/*.sp), netgen: match uniquely, no property errors.

With --run the flow is run first (reusing a finished run with unchanged inputs).
Results in WORK/checks.json; exit 1 if any check fails.
"""
from __future__ import annotations

import argparse
import collections
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
MAGRC = PDK / "libs.tech" / "magic" / "sky130A.magicrc"
KIT_SPICE = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
KIT_LIB = FLOW_HOME / "platforms" / "sky130hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
KLAYOUT_DECK = PDK / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
NETGEN_SETUP = PDK / "libs.tech" / "netgen" / "sky130A_setup.tcl"
FLOW = ROOT / "flow" / "block"
TOP = "iw_block"
TCL = ROOT / "itemweave" / "verify" / "tcl"   # the Magic scripts the cell checks use too


def sh(cmd, cwd, log: Path, env=None, timeout=1800) -> tuple[int, str, float]:   # timeout: hang guard only
    t0 = time.monotonic()
    p = subprocess.run(cmd, cwd=cwd, env={**os.environ, **(env or {})}, stdin=subprocess.DEVNULL,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    log.write_text(p.stdout)
    return p.returncode, p.stdout, round(time.monotonic() - t0, 1)


def result(name, ok, summary, seconds=0.0, **extra):
    return {"check": name, "ok": bool(ok), "summary": summary, "seconds": seconds, **extra}


# ----------------------------------------------------------------------------- checks

def check_route(run: dict) -> dict:
    logd = Path(run["results"]).parents[3] / "logs" / "sky130hd" / TOP / "base"
    rptd = Path(run["results"]).parents[3] / "reports" / "sky130hd" / TOP / "base"
    log = (logd / "5_2_route.log").read_text()
    counts = [int(n) for n in re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log)]
    final = counts[-1] if counts else None
    rpt = rptd / "5_route_drc.rpt"
    markers = len(re.findall(r"violation type", rpt.read_text())) if rpt.is_file() else 0
    ok = final == 0 and markers == 0
    return result("route", ok, f"detailed route: final violations {final}, "
                  f"5_route_drc.rpt markers {markers}", violations=final, markers=markers)


def check_cells(run: dict) -> dict:
    v = (Path(run["results"]) / "6_final.v").read_text()
    insts = dict((i, m) for m, i in re.findall(r"^\s*(sky130_iw_sc_hd__\w+)\s+(\S+)\s*\(", v, re.M))
    missing = []
    for c in run["info"]["cells"]:
        inst = "u_" + c.split("__", 1)[1]
        if insts.get(inst) != c:
            missing.append(f"{inst}:{c} (got {insts.get(inst)})")
    extra = sorted(i for i in insts if not i.startswith("u_"))
    ok = not missing and not extra
    return result("cells", ok, f"{len(insts)} sky130_iw_sc_hd instances in 6_final.v for "
                  f"{len(run['info']['cells'])} cells" + (f"; missing/changed: {missing}" if missing else "")
                  + (f"; added by the tools: {extra}" if extra else ""), instances=insts)


def expected_edges(sp: Path) -> set[tuple[str, str, str]]:
    from itemweave.views.function import read_function, unateness
    cf = read_function(sp)
    exp = set()
    if not cf.sequential:
        for o in cf.outputs:
            for i in cf.inputs:
                if unateness(cf, i, o) != "none":
                    exp.add((i, o, "combinational"))
        return exp
    r = cf.seq.roles
    if cf.seq.kind == "latch":
        en, d = r["enable"], r["D"]
        for o in cf.seq.outputs:
            exp |= {(d, o, "Latch_D_to_Q"), (en, o, "Latch_En_to_Q")}
    else:
        en, d = r["clk"], r["D"]
        for o in cf.seq.outputs:
            exp.add((en, o, "Reg_Clk_to_Q"))
    exp |= {(en, d, "setup"), (en, d, "hold")}
    return exp


def check_sta(run: dict, out: Path, cells_dir: Path) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    env = {"KIT_LIB": str(KIT_LIB), "IW_LIB": run["info"]["liberty"], "RESULTS": run["results"],
           "OUT": str(out)}
    rc, text, secs = sh(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], out,
                        out / "sta.log", env)
    problems = []
    if "STA_LIB_OK" not in text:
        problems.append("Liberty not read: " + "; ".join(re.findall(r"STA_LIB_ERROR (.*)", text)))
    if "STA_DONE" not in text:
        problems.append(f"sta.tcl did not finish (rc {rc})")
    warn = [ln for ln in text.splitlines() if re.match(r"^(Warning|Error)", ln)]
    setup = re.findall(r"^STA_SETUP (.*)$", text, re.M)
    if setup:
        problems.append(f"check_setup: {setup[0].strip()}" + (f" (+{len(setup) - 1} lines)" if len(setup) > 1 else ""))
    wns = dict(re.findall(r"^STA_WNS (max|min) (\S+)", text, re.M))
    tns = re.findall(r"^STA_TNS (\S+)", text, re.M)
    edges = collections.defaultdict(set)
    masters = {}
    for inst, cell, f, t, role in re.findall(r"^STA_EDGE (\S+) (\S+) (\S+) (\S+) (\S+)", text, re.M):
        edges[inst].add((f, t, role))
        masters[inst] = cell
    missing_arcs = []
    for c in run["info"]["cells"]:
        inst = "u_" + c.split("__", 1)[1]
        want = expected_edges(cells_dir / f"{c}.sp")
        lack = sorted(want - edges.get(inst, set()))
        if lack:
            missing_arcs.append(f"{c}: " + ", ".join(f"{a}->{b} {r}" for a, b, r in lack))
    unconstrained = [f"{p} {mm}" for p, mm in re.findall(r"^STA_PATH (\S+) (max|min) none", text, re.M)]
    if missing_arcs:
        problems.append("missing arcs: " + "; ".join(missing_arcs))
    if unconstrained:
        problems.append(f"{len(unconstrained)} unconstrained pins of our cells: " + ", ".join(unconstrained[:8]))
    try:
        neg = [k for k, v in wns.items() if float(v) < 0]
    except ValueError:
        neg = ["?"]
    if neg or len(wns) < 2:
        problems.append(f"worst slack {wns}")
    n_pins = len(re.findall(r"^STA_PATH (\S+) max", text, re.M))
    summ = (f"worst slack setup {wns.get('max')} ns, hold {wns.get('min')} ns, TNS {tns[0] if tns else '?'}; "
            f"{sum(len(e) for e in edges.values())} arcs of {len(edges)} instances checked, "
            f"{n_pins} pins on constrained paths" + ("; " + "; ".join(problems) if problems else ""))
    return result("sta", not problems, summ, secs, wns=wns, problems=problems, warnings=warn[:20],
                  liberty=run["info"]["liberty"], liberty_kind=run["info"]["liberty_kind"])


def where(gds: str, boxes: list[tuple[float, float, float, float]]) -> list[str]:
    """Top-level instances (no fill/tap) touching each box (um), as 'cell@x,y'."""
    import klayout.db as kdb
    lay = kdb.Layout()
    lay.read(gds)
    top = lay.cell(TOP)
    insts = [(i.cell.name, i.dbbox()) for i in top.each_inst()
             if not re.search(r"__(fill|tapvpwrvgnd|decap)_", i.cell.name)]
    out = []
    for b in boxes:
        box = kdb.DBox(*b).enlarged(0.01, 0.01)
        hits = sorted({n.replace("sky130_", "") for n, bb in insts if bb.overlaps(box)})
        out.append(f"({b[0]:.2f},{b[1]:.2f}) " + ("/".join(hits) or "routing"))
    return out


def check_magic_drc(run: dict, out: Path) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    rc, text, secs = sh(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGRC), str(TCL / "drc.tcl")],
                        out, out / "magic_drc.log", {"GDS": run["gds"], "TOP": TOP})
    sane = 'DRC style is now "drc(full)"' in text and f'Reading "{TOP}"' in text and "DRC_DONE" in text
    total = re.findall(r"^DRC_TOTAL (\d+)", text, re.M)
    rules = re.findall(r"^DRC_RULE (\d+) :: (.*)$", text, re.M)
    n = int(total[0]) if total else None
    ok = sane and n == 0
    boxes = [(tuple(float(x) for x in b[:4]), b[4]) for b in
             re.findall(r"^DRC_BOX (\S+) (\S+) (\S+) (\S+) :: (.*)$", text, re.M)]
    locs = []
    if boxes:
        seen = set()
        for (b, rule), w in zip(boxes, where(run["gds"], [b for b, _ in boxes])):
            key = (rule.split("(")[-1].rstrip(")") if "(" in rule else rule[:30], w.split(") ")[1])
            if key not in seen:
                seen.add(key)
                locs.append(f"{key[0]} at {w}")
    summ = (f"Magic drc(full): {n} error tiles" + (", rules: " + "; ".join(f"{r} ({c})" for c, r in rules) if rules else "")
            + ("" if sane else " (run not sane: style/top/DONE missing, see magic_drc.log)")
            + ("; where: " + "; ".join(locs) if locs else ""))
    return result("magic_drc", ok, summ, secs, total=n, rules=rules, where=locs)


def check_klayout_drc(run: dict, out: Path, threads: int) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    rdb = out / "klayout_drc.lyrdb"
    rdb.unlink(missing_ok=True)
    rc, text, secs = sh(["klayout", "-b", "-r", str(KLAYOUT_DECK), "-rd", f"input={run['gds']}",
                         "-rd", f"report={rdb}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
                         "-rd", f"thr={threads}", "-rd", f"top_cell={TOP}"], out, out / "klayout_drc.log")
    if rc != 0 or not rdb.is_file():
        return result("klayout_drc", False, f"klayout failed rc={rc} (see {out}/klayout_drc.log)", secs)
    r = ET.parse(rdb).getroot()
    c = collections.Counter(i.findtext("category").strip("'") for i in r.iter("item"))
    n = sum(c.values())
    return result("klayout_drc", n == 0, f"KLayout sky130A_mr.drc (feol beol offgrid): {n} items"
                  + (f" {dict(c)}" if c else ""), secs, total=n, rules=dict(c))


def check_lvs(run: dict, out: Path, cells_dir: Path) -> dict:
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    t0 = time.monotonic()
    masters = out / "masters.spice"
    with open(masters, "w") as fh:
        fh.write(KIT_SPICE.read_text())
        for c in run["info"]["cells"]:
            fh.write("\n" + (cells_dir / f"{c}.sp").read_text())
    (out / "cdl.tcl").write_text(f"read_db {run['results']}/6_final.odb\n"
                                 f"write_cdl -masters {masters} {out}/block.cdl\n")
    rc, _, _ = sh(["openroad", "-no_init", "-no_splash", "-exit", str(out / "cdl.tcl")], out, out / "cdl.log")
    if rc != 0 or not (out / "block.cdl").is_file():
        return result("lvs", False, f"write_cdl failed (see {out}/cdl.log)", round(time.monotonic() - t0, 1))
    (out / "reference.spice").write_text(masters.read_text() + "\n" + (out / "block.cdl").read_text())
    rc, text, _ = sh(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGRC), str(TCL / "ext_lvs.tcl")],
                     out, out / "extract.log", {"GDS": run["gds"], "TOP": TOP, "OUT": str(out / "layout.spice")})
    if "EXT_DONE" not in text or not (out / "layout.spice").is_file():
        return result("lvs", False, f"Magic extraction failed (see {out}/extract.log)", round(time.monotonic() - t0, 1))
    rpt = out / "lvs.rpt"
    sh(["netgen", "-batch", "lvs", f"{out}/layout.spice {TOP}", f"{out}/reference.spice {TOP}",
        str(NETGEN_SETUP), str(rpt)], out, out / "netgen.log")
    secs = round(time.monotonic() - t0, 1)
    r = rpt.read_text() if rpt.is_file() else ""
    final = re.findall(r"Final result: (.*)", r)
    prop = "Property errors were found" in r
    ok = bool(final) and final[-1].startswith("Circuits match uniquely") and not prop
    mism = re.findall(r"^(Net|Instance|Device) mismatches.*|^(.*\*\*Mismatch\*\*.*)$", r, re.M)
    summ = f"netgen: {final[-1] if final else 'no final result'}" + ("; property errors" if prop else "")
    if not ok and mism:
        summ += "; " + "; ".join(" ".join(m[1].split()) for m in mism if m[1])[:300]
    return result("lvs", ok, summ, secs, report=str(rpt))


# ----------------------------------------------------------------------------- driver

def metrics(run: dict) -> dict:
    logd = Path(run["results"]).parents[3] / "logs" / "sky130hd" / TOP / "base"
    rep = (logd / "6_report.log").read_text() if (logd / "6_report.log").is_file() else ""
    m = re.findall(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", rep)
    v = (Path(run["results"]) / "6_final.v").read_text()
    masters = collections.Counter(re.findall(r"^\s*(sky130_\w+)\s+\S+\s*\(", v, re.M))
    return {"design_area_um2": float(m[-1][0]) if m else None, "utilization_pct": float(m[-1][1]) if m else None,
            "die_um": "100 x 100", "core_um": "80 x 80", "masters": dict(sorted(masters.items()))}


def run_checks(run: dict, work: Path, threads: int = 2, cells_dir: Path = ROOT / "cells",
               only: list[str] | None = None) -> dict:
    chk = work / "checks"
    jobs = {
        "route": lambda: check_route(run),
        "cells": lambda: check_cells(run),
        "sta": lambda: check_sta(run, chk / "sta", cells_dir),
        "magic_drc": lambda: check_magic_drc(run, chk / "magic_drc"),
        "klayout_drc": lambda: check_klayout_drc(run, chk / "klayout_drc", threads),
        "lvs": lambda: check_lvs(run, chk / "lvs", cells_dir),
    }
    names = [n for n in jobs if not only or n in only]
    res = {}
    with ThreadPoolExecutor(max_workers=len(names)) as ex:
        futs = {n: ex.submit(jobs[n]) for n in names}
        for n in names:
            try:
                res[n] = futs[n].result()
            except Exception as exc:  # a check that crashes is a failed check
                res[n] = result(n, False, f"{type(exc).__name__}: {exc}")
    out = {"ok": all(r["ok"] for r in res.values()), "checks": res, "metrics": metrics(run),
           "flow": {k: run[k] for k in ("times", "total", "num_cores", "reused")}, "info": run["info"]}
    (work / "checks.json").write_text(json.dumps(out, indent=1) + "\n")
    return out


def report_md(out: dict, path: Path) -> None:
    c, m, info, fl = out["checks"], out["metrics"], out["info"], out["flow"]
    ours = {k: v for k, v in m["masters"].items() if k.startswith("sky130_iw_sc_hd__")}
    kit = {k: v for k, v in m["masters"].items() if not k.startswith("sky130_iw_sc_hd__")}
    lines = [
        "# Test block iw_block (sky130hd, ORFS)",
        "",
        "Summary and table written by `make block-check` (scripts/block_check.py --report).",
        "",
        f"- Our cells ({len(ours)}): " + ", ".join(f"{k.split('__')[1]}" for k in ours),
        "- Kit cells: " + ", ".join(f"{k.split('__')[1]} x{v}" for k, v in kit.items()),
        f"- Liberty of our cells: {info['liberty_kind']} (`{Path(info['liberty']).name}`)",
        f"- LEF: `{os.path.relpath(info['lef_source'], ROOT)}`; GDS: `{os.path.relpath(info['gds'], ROOT)}`",
        f"- Die {m['die_um']} um, core {m['core_um']} um; design area {m['design_area_um2']} um^2, "
        f"utilization {m['utilization_pct']} %",
        f"- Flow time (NUM_CORES={fl['num_cores']}): " + ", ".join(f"{k} {v} s" for k, v in fl["times"].items())
        + f"; total {fl['total']} s" + (" (reused run)" if fl["reused"] else ""),
        "",
        "| check | result | detail | time |",
        "|---|---|---|---|",
    ]
    for r in c.values():
        lines.append(f"| {r['check']} | {'PASS' if r['ok'] else 'FAIL'} | {r['summary']} | {r['seconds']} s |")
    lines += ["", "Commands:", "", "```sh", "make lib            # build/gds/*.gds, lib/sky130_iw_sc_hd.lef",
              "make block          # flow: synth, floorplan (tap, PDN), place, CTS, route, finish -> build/block",
              "make block-check    # checks above (reuses the run when its inputs are unchanged)",
              ".venv/bin/python -m pytest tests/test_block.py   # checks + damaged-LEF negative control",
              "```", ""]
    path.write_text("\n".join(lines))


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", default=str(ROOT / "build" / "block"))
    ap.add_argument("--run", action="store_true", help="run the flow first (reusing an unchanged run)")
    ap.add_argument("--num-cores", type=int, default=int(os.environ.get("BLOCK_NUM_CORES", "1")))
    ap.add_argument("--report", default=None, help="write the markdown report here")
    ap.add_argument("--only", nargs="*", default=None)
    ap.add_argument("--lef", default=str(ROOT / "lib" / "sky130_iw_sc_hd.lef"), help="with --run")
    ap.add_argument("--gds-dir", default=str(ROOT / "build" / "gds"), help="with --run")
    a = ap.parse_args()
    work = Path(a.work).resolve()
    if a.run:
        import block_flow
        run = block_flow.run_flow(work, a.num_cores, reuse=True, lef=Path(a.lef).resolve(),
                                  lib=None, gds_dir=Path(a.gds_dir).resolve())
    else:
        run = json.loads((work / "run.json").read_text())
    if not run["ok"]:
        print(f"block-check: the flow failed at stage {run['failed_stage']} (logs {run['logs']})")
        return 1
    out = run_checks(run, work, threads=max(1, a.num_cores), only=a.only)
    for r in out["checks"].values():
        print(f"block-check: {r['check']:12s} {'PASS' if r['ok'] else 'FAIL'}  {r['summary']}  ({r['seconds']} s)")
    m = out["metrics"]
    print(f"block-check: area {m['design_area_um2']} um^2, utilization {m['utilization_pct']} %")
    if a.report:
        report_md(out, Path(a.report))
        print(f"block-check: wrote {a.report}")
    return 0 if out["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
