# Test block iw_block (sky130hd, ORFS)

Summary and table written by `make block-check` (scripts/block_check.py --report).

- Our cells (14): aoi21_1, buf_1, detsff_1, detsff_2, dlxtp_1, inv_1, inv_2, inv_4, mux2i_1, nand2_1, nand3_1, nor2_1, tdetff_1, tdetff_2
- Kit cells: clkbuf_8 x3, clkdlybuf4s50_1 x23, clkinv_1 x1, dfxtp_1 x23, dlygate4sd3_1 x4, inv_12 x1
- Liberty of our cells: project (`sky130_iw_sc_hd__tt_025C_1v80.lib`)
- LEF: `lib/sky130_iw_sc_hd.lef`; GDS: `build/gds/sky130_iw_sc_hd.gds`
- Die 100 x 100 um, core 80 x 80 um; design area 1099.0 um^2, utilization 18.0 %
- Flow time (NUM_CORES=1): synth 3.8 s, floorplan 5.6 s, place 6.8 s, cts 3.9 s, route 27.0 s, finish 6.9 s; total 53.9 s

| check | result | detail | time |
|---|---|---|---|
| route | PASS | detailed route: final violations 0, 5_route_drc.rpt markers 0 | 0.0 s |
| cells | PASS | 14 sky130_iw_sc_hd instances in 6_final.v for 14 cells | 0.0 s |
| sta | PASS | worst slack setup 3.770 ns, hold 0.092 ns, TNS 0.000; 38 arcs of 14 instances checked, 41 pins on constrained paths | 0.4 s |
| magic_drc | PASS | Magic drc(full): 0 error tiles | 1.4 s |
| klayout_drc | PASS | KLayout sky130A_mr.drc (feol beol offgrid): 0 items | 4.0 s |
| lvs | PASS | netgen: Circuits match uniquely. | 16.9 s |

Commands:

```sh
make lib            # build/gds/*.gds, lib/sky130_iw_sc_hd.lef
make block          # flow: synth, floorplan (tap, PDN), place, CTS, route, finish -> build/block
make block-check    # checks above (reuses the run when its inputs are unchanged)
.venv/bin/python -m pytest tests/test_block.py   # checks + damaged-LEF negative control
```
