"""The specification as the measure (docs/references/SPECIFICATION.md, targets.toml, itemweave/targets.py) and
the repository items of Specification S12.

- every ID row of the specification is named by a target, and no target names an ID it lacks
  (tried on copies: one ID added to the specification, one removed from the targets, one made up);
- the presence checks of the unmet list ("not built", "not in lib/", "not measured", a missing test,
  file or make target) each on a fixture tree (tests/cases/targets/tree) with one item of each kind;
- S12.1 test inputs in tests/cases and tests/fixtures; S12.3 the README names every package;
  S12.4 nothing generated is committed.
"""
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from conftest import line_hits, tracked_files
from itemweave import targets as T

ROOT = Path(__file__).resolve().parent.parent
TREE = ROOT / "tests" / "cases" / "targets" / "tree"
SPEC = T.SPEC


def test_spec_ids_read():
    ids = T.spec_ids(SPEC)
    assert ids[0] == "S1.1" and ids[-1] == "S12.5" and len(ids) == len(set(ids))
    assert {"S3.3", "S4.8", "S9.6", "S11.7"} <= set(ids)
    rows = [ln for ln in SPEC.read_text().splitlines() if ln.startswith("| S") and ln[3].isdigit()]
    assert len(ids) == len(rows) and len(ids) >= 76


def test_every_item_named_and_no_other():
    assert T.spec_mapping(SPEC, T.TARGETS) == []


def test_mapping_catches_an_added_item(tmp_path):
    spec = tmp_path / "SPECIFICATION.md"
    spec.write_text(SPEC.read_text().replace("| S12.5 |", "| S12.6 | a new requirement | |\n| S12.5 |", 1))
    assert T.spec_mapping(spec, T.TARGETS) == [f"{spec}: S12.6 is named by no target of {T.TARGETS}"]


def test_mapping_catches_a_removed_item(tmp_path):
    """S9.4 is named by one target: removing its ID from that target leaves it unnamed."""
    text = T.TARGETS.read_text()
    assert text.count('spec = "S9.4"') == 1
    targets = tmp_path / "targets.toml"
    targets.write_text(text.replace('spec = "S9.4"', 'spec = "S9.3"'))
    assert T.spec_mapping(SPEC, targets) == [f"{SPEC}: S9.4 is named by no target of {targets}"]


def test_mapping_catches_an_unknown_item(tmp_path):
    targets = tmp_path / "targets.toml"
    targets.write_text(T.TARGETS.read_text().replace('spec = "S9.4"', 'spec = ["S9.4", "S9.9"]'))
    assert T.spec_mapping(SPEC, targets) == [
        f"{targets}: target block-derate: S9.9 is not an item of {SPEC}"]


def test_every_target_names_its_item(tmp_path):
    """A target without `spec`, or with something that is not an ID, is refused naming the file."""
    text = T.TARGETS.read_text()
    for old, new, message in [('spec = "S9.4"\n', "", "target block-derate: 'spec' missing"),
                              ('spec = "S9.4"', 'spec = "9.4"', "target block-derate: '9.4' is not a specification ID")]:
        f = tmp_path / "targets.toml"
        f.write_text(text.replace(old, new))
        with pytest.raises(T.TargetError) as e:
            T.load_targets(f)
        assert str(e.value).startswith(str(f)) and message in str(e.value)


ISSUE_NUMBER = re.compile(r"\bissues?\s*#?\d", re.I)


def issue_numbers(paths: list[str]) -> list[str]:
    """FILE:LINE of every line that gives an issue number (a limit is the specification's: cite its
    ID); the copies under docs/ are the sources' own text and are not passed in."""
    return [h for p in paths for h in line_hits(ROOT / p, p, ISSUE_NUMBER)]


