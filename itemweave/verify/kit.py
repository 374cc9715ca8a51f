"""Which kit: its name, read in this one place, checked against $PDK_ROOT and the project.

The kit's name is `itemweave --pdk NAME`, else $PDK, else sky130A.  check_kit() fails with one
line (KitError) when that kit is not a folder under $PDK_ROOT (naming the folders that are),
when the project has no rule table rules/<kit>.toml for it, or when the kit has no
standard-cell library KIT_LIBRARY under <kit>/libs.ref (the library our cells abut and are
compared with).

This sits beside tools.py rather than in it: tools.py is one of the extraction scripts in the
Liberty provenance keys (charlib/spice.py xscripts_fingerprint), so any code change there makes
lib/sky130_iw_sc_hd.charkeys stale.  tools.pdk_root() and the paths built on it still spell
sky130A; that agrees with this check as long as rules/sky130A.toml is the only rule table.
"""
from __future__ import annotations

import os
from pathlib import Path

from ..rules import RULES_FILE
from .tools import ToolError

DEFAULT_PDK = "sky130A"
KIT_LIBRARY = "sky130_fd_sc_hd"
RULES_DIR = RULES_FILE.parent

__all__ = ["DEFAULT_PDK", "KIT_LIBRARY", "KitError", "pdk_name", "check_kit", "KIT_FUNCTION", "KIT_SEQ_KIND",
           "kit_counterpart", "write_kit_gds"]

# our function name -> the kit's name for the same function, where they differ (the kit cell a cell of ours
# is compared with: the same function at the same drive)
KIT_FUNCTION = {"aoi21": "a21oi", "detsff": "dfxtp", "tdetff": "dfxtp", "sdetsff": "dfxtp", "stdetff": "dfxtp"}
# the kit's sequential cells we compare with, by the sequential kind of views/function.py
KIT_SEQ_KIND = {"dfxtp": "dff", "dlxtp": "latch"}


class KitError(ToolError):
    """The kit asked for is not there, or the project has nothing for it (one line)."""


def pdk_name(name: str | None = None) -> str:
    """The kit's name: `name` if given, else $PDK, else sky130A."""
    return name if name is not None else (os.environ.get("PDK") or DEFAULT_PDK)


def _folders(d: Path) -> list[str]:
    return sorted(p.name for p in d.iterdir() if p.is_dir() and not p.name.startswith("."))


def check_kit(name: str | None = None) -> Path:
    """$PDK_ROOT/<kit> after checking it is there and the project has a rule table for it;
    otherwise KitError with one line."""
    name = pdk_name(name)
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not root.is_dir():
        raise KitError(f"kit '{name}': PDK_ROOT {root} is not a folder")
    kits = _folders(root)
    if name not in kits:                 # a listed name only: no '..', no path
        raise KitError(f"kit '{name}' is not under {root} (there: {', '.join(kits) or 'nothing'})")
    table = RULES_DIR / f"{name}.toml"
    if not table.is_file():
        tables = sorted(p.stem for p in RULES_DIR.glob("*.toml"))
        raise KitError(f"kit '{name}' is under {root} but the project has no rule table for it "
                       f"(no rules/{name}.toml; tables: {', '.join(tables) or 'none'})")
    refs = root / name / "libs.ref"
    if not (refs / KIT_LIBRARY).is_dir():
        there = ", ".join(_folders(refs)) if refs.is_dir() else "no libs.ref"
        raise KitError(f"kit '{name}' has no standard-cell library {KIT_LIBRARY} under {refs} "
                       f"(there: {there or 'nothing'})")
    return root / name


def kit_counterpart(cell: str) -> str:
    """The kit cell of the same function and drive: sky130_iw_sc_hd__detsff_2 -> sky130_fd_sc_hd__dfxtp_2."""
    short = cell.split("__", 1)[-1]
    func, _, drive = short.rpartition("_")
    return f"{KIT_LIBRARY}__{KIT_FUNCTION.get(func, func)}_{drive}"


def write_kit_gds(cell: str, out_dir: Path) -> Path:
    """The kit cell `cell` alone in a GDS file of its own under out_dir (read out of the kit's GDS at
    run time, for extraction; nothing of it is kept in the repository)."""
    import klayout.db as kdb

    from .tools import kit_gds
    ly = kdb.Layout()
    ly.read(str(kit_gds()))
    if not ly.has_cell(cell):
        raise KitError(f"{kit_gds()}: no cell {cell}")
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.select_cell(ly.cell(cell).cell_index())
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{cell}.gds"
    ly.write(str(gds), opt)
    return gds
