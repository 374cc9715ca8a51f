#!/usr/bin/env python3
"""Sign-off of every cell and its variants; the report reports/signoff.md and the figures
reports/figures/signoff.json (the unmet list: Specification S1.2, S2.1, S2.4, S6.1, S7.2, S8.2-S8.4,
S8.7 and every cell item).

For each cells/*.sp and each version of it (the library's; the standard-Vt pull-up version of
S6.1; the long-L pull-down versions of S2.4, one per selection: stack, keepers, all), in parallel
(one process per cell and version): build, DRC with Magic (full) and the kit KLayout deck in a tap
sandwich and a two-row abutment array, LVS (itemweave.verify.signoff.check_cell) against the
cell's schematic (a version's own, derived from it), post-layout simulation against the Verilog
model at tt and ss (itemweave.verify.postsim) and the XOR against every kit cell
(itemweave.verify.kitxor).  Prints 'job i/n, cell, step, elapsed' progress lines; exits 1
when any check fails, naming cell, check and rule / net / vector.

    .venv/bin/python scripts/signoff_report.py [-j N] [--library-only] [cells/X.sp ...]
"""
from __future__ import annotations

import argparse
import os
import shlex
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from itemweave.targets import record  # noqa: E402
from itemweave.variants import SELECTIONS  # noqa: E402
from itemweave.verify.leakage import NMOS_L  # noqa: E402

# the versions signed off: name -> build options (the library's first)
VERSIONS = {"hd": {}, "svt": {"pullup_vt": "svt"}}
VERSIONS.update({f"lp {s}": {"nmos_l": NMOS_L, "select": s} for s in SELECTIONS})
# figures per check kind (library cells only) and per version
KINDS = {"build": lambda c: c == "build", "drc": lambda c: "drc" in c, "lvs": lambda c: c == "lvs",
         "postsim": lambda c: c.startswith("postsim"), "kitxor": lambda c: c == "kit xor"}

COLUMNS = [("DRC magic", lambda c: c.startswith("magic drc")),
           ("DRC klayout", lambda c: c.startswith("klayout drc")),
           ("LVS", lambda c: c == "lvs"),
           ("sim tt", lambda c: c == "postsim tt"),
           ("sim ss", lambda c: c == "postsim ss"),
           ("kit XOR", lambda c: c == "kit xor")]


def _progress(i: int, n: int, name: str, step: str, t0: float) -> None:
    print(f"[signoff {i}/{n}] {name}: {step} ({time.time() - t0:.1f} s)", flush=True)


def check_one(sp: str, version: str, i: int, n: int, out: str, work: str, t0: float):
    """All checks of one cell in one version; returns (cell, version, [CheckResult], seconds)."""
    from itemweave.build import build
    from itemweave.verify.kitxor import check_kitxor
    from itemweave.verify.postsim import check_postsim
    from itemweave.verify.signoff import CheckResult, check_cell
    sp, start = Path(sp), time.monotonic()
    cell = _short(sp.stem)
    label = cell if version == "hd" else f"{cell} ({version})"
    wdir = Path(work) / version.replace(" ", "_") / cell
    _progress(i, n, label, "build", t0)
    try:
        r = build(sp, Path(out) if version == "hd" else wdir / "build", **VERSIONS[version])
    except Exception as exc:   # the generator's own error names the cell and the cause
        return cell, version, [CheckResult(sp.stem, "build", False, f"{type(exc).__name__}: {exc}",
                                           time.monotonic() - start)], time.monotonic() - start
    top, schematic = r.cell.name, r.schematic     # a version is checked against its own schematic
    results = [CheckResult(top, "build", True, f"{r.seconds:.1f} s", r.seconds)]
    _progress(i, n, label, "drc + lvs", t0)
    try:
        results += check_cell(r.gds, top, schematic, wdir)
    except Exception as exc:
        results.append(CheckResult(top, "drc/lvs", False, f"{type(exc).__name__}: {exc}", 0.0))
    _progress(i, n, label, "post-layout simulation tt, ss", t0)
    results += check_postsim(r.gds, top, schematic, wdir)
    _progress(i, n, label, "kit xor", t0)
    results.append(check_kitxor(r.gds, top))
    secs = time.monotonic() - start
    bad = [x for x in results if not x.ok]
    _progress(i, n, label, f"done, {'ok' if not bad else f'{len(bad)} FAIL'} in {secs:.1f} s", t0)
    return cell, version, results, secs


def figures(rows) -> list[dict]:
    """The sign-off figures: per library cell, failing checks of every kind ('signoff') and of each
    kind; per cell and version, failing checks ('signoff_svt', 'signoff_lp' with the selection)."""
    def fig(figure, item, results):
        bad = [r for r in results if not r.ok]
        return {"figure": figure, "item": item, "value": len(bad),
                "text": f"{len(results) - len(bad)} of {len(results)} checks pass",
                "fault": "; ".join(f"{r.check}: {r.detail}" for r in bad)[:300]}
    out = []
    for cell, version, results, _ in rows:
        if version == "hd":
            out.append(fig("signoff", cell, results))
            for kind, pick in KINDS.items():
                # a kind that did not run (the build failed) carries the build's failure
                out.append(fig(kind, cell, [r for r in results if pick(r.check)] or results[:1]))
        elif version == "svt":
            out.append(fig("signoff_svt", cell, results))
        else:
            out.append(fig("signoff_lp", f"{cell} {version.split()[1]}", results))
    return out


