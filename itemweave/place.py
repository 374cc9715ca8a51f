"""Transistor folding and row placement (pure logic, no geometry).

Pipeline::

    fingers = fold(subckt, max_w_n, max_w_p)
    placement = order(fingers)
    print(dump(placement))

Model
-----
* A :class:`Finger` is one poly gate over one diffusion: a piece of a device after
  expanding ``m`` and ``nf`` and folding to a maximum width.
* Each row (``"p"`` and ``"n"``) is a sequence of fingers.  A finger placed with
  ``flipped=False`` has its source on the left and drain on the right; ``flipped=True``
  the other way round.
* A *column* is one poly pitch: ``(p_slot, n_slot)``; a slot is ``None`` or a
  :class:`Slot` ``(finger, flipped)``.  When both slots are filled the two fingers have
  the same gate net (one continuous poly line), unless ``order(..., split_gates=True)``
  was requested, in which case a column may hold two different gates (poly must be cut
  between the rows; see :attr:`Placement.split_columns`).
* Within a row, consecutive fingers (empty slots skipped) *share a diffusion* when the
  right net of the first equals the left net of the second; otherwise there is a
  *break* (a diffusion gap).  A run without breaks is a :class:`Strip`.  An empty slot
  inside a strip means that row's diffusion simply continues (as the shared net) under
  a column whose poly belongs to the other row only.

Cost (lexicographic, smaller is better)::

    (breaks, columns, density)

* ``breaks``  -- number of diffusion breaks, summed over both rows;
* ``columns`` -- number of poly columns;
* ``density`` -- estimated routing density: the largest number of nets crossing any
  boundary between two adjacent columns.  A net spans from its leftmost to its
  rightmost occurrence in either row.  Positions are measured in half columns: the gate
  of column ``c`` is at ``2c+1``, its left diffusion at ``2c`` and right diffusion at
  ``2c+2``; a net crosses boundary ``2c+2`` when ``min < 2c+2 < max`` (so a diffusion
  merely shared by two neighbouring fingers does not count).  Rail nets (``rails``,
  by default the usual supply names) are not counted.

Search
------
Per row the diffusion graph (networkx ``MultiGraph``: nodes = nets, one edge per
finger) is augmented with a virtual vertex joined to every odd-degree net (and twice to
one net of each Eulerian component), so that an Euler circuit through the virtual vertex
splits into the minimum number of trails (= minimum number of breaks for the row:
``sum over components of max(1, odd/2)`` trails).  Candidate circuits come from
networkx's ``eulerian_circuit`` plus a seeded Fleury walk, either random or *guided* by
the gate order of a candidate of the other row (Uehara & van Cleemput).  Strips are
also permuted / reversed when there are few of them.  Each (P, N) candidate pair is
aligned on gate nets with an LCS dynamic programme (matched gates share a column,
unmatched fingers get an empty slot on the other row); a few tie-breaking tracebacks are
tried.  The lexicographically smallest cost wins; ties keep the first found.  Everything
is seeded and sorted, and the search ends on counts (candidates, rounds), never on the
clock, so the result is the same for a given input however loaded the machine is.
"""

from __future__ import annotations

import itertools
import random
from dataclasses import dataclass, field
from typing import Iterable, NamedTuple, Optional, Sequence

import networkx as nx

GRID_NM = 5

DEFAULT_RAILS = frozenset(
    n.lower() for n in ("VPWR", "VGND", "VPB", "VNB", "VDD", "VSS", "GND", "0")
)


# --------------------------------------------------------------------------- data


@dataclass(frozen=True, order=True)
class Finger:
    """One gate finger of a device.  ``w``/``l`` in nm."""

    device: str
    index: int
    polarity: str  # "n" or "p"
    d: str
    g: str
    s: str
    w: int
    l: int
    model: str = ""

    @property
    def name(self) -> str:
        return f"{self.device}.{self.index}"


class Slot(NamedTuple):
    """A finger in a column.  ``flipped=False``: source left, drain right."""

    finger: Finger
    flipped: bool

    @property
    def left(self) -> str:
        return self.finger.d if self.flipped else self.finger.s

    @property
    def right(self) -> str:
        return self.finger.s if self.flipped else self.finger.d

    @property
    def gate(self) -> str:
        return self.finger.g


