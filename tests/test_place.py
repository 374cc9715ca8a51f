"""Tests for itemweave.place (folding, Euler-trail row ordering, P/N alignment)."""

from __future__ import annotations

import itertools
import random
from dataclasses import dataclass, field

import pytest

from itemweave import place
from itemweave.place import Slot, cost, dump, fold, order

try:  # prefer the real netlist module; fall back to a stand-in with the same fields
    from itemweave.netlist import Device, Subckt
except ImportError:  # pragma: no cover - only while netlist.py does not exist

    @dataclass
    class Device:  # type: ignore[no-redef]
        name: str
        model: str
        d: str
        g: str
        s: str
        b: str
        w: int
        l: int
        nf: int = 1
        m: int = 1
        file: str = ""
        line: int = 0

        @property
        def polarity(self) -> str:
            return "p" if "pfet" in self.model else "n"

    @dataclass
    class Subckt:  # type: ignore[no-redef]
        name: str
        ports: list = field(default_factory=list)
        devices: list = field(default_factory=list)
        file: str = ""
        line: int = 0


PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"


def P(name, d, g, s, w=1000, l=150, **kw):
    return Device(name, PFET, d, g, s, "VPB", w, l, **kw)


def N(name, d, g, s, w=650, l=150, **kw):
    return Device(name, NFET, d, g, s, "VNB", w, l, **kw)


def sub(*devs):
    return Subckt("cell", [], list(devs), "", 0)


def fingers_of(*devs):
    return fold(sub(*devs), 1000, 1000)


# ------------------------------------------------------------------ helpers


def check_consistent(pl, fingers):
    """Structural invariants every placement must satisfy."""
    placed = [s.finger for col in pl.columns for s in col if s is not None]
    assert sorted(placed) == sorted(fingers)
    for ps, ns in pl.columns:
        assert ps is not None or ns is not None
        if ps is not None:
            assert ps.finger.polarity == "p"
        if ns is not None:
            assert ns.finger.polarity == "n"
        if ps is not None and ns is not None:
            assert ps.finger.g == ns.finger.g  # default: one poly line per column
    assert pl.cost == cost(pl.columns)
    # strips reproduce the rows
    for r, i in (("p", 0), ("n", 1)):
        cols = [c for st in pl.strips[r] for c in st.columns]
        assert cols == [k for k, col in enumerate(pl.columns) if col[i] is not None]
        for st in pl.strips[r]:
            assert len(st.nets) == len(st.columns) + 1
            for k, c in enumerate(st.columns):
                slot = pl.columns[c][i]
                assert (slot.left, slot.right) == (st.nets[k], st.nets[k + 1])
    assert pl.breaks == sum(max(0, len(pl.strips[r]) - 1) for r in "pn")


def min_breaks_row(fs):
    return max(0, place._RowGraph(list(fs)).min_trails - 1) if fs else 0


def brute_force(fingers, split_gates=False):
    """Exhaustive optimum of (breaks, columns, density) over all row orders,
    orientations and all optimal alignments (small cells only)."""

    def row_seqs(fs):
        best, out = None, []
        for perm in itertools.permutations(fs):
            for flips in itertools.product((False, True), repeat=len(fs)):
                seq = tuple(Slot(f, fl) for f, fl in zip(perm, flips))
                b = sum(1 for a, c in zip(seq, seq[1:]) if a.right != c.left)
                if best is None or b < best:
                    best, out = b, []
                if b == best:
                    out.append(seq)
        return best, out

    def alignments(p, n):
        # every alignment with the maximum number of paired columns (only those can
        # minimise the column count; breaks do not depend on the alignment).  A pair
        # needs equal gates unless split_gates.
        from functools import lru_cache

        def ok(i, j):
            return split_gates or p[i].finger.g == n[j].finger.g

        @lru_cache(maxsize=None)
        def best(i, j):
            if i == len(p) or j == len(n):
                return 0
            b = max(best(i + 1, j), best(i, j + 1))
            if ok(i, j):
                b = max(b, best(i + 1, j + 1) + 1)
            return b

        def gen(i, j):
            if i == len(p):
                yield [(None, s) for s in n[j:]]
                return
            if j == len(n):
                yield [(s, None) for s in p[i:]]
                return
            t = best(i, j)
            if best(i + 1, j) == t:
                for rest in gen(i + 1, j):
                    yield [(p[i], None)] + rest
            if best(i, j + 1) == t:
                for rest in gen(i, j + 1):
                    yield [(None, n[j])] + rest
            if ok(i, j) and best(i + 1, j + 1) + 1 == t:
                for rest in gen(i + 1, j + 1):
                    yield [(p[i], n[j])] + rest

        top = best(0, 0)
        return top, gen(0, 0)

    ps = [f for f in fingers if f.polarity == "p"]
    ns = [f for f in fingers if f.polarity == "n"]
    _, pseqs = row_seqs(ps)
    _, nseqs = row_seqs(ns)
    best = None
    pairs = []
    for p in pseqs:
        for n in nseqs:
            top, g = alignments(p, n)
            pairs.append((-top, p, n, g))
    most = min(x[0] for x in pairs)
    for neg, p, n, g in pairs:
        if neg != most:
            continue
        for cols in g:
            c = cost(cols)
            if best is None or c < best:
                best = c
    return best


