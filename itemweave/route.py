"""Routing inside the cell: a maze router on li1 and met1 over the position grid.

Grid: one column per placement position (x = Geometry.x(p)) and the met1 y tracks of the
kit's tracks file that fit between the rails (y = 170 + 340 k). A grid node is an li1
square (li.1 wide) and, above it, a met1 track point. Pitch = li.1 + li.3 in x and the
track pitch in y, so li1 squares of different nets may sit on neighbouring nodes.

Edges: li1 and met1 both ways between neighbouring nodes (met1 wires li.1+li.3 apart
in x and a track pitch in y keep m1.2); an mcon via between li1 and met1 at a node.
Rules kept by construction:
- li1: a node is refused to a net when another net's fixed shape (contact strip, gate
  pad, rail strip) is closer than li.3; a node near a fixed shape of its own net is
  joined to that shape when used.
- met1: two nets on one track keep one free node between them (m1.2 past the via pads).
- mcon: no two vias on nodes that touch, even diagonally (ct.2, and m1.2 between pads);
  no mcon over a licon (Magic cannot stack them).
Search: negotiated congestion (PathFinder): every net is ripped up and rerouted each
round, each a Steiner tree grown by Dijkstra from its tree to the nearest unconnected
terminal; resources still shared are priced up round by round until no two nets conflict.
Every signal pin keeps an access spot (an li1 node where an outside router can drop
an mcon with its met1 pad), extending its li1 to one if needed. Deterministic.
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field

from .draw import Drawn, Geometry, LayoutError, Terminal

LI, M1 = 0, 1
VIA_COST, STEP_COST, PIN_PENALTY = 4, 1, 3


class RouteError(LayoutError):
    """The cell cannot be routed on li1 and met1 in this width."""


@dataclass
class NetRoute:
    nodes: set = field(default_factory=set)      # (layer, p, k)
    edges: set = field(default_factory=set)      # frozenset of two nodes (same layer) or via pair


@dataclass
class Routed:
    levels: list[int]
    npos: int
    nets: dict[str, NetRoute]
    owner: dict                                   # (p, k) -> net owning the li1 node through a fixed shape
    fixed: dict[int, list[Terminal]]


def levels(g: Geometry) -> list[int]:
    """Track y values (kit met1 y tracks) usable for li1 squares and met1 vias between the rails."""
    r, t = g.t.rule, g.t.template
    off, pitch = t("tracks.met1.y")
    pad = r("ct.1") // 2 + r("m1.4")
    lo_m1 = t("rails.VGND.met1_y")[1] + r("m1.2") + pad
    hi_m1 = t("rails.VPWR.met1_y")[0] - r("m1.2") - pad
    lo_li = g.li_lo_min + r("li.1") // 2
    hi_li = g.li_hi_max - r("li.1") // 2
    ys = []
    y = off
    while y <= min(hi_m1, hi_li):
        if y >= max(lo_m1, lo_li):
            ys.append(y)
        y += pitch
    return ys


def route(d: Drawn, g: Geometry, iters: int = 60, access: set[str] = frozenset()) -> Routed:
    """Route all nets; every net in `access` (the signal pins) must keep a free spot where
    a router above the cell can drop an mcon with its met1 pad."""
    r = g.t.rule
    ys = levels(g)
    half = r("li.1") // 2
    space = r("li.3")
    fixed: dict[int, list[Terminal]] = {}
    for term in d.terminals:
        fixed.setdefault(term.pos, []).append(term)
    # which nets may use each li1 node, and which net it joins through a fixed shape
    owner: dict[tuple[int, int], str] = {}
    blocked: dict[tuple[int, int], set[str]] = {}
    for p in range(d.npos):
        for k, y in enumerate(ys):
            near = {t.net for t in fixed.get(p, []) if not (y + half + space <= t.lo or t.hi + space <= y - half)}
            blocked[(p, k)] = near
            if len(near) == 1:
                owner[(p, k)] = next(iter(near))
    reach: dict[int, set] = {}
    for i, term in enumerate(d.terminals):
        if term.rail:
            continue
        nodes = {(LI, p, k) for (p, k), n in owner.items() if n == term.net and p == term.pos
                 and not (ys[k] + half <= term.lo - space or term.hi + space <= ys[k] - half)}
        if not nodes:
            raise RouteError(f"terminal of {term.net} at position {term.pos} reaches no routing node")
        reach[i] = nodes
    terms = _terminal_groups(d, reach)
    # Magic cannot stack an mcon on a licon: no via where the mcon would overlap a cut
    m = r("ct.1") // 2
    novia = {(p, k) for p in range(d.npos) for k, y in enumerate(ys)
             for t in fixed.get(p, []) for lo, hi in t.cuts if y - m < hi and lo < y + m}
    # terminal nodes of pin nets: other nets pay to put met1 or vias beside them
    pins = {(p, k): net for net in access if net in terms for s in terms[net] for (_, p, k) in s}
    order = sorted(terms, key=lambda n: (-_span(terms[n]), n))
    nets, worst = _negotiate(order, terms, blocked, novia, d.npos, len(ys), pins, access, iters)
    if nets is None:
        raise RouteError(f"net {worst} cannot be routed on li1/met1 in {d.npos} positions "
                         f"({len(ys)} tracks): still in conflict after {iters} rounds")
    return Routed(ys, d.npos, nets, owner, fixed)


def _terminal_groups(d: Drawn, reach: dict[int, set]) -> dict[str, list[set]]:
    """Net -> the node sets its route must join: one per terminal, except that terminals
    diffusion already joins (`Drawn.joined`) form one set."""
    root = {i: i for i in reach}

    def find(i):
        while root[i] != i:
            i = root[i]
        return i

    for a, b in d.joined:
        if a in root and b in root:
            root[max(find(a), find(b))] = min(find(a), find(b))
    terms: dict[str, list[set]] = {}
    first: dict[int, set] = {}
    for i, nodes in reach.items():
        r = find(i)
        if r in first:
            first[r] |= nodes
        else:
            first[r] = set(nodes)
            terms.setdefault(d.terminals[i].net, []).append(first[r])
    return terms


def _negotiate(order, terms, blocked, novia, npos, nlev, pins, access, iters: int):
    """Negotiated congestion (PathFinder): every net is ripped up and rerouted in turn,
    sharing allowed at a price that grows each round for the resources still shared,
    until no two nets conflict. Returns (routes, None), or (None, the net most involved
    in what is still shared, or left without pin access) when it does not settle."""
    hist: dict = {}
    pres = 0.5
    routes: dict[str, NetRoute] = {}
    li_use: dict[tuple[int, int], set] = {}
    m1_use: dict[tuple[int, int], set] = {}
    via_use: dict[tuple[int, int], set] = {}
    fixed_li = {(p, k): net for net, groups in terms.items() for s in groups for (_, p, k) in s}
    near = {net: _pin_neighbours(pins, net) for net in order}   # the pins do not move: once per net

    def usage(nr: NetRoute, net: str, add: bool):
        for layer, p, k in nr.nodes:
            u = (li_use if layer == LI else m1_use).setdefault((p, k), set())
            u.add(net) if add else u.discard(net)
        for e in nr.edges:
            a, b = sorted(e)
            if a[0] != b[0]:
                u = via_use.setdefault((a[1], a[2]), set())
                u.add(net) if add else u.discard(net)

    for it in range(iters):
        for net in order:
            if net in routes:
                usage(routes[net], net, False)
            nr = _negotiated_net(net, terms[net], blocked, novia, fixed_li, li_use, m1_use, via_use,
                                 hist, pres, npos, nlev, near[net])
            if nr is None:
                return None, net
            routes[net] = nr
            usage(nr, net, True)
        conflicts = _conflicts(li_use, m1_use, via_use)
        if not conflicts:
            bad = _no_access(routes, access, novia, blocked, npos, nlev)
            if bad is None:
                return routes, None
            worst = bad
            # make room around the pin that has no access spot
            for (p, k), n in pins.items():
                if n == bad:
                    for dp in (-1, 0, 1):
                        for dk in (-1, 0, 1):
                            for kind in ("m1", "via"):
                                hist[(kind, p + dp, k + dk)] = hist.get((kind, p + dp, k + dk), 0) + 2
            continue
        involved: dict[str, int] = {}
        for kind, p, k in conflicts:
            use = {"li": li_use, "m1": m1_use, "via": via_use}[kind]
            for n in use.get((p, k), ()):
                involved[n] = involved.get(n, 0) + 1
        worst = max(sorted(involved), key=lambda n: involved[n]) if involved else order[0]
        for key in conflicts:
            hist[key] = hist.get(key, 0) + 1
        pres *= 1.6
    return None, worst


def _conflicts(li_use, m1_use, via_use) -> set:
    out = set()
    for (p, k), ns in li_use.items():
        if len(ns) > 1:
            out.add(("li", p, k))
    for (p, k), ns in m1_use.items():
        if not ns:
            continue
        for q in (p - 1, p, p + 1):
            if m1_use.get((q, k), set()) - ns or len(ns) > 1:
                out.add(("m1", p, k))
    for (p, k), ns in via_use.items():
        if not ns:
            continue
        if len(ns) > 1:
            out.add(("via", p, k))
        for dp in (-1, 0, 1):
            for dk in (-1, 0, 1):
                if (dp, dk) != (0, 0) and via_use.get((p + dp, k + dk)):
                    out.add(("via", p, k))
    return out


def _negotiated_net(net, groups, blocked, novia, fixed_li, li_use, m1_use, via_use, hist, pres, npos, nlev, near):
    """Steiner tree of one net at negotiated prices; hard limits: fixed shapes of other
    nets, cuts under vias, and the net's own vias touching each other."""
    nr = NetRoute()
    tree = set(groups[0])
    nr.nodes |= tree
    rest = [set(s) for s in groups[1:]]
    own_vias: set = set()

    # the prices do not change while one net is routed (only its own vias do): each node's and
    # via spot's price is worked out once per net, the same sum in the same order
    node_memo: dict = {}
    via_memo: dict = {}
    own_near: set = set()          # spots beside a via of this net (not the via itself)

    def node_cost(node) -> float | None:
        w = node_memo.get(node, _UNSET)
        if w is not _UNSET:
            return w
        layer, p, k = node
        if not (0 <= p < npos and 0 <= k < nlev):
            w = None
        elif layer == LI:
            if fixed_li.get((p, k), net) != net or (blocked[(p, k)] and blocked[(p, k)] != {net}):
                w = None
            else:
                others = len(li_use.get((p, k), set()) - {net})
                w = STEP_COST + hist.get(("li", p, k), 0) + pres * others * 4
        else:
            others = sum(len(m1_use.get((q, k), set()) - {net}) for q in (p - 1, p, p + 1))
            w = STEP_COST + hist.get(("m1", p, k), 0) + pres * others * 4 + PIN_PENALTY * ((p, k) in near[0])
        node_memo[node] = w
        return w

    def via_cost(p, k) -> float | None:
        if (p, k) in own_near:
            return None
        w = via_memo.get((p, k), _UNSET)
        if w is not _UNSET:
            return w
        if (p, k) in novia:
            w = None
        else:
            others = sum(len(via_use.get((p + dp, k + dk), set()) - {net}) for dp in (-1, 0, 1) for dk in (-1, 0, 1))
            w = VIA_COST + hist.get(("via", p, k), 0) + pres * others * 4 + PIN_PENALTY * ((p, k) in near[1])
        via_memo[(p, k)] = w
        return w

    while rest:
        goal = set().union(*rest)
        banned: set = set()
        while True:
            path = _cheapest(tree, goal, node_cost, via_cost, banned)
            if path is None:
                return None
            clash = _via_clash(path, {v: net for v in own_vias})
            if clash is None:
                break
            banned.add(clash)
        for a, b in zip(path, path[1:]):
            nr.edges.add(frozenset((a, b)))
            if a[0] != b[0]:
                own_vias.add((a[1], a[2]))
                own_near.update((a[1] + dp, a[2] + dk) for dp in (-1, 0, 1) for dk in (-1, 0, 1) if (dp, dk) != (0, 0))
        hit = next(i for i, s in enumerate(rest) if path[-1] in s)
        nr.nodes |= set(path) | rest[hit]
        tree |= set(path) | rest[hit]
        rest.pop(hit)
    return nr


