* sky130_iw_sc_hd__tdetff_2 -- transmission-gate dual-edge-triggered flip-flop
*   with PMOS keepers (T_DETFF), drive 2 (output inverter 2x).  Q takes the value D had at every
*   rising AND every falling edge of CLK.
* Library sky130_iw_sc_hd (item-weave).  Hand-written transistor netlist.
* Devices: pull-downs sky130_fd_pr__nfet_01v8, pull-ups sky130_fd_pr__pfet_01v8_hvt;
* sizes in um (the sky130 models use .option scale=1.0u).
*
* Source: the T-DETFF paper ("Multi-Threshold Based Low Power Dual Edge Triggered
* Flip-Flop"), section 2.3 (the circuit), Table 1 ("18" transistors) and section III
* (the paper's 130 nm simulation, 1.2 V).  Fig. 2.3(a) is not in the text; reconstructed
* from the description in section 2.3.  The paper names no devices; names here are ours.
*
* Reconstruction, with ASSUMPTIONS marked A:
*   Two data paths ("dual data path"), each = input transmission gate, storage
*   node, "combined PMOS and an inverter" keeper, output transmission gate:
*   upper path (captures at the rising edge):
*     TG1 (XTG1N gate CLKB, XTG1P gate CLK): D -> X1, open while CLK = 0
*     XI1P/XI1N: inverter X1 -> X1B
*     XK1: PMOS keeper, gate X1B, pulls X1 to VPWR when X1 is high
*     TG3 (XTG3N gate CLK, XTG3P gate CLKB): X1B -> QB, open while CLK = 1
*   lower path (captures at the falling edge): TG2 (open while CLK = 1), X2,
*     XI2P/XI2N -> X2B, keeper XK2, TG4 X2B -> QB (open while CLK = 0).
*   A1: the "NOT gate" of the keeper is also the path's output buffer (its
*       output X1B/X2B feeds the output transmission gate).
*   A2: QB (the merged output of TG3/TG4) goes through an output inverter
*       XOP/XON to Q, so Q = D (non-inverting), 2 T.
*   A3: CLK bar comes from an internal clock inverter XCKP/XCKN, 2 T.
*   Count: 4 TG x 2 + 2 inverters x 2 + 2 keepers + output inverter 2 +
*   clock inverter 2 = 18, the paper's count; so the paper's 18 is taken to
*   include the clock inverter.
*   As the paper says, a low on X1/X2 is held only dynamically (keeper off);
*   a high is held statically by the keeper.
*
* CHANGES for SKY130: none in topology.  Keepers XK1/XK2 are 0.42 x L 0.5
*   (weak, so the input transmission gate overwrites a kept high; longer L
*   also lowers leakage).  Passes at all three corners (bench/detff/run.py,
*   reports/detff_schematic.md).
* Sizes: transmission gates 0.42/0.42; path inverters 0.64/0.42; output
* inverter inv_2 drive (2.0/1.3, 2 fingers).
* Length: L 0.18 on every 0.15 device (leakage study, all_L0.18) was tried on the extracted layout
*   (make datasheet): leakage fell (ff 125 C worst state ~0.3 nA), but ss 100 C 1.6 V acceptance
*   failed late (CLK-to-Q at ss 556 ps; Q must be at 80 % VDD 562 ps after the edge), so L stays 0.15.
* @seq dff_dual D=D clk=CLK Q=Q
.subckt sky130_iw_sc_hd__tdetff_2 D CLK VGND VNB VPB VPWR Q
XCKP CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XCKN CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTG1N X1 CLKB D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTG1P X1 CLK D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI1P X1B X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XI1N X1B X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK1 X1 X1B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
XTG3N QB CLK X1B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTG3P QB CLKB X1B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XTG2N X2 CLK D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTG2P X2 CLKB D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI2P X2B X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XI2N X2B X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK2 X2 X2B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
XTG4N QB CLKB X2B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTG4P QB CLK X2B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XOP Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 nf=2
XON Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2
.ends
