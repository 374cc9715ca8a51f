* sky130_iw_sc_hd__inv_1 -- inverter, drive 1.  Y = !A
* Library sky130_iw_sc_hd (item-weave). Hand-written transistor netlist.
* Devices: pull-downs sky130_fd_pr__nfet_01v8, pull-ups sky130_fd_pr__pfet_01v8_hvt,
* L = 0.15 um; sizes in um (the sky130 models use .option scale=1.0u).
* w is the total width of a device; with nf= it is split into nf fingers.
* Sizing: nfet 0.65 / pfet 1.00, the sky130_fd_sc_hd x1 drive strength
* (pfet about 1.5x the nfet to balance hole mobility with the hvt pfet).
.subckt sky130_iw_sc_hd__inv_1 A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
