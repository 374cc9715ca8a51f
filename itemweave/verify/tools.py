"""Where the external tools and the kit lie, and how to run them in a scratch folder."""
from __future__ import annotations

import os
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


def magic(script: Path, cwd: Path, env: dict) -> str:
    return run([need("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)], cwd, env)