def _cheapest(tree, goal, node_cost, via_cost, banned):
    dist = {n: 0.0 for n in tree}
    prev: dict = {}
    heap = [(0.0, n) for n in sorted(tree)]
    heapq.heapify(heap)
    while heap:
        c, n = heapq.heappop(heap)
        if c > dist.get(n, float("inf")):
            continue
        if n in goal and n not in tree:
            path = [n]
            while path[-1] in prev:
                path.append(prev[path[-1]])
            return path[::-1]
        layer, p, k = n
        nxt = [(layer, p + 1, k), (layer, p - 1, k), (layer, p, k + 1), (layer, p, k - 1)]
        for m in nxt:
            w = node_cost(m)
            if w is None:
                continue
            if c + w < dist.get(m, float("inf")):
                dist[m] = c + w
                prev[m] = n
                heapq.heappush(heap, (c + w, m))
        if (p, k) not in banned:
            w = via_cost(p, k)
            if w is not None:
                m = (M1 if layer == LI else LI, p, k)
                wn = node_cost(m)
                w = None if wn is None else w + wn - STEP_COST
                if w is not None and c + w < dist.get(m, float("inf")):
                    dist[m] = c + w
                    prev[m] = n
                    heapq.heappush(heap, (c + w, m))
    return None


def _span(groups: list[set]) -> int:
    ps = [p for s in groups for (_, p, _) in s]
    return max(ps) - min(ps)