# ------------------------------------------------------------------ cells

INV = [P("MP", "Y", "A", "VPWR"), N("MN", "Y", "A", "VGND")]
NAND2 = [
    P("MP1", "Y", "A", "VPWR"), P("MP2", "Y", "B", "VPWR"),
    N("MN1", "Y", "A", "n1"), N("MN2", "n1", "B", "VGND"),
]
NOR2 = [
    P("MP1", "p1", "A", "VPWR"), P("MP2", "Y", "B", "p1"),
    N("MN1", "Y", "A", "VGND"), N("MN2", "Y", "B", "VGND"),
]
NAND3 = [
    P("MP1", "Y", "A", "VPWR"), P("MP2", "Y", "B", "VPWR"), P("MP3", "Y", "C", "VPWR"),
    N("MN1", "Y", "A", "n1"), N("MN2", "n1", "B", "n2"), N("MN3", "n2", "C", "VGND"),
]
# Y = !((A1 & A2) | B1)
AOI21 = [
    P("MP1", "p1", "A1", "VPWR"), P("MP2", "p1", "A2", "VPWR"), P("MP3", "Y", "B1", "p1"),
    N("MN1", "Y", "A1", "n1"), N("MN2", "n1", "A2", "VGND"), N("MN3", "Y", "B1", "VGND"),
]
# Y = !(S ? A1 : A0), with its own S inverter (Sb)
MUX2I = [
    P("MP0", "x1", "A0", "VPWR"), P("MP1", "Y", "S", "x1"),
    P("MP2", "x3", "A1", "VPWR"), P("MP3", "Y", "Sb", "x3"),
    P("MP4", "Sb", "S", "VPWR"),
    N("MN0", "x2", "A0", "VGND"), N("MN1", "Y", "Sb", "x2"),
    N("MN2", "x4", "A1", "VGND"), N("MN3", "Y", "S", "x4"),
    N("MN4", "Sb", "S", "VGND"),
]
# transparent-high D latch: clock inverter CLK->clkb, input TG (n:CLK, p:clkb),
# forward inverter m->Q_N, feedback inverter Q_N->fb, feedback TG (n:clkb, p:CLK)
LATCH = [
    P("MPC", "clkb", "CLK", "VPWR"), N("MNC", "clkb", "CLK", "VGND"),
    P("MPT1", "m", "clkb", "D"), N("MNT1", "m", "CLK", "D"),
    P("MPI", "Q_N", "m", "VPWR"), N("MNI", "Q_N", "m", "VGND"),
    P("MPF", "fb", "Q_N", "VPWR"), N("MNF", "fb", "Q_N", "VGND"),
    P("MPT2", "m", "CLK", "fb"), N("MNT2", "m", "clkb", "fb"),
]


def test_inverter_one_column():
    fs = fingers_of(*INV)
    pl = order(fs)
    check_consistent(pl, fs)
    assert pl.cost == (0, 1, 0)
    (ps, ns), = pl.columns
    assert ps.finger.device == "MP" and ns.finger.device == "MN"
    assert pl.strips["p"][0].columns == [0] and pl.strips["n"][0].columns == [0]


