#!/usr/bin/env python3
"""Dual-edge flip-flop bench (schematic netlists, ngspice transient).

For every cell x corner x data set: CLK starts low, edges every half period
H = T/2 (25 ps ramps), 8 data bits, one per half period.  Bit k is put on D
at the middle of the half period before edge k (setup = hold = H/2), so bit
k must appear on Q after edge k (edge 1 rising, edge 2 falling, ...).
Q is checked twice per edge: at edge + 0.45 H (captured) and just before the
next edge (held, catches transparency to the D change at mid-period).
CLK-to-Q = CLK 50 % crossing -> Q 50 % crossing, on edges where Q toggles.

Usage (from the repository root):
  .venv/bin/python bench/detff/run.py [--period 2.5n] [--load 5f]
        [--corners tt,ss,ff] [--sets all] [--tag NAME] cells/X.sp ...
Output (decks, .spiceinit, raw data, summary) goes to build/detff/<tag>/.
Stimulus, read points and checks come from itemweave.verify.detff (shared with
scripts/datasheet.py, which runs the same benches on the extracted layouts).
"""
import argparse
import concurrent.futures as cf
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from itemweave.verify import detff  # noqa: E402  (stimulus, checks, corners: one home)

LIB = detff.model_lib()
CORNERS = {k: detff.CORNERS[k] for k in ("tt", "ss", "ff")}
SETS = detff.SETS
TR = detff.TR


def si(s):
    m = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", s)
    return float(m[1]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9,
                          "u": 1e-6, "m": 1e-3}[m[2]]


def subckt_of(path):
    return detff.subckt_ports(path)


def deck(cell, cellpath, ports, corner, bits, T, load, probes):
    """Single-instance deck; stimulus from itemweave.verify.detff.capture_stimulus."""
    sect, temp, vdd = CORNERS[corner]
    H = T / 2
    clk, dat, edges, tend = detff.capture_stimulus(bits, H, True, vdd)
    tend += H
    conn = {"D": "d", "CLK": "clk", "VGND": "0", "VNB": "0", "VPB": "vdd",
            "VPWR": "vdd", "Q": "q"}
    inst = " ".join(conn[p] for p in ports)
    vec = " ".join(["v(clk)", "v(d)", "v(q)"] +
                   [f"v(xdut.{p})" for p in probes])
    return f"""* {cell} {corner} {bits}
.lib {LIB} {sect}
.include {cellpath}
.temp {temp}
.option method=gear
VDD vdd 0 {vdd}
VCLK clk 0 {clk}
VD d 0 {dat}
XDUT {inst} {cell}
CL q 0 {load}
.tran 1p {tend:.6e} 0 5p
.control
run
wrdata out.txt {vec}
quit
.endc
.end
""", dict(edges=edges, H=H, vdd=vdd, tend=tend)


def run_one(args):
    cellpath, corner, bits, T, load, tag, probes = args
    cell, ports = subckt_of(cellpath)
    d = ROOT / "build/detff" / tag / f"{cell}_{corner}_{bits}"
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    text, p = deck(cell, Path(cellpath).resolve(), ports, corner, bits, T, load, probes)
    (d / "tb.sp").write_text(text)
    r = subprocess.run(["ngspice", "-b", "tb.sp"], cwd=d,
                       capture_output=True, text=True)
    (d / "ngspice.log").write_text(r.stdout + r.stderr)
    out = d / "out.txt"
    if r.returncode or not out.exists():
        return dict(cell=cell, corner=corner, bits=bits, error=f"ngspice rc {r.returncode}, see {d}/ngspice.log")
    rows = []
    for line in out.read_text().split("\n"):
        v = line.split()
        if v:
            f = [float(x) for x in v]
            rows.append([f[0]] + f[1::2])
    if not rows or rows[-1][0] < 0.999 * p["tend"]:
        return dict(cell=cell, corner=corner, bits=bits,
                    error=f"simulation stopped early, see {d}/ngspice.log")
    t = [r[0] for r in rows]
    q = [r[3] for r in rows]
    got, fails, delays = detff.analyse_capture(t, q, bits, p["edges"], p["H"], p["vdd"])
    return dict(cell=cell, corner=corner, bits=bits, got=got, fails=fails,
                delays=delays, dir=str(d.relative_to(ROOT)))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--period", default="2.5n")
    ap.add_argument("--load", default="5f")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--sets", default="all")
    ap.add_argument("--tag", default="run")
    ap.add_argument("--probes", default="x1,x2",
                    help="internal nets written to out.txt")
    a = ap.parse_args()
    T = si(a.period)
    sets = SETS if a.sets == "all" else a.sets.split(",")
    probes = [p for p in a.probes.split(",") if p]
    jobs = [(c, k, s, T, a.load, a.tag, probes) for c in a.cells
            for k in a.corners.split(",") for s in sets]
    with cf.ThreadPoolExecutor(os.cpu_count()) as ex:
        res = list(ex.map(run_one, jobs))
    print(f"period {T*1e9:.3g} ns (clock {1/T/1e6:.0f} MHz, data {2/T/1e6:.0f} Mb/s), "
          f"load {a.load}, edges {TR*1e12:.0f} ps")
    print(f"{'cell':28s} {'corner':6s} {'data':9s} {'Q':9s} result  "
          f"clk-q max (ps)  [rise-edge / fall-edge max]")
    ok = True
    for r in res:
        if "error" in r:
            ok = False
            print(f"{r['cell']:28s} {r['corner']:6s} {r['bits']:9s} ERROR {r['error']}")
            continue
        dl = r["delays"]
        mx = max((x[2] for x in dl), default=float("nan")) * 1e12
        re_ = max((x[2] for x in dl if x[1] == "rise"), default=float("nan")) * 1e12
        fe = max((x[2] for x in dl if x[1] == "fall"), default=float("nan")) * 1e12
        res_s = "PASS" if not r["fails"] else "FAIL@" + ",".join(map(str, r["fails"]))
        ok &= not r["fails"]
        print(f"{r['cell']:28s} {r['corner']:6s} {r['bits']:9s} {r['got']:9s} "
              f"{res_s:7s} {mx:6.1f}          [{re_:6.1f} / {fe:6.1f}]")
    summ = ROOT / "build/detff" / a.tag / "summary.json"
    summ.write_text(json.dumps(res, indent=1))
    print(f"details: {summ.relative_to(ROOT)}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
