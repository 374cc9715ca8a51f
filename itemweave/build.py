"""The generator pipeline: netlist -> checks -> folding -> placement -> drawing -> routing -> pins -> files.

    itemweave build cells/NAME.sp   ->  build/gds/NAME.gds, build/mag/NAME.mag
"""
from __future__ import annotations

import heapq
import time
from dataclasses import dataclass
from pathlib import Path

from .draw import Geometry, LayoutError, draw_devices, positions
from .frame import POWER_PORTS, frame
from .geometry import Cell
from .netlist import PFET_SVT, Subckt, check_library_rules, read_spice
from .place import Placement, fold, order, order_halves
from .route import RouteError, draw_routes, route
from . import variants
from .rules import RuleTable, load
from .writers import atomic_write
from .writers.gds import gds_bytes
from .writers.mag import mag_text


HALF_SEEDS = (1, 2, 3)   # bisections tried when the narrowest placement does not route


@dataclass
class Result:
    cell: Cell
    subckt: Subckt
    placement: Placement
    seconds: float
    gds: Path | None = None
    mag: Path | None = None
    schematic: Path | None = None   # the LVS reference: cells/NAME.sp or a derived variant


def generate(sub: Subckt, table: RuleTable | None = None, max_widen: int = 6,
             halves: bool = True) -> tuple[Cell, Placement]:
    """Draw and route a cell; when routing fails, give the placement more room.

    Each failure widens (by one routing column pair) the column boundary crossed by the
    most nets that is not yet widened, the cell edges counting as boundaries. After
    `max_widen` widenings the cell is placed again in two halves (place.order_halves,
    one placement per seed of HALF_SEEDS), with terminals that diffusion already joins
    left unrouted; of these the narrowest that routes wins: the narrowest attempt so far
    is tried next, and each failure widens that placement as above (_narrowest_halves).
    When none routes (or with `halves` false) the cell is refused as unroutable.
    """
    t = table or load()
    g = Geometry(t)
    fingers = fold(sub, g.max_w_n, g.max_w_p)
    pl = order(fingers, rails=set(POWER_PORTS))
    try:
        return _widened(sub, pl, g, t, max_widen), pl
    except RouteError as exc:
        if not halves:
            raise
        narrow = exc
    found = _narrowest_halves(sub, fingers, g, t, max_widen)
    if found is None:
        raise RouteError(f"{narrow}; placed in two halves it does not route either") from None
    return found


def _halves(fingers: list, g: Geometry) -> list[Placement]:
    """Placements in two halves, one per bisection seed (HALF_SEEDS), distinct ones
    only, narrowest (fewest positions) first, then least dense; seed order on ties."""
    out: dict[tuple, Placement] = {}
    for seed in HALF_SEEDS:
        pl = order_halves(fingers, rails=set(POWER_PORTS), seed=seed)
        out.setdefault(tuple(pl.columns), pl)
    return sorted(out.values(), key=lambda pl: (positions(pl, g)[2], pl.density))


def _narrowest_halves(sub: Subckt, fingers: list, g: Geometry, t: RuleTable,
                      max_widen: int) -> tuple[Cell, Placement] | None:
    """The narrowest routable cell of the placements in halves: attempts in order of their width
    (positions with the boundaries widened so far; the order of _halves on ties), each failure
    queued again one widening wider, up to `max_widen` widenings a placement."""
    pls = _halves(fingers, g)
    queue = [(positions(pl, g)[2], i, frozenset()) for i, pl in enumerate(pls)]
    heapq.heapify(queue)
    while queue:
        _, i, widen = heapq.heappop(queue)
        pl = pls[i]
        try:
            return _draw(sub, pl, g, t, widen, True), pl
        except RouteError:
            nxt = _next_widen(pl, widen)
            if len(widen) < max_widen and nxt is not None:
                heapq.heappush(queue, (positions(pl, g, widen | {nxt})[2], i, widen | {nxt}))
    return None


def _next_widen(pl: Placement, widen: frozenset) -> int | None:
    """The boundary to widen next: the most crossed one not yet widened (nearer the middle, then
    leftmost, on ties); None when every boundary is widened."""
    crossing = _crossings(pl)
    free = [b for b in crossing if b not in widen]
    if not free:
        return None
    return max(free, key=lambda b: (crossing[b], -abs(2 * b - len(pl.columns)), -b))