@pytest.mark.parametrize(
    "cell,expected",
    [(NAND2, (0, 2, 0)), (NOR2, (0, 2, 0)), (NAND3, (0, 3, 1)), (AOI21, (0, 3, 1))],
    ids=["nand2", "nor2", "nand3", "aoi21"],
)
def test_simple_gates_aligned_no_breaks(cell, expected):
    fs = fingers_of(*cell)
    pl = order(fs)
    check_consistent(pl, fs)
    assert pl.cost == expected
    # every column holds a P and an N finger on the same gate
    assert all(ps and ns and ps.finger.g == ns.finger.g for ps, ns in pl.columns)
    assert len(pl.strips["p"]) == 1 and len(pl.strips["n"]) == 1
    assert pl.cost == brute_force(fs)


def test_nand2_series_stack_shares_n1():
    pl = order(fingers_of(*NAND2))
    assert pl.strips["n"][0].nets in (["Y", "n1", "VGND"], ["VGND", "n1", "Y"])
    # density 0 needs the shared P diffusion to be Y (next to the N stack's Y end)
    assert pl.strips["p"][0].nets == ["VPWR", "Y", "VPWR"]
    assert pl.cost == (0, 2, 0)


def test_mux2i_hand_optimum():
    # Hand derivation: each row graph has exactly two odd nets (Sb and the rail),
    # so one trail per row -> 0 breaks.  The only Euler trails give gate orders
    #   P: S, (A0 S Sb A1 | A1 Sb S A0)   N: S, (A0 Sb S A1 | A1 S Sb A0)  (+ reversals)
    # whose longest common subsequence is 4 of 5, so 5 + 5 - 4 = 6 columns.
    # Sb (inverter output at one end, gate in the middle) and S (gate at both
    # inverter and a middle column) must both cross the boundaries between them: 2.
    fs = fingers_of(*MUX2I)
    pl = order(fs)
    check_consistent(pl, fs)
    assert pl.cost == (0, 6, 2)
    assert sum(1 for ps, ns in pl.columns if ps is None or ns is None) == 2
    assert brute_force(fs) == (0, 6, 2)


def test_latch_tg_with_clock_inverter():
    fs = fingers_of(*LATCH)
    ps = [f for f in fs if f.polarity == "p"]
    # P row: odd nets clkb, D, Q_N, VPWR(deg 3) ... -> 2 trails; same for N
    assert min_breaks_row(ps) == 1
    pl = order(fs)
    check_consistent(pl, fs)
    # 5+5 fingers; P gates {m,Q_N,CLK,clkb,CLK} vs N {m,Q_N,CLK,clkb,CLK} but the TG
    # diffusion chains force the two TGs into opposite gate orders -> 4 common columns
    assert pl.cost == (2, 6, 2)
    assert pl.cost == brute_force(fs)
    assert sum(1 for c in pl.columns if c[0] is None) == 1
    assert sum(1 for c in pl.columns if c[1] is None) == 1
    # the TG pair of a transmission gate has different gates (clkb over CLK):
    # the strict placer never stacks different gates in one column
    assert pl.split_columns == []


def test_latch_split_gates_mode():
    fs = fingers_of(*LATCH)
    pl = order(fs, split_gates=True)
    placed = [s.finger for col in pl.columns for s in col if s is not None]
    assert sorted(placed) == sorted(fs)
    assert pl.cost == cost(pl.columns)
    assert pl.cost == brute_force(fs, split_gates=True)
    # at least as good as strict, and some column has different P and N gates
    assert pl.cost <= order(fs).cost
    assert pl.cost == (2, 5, 2)
    assert len(pl.split_columns) == 2
    for k in pl.split_columns:
        ps, ns = pl.columns[k]
        assert ps.finger.g != ns.finger.g
        # the split columns are exactly the transmission gates (P and N share d/s)
        assert {ps.finger.device, ns.finger.device} in ({"MPT1", "MNT1"}, {"MPT2", "MNT2"})


