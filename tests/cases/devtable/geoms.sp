* Input of tests/test_models.py::test_geometries (itemweave.verify.devtable.geometries).
* Every way a fet is written in this project and the kit; the expected set is in the test.
* A commented device must not count: X9 a b c d sky130_fd_pr__nfet_01v8 w=9 l=9
.subckt geoms A B VGND VNB VPB VPWR Y
* extracted (Magic): one line per finger, ad/as/pd/ps
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 as=0.1 pd=1.3 ps=1.3 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 as=0.1 pd=1.3 ps=1.3 w=0.42 l=0.15
X2 Y B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 as=0.1 pd=1.3 ps=1.3 w=0.65 l=0.15
* hand-written cells/*.sp: total width with nf fingers (1.3 / 2 = 0.65: the same as X2)
XNA1 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2
XPB1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
* kit units (sky130_fd_sc_hd.spice): 420000u = 0.42 um; spaces around '='; continuation line
XM3 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w = 420000u
+ l=180000u
* rounded to 1 nm: the same geometry as XPB1
XPB2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.4200004 l=0.5000001
* an M line naming the kit model directly, upper-case parameters
M4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* not a fet
XR1 Y A sky130_fd_pr__res_generic_po w=0.33 l=1.0
.ends
