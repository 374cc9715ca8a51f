"""The generator's result does not depend on the machine's load: the placer and the router stop on
counts, never on the clock, so the GDS and .mag are byte-identical whether the machine is idle, busy
on every core, or its clock runs wild.  tdetff_1 is a cell that needs router widenings, sdetsff_1 one
whose narrowest placement does not route and is placed again in two halves (the longest search),
mux2i_1 and dlxtp_1 have split gates and transmission gates.
"""
import multiprocessing as mp
import os
import time

import pytest

from itemweave.build import generate
from itemweave.netlist import read_spice
from itemweave.route import RouteError
from itemweave.rules import load
from itemweave.writers.gds import gds_bytes
from itemweave.writers.mag import mag_text

from conftest import ROOT

CELLS = ["tdetff_1", "sdetsff_1", "mux2i_1", "dlxtp_1"]


def _files(name: str) -> tuple[bytes, str]:
    t = load()
    cell, _ = generate(read_spice(ROOT / "cells" / f"sky130_iw_sc_hd__{name}.sp"), t)
    return gds_bytes([cell], t), mag_text(cell, t)


@pytest.fixture(scope="module")
def idle():
    return {n: _files(n) for n in CELLS}


def test_wild_clock(monkeypatch, idle):
    """Every clock the time module offers jumps 1000 s per reading: a budget on elapsed time
    anywhere in generation would cut the search short and change the layout."""
    now = [0.0]

    def wild(*_a):
        now[0] += 1000.0
        return now[0]

    for f in ("perf_counter", "monotonic", "time", "process_time"):
        monkeypatch.setattr(time, f, wild)
    for n in CELLS:
        assert _files(n) == idle[n], f"{n}: layout differs when the clock jumps"


def test_wild_clock_catches_a_budget(monkeypatch, idle):
    """The harness's failing case: a placer cut short by a 0.2 s budget (as the placer's old
    default was) gives another layout under the jumping clock."""
    import itemweave.build as B
    real = B.order

    def budgeted(fingers, **kw):
        t0 = time.perf_counter()
        if time.perf_counter() - t0 > 0.2:            # the budget ran out: stop after one candidate
            kw["max_candidates"] = 1
        return real(fingers, **kw)

    monkeypatch.setattr(B, "order", budgeted)
    assert _files("tdetff_1") == idle["tdetff_1"]       # idle clock: the budget never decides
    now = [0.0]

    def wild(*_a):
        now[0] += 1000.0
        return now[0]

    monkeypatch.setattr(time, "perf_counter", wild)
    try:
        cut = _files("tdetff_1")
    except RouteError:                                   # cut short, it does not even route
        cut = None
    assert cut != idle["tdetff_1"]


def _spin(stop):
    while not stop.is_set():
        pass


def test_loaded_machine(idle):
    """The same cells generated while a busy process runs on every core."""
    stop = mp.Event()
    procs = [mp.Process(target=_spin, args=(stop,), daemon=True) for _ in range(os.cpu_count() or 2)]
    for p in procs:
        p.start()
    try:
        loaded = {n: _files(n) for n in CELLS}
    finally:
        stop.set()
        for p in procs:
            p.join(timeout=10)     # hang guard only: the spinners stop at once
    for n in CELLS:
        assert loaded[n] == idle[n], f"{n}: layout differs under load"