def test_mixed_l_is_carried():
    fs = fingers_of(P("MP1", "Y", "A", "VPWR", l=150), P("MP2", "Y", "B", "VPWR", l=500),
                    N("MN1", "Y", "A", "n1", l=150), N("MN2", "n1", "B", "VGND", l=500))
    pl = order(fs)
    assert pl.cost == (0, 2, 0)
    ls = {s.finger.device: s.finger.l for col in pl.columns for s in col}
    assert ls == {"MP1": 150, "MP2": 500, "MN1": 150, "MN2": 500}


def test_empty_row():
    fs = fingers_of(N("MN1", "Y", "A", "n1"), N("MN2", "n1", "B", "VGND"))
    pl = order(fs)
    assert pl.cost == (0, 2, 0)
    assert all(ps is None for ps, _ in pl.columns)
    assert pl.strips["p"] == []


# ------------------------------------------------------------------ folding


def test_fold_3um_into_1um_fingers():
    fs = fold(sub(N("MN", "Y", "A", "VGND", w=3000)), 1000, 1000)
    assert [(f.device, f.index, f.w) for f in fs] == [("MN", 0, 1000), ("MN", 1, 1000), ("MN", 2, 1000)]
    assert all((f.d, f.g, f.s, f.l, f.polarity) == ("Y", "A", "VGND", 150, "n") for f in fs)
    # folded parallel fingers chain into one strip with shared diffusion
    pl = order(fs)
    # gate A spans columns 0..2 and the outer Y ends are joined: density 2
    assert pl.cost == (0, 3, 2)
    assert pl.strips["n"][0].nets in (["Y", "VGND", "Y", "VGND"], ["VGND", "Y", "VGND", "Y"])


def test_fold_uneven_total_on_grid():
    # 3000 / 900 -> 4 fingers of 750
    fs = fold(sub(P("MP", "Y", "A", "VPWR", w=3000)), 650, 900)
    assert [f.w for f in fs] == [750] * 4
    # 1015 nm does not split evenly: 510 + 505, both on the 5 nm grid, sum exact
    fs = fold(sub(N("MN", "Y", "A", "VGND", w=1015)), 1000, 1000)
    assert [f.w for f in fs] == [510, 505]
    assert sum(f.w for f in fs) == 1015 and all(f.w % 5 == 0 for f in fs)
    # limit not on grid is floored to it: 2000 with max 667 -> max 665 -> 4 fingers
    fs = fold(sub(N("MN", "Y", "A", "VGND", w=2000)), 667, 1000)
    assert [f.w for f in fs] == [500] * 4
    # polarity selects the limit
    fs = fold(sub(P("MP", "Y", "A", "VPWR", w=1000), N("MN", "Y", "A", "VGND", w=1000)), 500, 1000)
    assert [(f.device, f.w) for f in fs] == [("MP", 1000), ("MN", 500), ("MN", 500)]


def test_fold_m_and_nf():
    # nf=2 (w is the total over both fingers), m=2: four 1000 nm fingers
    fs = fold(sub(N("MN", "Y", "A", "VGND", w=2000, nf=2, m=2)), 1000, 1000)
    assert [(f.index, f.w) for f in fs] == [(0, 1000), (1, 1000), (2, 1000), (3, 1000)]
    # each 1000 nm physical finger folded again under a 650 nm limit -> 8 x 500
    fs = fold(sub(N("MN", "Y", "A", "VGND", w=2000, nf=2, m=2)), 650, 650)
    assert [f.w for f in fs] == [500] * 8
    # nf alone: never fewer fingers than nf, even if they would fit
    fs = fold(sub(P("MP", "Y", "A", "VPWR", w=800, nf=2)), 1000, 1000)
    assert [f.w for f in fs] == [400, 400]
    # m alone
    fs = fold(sub(P("MP", "Y", "A", "VPWR", w=420, m=3)), 1000, 1000)
    assert [f.w for f in fs] == [420] * 3
    assert sum(f.w for f in fs) == 1260


def test_fold_rejects_off_grid():
    with pytest.raises(ValueError):
        fold(sub(N("MN", "Y", "A", "VGND", w=1003)), 1000, 1000)


