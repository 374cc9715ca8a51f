#!/usr/bin/env python3
"""Benchmark the generator: time per cell and for the library, area beside the kit's cell.

Usage: bench.py [--out reports/area.md] [--repeat 3]   (make bench)
The kit's areas are read from its LEF under $PDK_ROOT at run time.  The figures (area ratio and
generation time per cell, the library's time) also go to reports/figures/area.json, which the
targets in targets.toml are checked against (itemweave unmet).
"""
from __future__ import annotations

import argparse
import os
import statistics
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from itemweave.build import generate  # noqa: E402
from itemweave.netlist import check_library_rules, read_spice  # noqa: E402
from itemweave.views.lef import parse_lef  # noqa: E402
from itemweave.targets import record  # noqa: E402
from itemweave.verify.kit import kit_counterpart  # noqa: E402


def kit_sizes() -> dict[str, tuple[float, float]]:
    lef = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    return {n: (m.size[0] / 1000, m.size[1] / 1000) for n, m in parse_lef(lef.read_text()).items()}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "reports" / "area.md"))
    ap.add_argument("--repeat", type=int, default=3)
    ap.add_argument("--figures", default=str(ROOT / "reports" / "figures"), help="where area.json goes")
    a = ap.parse_args()
    files = sorted((ROOT / "cells").glob("*.sp"))
    kit = kit_sizes()
    rows = []
    t_lib = time.monotonic()
    for i, f in enumerate(files, 1):
        sub = read_spice(f)
        check_library_rules(sub)
        times = []
        for _ in range(a.repeat):
            t0 = time.process_time()
            cell, pl = generate(sub)
            times.append(time.process_time() - t0)
        name = sub.name.replace("sky130_iw_sc_hd__", "")
        kname = kit_counterpart(sub.name)
        ks = kit.get(kname)
        area = cell.width * cell.height / 1e6
        rows.append((name, len(sub.devices), cell.width / 1000, area, statistics.median(times), kname, ks))
        print(f"[bench {i}/{len(files)}] {name}: {statistics.median(times) * 1000:.0f} ms, {area:.2f} um2 "
              f"({time.monotonic() - t_lib:.1f} s)", flush=True)
    total = sum(r[4] for r in rows)
    lines = ["# Generator benchmark: time and area", "",
             f"Measured by `make bench` (scripts/bench.py, median CPU time of {a.repeat} runs of "
             "itemweave.build.generate per cell, one core; netlist read, fold, place, draw, route, pins; "
             "files not written). Kit areas from the kit's LEF SIZE.", "",
             "| cell | devices | width um | area um2 | time ms | kit cell | kit area um2 | ratio |",
             "|---|---|---|---|---|---|---|---|"]
    for name, ndev, w, area, t, kname, ks in rows:
        ka = ks[0] * ks[1] if ks else None
        lines.append(f"| {name} | {ndev} | {w:.2f} | {area:.2f} | {t * 1000:.0f} | "
                     f"{kname.replace('sky130_fd_sc_hd__', '') if ks else '-'} | {f'{ka:.2f}' if ka else '-'} | "
                     f"{f'{area / ka:.2f}' if ka else '-'} |")
    lines += ["", f"Whole library ({len(rows)} cells): {total:.2f} s CPU for generation."]
    Path(a.out).write_text("\n".join(lines) + "\n")
    figs = [{"figure": "lib_gen_seconds", "item": "library", "value": round(total, 3),
             "text": f"{len(rows)} cells, CPU time, one core"}]
    for name, ndev, w, area, t, kname, ks in rows:
        ka = ks[0] * ks[1] if ks else None
        short = kname.replace("sky130_fd_sc_hd__", "")
        figs.append({"figure": "area_ratio", "item": name, "value": round(area / ka, 3) if ka else None,
                     "text": f"{area:.2f} um2 vs {short} {ka:.2f} um2" if ka else "",
                     "fault": "" if ka else f"no kit cell {short} to compare with"})
        figs.append({"figure": "area_um2", "item": name, "value": round(area, 3),
                     "text": f"{w:.2f} um wide, one row"})
        figs.append({"figure": "gen_seconds", "item": name, "value": round(t, 4),
                     "text": f"{ndev} devices, median CPU time of {a.repeat}"})
    f = record("area", figs, note=f"scripts/bench.py --repeat {a.repeat} (make bench)", folder=Path(a.figures))
    print(f"wrote {a.out}, {f}; library {total:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
