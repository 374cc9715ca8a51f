# Test block iw_block (sky130hd, ORFS)

Summary and table written by `make block-check` (scripts/block_check.py --report).

- Our cells (18): aoi21_1, buf_1, detsff_1, detsff_2, dlxtp_1, inv_1, inv_2, inv_4, mux2i_1, nand2_1, nand3_1, nor2_1, sdetsff_1, sdetsff_2, stdetff_1, stdetff_2, tdetff_1, tdetff_2
- Kit cells: clkbuf_8 x5, clkdlybuf4s50_1 x27, clkinv_1 x1, dfxtp_1 x27, dlygate4sd3_1 x8, inv_12 x2, inv_8 x1
- Liberty of our cells: project (`sky130_iw_sc_hd__tt_025C_1v80.lib`)
- LEF: `lib/sky130_iw_sc_hd.lef`; GDS: `build/gds/sky130_iw_sc_hd.gds`
- Die 100 x 100 um, core 80 x 80 um; design area 1456.0 um^2, utilization 23.0 %
- Flow time (NUM_CORES=1): synth 4.2 s, floorplan 6.1 s, place 7.3 s, cts 4.8 s, route 41.1 s, finish 8.8 s; total 72.4 s

| check | result | detail | time |
|---|---|---|---|
| route | PASS | detailed route: final violations 0, 5_route_drc.rpt markers 0 | 0.0 s |
| cells | PASS | 18 sky130_iw_sc_hd instances in 6_final.v for 18 cells | 0.0 s |
| sta | PASS | worst slack setup 3.728 ns, hold 0.086 ns, TNS 0.000; 54 arcs of 18 instances checked, 53 pins on constrained paths | 0.6 s |
| magic_drc | PASS | Magic drc(full): 0 error tiles | 1.9 s |
| klayout_drc | PASS | KLayout sky130A_mr.drc (feol beol offgrid): 0 items | 5.4 s |
| lvs | PASS | netgen: Circuits match uniquely. | 19.4 s |

Commands:

```sh
make lib            # build/gds/*.gds, lib/sky130_iw_sc_hd.lef
make block          # flow: synth, floorplan (tap, PDN), place, CTS, route, finish -> build/block
make block-check    # checks above (reuses the run when its inputs are unchanged)
.venv/bin/python -m pytest tests/test_block.py   # checks + damaged-LEF negative control
```