def _access_spots(nets: dict[str, NetRoute], net: str, novia) -> tuple[dict, dict]:
    vias, m1 = {}, {}
    for n, nr in nets.items():
        for e in nr.edges:
            a, b = sorted(e)
            if a[0] != b[0]:
                vias[(a[1], a[2])] = n
        for layer, p, k in nr.nodes:
            if layer == M1:
                m1[(p, k)] = n
    return vias, m1


def _is_spot(net, p, k, vias, m1, novia) -> bool:
    """An li1 node where a router above can drop an mcon and its met1 pad."""
    if (p, k) in novia:
        return False
    if vias.get((p, k)) != net and any((p + dp, k + dk) in vias for dp in (-1, 0, 1) for dk in (-1, 0, 1)):
        return False
    return all(m1.get((q, k), net) == net for q in (p - 1, p, p + 1))


def _no_access(nets: dict[str, NetRoute], access, novia, blocked=None, npos=0, nlev=0) -> str | None:
    """Give every pin net an access spot; extend its li1 to the nearest free one if needed
    (when `blocked` is given). Returns the first pin net left without one."""
    for net in sorted(access):
        if net not in nets:
            continue
        vias, m1 = _access_spots(nets, net, novia)
        own = [(p, k) for layer, p, k in nets[net].nodes if layer == LI]
        if any(_is_spot(net, p, k, vias, m1, novia) for p, k in own):
            continue
        if blocked is None:
            return net
        li = {(p, k): n for n, nr in nets.items() for layer, p, k in nr.nodes if layer == LI}
        prev, seen, frontier, hit = {}, set(own), list(own), None
        while frontier and hit is None:
            nxt = []
            for p, k in frontier:
                for q, j in ((p + 1, k), (p - 1, k), (p, k + 1), (p, k - 1)):
                    if (q, j) in seen or not (0 <= q < npos and 0 <= j < nlev):
                        continue
                    b = blocked[(q, j)]
                    if li.get((q, j), net) != net or (b and b != {net}):
                        continue
                    seen.add((q, j))
                    prev[(q, j)] = (p, k)
                    if _is_spot(net, q, j, vias, m1, novia):
                        hit = (q, j)
                        break
                    nxt.append((q, j))
                if hit:
                    break
            frontier = nxt
        if hit is None:
            return net
        node = hit
        while node in prev:
            a, b = (LI, *node), (LI, *prev[node])
            nets[net].nodes |= {a, b}
            nets[net].edges.add(frozenset((a, b)))
            node = prev[node]
    return None


