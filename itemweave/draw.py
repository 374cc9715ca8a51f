"""Device drawing: a placement becomes diffusion, poly, contacts and the terminals to route.

Horizontal model: positions on a grid of `pitch` = li.1 + li.3 (one li1 column each).
Gates sit on odd steps between diffusion nodes; a diffusion break costs two extra
steps. Every position is one vertical li1 column, so contact strips, gate pads and
routing never crowd each other. Vertical model (all from the rule table and the kit
template): N diffusion bottom-aligned above the VGND rail, P diffusion top-aligned below
VPWR, one row of poly contacts centred in the template's npc band.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .geometry import Cell
from .place import Placement, Slot
from .rules import RuleTable, load


class LayoutError(ValueError):
    """The placement cannot be drawn within the template."""


@dataclass(frozen=True)
class Terminal:
    net: str
    pos: int         # column position index
    lo: int          # li1 y range that must be kept (nm)
    hi: int
    kind: str        # "diff" or "gate"
    rail: str = ""   # "VGND"/"VPWR" when the strip runs into that li1 rail
    cuts: tuple = () # y ranges of the licon cuts under it (no mcon may overlap them)


@dataclass
class Geometry:
    """Derived template numbers, all in nm."""
    t: RuleTable
    pitch: int = 0
    x0: int = 0
    margin: int = 0
    first: int = 0
    cx: int = 0             # half extent of a diffusion contact region in x (licon/2 + licon.5c)
    n_bot: int = 0
    n_top_max: int = 0
    p_top: int = 0
    p_bot_min: int = 0
    pc_lo: int = 0          # poly-contact licon y range
    pc_hi: int = 0
    li_lo_min: int = 0      # lowest li1 y for a non-VGND strip
    li_hi_max: int = 0      # highest li1 y for a non-VPWR strip

    def __post_init__(self):
        t, r = self.t, self.t.rule
        h = t.template("row_height")
        lic = r("licon.1")
        self.pitch = r("li.1") + r("li.3")
        self.cx = lic // 2 + r("licon.5c")
        # the first diffusion node sits half a diff spacing (plus its contact) inside the
        # cell edge. Columns are then 110 nm off the kit's met1 x tracks; OpenROAD reaches
        # such li1 pins off-track (its pin access takes shape centres), and the router
        # keeps a free mcon spot on every pin.
        self.margin = self.cx + r("difftap.3") // 2      # first/last diffusion node to the cell edge
        self.x0 = _up(self.margin, t.grid)
        self.first = 0
        poly_edge = r("poly.2") // 2                    # poly half-spacing to the cell edge
        self.n_bot = poly_edge + r("poly.8")
        self.p_top = h - poly_edge - r("poly.8")
        npc = t.template("edges.npc.y")
        yc = (npc[0] + npc[1]) // 2
        self.pc_lo, self.pc_hi = yc - lic // 2, yc + lic // 2
        if self.pc_lo - npc[0] < r("licon.15") or npc[1] - self.pc_hi < r("licon.15"):
            raise LayoutError("template npc band too narrow for a poly contact (licon.15)")
        self.n_top_max = min(self.pc_lo - r("licon.14"), t.template("edges.nsdm.y")[1] - r("nsd.5a"))
        nw = t.template("edges.nwell.y")[0]
        self.p_bot_min = max(self.pc_hi + r("licon.14"), self.pc_hi + r("licon.9"),
                             nw + r("difftap.8"), t.template("edges.psdm.y")[0] + r("psd.5a"))
        self.li_lo_min = t.template("rails.VGND.li1_y")[1] + r("li.3")
        self.li_hi_max = t.template("rails.VPWR.li1_y")[0] - r("li.3")

    @property
    def max_w_n(self) -> int:
        return self.n_top_max - self.n_bot

    @property
    def max_w_p(self) -> int:
        return self.p_top - self.p_bot_min

    def x(self, pos: int) -> int:
        return self.x0 + pos * self.pitch


def _up(v: int, g: int) -> int:
    return -(-v // g) * g


@dataclass
class Drawn:
    """Result of drawing devices: the shapes are in `cell`; terminals and positions for routing."""
    cell: Cell
    terminals: list[Terminal] = field(default_factory=list)
    npos: int = 0
    gate_pos: list[int] = field(default_factory=list)
    fingers: list = field(default_factory=list)
    joined: list[tuple[int, int]] = field(default_factory=list)  # terminals joined by diffusion


def half_steps(l: int, g: "Geometry") -> int:
    """Steps from a gate of length l to its diffusion nodes: one, or more for long gates
    (contacts keep licon.11a from the poly, node diffusion keeps poly.4)."""
    r = g.t.rule
    h = 1
    while h * g.pitch - l // 2 - (r("licon.1") // 2 + r("licon.5a")) < r("poly.4") or \
            h * g.pitch - l // 2 - r("licon.1") // 2 < r("licon.11a"):
        h += 1
    return h


def positions(pl: Placement, g: "Geometry", widen: frozenset = frozenset()) -> tuple[list[int], list[int], int]:
    """Gate position and half width (steps to its nodes) of each column, and the number of positions.

    Neighbouring gates share the diffusion node between them; they are four steps
    further apart where either row breaks its diffusion between two filled
    neighbouring slots. `widen` holds boundaries given two more steps for routing
    room: b in 1..n-1 is the boundary left of column b, 0 the left edge and n the
    right edge.
    """
    strip_of = {(r, c): k for r in ("p", "n") for k, s in enumerate(pl.strips[r]) for c in s.columns}
    hw = [half_steps(max(s.finger.l for s in col if s is not None), g) for col in pl.columns]
    gates: list[int] = []
    for c, col in enumerate(pl.columns):
        if not gates:
            gates.append(g.first + hw[0] + (2 if 0 in widen else 0))
            continue
        brk = any(pl.columns[c - 1][i] is not None and col[i] is not None
                  and strip_of[(r, c - 1)] != strip_of[(r, c)] for i, r in enumerate(("p", "n")))
        gates.append(gates[-1] + hw[c - 1] + hw[c] + (2 if brk else 0) + (2 if c in widen else 0))
    if not gates:
        return gates, hw, g.first + 1
    return gates, hw, gates[-1] + hw[-1] + 1 + (2 if len(pl.columns) in widen else 0)


def draw_devices(pl: Placement, cell: Cell, g: Geometry, ports: set[str],
                 widen: frozenset = frozenset(), join: bool = False) -> Drawn:
    """Draw the devices and list the terminals to route. With `join`, two contacted
    nodes of one net that a strip's diffusion already joins (across an empty slot or a
    widened boundary) are listed in `Drawn.joined`, so that the router need not join
    them again, and a node whose net reaches nothing beyond such diffusion gets no contact."""
    t, r = g.t, g.t.rule
    lic = r("licon.1")
    gates, hw, npos = positions(pl, g, widen)
    # routing columns up to the cell's right edge (li1 half a spacing inside it)
    while g.x(npos) + r("li.1") // 2 + r("li.3") // 2 <= cell.width:
        npos += 1
    out = Drawn(cell, npos=npos, gate_pos=gates,
                fingers=[s.finger for col in pl.columns for s in col if s is not None])
    rows = {"p": pl.row("p"), "n": pl.row("n")}
    # diffusion nodes per row: position -> (net, heights of the fingers touching it)
    for rname in ("n", "p"):
        row = rows[rname]
        filled = [c for c in range(len(row)) if row[c] is not None]
        strip_of = {c: k for k, s in enumerate(pl.strips[rname]) for c in s.columns}
        nodes: dict[int, tuple[str, int]] = {}
        touches: dict[int, int] = {}
        for c in filled:
            for side in (-1, 1):
                touches[gates[c] + side * hw[c]] = touches.get(gates[c] + side * hw[c], 0) + 1
        ci = lic // 2 + r("licon.5a")   # diffusion half-width around an interior node
        for c in filled:
            slot: Slot = row[c]
            w, l = slot.finger.w, slot.finger.l
            if rname == "n" and w > g.max_w_n or rname == "p" and w > g.max_w_p:
                raise LayoutError(f"finger {slot.finger.name} w={w} nm exceeds the {rname} row height")
            gx = g.x(gates[c])
            lo, hi = (g.n_bot, g.n_bot + w) if rname == "n" else (g.p_top - w, g.p_top)
            # the finger's own diffusion: node to node, past a node only where the strip ends
            el = 0 if touches[gates[c] - hw[c]] > 1 else g.cx
            er = 0 if touches[gates[c] + hw[c]] > 1 else g.cx
            cell.rect("diff", g.x(gates[c] - hw[c]) - el, lo, g.x(gates[c] + hw[c]) + er, hi)
            for side, net in ((-1, slot.left), (1, slot.right)):
                p = gates[c] + side * hw[c]
                old = nodes.get(p)
                nodes[p] = (net, max(w, old[1]) if old else w)
            # gate poly
            half = l // 2
            if rname == "n":
                cell.rect("poly", gx - half, lo - r("poly.8"), gx + half, g.pc_lo)
            else:
                cell.rect("poly", gx - half, g.pc_hi, gx + half, hi + r("poly.8"))
        # interior nodes: diffusion of the taller neighbour around the node, for its contacts
        for p, (net, w) in nodes.items():
            if touches[p] > 1:
                lo, hi = (g.n_bot, g.n_bot + w) if rname == "n" else (g.p_top - w, g.p_top)
                cell.rect("diff", g.x(p) - ci, lo, g.x(p) + ci, hi)
        # diffusion continuing through empty slots and across 4-step boundaries inside a strip
        bridges = []   # (left node, right node) of one net joined by that diffusion
        for a, b in zip(filled, filled[1:]):
            if strip_of[a] == strip_of[b]:
                if gates[a] + hw[a] != gates[b] - hw[b]:
                    bridges.append((gates[a] + hw[a], gates[b] - hw[b]))
                w = min(row[a].finger.w, row[b].finger.w)
                lo, hi = (g.n_bot, g.n_bot + w) if rname == "n" else (g.p_top - w, g.p_top)
                cell.rect("diff", g.x(gates[a]), lo, g.x(gates[b]), hi)
                if row[a].right != row[b].left:
                    raise LayoutError(f"strip in row {rname} joins {row[a].right} and {row[b].left}")
        # contacts at nodes that connect elsewhere
        same = _bridged(bridges) if join else {}
        contacted: dict[int, int] = {}   # node -> index of its terminal
        for p, (net, w) in sorted(nodes.items()):
            if not _needs_contact(net, p, rname, rows, gates, hw, ports, same.get(p, {p})):
                continue
            lo, hi = (g.n_bot, g.n_bot + w) if rname == "n" else (g.p_top - w, g.p_top)
            rail = "VGND" if net == "VGND" else "VPWR" if net == "VPWR" else ""
            if rail == "VGND" and rname == "p" or rail == "VPWR" and rname == "n":
                raise LayoutError(f"{net} on a {rname} diffusion is not supported")
            # x enclosure may be only licon.5a at interior nodes, so keep licon.5c in y
            c_lo = lo + r("licon.5c")
            c_hi = hi - r("licon.5c")
            if not rail:  # keep the li1 strip a spacing away from the rail it does not join
                if rname == "n":
                    c_lo = max(c_lo, g.li_lo_min + r("li.5"))
                else:
                    c_hi = min(c_hi, g.li_hi_max - r("li.5"))
            n = (c_hi - c_lo + r("licon.2")) // (lic + r("licon.2"))
            if n < 1:
                raise LayoutError(f"no room for a contact on {net} ({rname} row, w={w} nm)")
            span = n * lic + (n - 1) * r("licon.2")
            y = c_lo + _down((c_hi - c_lo - span) // 2, t.grid)
            x = g.x(p)
            for k in range(n):
                yy = y + k * (lic + r("licon.2"))
                cell.rect("licon1", x - lic // 2, yy, x + lic // 2, yy + lic)
            li_lo, li_hi = y - r("li.5"), y + span + r("li.5")
            if rail == "VGND":
                li_lo = t.template("rails.VGND.li1_y")[0]
            if rail == "VPWR":
                li_hi = t.template("rails.VPWR.li1_y")[1]
            cuts = tuple((y + k * (lic + r("licon.2")), y + k * (lic + r("licon.2")) + lic) for k in range(n))
            contacted[p] = len(out.terminals)
            out.terminals.append(Terminal(net, p, li_lo, li_hi, "diff", rail, cuts))
        if join:
            out.joined += [(contacted[a], contacted[b]) for a, b in bridges if a in contacted and b in contacted]
    # poly contacts, one per column gate (P and N of a column share the gate net)
    for c, (ps, ns) in enumerate(pl.columns):
        nets = {s.gate for s in (ps, ns) if s is not None}
        if len(nets) != 1:
            raise LayoutError(f"column {c} has gates {sorted(nets)}: split gates are not supported")
        net = nets.pop()
        gx = g.x(gates[c])
        cell.rect("poly", gx - lic // 2 - r("licon.8"), g.pc_lo - r("licon.8a"),
                  gx + lic // 2 + r("licon.8"), g.pc_hi + r("licon.8a"))
        cell.rect("licon1", gx - lic // 2, g.pc_lo, gx + lic // 2, g.pc_hi)
        lo, hi = g.pc_lo - r("li.5"), g.pc_hi + r("li.5")
        out.terminals.append(Terminal(net, gates[c], lo, hi, "gate", "", ((g.pc_lo, g.pc_hi),)))
    return out


def _down(v: int, g: int) -> int:
    return (v // g) * g


def _bridged(bridges: list[tuple[int, int]]) -> dict[int, set[int]]:
    """Node -> every node of its row joined to it through diffusion bridges (itself included)."""
    same: dict[int, set[int]] = {}
    for a, b in bridges:
        group = same.get(a, {a}) | same.get(b, {b})
        for p in group:
            same[p] = group
    return same


def _needs_contact(net: str, p: int, rname: str, rows, gates, hw, ports, here: set[int] | None = None) -> bool:
    """A node needs a contact unless its net is internal and touches nothing but this node
    (or the nodes `here` that diffusion joins to it)."""
    here = here or {p}
    if net in ports:
        return True
    for rr in ("p", "n"):
        for c, s in enumerate(rows[rr]):
            if s is None:
                continue
            if s.gate == net:
                return True
            for side, n2 in ((-1, s.left), (1, s.right)):
                if n2 == net and (rr != rname or gates[c] + side * hw[c] not in here):
                    return True
    return False
