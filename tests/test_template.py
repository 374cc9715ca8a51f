"""The cell template in the rule table equals what the kit cell says (re-read here)."""
import shutil
import subprocess
import sys

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "read_kit_template.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_table_matches_kit_cell():
    r = run("--check")
    assert r.returncode == 0, r.stderr
    assert "template matches" in r.stdout


def test_damaged_table_is_caught(tmp_path):
    bad = tmp_path / "sky130A.toml"
    shutil.copy(ROOT / "rules" / "sky130A.toml", bad)
    text = bad.read_text()
    assert "y = [1305, 2910]" in text  # nwell edge as read from the kit
    bad.write_text(text.replace("y = [1305, 2910]", "y = [1300, 2910]"))
    r = run("--check", "--rules", str(bad))
    assert r.returncode == 1
    assert "template disagrees" in r.stderr and "edges" in r.stderr, r.stderr
    # the planted nwell edge against the kit's
    assert "'nwell': {'x_ext': [190, 190], 'y': [1300, 2910]}" in r.stderr, r.stderr
    assert "'nwell': {'x_ext': [190, 190], 'y': [1305, 2910]}" in r.stderr, r.stderr


def test_template_values():
    from itemweave.rules import load
    t = load()
    assert t.template("row_height") == 2720
    assert t.template("site_width") == 460
    assert t.template("rails.VGND.met1_y") == [-240, 240]
    assert t.template("tracks.li1.x") == [230, 460]
