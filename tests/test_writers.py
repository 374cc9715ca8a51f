"""Writers: GDS read back equals the core; .mag through Magic equals our GDS; atomic writes."""
from pathlib import Path

import pytest

from conftest import require_tools
from itemweave.frame import frame
from itemweave.geometry import Cell, GeometryError
from itemweave.writers import gds as gdsw
from itemweave.writers.gds import write_gds
from itemweave.writers.mag import mag_text, write_mag

@pytest.mark.parametrize("n", [1, 2, 4])
def test_gds_reads_back_equal(n, work):
    from itemweave.verify.roundtrip import gds_equals_core
    c = frame(n)
    write_gds(work / f"{c.name}.gds", c)
    assert gds_equals_core(work / f"{c.name}.gds", c) == []


def test_gds_readback_catches_a_difference(work):
    from itemweave.verify.roundtrip import gds_equals_core
    c = frame(2)
    write_gds(work / "f.gds", c)
    c.rect("li1", 0, 1000, 170, 1340)  # the core now has a shape the file lacks
    diffs = gds_equals_core(work / "f.gds", c)
    assert diffs == ["layer 67/20: 1 polygons differ"]


def test_gds_real8():
    assert gdsw._real8(1e-3).hex() == "3e4189374bc6a7f0"
    assert gdsw._real8(1e-9).hex() == "3944b82fa09b5a54"


@pytest.mark.parametrize("n", [1, 2, 4])
def test_mag_through_magic_equals_gds(n, work):
    require_tools("magic")
    from itemweave.verify.roundtrip import mag_to_gds, mag_xor
    c = frame(n)
    write_gds(work / f"{c.name}.gds", c)
    write_mag(work / "mag" / f"{c.name}.mag", c)
    mg = mag_to_gds(work / "mag" / f"{c.name}.mag", c.name, work / "magic.gds", work / "magic")
    diff, only_ours, only_magic = mag_xor(work / f"{c.name}.gds", mg, c.name)
    assert diff == {}
    assert only_ours == set() and only_magic == set()


def test_mag_xor_catches_a_damaged_mag(work):
    require_tools("magic")
    from itemweave.verify.roundtrip import mag_to_gds, mag_xor
    c = frame(2)
    write_gds(work / f"{c.name}.gds", c)
    text = mag_text(c).replace("string MASKHINTS_NSDM 0 -38 184 203", "string MASKHINTS_NSDM 0 -38 184 190")
    text = text.replace("flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR", "flabel metal1 s 29 500 63 534 0 FreeSans 200 0 0 0 VPWR")
    (work / "mag").mkdir()
    (work / "mag" / f"{c.name}.mag").write_text(text)
    mg = mag_to_gds(work / "mag" / f"{c.name}.mag", c.name, work / "magic.gds", work / "magic")
    diff, only_ours, only_magic = mag_xor(work / f"{c.name}.gds", mg, c.name)
    assert (93, 44) in diff                       # nsdm edge moved
    assert any(l[2] == "VPWR" for l in only_ours)  # label moved


def test_writers_leave_nothing_half_written(work):
    good = frame(1)
    bad = Cell("bad", (0, 0, 460, 2720))
    bad.rect("li1", 0, 0, 173, 340)
    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        write_gds(work / "out.gds", [good, bad])
    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        write_mag(work / "out.mag", bad)
    assert list(work.iterdir()) == []


def test_mag_refuses_unmappable_geometry():
    c = frame(1)
    c.rect("licon1", 100, 1000, 270, 1170)  # a contact cut on nothing
    with pytest.raises(GeometryError, match="licon1 without li1"):
        mag_text(c)