Column = tuple[Optional[Slot], Optional[Slot]]  # (p_slot, n_slot)


@dataclass
class Strip:
    """A run of fingers in one row sharing diffusion (no break inside).

    ``columns``: column indices of the strip's fingers, left to right;
    ``nets``: the diffusion nets left to right (``len(columns) + 1`` entries).
    """

    row: str
    columns: list[int]
    nets: list[str]


@dataclass
class Placement:
    columns: list[Column]
    strips: dict[str, list[Strip]]  # keys "p", "n"
    cost: tuple[int, int, int]  # (breaks, columns, density)
    split_columns: list[int] = field(default_factory=list)  # columns with two gates
    candidates: int = 0  # (P, N) row-order pairs examined (diagnostic)
    alignments: int = 0  # full alignments costed (diagnostic)

    @property
    def breaks(self) -> int:
        return self.cost[0]

    @property
    def width(self) -> int:
        return self.cost[1]

    @property
    def density(self) -> int:
        return self.cost[2]

    def row(self, r: str) -> list[Optional[Slot]]:
        i = 0 if r == "p" else 1
        return [c[i] for c in self.columns]


# --------------------------------------------------------------------------- folding


def _polarity(dev) -> str:
    p = getattr(dev, "polarity", None)
    if p in ("n", "p"):
        return p
    m = dev.model.lower()
    return "p" if ("pfet" in m or "pmos" in m or m.startswith("p")) else "n"


