"""The unmet list (itemweave/targets.py, targets.toml, reports/unmet.md) and make release.

Each limit is tried exactly at it (met) and one step past it (unmet), from above and from below;
a fault or a missing value is unmet whatever the number; a target nobody measured is listed.
"""
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from itemweave import targets as T
from itemweave.views.lef import parse_lef

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "targets"


def _figs(tmp: Path, figs: list[dict], source: str = "bench") -> Path:
    folder = tmp / "figures"
    T.record(source, figs, folder=folder)
    return folder


def _rows(tmp, figs):
    return T.evaluate(CASES / "targets.toml", _figs(tmp, figs))


@pytest.mark.parametrize("figure, value, met", [
    ("seconds", 1.0, True),        # at max
    ("seconds", 1.001, False),     # just past max
    ("seconds", 0.0, True),
    ("ratio", 0.5, True),          # at min
    ("ratio", 0.4995, False),      # just below min
    ("ratio", 2.0, True),          # at max
    ("ratio", 2.001, False),       # just past max
])
def test_limit_each_side(tmp_path, figure, value, met):
    rows = _rows(tmp_path, [{"figure": figure, "item": "x", "value": value}])
    row = [r for r in rows if r.target.figure == figure][0]
    assert row.met is met
    other = [r for r in rows if r.target.figure != figure]
    assert [r.fault for r in other] == ["not measured"]      # the other target: nobody measured it


def test_fault_or_no_value_is_unmet(tmp_path):
    rows = _rows(tmp_path, [{"figure": "seconds", "item": "inside but faulty", "value": 0.5, "fault": "Q lost"},
                            {"figure": "seconds", "item": "no value", "value": None, "fault": ""},
                            {"figure": "ratio", "item": "fine", "value": 1.0}])
    by = {r.item: r for r in rows}
    assert not by["inside but faulty"].met and "Q lost" in T.row_line(by["inside but faulty"])
    assert not by["no value"].met and "not measured" in T.row_line(by["no value"])
    assert by["fine"].met


def test_fixture_lists():
    met = T.unmet(CASES / "targets.toml", CASES / "met" / "figures")
    assert met == []
    bad = T.unmet(CASES / "targets.toml", CASES / "unmet" / "figures")
    assert [(r.target.id, r.item) for r in bad] == [("speed", "a")]
    text = T.render(bad, 2)
    assert "UNMET: 1 of 2 items" in text and "| speed | a | 1.001 s (just past) | <= 1 s |" in text
    assert T.row_line(bad[0]).startswith("UNMET S11.4 speed a: 1.001 s")


@pytest.mark.parametrize("body, message", [
    ('[[target]]\nid = "a"\nspec = "S1.1"\nwhat = "w"\nsource = "nowhere"\nfigure = "f"\nmax = 1\n',
     "target a: source 'nowhere' is not a [source.*] table"),
    ('[source.s]\ncommand = "c"\nreport = "r"\n[[target]]\nid = "a"\nspec = "S1.1"\nwhat = "w"\nsource = "s"\nfigure = "f"\n',
     "target a: neither 'max' nor 'min'"),
    ('[source.s]\ncommand = "c"\nreport = "r"\n[[target]]\nid = "a"\nspec = "S1.1"\nwhat = "w"\nsource = "s"\nfigure = "f"\n'
     'max = "one"\n', "target a: 'max' is not a number"),
    ('[source.s]\ncommand = "c"\nreport = "r"\n[[target]]\nid = "a"\nspec = "S1.1"\nwhat = "w"\nsource = "s"\nfigure = "f"\nmax = 1\n'
     '[[target]]\nid = "a"\nspec = "S1.1"\nwhat = "w"\nsource = "s"\nfigure = "f"\nmax = 1\n', "target a: id given twice"),
    ('[source.s]\ncommand = "c"\n', "source 's': 'report' missing"),
    ('[[target]\n', "Expected"),
    ('[source.s]\ncommand = "c"\nreport = "r"\n[[target]]\nid = "a"\nspec = "S1.1"\nwhat = "w"\nsource = "s"\n',
     "target a: neither 'figure' nor 'tests' / 'files'"),
    ('[source.s]\ncommand = "c"\nreport = "r"\n[[target]]\nid = "a"\nspec = "S1.1"\nwhat = "w"\nsource = "s"\n'
     'figure = "f"\nmax = 0\ntests = ["tests/a.py::test_b"]\n', "target a: 'figure' and 'tests' / 'files' together"),
    ('[source.s]\ncommand = "c"\nreport = "r"\n[[target]]\nid = "a"\nspec = "S1.1"\nwhat = "w"\nsource = "s"\n'
     'tests = ["tests/a.py"]\n', "target a: test 'tests/a.py' is not tests/FILE.py::FUNCTION"),
    ('[source.s]\ncommand = "c"\nreport = "r"\n[[target]]\nid = "a"\nspec = "S1.1"\nwhat = "w"\nsource = "s"\n'
     'figure = "f"\nmax = 0\ncells = "x_1"\nviews = true\nevery_cell = true\n[[target]]\nid = "b"\nspec = "S1.1"\n'
     'what = "w"\nsource = "s"\nfigure = "f"\nmax = 0\ncells = [1]\n', "target b: 'cells' is not a list of names"),
])
def test_bad_targets_file(tmp_path, body, message):
    f = tmp_path / "targets.toml"
    f.write_text(body)
    with pytest.raises(T.TargetError) as e:
        T.load_targets(f)
    assert str(e.value).startswith(str(f)) and message in str(e.value)


