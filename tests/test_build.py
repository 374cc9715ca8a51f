"""The build command: bad input gets one clear line naming file, line and problem, and no output file."""
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from itemweave.build import build, generate
from itemweave.netlist import check_library_rules, read_spice
from itemweave.route import RouteError

NET = ROOT / "tests" / "cases" / "netlist"
CASES = ROOT / "tests" / "cases" / "unroutable"

BAD = [
    ("bad_model.sp", "unknown model"),
    ("bad_narrow.sp", "below"),
    ("bad_short.sp", "L"),
    ("bad_floating.sp", "floating"),
    ("bad_gate_only.sp", "floating"),
    ("bad_unused_port.sp", "port"),
]


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "itemweave.cli", *args], capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("name,word", BAD)
def test_bad_netlist_one_line_no_output(name, word, work):
    r = run_cli("build", str(NET / name), "--out", str(work))
    assert r.returncode == 2
    err = r.stderr.strip().splitlines()
    assert len(err) == 1, r.stderr
    assert name in err[0] and word.lower() in err[0].lower(), err[0]
    assert ":" in err[0].split(name, 1)[1][:6]          # FILE:LINE:
    assert not any(p.is_file() for p in work.rglob("*")), list(work.rglob("*"))


def test_unroutable_cell_refused(work):
    sub = read_spice(CASES / "crossbar.sp")
    check_library_rules(sub)
    with pytest.raises(RouteError, match=r"net \S+ cannot be routed on li1/met1"):
        generate(sub, max_widen=0, halves=False)
    # (placed in two halves, the fallback, it routes even without widening: 30 s, not tested)


def test_cell_routes_in_halves_when_narrowest_does_not(work):
    # a static dual-edge flip-flop of 24 transistors: its narrowest placement (14 columns,
    # no break) does not route; the fallback places it in two halves
    sub = read_spice(ROOT / "tests" / "cases" / "halves" / "sdetsff_24t.sp")
    check_library_rules(sub)
    cell, pl = generate(sub)
    assert pl.breaks > 0 and len(pl.columns) == 14
    assert cell.width <= 13800


def test_build_writes_both_views(work):
    r = build(ROOT / "cells" / "sky130_iw_sc_hd__nand2_1.sp", work)
    assert r.gds.is_file() and r.mag.is_file()
    assert r.cell.width % 460 == 0 and r.cell.height == 2720


def test_generation_is_deterministic(work):
    from itemweave.writers.gds import gds_bytes
    sub = read_spice(ROOT / "cells" / "sky130_iw_sc_hd__mux2i_1.sp")
    a, _ = generate(sub)
    b, _ = generate(sub)
    assert gds_bytes([a]) == gds_bytes([b])


def test_svt_variant_has_no_hvtp_and_own_name(work):
    r = build(ROOT / "cells" / "sky130_iw_sc_hd__inv_1.sp", work, pullup_vt="svt")
    assert r.cell.name == "sky130_iw_sc_hdsvt__inv_1"
    assert not r.cell.layer_rects("hvtp")
    assert "sky130_fd_pr__pfet_01v8 " in r.schematic.read_text()
    h = build(ROOT / "cells" / "sky130_iw_sc_hd__inv_1.sp", work)
    assert h.cell.layer_rects("hvtp")
