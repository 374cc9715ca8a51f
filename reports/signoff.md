# Sign-off of sky130_iw_sc_hd

Produced by `.venv/bin/python scripts/signoff_report.py -j 2` (14 cells, 2 parallel jobs, 110 s wall).

Per cell: build; DRC with Magic (`drc(full)`) and the kit KLayout deck `sky130A_mr.drc`, each in a tap sandwich and a two-row abutment array with kit neighbours; LVS (Magic extraction, netgen vs cells/*.sp); post-layout simulation (Magic extraction with parasitics, ngspice, vs the Verilog model in Icarus, same vectors: combinational exhaustive, sequential every capture/hold transition) at tt 25 C 1.8 V (C) and ss 100 C 1.6 V (R+C); XOR of diff/poly/li1/met1 against every cell of sky130_fd_sc_hd (kit XOR ok = no kit cell equal).  Seconds = wall time of the cell's checks.

| cell | DRC magic | DRC klayout | LVS | sim tt | sim ss | kit XOR | s |
|---|---|---|---|---|---|---|---:|
| aoi21_1 | ok | ok | ok | ok | ok | ok | 15 |
| buf_1 | ok | ok | ok | ok | ok | ok | 16 |
| detsff_1 | ok | ok | ok | ok | ok | ok | 19 |
| detsff_2 | ok | ok | ok | ok | ok | ok | 22 |
| dlxtp_1 | ok | ok | ok | ok | ok | ok | 17 |
| inv_1 | ok | ok | ok | ok | ok | ok | 14 |
| inv_2 | ok | ok | ok | ok | ok | ok | 17 |
| inv_4 | ok | ok | ok | ok | ok | ok | 16 |
| mux2i_1 | ok | ok | ok | ok | ok | ok | 11 |
| nand2_1 | ok | ok | ok | ok | ok | ok | 10 |
| nand3_1 | ok | ok | ok | ok | ok | ok | 12 |
| nor2_1 | ok | ok | ok | ok | ok | ok | 11 |
| tdetff_1 | ok | ok | ok | ok | ok | ok | 19 |
| tdetff_2 | ok | ok | ok | ok | ok | ok | 15 |

All checks pass.