def fold(sub, max_w_n: int, max_w_p: int) -> list[Finger]:
    """Split every device into fingers no wider than the limit of its polarity.

    A device stands for ``m * nf`` physical fingers of ``w / nf`` each (``w`` is the
    total width of one instance).  Each of those is split into the fewest pieces of at
    most ``max_w`` (the limit is floored to the 5 nm grid), so a device becomes
    ``k = m * nf * ceil(w / (nf * max_w))`` fingers.  The total ``w * m`` is
    distributed over the ``k`` fingers in 5 nm steps as equally as possible (widths
    differ by at most 5 nm) and sums exactly to ``w * m``, which is what netgen
    compares after merging parallel devices.  Raises ``ValueError`` if ``w * m`` is not
    on the 5 nm grid or a limit is below 5 nm.
    """
    out: list[Finger] = []
    for dev in sub.devices:
        pol = _polarity(dev)
        mx = (max_w_p if pol == "p" else max_w_n) // GRID_NM * GRID_NM
        if mx < GRID_NM:
            raise ValueError(f"max width for {pol} below grid: {mx}")
        nf = max(1, int(getattr(dev, "nf", 1) or 1))
        m = max(1, int(getattr(dev, "m", 1) or 1))
        total = int(dev.w) * m
        if total % GRID_NM or total <= 0:
            raise ValueError(
                f"{dev.name}: total width {total} nm is not a positive multiple of {GRID_NM} nm"
            )
        per = -(-int(dev.w) // (nf * mx))  # ceil(w / (nf*mx))
        k = m * nf * max(1, per)
        units = total // GRID_NM
        if units < k:
            raise ValueError(f"{dev.name}: width {total} nm too small for {k} fingers")
        base, rem = divmod(units, k)
        for i in range(k):
            w = (base + (1 if i < rem else 0)) * GRID_NM
            out.append(
                Finger(dev.name, i, pol, dev.d, dev.g, dev.s, w, int(dev.l), dev.model)
            )
    return out


# --------------------------------------------------------------------------- cost


def _positions(columns: Sequence[Column], rails) -> dict[str, tuple[int, int]]:
    span: dict[str, list[int]] = {}

    def add(net: str, x: int) -> None:
        if net.lower() in rails:
            return
        s = span.get(net)
        if s is None:
            span[net] = [x, x]
        else:
            if x < s[0]:
                s[0] = x
            if x > s[1]:
                s[1] = x

    for c, col in enumerate(columns):
        for slot in col:
            if slot is None:
                continue
            add(slot.left, 2 * c)
            add(slot.finger.g, 2 * c + 1)
            add(slot.right, 2 * c + 2)
    return {k: (v[0], v[1]) for k, v in span.items()}


def density(columns: Sequence[Column], rails: Iterable[str] = DEFAULT_RAILS) -> int:
    """Max number of (non-rail) nets crossing a boundary between adjacent columns."""
    rails = frozenset(r.lower() for r in rails)
    n = len(columns)
    if n < 2:
        return 0
    diff = [0] * (2 * n + 3)
    for lo, hi in _positions(columns, rails).values():
        # boundaries are at 2c+2 for c = 0..n-2; crossed when lo < b < hi
        for b in range(2, 2 * n, 2):
            if lo < b < hi:
                diff[b] += 1
    return max(diff)


def _row_strips(columns: Sequence[Column], r: str) -> list[Strip]:
    i = 0 if r == "p" else 1
    strips: list[Strip] = []
    cur: Optional[Strip] = None
    for c, col in enumerate(columns):
        slot = col[i]
        if slot is None:
            continue
        if cur is not None and cur.nets[-1] == slot.left:
            cur.columns.append(c)
            cur.nets.append(slot.right)
        else:
            cur = Strip(r, [c], [slot.left, slot.right])
            strips.append(cur)
    return strips


def cost(columns: Sequence[Column], rails: Iterable[str] = DEFAULT_RAILS) -> tuple[int, int, int]:
    """``(breaks, columns, density)`` of a column list (see module docstring)."""
    breaks = 0
    for r in ("p", "n"):
        s = _row_strips(columns, r)
        breaks += max(0, len(s) - 1)
    return (breaks, len(columns), density(columns, rails))


# --------------------------------------------------------------------------- Euler trails

_V = "\x00virtual"  # virtual vertex, cannot collide with a SPICE net name


class _RowGraph:
    """Diffusion multigraph of one row, augmented for minimum trail covers."""

    def __init__(self, fingers: list[Finger]):
        self.fingers = sorted(fingers)
        g = nx.MultiGraph()
        for k, f in enumerate(self.fingers):
            g.add_edge(f.s, f.d, key=k)
        self.graph = g
        self.components = [sorted(c) for c in nx.connected_components(g)]
        self.components.sort()
        self.odd = [sorted(n for n in comp if g.degree(n) % 2) for comp in self.components]
        self.min_trails = sum(max(1, len(o) // 2) for o in self.odd)

    def augmented(self, anchors: Sequence[str]) -> nx.MultiGraph:
        """Copy with virtual edges; ``anchors[i]`` is used for Eulerian component i."""
        a = nx.MultiGraph(self.graph)
        k = len(self.fingers)
        for comp_i, odd in enumerate(self.odd):
            ends = odd if odd else [anchors[comp_i], anchors[comp_i]]
            for n in ends:
                a.add_edge(_V, n, key=k)
                k += 1
        return a

    # -- trails -> row sequence
    def trails_from_walk(self, walk: Sequence[tuple[str, str, int]]) -> list[list[Slot]]:
        trails: list[list[Slot]] = []
        cur: list[Slot] = []
        nreal = len(self.fingers)
        for u, v, key in walk:
            if key >= nreal:
                if cur:
                    trails.append(cur)
                    cur = []
                continue
            f = self.fingers[key]
            # oriented u -> v: left=u
            flipped = not (f.s == u and f.d == v)
            cur.append(Slot(f, flipped))
        if cur:
            trails.append(cur)
        return trails

    def fleury(self, anchors, pref_factory) -> list[tuple[str, str, int]]:
        """Fleury walk from the virtual vertex; ``pref_factory()`` -> (key_fn, on_take)."""
        elist = [(f.s, f.d, k) for k, f in enumerate(self.fingers)]
        k = len(elist)
        for comp_i, odd in enumerate(self.odd):
            for n in odd if odd else [anchors[comp_i], anchors[comp_i]]:
                elist.append((_V, n, k))
                k += 1
        adj: dict[str, list[tuple[int, str]]] = {}
        ends: dict[int, tuple[str, str]] = {}
        for u, v, key in elist:
            ends[key] = (u, v)
            adj.setdefault(u, []).append((key, v))
            if u != v:
                adj.setdefault(v, []).append((key, u))
        for lst in adj.values():
            lst.sort()
        used: set[int] = set()

        def reach(src: str, dst: str) -> bool:
            seen = {src}
            stack = [src]
            while stack:
                x = stack.pop()
                if x == dst:
                    return True
                for key, y in adj[x]:
                    if key not in used and y not in seen:
                        seen.add(y)
                        stack.append(y)
            return False

        key_fn, on_take = pref_factory(adj, used)
        walk = []
        cur = _V
        total = len(ends)
        while len(walk) < total:
            cand = [(k, y) for k, y in adj[cur] if k not in used]
            if not cand:
                break
            cand.sort(key=lambda e: key_fn(cur, e[0], e[1]))
            chosen = cand[0]
            if len(cand) > 1:
                for k, y in cand:
                    if y == cur:
                        chosen = (k, y)
                        break
                    used.add(k)
                    ok = reach(y, cur)
                    used.discard(k)
                    if ok:
                        chosen = (k, y)
                        break
            k, y = chosen
            used.add(k)
            on_take(k)
            walk.append((cur, y, k))
            cur = y
        return walk

    def nx_walk(self, anchors) -> list[tuple[str, str, int]]:
        a = self.augmented(anchors)
        return [(u, v, k) for u, v, k in nx.eulerian_circuit(a, source=_V, keys=True)]


def _seq_key(seq: Sequence[Slot]) -> tuple:
    return tuple((s.finger.device, s.finger.index, s.flipped) for s in seq)


def _variants(trails: list[list[Slot]], max_perm_strips: int = 3) -> list[tuple[Slot, ...]]:
    def rev(t):
        return [Slot(s.finger, not s.flipped) for s in reversed(t)]

    out = []
    if len(trails) <= max_perm_strips:
        for perm in itertools.permutations(range(len(trails))):
            for flips in itertools.product((False, True), repeat=len(trails)):
                seq: list[Slot] = []
                for i, fl in zip(perm, flips):
                    seq.extend(rev(trails[i]) if fl else trails[i])
                out.append(tuple(seq))
    else:
        seq = [s for t in trails for s in t]
        out.append(tuple(seq))
        out.append(tuple(rev(seq)))
    return out


# --------------------------------------------------------------------------- alignment


def _pair_count(pg: Sequence[str], ng: Sequence[str], split_gates: bool) -> int:
    """Maximum number of paired columns (LCS length on gate nets, bit-parallel)."""
    if split_gates:
        return min(len(pg), len(ng))
    masks: dict[str, int] = {}
    for j, b in enumerate(ng):
        masks[b] = masks.get(b, 0) | (1 << j)
    full = (1 << len(ng)) - 1
    v = full
    for a in pg:
        m = masks.get(a)
        if m:
            u = v & m
            v = ((v + u) | (v - u)) & full
    return len(ng) - bin(v).count("1")


def _align(p: Sequence[Slot], n: Sequence[Slot], split_gates: bool) -> list[list[Column]]:
    """LCS alignment of two rows on gate nets; returns a few optimal alignments."""
    lp, ln = len(p), len(n)
    # score[i][j]: best (pairs, same_gate_pairs) for suffixes p[i:], n[j:]
    score = [[(0, 0)] * (ln + 1) for _ in range(lp + 1)]
    for i in range(lp - 1, -1, -1):
        row, nxt = score[i], score[i + 1]
        for j in range(ln - 1, -1, -1):
            best = max(nxt[j], row[j + 1])
            same = p[i].finger.g == n[j].finger.g
            if same or split_gates:
                s = nxt[j + 1]
                cand = (s[0] + 1, s[1] + (1 if same else 0))
                if cand > best:
                    best = cand
            row[j] = best
    results = []
    for prefs in (("m", "p", "n"), ("m", "n", "p"), ("p", "n", "m"), ("n", "p", "m")):
        cols: list[Column] = []
        i = j = 0
        while i < lp or j < ln:
            if i == lp:
                cols.append((None, n[j]))
                j += 1
                continue
            if j == ln:
                cols.append((p[i], None))
                i += 1
                continue
            target = score[i][j]
            done = False
            for mv in prefs:
                if mv == "m":
                    same = p[i].finger.g == n[j].finger.g
                    if same or split_gates:
                        s = score[i + 1][j + 1]
                        if (s[0] + 1, s[1] + (1 if same else 0)) == target:
                            cols.append((p[i], n[j]))
                            i += 1
                            j += 1
                            done = True
                elif mv == "p":
                    if score[i + 1][j] == target:
                        cols.append((p[i], None))
                        i += 1
                        done = True
                else:
                    if score[i][j + 1] == target:
                        cols.append((None, n[j]))
                        j += 1
                        done = True
                if done:
                    break
            assert done
        results.append(cols)
    return results


# --------------------------------------------------------------------------- search


class _Pool:
    def __init__(self) -> None:
        self.items: list[tuple[Slot, ...]] = []
        self.keys: set[tuple] = set()

    def add(self, seq: tuple[Slot, ...]) -> bool:
        k = _seq_key(seq)
        if k in self.keys:
            return False
        self.keys.add(k)
        self.items.append(seq)
        return True


def _row_candidates(
    rg: _RowGraph,
    rng: random.Random,
    pool: _Pool,
    targets: Sequence[Sequence[str]],
    n_random: int,
    with_nx: bool = False,
) -> None:
    comps = rg.components

    def anchors_default():
        return [c[0] for c in comps]

    def anchors_random():
        return [rng.choice(c) for c in comps]

    def add_walk(walk):
        trails = rg.trails_from_walk(walk)
        for v in _variants(trails):
            pool.add(v)

    if not rg.fingers:
        pool.add(tuple())
        return
    if with_nx:
        add_walk(rg.nx_walk(anchors_default()))

    def random_pref(adj, used):
        salt = {}

        def key(cur, k, y):
            if k not in salt:
                salt[k] = rng.random()
            virtual = k >= len(rg.fingers)
            return (virtual and cur != _V, salt[k])

        return key, lambda k: None

    for _ in range(n_random):
        add_walk(rg.fleury(anchors_random(), random_pref))

    for tgt in targets:
        for mode in (0, 1):
            remaining = list(tgt)
            nreal = len(rg.fingers)

            def guided(adj, used, remaining=remaining, mode=mode):
                salt = {}
                big = len(remaining) + 1

                def idx(g):
                    try:
                        return remaining.index(g)
                    except ValueError:
                        return big

                def key(cur, k, y):
                    if k not in salt:
                        salt[k] = rng.random()
                    if k >= nreal:  # virtual edge
                        if cur != _V:
                            return (1, big + 1, salt[k])
                        best = min(
                            (idx(rg.fingers[k2].g) for k2, _ in adj[y] if k2 < nreal and k2 not in used),
                            default=big,
                        )
                        return (0, best, salt[k])
                    return (0, idx(rg.fingers[k].g), salt[k])

                def take(k):
                    if k >= nreal:
                        return
                    g = rg.fingers[k].g
                    if g in remaining:
                        i = remaining.index(g)
                        if mode == 0:
                            del remaining[: i + 1]
                        else:
                            del remaining[i]

                return key, take

            anchors = anchors_random() if any(not o for o in rg.odd) else anchors_default()
            add_walk(rg.fleury(anchors, guided))


def order(
    fingers: Sequence[Finger],
    *,
    rails: Iterable[str] = DEFAULT_RAILS,
    split_gates: bool = False,
    max_candidates: int = 10000,
    seed: int = 1,
    max_rounds: int = 60,
    density_first: bool = False,
) -> Placement:
    """Order fingers into aligned P/N rows minimising ``(breaks, columns, density)``.

    ``max_candidates`` bounds the number of (P order, N order) pairs examined,
    and ``max_rounds`` the guided refinement rounds: the search stops on these counts
    only, never on elapsed time.
    ``rails``: nets ignored by the density estimate (case-insensitive).
    ``density_first``: rank candidates by ``(breaks, density, columns)`` instead, for
    cells that do not route in their narrowest placement.
    ``split_gates``: allow a column to hold a P and an N finger with different gates
    (poly cut between rows, e.g. a transmission gate); listed in ``split_columns``.  The minimum number of
    breaks is always reached (every candidate is a minimum trail cover of each row).
    """
    rails = frozenset(r.lower() for r in rails)
    rng = random.Random(seed)
    rows = {
        "p": _RowGraph([f for f in fingers if f.polarity == "p"]),
        "n": _RowGraph([f for f in fingers if f.polarity == "n"]),
    }
    pools = {"p": _Pool(), "n": _Pool()}
    for r in ("p", "n"):
        _row_candidates(rows[r], rng, pools[r], [], 2, with_nx=True)

    best: Optional[tuple[tuple[int, int, int], list[Column]]] = None
    evaluated = 0  # (P, N) candidate pairs looked at
    aligned = 0  # full alignments costed
    stale = 0
    next_i = {"p": 0, "n": 0}  # pool items before these indices are fully paired
    lcs_cache: dict[tuple, int] = {}

    def rank(c: tuple[int, int, int]) -> tuple[int, int, int]:
        return (c[0], c[2], c[1]) if density_first else c

    def out_of_candidates() -> bool:
        return evaluated >= max_candidates

    def pairs_of(ps, ns) -> int:
        key = (tuple(s.finger.g for s in ps), tuple(s.finger.g for s in ns))
        v = lcs_cache.get(key)
        if v is None:
            v = _pair_count(key[0], key[1], split_gates)
            lcs_cache[key] = v
        return v

    def try_pair(ps, ns) -> None:
        nonlocal best, evaluated, aligned
        evaluated += 1
        ncols = len(ps) + len(ns) - pairs_of(ps, ns)
        if best is not None and ncols > best[0][1] and not density_first:
            return  # cannot win: breaks are minimal for every candidate
        for cols in _align(ps, ns, split_gates):
            aligned += 1
            c = cost(cols, rails)
            if best is None or rank(c) < rank(best[0]):
                best = (c, cols)

    def evaluate_new() -> bool:
        """Pair every pool item not yet paired; False when the candidate limit is reached."""
        P, Nn = pools["p"].items, pools["n"].items
        ip, jn = next_i["p"], next_i["n"]
        # new P items against all N items, then old P items against new N items
        for i in range(ip, len(P)):
            for j in range(len(Nn)):
                if out_of_candidates():
                    return False
                try_pair(P[i], Nn[j])
            next_i["p"] = i + 1
        for j in range(jn, len(Nn)):
            for i in range(ip):
                if out_of_candidates():
                    return False
                try_pair(P[i], Nn[j])
            next_i["n"] = j + 1
        next_i["p"], next_i["n"] = len(P), len(Nn)
        return True

    # Rounds: pair everything new, then grow the pools with walks guided by the best
    # placement so far and by a few (seeded) random members of the other row's pool
    # (Uehara-van Cleemput), plus a couple of unguided walks for diversity.
    both = bool(rows["p"].fingers and rows["n"].fingers)
    for _round in range(max_rounds):
        if out_of_candidates():
            break
        complete = evaluate_new()
        if not complete or not both:
            break
        guide_p: list[tuple[str, ...]] = []
        guide_n: list[tuple[str, ...]] = []
        if best is not None:
            guide_p.append(tuple(c[1].finger.g for c in best[1] if c[1] is not None))
            guide_n.append(tuple(c[0].finger.g for c in best[1] if c[0] is not None))
        for _ in range(2):
            guide_p.append(tuple(s.finger.g for s in rng.choice(pools["n"].items)))
            guide_n.append(tuple(s.finger.g for s in rng.choice(pools["p"].items)))
        before = (len(pools["p"].items), len(pools["n"].items))
        _row_candidates(rows["p"], rng, pools["p"], guide_p, 1)
        _row_candidates(rows["n"], rng, pools["n"], guide_n, 1)
        if before == (len(pools["p"].items), len(pools["n"].items)):
            stale += 1
            if stale >= 3:
                break
        else:
            stale = 0

    assert best is not None
    c, cols = best
    split = [
        k for k, (ps, ns) in enumerate(cols) if ps and ns and ps.finger.g != ns.finger.g
    ]
    return Placement(
        columns=cols,
        strips={"p": _row_strips(cols, "p"), "n": _row_strips(cols, "n")},
        cost=c,
        split_columns=split,
        candidates=evaluated,
        alignments=aligned,
    )


# --------------------------------------------------------------------------- halves


def bisect(fingers: Sequence[Finger], rails: Iterable[str] = DEFAULT_RAILS, seed: int = 1) -> tuple[list[Finger], list[Finger]]:
    """Split the devices in two halves of (nearly) equal count that share few nets.

    Kernighan-Lin bisection (networkx, seeded) of the device graph in which every
    non-rail net of ``k`` devices adds ``1 / (k - 1)`` between each two of them, so that
    nets reaching many devices (clocks) weigh little; the fingers of a device stay together.
    """
    rails = frozenset(r.lower() for r in rails)
    devices = sorted({f.device for f in fingers})
    reach: dict[str, set[str]] = {}
    for f in fingers:
        for net in (f.d, f.g, f.s):
            if net.lower() not in rails:
                reach.setdefault(net, set()).add(f.device)
    g = nx.Graph()
    g.add_nodes_from(devices)
    for net in sorted(reach):
        ds = sorted(reach[net])
        for a, b in itertools.combinations(ds, 2):
            w = g.get_edge_data(a, b, {}).get("weight", 0.0)
            g.add_edge(a, b, weight=w + 1 / (len(ds) - 1))
    left, _ = nx.algorithms.community.kernighan_lin_bisection(g, weight="weight", seed=seed)
    return [f for f in fingers if f.device in left], [f for f in fingers if f.device not in left]


def reverse(columns: Sequence[Column]) -> list[Column]:
    """The columns mirrored left to right (every finger flipped)."""
    return [tuple(None if s is None else Slot(s.finger, not s.flipped) for s in col) for col in reversed(columns)]


def order_halves(fingers: Sequence[Finger], *, rails: Iterable[str] = DEFAULT_RAILS, seed: int = 1) -> Placement:
    """A placement for cells that do not route in their narrowest one: each half of
    :func:`bisect` is ordered on its own for the least density, and the two are set
    side by side (either order, either mirrored) for the least ``(density, breaks,
    columns)`` of the whole, the first found on ties. The rows usually break between
    the halves, which gives the router room where the two meet."""
    rails = frozenset(r.lower() for r in rails)
    halves = [order(h, rails=rails, seed=seed, density_first=True).columns
              for h in bisect(fingers, rails, seed) if h]
    if len(halves) < 2:
        return order(fingers, rails=rails, seed=seed, density_first=True)
    a, b = halves
    best: Optional[tuple[tuple[int, int, int], list[Column]]] = None
    for ca in (a, reverse(a)):
        for cb in (b, reverse(b)):
            for cols in (ca + cb, cb + ca):
                c = cost(cols, rails)
                if best is None or (c[2], c[0], c[1]) < (best[0][2], best[0][0], best[0][1]):
                    best = (c, cols)
    c, cols = best
    return Placement(columns=cols, strips={"p": _row_strips(cols, "p"), "n": _row_strips(cols, "n")}, cost=c)


# --------------------------------------------------------------------------- debug dump


def dump(pl: Placement) -> str:
    """Plain-text table of a placement (one line per column, then strips and cost)."""

    def fmt(s: Optional[Slot]) -> str:
        if s is None:
            return "-"
        f = s.finger
        return f"{s.left}|{f.g}:{f.name}{'~' if s.flipped else ''}|{s.right} w={f.w} l={f.l}"

    lines = [f"cost breaks={pl.cost[0]} columns={pl.cost[1]} density={pl.cost[2]}"]
    wp = max([len(fmt(c[0])) for c in pl.columns] + [1])
    for k, (ps, ns) in enumerate(pl.columns):
        mark = " SPLIT" if k in pl.split_columns else ""
        lines.append(f"{k:3d}  P {fmt(ps):<{wp}}  N {fmt(ns)}{mark}")
    for r in ("p", "n"):
        for st in pl.strips[r]:
            lines.append(f"strip {r} cols={st.columns} nets={' '.join(st.nets)}")
    return "\n".join(lines)
