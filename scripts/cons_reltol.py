"""Setup/hold tables of one cell at one corner under several ngspice reltol values, compared with
the tightest: how far the pass/fail runs' tolerance moves the constraint tables, and what it costs.

    .venv/bin/python scripts/cons_reltol.py [--cell tdetff_1] [--corner ff] [-j 3] 1e-3 1e-4 1e-5

Each reltol runs measure.constraints on the cell's Magic R+C extraction with the kit's indices (one
process per value, in parallel); prints the wall seconds of each and, per table, the largest
difference from the last value given, in ps.  Work in build/exp/cons_reltol/.
"""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from itemweave.charlib import measure as M                            # noqa: E402
from itemweave.charlib.corners import CORNERS                         # noqa: E402
from itemweave.charlib.flow import kit_indices, prepare_all           # noqa: E402
from itemweave.charlib.spice import CHECK_OPTIONS                      # noqa: E402


def run(args):
    cell, proc, reltol = args
    c = next(x for x in CORNERS if x.process == proc)
    s = prepare_all([ROOT / "cells" / f"sky130_iw_sc_hd__{cell}.sp"], 1, log=lambda m: None)[0]
    idx = kit_indices(s.ref)
    opts = " ".join(o for o in CHECK_OPTIONS.split() if not o.startswith("reltol=")) + f" reltol={reltol}"
    t0 = time.monotonic()
    work = ROOT / "build" / "exp" / "cons_reltol" / f"{cell}_{proc}_{reltol}"
    r = M.constraints(s, c, work, idx["cons_clk"], idx["cons_d"], idx["loads"][2], tran_options=opts)
    return reltol, time.monotonic() - t0, {k: v for k, v in r.items() if k not in ("notes", "runs")}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", default="tdetff_1")
    ap.add_argument("--corner", default="ff", choices=[c.process for c in CORNERS])
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("reltol", nargs="+")
    a = ap.parse_args()
    print(f"{a.cell} at {a.corner}: setup/hold under reltol {', '.join(a.reltol)} ({len(a.reltol)} runs)", flush=True)
    with ProcessPoolExecutor(max_workers=a.jobs) as ex:
        res = list(ex.map(run, [(a.cell, a.corner, r) for r in a.reltol]))
    ref_tol, _, ref = res[-1]
    for tol, cpu, _ in res:
        print(f"reltol {tol}: {cpu:.0f} s wall (one worker each)")
    for key in sorted(ref, key=str):
        for dirn in ("rise", "fall"):
            worst = []
            for tol, _, tabs in res[:-1]:
                d = max(abs(x - y) for ra, rb in zip(tabs[key][dirn], ref[key][dirn]) for x, y in zip(ra, rb))
                worst.append(f"{tol}: {d * 1000:.1f} ps")
            print(f"{'|'.join(key) if isinstance(key, tuple) else key} D {dirn}: vs {ref_tol}: {', '.join(worst)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
