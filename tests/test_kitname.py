"""The kit's name is a checked input (Specification S1.1): `itemweave --pdk NAME` or $PDK, default sky130A.

A kit that is not under $PDK_ROOT, or one the project has no rule table for, stops itemweave
with one line and exit 2 before anything is written.  `nokit` is a made-up name; ihp-sg13g2 is
a kit installed on a machine of this kind that the project has no rules for.
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from itemweave.verify.kit import KIT_LIBRARY, KitError, check_kit, pdk_name

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
INV = ROOT / "cells" / "sky130_iw_sc_hd__inv_1.sp"


def itemweave(*args, pdk_env=None, pdk_root=None):
    """Run the CLI in a fresh process; pdk_env: None = no $PDK, else its value; pdk_root: $PDK_ROOT."""
    env = {k: v for k, v in os.environ.items() if k != "PDK"}
    if pdk_env is not None:
        env["PDK"] = pdk_env
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([sys.executable, "-m", "itemweave.cli", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)   # timeout: hang guard only


def one_error_line(r) -> str:
    assert r.returncode == 2, (r.returncode, r.stdout, r.stderr)
    assert r.stdout == ""
    lines = r.stderr.splitlines()
    assert len(lines) == 1, r.stderr
    assert lines[0].startswith("itemweave: error: kit ")
    return lines[0]


def not_under(line: str, name: str):
    assert line.startswith(f"itemweave: error: kit '{name}' is not under {PDK_ROOT} (there: "), line
    assert "sky130A" in line.split("(there: ", 1)[1]          # names what is there


@pytest.mark.parametrize("how", ["option", "option=", "env"])
def test_nokit_one_line_exit_2_nothing_written(how, tmp_path):
    out = tmp_path / "out"
    build = ["build", str(INV), "--out", str(out)]
    if how == "option":
        r = itemweave("--pdk", "nokit", *build)
    elif how == "option=":
        r = itemweave("--pdk=nokit", *build, pdk_env="sky130A")    # the option beats $PDK
    else:
        r = itemweave(*build, pdk_env="nokit")
    not_under(one_error_line(r), "nokit")
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []


def test_nokit_before_liberty(tmp_path):
    """The commands handed on with their own options (liberty, unmet, release) are checked too."""
    not_under(one_error_line(itemweave("--pdk", "nokit", "liberty", "--check")), "nokit")


@pytest.mark.parametrize("installed", ["real", "made-up"])
def test_installed_kit_without_rule_table(installed, tmp_path):
    """A kit that is under $PDK_ROOT but has no rule table here: ihp-sg13g2, which a machine of this
    kind has installed, and a made-up `nokit` folder in a PDK_ROOT of the test's own."""
    if installed == "real":
        root, name = PDK_ROOT, "ihp-sg13g2"
        assert (root / name).is_dir(), f"missing kit: {root / name} (a machine of this kind has it)"
    else:
        root, name = tmp_path / "pdk", "nokit"
        (root / name / "libs.ref" / KIT_LIBRARY).mkdir(parents=True)
    out = tmp_path / "out"
    line = one_error_line(itemweave("--pdk", name, "build", str(INV), "--out", str(out), pdk_root=root))
    assert line == (f"itemweave: error: kit '{name}' is under {root} but the project has no rule "
                    f"table for it (no rules/{name}.toml; tables: sky130A)")
    assert not out.exists()


@pytest.mark.parametrize("args,env", [((), None), (("--pdk", "sky130A"), "nokit")])
def test_default_and_explicit_sky130A_build(args, env, tmp_path):
    out = tmp_path / "out"
    r = itemweave(*args, "build", str(INV), "--out", str(out), pdk_env=env)
    assert r.returncode == 0, r.stderr
    assert (out / "gds" / "sky130_iw_sc_hd__inv_1.gds").is_file()


def test_pdk_without_value():
    r = itemweave("--pdk")
    assert (r.returncode, r.stderr) == (2, "itemweave: error: --pdk needs a kit name\n")


def test_check_kit_function(monkeypatch):
    monkeypatch.delenv("PDK", raising=False)
    assert pdk_name() == "sky130A"
    assert check_kit() == PDK_ROOT / "sky130A"
    monkeypatch.setenv("PDK", "nokit")
    assert pdk_name() == "nokit" and pdk_name("sky130A") == "sky130A"
    with pytest.raises(KitError, match=r"^kit 'nokit' is not under .*\(there: .*sky130A"):
        check_kit()
    assert check_kit("sky130A").name == "sky130A"


def test_kit_without_its_cell_library(monkeypatch, tmp_path):
    """A kit folder of the right name whose libs.ref lacks the standard-cell library."""
    (tmp_path / "sky130A" / "libs.ref" / "sky130_fd_pr").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as exc:
        check_kit("sky130A")
    assert str(exc.value) == (f"kit 'sky130A' has no standard-cell library {KIT_LIBRARY} under "
                              f"{tmp_path / 'sky130A' / 'libs.ref'} (there: sky130_fd_pr)")