def test_no_issue_as_the_source_of_a_limit(tmp_path):
    """Limits are the specification's: no project file cites an issue number (targets.toml and
    reports/unmet.md name specification items); a planted one is found and named."""
    assert issue_numbers(tracked_files()) == []
    data = tomllib.loads(T.TARGETS.read_text())
    assert all("issue" not in t for t in data["target"])
    assert "| spec |" in T.UNMET.read_text()
    planted = ROOT / "build" / "tests" / f"issue_plant_{os.getpid()}.md"
    planted.parent.mkdir(parents=True, exist_ok=True)
    line = "max = 1.0  # " + "iss" + "ue 6"        # (split: this file is scanned too)
    planted.write_text(f"a limit\n{line}\n")
    try:
        rel = str(planted.relative_to(ROOT))
        assert [h.split("  -- ")[1] for h in issue_numbers([rel])] == [line] and issue_numbers([rel])[0].startswith(f"{rel}:2:")
    finally:
        planted.unlink()


def test_unmet_list_counts_every_item():
    rows = T.evaluate()
    bad = [r for r in rows if not r.met]
    text = T.UNMET.read_text()
    assert f"UNMET: {len(bad)} of {len(rows)} items" in text
    assert len({s for r in rows for s in r.target.spec}) == len(T.spec_ids(SPEC))


# -- presence checks on the fixture tree -------------------------------------------------------

def _tree_rows(tmp_path, figures: list[dict]) -> dict:
    folder = tmp_path / "figures"
    T.record("here", figures, folder=folder)
    return {(r.target.id, r.item): r for r in T.evaluate(TREE / "targets.toml", folder)}


def test_cell_items_each_kind(tmp_path):
    rows = _tree_rows(tmp_path, [{"figure": "signoff", "item": "a_1", "value": 0},
                                 {"figure": "signoff", "item": "b_1", "value": 0},
                                 {"figure": "ratio", "item": "a_1", "value": 1.0},
                                 {"figure": "retention", "item": "a_1", "value": 3e-6}])
    assert rows["cells", "a_1"].met
    assert rows["cells", "b_1"].measured() == "not in lib/: no LEF view"        # built, measured, no LEF
    assert rows["cells", "c_1"].measured() == "not measured"                    # built, in lib/, no figure
    assert rows["cells", "d_1"].measured() == "not built: no cells/sky130_iw_sc_hd__d_1.sp"
    assert [k for k, r in rows.items() if k[0] == "cells" and not r.met] == [("cells", x) for x in ("b_1", "c_1", "d_1")]
    assert rows["every", "a_1"].met
    assert {k[1] for k in rows if k[0] == "every"} == {"a_1", "b_1", "c_1"}
    assert rows["every", "c_1"].measured() == "not measured"
    assert rows["future", "-"].measured() == "not built: no `make gone` yet"
    assert rows["stated", "a_1"].met and rows["stated", "a_1"].target.limit_text() == "stated"


def test_cell_item_one_view_missing(tmp_path):
    """a_1 loses its cell in one Liberty corner of two: that corner is named."""
    tree = tmp_path / "tree"
    shutil.copytree(TREE, tree)
    lib = tree / "lib" / "sky130_iw_sc_hd__ss_100C_1v60.lib"
    lib.write_text(lib.read_text().replace('cell ("sky130_iw_sc_hd__a_1")', 'cell ("sky130_iw_sc_hd__z_1")'))
    folder = tmp_path / "figures"
    T.record("here", [{"figure": "signoff", "item": "a_1", "value": 0}], folder=folder)
    r = {(r.target.id, r.item): r for r in T.evaluate(tree / "targets.toml", folder)}["cells", "a_1"]
    assert not r.met and r.measured() == "not in lib/: no Liberty ss_100C_1v60 view"


@pytest.mark.parametrize("value, fault, met", [(0, "", True), (1, "", False), (0, "lvs: pins differ", False)])
def test_cell_item_limit_each_side(tmp_path, value, fault, met):
    rows = _tree_rows(tmp_path, [{"figure": "signoff", "item": "a_1", "value": value, "fault": fault}])
    assert rows["cells", "a_1"].met is met


