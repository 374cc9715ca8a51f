"""Validation: the kit's own sky130_fd_sc_hd__inv_1 and __dfxtp_1, characterized
by the same code, against the kit's Liberty tables.

The kit netlists are read at run time from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (mode
'spice', schematic without parasitics) or extracted by Magic (R+C) from the kit
GDS (mode 'pex', the same extraction our cells get).
"""
from __future__ import annotations

from pathlib import Path

from .corners import Corner, kit_liberty
from .flow import Job, assemble, kit_indices, parts_of, run_jobs
from .liberty import Group, interpolate, read_cell, table
from .spice import BUILD, CellSetup, prepare_kit_cell, run_folder

__all__ = ["KIT_CELLS", "kit_setups", "characterize_kit", "compare"]

KIT_CELLS = {
    "sky130_fd_sc_hd__inv_1": "* @function Y = !A",
    "sky130_fd_sc_hd__dfxtp_1": "* @seq dff D=D clk=CLK Q=Q",
}

# below these magnitudes a relative difference means nothing: compare to the floor instead
FLOOR = {"time": 0.010, "power": 0.001, "cap": 0.0001, "leak": 0.001}


def kit_setups(mode: str = "spice", work: Path | None = None) -> list[CellSetup]:
    work = Path(work) if work is not None else run_folder()
    out = []
    for cell, header in KIT_CELLS.items():
        area = float(read_cell(kit_liberty(_tt()), cell).attr("area"))
        out.append(prepare_kit_cell(cell, header, area, work, mode))
    return out


def _tt() -> Corner:
    from .corners import CORNERS
    return CORNERS[0]


def characterize_kit(corners: list[Corner], jobs: int, modes=("spice", "pex"), log=None) -> dict:
    """{(mode, corner name, cell): our cell dict}."""
    setups = {m: kit_setups(m) for m in modes}
    joblist = []
    for m, ss in setups.items():
        for i, s in enumerate(ss, 1):
            idx = kit_indices(s.ref)
            for c in corners:
                for part in parts_of(s):
                    j = Job(s, c, part, idx, i, len(ss))
                    j.mode = m
                    joblist.append(j)
    # the two modes share cell names: run them separately
    out = {}
    for m, ss in setups.items():
        res = run_jobs([j for j in joblist if j.mode == m], jobs, BUILD / "cache_kit" / m, **({"log": log} if log else {}))
        for s in ss:
            idx = kit_indices(s.ref)
            for c in corners:
                r = {part: res[(s.name, c.name, part)] for part in parts_of(s)}
                out[(m, c.name, s.name)] = assemble(s, c, idx, r)
    return out


def _when_key(w: str) -> frozenset:
    return frozenset(x.strip() for x in w.replace("(", "").replace(")", "").split("&"))


def _rel(ours: float, kit: float, floor: float) -> float:
    return (ours - kit) / max(abs(kit), floor)


def _stats(pairs, floor) -> dict:
    rel = [_rel(o, k, floor) for o, k in pairs]
    i = max(range(len(rel)), key=lambda n: abs(rel[n]))
    return {"n": len(rel), "mean": sum(rel) / len(rel), "mean_abs": sum(abs(r) for r in rel) / len(rel),
            "max": rel[i], "at": pairs[i], "abs": sum(abs(o - k) for o, k in pairs) / len(pairs)}


def _pairs2(ours, i1, i2, kit_group):
    """(ours, kit) at our index points; the kit's table is interpolated there (its ss and ff
    libraries use other indices than the tt one ours come from)."""
    k1, k2, rows = table(kit_group)
    return [(ours[i][j], interpolate(k1, k2, rows, x, y)) for i, x in enumerate(i1) for j, y in enumerate(i2)]


def _pairs1(ours, idx, kit_group):
    k1, _, rows = table(kit_group)
    flat = rows[0] if len(rows) == 1 else [r[0] for r in rows]
    return [(o, interpolate(k1, [], [flat], x)) for o, x in zip(ours, idx)]


def compare(ours: dict, kit: Group) -> list[dict]:
    """Rows {quantity, n, mean (signed, relative), mean_abs, max, at (ours, kit)}."""
    rows = []

    def add(name, pairs, kind):
        if pairs:
            rows.append({"quantity": name, **_stats(pairs, FLOOR[kind])})

    kpins = {p.name: p for p in kit.all("pin")}
    for p in ours["pins"]:
        kp = kpins[p["name"]]
        if p["direction"] == "input":
            add(f"{p['name']} rise_capacitance", [(p["rise_cap"], float(kp.attr("rise_capacitance")))], "cap")
            add(f"{p['name']} fall_capacitance", [(p["fall_cap"], float(kp.attr("fall_capacitance")))], "cap")
            for ck in p.get("constraints", []):
                kt = [t for t in kp.all("timing") if t.attr("timing_type") == ck["type"]]
                if kt:
                    for d in ("rise", "fall"):
                        add(f"{p['name']} {ck['type']} {d}_constraint",
                            _pairs2(ck[d], ck["index_1"], ck["index_2"], kt[0].one(f"{d}_constraint")), "time")
            if p.get("mpw"):
                kt = [t for t in kp.all("timing") if t.attr("timing_type") == "min_pulse_width"]
                if kt:
                    for lvl, grp in (("high", "rise_constraint"), ("low", "fall_constraint")):
                        if p["mpw"].get(lvl) and kt[0].all(grp):
                            add(f"{p['name']} min_pulse_width {lvl}",
                                _pairs1(p["mpw"][lvl], p["mpw"]["index"], kt[0].one(grp)), "time")
            if p.get("power"):
                ip = kp.all("internal_power")
                if ip:
                    for d in ("rise", "fall"):
                        add(f"{p['name']} {d}_power (input)",
                            _pairs1(p["power"][d], p["power"]["index"], ip[0].one(f"{d}_power")), "power")
        else:
            for t in p["timing"]:
                kt = [x for x in kp.all("timing") if x.attr("related_pin") == t["related"]
                      and x.attr("timing_type") == t["type"]]
                if not kt:
                    continue
                for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    add(f"{t['related']}->{p['name']} {key}",
                        _pairs2(t[key], t["index_1"], t["index_2"], kt[0].one(key)), "time")
            for pw in p["power"]:
                kip = [x for x in kp.all("internal_power") if x.attr("related_pin") == pw["related"]]
                if kip:
                    for d in ("rise", "fall"):
                        add(f"{pw['related']}->{p['name']} {d}_power",
                            _pairs2(pw[d], pw["index_1"], pw["index_2"], kip[0].one(f"{d}_power")), "power")
    kleak = {_when_key(g.attr("when")): float(g.attr("value")) for g in kit.all("leakage_power")}
    pairs = [(x["value"], kleak[_when_key(x["when"])]) for x in ours["leakage"] if _when_key(x["when"]) in kleak]
    add("leakage_power (per state)", pairs, "leak")
    add("cell_leakage_power", [(ours["cell_leakage"], float(kit.attr("cell_leakage_power")))], "leak")
    return rows
