"""Prepare the inputs of the block flow (flow/block) under WORK/src.

* cells used: every cells/*.sp; each must have a LEF macro (lib/sky130_iw_sc_hd.lef),
  a GDS (build/gds/<cell>.gds), a Liberty cell and a readable @function/@seq header.
  A cell lacking any of them is an error, one line per cell naming what it lacks
  (exit 1): no cell of the library is left out of the block;
* merged GDS of those cells -> build/gds/sky130_iw_sc_hd.gds (klayout.db);
* LEF copied to WORK/src (optionally damaged: --damage CELL:PIN:DX moves the
  first RECT of that pin by DX um, a negative control);
* Liberty: lib/sky130_iw_sc_hd__tt_025C_1v80.lib (our characterization; `make lib`);
* Verilog of the block (block_gen.py) -> WORK/src/iw_block.v;
* WORK/src/inputs.mk (read by flow/block/config.mk), WORK/src/cells.txt,
  WORK/src/inputs.json (what was used) and WORK/src/stamp (hash of all inputs).

    block_prep.py [--work build/block] [--lef L] [--lib L] [--gds-dir D] [--damage C:P:DX]
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import block_gen  # noqa: E402
from itemweave.views.function import FunctionError, read_function  # noqa: E402

LIB = "sky130_iw_sc_hd"
TT_LIB = ROOT / "lib" / f"{LIB}__tt_025C_1v80.lib"


def lef_macros(text: str) -> list[str]:
    return re.findall(r"^\s*MACRO\s+(\S+)", text, re.M)


def lef_filter(text: str, keep: set[str]) -> str:
    """Drop MACRO blocks not in keep."""
    out, skip = [], False
    for line in text.splitlines(keepends=True):
        m = re.match(r"\s*MACRO\s+(\S+)", line)
        if m:
            skip = m.group(1) not in keep
            name = m.group(1)
        if not skip:
            out.append(line)
        if skip and re.match(rf"\s*END\s+{re.escape(name)}\s*$", line):
            skip = False
    return "".join(out)


def lef_damage(text: str, cell: str, pin: str, dx: float) -> str:
    """Move the first RECT of PIN in MACRO cell by dx um in x."""
    lines = text.splitlines(keepends=True)
    in_cell = in_pin = False
    for k, line in enumerate(lines):
        if re.match(rf"\s*MACRO\s+{re.escape(cell)}\s*$", line):
            in_cell = True
        elif in_cell and re.match(rf"\s*PIN\s+{re.escape(pin)}\s*$", line):
            in_pin = True
        elif in_pin:
            m = re.match(r"(\s*RECT\s+)([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)(\s*;.*)", line, re.S)
            if m:
                x1, y1, x2, y2 = (float(m.group(i)) for i in range(2, 6))
                lines[k] = f"{m.group(1)}{x1 + dx:.3f} {y1:.3f} {x2 + dx:.3f} {y2:.3f}{m.group(6)}"
                return "".join(lines)
    raise SystemExit(f"--damage: no RECT of pin {pin} in MACRO {cell}")


def merge_gds(files: list[Path], out: Path) -> None:
    import klayout.db as kdb
    lay = kdb.Layout()
    lay.dbu = 0.001
    for f in files:
        lay.read(str(f))
    tmp = out.with_name(f"{out.stem}.{os.getpid()}.tmp.gds")
    lay.write(str(tmp))
    tmp.replace(out)


def sha(paths: list[Path], extra: str = "") -> str:
    h = hashlib.sha256(extra.encode())
    for p in sorted(set(paths)):
        if not p.is_file():
            continue
        h.update(str(p).encode())
        h.update(p.read_bytes())
    return h.hexdigest()


def cell_problems(cells: list[Path], lef: Path, macros: set[str], gds_dir: Path, lib: Path,
                  lib_cells: set[str]) -> list[str]:
    """One line per cell that cannot join the block: the cell and everything it lacks."""
    out = []
    for sp in cells:
        name, lacks = sp.stem, []
        if name not in macros:
            lacks.append(f"no LEF macro in {lef}")
        if not (gds_dir / f"{name}.gds").is_file():
            lacks.append(f"no GDS {gds_dir / f'{name}.gds'}")
        if name not in lib_cells:
            lacks.append(f"not in the Liberty {lib}")
        try:
            read_function(sp)
        except FunctionError as exc:
            lacks.append(f"function header: {exc}")
        if lacks:
            out.append(f"block: cell {name}: " + "; ".join(lacks))
    return out


def prep(work: Path, lef: Path, lib: Path | None, gds_dir: Path, damage: str | None = None,
         cells_dir: Path = ROOT / "cells", merged: Path | None = None) -> dict:
    src = work / "src"
    src.mkdir(parents=True, exist_ok=True)
    if not lef.is_file():
        raise SystemExit(f"{lef}: missing (run `make lib`)")
    lef_text = lef.read_text()
    macros = set(lef_macros(lef_text))
    lib = lib or TT_LIB
    if not lib.is_file():
        raise SystemExit(f"{lib}: missing (run `make lib`)")
    lib_cells = set(re.findall(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', lib.read_text(), re.M))
    used = sorted(cells_dir.glob("*.sp"))
    if not used:
        raise SystemExit(f"block: no cells in {cells_dir}")
    problems = cell_problems(used, lef, macros, gds_dir, lib, lib_cells)
    if problems:   # every cell of the library is in the block, or there is no block (exit 1)
        raise SystemExit("\n".join(problems))
    names = [p.stem for p in used]
    # LEF (filtered to the used cells, optionally damaged)
    text = lef_filter(lef_text, set(names))
    if damage:
        c, p, dx = damage.split(":")
        text = lef_damage(text, c, p, float(dx))
    lef_out = src / f"{LIB}.lef"
    lef_out.write_text(text)
    # Liberty
    lib_kind, lib_out = "project", lib
    # GDS
    merged = merged or gds_dir / f"{LIB}.gds"
    gds_in = [gds_dir / f"{n}.gds" for n in names]
    merge_gds(gds_in, merged)
    # Verilog
    (src / "iw_block.v").write_text(block_gen.verilog_text(used))
    (src / "cells.txt").write_text("\n".join(names) + "\n")
    (src / "inputs.mk").write_text(
        "# written by scripts/block_prep.py\n"
        f"export ADDITIONAL_LEFS = {lef_out}\n"
        f"export ADDITIONAL_LIBS = {lib_out}\n"
        f"export ADDITIONAL_GDS = {merged}\n"
        f"export VERILOG_FILES = {src / 'iw_block.v'}\n")
    flow = sorted((ROOT / "flow" / "block").glob("*"))
    stamp = sha([lef_out, lib_out, src / "iw_block.v", *gds_in, *flow,
                 *(ROOT / "scripts" / f"block_{n}.py" for n in ("prep", "gen", "flow"))],
                extra=damage or "")
    info = {"cells": names, "lef": str(lef_out), "lef_source": str(lef),
            "liberty": str(lib_out), "liberty_kind": lib_kind, "gds": str(merged),
            "damage": damage, "stamp": stamp}
    (src / "inputs.json").write_text(json.dumps(info, indent=1) + "\n")
    return info


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", default=str(ROOT / "build" / "block"))
    ap.add_argument("--lef", default=str(ROOT / "lib" / f"{LIB}.lef"))
    ap.add_argument("--lib", default=None, help=f"default {TT_LIB}")
    ap.add_argument("--gds-dir", default=str(ROOT / "build" / "gds"))
    ap.add_argument("--damage", default=None, metavar="CELL:PIN:DX")
    a = ap.parse_args()
    info = prep(Path(a.work).resolve(), Path(a.lef).resolve(),
                Path(a.lib).resolve() if a.lib else None, Path(a.gds_dir).resolve(), a.damage)
    print(f"block: {len(info['cells'])} cells: " + " ".join(c.split('__')[-1] for c in info["cells"]))
    print(f"block: Liberty ({info['liberty_kind']}): {info['liberty']}")
    print(f"block: LEF {info['lef']}{' DAMAGED ' + info['damage'] if info['damage'] else ''}")
    print(f"block: GDS {info['gds']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