def test_stated_figure_with_a_fault_is_unmet(tmp_path):
    rows = _tree_rows(tmp_path, [{"figure": "retention", "item": "a_1", "value": 3e-6, "fault": "Q lost"}])
    assert not rows["stated", "a_1"].met


def test_presence_items_each_kind(tmp_path):
    rows = _tree_rows(tmp_path, [])
    p = {k[1]: r for k, r in rows.items() if k[0] == "presence"}
    assert p["tests/check_here.py::test_present"].met
    assert p["tests/check_here.py::test_absent"].measured() == "not built: no test tests/check_here.py::test_absent"
    assert p["lib/sky130_iw_sc_hd.lef"].met
    assert p["lib/sky130_iw_sc_hd.spice"].measured() == "not built: lib/sky130_iw_sc_hd.spice missing"
    assert sorted(k for k, r in p.items() if not r.met) == ["lib/sky130_iw_sc_hd.spice",
                                                           "tests/check_here.py::test_absent"]


def test_unmet_rows_name_the_item(tmp_path):
    rows = _tree_rows(tmp_path, [])
    line = T.row_line(rows["cells", "d_1"])
    assert line.startswith("UNMET S1.1 cells d_1: not built: no cells/sky130_iw_sc_hd__d_1.sp")
    text = T.render([r for r in rows.values() if not r.met], len(rows))
    assert f"UNMET: {sum(not r.met for r in rows.values())} of {len(rows)} items" in text
    assert "| cells | d_1 | not built: no cells/sky130_iw_sc_hd__d_1.sp | <= 0 checks |" in text
    assert "| S1.2, S1.3 |" in text


# -- S12 repository ----------------------------------------------------------------------------

def inputs_outside(paths: list[str]) -> list[str]:
    """Tracked files under tests/ that are neither a test module at its top nor in tests/cases or
    tests/fixtures."""
    out = []
    for p in paths:
        parts = Path(p).parts
        if parts[0] != "tests" or parts[1] in ("cases", "fixtures"):
            continue
        if len(parts) == 2 and p.endswith(".py"):
            continue
        out.append(p)
    return out


def test_test_inputs_live_in_cases_or_fixtures():
    assert inputs_outside(tracked_files(exclude=())) == []
    planted = ["tests/test_x.py", "tests/cases/a.sp", "tests/fixtures/b.def", "tests/stray.sp", "tests/sub/c.py"]
    assert inputs_outside(planted) == ["tests/stray.sp", "tests/sub/c.py"]


GENERATED = re.compile(r"\.(gds|gds2|gdsii|oas|mag|ext|res\.ext|sim|spef|def|raw|vcd|fst|odb)$", re.I)


def generated_committed(paths: list[str]) -> list[str]:
    """Tracked layouts, extraction output, waveforms and routed results outside the test fixtures."""
    return [p for p in paths if GENERATED.search(p) and not p.startswith(("tests/cases/", "tests/fixtures/"))]


def test_nothing_generated_is_committed():
    assert generated_committed(tracked_files(exclude=())) == []
    planted = ["lib/x.lef", "build/gds/a.gds", "cells/a.mag", "flow/block/6_final.def", "tests/fixtures/a.spef",
               "reports/w.raw", "lib/sky130_iw_sc_hd.spice"]
    assert generated_committed(planted) == ["build/gds/a.gds", "cells/a.mag", "flow/block/6_final.def", "reports/w.raw"]


def test_readme_names_every_package():
    """Every Python package the project declares (pyproject) is named in the README, where it says
    what is installed and from where (and the nearest served one where a named one is not)."""
    meta = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    declared = list(meta.get("dependencies", [])) + [d for ds in meta.get("optional-dependencies", {}).values()
                                                     for d in ds]
    names = [re.split(r"[<>=!~\[; ]", d, maxsplit=1)[0] for d in declared]
    readme = (ROOT / "README.md").read_text().lower()
    assert names and [n for n in names if n.lower() not in readme] == []
