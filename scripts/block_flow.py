"""Run the ORFS flow of the test block (flow/block) stage by stage, timing each.

    block_flow.py [--work build/block] [--num-cores N] [--reuse] [prep options]

Stages: synth, floorplan (tap cells, PDN), place, cts, route (global +
detailed), finish (merged GDS).  Outputs under WORK/orfs (WORK_HOME),
logs of each stage in WORK/logs/<stage>.log, times and result paths in
WORK/run.json.  With --reuse, a finished run whose inputs (WORK/src/stamp)
are unchanged is kept.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import block_prep  # noqa: E402

STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
NICK = "iw_block"


def results(work: Path) -> Path:
    return work / "orfs" / "results" / "sky130hd" / NICK / "base"


def run_flow(work: Path, num_cores: int, reuse: bool = False, quiet: bool = False, **prep_kw) -> dict:
    say = (lambda *a: None) if quiet else (lambda *a: print(*a, flush=True))
    info = block_prep.prep(work, **prep_kw)
    say(f"block: {len(info['cells'])} cells, Liberty {info['liberty_kind']}: {info['liberty']}")
    runj = work / "run.json"
    if reuse and runj.is_file():
        old = json.loads(runj.read_text())
        if old.get("stamp") == info["stamp"] and old.get("ok") and Path(old["gds"]).is_file():
            say(f"block: reusing the run in {work} (inputs unchanged)")
            old["reused"] = True
            return old
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    runj.unlink(missing_ok=True)
    logs = work / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, BLOCK_WORK=str(work))
    base = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/block/config.mk",
            f"WORK_HOME={orfs}", f"NUM_CORES={num_cores}", f"BLOCK_WORK={work}"]
    times, ok, failed = {}, True, None
    t_all = time.monotonic()
    for st in STAGES:
        t0 = time.monotonic()
        with open(logs / f"{st}.log", "w") as fh:
            rc = subprocess.run(base + [st], cwd=flow_home, env=env, stdout=fh,
                                stderr=subprocess.STDOUT).returncode
        times[st] = round(time.monotonic() - t0, 1)
        say(f"block: stage {st:9s} {times[st]:7.1f} s" + ("" if rc == 0 else f"  FAILED rc={rc} (log {logs / st}.log)"))
        if rc != 0:
            ok, failed = False, st
            break
    total = round(time.monotonic() - t_all, 1)
    say(f"block: total {total:.1f} s with NUM_CORES={num_cores}")
    res = results(work)
    run = {"ok": ok, "failed_stage": failed, "times": times, "total": total, "num_cores": num_cores,
           "stamp": info["stamp"], "info": info, "results": str(res),
           "gds": str(res / "6_final.gds"), "logs": str(logs), "reused": False}
    runj.write_text(json.dumps(run, indent=1) + "\n")
    record_time(run, say)
    return run


def record_time(run: dict, say) -> None:
    """The block-time figure (targets.toml: block-time-2cpus), recorded only by a run that measures it:
    the whole flow, passed, on a machine (or CPU affinity, `taskset -c 0,1`) of 2 CPUs
    (`make block-bench`).  Other runs leave the recorded figure alone."""
    from itemweave.targets import record
    cpus = len(os.sched_getaffinity(0))
    if cpus != 2 or not run["ok"] or run.get("info", {}).get("damage"):
        return
    p = record("block", [{"figure": "flow_2cpus", "item": "iw_block", "value": run["total"],
                          "text": f"NUM_CORES={run['num_cores']}, " +
                                  ", ".join(f"{k} {v:.0f} s" for k, v in run["times"].items())}],
               note="scripts/block_flow.py on 2 CPUs (make block-bench)")
    say(f"block: wrote {p}")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", default=str(ROOT / "build" / "block"))
    ap.add_argument("--num-cores", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--reuse", action="store_true")
    ap.add_argument("--lef", default=str(ROOT / "lib" / "sky130_iw_sc_hd.lef"))
    ap.add_argument("--lib", default=None)
    ap.add_argument("--gds-dir", default=str(ROOT / "build" / "gds"))
    ap.add_argument("--damage", default=None, metavar="CELL:PIN:DX")
    a = ap.parse_args()
    run = run_flow(Path(a.work).resolve(), a.num_cores, a.reuse, lef=Path(a.lef).resolve(),
                   lib=Path(a.lib).resolve() if a.lib else None, gds_dir=Path(a.gds_dir).resolve(),
                   damage=a.damage)
    return 0 if run["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
