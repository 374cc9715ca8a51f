"""The kit's two device-model files, and the holds of every sleep-leakage bench.

SKY130 ships its transistor models twice: ``libs.tech/combined/sky130.lib.spice`` (loads in about
4 s) and ``libs.tech/ngspice/sky130.lib.spice`` (about 15 s, the only one with bins below
W = 0.42 um).  They agree on delays within about 10 % but not on picoamperes: for some geometries
and corners one gives 10x to 1e6x the off current of the other (reports/leakage.md, Models).  So
every published leakage figure is simulated with both and the larger is taken (``MODEL_SETS``).

A deck loads one of them through :func:`model_include`: by default a reduced file written under
build/ that holds the corner section's parameters and only the devices the netlists use, copied
text-for-text (by ``.include``) out of the kit at run time; the full ``.lib`` section otherwise.
``tests/test_models.py`` checks that the reduced files give the same currents as the full ones.

Sleep holds (Specification S11.2: tt 25 C after 100 ms, ff 125 C after 10 ms): a hub stops its clock
for milliseconds to seconds, so a leakage figure is read after each hold of ``SleepCorner.holds``
(time since the last input change) in ONE transient per run; the step is fine around the edges
and then grows under a log grid of breakpoints (:func:`breakpoints`) with a largest step of
hold / ``STEP_DIV`` (../shared/TOOLCHAIN.md sec. 9).
"""
from __future__ import annotations

import hashlib
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

__all__ = ["MODEL_SETS", "lib_path", "lib_line", "reduced_text", "model_include", "SleepCorner", "SLEEP_CORNERS",
           "holds_for", "breakpoints", "STEP_DIV", "PER_DECADE", "FINE", "SETTLE_TOL", "hold_label"]

MODEL_SETS = ("combined", "ngspice")


def _pdk() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")


def lib_path(models: str) -> Path:
    if models not in MODEL_SETS:
        raise ValueError(f"unknown model file {models!r} (known: {', '.join(MODEL_SETS)})")
    return _pdk() / "libs.tech" / models / "sky130.lib.spice"


def lib_line(models: str, section: str) -> str:
    return f".lib {lib_path(models)} {section}"


def _section(path: Path, section: str) -> list[str]:
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$", path.read_text(),
                  re.M | re.S | re.I)
    if not m:
        raise KeyError(f"{path}: no .lib {section}")
    return m.group(1).splitlines()


def _subckt_blocks(path: Path, names: set[str]) -> dict[str, str]:
    out: dict[str, list[str]] = {}
    cur = None
    with open(path, encoding="utf-8", errors="replace") as fh:
        for line in fh:
            m = re.match(r"\.subckt\s+(\S+)", line, re.I)
            if m:
                cur = m.group(1) if m.group(1) in names else None
                if cur:
                    out[cur] = []
            if cur:
                out[cur].append(line)
                if re.match(r"\.ends", line, re.I):
                    cur = None
    return {k: "".join(v) for k, v in out.items()}


def _include_target(line: str) -> str | None:
    m = re.match(r"\.include\s+\"?([^\"\s]+)\"?", line.strip(), re.I)
    return m.group(1) if m else None


def _param_block(path: Path) -> list[str]:
    """The first `.param` statement of a file with its continuation lines."""
    lines = path.read_text().splitlines()
    i = next((k for k, l in enumerate(lines) if l.strip().lower() == ".param"), None)
    if i is None:
        return []
    out = [".param"]
    for l in lines[i + 1:]:
        if not l.startswith("+"):
            break
        out.append(l)
    return out


def _device_includes(corner_file: Path, devices: set[str]) -> list[Path]:
    """The files a corner file includes whose names start with one of the devices (its model and mismatch
    files, e.g. sky130_fd_pr__pfet_01v8_hvt__tt.pm3.spice)."""
    out = []
    for raw in corner_file.read_text().splitlines():
        inc = _include_target(raw)
        if inc and any(Path(inc).name.startswith(d + "__") for d in devices):
            out.append((corner_file.parent / inc).resolve())
    return out


def _defined(files: list[Path], devices: set[str], depth: int = 3) -> set[str]:
    """The devices a `.subckt` or `.model` line of the files (or of the files they include) defines."""
    found = set()
    pat = re.compile(r"^\s*\.(?:subckt|model)\s+(\S+)", re.I | re.M)
    for f in files:
        text = f.read_text(errors="replace")
        found |= {m for m in pat.findall(text) if m in devices}
        if depth > 0:
            inner = [(f.parent / i).resolve() for i in (_include_target(l) for l in text.splitlines()
                                                         if l.lstrip().lower().startswith(".include")) if i]
            found |= _defined([i for i in inner if i.is_file()], devices, depth - 1)
    return found


def _reduced_combined(section: str, devices: set[str]) -> str | None:
    """The section's .params, parameters_* and models_global, the continuous models' .subckt blocks of
    the devices used; a device only in the legacy discrete models (the kit cells' special_nfet_01v8)
    from its own files as the corner's legacy file includes them, with the legacy .params and scale."""
    lib = lib_path("combined")
    base = lib.parent
    lines = []
    fet = None
    for raw in _section(lib, section):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.lower().startswith(".param"):
            lines.append(s)
            continue
        inc = _include_target(s)
        if inc is None:
            continue
        if inc.startswith("continuous/parameters_") or inc == "continuous/models_global.spice":
            lines.append(f".include {base / inc}")
        elif inc == "continuous/models_fet.spice":
            fet = base / inc
    if fet is None:
        return None
    blocks = _subckt_blocks(fet, set(devices))
    missing = set(devices) - set(blocks)
    legacy = []
    if missing:
        corner = base / "corners" / f"{section}.spice"
        if not corner.is_file():
            return None
        files = _device_includes(corner, missing)
        if _defined(files, missing) != missing:
            return None
        legacy = [".option scale=1.0u", *_param_block(base / "corners" / "all.spice")] + [f".include {f}" for f in files]
    return "\n".join(lines + [blocks[d] for d in sorted(blocks)] + legacy)


