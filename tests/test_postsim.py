"""Post-layout simulation of every cell (Magic extraction with parasitics, ngspice)
against its Verilog model (Icarus) with the same vectors, at tt 25 C 1.8 V and ss
100 C 1.6 V: combinational cells exhaustively, sequential cells through every capture
and hold transition.  Every cell states its function in a header: a netlist without one is an
error naming the file.

Per-cell times go to build/tests/postsim_times.txt (one line per cell and corner).
"""
import hashlib
import os
import shutil
import time
from pathlib import Path

import pytest

from conftest import BUILD, ROOT, require_kit, require_tools
from itemweave.verify.postsim import (CORNERS, PostsimError, has_header, model_outputs, postsim, seq_steps,
                                      simulate)

CELLS = sorted((ROOT / "cells").glob("*.sp"))
IDS = [p.stem.replace("sky130_iw_sc_hd__", "") for p in CELLS]
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def built(sp: Path) -> tuple[Path, str]:
    """GDS of a cell, built once per (netlist, generator source, rule table) content.

    Shared by the test files of this suite so that a slow cell is generated once.
    """
    from itemweave.build import build
    h = hashlib.sha256(sp.read_bytes())
    for f in sorted((ROOT / "itemweave").rglob("*.py")) + sorted((ROOT / "rules").glob("*")):
        if "verify" not in f.parts and "views" not in f.parts:
            h.update(f.read_bytes())
    d = BUILD / "_built" / f"{sp.stem}-{h.hexdigest()[:16]}"
    gds = d / "gds" / f"{sp.stem}.gds"
    if not gds.is_file():
        tmp = d.with_name(d.name + f".{os.getpid()}.tmp")
        r = build(sp, tmp)
        gds.parent.mkdir(parents=True, exist_ok=True)
        os.replace(r.gds, gds)
        shutil.rmtree(tmp, ignore_errors=True)
    return gds, sp.stem


def _times(line: str) -> None:
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / "postsim_times.txt", "a") as fh:
        fh.write(line + "\n")


# --------------------------------------------------------------------------- no tools

@pytest.mark.parametrize("kind", ["latch", "dff", "dff_dual"])
def test_sequential_vectors_cover_every_transition(kind):
    c = "G" if kind == "latch" else "C"
    steps = seq_steps(kind, "D", c)
    q = model_outputs(kind, {"D": "D", "clk": c, "enable": c}, steps)
    assert all(sum(a[k] != b[k] for k in a) == 1 for a, b in zip(steps, steps[1:])), "one change per step"
    seen = set()
    for i in range(1, len(steps)):
        a, b = steps[i - 1], steps[i]
        if a[c] != b[c] and q[i - 1] is not None:     # an edge: (edge, Q before, D)
            seen.add((b[c], q[i - 1], b["D"]))
        if a[c] == b[c] and a["D"] != b["D"]:         # D moves while the clock stands still
            seen.add(("d", b[c], a["D"], b["D"]))
    if kind == "latch":   # Q = D while open, so the closing edge sees Q == D
        want = [(0, d, d) for d in (0, 1)]
    else:
        want = [(e, qb, dv) for e in ((1, 0) if kind == "dff_dual" else (1,)) for qb in (0, 1) for dv in (0, 1)]
    for w in want:
        assert w in seen, f"{kind}: edge to {w[0]} with Q={w[1]}, D={w[2]} missing"
    for level in (0, 1):
        for d0 in (0, 1):
            assert ("d", level, d0, 1 - d0) in seen, f"{kind}: D {d0}->{1 - d0} at clock {level} missing"


# --------------------------------------------------------------------------- cells

def test_every_cell_has_a_function_header():
    """Every cells/*.sp has a readable @function/@seq header; the reason names the file."""
    bad = [why for ok, why in map(has_header, CELLS) if not ok]
    assert CELLS and not bad, "\n".join(bad)


def test_missing_header_is_named():
    """The check above can fail: a copy of inv_1 without its @function line is refused, naming the file."""
    sp = ROOT / "tests" / "cases" / "noheader" / "sky130_iw_sc_hd__inv_1.sp"
    ok, why = has_header(sp)
    assert not ok
    assert why.startswith(f"{sp}:") and "no '* @function OUT = EXPR' or '* @seq ...' header line" in why, why


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("sp", CELLS, ids=IDS)
def test_postsim_matches_model(sp, corner, work):
    require_tools("magic", "ngspice", "iverilog", "vvp")
    ok, why = has_header(sp)
    assert ok, f"{sp.name}: no function header: {why}"
    t0 = time.monotonic()
    gds, name = built(sp)
    tb = time.monotonic() - t0
    r = postsim(gds, name, sp, corner, work)
    _times(f"{name} {corner} {'RC' if r.rc else 'C'} build {tb:.1f} s postsim {r.seconds:.1f} s "
           f"{r.steps} vectors ok={r.ok}")
    print(r.line())
    assert r.ok, r.detail


# --------------------------------------------------------------------------- the comparison can fail

def _kit_cell(name: str, header: str, out: Path) -> Path:
    text = KIT_SPICE.read_text()
    start = text.index(f".subckt {name} ")
    end = text.index(".ends", start) + len(".ends")
    out.write_text(f"{header}\n{text[start:end]}\n")
    return out


def test_rising_edge_flop_kind_on_kit_dfxtp(work):
    """The dff kind (no cell of ours yet) against the kit's dfxtp_1 schematic; the same
    netlist judged as a dual-edge flop must fail on a falling-edge vector."""
    require_tools("ngspice", "iverilog", "vvp")
    require_kit(KIT_SPICE)
    from itemweave.views.function import read_function
    name = "sky130_fd_sc_hd__dfxtp_1"
    good = read_function(_kit_cell(name, "* @seq dff D=D clk=CLK Q=Q", work / "dff.sp"))
    r = simulate(work / "dff.sp", name, good, "tt", work / "dff")
    assert r.ok, r.detail
    wrong = read_function(_kit_cell(name, "* @seq dff_dual D=D clk=CLK Q=Q", work / "dual.sp"))
    r = simulate(work / "dual.sp", name, wrong, "tt", work / "dual")
    assert not r.ok and r.mismatch is not None, r.detail
    # a rising-edge flop differs from the dual-edge model only after a falling edge, while CLK is low
    assert r.mismatch.inputs["CLK"] == 0 and r.mismatch.expected != r.mismatch.got, r.detail
    print(r.detail)


def test_wrong_function_is_caught(work):
    """The kit nand2_1 judged against a nor2 function: the first differing vector is named."""
    require_tools("ngspice", "iverilog", "vvp")
    require_kit(KIT_SPICE)
    from itemweave.views.function import read_function
    name = "sky130_fd_sc_hd__nand2_1"
    cf = read_function(_kit_cell(name, "* @function Y = !(A | B)", work / "n.sp"))
    r = simulate(work / "n.sp", name, cf, "tt", work / "n")
    assert not r.ok
    assert r.mismatch.step == 1 and r.mismatch.inputs == {"A": 0, "B": 1}
    assert "vector 1 (A=0 B=1)" in r.detail and "expected Y=0" in r.detail and "got Y=1" in r.detail


def test_unknown_extra_input_is_refused():
    class F:  # a @seq cell with a reset input is not handled (yet)
        name, inputs, outputs = "x", ["D", "CLK", "RESET_B"], ["Q"]

        class seq:
            kind, roles = "dff", {"D": "D", "clk": "CLK", "Q": "Q"}
    from itemweave.verify.postsim import vectors
    with pytest.raises(PostsimError, match="RESET_B"):
        vectors(F)
