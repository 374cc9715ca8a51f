"""The library in a routed block (ORFS sky130hd, flow/block): route DRC, cells kept,
OpenSTA arcs and constraints, Magic and KLayout DRC, netgen LVS; and a negative
control: a LEF pin moved off its shape must make the flow or a check fail.

The block runs in this test run's own folder (conftest.BUILD/block, not build/block of `make
block`); a file lock keeps the run's parallel workers from running the flow twice."""
import fcntl
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import pytest

from conftest import BUILD, ROOT, lvs_report, require_file, require_flow, require_tools

sys.path.insert(0, str(ROOT / "scripts"))

# views and GDS of `make lib` (BLOCK_LEF / BLOCK_GDS_DIR point elsewhere, e.g. while lib/ is rebuilt)
LEF = Path(os.environ.get("BLOCK_LEF", ROOT / "lib" / "sky130_iw_sc_hd.lef"))
GDS_DIR = Path(os.environ.get("BLOCK_GDS_DIR", ROOT / "build" / "gds"))
WORK = BUILD / "block"
CORES = int(os.environ.get("BLOCK_NUM_CORES", "1"))
DAMAGE = "sky130_iw_sc_hd__nand2_1:A:0.68"  # pin A moved 0.68 um right, off its li1 shape


@pytest.fixture(scope="module", autouse=True)
def _tools():
    """Module scope: checked before the module's flow run."""
    require_tools("openroad", "sta", "yosys", "magic", "netgen", "klayout")
    require_flow()
    require_file(LEF, "run `make lib`")


@contextmanager
def locked(path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def flow(work: Path, damage=None) -> dict:
    import block_flow
    with locked(work.parent / f".{work.name}.lock"):
        return block_flow.run_flow(work, CORES, reuse=True, quiet=True, lef=LEF, lib=None,
                                   gds_dir=GDS_DIR, damage=damage)


@pytest.fixture(scope="module")
def run():
    r = flow(WORK)
    assert r["ok"], f"flow failed at stage {r['failed_stage']}, logs {r['logs']}"
    return r


def test_all_cells_in_block(run):
    import block_check
    names = {p.stem for p in (ROOT / "cells").glob("*.sp")}
    # every cell of the library, none left out (block_prep refuses a cell without its views)
    assert names and set(run["info"]["cells"]) == names
    r = block_check.check_cells(run)
    assert r["ok"], r["summary"]


def test_cell_without_views_is_an_error(work):
    """block_prep refuses the block when a library cell lacks a LEF macro, a GDS, a Liberty cell or
    a function header: one line per such cell naming what it lacks, nothing left out quietly."""
    import block_prep
    cells, gds = work / "cells", work / "gds"
    cells.mkdir()
    gds.mkdir()
    for c in ("nand2_1", "inv_1"):
        (gds / f"sky130_iw_sc_hd__{c}.gds").write_bytes(b"")   # only looked for, never read here
    (cells / "sky130_iw_sc_hd__nand2_1.sp").write_text((ROOT / "cells" / "sky130_iw_sc_hd__nand2_1.sp").read_text())
    noheader = ROOT / "tests" / "cases" / "noheader" / "sky130_iw_sc_hd__inv_1.sp"
    (cells / noheader.name).write_text(noheader.read_text())
    new = cells / "sky130_iw_sc_hd__nand2_9.sp"
    new.write_text((ROOT / "cells" / "sky130_iw_sc_hd__nand2_1.sp").read_text().replace("nand2_1", "nand2_9"))
    with pytest.raises(SystemExit) as ei:
        block_prep.prep(work / "block", LEF, None, gds, cells_dir=cells)
    lines = str(ei.value.code).splitlines()
    assert len(lines) == 2, lines
    assert lines[0].startswith("block: cell sky130_iw_sc_hd__inv_1: function header: ") and \
        f"{cells / noheader.name}:" in lines[0], lines[0]
    assert lines[1].startswith("block: cell sky130_iw_sc_hd__nand2_9: no LEF macro in "), lines[1]
    assert f"no GDS {gds / new.stem}.gds" in lines[1] and "not in the Liberty" in lines[1], lines[1]
    assert not (work / "block" / "src" / "inputs.json").exists()


def test_route_drc_zero(run):
    import block_check
    r = block_check.check_route(run)
    assert r["ok"], r["summary"]


def test_sta_arcs_and_constraints(run):
    import block_check
    r = block_check.check_sta(run, WORK / "checks" / "sta", ROOT / "cells")
    assert r["ok"], r["summary"]


def test_reported_slack_against_an_own_sta_run(run):
    """Specification S8.11: the block's worst setup and hold slack as the block check reports it (its
    sta.tcl) against a separate OpenSTA run with a script of its own (itemweave/verify/crosscheck.py) on
    the same routed netlist, SDC, SPEF and Liberty files: within the report's 1 ps rounding."""
    import block_check
    from itemweave.verify import crosscheck as X
    r = block_check.check_sta(run, WORK / "checks" / "sta", ROOT / "cells")
    res = Path(run["results"])
    own = X.sta_worst_slack(res / "6_final.v", res / "6_final.sdc", [block_check.KIT_LIB, run["info"]["liberty"]],
                            block_check.TOP, spef=res / "6_final.spef", work=WORK / "checks" / "xchk_sta")
    for mm in ("max", "min"):
        assert X.TOL["slack"].ok(float(r["wns"][mm]), own[mm]), (mm, r["wns"][mm], own[mm])


def test_magic_drc_zero(run):
    import block_check
    r = block_check.check_magic_drc(run, WORK / "checks" / "magic_drc")
    assert r["ok"], r["summary"]


def test_klayout_drc_zero(run):
    import block_check
    r = block_check.check_klayout_drc(run, WORK / "checks" / "klayout_drc", 2)
    assert r["ok"], r["summary"]


def test_lvs_match(run):
    import block_check
    r = block_check.check_lvs(run, WORK / "checks" / "lvs", ROOT / "cells")
    assert r["ok"], r["summary"]


def test_damaged_lef_pin_is_caught():
    """A LEF pin moved off its layout shape (DAMAGE) is caught for that reason: either the flow
    refuses it, its log naming the instance pin, or LVS fails on a net holding that pin."""
    import block_check
    cell, pin, _ = DAMAGE.split(":")
    inst = "u_" + cell.split("__", 1)[1]
    work = WORK / "damaged"
    r = flow(work, damage=DAMAGE)
    if not r["ok"]:   # the flow itself refused the damaged LEF
        log = Path(r["logs"]) / f"{r['failed_stage']}.log"
        assert re.search(rf"\b{inst}/{pin}\b", log.read_text()), \
            f"the flow failed at {r['failed_stage']} without naming {inst}/{pin} (see {log})"
        return
    out = block_check.run_checks(r, work, only=["route", "magic_drc", "klayout_drc", "lvs"])
    lvs = out["checks"]["lvs"]
    assert not lvs["ok"], f"a LEF pin off its layout shape passed LVS: {lvs['summary']}"
    frags = lvs_report(lvs["report"])["nets"]
    named = [n for n, (a, b) in frags.items()
             if any(c.startswith(f"{cell}/{pin} ") for c in a + b)                   # a net holding the pin
             or ((cell in n or inst in n) and any(c.startswith(f"{pin} ") for c in a + b))]   # the instance
    assert named, (f"LVS failed, but no mismatched net or instance holds {cell}/{pin}: {lvs['summary']} "
                   f"({lvs['report']}: {sorted(frags)[:10]})")
