"""Command-line tool: itemweave SUBCOMMAND ...  (itemweave --help)."""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from . import __version__
from .geometry import GeometryError
from .draw import LayoutError
from .netlist import NetlistError
from .rules import RuleError
from .views import ViewsError

ROOT = Path(__file__).resolve().parent.parent


class Progress:
    """Prints 'label i/n step (elapsed s)' lines for long runs."""

    def __init__(self, label: str, total: int):
        self.label, self.total, self.t0 = label, total, time.monotonic()

    def step(self, i: int, what: str) -> None:
        print(f"[{self.label} {i}/{self.total}] {what} ({time.monotonic() - self.t0:.1f} s)", flush=True)


def cmd_frame(a) -> int:
    from .frame import frame
    from .writers.gds import write_gds
    from .writers.mag import write_mag
    prog = Progress("frame", len(a.sites))
    for i, n in enumerate(a.sites, 1):
        cell = frame(n, hvt=not a.svt)
        gds = Path(a.out) / "gds" / f"{cell.name}.gds"
        mag = Path(a.out) / "mag" / f"{cell.name}.mag"
        write_gds(gds, cell)
        write_mag(mag, cell)
        prog.step(i, f"{cell.name} -> {gds}, {mag}")
    return 0


def cmd_rules(a) -> int:
    from .rules import load
    t = load()
    if a.id:
        for rid in a.id:
            print(f"{rid} = {t.rule(rid)}")
    else:
        for rid in t.rule_ids():
            r = t.data["rules"][rid]
            print(f"{rid:12s} {r['value']:>8}  {r.get('desc', '')}")
    return 0


def cmd_drc(a) -> int:
    from .verify.signoff import check_drc
    fails = 0
    prog = Progress("drc", len(a.cells))
    for i, name in enumerate(a.cells, 1):
        for r in check_drc(Path(a.gds_dir) / f"{name}.gds", name, Path(a.work) / name, kinds=a.context):
            fails += not r.ok
            prog.step(i, r.line())
    return 1 if fails else 0


def _cell_files(args: list[str]) -> list[Path]:
    files = []
    for a in args:
        p = Path(a)
        files.extend(sorted(p.glob("*.sp")) if p.is_dir() else [p])
    return files


def cmd_build(a) -> int:
    from .build import build
    files = _cell_files(a.spice)
    prog = Progress("build", len(files))
    t0 = time.monotonic()
    for i, f in enumerate(files, 1):
        r = build(f, Path(a.out), pullup_vt=a.pullup_vt, nmos_l=a.nmos_l, select=a.long_l)
        prog.step(i, f"{r.cell.name}: {r.cell.width / 1000:.2f} x {r.cell.height / 1000:.2f} um, "
                     f"{len(r.placement.columns)} columns, {r.seconds * 1000:.0f} ms -> {r.gds}, {r.mag}")
    print(f"built {len(files)} cells in {time.monotonic() - t0:.2f} s")
    return 0


def cmd_views(a) -> int:
    from .views import write_views
    t0 = time.monotonic()
    v = write_views(a.cells, a.lib)
    print(f"wrote {v.lef} and {v.verilog} for {len(v.cells)} cells in {time.monotonic() - t0:.1f} s")
    return 0


def cmd_signoff(a) -> int:
    from concurrent.futures import ProcessPoolExecutor
    from .verify.signoff import check_cell
    names = [Path(c).stem for c in _cell_files(a.cells)]
    gds_dir, work = Path(a.out) / "gds", Path(a.out) / "signoff"
    prog = Progress("signoff", len(names))
    fails = []
    with ProcessPoolExecutor(max_workers=a.jobs) as ex:
        futs = {n: ex.submit(check_cell, gds_dir / f"{n}.gds", n, Path(a.cells_dir) / f"{n}.sp", work / n)
                for n in names}
        for i, n in enumerate(names, 1):
            results = futs[n].result()
            bad = [r for r in results if not r.ok]
            fails += bad
            prog.step(i, f"{n}: " + ("ok" if not bad else "; ".join(r.line() for r in bad)))
    for r in fails:
        print(f"SIGNOFF FAIL {r.line()}", file=sys.stderr)
    return 1 if fails else 0


