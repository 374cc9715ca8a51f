* sky130_iw_sc_hd__stdetff_1 -- static transmission-gate dual-edge-triggered flip-flop
*   (the T-DETFF family, every storage node held statically), drive 1.  Q takes the
*   value D had at every rising AND every falling edge of CLK, and keeps it for as long
*   as the clock is stopped, at either level (Specification S3.3).
* Library sky130_iw_sc_hd (item-weave).  Hand-written transistor netlist.
* Devices: pull-downs sky130_fd_pr__nfet_01v8, pull-ups sky130_fd_pr__pfet_01v8_hvt;
* sizes in um (the sky130 models use .option scale=1.0u).
*
* Source: sky130_iw_sc_hd__tdetff_1 (the T-DETFF paper, section 2.3: two data paths, each
* an input transmission gate, a storage node, a keeper made of "combined PMOS and an
* inverter", and an output transmission gate).  Device names are those of tdetff_1 for
* every device that remains (the paper names none).
*
* What tdetff_1 holds only dynamically: a low on X1 (X2) while its input gate is closed;
* the PMOS keeper XK1 (XK2) holds only a high.  A stopped clock then loses Q within
* microseconds at ff 125 C (reports/datasheet_detff.md, Sleep).
*
* CHANGE (static):
*   S1  each storage node gets a clocked pull-down keeper: XK1N (gate X1B, the keeper's
*       inverter output) in series with XK1C (gate CLK) from X1 to VGND, on only while
*       the input gate TG1 is closed (CLK = 1); XK2N / XK2C (gate CLKB) for X2.  While a
*       path writes, its pull-down keeper is off, so it never fights the write (an
*       unclocked nfet keeper does: CLK-to-Q +24 % and power x2.4 in a study on tdetff_1);
*       while the path holds, it holds a low statically, and XK1 / XK2 hold a high.
*       The PMOS keepers stay as in the paper, weak and unclocked, so writing a low still
*       overrides a kept high through the input gate, as in tdetff_1; but at L 0.8, not the
*       paper's 0.5 (S2 below).
*   S2  PMOS keepers XK1 / XK2 0.42 x L 0.8 instead of L 0.5: the kit's combined model file
*       has a broken bin for pfet_01v8_hvt W 0.42 at L 0.4-0.6 at ss (100 C, 1.6 V): at L 0.5
*       an off keeper draws 439 nA and an on one 52 uA (the ngspice file: 100 fA, 8.8 uA;
*       reports/leakage.md, Models), and L 0.45 / 0.6 stop its parameter check.  With L 0.5
*       the Liberty's ss leakage of this cell was 1372 nW in the states holding two lows.
*       At L 0.8 both files agree (off 0.16 / 0.11 pA, on 6.6 / 5.7 uA at ss): a weaker
*       keeper, still four decades above the leakage it holds against, and the cell keeps
*       its width (L 1.0 cost three sites).
*   QB is always driven through one of the output gates TG3 / TG4 from a static node, and
*   Q by the output inverter: with S1 every node is driven in every CLK / D state.
*   Count: 18 + 4 = 22 transistors.
* Length: every device L 0.18 (the PMOS keepers L 0.8, S2), as tdetff_1: the hvt pull-ups'
*   subthreshold leakage at ff 125 C falls several times from L 0.15 (reports/leakage.md).
* Sizes: transmission gates 0.42/0.42 except the output gates' pfets XTG3P, XTG4P 0.64;
*   path inverters 0.84/0.55; clock inverter 0.84/0.55 (faster at ss than 0.64/0.42, and lower
*   GIDL in the kit's models); pull-down keepers 0.42/0.42 in series;
*   output inverter inv_1 drive (1.0/0.65).
* @seq dff_dual D=D clk=CLK Q=Q
.subckt sky130_iw_sc_hd__stdetff_1 D CLK VGND VNB VPB VPWR Q
XCKP CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18
XCKN CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18
XTG1N X1 CLKB D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XTG1P X1 CLK D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XI1P X1B X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18
XI1N X1B X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18
XK1 X1 X1B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
XK1C X1 CLK K1N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XK1N K1N X1B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XTG3N QB CLK X1B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XTG3P QB CLKB X1B VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.18
XTG2N X2 CLK D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XTG2P X2 CLKB D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XI2P X2B X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18
XI2N X2B X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18
XK2 X2 X2B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
XK2C X2 CLKB K2N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XK2N K2N X2B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XTG4N QB CLKB X2B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XTG4P QB CLK X2B VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.18
XOP Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18
XON Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
.ends
