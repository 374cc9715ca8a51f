"""PVT corners and the device models for them.

The kit ships its transistor models twice (``libs.tech/combined`` and ``libs.tech/ngspice``);
:mod:`itemweave.models` reads both and writes the reduced per-device files (the same numbers
as the whole ``.lib`` section in a fraction of its load time).  Delays, transitions, internal
power and the constraint tables are simulated with the combined file (``models="combined"``,
the default here); leakage with both, the larger kept (measure.comb_leakage / seq_leakage).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import models as MD
from ..verify.tools import pdk_root

__all__ = ["Corner", "CORNERS", "corner", "combined_lib", "model_text", "model_file", "kit_liberty", "kit_spice"]


@dataclass(frozen=True)
class Corner:
    name: str        # library suffix, e.g. tt_025C_1v80
    process: str     # section of the combined .lib (tt, ss, ff)
    temp: float      # deg C
    vdd: float       # V

    @property
    def process_number(self) -> float:
        return 1.0


CORNERS = (
    Corner("tt_025C_1v80", "tt", 25.0, 1.80),
    Corner("ss_100C_1v60", "ss", 100.0, 1.60),
    Corner("ff_n40C_1v95", "ff", -40.0, 1.95),
)


def corner(name: str) -> Corner:
    for c in CORNERS:
        if c.name == name or c.process == name:
            return c
    raise KeyError(f"unknown corner {name} (known: {' '.join(c.name for c in CORNERS)})")


def combined_lib() -> Path:
    return MD.lib_path("combined")


def kit_liberty(c: Corner) -> Path:
    return pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{c.name}.lib"


def kit_spice() -> Path:
    return pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def model_text(c: Corner, devices: set[str], models: str = "combined") -> str | None:
    """Reduced model text of `models` for corner c, or None when a device is not in it."""
    return MD.reduced_text(models, c.process, devices)


def model_file(c: Corner, devices: set[str], outdir: Path, reduced: bool = True, models: str = "combined") -> str:
    """The model line for a deck: an .include of a reduced file of `models`, or the kit .lib section."""
    return MD.model_include(models, c.process, devices, outdir, reduced)