_UNSET = object()


def _pin_neighbours(pins: dict, net: str) -> tuple[set, set]:
    """The spots beside a terminal node of another pin net: within one column on the same track
    ([0], met1 nodes) and within one column and one track ([1], vias)."""
    same, around = set(), set()
    for (p, k), n in pins.items():
        if n != net:
            for a in (-1, 0, 1):
                same.add((p - a, k))
                for b in (-1, 0, 1):
                    around.add((p - a, k - b))
    return same, around


def _via_clash(path, vias):
    """The first via of a path that touches an earlier via of the same path (or of the
    cell) - the search checks vias only against those already placed."""
    placed = dict(vias)
    for a, b in zip(path, path[1:]):
        if a[0] != b[0]:
            p, k = a[1], a[2]
            if any((p + dp, k + dk) in placed for dp in (-1, 0, 1) for dk in (-1, 0, 1) if (dp, dk) != (0, 0)):
                return (p, k)
            placed[(p, k)] = "path"
    return None


def draw_routes(d: Drawn, g: Geometry, res: Routed) -> dict[str, list[tuple[int, int, int, int]]]:
    """Add li1, mcon and met1 to the cell; return each net's li1 rectangles (for its pins)."""
    r = g.t.rule
    cell = d.cell
    h = r("li.1") // 2
    m = r("ct.1") // 2
    wire = r("m1.1") // 2
    pad_x, pad_y = m + r("m1.5"), m + r("m1.4")
    ys = res.levels
    net_li: dict[str, list[tuple[int, int, int, int]]] = {}
    for term in d.terminals:
        net_li.setdefault(term.net, []).append((g.x(term.pos) - h, term.lo, g.x(term.pos) + h, term.hi))
    for net, nr in sorted(res.nets.items()):
        for layer, p, k in sorted(nr.nodes):
            if layer != LI:
                continue
            x, y = g.x(p), ys[k]
            lo, hi = y - h, y + h
            # join a node to the fixed shape of its own net in that column
            for t in res.fixed.get(p, []):
                if t.net == net and not (hi + r("li.3") <= t.lo or t.hi + r("li.3") <= lo):
                    lo, hi = min(lo, t.hi), max(hi, t.lo)
            net_li[net].append((x - h, lo, x + h, hi))
        for e in sorted(nr.edges, key=sorted):
            a, b = sorted(e)
            if a[0] != b[0]:
                x, y = g.x(a[1]), ys[a[2]]
                cell.rect("mcon", x - m, y - m, x + m, y + m)
                cell.rect("met1", x - pad_x, y - pad_y, x + pad_x, y + pad_y)
            elif a[0] == LI:
                x0, x1 = sorted((g.x(a[1]), g.x(b[1])))
                y0, y1 = sorted((ys[a[2]], ys[b[2]]))
                net_li[net].append((x0 - h, y0 - h, x1 + h, y1 + h))
            else:  # met1 wire, square-ended so that corners close
                x0, x1 = sorted((g.x(a[1]), g.x(b[1])))
                y0, y1 = sorted((ys[a[2]], ys[b[2]]))
                cell.rect("met1", x0 - wire, y0 - wire, x1 + wire, y1 + wire)
    for net, rects in net_li.items():
        for rect in rects:
            cell.rect("li1", *rect)
    # close notches inside one net's met1 (a via pad beside its own wire), which the
    # spacing rule counts like a gap between two nets
    for net, nr in sorted(res.nets.items()):
        for rect in _notch_fills(_net_met1(nr, g, ys), r("m1.2")):
            cell.rect("met1", *rect)
    return net_li