def test_folded_nand2_keeps_alignment():
    fs = fold(sub(*[P(d.name, d.d, d.g, d.s, w=2000) if d.polarity == "p" else d for d in NAND2],
                  ), 1000, 1000)
    # P: 2+2 fingers of A/B in parallel; N: A,B single -> extra P-only columns
    pl = order(fs)
    check_consistent(pl, fs)
    assert pl.cost[0] == 0 and pl.cost[1] == 4
    assert pl.cost == brute_force(fs)


# ------------------------------------------------------------------ determinism / speed


def _key(pl):
    return [
        tuple(None if s is None else (s.finger.device, s.finger.index, s.flipped) for s in col)
        for col in pl.columns
    ]


def test_deterministic():
    for cell in (MUX2I, LATCH, AOI21):
        fs = fingers_of(*cell)
        a, b = order(fs), order(fs)
        assert _key(a) == _key(b) and dump(a) == dump(b)
        shuffled = list(fs)
        random.Random(7).shuffle(shuffled)
        assert _key(order(shuffled)) == _key(a)
    # a 20-transistor gate: the candidate limit ends the search (the placer has no clock)
    fs = fingers_of(*_random_sp(random.Random(3), ["A", "B", "C", "D", "E", "F"], 10))
    a = order(fs)
    assert a.candidates == 10000
    assert _key(order(fs)) == _key(a)


def _random_sp(rng, inputs, n_leaves):
    """Random series-parallel pull-down tree and its dual pull-up."""

    def build(leaves):
        if len(leaves) == 1:
            return leaves[0]
        k = rng.randint(1, len(leaves) - 1)
        return (rng.choice("SP"), build(leaves[:k]), build(leaves[k:]))

    tree = build([rng.choice(inputs) for _ in range(n_leaves)])
    devs, cnt = [], itertools.count()

    def emit(node, a, b, pol, dual):
        if isinstance(node, str):
            i = next(cnt)
            devs.append((P if pol == "p" else N)(f"M{pol}{i}", a, node, b))
            return
        kind, l, r = node
        if dual:
            kind = "P" if kind == "S" else "S"
        if kind == "P":
            emit(l, a, b, pol, dual)
            emit(r, a, b, pol, dual)
        else:
            mid = f"{pol}{next(cnt)}"
            emit(l, a, mid, pol, dual)
            emit(r, mid, b, pol, dual)

    emit(tree, "Y", "VGND", "n", False)
    emit(tree, "Y", "VPWR", "p", True)
    return devs


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5])
def test_performance_random_sp_gate(seed):
    rng = random.Random(seed)
    devs = _random_sp(rng, ["A", "B", "C", "D", "E", "F"], 10)
    assert len(devs) == 20
    fs = fingers_of(*devs)
    pl = order(fs)
    check_consistent(pl, fs)
    # minimum breaks per row is always reached
    want = sum(min_breaks_row([f for f in fs if f.polarity == r]) for r in "pn")
    assert pl.breaks == want
    # columns: at least one per finger of the longer row, at most all fingers
    assert 10 <= pl.width <= 20


def test_dump_text():
    txt = dump(order(fingers_of(*INV)))
    assert txt.splitlines()[0] == "cost breaks=0 columns=1 density=0"
    assert "A:MP.0" in txt and "A:MN.0" in txt
    assert "strip p cols=[0]" in txt and "strip n cols=[0]" in txt


def test_halves_hold_every_finger_once():
    fs = fingers_of(*LATCH, *[
        P("MPO", "Q", "Q_N", "VPWR"), N("MNO", "Q", "Q_N", "VGND"),
    ])
    a, b = place.bisect(fs)
    assert sorted(a + b) == sorted(fs) and abs(len(a) - len(b)) <= 1
    assert not {f.device for f in a} & {f.device for f in b}
    pl = place.order_halves(fs)
    check_consistent(pl, fs)
    assert _key(place.order_halves(fs)) == _key(pl)


def test_reverse_mirrors_the_rows():
    pl = order(fingers_of(*LATCH))
    back = place.reverse(pl.columns)
    assert cost(back) == pl.cost
    assert [(s.left, s.right) for s in (c[0] for c in back) if s] == \
        [(s.right, s.left) for s in reversed([c[0] for c in pl.columns]) if s]
