"""Tests for itemweave.netlist: reader, library rules, the cells/*.sp netlists,
and the kit's own spice (read at run time from $PDK_ROOT, never copied)."""

import os
from pathlib import Path

import pytest

from conftest import require_kit
from itemweave.netlist import (Device, NetlistError, Subckt,
                               check_library_rules, read_spice)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netlist"
CELLS = sorted((ROOT / "cells").glob("*.sp"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = (PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
             / "sky130_fd_sc_hd.spice")


def case(name):
    return CASES / name


def one_line(err):
    text = str(err)
    assert "\n" not in text
    return text


# ------------------------------------------------------------------ good files

def test_continuation():
    sub = read_spice(case("good_continuation.sp"))
    assert sub.name == "t_cont"
    assert sub.ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [d.name for d in sub.devices] == ["XP1", "XP2", "XN1", "XN2"]
    xp2 = sub.devices[1]
    assert (xp2.w, xp2.l, xp2.line) == (1000, 150, 8)  # statement start
    assert sub.devices[0].line == 6
    assert sub.line == 3
    check_library_rules(sub)


def test_comments_and_case():
    sub = read_spice(case("good_comments.sp"))
    assert sub.name == "t_comments"
    assert sub.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    p, n = sub.devices
    assert p.name == "xmp" and p.model == "sky130_fd_pr__pfet_01v8_hvt"
    assert p.polarity == "p" and n.polarity == "n"
    assert n.w == 650  # the "$ w=9" comment is not read
    check_library_rules(sub)


def test_include():
    top = case("good_include.sp")
    sub = read_spice(top, "T_INCLUDED")  # names are case-insensitive
    assert sub.name == "t_included"
    assert sub.file.endswith(os.path.join("inc", "good_inc_body.sp"))
    assert sub.devices[0].line == 3
    last = read_spice(top)  # no name: the last one, after includes
    assert last.name == "t_included_last"
    check_library_rules(sub)
    check_library_rules(last)


def test_nf_total_width():
    sub = read_spice(case("good_nf.sp"))
    p, n = sub.devices
    assert (p.w, p.nf, p.w_finger) == (4000, 4, 1000)
    assert (n.w, n.nf, n.w_finger) == (2600, 4, 650)
    check_library_rules(sub)


def test_m_and_mult():
    sub = read_spice(case("good_m.sp"))
    assert [d.m for d in sub.devices] == [2, 2]
    assert [d.nf for d in sub.devices] == [1, 1]
    check_library_rules(sub)


def test_units():
    sub = read_spice(case("good_units.sp"))
    assert {(d.w, d.l) for d in sub.devices if d.polarity == "n"} == {(650, 150)}
    assert sub.devices[-1].w == 1000
    check_library_rules(sub)


def test_select_by_name_and_last():
    assert read_spice(case("two_cells.sp"), "t_first").name == "t_first"
    assert read_spice(case("two_cells.sp")).name == "t_second"


def test_nets():
    sub = read_spice(case("good_continuation.sp"))
    assert sub.nets() == {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "NS"}


def test_svt_allowed_with_flag():
    sub = read_spice(case("bad_svt.sp"))
    check_library_rules(sub, allow_svt=True)


def test_api_types():
    sub = read_spice(case("good_m.sp"))
    assert isinstance(sub, Subckt)
    assert all(isinstance(d, Device) for d in sub.devices)
    assert all(isinstance(d.w, int) and isinstance(d.l, int)
               for d in sub.devices)


# ------------------------------------------------------------------- bad files

# file, line, words the problem must contain, raised by read_spice?
BAD = [
    ("bad_model.sp", 4, ["unknown model", "nfet_05v0_nvt"], False),
    ("bad_svt.sp", 3, ["unknown model", "allow_svt"], False),
    ("bad_narrow.sp", 4, ["nfet W", "300", "below", "360"], False),
    ("bad_narrow_nf.sp", 4, ["nfet W", "300", "per finger", "below"], False),
    ("bad_short.sp", 3, ["L 130", "below", "150"], False),
    ("bad_offgrid.sp", 4, ["w=652", "off the 5 nm grid"], False),
    ("bad_offgrid_nf.sp", 4, ["finger width", "off the 5 nm grid"], False),
    ("bad_subnm.sp", 4, ["0.6501", "off the 5 nm grid"], True),
    ("bad_floating.sp", 4, ["net AX", "floating"], False),
    ("bad_gate_only.sp", 3, ["net G", "floating gate"], False),
    ("bad_unused_port.sp", 2, ["port B", "not used"], False),
    ("bad_no_vpb.sp", 2, ["missing power port", "VPB"], False),
    ("bad_port_order.sp", 2, ["VGND VNB VPB VPWR", "order"], False),
    ("bad_bulk_n.sp", 4, ["bulk", "VGND", "must be VNB"], False),
    ("bad_bulk_p.sp", 3, ["bulk", "VPWR", "must be VPB"], False),
    ("bad_param.sp", 4, ["unknown parameter ad"], True),
    ("bad_no_ends.sp", 3, ["missing .ends", "t_bad"], True),
    ("bad_include.sp", 3, ["include file not found", "does_not_exist.sp"],
     True),
]


@pytest.mark.parametrize("name,line,words,at_read", BAD,
                         ids=[b[0] for b in BAD])
def test_bad(name, line, words, at_read):
    path = case(name)
    with pytest.raises(NetlistError) as ei:
        sub = read_spice(path)
        assert not at_read, "read_spice should have raised"
        check_library_rules(sub)
    msg = one_line(ei.value)
    assert msg.startswith(f"{path}:{line}: "), msg
    assert name in msg
    assert ei.value.line == line
    for w in words:
        assert w in msg, (w, msg)


def test_subckt_not_found():
    path = case("two_cells.sp")
    with pytest.raises(NetlistError) as ei:
        read_spice(path, "t_third")
    msg = one_line(ei.value)
    assert msg.startswith(f"{path}:")
    assert "two_cells.sp" in msg and "subckt t_third not found" in msg


def test_min_parameters():
    sub = read_spice(case("good_units.sp"))
    with pytest.raises(NetlistError, match="below minimum 700"):
        check_library_rules(sub, min_nw=700)
    with pytest.raises(NetlistError, match="L 150 nm below minimum 180"):
        check_library_rules(sub, min_l=180)


# ------------------------------------------------------------ the cell library

def test_cells_present():
    names = {p.stem for p in CELLS}
    for fn in ["inv_1", "inv_2", "inv_4", "buf_1", "nand2_1", "nor2_1",
               "nand3_1", "aoi21_1", "mux2i_1", "dlxtp_1"]:
        assert f"sky130_iw_sc_hd__{fn}" in names


@pytest.mark.parametrize("path", CELLS, ids=[p.stem for p in CELLS])
def test_cell(path):
    sub = read_spice(path)
    assert sub.name == path.stem  # one .subckt per file, named as the file
    check_library_rules(sub)
    text = path.read_text()
    assert text.lower().count(".subckt") == 1
    assert text.startswith("*")  # comment header
    for d in sub.devices:
        assert d.l >= 150  # longer only where a netlist asks (keepers)
        if d.polarity == "n":
            assert d.w_finger >= 420, d
            assert d.model == "sky130_fd_pr__nfet_01v8"
        else:
            assert d.model == "sky130_fd_pr__pfet_01v8_hvt"
    # the kit's port convention: inputs, power, outputs
    i = sub.ports.index("VGND")
    assert sub.ports[i:i + 4] == ["VGND", "VNB", "VPB", "VPWR"]
    assert len(sub.ports) > i + 4  # at least one output after the power pins


# ----------------------------------------------------------- the kit's spice

def test_kit_inv_1():
    require_kit(KIT_SPICE)
    sub = read_spice(KIT_SPICE, "sky130_fd_sc_hd__inv_1")
    assert sub.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    by_pol = {d.polarity: d for d in sub.devices}
    assert (by_pol["n"].w, by_pol["n"].l) == (650, 150)
    assert (by_pol["p"].w, by_pol["p"].l) == (1000, 150)  # "1e+06u"
    assert by_pol["n"].b == "VNB" and by_pol["p"].b == "VPB"


def test_kit_dfxtp_1():
    require_kit(KIT_SPICE)
    sub = read_spice(KIT_SPICE, "sky130_fd_sc_hd__dfxtp_1")
    assert sub.ports == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert len(sub.devices) == 24
    assert "a_27_47#" in sub.nets()
    models = {d.model for d in sub.devices}
    assert "sky130_fd_pr__special_nfet_01v8" in models
    assert min(d.w for d in sub.devices) == 360
    assert all(d.l == 150 for d in sub.devices)
