"""The Liberty's leakage against an independent bench (Specification S11.2, S8.11).

The Liberty's leakage_power per when-state (itemweave/charlib: the R+C extraction, its own decks,
stimulus and readings) is set against the sleep bench (itemweave/verify/leakage.py: the C
extraction, its own decks, stimulus and readings) at tt 25 C: for every cell and state, the
Liberty's value must be VDD times the bench's steady figure (the total at the last hold, the larger
of the two model files) within a factor RATIO, or both below FLOOR.  The first hold's reading of a
static cell can still carry the write settling (a node between two off devices charging by
leakage), which neither side counts as leakage.  States the bench finds still drifting at the last
hold (the dual-edge flops' dynamic lows at tt) have no steady value and are left out; every other
state is compared.
The two share no measuring code (only the hold schedule and the model files, itemweave/models.py).
RATIO catches a factor of 2, a swapped state (the states of a cell differ by more), a min reported
for a max (the smaller model file's reading instead of the larger), the first hold's reading of a
settling state instead of its steady one, and a corner or model file taken wrongly; the comparison itself is tried on damaged copies of the Liberty's numbers.
"""
import re
from pathlib import Path

import pytest

from conftest import ROOT, require_tools

LIB = ROOT / "lib" / "sky130_iw_sc_hd__tt_025C_1v80.lib"
RATIO = 1.25          # Liberty / bench allowed within [1/RATIO, RATIO]
FLOOR = 0.002         # nW (about 1 pA at 1.8 V): below this on both sides the numbers are solver noise


def liberty_leakage(text: str) -> dict[str, dict[str, float]]:
    """cell -> when -> leakage_power value (nW), read from the Liberty text."""
    out: dict[str, dict[str, float]] = {}
    for m in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
        name = m.group(1)
        end = text.find("\n    cell (", m.end())
        body = text[m.end():end if end > 0 else len(text)]
        for g in re.finditer(r"leakage_power\s*\(\s*\)\s*\{([^}]*)\}", body):
            w = re.search(r'when\s*:\s*"([^"]*)"', g.group(1))
            v = re.search(r"value\s*:\s*([-+0-9.eE]+)", g.group(1))
            if w and v:
                out.setdefault(name, {})[w.group(1)] = float(v.group(1))
    return out


def when_levels(when: str) -> dict[str, int]:
    return {t.lstrip("!"): 0 if t.startswith("!") else 1 for t in when.split("&")}


def state_levels(state: str, outputs: list[str]) -> dict[str, int]:
    """'CLK=1 D=0 Q=1' -> levels; a transparent latch state 'GATE=1 D=1 (transparent)' also has Q = D."""
    lv = {k: int(v) for k, v in re.findall(r"(\w+)=([01])", state)}
    if "(transparent)" in state:
        d = next(k for k in lv if k not in ("GATE", "GATE_N"))
        for q in outputs:
            lv.setdefault(q, lv[d])
    return lv


def compare(lib: dict[str, float], bench: dict[str, float], outputs: list[str]) -> list[str]:
    """Every when-state of one cell: the Liberty value (nW) against the bench's (nW, the state names of
    the sleep bench); one line per disagreement or state without its counterpart."""
    bad = []
    bl = {frozenset(state_levels(s, outputs).items()): (s, v) for s, v in bench.items()}
    for when, v in lib.items():
        key = frozenset(when_levels(when).items())
        if key not in bl:
            bad.append(f"{when}: no bench state")
            continue
        s, b = bl[key]
        if v < FLOOR and b < FLOOR:
            continue
        if not (b / RATIO <= v <= b * RATIO):
            bad.append(f"{when}: Liberty {v:.4g} nW, bench [{s}] {b:.4g} nW ({v / b if b else float('inf'):.2f}x)")
    return bad


