* sky130_iw_sc_hd__detsff_2 -- dual-edge-triggered static flip-flop with signal
*   feed-through (DETSFF), drive 2 (output inverter 2x).  Q takes the value D had at every rising
*   AND every falling edge of CLK.
* Library sky130_iw_sc_hd (item-weave).  Hand-written transistor netlist.
* Devices: pull-downs sky130_fd_pr__nfet_01v8, pull-ups sky130_fd_pr__pfet_01v8_hvt;
* sizes in um (the sky130 models use .option scale=1.0u).
*
* Source: the DETSFF paper ("A low-power double-edge triggered static flip-flop
* (DETSFF)"), abstract ("15 transistors", the paper's 180 nm process, 1.8 V) and
* Table 3 (15 transistors).  Figure 4 (the schematic) is not in the text; reconstructed from
* section 2 (RESEARCH METHOD).  Instance names are X + the paper's device name where the paper
* names the device; devices the paper does not name are XCK* (clock inverter)
* and XT*P (PMOS partners added in SKY130, see CHANGES).
*
* Reconstruction (paper text -> netlist), with ASSUMPTIONS marked A:
*   N1: pass D -> X1.  A1: gate CLKB (M1 is written while CLK=0; the text says
*       "N1 is turned OFF" in phase 1 = CLK high).
*   N2: pass D -> X2, gate CLK ("during phase 1 ... N2 is turned ON").
*   P1/N4: inverter X1 -> Y1 (master latch M1 = N1 + P1 + N4, "inverted").
*   P2/N3: inverter X2 -> Y2 (master latch M2 = N2 + P2 + N3).
*   N6: pass Y1 -> S, gate CLK (M1 "coupled to slave" when N6 is ON in phase 1).
*   N5: pass Y2 -> S, gate CLKB ("N5 is turned OFF" in phase 1).
*   A2: slave S = N5, N6 (passes) + P4/N8; P4/N8 is the inverter S -> Q
*       (Q = !S = X, non-inverting from D), and the "static" feedback is a
*       device P3 (and, as published-reconstructed, N7) driven by Q onto S.
*       The names P3, N7 are implied by the paper's numbering, not stated.
*   A3: CLK bar comes from an internal clock inverter (XCKP/XCKN, 2 T); the cell
*       has one clock pin.  The paper names 12 devices (N1-N8, P1-P4 implied);
*       with the clock inverter that is 14.  The text does not say what the
*       15th device of the paper's count is; we could not identify it.
*   X1, X2 stay dynamic (charge on the node while the pass gate is off), as
*       in the paper ("parasitic capacitance at node X1 serves as a temporal
*       storage").
*
* CHANGES for SKY130 (measured with bench/detff/run.py, see
* reports/detff_schematic.md; bench copies in bench/detff/variants/):
*   C1  N1, N2 get PMOS partners XT1P, XT2P (transmission gates).  NMOS-only,
*       X1/X2 charge only to VDD - Vtn(body): 1.04 V at tt/1.8 V, 0.78-0.80 V at
*       ss/1.6 V/100 C, and the master inverters then fall in ~1 ns (v0: fails
*       every corner).
*   C2  N5, N6 get PMOS partners XT5P, XT6P (transmission gates).  With NMOS-only
*       slave passes S reaches 0.78 V at ss and Q does not switch within a half
*       period (v2: tt and ff pass, ss fails).
*   C3  N7 removed; the slave keeper is the PMOS level restorer P3 alone.  S is
*       always driven through one of the two slave transmission gates (CLK or
*       CLKB is always high), so P3 only keeps a full high; a full feedback
*       inverter makes the slave write ratioed (hvt P1 + pass gate against N7)
*       and fails even with both passes as transmission gates (v3: fails all
*       corners with N7 0.42/0.5; v3b with L=2: 440 ps clk-to-Q at tt, fails ss).
*   C4  (detsff_2 only, capture at ss, S3.4) the master pull-ups P1, P2 0.64 -> 0.84 and the
*       slave transmission-gate PMOS XT5P, XT6P 0.42 -> 0.64.  With detsff_1's sizes
*       the 2x output inverter (P4/N8, 3.3 um of gate) on S made S rise (Q fall)
*       too slow: RC-extracted, ss 100 C 1.6 V, 800 Mb/s, 5 fF, 3 of 5 sets
*       "FAIL late" (falling CLK, Q fall 517 ps to 50 %, 585 ps to 20 % VDD against
*       the read at 562 ps).  After: all 5 sets pass at tt, ss, ff; worst CLK-to-Q
*       ss 517 -> 457 ps (now the falling-CLK Q rise, as detsff_1's 458), tt 301 ->
*       286, ff 207 -> 208; worst Q to its 20/80 % level at ss 585 -> 517 ps.  Cell
*       width unchanged (11.04 um).  Mean leakage ff 125 C 1.93 -> 2.32 nA, tt
*       8.9 -> 8.0 pA; worst setup at ss 208 -> 220 ps, hold unchanged (<= 29 ps).
*       P1/P2 only (0.84) also passed but with 17 ps margin at ss (546 ps).
*   Result: 17 transistors including the clock inverter (paper: 15).
*
* Sizes: passes and transmission gates 0.42/0.42 except XT5P, XT6P 0.64 (C4);
* master inverters P1, P2 0.84 / N3, N4 0.42 (C4);
* P3 0.42 x L 1.0 (weak restorer; at L 0.5 it slowed the S fall enough that
* detsff_2 with 20 fF at ss missed the half-period check);
* output inverter P4/N8 inv_2 drive (2.0/1.3, 2 fingers).
* Length: L 0.18 on every 0.15 device (leakage study, all_L0.18) was tried on the extracted layout
*   (make datasheet): leakage fell (ff 125 C worst state ~0.3 nA), but ss 100 C 1.6 V acceptance
*   failed late (CLK-to-Q at ss 555 ps; Q must be at 80 % VDD 562 ps after the edge), so L stays 0.15.
* @seq dff_dual D=D clk=CLK Q=Q
.subckt sky130_iw_sc_hd__detsff_2 D CLK VGND VNB VPB VPWR Q
XCKP CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XCKN CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 X1 CLKB D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1P X1 CLK D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 X2 CLK D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2P X2 CLKB D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP1 Y1 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN4 Y1 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 Y2 X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN3 Y2 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 S CLK Y1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT6P S CLKB Y1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN5 S CLKB Y2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT5P S CLK Y2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP4 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 nf=2
XN8 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2
XP3 S Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
.ends
