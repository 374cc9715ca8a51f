"""Liberty characterization of sky130_iw_sc_hd with ngspice (Specification S7.3).

Modules: corners (PVT corners, reduced kit models), spice (ngspice sessions, cell
preparation: build + Magic R+C extraction), measure (NLDM tables, power, leakage,
setup/hold, pulse width), liberty (reader, interpolation, writer), flow (jobs,
cache, parallel runs, Liberty assembly), validate (kit cells against the kit's
Liberty), check (off-grid re-simulation of a table point).
"""
from .corners import CORNERS, Corner, corner
from .flow import LIBRARY, characterize, kit_indices, lib_path, library_cells

__all__ = ["CORNERS", "Corner", "corner", "LIBRARY", "characterize", "kit_indices", "lib_path", "library_cells"]