def _widened(sub: Subckt, pl: Placement, g: Geometry, t: RuleTable, max_widen: int, join: bool = False) -> Cell:
    """The cell drawn and routed, widening up to `max_widen` boundaries until it routes."""
    widen: frozenset = frozenset()
    while True:
        try:
            return _draw(sub, pl, g, t, widen, join)
        except RouteError as exc:
            nxt = _next_widen(pl, widen)
            if len(widen) >= max_widen or nxt is None:
                raise RouteError(f"{exc} (after widening {len(widen)} column boundaries)") from None
            widen = widen | {nxt}


def _crossings(pl: Placement) -> dict[int, int]:
    """Boundary b (left of column b; 0 and n are the cell edges) -> nets whose columns span across it."""
    span: dict[str, list[int]] = {}
    for c, col in enumerate(pl.columns):
        for s in col:
            if s is None:
                continue
            for net in (s.gate, s.left, s.right):
                if net not in POWER_PORTS:
                    span.setdefault(net, [c, c])
                    span[net][0], span[net][1] = min(span[net][0], c), max(span[net][1], c)
    n = len(pl.columns)
    return {b: sum(1 for lo, hi in span.values() if lo < b <= hi) for b in range(n + 1)}


def _draw(sub: Subckt, pl: Placement, g: Geometry, t: RuleTable, widen: frozenset, join: bool = False) -> Cell:
    _, _, npos = positions(pl, g, widen)
    site = t.template("site_width")
    need = g.x(npos - 1) + g.margin
    n_sites = -(-need // site)
    pmodels = {d.model for d in sub.devices if d.polarity == "p"}
    if len(pmodels) > 1:
        raise LayoutError(f"pull-ups mix {sorted(pmodels)}: one hvtp band serves the whole row")
    cell = frame(n_sites, sub.name, t, ports=sub.ports, hvt=PFET_SVT not in pmodels)
    ports = set(sub.ports)
    d = draw_devices(pl, cell, g, ports, widen, join)
    res = route(d, g, access={n for n in sub.ports if n not in POWER_PORTS})
    net_li = draw_routes(d, g, res)
    for net in sub.ports:
        if net in POWER_PORTS:
            continue
        if net not in net_li:
            raise LayoutError(f"port {net} has no li1 shape to carry its pin")
        # the kit's port order: inputs, then VGND VNB VPB VPWR, then outputs
        direction = "input" if sub.ports.index(net) < sub.ports.index("VGND") else "output"
        for rect in net_li[net]:
            cell.pin(net, "li1", *rect, index=sub.ports.index(net) + 1, direction=direction)
    cell.validate(t)
    return cell


def build(spice: Path, out: Path, table: RuleTable | None = None, name: str | None = None,
          pullup_vt: str = "hvt", nmos_l: int | None = None, select: str = "stack") -> Result:
    """Build one cell. pullup_vt='svt' makes the standard-Vt sibling (sky130_iw_sc_hdsvt);
    nmos_l makes the long-L pull-down sibling (sky130_iw_sc_hdlp) with the selected nfets
    at that length. Variants write their derived LVS schematic to OUT/variants/."""
    t0 = time.monotonic()
    t = table or load()
    sub = read_spice(spice, name)
    check_library_rules(sub)
    schematic = Path(spice)
    if pullup_vt not in ("hvt", "svt"):
        raise LayoutError(f"{spice}: unknown pull-up threshold '{pullup_vt}' (hvt or svt)")
    if pullup_vt == "svt":
        sub = variants.svt(sub)
    if nmos_l is not None:
        sub = variants.long_l(sub, nmos_l, select)
    if sub.name != read_spice(spice, name).name:
        check_library_rules(sub, allow_svt=True)
        schematic = variants.write_schematic(sub, str(spice), Path(out))
    try:
        cell, pl = generate(sub, t)
    except LayoutError as exc:
        raise LayoutError(f"{spice}: cell {sub.name}: {exc}") from None
    gds = gds_bytes([cell], t)
    mag = mag_text(cell, t)
    gpath = Path(out) / "gds" / f"{cell.name}.gds"
    mpath = Path(out) / "mag" / f"{cell.name}.mag"
    atomic_write(gpath, gds)
    atomic_write(mpath, mag.encode("ascii"))
    return Result(cell, sub, pl, time.monotonic() - t0, gpath, mpath, schematic)
