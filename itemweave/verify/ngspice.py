"""How the checks run ngspice: one batch run in its own folder, with the checks' .spiceinit.

(Kept apart from tools.py, which the characterization's provenance keys hash as part of the extraction.)
"""
from __future__ import annotations

import re
from pathlib import Path

from .tools import need, run

# every ngspice run of the checks: one thread (ngspice's second OpenMP thread spins at 100 % for a ~10 %
# speed-up of one small deck; with as many runs as cores it starves the others: a 2.5 s check took 63 s
# in a 2-core run), hsa compatibility, no model check
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def spice_folder(work: Path) -> Path:
    """`work` made, with the checks' .spiceinit in it (ngspice reads it from its working folder)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    return work


def ngspice_batch(deck: str, work: Path, name: str, timeout: int | None) -> str:
    """Write `deck` as work/name beside the .spiceinit, run `ngspice -b name` there and return its
    output (ToolError on a non-zero exit; `timeout` None: no limit by seconds)."""
    (spice_folder(work) / name).write_text(deck)
    return run([need("ngspice"), "-b", name], Path(work), timeout=timeout)


def spice_values(out: str, names: str = r"\w+") -> dict[str, float]:
    """Every 'NAME = number' line (meas / print results) of an ngspice output, NAME lower-cased."""
    return {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(rf"^({names})\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", out, re.M)}
