"""Tests for itemweave.views: @function/@seq headers, the switch-level evaluator,
the Verilog models (iverilog, yosys) and the LEF abstracts (OpenROAD, LEF vs GDS)."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import BUILD, ROOT, require_flow, require_tools
from itemweave.netlist import read_spice
from itemweave.views import write_views
from itemweave.views.function import (FunctionError, check_combinational, check_sequential,
                                      evaluate, read_function, switch_truth_table, to_text,
                                      truth_table, unateness)
from itemweave.views.lef import check_lef_against_gds, parse_lef
from itemweave.views.verilog import verilog_text

CASES = ROOT / "tests" / "cases" / "views"
CELLS = ROOT / "cells"
LIB = "sky130_iw_sc_hd"
FLOW_HOME = Path(__import__("os").environ.get("FLOW_HOME", "/opt/orfs/flow"))
TLEF = FLOW_HOME / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd.tlef"

# the first ten cells and what their headers must say
TEN = {
    "inv_1": (["A"], ["Y"], {"Y": "!A"}),
    "inv_2": (["A"], ["Y"], {"Y": "!A"}),
    "inv_4": (["A"], ["Y"], {"Y": "!A"}),
    "buf_1": (["A"], ["X"], {"X": "A"}),
    "nand2_1": (["A", "B"], ["Y"], {"Y": "!(A & B)"}),
    "nor2_1": (["A", "B"], ["Y"], {"Y": "!(A | B)"}),
    "nand3_1": (["A", "B", "C"], ["Y"], {"Y": "!(A & B & C)"}),
    "aoi21_1": (["A1", "A2", "B1"], ["Y"], {"Y": "!((A1 & A2) | B1)"}),
    "mux2i_1": (["A0", "A1", "S"], ["Y"], {"Y": "!((!S & A0) | (S & A1))"}),
    "dlxtp_1": (["D", "GATE"], ["Q"], None),
}


def cell_file(short):
    return CELLS / f"{LIB}__{short}.sp"


def one_line(err):
    text = str(err)
    assert "\n" not in text
    return text


# ------------------------------------------------------------------ headers

@pytest.mark.parametrize("short", sorted(TEN))
def test_header_of_first_cells(short):
    ins, outs, funcs = TEN[short]
    cf = read_function(cell_file(short))
    assert cf.name == f"{LIB}__{short}"
    assert cf.inputs == ins and cf.outputs == outs
    if funcs is None:
        assert cf.sequential
        assert cf.seq.kind == "latch"
        assert cf.seq.roles == {"D": "D", "enable": "GATE", "Q": "Q"}
    else:
        assert not cf.sequential
        assert {f.output: to_text(f.expr) for f in cf.functions} == funcs


def test_every_cell_has_a_header():
    """Every cells/*.sp needs an @function or @seq line (write_views refuses otherwise)."""
    bad = []
    for f in sorted(CELLS.glob("*.sp")):
        try:
            read_function(f)
        except FunctionError as exc:
            bad.append(str(exc))
    assert bad == []


def test_expression_precedence_and_text():
    cf_text = "* @function Y = A | B & !C ^ D\n.subckt t A B C D VGND VNB VPB VPWR Y\n" \
              "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n"
    p = BUILD / "views_prec.sp"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(cf_text)
    cf = read_function(p)
    e = cf.functions[0].expr
    # ! binds tightest, then &, then ^, then |:  A | ((B & !C) ^ D)
    assert e == ("or", ("var", "A"), ("xor", ("and", ("var", "B"), ("not", ("var", "C"))), ("var", "D")))
    assert to_text(e) == "A | ((B & !C) ^ D)"
    assert to_text(e, "verilog") == "A | ((B & ~C) ^ D)"
    assert evaluate(e, {"A": 0, "B": 1, "C": 0, "D": 1}) == 0
    assert evaluate(e, {"A": 0, "B": 1, "C": 1, "D": 1}) == 1


def _header_case(work, header, ports="A B VGND VNB VPB VPWR Y"):
    p = work / "h.sp"
    p.write_text("* a test cell\n" + header + f"\n.subckt t_h {ports}\n"
                 "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15\n"
                 "XN Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    return p


@pytest.mark.parametrize("header,line,fragment", [
    ("* @function Y = !(A & B", 2, "missing ')'"),
    ("* @function Y = A + B", 2, "unexpected '+'"),
    ("* @function Y = A &", 2, "expression ends early"),
    ("* @function Y = !(A & Z)", 2, "Z is not a signal port"),
    ("* @function VPWR = A", 2, "output VPWR is not a signal port"),
    ("* @function Y A & B", 2, "expected '@function OUTPUT = EXPRESSION'"),
    ("* @function Y = !A", 2, "port B is neither an output nor used"),
    ("* @function Y = A & B\n* @function Y = A", 3, "second @function for output Y"),
    ("* @fucntion Y = A & B", 2, "unknown directive @fucntion"),
    ("* @seq flop D=A clk=B Q=Y", 2, "unknown @seq kind 'flop'"),
    ("* @seq latch D=A Q=Y", 2, "needs enable="),
    ("* @seq latch D=A enable=B", 2, "needs Q= or QN="),
    ("* @seq dff D=A clk=B Q=Y reset=A", 2, "unknown role 'reset'"),
    ("* @seq dff D=A clk=B Q=Y\n* @function Y = A", 2, "either @function lines or one @seq"),
    ("* nothing here", 3, "no '* @function OUT = EXPR'"),
])
def test_header_errors(work, header, line, fragment):
    p = _header_case(work, header)
    with pytest.raises(FunctionError) as ei:
        read_function(p)
    text = one_line(ei.value)
    assert text.startswith(f"{p}:{line}: "), text
    assert fragment in text


# ------------------------------------------------------------------ switch level

def test_switch_level_nand2_table():
    sub = read_spice(cell_file("nand2_1"))
    got = switch_truth_table(sub, ["A", "B"], ["Y"])
    assert got == {(0, 0): (1,), (0, 1): (1,), (1, 0): (1,), (1, 1): (0,)}


def test_switch_level_internal_stages():
    """buf_1 and mux2i_1 go through an internal inverter first."""
    assert switch_truth_table(read_spice(cell_file("buf_1")), ["A"], ["X"]) == {(0,): (0,), (1,): (1,)}
    mux = switch_truth_table(read_spice(cell_file("mux2i_1")), ["A0", "A1", "S"], ["Y"])
    assert mux[(1, 0, 0)] == (0,) and mux[(1, 0, 1)] == (1,) and mux[(0, 1, 1)] == (0,)
    cf = read_function(CASES / "xor2_two_stage.sp")
    assert truth_table(cf) == {(0, 0): (0,), (0, 1): (1,), (1, 0): (1,), (1, 1): (0,)}
    assert check_combinational(cf) == []


def _combinational_cells():
    out = []
    for f in sorted(CELLS.glob("*.sp")):
        try:
            cf = read_function(f)
        except FunctionError:
            continue  # reported by test_every_cell_has_a_header
        if not cf.sequential:
            out.append(f)
    return out


@pytest.mark.parametrize("path", _combinational_cells(), ids=lambda p: p.stem)
def test_netlist_computes_function(path):
    assert check_combinational(read_function(path)) == []


def test_wrong_function_line_is_caught():
    bad = check_combinational(read_function(CASES / "nand2_wrong_function.sp"))
    assert len(bad) == 2
    assert "A=0 B=1: netlist gives Y=1, @function says Y=0" in bad[0]


def test_wrong_netlist_is_caught():
    bad = check_combinational(read_function(CASES / "nor2_wrong_netlist.sp"))
    assert [b.split(": ", 2)[2] for b in bad] == [
        "A=0 B=1: netlist gives Y=X, @function says Y=0",
        "A=1 B=0: netlist gives Y=X, @function says Y=0"]


def test_latch_netlist_behaves_as_latch(work):
    cf = read_function(cell_file("dlxtp_1"))
    assert check_sequential(cf) == []
    # the same netlist claimed to be an edge-triggered flop is caught
    p = work / "dlxtp_as_dff.sp"
    p.write_text(cell_file("dlxtp_1").read_text().replace(
        "* @seq latch D=D enable=GATE Q=Q", "* @seq dff D=D clk=GATE Q=Q"))
    bad = check_sequential(read_function(p))
    assert bad and "Q=1, @seq dff says 0" in bad[0]


def test_dual_edge_flop_model(work):
    cf = read_function(CASES / "dff_dual.sp")
    assert cf.seq.kind == "dff_dual" and cf.outputs == ["Q"]
    assert check_sequential(cf) == []
    p = work / "dff_single.sp"
    p.write_text((CASES / "dff_dual.sp").read_text().replace("@seq dff_dual", "@seq dff"))
    assert len(check_sequential(read_function(p))) >= 4
    p2 = work / "dff_as_latch.sp"
    p2.write_text((CASES / "dff_dual.sp").read_text().replace("@seq dff_dual D=D clk=CLK",
                                                               "@seq latch D=D enable=CLK"))
    assert check_sequential(read_function(p2)) != []


def test_unateness():
    cf = read_function(cell_file("mux2i_1"))
    assert [unateness(cf, i, "Y") for i in ("A0", "A1", "S")] == ["negative", "negative", "non"]
    assert unateness(read_function(cell_file("buf_1")), "A", "X") == "positive"


# ------------------------------------------------------------------ written views

@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """write_views on a folder holding the ten first cells; GDS built beside it
    (a folder per test worker: pytest-xdist runs module fixtures once per worker)."""
    from itemweave.build import build
    d = tmp_path_factory.mktemp("test_views_lib")
    cells = d / "cells"
    cells.mkdir(parents=True)
    for short in TEN:
        shutil.copy(cell_file(short), cells)
    v = write_views(cells, d / "lib")
    for f in sorted(cells.glob("*.sp")):
        build(f, d / "build")
    return {"dir": d, "cells": cells, "v": v.verilog, "lef": v.lef, "gds": d / "build" / "gds"}


def test_write_views_files(views):
    assert views["v"] == views["dir"] / "lib" / f"{LIB}.v"
    assert views["lef"] == views["dir"] / "lib" / f"{LIB}.lef"
    assert not list((views["dir"] / "lib").glob(".*"))  # no temporary left behind
    v = views["v"].read_text()
    assert len(re.findall(r"^module ", v, re.M)) == 10
    # deterministic: written again, byte for byte the same; no dates
    again = views["dir"] / "again"
    write_views(views["cells"], again)
    assert (again / f"{LIB}.v").read_bytes() == views["v"].read_bytes()
    assert (again / f"{LIB}.lef").read_bytes() == views["lef"].read_bytes()
    assert not re.search(r"20\d\d-\d\d-\d\d|\d\d:\d\d:\d\d", v + views["lef"].read_text())


def test_verilog_text_of_nand2(views):
    v = views["v"].read_text()
    m = re.search(r"module sky130_iw_sc_hd__nand2_1 \((.*?)endmodule", v, re.S).group(1)
    assert "assign Y = pwrgood ? (~(A & B)) : 1'bx;" in m
    assert "(A => Y) = (0:0:0, 0:0:0);  // negative unate" in m
    assert "(B => Y) = (0:0:0, 0:0:0);" in m
    assert re.search(r"`ifdef USE_POWER_PINS\s+,input  VPWR\s+,input  VGND\s+,input  VPB\s+,input  VNB\s+`endif", m)
    lat = re.search(r"module sky130_iw_sc_hd__dlxtp_1 \((.*?)endmodule", v, re.S).group(1)
    assert "$setuphold(negedge GATE, posedge D, 0:0:0, 0:0:0, notifier);" in lat
    assert "$width(posedge GATE, 0:0:0, 0, notifier);" in lat
    assert "reg notifier;" in lat


def _module_ports(v: str, name: str) -> list[str]:
    head = re.search(rf"module {name} \((.*?)\);", v, re.S).group(1)
    return re.findall(r"(?:input|output)\s+(\w+)", head)


def test_lef_pins_match_verilog_ports(views):
    v = views["v"].read_text()
    macros = parse_lef(views["lef"].read_text())
    assert sorted(macros) == sorted(f"{LIB}__{s}" for s in TEN)
    for name, m in macros.items():
        assert sorted(m.pins) == sorted(_module_ports(v, name)), name
        cf = read_function(views["cells"] / f"{name}.sp")
        for p in cf.outputs:
            assert m.pins[p].direction == "OUTPUT"
        for p in cf.inputs:
            assert m.pins[p].direction == "INPUT"


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power_pins"])
def test_verilog_compiles_iverilog(views, work, power):
    require_tools("iverilog", "vvp", kit=False)
    args = ["iverilog", "-g2012", "-Ttyp", "-Wall", "-o", str(work / "a.vvp")]
    if power:
        args.append("-DUSE_POWER_PINS")
    r = subprocess.run(args + [str(views["v"])], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "error" not in r.stderr.lower(), r.stderr


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power_pins"])
def test_verilog_reads_in_yosys(views, work, power):
    require_tools("yosys", kit=False)
    import json
    define = " -DUSE_POWER_PINS" if power else ""
    js = work / "lib.json"
    r = subprocess.run(["yosys", "-p", f"read_verilog -lib{define} {views['v']}; write_json {js}"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr
    assert "ERROR" not in r.stdout
    mods = json.loads(js.read_text())["modules"]
    assert set(mods) == {f"{LIB}__{s}" for s in TEN}
    supplies = {"VPWR": "input", "VGND": "input", "VPB": "input", "VNB": "input"} if power else {}
    for short, (ins, outs, _) in TEN.items():
        ports = {n: p["direction"] for n, p in mods[f"{LIB}__{short}"]["ports"].items()}
        assert ports == {**{i: "input" for i in ins}, **{o: "output" for o in outs}, **supplies}, short


def _testbench(cfs, power: bool) -> str:
    """Exhaustive check of every combinational model, plus latch and dual-edge flop sequences."""
    L = ["`timescale 1ns/1ps", "module tb;", "integer errors = 0;", "reg VPWR = 1, VGND = 0;"]
    pp = ", .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND)" if power else ""
    body = []
    for k, cf in enumerate(cfs):
        if cf.sequential:
            continue
        ins = [f"i{k}_{p}" for p in cf.inputs]
        outs = [f"o{k}_{p}" for p in cf.outputs]
        L += [f"reg {n};" for n in ins] + [f"wire {n};" for n in outs]
        conns = ", ".join([f".{p}({n})" for p, n in zip(cf.inputs, ins)] +
                          [f".{p}({n})" for p, n in zip(cf.outputs, outs)])
        L.append(f"{cf.name} u{k} ({conns}{pp});")
        for vals, want in truth_table(cf).items():
            body += [f"  {n} = {v};" for n, v in zip(ins, vals)] + ["  #1;"]
            for n, w in zip(outs, want):
                body.append(f"  if ({n} !== 1'b{w}) begin errors = errors + 1; "
                            f"$display(\"MISMATCH {cf.name} {vals} {n}=%b\", {n}); end")
    L += ["initial begin"] + body + ["  $display(\"DONE errors=%0d\", errors);", "  $finish;", "end",
                                     "endmodule"]
    return "\n".join(L) + "\n"


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power_pins"])
def test_verilog_combinational_simulation(views, work, power):
    require_tools("iverilog", "vvp", kit=False)
    cfs = [read_function(f) for f in sorted(views["cells"].glob("*.sp"))]
    tb = work / "tb.v"
    tb.write_text(_testbench(cfs, power))
    args = ["iverilog", "-g2012", "-Ttyp", "-o", str(work / "tb.vvp")] + (["-DUSE_POWER_PINS"] if power else [])
    r = subprocess.run(args + [str(views["v"]), str(tb)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out = subprocess.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True, text=True).stdout
    assert "DONE errors=0" in out, out
    assert "MISMATCH" not in out


SEQ_TB = """`timescale 1ns/1ps
module tb;
reg D = 0, G = 0, C = 0, VPWR = 1, VGND = 0;
wire QL, QF;
sky130_iw_sc_hd__dlxtp_1 l (.D(D), .GATE(G), .Q(QL) `PP);
t_dff_dual f (.D(D), .CLK(C), .Q(QF) `PP);
initial begin
  #1 G = 1; D = 1; #1 $display("L1 %b", QL);      // transparent
  #1 D = 0; #1 $display("L2 %b", QL);
  #1 D = 1; #1 G = 0; #1 D = 0; #1 $display("L3 %b", QL);  // holds 1
  #1 D = 1; #1 C = 1; #1 D = 0; #1 $display("F1 %b", QF);  // rising edge took 1
  #1 C = 0; #1 D = 1; #1 $display("F2 %b", QF);            // falling edge took 0
  #1 C = 1; #1 $display("F3 %b", QF);                       // rising edge took 1
  #1 VPWR = 0; #1 $display("P %b %b", QL, QF);
  $finish;
end
endmodule
"""


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power_pins"])
def test_verilog_sequential_simulation(views, work, power):
    require_tools("iverilog", "vvp", kit=False)
    cfs = [read_function(cell_file("dlxtp_1")), read_function(CASES / "dff_dual.sp")]
    models = work / "seq.v"
    models.write_text(verilog_text(cfs))
    tb = work / "tb.v"
    pp = ", .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND)" if power else ""
    tb.write_text(SEQ_TB.replace("`PP", pp))
    args = ["iverilog", "-g2012", "-Ttyp", "-o", str(work / "s.vvp")] + (["-DUSE_POWER_PINS"] if power else [])
    r = subprocess.run(args + [str(models), str(tb)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out = subprocess.run(["vvp", "-n", str(work / "s.vvp")], capture_output=True, text=True).stdout
    lines = [l for l in out.splitlines() if re.match(r"^[LFP]\d? ", l)]
    want = ["L1 1", "L2 0", "L3 1", "F1 1", "F2 0", "F3 1", "P x x" if power else "P 1 1"]
    assert lines == want, out


# ------------------------------------------------------------------ LEF

def test_lef_header_and_nand2(views):
    text = views["lef"].read_text()
    lines = [l for l in text.splitlines() if l and not l.startswith("#")]
    assert lines[:3] == ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    assert text.rstrip().endswith("END LIBRARY")
    from itemweave.build import generate
    cell, _ = generate(read_spice(cell_file("nand2_1")))
    w = cell.width
    m = parse_lef(text)[f"{LIB}__nand2_1"]
    assert m.size == (w, 2720)
    mac = re.search(r"MACRO sky130_iw_sc_hd__nand2_1\n(.*?)END sky130_iw_sc_hd__nand2_1", text, re.S).group(1)
    assert f"  SIZE {w / 1000:.3f} BY 2.720 ;" in mac
    for line in ("  CLASS CORE ;", "  SYMMETRY X Y ;", "  SITE unithd ;",
                 "  FOREIGN sky130_iw_sc_hd__nand2_1 0.000 0.000 ;", "  ORIGIN 0.000 0.000 ;"):
        assert line in mac
    assert m.pins["VPWR"].layers == {"met1": [(0, 2480, w, 2960)]}
    assert m.pins["VGND"].layers == {"met1": [(0, -240, w, 240)]}
    assert m.pins["VPWR"].abutment and m.pins["VGND"].abutment
    assert (m.pins["VPWR"].use, m.pins["VGND"].use) == ("POWER", "GROUND")
    assert m.pins["VPB"].layers == {"nwell": [(-190, 1305, w + 190, 2910)]}
    assert list(m.pins["VNB"].layers) == ["pwell"] and m.pins["VNB"].use == "GROUND"
    assert (m.pins["A"].direction, m.pins["A"].use, list(m.pins["A"].layers)) == ("INPUT", "SIGNAL", ["li1"])
    assert m.pins["Y"].direction == "OUTPUT"
    # OBS: the li1 rails are there, and no OBS rect overlaps a pin of its layer
    assert (0, -85, w, 85) in m.obs["li1"] and (0, 2635, w, 2805) in m.obs["li1"]
    for mac_name, mm in parse_lef(text).items():
        for layer, obs in mm.obs.items():
            for p in mm.pins.values():
                for a in p.layers.get(layer, []):
                    for b in obs:
                        assert not (min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])), \
                            (mac_name, p.name, a, b)
    # the li1 of pin A is exactly the cell's pin shapes of A, merged
    from itemweave.geometry import merge
    assert sorted(m.pins["A"].layers["li1"]) == sorted(merge([(p.x0, p.y0, p.x1, p.y1)
                                                              for p in cell.pins if p.net == "A"]))


def test_openroad_reads_lef(views, work):
    require_tools("openroad", kit=False)
    require_flow(TLEF)
    tcl = work / "read.tcl"
    tcl.write_text(f"read_lef {TLEF}\nread_lef {views['lef']}\n"
                   "foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] "
                   "{ puts \"MASTER [$m getName] [$m getWidth] [[$m getSite] getName] "
                   "[llength [$m getMTerms]]\" } }\n")
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, timeout=300)   # timeout: hang guard only
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"\[ERROR|\[WARNING ODB", out), out
    assert f"created 10 library cells" in out
    masters = dict((l.split()[1], l.split()[2:]) for l in out.splitlines() if l.startswith("MASTER "))
    m = parse_lef(views["lef"].read_text())
    for name, mac in m.items():
        assert masters[name] == [str(mac.size[0]), "unithd", str(len(mac.pins))]


def test_openroad_pin_access(views, work):
    """Detailed-router pin access for every signal pin of every cell (one instance each)."""
    require_tools("openroad", kit=False)
    require_flow(TLEF)
    macros = parse_lef(views["lef"].read_text())
    v = ["module top();"]
    for k, (name, m) in enumerate(sorted(macros.items())):
        sig = [p for p in sorted(m.pins) if m.pins[p].use == "SIGNAL"]
        v += [f"  wire n{k}_{p};" for p in sig]
        v.append(f"  {name} u{k} (" + ", ".join(f".{p}(n{k}_{p})" for p in sig) + ");")
    v.append("endmodule")
    (work / "top.v").write_text("\n".join(v) + "\n")
    width = sum(m.size[0] for m in macros.values()) / 1000 + 0.46 * len(macros) + 10
    (work / "pa.tcl").write_text(f"""read_lef {TLEF}
read_lef {views['lef']}
read_verilog {work / 'top.v'}
link_design top
initialize_floorplan -site unithd -die_area {{0 0 {width:.2f} 12}} -core_area {{2.76 2.72 {width - 2.76:.2f} 8.16}}
source {FLOW_HOME / 'platforms' / 'sky130hd' / 'make_tracks.tcl'}
set x 2.76
foreach inst [[ord::get_db_block] getInsts] {{
  place_inst -name [$inst getName] -location [list $x 2.72] -status PLACED
  set x [expr $x + [ord::dbu_to_microns [[$inst getMaster] getWidth]] + 0.46]
}}
set_routing_layers -signal met1-met5
pin_access
puts PIN_ACCESS_DONE
""")
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(work / "pa.tcl")],
                       capture_output=True, text=True, timeout=600)   # timeout: hang guard only
    out = r.stdout + r.stderr
    no_access = re.findall(r"No access point for (\S+) \((\S+)\)", out)
    assert no_access == [], f"pins without access: {no_access}"
    assert "PIN_ACCESS_DONE" in out, out[-3000:]


def test_lef_matches_gds(views):
    require_tools("klayout")
    assert check_lef_against_gds(views["lef"], views["gds"]) == []


def test_damaged_lef_is_caught(views, work):
    require_tools("klayout")
    text = views["lef"].read_text()
    mac = f"MACRO {LIB}__nand2_1"
    start = text.index(mac)
    pin_a = text.index("  PIN A\n", start)
    rect = re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;").search(text, pin_a)
    x0, y0, x1, y1 = (float(v) for v in rect.groups())
    moved = f"RECT {x0 + 0.34:.3f} {y0:.3f} {x1 + 0.34:.3f} {y1:.3f} ;"  # one met1 pitch to the right
    damaged = work / "damaged.lef"
    damaged.write_text(text[:rect.start()] + moved + text[rect.end():])
    problems = check_lef_against_gds(damaged, views["gds"])
    assert problems, "moved pin rect not detected"
    assert all(p.startswith(f"{LIB}__nand2_1: pin A: ") for p in problems), problems
    assert any("GDS li1 pin shapes not in the LEF" in p for p in problems)
    assert any("LEF li1 rects beyond the GDS pin shapes" in p for p in problems)
    # a SIZE edit is caught too
    start = text.index(f"MACRO {LIB}__inv_1\n")
    size = re.compile(r"SIZE (\S+) BY 2.720 ;").search(text, start)
    wider = f"{float(size.group(1)) + 0.46:.3f}"
    bad_size = work / "size.lef"
    bad_size.write_text(text[:size.start()] + f"SIZE {wider} BY 2.720 ;" + text[size.end():])
    assert any(p.startswith(f"{LIB}__inv_1: LEF SIZE {wider} BY 2.720 does not match")
               for p in check_lef_against_gds(bad_size, views["gds"]))