def _take_pdk(args: list[str]) -> tuple[str | None, list[str]]:
    """The leading global `--pdk NAME` / `--pdk=NAME` (the last one counts) and the rest."""
    pdk = None
    while args and (args[0] == "--pdk" or args[0].startswith("--pdk=")):
        if args[0] == "--pdk":
            if len(args) < 2:
                raise ValueError("--pdk needs a kit name")
            pdk, args = args[1], args[2:]
        else:
            pdk, args = args[0].split("=", 1)[1], args[1:]
    return pdk, args


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="itemweave", description="SKY130 standard-cell generator (sky130_iw_sc_hd)")
    ap.add_argument("--version", action="version", version=f"itemweave {__version__}")
    ap.add_argument("--pdk", metavar="NAME",
                    help="the kit under $PDK_ROOT (default: $PDK, else sky130A); it must be there and have "
                         "a rule table rules/NAME.toml, or itemweave stops with one line (exit 2)")
    sub = ap.add_subparsers(dest="cmd", required=True)

    p = sub.add_parser("frame", help="write empty N-site frames (GDS and .mag) for tests")
    p.add_argument("sites", type=int, nargs="+")
    p.add_argument("--out", default=str(ROOT / "build"))
    p.add_argument("--svt", action="store_true", help="leave out hvtp")
    p.set_defaults(func=cmd_frame)

    p = sub.add_parser("rules", help="list the rule table, or print the rules named")
    p.add_argument("id", nargs="*")
    p.set_defaults(func=cmd_rules)

    p = sub.add_parser("drc", help="Magic (full) and KLayout DRC of cells in tap-sandwich and abutment-array contexts")
    p.add_argument("cells", nargs="+")
    p.add_argument("--gds-dir", default=str(ROOT / "build" / "gds"))
    p.add_argument("--work", default=str(ROOT / "build" / "drc"))
    p.add_argument("--context", nargs="+", default=["sandwich", "array"], choices=["sandwich", "array"])
    p.set_defaults(func=cmd_drc)

    p = sub.add_parser("build", help="generate cells from SPICE netlists (files or folders) -> build/gds, build/mag")
    p.add_argument("spice", nargs="+")
    p.add_argument("--out", default=str(ROOT / "build"))
    p.add_argument("--pullup-vt", choices=["hvt", "svt"], default="hvt",
                   help="svt: standard-Vt pull-ups, sibling library sky130_iw_sc_hdsvt")
    p.add_argument("--nmos-l", type=int, metavar="NM",
                   help="longer L (nm) for the selected pull-downs, sibling library sky130_iw_sc_hdlp")
    p.add_argument("--long-l", choices=["stack", "keepers", "all"], default="stack",
                   help="which nfets --nmos-l lengthens (default: stack)")
    p.set_defaults(func=cmd_build)

    p = sub.add_parser("views", help="write the LEF and Verilog views of every cell into lib/")
    p.add_argument("--cells", default=str(ROOT / "cells"))
    p.add_argument("--lib", default=str(ROOT / "lib"))
    p.set_defaults(func=cmd_views)

    p = sub.add_parser("signoff", help="DRC (both decks, tap sandwich and abutment array) and LVS of built cells")
    p.add_argument("cells", nargs="+", help="cell netlists or folders of them (cells/)")
    p.add_argument("--cells-dir", default=str(ROOT / "cells"), help="where the LVS schematics are")
    p.add_argument("--out", default=str(ROOT / "build"))
    p.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    p.set_defaults(func=cmd_signoff)

    # listed for --help only: `itemweave liberty ...` is handed to charlib.main below, options and all
    sub.add_parser("liberty", add_help=False,
                   help="characterize every cell with ngspice -> lib/*.lib (itemweave liberty --help)")

    sub.add_parser("unmet", add_help=False,
                   help="the list of figures not yet met -> reports/unmet.md (itemweave unmet --help)")
    sub.add_parser("release", add_help=False,
                   help="bump the version and tag, refused while a figure is unmet (itemweave release --help)")

    args = sys.argv[1:] if argv is None else list(argv)
    try:
        pdk, args = _take_pdk(args)
    except ValueError as exc:
        print(f"itemweave: error: {exc}", file=sys.stderr)
        return 2
    if args and not args[0].startswith("-"):     # a command (not --help / --version): check the kit first
        from .verify.kit import KitError, check_kit
        try:
            kit = check_kit(pdk)
        except KitError as exc:
            print(f"itemweave: error: {exc}", file=sys.stderr)
            return 2
        os.environ["PDK"] = kit.name             # the same kit for everything this run starts
    if args[:1] == ["liberty"]:          # its own options (itemweave/charlib/main.py)
        from .charlib.main import main as liberty_main
        return liberty_main(args[1:])
    if args[:1] == ["unmet"]:            # itemweave/targets.py
        from .targets import main as unmet_main
        return unmet_main(args[1:])
    if args[:1] == ["release"]:
        from .targets import release_main
        return release_main(args[1:])
    a = ap.parse_args(args)
    try:
        return a.func(a)
    except (GeometryError, RuleError, LayoutError, NetlistError, ViewsError) as exc:
        print(f"itemweave: error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
