* sky130_iw_sc_hd__sdetsff_2 -- static dual-edge-triggered flip-flop with signal
*   feed-through (the DETSFF family, every storage node held statically), drive 2.
*   Q takes the value D had at every rising AND every falling edge of CLK, and keeps it
*   for as long as the clock is stopped, at either level (Specification S3.3).
* Library sky130_iw_sc_hd (item-weave).  Hand-written transistor netlist.
* Devices: pull-downs sky130_fd_pr__nfet_01v8, pull-ups sky130_fd_pr__pfet_01v8_hvt;
* sizes in um (the sky130 models use .option scale=1.0u).
*
* Source: sky130_iw_sc_hd__detsff_1 (the DETSFF paper, section 2: D driven through the
* clocked passes N1, N2 straight onto the master nodes X1, X2 of the inverted master
* latches M1 = N1 + P1/N4 and M2 = N2 + P2/N3; the slave passes N5, N6 onto S; the output
* inverter P4/N8).  Instance names: X + the paper's device name for every device that
* remains (N1-N6, N8, P1, P2, P4); XT*P are the PMOS partners of detsff_1 (its CHANGES
* C1, C2); XF* are the feedback devices added here, XCK* the clock inverter.
*
* What detsff_1 holds only dynamically: X1 while N1 is off (CLK = 1) and X2 while N2 is
* off (CLK = 0), on their capacitance ("parasitic capacitance at node X1 serves as a
* temporal storage"); a stopped clock loses Q within microseconds at ff 125 C
* (reports/datasheet_detff.md, Sleep).
*
* CHANGES (static):
*   S1  each master latch gets a clocked feedback inverter from its output back to its
*       master node, on only while that master's pass is off: XF1P (gate Y1) and XF1PC
*       (gate CLKB) from VPWR to X1, XF1NC (gate CLK) and XF1N (gate Y1) from X1 to VGND,
*       on while CLK = 1; XF2* the same for X2, on while CLK = 0.  The feedback is off
*       whenever its master is written, so no device fights a write (the DETSFF paper:
*       the latches need no "extra power to overwrite"); while the master holds, X1 / X2
*       are driven at both levels.  The clocked devices sit next to the master node.
*   S2  the slave restorer P3 is removed: S is always driven, through N6 / XT6P from Y1
*       (CLK = 1) or N5 / XT5P from Y2 (CLK = 0), both static nodes with S1, so P3 only
*       fought each fall of S.
*   Count: 17 - 1 + 8 = 24 transistors.
* Length: every device L 0.18, as tdetff_1: the hvt pull-ups' subthreshold leakage at
*   ff 125 C falls several times from L 0.15 (reports/leakage.md).
* Sizes: passes 0.42/0.42, slave transmission gates N5, N6 0.42 / XT5P, XT6P 0.64; master
*   inverters P1, P2 0.84 / N3, N4 0.55; clock inverter 0.84/0.55; feedback devices 0.42
*   (with 0.64/0.42 masters and clock inverter and 0.42 slave pfets the layout missed the
*   ss 100 C 1.6 V capture read, late: CLK-to-Q 536 ps drive 1, 682 ps drive 2);
*   output inverter inv_2 drive (2.0/1.3, two fingers each).
* @seq dff_dual D=D clk=CLK Q=Q
.subckt sky130_iw_sc_hd__sdetsff_2 D CLK VGND VNB VPB VPWR Q
XCKP CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18
XCKN CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18
XN1 X1 CLKB D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XT1P X1 CLK D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XP1 Y1 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18
XN4 Y1 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18
XF1P F1P Y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XF1PC X1 CLKB F1P VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XF1NC X1 CLK F1N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XF1N F1N Y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN2 X2 CLK D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XT2P X2 CLKB D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XP2 Y2 X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18
XN3 Y2 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18
XF2P F2P Y2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XF2PC X2 CLK F2P VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XF2NC X2 CLKB F2N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XF2N F2N Y2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN6 S CLK Y1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XT6P S CLKB Y1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.18
XN5 S CLKB Y2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XT5P S CLK Y2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.18
XP4 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.18 nf=2
XN8 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.18 nf=2
.ends
