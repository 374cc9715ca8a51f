import os
import re
import shutil
from pathlib import Path

import pytest

from itemweave.verify.tools import ToolError, need, pdk_root

ROOT = Path(__file__).resolve().parent.parent
# this test run's own folder: the workers of one pytest-xdist run share it (its run id), another
# run at the same time (or `make block`, `make lib`) writes elsewhere
BUILD = ROOT / "build" / "tests" / (os.environ.get("PYTEST_XDIST_TESTRUNUID") or f"p{os.getpid()}")

# The tools and the kit are part of the test environment: a test that needs one that is missing
# FAILS with one line naming it, never passes quietly.  Tools the suite uses: magic, netgen, ngspice
# (with vvp: iverilog's runtime), klayout, openroad, sta, yosys, iverilog.


def _missing(message: str):
    pytest.fail(message, pytrace=False)


def _on_path(name: str) -> bool:
    try:
        need(name)
    except ToolError:
        return False
    return True


def require_kit(*files) -> Path:
    """$PDK_ROOT (default /opt/pdk) holds the sky130A kit and each of `files` (a path, absolute or
    relative to $PDK_ROOT/sky130A, or a function returning one, e.g. tools.kit_gds).  Returns
    $PDK_ROOT; otherwise fails the calling test with 'missing kit: ...' / 'missing kit file: PATH'."""
    try:
        root, problem = pdk_root(), None
    except ToolError as exc:
        problem = str(exc)
    if problem:   # failed outside the except block: one line, no chained traceback
        _missing(f"missing kit: {problem}")
    for f in files:
        p = root / "sky130A" / Path(f() if callable(f) else f)
        if not p.is_file():
            _missing(f"missing kit file: {p}")
    return root


def require_tools(*names: str, kit: bool = True) -> None:
    """Every tool in `names` is on PATH (itemweave.verify.tools.need) and, with `kit`, the kit is
    there (require_kit); otherwise the calling test fails with
    'missing tool: NAME (not on PATH)' (the first one missing)."""
    for name in names:
        if not _on_path(name):
            _missing(f"missing tool: {name} (not on PATH)")
    if kit:
        require_kit()


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def require_flow(*files) -> Path:
    """OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow: its Makefile) and each of
    `files` (relative to $FLOW_HOME or absolute); otherwise 'missing flow: ...' / 'missing flow file: PATH'."""
    home = flow_home()
    if not (home / "Makefile").is_file():
        _missing(f"missing flow: {home / 'Makefile'} (ORFS, $FLOW_HOME)")
    for f in files:
        p = home / f
        if not p.is_file():
            _missing(f"missing flow file: {p}")
    return home


def require_file(path, hint: str = "") -> Path:
    """A file the project makes (e.g. lib/*.lef by `make lib`) is there; otherwise 'missing file: PATH (HINT)'."""
    p = Path(path)
    if not p.is_file():
        _missing(f"missing file: {p}" + (f" ({hint})" if hint else ""))
    return p


_BLOCK = re.compile(r"(?:(?:Net|Instance): (\S+)|\(no matching (?:net|instance)\))$")


def lvs_report(rpt) -> dict:
    """What a netgen LVS report (circuit 1 the layout, circuit 2 the reference) names as different:
    nets: {name: (layout fanout, reference fanout)} of every net or instance fragment in its
          mismatch tables whose two sides differ, by the reference's name ('layout:NAME' when only
          the layout has it); fanouts are netgen's lines, e.g. 'sky130_fd_pr__nfet_01v8/(1|3) = 2';
    pins: the reference pins marked **Mismatch** in its last 'Subcircuit pins' table;
    final: its last 'Final result' line."""
    text = Path(rpt).read_text()
    blocks, pins, section, sep, started = [], set(), None, None, False
    for ln in text.splitlines():
        if re.match(r"(NET|DEVICE) mismatches", ln) or ln.startswith("Subcircuit pins:"):
            section, sep, started = ("pins" if ln.startswith("Subcircuit") else "table"), None, False
            if section == "pins":
                pins = set()
            continue
        if section is None:
            continue
        if sep is None:
            if ln.startswith("Circuit 1:"):
                sep = ln.index("|")
            continue
        if ln.startswith("-" * 20):
            section = section if not started else None
            started = True
            continue
        left, right = ln[:sep].strip(), ln[sep + 1:].strip()
        if section == "pins":
            if right.endswith("**Mismatch**"):
                pins.add(right.split()[0])
            continue
        ml, mr = _BLOCK.match(left), _BLOCK.match(right)
        if ml or mr:
            blocks.append([ml.group(1) if ml else None, [], mr.group(1) if mr else None, []])
        elif blocks:
            blocks[-1][1] += [left] if left else []
            blocks[-1][3] += [right] if right else []
    nets = {(r or f"layout:{l}"): (lf, rf) for l, lf, r, rf in blocks if not (l and r and sorted(lf) == sorted(rf))}
    final = re.findall(r"^Final result: (.*)$", text, re.M)
    return {"nets": nets, "pins": pins, "final": final[-1] if final else None}



