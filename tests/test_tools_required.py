"""Nothing in the suite is left out quietly: a test whose tool, kit file or flow is missing FAILS
with one line naming it (conftest.require_tools / require_kit / require_flow / require_file).

Proved with PATH set to a bin folder of links to every tool the suite uses, then to the same
folder without one of them: first the helper itself, then a small pytest run in a subprocess
on a generated test file (an explicit call and a fixture, as the test files use them)."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, require_file, require_flow, require_kit, require_tools

# every tool the suite runs (vvp: iverilog's runtime)
TOOLS = ["magic", "netgen", "ngspice", "klayout", "openroad", "sta", "yosys", "iverilog", "vvp"]


def _bin(folder, drop=()):
    """A bin folder of symlinks to the tools of TOOLS as found on PATH now, except those in drop."""
    require_tools(*TOOLS, kit=False)
    folder.mkdir(parents=True, exist_ok=True)
    for t in TOOLS:
        if t not in drop:
            (folder / t).symlink_to(shutil.which(t))
    return folder


def _fails(fn, *args) -> str:
    """The one-line message with which fn(*args) fails the calling test."""
    with pytest.raises(pytest.fail.Exception) as ei:
        fn(*args)
    return str(ei.value)


@pytest.mark.parametrize("tool", TOOLS)
def test_missing_tool_fails_naming_it(tool, work, monkeypatch):
    every, short = _bin(work / "every"), _bin(work / "short", drop=[tool])
    monkeypatch.setenv("PATH", str(every))
    require_tools(*TOOLS)                       # all there: passes
    monkeypatch.setenv("PATH", str(short))
    for t in TOOLS:
        if t != tool:
            require_tools(t)
    assert _fails(require_tools, *TOOLS) == f"missing tool: {tool} (not on PATH)"


def test_missing_kit_fails_naming_it(work, monkeypatch):
    root = require_kit()
    assert require_kit("libs.tech/magic/sky130A.magicrc") == root
    missing = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "no_such_cell.gds"
    assert _fails(require_kit, missing) == f"missing kit file: {missing}"
    assert _fails(require_kit, lambda: missing) == f"missing kit file: {missing}"
    monkeypatch.setenv("PDK_ROOT", str(work))   # no sky130A there
    assert _fails(require_kit) == f"missing kit: PDK_ROOT={work}: no sky130A kit there"
    assert _fails(require_tools) == f"missing kit: PDK_ROOT={work}: no sky130A kit there"
    require_tools(kit=False)


def test_missing_flow_or_file_fails_naming_it(work, monkeypatch):
    home = require_flow()
    assert require_flow("platforms/sky130hd/config.mk") == home
    assert _fails(require_flow, "platforms/sky130hd/no_such.lef") == \
        f"missing flow file: {home / 'platforms/sky130hd/no_such.lef'}"
    monkeypatch.setenv("FLOW_HOME", str(work))
    assert _fails(require_flow) == f"missing flow: {work / 'Makefile'} (ORFS, $FLOW_HOME)"
    assert require_file(ROOT / "README.md") == ROOT / "README.md"
    assert _fails(require_file, work / "x.lef", "run `make lib`") == f"missing file: {work / 'x.lef'} (run `make lib`)"


TINY = '''import pytest

from conftest import require_tools


@pytest.fixture
def tools():
    require_tools("ngspice")


@pytest.mark.usefixtures("tools")
def test_fixture():
    pass


def test_explicit_call():
    require_tools("magic", "ngspice")
'''


def _tiny_run(test_file, path: str) -> tuple[int, list[str]]:
    env = {k: v for k, v in os.environ.items() if not k.startswith("PYTEST_")}
    env.update(PATH=path, PYTHONPATH=os.pathsep.join([str(ROOT / "tests"), str(ROOT)]), COLUMNS="400")
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rA", "-p", "no:cacheprovider", "-p", "no:xdist",
                        str(test_file)], cwd=test_file.parent, env=env, capture_output=True, text=True,
                       timeout=300)   # timeout: hang guard only
    return p.returncode, (p.stdout + p.stderr).splitlines()


def test_pytest_run_without_a_tool_fails_naming_it(work):
    """The same generated tests pass with every tool on PATH and, without ngspice, fail naming it
    (the fixture's test as an error at set-up), with that one line, and nothing else happens."""
    tiny = work / "test_tiny.py"
    tiny.write_text(TINY)
    rc, out = _tiny_run(tiny, str(_bin(work / "every")))
    assert rc == 0 and re.fullmatch(r"2 passed in [\d.]+s", out[-1]), "\n".join(out)
    rc, out = _tiny_run(tiny, str(_bin(work / "short", drop=["ngspice"])))
    text = "\n".join(out)
    assert rc == 1, text
    why = " - Failed: missing tool: ngspice (not on PATH)"
    assert any(ln.startswith("FAILED ") and ln.endswith("test_tiny.py::test_explicit_call" + why) for ln in out), text
    assert any(ln.startswith("ERROR ") and ln.endswith("test_tiny.py::test_fixture" + why) for ln in out), text
    assert re.fullmatch(r"1 failed, 1 error in [\d.]+s", out[-1]), text


CHECK = ROOT / "scripts" / "check_tools.sh"


def _check_tools(path, **env):
    e = dict(os.environ, PATH=str(path))
    e.update({k: str(v) for k, v in env.items()})
    r = subprocess.run(["/bin/bash", str(CHECK)], env=e, capture_output=True, text=True,
                       timeout=60)   # timeout: hang guard only
    return r.returncode, r.stdout + r.stderr


@pytest.mark.parametrize("tool", TOOLS)
def test_check_tools_script(tool, work):
    """scripts/check_tools.sh (make deps, .ci/run): silent with everything there; one line naming
    the missing tool, kit folder or flow otherwise."""
    every, short = _bin(work / "every"), _bin(work / "short", drop=[tool])
    assert _check_tools(every) == (0, "")
    assert _check_tools(short) == (1, f"missing tool: {tool} (not on PATH)\n")


def test_check_tools_script_kit_and_flow(work):
    every = _bin(work / "every")
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    assert _check_tools(every, PDK="nokit") == (
        1, f"missing kit folder: {root}/nokit (PDK_ROOT={root}, PDK=nokit)\n")
    assert _check_tools(every, FLOW_HOME=work) == (1, f"missing flow: {work}/Makefile (FLOW_HOME={work})\n")
    (work / "Makefile").write_text("")
    assert _check_tools(every, FLOW_HOME=work) == (
        1, f"missing flow platform: {work}/platforms/sky130hd\n")
