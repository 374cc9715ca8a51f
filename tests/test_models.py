"""The kit's two model files (itemweave.models) and the device table (itemweave.verify.devtable).

- The reduced per-device model files give the same off / on currents as the full `.lib` section,
  for both files (combined, ngspice) at tt, ss and ff (a small geometry set).  One test per file
  and section so that pytest-xdist can spread them: a full ngspice section takes ~10 s to load.
- `disagrees` gates at DISAGREE = 2 both ways: ratio 1.99 is not flagged, 2.01 is, for off and
  for on, whichever file gives the larger current.
- The known disagreements are found by `measure`: pfet_01v8_hvt W 0.42 L 0.5 at ss_100C_1v60
  (combined >> ngspice) and W 0.42 L 0.15 at ff_125C_1v80 (ngspice > 2x combined); nfet_01v8
  W 0.42 L 0.15 at tt_025C_1v80 agrees (within 2x) and is not flagged.
- `geometries` reads every way a fet is written (tests/cases/devtable/geoms.sp).
"""
from pathlib import Path

import pytest

from conftest import ROOT, require_tools
from itemweave.models import MODEL_SETS
from itemweave.verify import devtable as D

NF, PH, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8"
SMALL = [D.Geom(NF, 0.42, 0.15), D.Geom(PH, 0.42, 0.15), D.Geom(PH, 0.42, 0.5)]
SECTIONS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_125C_1v80"}


def _corner(name):
    return next(c for c in D.corners() if c.name == name)


def test_corners():
    names = [c.name for c in D.corners()]
    assert names == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "ff_125C_1v80"]
    assert _corner("ff_125C_1v80") == D.Corner("ff_125C_1v80", "ff", 125.0, 1.8)


@pytest.mark.parametrize("models", MODEL_SETS)
@pytest.mark.parametrize("section", sorted(SECTIONS))
def test_reduced_equals_full(models, section, work):
    require_tools("ngspice")
    c = [_corner(SECTIONS[section])]
    red = D.measure(SMALL, work / "reduced", 1, only=c, files=(models,))
    full = D.measure(SMALL, work / "full", 1, reduced=False, only=c, files=(models,))
    deck_r = (work / "reduced" / f"{models}_{c[0].name}" / "deck.sp").read_text()
    deck_f = (work / "full" / f"{models}_{c[0].name}" / "deck.sp").read_text()
    assert ".include" in deck_r and f"/{models}/sky130.lib.spice {section}" in deck_f
    assert len(red) == len(full) == len(SMALL)
    for r, f in zip(red, full):
        assert (r.geom, r.corner) == (f.geom, f.corner)
        for what in ("off", "on"):
            a, b = getattr(r, what)[models], getattr(f, what)[models]
            assert a is not None and b is not None and a > 0
            assert abs(a - b) <= 1e-6 * abs(b), f"{models} {section} {r.geom.label} {what}: reduced {a} full {b}"


def _row(off, on):
    return D.Row(D.Geom(NF, 0.42, 0.15), "tt_025C_1v80", off=dict(zip(MODEL_SETS, off)),
                 on=dict(zip(MODEL_SETS, on)))


@pytest.mark.parametrize("larger", [0, 1])
@pytest.mark.parametrize("what", ["off", "on"])
def test_disagrees_gate(what, larger):
    assert D.DISAGREE == 2.0
    base = {"off": 1e-12, "on": 1e-4}
    for factor, flagged in ((1.99, False), (2.01, True), (2.0, False), (1.0, False)):
        vals = {k: [v, v] for k, v in base.items()}
        vals[what][larger] = base[what] * factor
        row = _row(vals["off"], vals["on"])
        r = row.off_ratio if what == "off" else row.on_ratio
        assert r == pytest.approx(factor)
        assert D.disagrees(row) is flagged, f"{what} ratio {factor} ({MODEL_SETS[larger]} larger)"
    # a file without a bin: no ratio, not flagged
    row = _row([1e-12, None], [1e-4, None])
    assert row.off_ratio is None and not D.disagrees(row)


