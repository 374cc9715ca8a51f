# Sign-off of sky130_iw_sc_hd

Produced by `.venv/bin/python scripts/signoff_report.py -j 2` (16 cells in 5 versions, 2 parallel jobs, 1194 s wall); the figures: reports/figures/signoff.json.

Per cell: build; DRC with Magic (`drc(full)`) and the kit KLayout deck `sky130A_mr.drc`, each in a tap sandwich and a two-row abutment array with kit neighbours; LVS (Magic extraction, netgen vs cells/*.sp); post-layout simulation (Magic extraction with parasitics, ngspice, vs the Verilog model in Icarus, same vectors: combinational exhaustive, sequential every capture/hold transition) at tt 25 C 1.8 V (C) and ss 100 C 1.6 V (R+C); XOR of diff/poly/li1/met1 against every cell of sky130_fd_sc_hd (kit XOR ok = no kit cell equal).  Seconds = wall time of the cell's checks.

Versions: the library's (hd); `svt`, every pull-up standard-Vt (sky130_iw_sc_hdsvt, Specification S6.1); `lp SELECTION`, the selected pull-downs at L 180 nm (sky130_iw_sc_hdlp, S2.4; selections: stack, keepers, all), each against its own schematic derived from cells/*.sp.

| cell | version | DRC magic | DRC klayout | LVS | sim tt | sim ss | kit XOR | s |
|---|---|---|---|---|---|---|---|---:|
| aoi21_1 | hd | ok | ok | ok | ok | ok | ok | 26 |
| aoi21_1 | svt | ok | ok | ok | ok | ok | ok | 25 |
| aoi21_1 | lp stack | ok | ok | ok | ok | ok | ok | 20 |
| aoi21_1 | lp keepers | ok | ok | ok | ok | ok | ok | 20 |
| aoi21_1 | lp all | ok | ok | ok | ok | ok | ok | 21 |
| buf_1 | hd | ok | ok | ok | ok | ok | ok | 21 |
| buf_1 | svt | ok | ok | ok | ok | ok | ok | 21 |
| buf_1 | lp stack | ok | ok | ok | ok | ok | ok | 21 |
| buf_1 | lp keepers | ok | ok | ok | ok | ok | ok | 20 |
| buf_1 | lp all | ok | ok | ok | ok | ok | ok | 20 |
| detsff_1 | hd | ok | ok | ok | ok | ok | ok | 26 |
| detsff_1 | svt | ok | ok | ok | ok | ok | ok | 27 |
| detsff_1 | lp stack | ok | ok | ok | ok | ok | ok | 29 |
| detsff_1 | lp keepers | ok | ok | ok | ok | ok | ok | 28 |
| detsff_1 | lp all | ok | ok | ok | ok | ok | ok | 28 |
| detsff_2 | hd | ok | ok | ok | ok | ok | ok | 31 |
| detsff_2 | svt | ok | ok | ok | ok | ok | ok | 32 |
| detsff_2 | lp stack | ok | ok | ok | ok | ok | ok | 30 |
| detsff_2 | lp keepers | ok | ok | ok | ok | ok | ok | 29 |
| detsff_2 | lp all | ok | ok | ok | ok | ok | ok | 29 |
| dlxtp_1 | hd | ok | ok | ok | ok | ok | ok | 24 |
| dlxtp_1 | svt | ok | ok | ok | ok | ok | ok | 25 |
| dlxtp_1 | lp stack | ok | ok | ok | ok | ok | ok | 25 |
| dlxtp_1 | lp keepers | ok | ok | ok | ok | ok | ok | 26 |
| dlxtp_1 | lp all | ok | ok | ok | ok | ok | ok | 26 |
| inv_1 | hd | ok | ok | ok | ok | ok | ok | 23 |
| inv_1 | svt | ok | ok | ok | ok | ok | ok | 22 |
| inv_1 | lp stack | ok | ok | ok | ok | ok | ok | 22 |
| inv_1 | lp keepers | ok | ok | ok | ok | ok | ok | 22 |
| inv_1 | lp all | ok | ok | ok | ok | ok | ok | 23 |
| inv_2 | hd | ok | ok | ok | ok | ok | ok | 23 |
| inv_2 | svt | ok | ok | ok | ok | ok | ok | 22 |
| inv_2 | lp stack | ok | ok | ok | ok | ok | ok | 22 |
| inv_2 | lp keepers | ok | ok | ok | ok | ok | ok | 22 |
| inv_2 | lp all | ok | ok | ok | ok | ok | ok | 20 |
| inv_4 | hd | ok | ok | ok | ok | ok | ok | 21 |
| inv_4 | svt | ok | ok | ok | ok | ok | ok | 20 |
| inv_4 | lp stack | ok | ok | ok | ok | ok | ok | 20 |
| inv_4 | lp keepers | ok | ok | ok | ok | ok | ok | 21 |
| inv_4 | lp all | ok | ok | ok | ok | ok | ok | 22 |
| mux2i_1 | hd | ok | ok | ok | ok | ok | ok | 22 |
| mux2i_1 | svt | ok | ok | ok | ok | ok | ok | 22 |
| mux2i_1 | lp stack | ok | ok | ok | ok | ok | ok | 25 |
| mux2i_1 | lp keepers | ok | ok | ok | ok | ok | ok | 25 |
| mux2i_1 | lp all | ok | ok | ok | ok | ok | ok | 27 |
| nand2_1 | hd | ok | ok | ok | ok | ok | ok | 26 |
| nand2_1 | svt | ok | ok | ok | ok | ok | ok | 23 |
| nand2_1 | lp stack | ok | ok | ok | ok | ok | ok | 23 |
| nand2_1 | lp keepers | ok | ok | ok | ok | ok | ok | 21 |
| nand2_1 | lp all | ok | ok | ok | ok | ok | ok | 22 |
| nand3_1 | hd | ok | ok | ok | ok | ok | ok | 22 |
| nand3_1 | svt | ok | ok | ok | ok | ok | ok | 22 |
| nand3_1 | lp stack | ok | ok | ok | ok | ok | ok | 22 |
| nand3_1 | lp keepers | ok | ok | ok | ok | ok | ok | 22 |
| nand3_1 | lp all | ok | ok | ok | ok | ok | ok | 21 |
| nor2_1 | hd | ok | ok | ok | ok | ok | ok | 21 |
| nor2_1 | svt | ok | ok | ok | ok | ok | ok | 21 |
| nor2_1 | lp stack | ok | ok | ok | ok | ok | ok | 22 |
| nor2_1 | lp keepers | ok | ok | ok | ok | ok | ok | 23 |
| nor2_1 | lp all | ok | ok | ok | ok | ok | ok | 23 |
| sdetsff_1 | hd | ok | ok | ok | ok | ok | ok | 52 |
| sdetsff_1 | svt | ok | ok | ok | ok | ok | ok | 52 |
| sdetsff_1 | lp stack | ok | ok | ok | ok | ok | ok | 53 |
| sdetsff_1 | lp keepers | ok | ok | ok | ok | ok | ok | 52 |
| sdetsff_1 | lp all | ok | ok | ok | ok | ok | ok | 52 |
| sdetsff_2 | hd | ok | ok | ok | ok | ok | ok | 75 |
| sdetsff_2 | svt | ok | ok | ok | ok | ok | ok | 71 |
| sdetsff_2 | lp stack | ok | ok | ok | ok | ok | ok | 71 |
| sdetsff_2 | lp keepers | ok | ok | ok | ok | ok | ok | 71 |
| sdetsff_2 | lp all | ok | ok | ok | ok | ok | ok | 71 |
| tdetff_1 | hd | ok | ok | ok | ok | ok | ok | 36 |
| tdetff_1 | svt | ok | ok | ok | ok | ok | ok | 37 |
| tdetff_1 | lp stack | ok | ok | ok | ok | ok | ok | 37 |
| tdetff_1 | lp keepers | ok | ok | ok | ok | ok | ok | 37 |
| tdetff_1 | lp all | ok | ok | ok | ok | ok | ok | 37 |
| tdetff_2 | hd | ok | ok | ok | ok | ok | ok | 31 |
| tdetff_2 | svt | ok | ok | ok | ok | ok | ok | 32 |
| tdetff_2 | lp stack | ok | ok | ok | ok | ok | ok | 31 |
| tdetff_2 | lp keepers | ok | ok | ok | ok | ok | ok | 30 |
| tdetff_2 | lp all | ok | ok | ok | ok | ok | ok | 30 |

All checks pass.