def _reduced_ngspice(section: str, devices: set[str]) -> str | None:
    """The section's .param lines, the scale option, lod parameters and the rotweak .params of
    all.spice, and of the corner file only the model files of the devices used."""
    lib = lib_path("ngspice")
    base = lib.parent
    lines = []
    corner = None
    for raw in _section(lib, section):
        s = raw.strip()
        if s.lower().startswith(".param"):
            lines.append(s)
            continue
        inc = _include_target(s)
        if inc and inc.startswith("corners/") and inc.endswith(".spice") and "/" not in inc[len("corners/"):]:
            corner = base / inc
    if corner is None:
        return None
    lines.append(".option scale=1.0u")
    lines.append(f".include {base / 'parameters' / 'lod.spice'}")
    lines += _param_block(base / "all.spice")
    # (the ngspice file defines special_nfet_01v8 inside the nfet_01v8 model file: look there too)
    files = _device_includes(corner, set(devices) | {d.replace("special_", "") for d in devices})
    if _defined(files, set(devices)) != set(devices):
        return None
    lines += [f".include {f}" for f in files]
    return "\n".join(lines)


def reduced_text(models: str, section: str, devices: set[str]) -> str | None:
    """A model file for `section` with only `devices`, or None when a device is not found."""
    body = (_reduced_combined if models == "combined" else _reduced_ngspice)(section, set(devices))
    if body is None:
        return None
    head = [f"* reduced sky130 models: {models} file, corner {section}, devices {' '.join(sorted(devices))}",
            f"* generated at run time from {lib_path(models)} (section .lib {section})"]
    return "\n".join(head) + "\n" + body + "\n"


def model_include(models: str, section: str, devices: set[str], outdir: Path, reduced: bool = True) -> str:
    """The model line for a deck: an .include of a reduced file in `outdir`, or the kit .lib section."""
    if reduced:
        text = reduced_text(models, section, devices)
        if text is not None:
            h = hashlib.sha256(text.encode()).hexdigest()[:12]
            path = Path(outdir) / f"models_{models}_{section}_{h}.spice"
            if not path.is_file():
                path.parent.mkdir(parents=True, exist_ok=True)
                tmp = path.with_suffix(f".tmp{os.getpid()}")
                tmp.write_text(text)
                tmp.replace(path)
            return f".include {path.resolve()}"
    return lib_line(models, section)


# ---------------------------------------------------------------- sleep holds

@dataclass(frozen=True)
class SleepCorner:
    name: str          # e.g. tt_025C_1v80
    process: str       # model section
    temp: float        # C
    vdd: float         # V
    holds: tuple       # s, times after the last input change at which the currents are read

    @property
    def label(self) -> str:
        return f"{self.process} {self.temp:g} C"


COOL_HOLDS = (100e-9, 1e-3, 10e-3, 100e-3)   # at or below room temperature charge moves slowly: read late
HOT_HOLDS = (1e-6, 100e-6, 10e-3)            # hot: leakage is 100-1000x faster, states settle or are lost early
HOT_C = 100.0                                # a corner at or above this temperature uses HOT_HOLDS

SLEEP_CORNERS = {
    "tt": SleepCorner("tt_025C_1v80", "tt", 25.0, 1.80, COOL_HOLDS),
    "ff": SleepCorner("ff_125C_1v80", "ff", 125.0, 1.80, HOT_HOLDS),
}

STEP_DIV = 200        # largest step = longest hold / STEP_DIV ...
PER_DECADE = 20       # ... and this many breakpoints per decade of time after the last edge
FINE = 4              # the step check: STEP_DIV and PER_DECADE both FINE times larger
SETTLE_TOL = 0.05     # a state whose current moves more than this between the last two holds is "not settled"


def holds_for(temp: float) -> tuple:
    """The holds of a corner at temperature `temp` (C): the Liberty corners take the schedule of the
    sleep corner they resemble (ss 100 C the hot one, ff -40 C the cool one)."""
    return HOT_HOLDS if temp >= HOT_C else COOL_HOLDS


GRID_FROM = 10e-9     # s after the last edge where the log grid of breakpoints starts (the first hold is 100 ns)


def breakpoints(t0: float, t_end: float, per_decade: int = PER_DECADE, first: float = GRID_FROM) -> list[float]:
    """Log-spaced times from t0 + first to t_end (s), per_decade per decade (the caller adds the holds'
    ends).  Starting at 1 ns put breakpoints 30 ps apart at the finer step, where ngspice's step
    fell to 1e-16 s and the femtoampere input currents stopped converging."""
    out = []
    n = int(math.ceil(per_decade * math.log10(max(t_end - t0, first * 10) / first)))
    for k in range(n + 1):
        t = t0 + first * 10 ** (k / per_decade)
        if t < t_end:
            out.append(t)
    return out


def hold_label(h: float) -> str:
    for unit, scale in (("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if h >= scale * 0.999:
            return f"{h / scale:g} {unit}"
    return f"{h:g} s"
