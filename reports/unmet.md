# Items not yet built or met

Written by `itemweave unmet --write` (`make unmet`) from `targets.toml` (every item of the specification, docs/references/SPECIFICATION.md, named by a target) and `reports/figures/*.json` (what the measuring commands measured). Do not edit by hand: a row leaves this list only when its item is built and its command measures it inside its limit. `make test` prints this list at its end; `make release` refuses while it holds a row.

UNMET: 166 of 516 items

| target | item | measured | limit | what | spec | command | report |
|---|---|---|---|---|---|---|---|
| no-process-literal | tests/test_geometry.py::test_no_process_number_in_code | not built: no test tests/test_geometry.py::test_no_process_number_in_code | present, passing in make test | no process number as a literal in the generator's code: every number from the rule table, with rule ID and source | S1.5 | `make test` | tests/ |
| any-netlist-30t | tests/test_cells.py::test_netlists_up_to_30_transistors | not built: no test tests/test_cells.py::test_netlists_up_to_30_transistors | present, passing in make test | any netlist of up to 30 transistors of the S1.4 devices becomes a clean cell (both DRC decks, LVS) | S2.3 | `make test` | tests/ |
| bad-input-one-line | tests/test_build.py::test_unroutable_netlist_one_line_no_output | not built: no test tests/test_build.py::test_unroutable_netlist_one_line_no_output | present, passing in make test | bad input (syntax, unknown device, rule violation, unroutable net, missing file): one line naming file, line and problem; nothing half-written | S2.5 | `make test` | tests/ |
| bad-input-one-line | tests/test_build.py::test_missing_file_one_line_no_output | not built: no test tests/test_build.py::test_missing_file_one_line_no_output | present, passing in make test | bad input (syntax, unknown device, rule violation, unroutable net, missing file): one line naming file, line and problem; nothing half-written | S2.5 | `make test` | tests/ |
| byte-identical | tests/test_liberty.py::test_liberty_regenerates_byte_identical | not built: no test tests/test_liberty.py::test_liberty_regenerates_byte_identical | present, passing in make test | the same inputs give byte-identical GDS, .mag, LEF and Liberty on any machine load | S2.6 | `make test` | tests/ |
| detsff-retention | detsff_2 | not measured | stated | retention of the DETSFF's dynamic node X1: the longest clock half-period that still holds at ff 125 C, stated | S3.6 | `make datasheet` | reports/datasheet_detff.md |
| detff-area | detsff_1 | 1.375 x (27.53 um2 vs 20.02 um2) | <= 1 x | dual-edge flop area / dfxtp_1 | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-area | detsff_2 | 1.5 x (30.03 um2 vs 20.02 um2) | <= 1 x | dual-edge flop area / dfxtp_1 | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-area | tdetff_1 | 1.75 x (35.03 um2 vs 20.02 um2) | <= 1 x | dual-edge flop area / dfxtp_1 | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-area | tdetff_2 | 1.5 x (30.03 um2 vs 20.02 um2) | <= 1 x | dual-edge flop area / dfxtp_1 | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-area | sdetsff_1 | 1.75 x (35.03 um2 vs 20.02 um2) | <= 1 x | dual-edge flop area / dfxtp_1 | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-area | sdetsff_2 | 1.875 x (37.54 um2 vs 20.02 um2) | <= 1 x | dual-edge flop area / dfxtp_1 | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-area | stdetff_1 | 1.75 x (35.03 um2 vs 20.02 um2) | <= 1 x | dual-edge flop area / dfxtp_1 | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-area | stdetff_2 | 1.75 x (35.03 um2 vs 20.02 um2) | <= 1 x | dual-edge flop area / dfxtp_1 | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | detsff_1 ff | Q lost in [CLK=0 D=0 Q=1] at 100 us (ngspice), 4 of 8 states lost | <= 0.5 x | dual-edge flop worst-state steady leakage / dfxtp_1 (tt 25 C, ff 125 C), Q kept | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | detsff_1 tt | 5.533e+05 x (tt 25 C: [CLK=1 D=1 Q=0] 6.28 uA (not settled) (ngspice) vs dfxtp_1 (kit layout) [CLK=1 D=1 Q=0] 11.4 pA (combined); steady with the clock stopped, larger of the two model files; [CLK=1 D=1 Q=0] not settled (+100 % over the last hold, ngspice); 6 of 8 states not settled) | <= 0.5 x | dual-edge flop worst-state steady leakage / dfxtp_1 (tt 25 C, ff 125 C), Q kept | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | detsff_2 ff | Q lost in [CLK=0 D=0 Q=1] at 100 us (ngspice), 4 of 8 states lost | <= 0.5 x | dual-edge flop worst-state steady leakage / dfxtp_1 (tt 25 C, ff 125 C), Q kept | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | detsff_2 tt | 4.049e+05 x (tt 25 C: [CLK=1 D=1 Q=0] 4.6 uA (not settled) (ngspice) vs dfxtp_1 (kit layout) [CLK=1 D=1 Q=0] 11.4 pA (combined); steady with the clock stopped, larger of the two model files; [CLK=1 D=1 Q=0] not settled (+100 % over the last hold, ngspice); 7 of 8 states not settled) | <= 0.5 x | dual-edge flop worst-state steady leakage / dfxtp_1 (tt 25 C, ff 125 C), Q kept | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | tdetff_1 ff | Q lost in [CLK=0 D=1 Q=0] at 100 us (ngspice), 2 of 8 states lost; [CLK=1 D=0 Q=0] not settled (+90 % over the last hold, combined); 2 of 8 states not settled | <= 0.5 x | dual-edge flop worst-state steady leakage / dfxtp_1 (tt 25 C, ff 125 C), Q kept | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | tdetff_1 tt | 7.217e+04 x (tt 25 C: [CLK=0 D=1 Q=0] 820 nA (not settled) (ngspice) vs dfxtp_1 (kit layout) [CLK=1 D=1 Q=0] 11.4 pA (combined); steady with the clock stopped, larger of the two model files; [CLK=0 D=1 Q=0] not settled (+99 % over the last hold, ngspice); 4 of 8 states not settled) | <= 0.5 x | dual-edge flop worst-state steady leakage / dfxtp_1 (tt 25 C, ff 125 C), Q kept | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | tdetff_2 ff | Q lost in [CLK=0 D=1 Q=0] at 100 us (combined), 2 of 8 states lost | <= 0.5 x | dual-edge flop worst-state steady leakage / dfxtp_1 (tt 25 C, ff 125 C), Q kept | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | tdetff_2 tt | Q lost in [CLK=0 D=1 Q=0] at 100 ms (ngspice); [CLK=1 D=1 Q=0] not settled (+100 % over the last hold, ngspice); 3 of 8 states not settled | <= 0.5 x | dual-edge flop worst-state steady leakage / dfxtp_1 (tt 25 C, ff 125 C), Q kept | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | sdetsff_1 tt | 0.6145 x (tt 25 C: [CLK=1 D=0 Q=0] 6.98 pA (combined) vs dfxtp_1 (kit layout) [CLK=1 D=1 Q=0] 11.4 pA (combined); steady with the clock stopped, larger of the two model files) | <= 0.5 x | dual-edge flop worst-state steady leakage / dfxtp_1 (tt 25 C, ff 125 C), Q kept | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | sdetsff_2 tt | 0.6435 x (tt 25 C: [CLK=1 D=0 Q=0] 7.31 pA (combined) vs dfxtp_1 (kit layout) [CLK=1 D=1 Q=0] 11.4 pA (combined); steady with the clock stopped, larger of the two model files) | <= 0.5 x | dual-edge flop worst-state steady leakage / dfxtp_1 (tt 25 C, ff 125 C), Q kept | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | stdetff_1 tt | 0.5672 x (tt 25 C: [CLK=1 D=0 Q=0] 6.44 pA (combined) vs dfxtp_1 (kit layout) [CLK=1 D=1 Q=0] 11.4 pA (combined); steady with the clock stopped, larger of the two model files) | <= 0.5 x | dual-edge flop worst-state steady leakage / dfxtp_1 (tt 25 C, ff 125 C), Q kept | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | stdetff_2 tt | 0.6163 x (tt 25 C: [CLK=1 D=0 Q=0] 7 pA (combined) vs dfxtp_1 (kit layout) [CLK=1 D=1 Q=0] 11.4 pA (combined); steady with the clock stopped, larger of the two model files) | <= 0.5 x | dual-edge flop worst-state steady leakage / dfxtp_1 (tt 25 C, ff 125 C), Q kept | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-energy | detsff_1 | 0.8309 x (73.6 fJ vs 88.5 fJ, tt, data set 01010101) | <= 0.6 x | paper flop energy per captured bit / dfxtp_1 at the same data rate, worst data set, tt | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-energy | detsff_2 | 0.9375 x (83.0 fJ vs 88.5 fJ, tt, data set 01010101) | <= 0.6 x | paper flop energy per captured bit / dfxtp_1 at the same data rate, worst data set, tt | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-energy | tdetff_1 | 1.053 x (93.2 fJ vs 88.5 fJ, tt, data set 01010101) | <= 0.6 x | paper flop energy per captured bit / dfxtp_1 at the same data rate, worst data set, tt | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| detff-energy | tdetff_2 | 0.9631 x (85.3 fJ vs 88.5 fJ, tt, data set 01010101) | <= 0.6 x | paper flop energy per captured bit / dfxtp_1 at the same data rate, worst data set, tt | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| static-detff-energy | sdetsff_1 | 1.093 x (96.7 fJ vs 88.5 fJ, tt, data set 01010101) | <= 0.8 x | static flop energy per captured bit / dfxtp_1 at the same data rate, worst data set, tt | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| static-detff-energy | sdetsff_2 | 1.197 x (105.9 fJ vs 88.5 fJ, tt, data set 01010101) | <= 0.8 x | static flop energy per captured bit / dfxtp_1 at the same data rate, worst data set, tt | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| static-detff-energy | stdetff_1 | 1.17 x (103.6 fJ vs 88.5 fJ, tt, data set 01010101) | <= 0.8 x | static flop energy per captured bit / dfxtp_1 at the same data rate, worst data set, tt | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| static-detff-energy | stdetff_2 | 1.208 x (106.9 fJ vs 88.5 fJ, tt, data set 01010101) | <= 0.8 x | static flop energy per captured bit / dfxtp_1 at the same data rate, worst data set, tt | S3.8 | `make datasheet` | reports/datasheet_detff.md |
| positive-latch | dlxtp_2 | not built: no cells/sky130_iw_sc_hd__dlxtp_2.sp | <= 0 checks | failing sign-off checks of the positive latch (with its views in lib/) | S4.1 | `make signoff` | reports/signoff.md |
| enable-latch | edlxtp_1 | not built: no cells/sky130_iw_sc_hd__edlxtp_1.sp | <= 0 checks | failing sign-off checks of the enable latch, transparent while GATE and DE (with its views in lib/) | S4.2 | `make signoff` | reports/signoff.md |
| enable-latch | edlxtp_2 | not built: no cells/sky130_iw_sc_hd__edlxtp_2.sp | <= 0 checks | failing sign-off checks of the enable latch, transparent while GATE and DE (with its views in lib/) | S4.2 | `make signoff` | reports/signoff.md |
| rf-1w1r | rf1w1r_1 | not built: no cells/sky130_iw_sc_hd__rf1w1r_1.sp | <= 0 checks | failing sign-off checks of the 1W1R register-file bit (with its views in lib/) | S4.3 | `make signoff` | reports/signoff.md |
| rf-1w1r | rf1w1r_2 | not built: no cells/sky130_iw_sc_hd__rf1w1r_2.sp | <= 0 checks | failing sign-off checks of the 1W1R register-file bit (with its views in lib/) | S4.3 | `make signoff` | reports/signoff.md |
| rf-1w2r | rf1w2r_1 | not built: no cells/sky130_iw_sc_hd__rf1w2r_1.sp | <= 0 checks | failing sign-off checks of the 1W2R register-file bit (with its views in lib/) | S4.4 | `make signoff` | reports/signoff.md |
| rf-1w2r | rf1w2r_2 | not built: no cells/sky130_iw_sc_hd__rf1w2r_2.sp | <= 0 checks | failing sign-off checks of the 1W2R register-file bit (with its views in lib/) | S4.4 | `make signoff` | reports/signoff.md |
| write-word-driver | wwdrv_1 | not built: no cells/sky130_iw_sc_hd__wwdrv_1.sp | <= 0 checks | failing sign-off checks of the write-word driver (with its views in lib/) | S4.5 | `make signoff` | reports/signoff.md |
| write-word-driver | wwdrv_2 | not built: no cells/sky130_iw_sc_hd__wwdrv_2.sp | <= 0 checks | failing sign-off checks of the write-word driver (with its views in lib/) | S4.5 | `make signoff` | reports/signoff.md |
| read-column-buffer | rcbuf_1 | not built: no cells/sky130_iw_sc_hd__rcbuf_1.sp | <= 0 checks | failing sign-off checks of the read-column buffer (with its views in lib/) | S4.6 | `make signoff` | reports/signoff.md |
| read-column-buffer | rcbuf_2 | not built: no cells/sky130_iw_sc_hd__rcbuf_2.sp | <= 0 checks | failing sign-off checks of the read-column buffer (with its views in lib/) | S4.6 | `make signoff` | reports/signoff.md |
| array-walking-ones | - | not built: no `make latch8x8` yet | <= 0 bits | bits wrong in the 8x8 latch array's walking-ones read and write (OpenROAD-routed, ngspice on its extraction), per corner (tt, ss) | S4.7 | `make latch8x8` | reports/latch8x8.md |
| rf-bit-area | rf1w1r_1 | not built: no cells/sky130_iw_sc_hd__rf1w1r_1.sp | <= 20 um2 | 1W1R register-file bit area | S4.9 | `make bench` | reports/area.md |
| array-area | - | not built: no `make latch8x8` yet | <= 0.7 x | 8x8 array area per bit / the same array of kit cells (dlxtp_1 + ebufn_2 per bit) through the same flow | S4.9 | `make latch8x8` | reports/latch8x8.md |
| array-leakage | - | not built: no `make latch8x8` yet | <= 0.5 x | 8x8 array sleep leakage / the same array of kit cells on the same bench | S4.9 | `make latch8x8` | reports/latch8x8.md |
| rom-bit | romc_1 | not built: no cells/sky130_iw_sc_hd__romc_1.sp | <= 0 checks | failing sign-off checks of the ROM bit's two contact-option layouts, each against its own schematic (with views) | S5.1 | `make signoff` | reports/signoff.md |
| rom-bit | romn_1 | not built: no cells/sky130_iw_sc_hd__romn_1.sp | <= 0 checks | failing sign-off checks of the ROM bit's two contact-option layouts, each against its own schematic (with views) | S5.1 | `make signoff` | reports/signoff.md |
| rom-column-read | - | not built: no `make rom-cam` yet | <= 0 bits | bits read wrong by a ROM column (tt, ss 100 C 1.6 V, ff 125 C; bit-line swing stated) | S5.2 | `make rom-cam` | reports/rom_cam.md |
| cam-bit | cambit_1 | not built: no cells/sky130_iw_sc_hd__cambit_1.sp | <= 0 checks | failing sign-off checks of the NOR-match CAM bit (with its views in lib/) | S5.3 | `make signoff` | reports/signoff.md |
| match-line-keeper | mlpre_1 | not built: no cells/sky130_iw_sc_hd__mlpre_1.sp | <= 0 checks | failing sign-off checks of the match-line precharge and keeper cell (with its views in lib/) | S5.4 | `make signoff` | reports/signoff.md |
| match-line-keeper | mlpre_2 | not built: no cells/sky130_iw_sc_hd__mlpre_2.sp | <= 0 checks | failing sign-off checks of the match-line precharge and keeper cell (with its views in lib/) | S5.4 | `make signoff` | reports/signoff.md |
| cam-keeper-margin | - | not built: no `make rom-cam` yet | <= 0 cases | keeper-margin cases failed (mismatch discharges, charge sharing does not, full match holds) at their hardest corners; sizing window stated | S5.5 | `make rom-cam` | reports/rom_cam.md |
| rom-cam-planted | - | not built: no `make rom-cam` yet | <= 0 faults | planted faults not caught by their bench (the ROM's contact option inverted; the keeper too strong) | S5.6 | `make rom-cam` | reports/rom_cam.md |
| hvt-below-svt | detsff_1 tt | 2 states ([CLK=0 D=0 Q=0] hvt 244 nA is not below svt 64.9 nA; [CLK=1 D=0 Q=0] hvt 263 nA is not below svt 73.4 nA (not settled)) | <= 0 states | states where the library's (hvt) figure is not below its svt version's, settled or still drifting (tt 25 C, ff 125 C) | S6.2 | `make leakage` | reports/leakage.md |
| hvt-below-svt | detsff_2 tt | 2 states ([CLK=0 D=0 Q=0] hvt 241 nA is not below svt 63.8 nA; [CLK=1 D=0 Q=0] hvt 247 nA is not below svt 66.8 nA (not settled)) | <= 0 states | states where the library's (hvt) figure is not below its svt version's, settled or still drifting (tt 25 C, ff 125 C) | S6.2 | `make leakage` | reports/leakage.md |
| hvt-below-svt | tdetff_2 tt | 2 states ([CLK=0 D=0 Q=0] hvt 356 nA is not below svt 125 nA; [CLK=1 D=0 Q=0] hvt 330 nA is not below svt 111 nA (not settled)) | <= 0 states | states where the library's (hvt) figure is not below its svt version's, settled or still drifting (tt 25 C, ff 125 C) | S6.2 | `make leakage` | reports/leakage.md |
| lef-antenna | tests/test_views.py::test_lef_antenna_within_1pct_of_independent | not built: no test tests/test_views.py::test_lef_antenna_within_1pct_of_independent | present, passing in make test | LEF with ANTENNAGATEAREA / ANTENNADIFFAREA per pin, within 1 % of an independent computation | S7.1 | `make test` | tests/ |
| sleep-corners | lib/sky130_iw_sc_hd__tt_100C_1v80.lib | not built: lib/sky130_iw_sc_hd__tt_100C_1v80.lib missing | present, passing in make test | Liberty at the sleep and low-voltage corners tt_100C_1v80, ff_100C_1v95, ss_n40C_1v60 | S7.5 | `make lib` | lib/ |
| sleep-corners | lib/sky130_iw_sc_hd__ff_100C_1v95.lib | not built: lib/sky130_iw_sc_hd__ff_100C_1v95.lib missing | present, passing in make test | Liberty at the sleep and low-voltage corners tt_100C_1v80, ff_100C_1v95, ss_n40C_1v60 | S7.5 | `make lib` | lib/ |
| sleep-corners | lib/sky130_iw_sc_hd__ss_n40C_1v60.lib | not built: lib/sky130_iw_sc_hd__ss_n40C_1v60.lib missing | present, passing in make test | Liberty at the sleep and low-voltage corners tt_100C_1v80, ff_100C_1v95, ss_n40C_1v60 | S7.5 | `make lib` | lib/ |
| cdl-netlist | lib/sky130_iw_sc_hd.spice | not built: lib/sky130_iw_sc_hd.spice missing | present, passing in make test | a SPICE/CDL netlist of the library made from the LVS schematics, used by the block LVS | S7.6 | `make lib` | lib/ |
| cell-pictures | tests/test_views.py::test_every_cell_has_a_picture | not built: no test tests/test_views.py::test_every_cell_has_a_picture | present, passing in make test | a picture of every cell's layout, from one make target | S7.7 | `make test` | tests/ |
| ci-time-60min | - | not built: no `make ci-cost` yet | <= 3600 s | make test on 2 CPUs (taskset, fresh clone, empty HOME), wall time | S8.9 | `make ci-cost` | reports/ci_cost.md |
| gates-both-sides | tests/test_gates.py::test_every_gate_has_both_sides | not built: no test tests/test_gates.py::test_every_gate_has_both_sides | present, passing in make test | a list of every gate with its cases just inside and just past its limit, and one failing item among passing ones | S8.10 | `make test` | tests/ |
| block-clock-uncertainty | tests/test_block.py::test_block_timing_spec | not built: no test tests/test_block.py::test_block_timing_spec | present, passing in make test | each block's SDC: clock uncertainty setup 0.20 ns, hold 0.05 ns | S9.1 | `make test` | tests/ |
| block-io-delay | tests/test_block.py::test_block_timing_spec | not built: no test tests/test_block.py::test_block_timing_spec | present, passing in make test | each block's SDC: input and output delay 20 % of the clock period | S9.2 | `make test` | tests/ |
| block-transition-load | tests/test_block.py::test_block_timing_spec | not built: no test tests/test_block.py::test_block_timing_spec | present, passing in make test | each block's SDC: input transition 0.10 ns, output load 0.010 pF | S9.3 | `make test` | tests/ |
| block-derate | tests/test_block.py::test_block_timing_spec | not built: no test tests/test_block.py::test_block_timing_spec | present, passing in make test | each block's timing derate, cells and nets: late 1.05, early 0.95 | S9.4 | `make test` | tests/ |
| block-limits | tests/test_block.py::test_block_timing_spec | not built: no test tests/test_block.py::test_block_timing_spec | present, passing in make test | each block's max transition 1.5 ns, max fanout 10, max capacitance from each Liberty pin | S9.5 | `make test` | tests/ |
| block-corners | tests/test_block.py::test_block_timing_spec | not built: no test tests/test_block.py::test_block_timing_spec | present, passing in make test | each block's corner / Liberty / RC triples: tt, ss, ff with their Liberty and OpenRCX rules | S9.6 | `make test` | tests/ |
| block-checks | tests/test_block.py::test_sta_three_corners | not built: no test tests/test_block.py::test_sta_three_corners | present, passing in make test | setup at tt and ss, hold at tt and ff met; no max transition, capacitance or fanout violation | S9.7 | `make test` | tests/ |
| multibit-detff | mdetff2_1 | not built: no cells/sky130_iw_sc_hd__mdetff2_1.sp | <= 0 checks | failing sign-off checks of the multi-bit dual-edge flops (2 and 4 bits, shared clock buffering; with views) | S10.1 | `make signoff` | reports/signoff.md |
| multibit-detff | mdetff2_2 | not built: no cells/sky130_iw_sc_hd__mdetff2_2.sp | <= 0 checks | failing sign-off checks of the multi-bit dual-edge flops (2 and 4 bits, shared clock buffering; with views) | S10.1 | `make signoff` | reports/signoff.md |
| multibit-detff | mdetff4_1 | not built: no cells/sky130_iw_sc_hd__mdetff4_1.sp | <= 0 checks | failing sign-off checks of the multi-bit dual-edge flops (2 and 4 bits, shared clock buffering; with views) | S10.1 | `make signoff` | reports/signoff.md |
| multibit-detff | mdetff4_2 | not built: no cells/sky130_iw_sc_hd__mdetff4_2.sp | <= 0 checks | failing sign-off checks of the multi-bit dual-edge flops (2 and 4 bits, shared clock buffering; with views) | S10.1 | `make signoff` | reports/signoff.md |
| multibit-area | mdetff2_1 | not built: no cells/sky130_iw_sc_hd__mdetff2_1.sp | <= 0.8 x | multi-bit flop area per bit / the single-bit static flop's | S10.1 | `make datasheet` | reports/datasheet_detff.md |
| multibit-area | mdetff2_2 | not built: no cells/sky130_iw_sc_hd__mdetff2_2.sp | <= 0.8 x | multi-bit flop area per bit / the single-bit static flop's | S10.1 | `make datasheet` | reports/datasheet_detff.md |
| multibit-area | mdetff4_1 | not built: no cells/sky130_iw_sc_hd__mdetff4_1.sp | <= 0.8 x | multi-bit flop area per bit / the single-bit static flop's | S10.1 | `make datasheet` | reports/datasheet_detff.md |
| multibit-area | mdetff4_2 | not built: no cells/sky130_iw_sc_hd__mdetff4_2.sp | <= 0.8 x | multi-bit flop area per bit / the single-bit static flop's | S10.1 | `make datasheet` | reports/datasheet_detff.md |
| multibit-clock-energy | mdetff2_1 | not built: no cells/sky130_iw_sc_hd__mdetff2_1.sp | <= 0.8 x | multi-bit flop clock energy per bit / the single-bit static flop's | S10.1 | `make datasheet` | reports/datasheet_detff.md |
| multibit-clock-energy | mdetff2_2 | not built: no cells/sky130_iw_sc_hd__mdetff2_2.sp | <= 0.8 x | multi-bit flop clock energy per bit / the single-bit static flop's | S10.1 | `make datasheet` | reports/datasheet_detff.md |
| multibit-clock-energy | mdetff4_1 | not built: no cells/sky130_iw_sc_hd__mdetff4_1.sp | <= 0.8 x | multi-bit flop clock energy per bit / the single-bit static flop's | S10.1 | `make datasheet` | reports/datasheet_detff.md |
| multibit-clock-energy | mdetff4_2 | not built: no cells/sky130_iw_sc_hd__mdetff4_2.sp | <= 0.8 x | multi-bit flop clock energy per bit / the single-bit static flop's | S10.1 | `make datasheet` | reports/datasheet_detff.md |
| two-port-array | - | not built: no `make latch8x8` yet | <= 0 bits | bits wrong in the two-port array's walking ones on both read ports (bit-line keepers), per corner (tt, ss) | S10.2 | `make latch8x8` | reports/latch8x8.md |
| lclayout-side-by-side | - | not built: no `make lclayout` yet | stated | lclayout and this tool on the same netlists, side by side in one run (time, area, sign-off), stated | S10.3 | `make lclayout` | reports/lclayout.md |
| cell-area | aoi21_1 | 1.5 x (7.51 um2 vs a21oi_1 5.00 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| cell-area | buf_1 | 1.667 x (6.26 um2 vs buf_1 3.75 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| cell-area | detsff_1 | 1.375 x (27.53 um2 vs dfxtp_1 20.02 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| cell-area | detsff_2 | 1.412 x (30.03 um2 vs dfxtp_2 21.27 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| cell-area | dlxtp_1 | 1.333 x (20.02 um2 vs dlxtp_1 15.01 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| cell-area | inv_2 | 1.667 x (6.26 um2 vs inv_2 3.75 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| cell-area | inv_4 | 1.6 x (10.01 um2 vs inv_4 6.26 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| cell-area | mux2i_1 | 1.375 x (13.76 um2 vs mux2i_1 10.01 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| cell-area | nand2_1 | 1.667 x (6.26 um2 vs nand2_1 3.75 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| cell-area | nand3_1 | 1.5 x (7.51 um2 vs nand3_1 5.00 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| cell-area | nor2_1 | 1.667 x (6.26 um2 vs nor2_1 3.75 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| cell-area | sdetsff_1 | 1.75 x (35.03 um2 vs dfxtp_1 20.02 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| cell-area | sdetsff_2 | 1.765 x (37.54 um2 vs dfxtp_2 21.27 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| cell-area | stdetff_1 | 1.75 x (35.03 um2 vs dfxtp_1 20.02 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| cell-area | stdetff_2 | 1.647 x (35.03 um2 vs dfxtp_2 21.27 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| cell-area | tdetff_1 | 1.75 x (35.03 um2 vs dfxtp_1 20.02 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| cell-area | tdetff_2 | 1.412 x (30.03 um2 vs dfxtp_2 21.27 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | S11.1 | `make bench` | reports/area.md |
| sleep-leakage | aoi21_1 ff | 1.003 x ([A1=1 A2=1 B1=0] 2.83 nA (ngspice) vs a21oi_1 [A1=1 A2=1 B1=0] 2.82 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | aoi21_1 tt | 1 x ([A1=0 A2=0 B1=1] 1.5 pA (combined) vs a21oi_1 [A1=1 A2=0 B1=1] 1.5 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | buf_1 ff | 1.19 x ([A=1] 3.14 nA (ngspice) vs buf_1 [A=0] 2.64 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | buf_1 tt | 1.014 x ([A=1] 1.55 pA (combined) vs buf_1 [A=1] 1.53 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | detsff_1 ff | Q lost in 4 state(s) (first: [CLK=0 D=0 Q=1] lost at 100 us (ngspice)) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | detsff_1 tt | 5.533e+05 x ([CLK=1 D=1 Q=0] 6.28 uA (not settled) (ngspice) vs dfxtp_1 [CLK=1 D=1 Q=0] 11.4 pA; 6 state(s) not settled) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | detsff_2 ff | Q lost in 4 state(s) (first: [CLK=0 D=0 Q=1] lost at 100 us (ngspice)) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | detsff_2 tt | 3.576e+05 x ([CLK=1 D=1 Q=0] 4.6 uA (not settled) (ngspice) vs dfxtp_2 [CLK=1 D=1 Q=0] 12.9 pA; 7 state(s) not settled) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | dlxtp_1 ff | 1.13 x ([GATE=0 D=1 Q=0] 12.7 nA (ngspice) vs dlxtp_1 [GATE=0 D=1 Q=0] 11.2 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | dlxtp_1 tt | 1.433 x ([GATE=0 D=1 Q=1] 9.82 pA (ngspice) vs dlxtp_1 [GATE=0 D=1 Q=0] 6.85 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | inv_1 ff | 1.001 x ([A=1] 2.18 nA (ngspice) vs inv_1 [A=1] 2.18 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | inv_1 tt | 1 x ([A=1] 1.5 pA (combined) vs inv_1 [A=1] 1.5 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | inv_2 ff | 1.001 x ([A=1] 4.33 nA (ngspice) vs inv_2 [A=1] 4.33 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | inv_2 tt | 1 x ([A=1] 3.01 pA (combined) vs inv_2 [A=1] 3.01 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | inv_4 ff | 1.001 x ([A=1] 8.67 nA (ngspice) vs inv_4 [A=1] 8.66 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | inv_4 tt | 1 x ([A=1] 6.02 pA (combined) vs inv_4 [A=1] 6.02 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | mux2i_1 ff | 1.109 x ([A0=0 A1=1 S=1] 6.45 nA (ngspice) vs mux2i_1 [A0=0 A1=1 S=1] 5.82 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | mux2i_1 tt | 0.9846 x ([A0=1 A1=1 S=1] 4.44 pA (combined) vs mux2i_1 [A0=1 A1=1 S=1] 4.51 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | nand2_1 ff | 1.001 x ([A=1 B=1] 4.33 nA (ngspice) vs nand2_1 [A=1 B=1] 4.33 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | nand2_1 tt | 1 x ([A=1 B=1] 3.01 pA (combined) vs nand2_1 [A=1 B=1] 3.01 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | nand3_1 ff | 1.001 x ([A=1 B=1 C=1] 6.51 nA (ngspice) vs nand3_1 [A=1 B=1 C=1] 6.5 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | nand3_1 tt | 1 x ([A=1 B=1 C=1] 4.51 pA (combined) vs nand3_1 [A=1 B=1 C=1] 4.51 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | nor2_1 ff | 1.001 x ([A=0 B=1] 2.18 nA (ngspice) vs nor2_1 [A=0 B=1] 2.17 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | nor2_1 tt | 1 x ([A=0 B=1] 1.5 pA (combined) vs nor2_1 [A=0 B=1] 1.5 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | sdetsff_1 tt | 0.6145 x ([CLK=1 D=0 Q=0] 6.98 pA (combined) vs dfxtp_1 [CLK=1 D=1 Q=0] 11.4 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | sdetsff_2 tt | 0.5683 x ([CLK=1 D=0 Q=0] 7.31 pA (combined) vs dfxtp_2 [CLK=1 D=1 Q=0] 12.9 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | stdetff_1 tt | 0.5672 x ([CLK=1 D=0 Q=0] 6.44 pA (combined) vs dfxtp_1 [CLK=1 D=1 Q=0] 11.4 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | stdetff_2 tt | 0.5443 x ([CLK=1 D=0 Q=0] 7 pA (combined) vs dfxtp_2 [CLK=1 D=1 Q=0] 12.9 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | tdetff_1 ff | Q lost in 2 state(s) (first: [CLK=0 D=1 Q=0] lost at 100 us (ngspice)); 2 state(s) not settled | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | tdetff_1 tt | 7.217e+04 x ([CLK=0 D=1 Q=0] 820 nA (not settled) (ngspice) vs dfxtp_1 [CLK=1 D=1 Q=0] 11.4 pA; 4 state(s) not settled) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | tdetff_2 ff | Q lost in 2 state(s) (first: [CLK=0 D=1 Q=0] lost at 100 us (combined)) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| sleep-leakage | tdetff_2 tt | Q lost in 1 state(s) (first: [CLK=0 D=1 Q=0] lost at 100 ms (ngspice)); 3 state(s) not settled | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | S11.2 | `make leakage` | reports/leakage.md |
| delay-vs-kit | aoi21_1 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | buf_1 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | detsff_1 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | detsff_2 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | dlxtp_1 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | inv_1 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | inv_2 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | inv_4 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | mux2i_1 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | nand2_1 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | nand3_1 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | nor2_1 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | sdetsff_1 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | sdetsff_2 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | stdetff_1 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | stdetff_2 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | tdetff_1 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| delay-vs-kit | tdetff_2 | not built: no `make sizing` yet | <= 1.2 x | worst arc's delay (mid-table) / the kit's same-function cell, at the S11.2 leakage | S11.3 | `make sizing` | reports/leakage_sizing.md |
| gen-time | sdetsff_1 | 6.637 s (24 devices, median CPU time of 3) | <= 1 s | generation time of one cell (up to 24 transistors), median CPU time of 3 runs on one core | S11.4 | `make bench` | reports/area.md |
| gen-time | sdetsff_2 | 10.09 s (24 devices, median CPU time of 3) | <= 1 s | generation time of one cell (up to 24 transistors), median CPU time of 3 runs on one core | S11.4 | `make bench` | reports/area.md |
| gen-time | stdetff_1 | 2.028 s (22 devices, median CPU time of 3) | <= 1 s | generation time of one cell (up to 24 transistors), median CPU time of 3 runs on one core | S11.4 | `make bench` | reports/area.md |
| gen-time | stdetff_2 | 7.211 s (22 devices, median CPU time of 3) | <= 1 s | generation time of one cell (up to 24 transistors), median CPU time of 3 runs on one core | S11.4 | `make bench` | reports/area.md |
| gen-time | tdetff_1 | 2.96 s (18 devices, median CPU time of 3) | <= 1 s | generation time of one cell (up to 24 transistors), median CPU time of 3 runs on one core | S11.4 | `make bench` | reports/area.md |
| char-time-2cpus | library | 1248 s (14 cells x 3 corners, 2 workers on 2 CPUs, cold cache, 2459 s of job time) | <= 900 s | characterization of the whole library at every corner, cold cache, 2 workers on 2 CPUs, wall time | S11.5 | `make liberty-bench` | reports/characterization.md |
| blocks-share | - | not built: no `make blocks` yet | >= 0.5 x | real synthesized blocks, nothing dont_use: share of standard-cell instances from this library | S11.6 | `make blocks` | reports/blocks.md |
| blocks-area | - | not built: no `make blocks` yet | <= 1 x | real synthesized blocks: area / the same block on the kit alone | S11.6 | `make blocks` | reports/blocks.md |
| blocks-leakage | - | not built: no `make blocks` yet | <= 0.5 x | real synthesized blocks: sleep leakage / the same block on the kit alone | S11.6 | `make blocks` | reports/blocks.md |
| ci-time-2cpus | - | not built: no `make ci-cost` yet | <= 1800 s | make test on 2 CPUs (taskset, fresh clone, empty HOME), wall time | S11.7 | `make ci-cost` | reports/ci_cost.md |