def _cell(results, pick) -> str:
    rs = [r for r in results if pick(r.check)]
    if not rs:
        return "–"
    if all(r.ok for r in rs):
        return "ok"
    return "**FAIL**"


def _short(name: str) -> str:
    return name.replace("sky130_iw_sc_hd__", "")


def write_report(path: Path, rows, command: str, wall: float, jobs: int) -> None:
    ncells = len({cell for cell, *_ in rows})
    L = ["# Sign-off of sky130_iw_sc_hd", "",
         f"Produced by `{command}` ({ncells} cells in {len({v for _, v, *_ in rows})} versions, {jobs} "
         f"parallel jobs, {wall:.0f} s wall); the figures: reports/figures/signoff.json.", "",
         "Per cell: build; DRC with Magic (`drc(full)`) and the kit KLayout deck `sky130A_mr.drc`, each in a "
         "tap sandwich and a two-row abutment array with kit neighbours; LVS (Magic extraction, netgen vs "
         "cells/*.sp); post-layout simulation (Magic extraction with parasitics, ngspice, vs the Verilog model "
         "in Icarus, same vectors: combinational exhaustive, sequential every capture/hold transition) at tt "
         "25 C 1.8 V (C) and ss 100 C 1.6 V (R+C); XOR of diff/poly/li1/met1 against every cell of "
         "sky130_fd_sc_hd (kit XOR ok = no kit cell equal).  Seconds = wall time of the cell's checks.", "",
         "Versions: the library's (hd); `svt`, every pull-up standard-Vt (sky130_iw_sc_hdsvt, Specification "
         f"S6.1); `lp SELECTION`, the selected pull-downs at L {NMOS_L} nm (sky130_iw_sc_hdlp, S2.4; "
         "selections: " + ", ".join(SELECTIONS) + "), each against its own schematic derived from cells/*.sp.", "",
         "| cell | version | " + " | ".join(c for c, _ in COLUMNS) + " | s |",
         "|---|---|" + "---|" * len(COLUMNS) + "---:|"]
    fails = []
    for cell, version, results, secs in rows:
        if any(r.check == "build" and not r.ok for r in results):
            marks = ["build failed"] + ["–"] * (len(COLUMNS) - 1)
        else:
            marks = [_cell(results, pick) for _, pick in COLUMNS]
        L.append(f"| {cell} | {version} | " + " | ".join(marks) + f" | {secs:.0f} |")
        fails += [r for r in results if not r.ok]
    L.append("")
    if fails:
        L += [f"## Failures ({len(fails)})", ""]
        L += [f"- {r.cell}: {r.check}: {r.detail}" for r in fails]
    else:
        L.append("All checks pass.")
    L.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text("\n".join(L))
    tmp.replace(path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="*", help="cell netlists (default: cells/*.sp)")
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--library-only", action="store_true", help="the library's cells only, not the svt and "
                    "long-L versions (writes no figures)")
    ap.add_argument("--out", default=str(ROOT / "build"), help="build folder (GDS to OUT/gds)")
    ap.add_argument("--work", default=str(ROOT / "build" / "signoff_report"))
    ap.add_argument("--report", default=str(ROOT / "reports" / "signoff.md"))
    ap.add_argument("--figures", default=str(ROOT / "reports" / "figures"),
                    help="folder of the figures file (signoff.json); written for a run of every cell and version")
    a = ap.parse_args(argv)
    files = [Path(c).resolve() for c in a.cells] or sorted((ROOT / "cells").glob("*.sp"))
    if not files:
        print("signoff_report: no cells", file=sys.stderr)
        return 2
    for f in files:
        if not f.is_file():
            print(f"signoff_report: {f}: no such file", file=sys.stderr)
            return 2
    versions = ["hd"] if a.library_only else list(VERSIONS)
    t0 = time.time()
    jobs = [(f, v) for f in files for v in versions]
    n = len(jobs)
    with ProcessPoolExecutor(max_workers=min(a.jobs, n)) as ex:
        futs = [ex.submit(check_one, str(f), v, i, n, a.out, a.work, t0) for i, (f, v) in enumerate(jobs, 1)]
        rows = [f.result() for f in futs]
    try:
        rel = Path(sys.argv[0]).resolve().relative_to(ROOT)
    except ValueError:
        rel = Path(sys.argv[0])
    command = " ".join([".venv/bin/python", str(rel)] + [shlex.quote(x) for x in (argv or sys.argv[1:])])
    write_report(Path(a.report), rows, command, time.time() - t0, a.jobs)
    if not a.cells and not a.library_only:       # figures only from a run of the whole library
        print(f"wrote {record('signoff', figures(rows), note=command + ' (make signoff)', folder=Path(a.figures))}")
    fails = [r for _, _, results, _ in rows for r in results if not r.ok]
    for r in fails:
        print(f"SIGNOFF FAIL {r.line()}", file=sys.stderr)
    print(f"wrote {a.report}: {len(files)} cells, {n} cell versions, {len(fails)} failing checks, "
          f"{time.time() - t0:.0f} s")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
