* sky130_iw_sc_hd__a_1
.subckt sky130_iw_sc_hd__a_1 A Y VGND VNB VPB VPWR
.ends