def _net_met1(nr: NetRoute, g: Geometry, ys: list[int]) -> list[tuple[int, int, int, int]]:
    r = g.t.rule
    m, wire = r("ct.1") // 2, r("m1.1") // 2
    pad_x, pad_y = m + r("m1.5"), m + r("m1.4")
    out = []
    for e in nr.edges:
        a, b = sorted(e)
        if a[0] != b[0]:
            x, y = g.x(a[1]), ys[a[2]]
            out.append((x - pad_x, y - pad_y, x + pad_x, y + pad_y))
        elif a[0] == M1:
            x0, x1 = sorted((g.x(a[1]), g.x(b[1])))
            y0, y1 = sorted((ys[a[2]], ys[b[2]]))
            out.append((x0 - wire, y0 - wire, x1 + wire, y1 + wire))
    return out


def _notch_fills(rects, space: int) -> list[tuple[int, int, int, int]]:
    """Rectangles filling every gap narrower than `space` between two of `rects`
    that face each other (overlapping projections)."""
    fills = []
    for i, a in enumerate(rects):
        for b in rects[i + 1:]:
            lo_y, hi_y = max(a[1], b[1]), min(a[3], b[3])
            lo_x, hi_x = max(a[0], b[0]), min(a[2], b[2])
            if hi_y > lo_y:      # side by side
                gap_l, gap_r = (a[2], b[0]) if a[2] <= b[0] else (b[2], a[0])
                if 0 < gap_r - gap_l < space:
                    fills.append((gap_l, lo_y, gap_r, hi_y))
            elif hi_x > lo_x:    # one above the other
                gap_b, gap_t = (a[3], b[1]) if a[3] <= b[1] else (b[3], a[1])
                if 0 < gap_t - gap_b < space:
                    fills.append((lo_x, gap_b, hi_x, gap_t))
    return fills
