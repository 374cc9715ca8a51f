* sky130_iw_sc_hd__b_1
.subckt sky130_iw_sc_hd__b_1 A Y VGND VNB VPB VPWR
.ends