def test_repo_targets_and_figures():
    """The project's targets load, and every figure file they read is well formed; every cell of the
    library has an area figure (a new cell needs `make bench`)."""
    targets, sources = T.load_targets()
    assert {t.source for t in targets} <= set(sources)
    rows = T.evaluate()
    cells = {p.stem.split("__", 1)[1] for p in (ROOT / "cells").glob("*.sp")}
    area = {r.item for r in rows if r.target.id == "cell-area"}
    assert cells == area, f"cells without an area figure (run make bench): {sorted(cells - area)}"


def _lef_sizes(path: Path) -> dict[str, float]:
    """Macro name -> area in um2 (LEF SIZE)."""
    return {n: m.size[0] * m.size[1] / 1e6 for n, m in parse_lef(path.read_text()).items()}


def test_area_figures_are_the_cells_of_now():
    """The committed area figures equal the areas of the committed LEF (itself checked against a
    regeneration) over the kit's LEF: a cell that changed size needs `make bench`."""
    from itemweave.verify.tools import pdk_root
    ours = _lef_sizes(ROOT / "lib" / "sky130_iw_sc_hd.lef")
    kit = _lef_sizes(pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef")
    figs = json.loads((ROOT / "reports" / "figures" / "area.json").read_text())["figures"]
    n = 0
    for f in figs:
        if f["figure"] != "area_ratio":
            continue
        a = ours[f"sky130_iw_sc_hd__{f['item']}"]
        m = re.match(r"([\d.]+) um2 vs (\S+) ([\d.]+) um2", f["text"])
        assert m, f
        assert float(m.group(1)) == pytest.approx(a, abs=0.006), f"{f['item']}: LEF {a:.2f} um2, figure {f['text']}"
        ka = kit[f"sky130_fd_sc_hd__{m.group(2)}"]
        assert f["value"] == pytest.approx(a / ka, abs=0.0006), f["item"]
        n += 1
    assert n == len(list((ROOT / "cells").glob("*.sp")))


def test_unmet_check_catches_a_stale_list(tmp_path):
    out = tmp_path / "unmet.md"
    args = ["--targets", str(CASES / "targets.toml"), "--figures", str(CASES / "unmet" / "figures"), "--out", str(out)]
    assert T.main(args + ["--write"]) == 0
    assert T.main(args + ["--check"]) == 0
    out.write_text(out.read_text().replace("1.001", "0.999"))        # a hand-edited list
    assert T.main(args + ["--check"]) == 1


def _release_repo(tmp: Path, case: str) -> Path:
    repo = tmp / "repo"
    (repo / "itemweave").mkdir(parents=True)
    shutil.copy(ROOT / "pyproject.toml", repo / "pyproject.toml")
    shutil.copy(ROOT / "itemweave" / "__init__.py", repo / "itemweave" / "__init__.py")
    shutil.copy(CASES / "targets.toml", repo / "targets.toml")
    shutil.copytree(CASES / case / "figures", repo / "reports" / "figures")
    git = ["git", "-C", str(repo), "-c", "user.name=t", "-c", "user.email=t@t"]
    subprocess.run(["git", "init", "-q", str(repo)], check=True)
    subprocess.run(git + ["add", "."], check=True)
    subprocess.run(git + ["commit", "-qm", "fixture"], check=True)
    return repo


def _version(repo: Path) -> str:
    return re.search(r'^version\s*=\s*"([^"]+)"', (repo / "pyproject.toml").read_text(), re.M).group(1)


def test_release_refused_with_a_row(tmp_path, capsys):
    repo = _release_repo(tmp_path, "unmet")
    before = _version(repo)
    assert T.release(repo) == 1
    err = capsys.readouterr().err.splitlines()
    assert [l for l in err if l.startswith("release refused: UNMET")] == [
        l for l in err if "UNMET S11.4 speed a: 1.001 s" in l]
    assert len([l for l in err if "UNMET" in l]) == 1
    assert _version(repo) == before
    assert subprocess.run(["git", "-C", str(repo), "tag"], capture_output=True, text=True).stdout == ""


def test_release_passes_with_none(tmp_path, monkeypatch):
    repo = _release_repo(tmp_path, "met")
    before = _version(repo)
    monkeypatch.setenv("GIT_AUTHOR_NAME", "t")
    monkeypatch.setenv("GIT_AUTHOR_EMAIL", "t@t")
    monkeypatch.setenv("GIT_COMMITTER_NAME", "t")
    monkeypatch.setenv("GIT_COMMITTER_EMAIL", "t@t")
    assert T.release(repo) == 0
    after = _version(repo)
    major, minor, _ = (int(x) for x in before.split("."))
    assert after == f"{major}.{minor + 1}.0"
    assert f'__version__ = "{after}"' in (repo / "itemweave" / "__init__.py").read_text()
    tags = subprocess.run(["git", "-C", str(repo), "tag"], capture_output=True, text=True).stdout.split()
    assert tags == [f"v{after}"]


def test_figure_of_another_cell_is_another_targets(tmp_path):
    """One figure, two limits by cell (Specification S3.8: energy per bit 0.6x for the papers' flops, 0.8x for
    the static ones): each target reads the items of its own cells, not those of a cell of the library it does
    not list; an item of no cell counts for both.  0.7x is past the first limit and inside the second."""
    folder = _figs(tmp_path, [{"figure": "energy", "item": c, "value": 0.7} for c in ("detsff_1", "sdetsff_1")]
                   + [{"figure": "energy", "item": "mean of the set", "value": 0.7}], source="datasheet_detff")
    rows = T.evaluate(ROOT / "targets.toml", folder)
    paper = {r.item: r.met for r in rows if r.target.id == "detff-energy"}
    static = {r.item: r.met for r in rows if r.target.id == "static-detff-energy"}
    assert paper["detsff_1"] is False and "sdetsff_1" not in paper and paper["mean of the set"] is False
    assert static["sdetsff_1"] is True and "detsff_1" not in static and static["mean of the set"] is True