@pytest.mark.parametrize("damage, fails", [
    ("none", False),
    ("inside", False),       # 1.24x
    ("past", True),          # 1.26x
    ("below", True),         # 1 / 1.26
    ("half", True),          # a factor of 2
    ("swapped", True),       # two states' values exchanged
    ("missing", True),       # a when-state the bench does not have
])
def test_compare_each_side(damage, fails):
    lib, bench = {"!CLK&D&Q": 0.0200, "CLK&D&Q": 0.0100, "!CLK&!D&!Q": 0.0500}, \
        {"CLK=0 D=1 Q=1": 0.0200, "CLK=1 D=1 Q=1": 0.0100, "CLK=0 D=0 Q=0": 0.0500}
    k = "!CLK&D&Q"
    if damage == "inside":
        lib[k] *= 1.24
    elif damage == "past":
        lib[k] *= 1.26
    elif damage == "below":
        lib[k] /= 1.26
    elif damage == "half":
        lib[k] /= 2
    elif damage == "swapped":
        lib[k], lib["CLK&D&Q"] = lib["CLK&D&Q"], lib[k]
    elif damage == "missing":
        lib["CLK&!D&Q"] = 0.01
    assert bool(compare(lib, bench, ["Q"])) is fails, compare(lib, bench, ["Q"])


def test_compare_floor_and_latch_names():
    """Both below the floor: not compared; a transparent latch state matches the when with Q = D."""
    assert not compare({"!A": 0.0001}, {"A=0": 0.0019}, ["Y"])
    assert compare({"!A": 0.0001}, {"A=0": 0.0021}, ["Y"])
    assert not compare({"D&GATE&Q": 0.02}, {"GATE=1 D=1 (transparent)": 0.02}, ["Q"])


def stage_run(cells):
    """The sleep bench's run of `make test`'s leakage stage (scripts/test_stages.sh names its leakage.json in
    IW_LEAKAGE_RUN): the same bench, on every cell of cells/ at tt with both model files, read again instead of
    simulated twice; None (simulate here) when the variable is unset or the run covers other cells."""
    import json
    import os
    from itemweave.verify import leakage as L
    path = os.environ.get("IW_LEAKAGE_RUN")
    if not path or not Path(path).is_file():
        return None
    if sorted(Path(c).resolve() for c in json.loads(Path(path).read_text())["cells"]) != [c.resolve() for c in cells]:
        return None
    r = L.load(Path(path))
    if "tt" not in r.corners or sorted(r.models) != sorted(L.MODEL_SETS):
        return None
    return r


def test_stage_run_is_used_only_when_it_covers_the_cells(tmp_path, monkeypatch):
    """A leakage.json of other cells (or none) is not used: the test then simulates itself."""
    import json
    cells = sorted((ROOT / "cells").glob("*.sp"))
    monkeypatch.delenv("IW_LEAKAGE_RUN", raising=False)
    assert stage_run(cells) is None
    f = tmp_path / "leakage.json"
    f.write_text(json.dumps({"cells": [str(c) for c in cells[:-1]]}))
    monkeypatch.setenv("IW_LEAKAGE_RUN", str(f))
    assert stage_run(cells) is None


def test_liberty_leakage_matches_the_sleep_bench(work):
    """Every cell and state of the committed tt Liberty against the sleep bench at tt 25 C."""
    require_tools("magic", "netgen", "ngspice")
    from itemweave.verify import leakage as L
    from itemweave.views.function import read_function
    cells = sorted((ROOT / "cells").glob("*.sp"))
    lib = liberty_leakage(LIB.read_text())
    r = stage_run(cells) or L.leakage(cells, work, corners=("tt",), jobs=4, checks=False, kit=False, variants=("hvt",))
    vdd = L.CORNERS["tt"].vdd
    bad, compared, drifting = [], 0, []
    for sp in cells:
        b = sp.stem
        assert b in lib, f"{LIB}: no leakage_power of {b}"
        # a state the bench finds still drifting (or lost) has no steady value: its reading at a hold
        # follows the trajectory of a floating node, which the R+C and the C extraction and the two
        # benches' write sequences move differently; it is named in both reports instead
        moving = {s for s in r.states[b] if not r.figure(b, s, "hvt", "tt").settled}
        bench = {s: r.figure(b, s, "hvt", "tt").value * vdd * 1e9 for s in r.states[b] if s not in moving}
        drifting += [f"{b} [{s}]" for s in sorted(moving)]
        keep = {w: v for w, v in lib[b].items()
                if not any(when_levels(w) == state_levels(s, read_function(sp).outputs) for s in moving)}
        compared += len(keep)
        bad += [f"{b} {x}" for x in compare(keep, bench, read_function(sp).outputs)]
    assert not bad, "\n".join(bad)
    # every combinational state and every settled stored state was compared: only the dual-edge flops'
    # drifting states are left out
    assert all("detff" in x or "detsff" in x for x in drifting), drifting
    assert compared == sum(len(v) for v in lib.values()) - len(drifting), (compared, len(drifting))