def test_known_disagreements(work):
    require_tools("ngspice")
    geoms = [D.Geom(NF, 0.42, 0.15), D.Geom(PH, 0.42, 0.15), D.Geom(PH, 0.42, 0.5)]
    cs = [_corner(n) for n in ("tt_025C_1v80", "ss_100C_1v60", "ff_125C_1v80")]
    rows = {(r.geom, r.corner): r for r in D.measure(geoms, work, 1, only=cs)}
    assert len(rows) == 9
    r = rows[(D.Geom(PH, 0.42, 0.5), "ss_100C_1v60")]
    assert D.disagrees(r) and r.off["combined"] > 1000 * r.off["ngspice"], r
    r = rows[(D.Geom(PH, 0.42, 0.15), "ff_125C_1v80")]
    assert D.disagrees(r) and r.off["ngspice"] > D.DISAGREE * r.off["combined"], r
    r = rows[(D.Geom(NF, 0.42, 0.15), "tt_025C_1v80")]
    assert not D.disagrees(r) and r.off_ratio <= D.DISAGREE and r.on_ratio <= D.DISAGREE, r
    for r in rows.values():   # on currents are tens of uA, off currents far below
        for m in MODEL_SETS:
            assert 1e-6 < r.on[m] < 1e-3 and 0 < r.off[m] < 1e-5, r
    text = "\n".join(D.section(list(rows.values())))
    assert "## Models: combined vs ngspice, every device geometry the library uses" in text
    assert "| pfet_01v8_hvt | 0.42 | 0.5 | ss_100C_1v60 |" in text and "**> 2x**" in text
    assert "- pfet_01v8_hvt W 0.42 L 0.5, ss_100C_1v60: off combined" in text and "combined more" in text
    assert "- pfet_01v8_hvt W 0.42 L 0.15, ff_125C_1v80: off combined" in text and "ngspice more" in text
    assert "- nfet_01v8 W 0.42 L 0.15, tt_025C_1v80" not in text


def test_no_bin(work):
    """W 0.36 um: bins in the ngspice file only; the combined figure is 'no bin', the run goes on."""
    require_tools("ngspice")
    g = [D.Geom(NF, 0.36, 0.15), D.Geom(NF, 0.42, 0.15)]
    assert not D.has_bin("combined", "tt", g[0]) and D.has_bin("ngspice", "tt", g[0])
    assert D.has_bin("combined", "tt", g[1])
    rows = D.measure(g, work, 1, only=[_corner("tt_025C_1v80")])
    assert rows[0].off["combined"] is None and rows[0].off["ngspice"] > 0
    assert rows[1].off["combined"] > 0 and not D.disagrees(rows[0])
    text = "\n".join(D.section(rows))
    assert "no bin" in text


def test_geometries():
    got = D.geometries([ROOT / "tests" / "cases" / "devtable" / "geoms.sp"])
    assert got == sorted([D.Geom(NF, 0.42, 0.18), D.Geom(NF, 0.65, 0.15), D.Geom(P, 1.0, 0.15),
                          D.Geom(PH, 0.42, 0.15), D.Geom(PH, 0.42, 0.5)])
    assert got == sorted(got)


def test_fmt():
    assert D.fmt(4.04e-14) == "40.4 fA" and D.fmt(2.26e-12) == "2.26 pA"
    assert D.fmt(1.67e-9) == "1.67 nA" and D.fmt(4.39e-7) == "439 nA" and D.fmt(1.85e-4) == "185 uA"
    assert D.fmt(None) == "no bin"


def test_ngspice_error_is_one_line(work, monkeypatch):
    """A geometry the bin check lets through but ngspice rejects: one line naming it, not a crash."""
    require_tools("ngspice")
    monkeypatch.setattr(D, "has_bin", lambda models, section, g: True)
    with pytest.raises(D.DevtableError) as exc:
        D.measure([D.Geom(NF, 0.36, 0.15), D.Geom(NF, 0.42, 0.15)], work, 1, only=[_corner("tt_025C_1v80")],
                  files=("combined",))
    msg = str(exc.value)
    assert "\n" not in msg and "combined models, tt_025C_1v80" in msg
    assert "could not find a valid modelname for nfet_01v8 W 0.36 L 0.15" in msg, msg
