# Sign-off of sky130_iw_sc_hd

Produced by `.venv/bin/python scripts/signoff_report.py -j 2` (18 cells in 5 versions, 2 parallel jobs, 742 s wall); the figures: reports/figures/signoff.json.

Per cell: build; DRC with Magic (`drc(full)`) and the kit KLayout deck `sky130A_mr.drc`, each in a tap sandwich and a two-row abutment array with kit neighbours; LVS (Magic extraction, netgen vs cells/*.sp); post-layout simulation (Magic extraction with parasitics, ngspice, vs the Verilog model in Icarus, same vectors: combinational exhaustive, sequential every capture/hold transition) at tt 25 C 1.8 V (C) and ss 100 C 1.6 V (R+C); XOR of diff/poly/li1/met1 against every cell of sky130_fd_sc_hd (kit XOR ok = no kit cell equal).  Seconds = wall time of the cell's checks.

Versions: the library's (hd); `svt`, every pull-up standard-Vt (sky130_iw_sc_hdsvt, Specification S6.1); `lp SELECTION`, the selected pull-downs at L 180 nm (sky130_iw_sc_hdlp, S2.4; selections: stack, keepers, all), each against its own schematic derived from cells/*.sp.

| cell | version | DRC magic | DRC klayout | LVS | sim tt | sim ss | kit XOR | s |
|---|---|---|---|---|---|---|---|---:|
| aoi21_1 | hd | ok | ok | ok | ok | ok | ok | 19 |
| aoi21_1 | svt | ok | ok | ok | ok | ok | ok | 20 |
| aoi21_1 | lp stack | ok | ok | ok | ok | ok | ok | 22 |
| aoi21_1 | lp keepers | ok | ok | ok | ok | ok | ok | 23 |
| aoi21_1 | lp all | ok | ok | ok | ok | ok | ok | 17 |
| buf_1 | hd | ok | ok | ok | ok | ok | ok | 17 |
| buf_1 | svt | ok | ok | ok | ok | ok | ok | 12 |
| buf_1 | lp stack | ok | ok | ok | ok | ok | ok | 12 |
| buf_1 | lp keepers | ok | ok | ok | ok | ok | ok | 12 |
| buf_1 | lp all | ok | ok | ok | ok | ok | ok | 12 |
| detsff_1 | hd | ok | ok | ok | ok | ok | ok | 19 |
| detsff_1 | svt | ok | ok | ok | ok | ok | ok | 19 |
| detsff_1 | lp stack | ok | ok | ok | ok | ok | ok | 21 |
| detsff_1 | lp keepers | ok | ok | ok | ok | ok | ok | 21 |
| detsff_1 | lp all | ok | ok | ok | ok | ok | ok | 16 |
| detsff_2 | hd | ok | ok | ok | ok | ok | ok | 16 |
| detsff_2 | svt | ok | ok | ok | ok | ok | ok | 19 |
| detsff_2 | lp stack | ok | ok | ok | ok | ok | ok | 18 |
| detsff_2 | lp keepers | ok | ok | ok | ok | ok | ok | 18 |
| detsff_2 | lp all | ok | ok | ok | ok | ok | ok | 17 |
| dlxtp_1 | hd | ok | ok | ok | ok | ok | ok | 14 |
| dlxtp_1 | svt | ok | ok | ok | ok | ok | ok | 16 |
| dlxtp_1 | lp stack | ok | ok | ok | ok | ok | ok | 16 |
| dlxtp_1 | lp keepers | ok | ok | ok | ok | ok | ok | 17 |
| dlxtp_1 | lp all | ok | ok | ok | ok | ok | ok | 15 |
| inv_1 | hd | ok | ok | ok | ok | ok | ok | 13 |
| inv_1 | svt | ok | ok | ok | ok | ok | ok | 13 |
| inv_1 | lp stack | ok | ok | ok | ok | ok | ok | 13 |
| inv_1 | lp keepers | ok | ok | ok | ok | ok | ok | 12 |
| inv_1 | lp all | ok | ok | ok | ok | ok | ok | 12 |
| inv_2 | hd | ok | ok | ok | ok | ok | ok | 12 |
| inv_2 | svt | ok | ok | ok | ok | ok | ok | 12 |
| inv_2 | lp stack | ok | ok | ok | ok | ok | ok | 12 |
| inv_2 | lp keepers | ok | ok | ok | ok | ok | ok | 13 |
| inv_2 | lp all | ok | ok | ok | ok | ok | ok | 13 |
| inv_4 | hd | ok | ok | ok | ok | ok | ok | 14 |
| inv_4 | svt | ok | ok | ok | ok | ok | ok | 15 |
| inv_4 | lp stack | ok | ok | ok | ok | ok | ok | 16 |
| inv_4 | lp keepers | ok | ok | ok | ok | ok | ok | 16 |
| inv_4 | lp all | ok | ok | ok | ok | ok | ok | 15 |
| mux2i_1 | hd | ok | ok | ok | ok | ok | ok | 15 |
| mux2i_1 | svt | ok | ok | ok | ok | ok | ok | 16 |
| mux2i_1 | lp stack | ok | ok | ok | ok | ok | ok | 14 |
| mux2i_1 | lp keepers | ok | ok | ok | ok | ok | ok | 13 |
| mux2i_1 | lp all | ok | ok | ok | ok | ok | ok | 12 |
| nand2_1 | hd | ok | ok | ok | ok | ok | ok | 11 |
| nand2_1 | svt | ok | ok | ok | ok | ok | ok | 12 |
| nand2_1 | lp stack | ok | ok | ok | ok | ok | ok | 12 |
| nand2_1 | lp keepers | ok | ok | ok | ok | ok | ok | 12 |
| nand2_1 | lp all | ok | ok | ok | ok | ok | ok | 13 |
| nand3_1 | hd | ok | ok | ok | ok | ok | ok | 12 |
| nand3_1 | svt | ok | ok | ok | ok | ok | ok | 12 |
| nand3_1 | lp stack | ok | ok | ok | ok | ok | ok | 12 |
| nand3_1 | lp keepers | ok | ok | ok | ok | ok | ok | 13 |
| nand3_1 | lp all | ok | ok | ok | ok | ok | ok | 14 |
| nor2_1 | hd | ok | ok | ok | ok | ok | ok | 12 |
| nor2_1 | svt | ok | ok | ok | ok | ok | ok | 12 |
| nor2_1 | lp stack | ok | ok | ok | ok | ok | ok | 12 |
| nor2_1 | lp keepers | ok | ok | ok | ok | ok | ok | 12 |
| nor2_1 | lp all | ok | ok | ok | ok | ok | ok | 12 |
| sdetsff_1 | hd | ok | ok | ok | ok | ok | ok | 22 |
| sdetsff_1 | svt | ok | ok | ok | ok | ok | ok | 21 |
| sdetsff_1 | lp stack | ok | ok | ok | ok | ok | ok | 23 |
| sdetsff_1 | lp keepers | ok | ok | ok | ok | ok | ok | 22 |
| sdetsff_1 | lp all | ok | ok | ok | ok | ok | ok | 24 |
| sdetsff_2 | hd | ok | ok | ok | ok | ok | ok | 27 |
| sdetsff_2 | svt | ok | ok | ok | ok | ok | ok | 26 |
| sdetsff_2 | lp stack | ok | ok | ok | ok | ok | ok | 26 |
| sdetsff_2 | lp keepers | ok | ok | ok | ok | ok | ok | 26 |
| sdetsff_2 | lp all | ok | ok | ok | ok | ok | ok | 26 |
| stdetff_1 | hd | ok | ok | ok | ok | ok | ok | 17 |
| stdetff_1 | svt | ok | ok | ok | ok | ok | ok | 17 |
| stdetff_1 | lp stack | ok | ok | ok | ok | ok | ok | 16 |
| stdetff_1 | lp keepers | ok | ok | ok | ok | ok | ok | 17 |
| stdetff_1 | lp all | ok | ok | ok | ok | ok | ok | 17 |
| stdetff_2 | hd | ok | ok | ok | ok | ok | ok | 23 |
| stdetff_2 | svt | ok | ok | ok | ok | ok | ok | 22 |
| stdetff_2 | lp stack | ok | ok | ok | ok | ok | ok | 22 |
| stdetff_2 | lp keepers | ok | ok | ok | ok | ok | ok | 23 |
| stdetff_2 | lp all | ok | ok | ok | ok | ok | ok | 22 |
| tdetff_1 | hd | ok | ok | ok | ok | ok | ok | 16 |
| tdetff_1 | svt | ok | ok | ok | ok | ok | ok | 16 |
| tdetff_1 | lp stack | ok | ok | ok | ok | ok | ok | 16 |
| tdetff_1 | lp keepers | ok | ok | ok | ok | ok | ok | 16 |
| tdetff_1 | lp all | ok | ok | ok | ok | ok | ok | 16 |
| tdetff_2 | hd | ok | ok | ok | ok | ok | ok | 15 |
| tdetff_2 | svt | ok | ok | ok | ok | ok | ok | 15 |
| tdetff_2 | lp stack | ok | ok | ok | ok | ok | ok | 16 |
| tdetff_2 | lp keepers | ok | ok | ok | ok | ok | ok | 15 |
| tdetff_2 | lp all | ok | ok | ok | ok | ok | ok | 15 |

All checks pass.
