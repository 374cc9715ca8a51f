* test case: a static dual-edge flip-flop of 24 transistors whose narrowest placement does not route
* @seq dff_dual D=D clk=CLK Q=Q
.subckt sky130_iw_sc_hd__sdetsff_1 D CLK VGND VNB VPB VPWR Q
XCKP CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.18
XCKN CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN1 X1 CLKB D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XT1P X1 CLK D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XP1 Y1 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.18
XN4 Y1 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XF1P F1P Y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XF1PC X1 CLKB F1P VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XF1NC X1 CLK F1N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XF1N F1N Y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN2 X2 CLK D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XT2P X2 CLKB D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XP2 Y2 X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.18
XN3 Y2 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XF2P F2P Y2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XF2PC X2 CLK F2P VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XF2NC X2 CLKB F2N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XF2N F2N Y2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN6 S CLK Y1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XT6P S CLKB Y1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN5 S CLKB Y2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XT5P S CLK Y2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XP4 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18
XN8 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
.ends