# -- the tracked files and the shared folder (scans of the repository; Specification S12) ------------

# verbatim copies made by `make references`: the sources' own text, not the project's
COPIES = ("docs/references/",)


def tracked_files(exclude: tuple[str, ...] = COPIES) -> list[str]:
    """The files git tracks (relative to ROOT), less those under `exclude`; a missing git fails."""
    import subprocess
    if not shutil.which("git") or not (ROOT / ".git").exists():
        pytest.fail(f"{ROOT} is not a git work tree with git on PATH: the tracked files are not known")
    out = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    return [f for f in out.decode().split("\0") if f and not f.startswith(exclude)]


def line_hits(path: Path, rel: str, pattern: re.Pattern) -> list[str]:
    """FILE:LINE: match  -- text, for every match of `pattern` in one file."""
    try:
        text = path.read_bytes().decode("utf-8", errors="replace")
    except OSError:                      # tracked but deleted in the work tree
        return []
    return [f"{rel}:{n}: {m.group(0)!r}  -- {ln.strip()[:120]}"
            for n, ln in enumerate(text.splitlines(), 1) for m in pattern.finditer(ln)]


def shared_dir() -> Path:
    """$SHARED, or ../shared beside the repository, as the Makefile finds it (relative to the repository)."""
    return (ROOT / os.environ.get("SHARED", "../shared")).resolve()


def sleep_run(readings: dict, fine: dict | None = None):
    """A sleep-bench Run (itemweave.verify.leakage) from readings, for the gates of its figures:
    (base, version) -> state -> corner -> model file -> [(total A, held)] per hold of the corner; the
    kit version stands beside `base`, as in the bench.  `fine`: readings of the same shape from the
    finer-step runs."""
    from itemweave.verify import leakage as L
    from itemweave.verify.kit import kit_counterpart
    preps, pts, names, corners, models, sims = [], [], {}, [], [], []
    for step, given in ((False, readings), (True, fine or {})):
        for (base, v), per_state in given.items():
            if not step:
                preps.append(L.Prepared(base, v, base if v == "hvt" else kit_counterpart(base), "", [], True, "",
                                        0.0))
            for s, per_corner in per_state.items():
                if v == "hvt" and not step and s not in names.setdefault(base, []):
                    names[base].append(s)
                for c, per_file in per_corner.items():
                    corners += [c] if c not in corners else []
                    for m, seq in per_file.items():
                        models += [m] if m not in models else []
                        sim = L.Sim(c, m, fine=step, group=base)
                        sims += [sim] if sim not in sims else []
                        assert len(seq) == len(L.CORNERS[c].holds)
                        for h, (tot, ok) in zip(L.CORNERS[c].holds, seq):
                            pts.append(L.Point(base, s, v, c, m, L.GMIN, step, "tran", h,
                                               {"VPWR": tot, "VPB": 0.0, "VGND": tot, "VNB": 0.0}, 0.0, ok))
    return L.Run(preps, pts, names, dict(names), {b: [] for b in names}, {b: {} for b in names}, corners, models,
                 sims, 0.0, 0.0, {}, len(preps))

@pytest.fixture
def work(request):
    """A fresh scratch folder under build/tests for one test."""
    d = BUILD / request.node.name.replace("[", "_").replace("]", "").replace("/", "_")
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d
