"""Where the external tools and the kit lie, and how to run them in a scratch folder."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

TCL = Path(__file__).resolve().parent / "tcl"


class ToolError(RuntimeError):
    """An external tool failed or did not print what proves it ran."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    p = Path(root) / "sky130A"
    if not p.is_dir():
        raise ToolError(f"PDK_ROOT={root}: no sky130A kit there")
    return Path(root)


def magicrc() -> Path:
    p = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not p.is_file():
        raise ToolError(f"Magic rc file not found: {p}")
    return p


def kit_gds() -> Path:
    return pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"


def klayout_deck() -> Path:
    return pdk_root() / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


def need(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise ToolError(f"'{tool}' is not on PATH")
    return path


def run(cmd: list[str], cwd: Path, env: dict | None = None, timeout: int = 600) -> str:
    """Run a tool in cwd with stdin closed; return stdout+stderr; raise on a non-zero exit."""
    # timeout: a hang guard only, far above any normal run (Magic, netgen, KLayout on one cell take
    # seconds); no result depends on it
    full_env = dict(os.environ)
    full_env.update(env or {})
    proc = subprocess.run(cmd, cwd=cwd, env=full_env, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=timeout)
    out = proc.stdout + proc.stderr
    (Path(cwd) / f"{Path(cmd[0]).name}.log").write_text(out)
    if proc.returncode != 0:
        raise ToolError(f"{Path(cmd[0]).name} exited {proc.returncode} in {cwd}: {out.strip().splitlines()[-1:] }")
    return out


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


def magic(script: Path, cwd: Path, env: dict) -> str:
    return run([need("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)], cwd, env)
