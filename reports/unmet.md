# Figures not yet met

Written by `itemweave unmet --write` (`make unmet`) from `targets.toml` (the targets) and `reports/figures/*.json` (what the measuring commands measured). Do not edit by hand: a row leaves this list only when its command measures the figure inside its limit. `make test` prints this list at its end; `make release` refuses while it holds a row.

UNMET: 63 of 115 measured items

| target | item | measured | limit | what | issue | command | report |
|---|---|---|---|---|---|---|---|
| cell-area | aoi21_1 | 1.5 x (7.51 um2 vs a21oi_1 5.00 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | 12 (issue 3 aimed at 1.1x) | `make bench` | reports/area.md |
| cell-area | buf_1 | 1.667 x (6.26 um2 vs buf_1 3.75 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | 12 (issue 3 aimed at 1.1x) | `make bench` | reports/area.md |
| cell-area | detsff_1 | 1.375 x (27.53 um2 vs dfxtp_1 20.02 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | 12 (issue 3 aimed at 1.1x) | `make bench` | reports/area.md |
| cell-area | detsff_2 | 1.412 x (30.03 um2 vs dfxtp_2 21.27 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | 12 (issue 3 aimed at 1.1x) | `make bench` | reports/area.md |
| cell-area | dlxtp_1 | 1.333 x (20.02 um2 vs dlxtp_1 15.01 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | 12 (issue 3 aimed at 1.1x) | `make bench` | reports/area.md |
| cell-area | inv_2 | 1.667 x (6.26 um2 vs inv_2 3.75 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | 12 (issue 3 aimed at 1.1x) | `make bench` | reports/area.md |
| cell-area | inv_4 | 1.6 x (10.01 um2 vs inv_4 6.26 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | 12 (issue 3 aimed at 1.1x) | `make bench` | reports/area.md |
| cell-area | mux2i_1 | 1.375 x (13.76 um2 vs mux2i_1 10.01 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | 12 (issue 3 aimed at 1.1x) | `make bench` | reports/area.md |
| cell-area | nand2_1 | 1.667 x (6.26 um2 vs nand2_1 3.75 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | 12 (issue 3 aimed at 1.1x) | `make bench` | reports/area.md |
| cell-area | nand3_1 | 1.5 x (7.51 um2 vs nand3_1 5.00 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | 12 (issue 3 aimed at 1.1x) | `make bench` | reports/area.md |
| cell-area | nor2_1 | 1.667 x (6.26 um2 vs nor2_1 3.75 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | 12 (issue 3 aimed at 1.1x) | `make bench` | reports/area.md |
| cell-area | tdetff_1 | 1.75 x (35.03 um2 vs dfxtp_1 20.02 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | 12 (issue 3 aimed at 1.1x) | `make bench` | reports/area.md |
| cell-area | tdetff_2 | 1.412 x (30.03 um2 vs dfxtp_2 21.27 um2) | <= 1 x | cell area / the kit's cell of the same function and drive (kit LEF SIZE) | 12 (issue 3 aimed at 1.1x) | `make bench` | reports/area.md |
| gen-time | detsff_2 | 1.056 s (17 devices, median CPU time of 3) | <= 1 s | generation time of one cell, median CPU time of 3 runs on one core | 3 | `make bench` | reports/area.md |
| gen-time | tdetff_1 | 4.283 s (18 devices, median CPU time of 3) | <= 1 s | generation time of one cell, median CPU time of 3 runs on one core | 3 | `make bench` | reports/area.md |
| detff-area | detsff_1 | 1.375 x (27.53 um2 vs 20.02 um2) | <= 1 x | dual-edge flop area / dfxtp_1 | 6 | `make datasheet` | reports/datasheet_detff.md |
| detff-area | detsff_2 | 1.5 x (30.03 um2 vs 20.02 um2) | <= 1 x | dual-edge flop area / dfxtp_1 | 6 | `make datasheet` | reports/datasheet_detff.md |
| detff-area | tdetff_1 | 1.75 x (35.03 um2 vs 20.02 um2) | <= 1 x | dual-edge flop area / dfxtp_1 | 6 | `make datasheet` | reports/datasheet_detff.md |
| detff-area | tdetff_2 | 1.5 x (30.03 um2 vs 20.02 um2) | <= 1 x | dual-edge flop area / dfxtp_1 | 6 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | detsff_1 ff | Q lost in [CLK=0 D=0 Q=1] at 100 us (ngspice), 4 of 8 states lost | <= 0.5 x | dual-edge flop leakage / dfxtp_1 in its worst static state (tt 25 C, ff 125 C), Q kept | 6 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | detsff_1 tt | 5.533e+05 x (tt 25 C: [CLK=1 D=1 Q=0] 6.28 uA (not settled) (ngspice) vs dfxtp_1 (kit layout) [CLK=1 D=1 Q=0] 11.4 pA (combined); steady with the clock stopped, larger of the two model files; [CLK=1 D=1 Q=0] not settled (+100 % over the last hold, ngspice); 6 of 8 states not settled) | <= 0.5 x | dual-edge flop leakage / dfxtp_1 in its worst static state (tt 25 C, ff 125 C), Q kept | 6 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | detsff_2 ff | Q lost in [CLK=0 D=0 Q=1] at 100 us (ngspice), 4 of 8 states lost | <= 0.5 x | dual-edge flop leakage / dfxtp_1 in its worst static state (tt 25 C, ff 125 C), Q kept | 6 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | detsff_2 tt | 4.049e+05 x (tt 25 C: [CLK=1 D=1 Q=0] 4.6 uA (not settled) (ngspice) vs dfxtp_1 (kit layout) [CLK=1 D=1 Q=0] 11.4 pA (combined); steady with the clock stopped, larger of the two model files; [CLK=1 D=1 Q=0] not settled (+100 % over the last hold, ngspice); 7 of 8 states not settled) | <= 0.5 x | dual-edge flop leakage / dfxtp_1 in its worst static state (tt 25 C, ff 125 C), Q kept | 6 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | tdetff_1 ff | Q lost in [CLK=0 D=1 Q=0] at 100 us (ngspice), 2 of 8 states lost; [CLK=1 D=0 Q=0] not settled (+90 % over the last hold, combined); 2 of 8 states not settled | <= 0.5 x | dual-edge flop leakage / dfxtp_1 in its worst static state (tt 25 C, ff 125 C), Q kept | 6 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | tdetff_1 tt | 7.217e+04 x (tt 25 C: [CLK=0 D=1 Q=0] 820 nA (not settled) (ngspice) vs dfxtp_1 (kit layout) [CLK=1 D=1 Q=0] 11.4 pA (combined); steady with the clock stopped, larger of the two model files; [CLK=0 D=1 Q=0] not settled (+99 % over the last hold, ngspice); 4 of 8 states not settled) | <= 0.5 x | dual-edge flop leakage / dfxtp_1 in its worst static state (tt 25 C, ff 125 C), Q kept | 6 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | tdetff_2 ff | Q lost in [CLK=0 D=1 Q=0] at 100 us (combined), 2 of 8 states lost | <= 0.5 x | dual-edge flop leakage / dfxtp_1 in its worst static state (tt 25 C, ff 125 C), Q kept | 6 | `make datasheet` | reports/datasheet_detff.md |
| detff-leakage | tdetff_2 tt | Q lost in [CLK=0 D=1 Q=0] at 100 ms (ngspice); [CLK=1 D=1 Q=0] not settled (+100 % over the last hold, ngspice); 3 of 8 states not settled | <= 0.5 x | dual-edge flop leakage / dfxtp_1 in its worst static state (tt 25 C, ff 125 C), Q kept | 6 | `make datasheet` | reports/datasheet_detff.md |
| detff-energy | detsff_1 | 0.8309 x (73.6 fJ vs 88.5 fJ, tt, data set 01010101) | <= 0.6 x | dual-edge flop energy per captured bit / dfxtp_1 at the same data rate, worst data set, tt | 6 | `make datasheet` | reports/datasheet_detff.md |
| detff-energy | detsff_2 | 0.9375 x (83.0 fJ vs 88.5 fJ, tt, data set 01010101) | <= 0.6 x | dual-edge flop energy per captured bit / dfxtp_1 at the same data rate, worst data set, tt | 6 | `make datasheet` | reports/datasheet_detff.md |
| detff-energy | tdetff_1 | 1.053 x (93.2 fJ vs 88.5 fJ, tt, data set 01010101) | <= 0.6 x | dual-edge flop energy per captured bit / dfxtp_1 at the same data rate, worst data set, tt | 6 | `make datasheet` | reports/datasheet_detff.md |
| detff-energy | tdetff_2 | 0.9631 x (85.3 fJ vs 88.5 fJ, tt, data set 01010101) | <= 0.6 x | dual-edge flop energy per captured bit / dfxtp_1 at the same data rate, worst data set, tt | 6 | `make datasheet` | reports/datasheet_detff.md |
| char-time-2cpus | library | 1248 s (14 cells x 3 corners, 2 workers on 2 CPUs, cold cache, 2459 s of job time) | <= 900 s | characterization of the whole library at every corner, cold cache, 2 workers on 2 CPUs, wall time | 5 | `make liberty-bench` | reports/characterization.md |
| sleep-leakage | aoi21_1 ff | 1.003 x ([A1=1 A2=1 B1=0] 2.83 nA (ngspice) vs a21oi_1 [A1=1 A2=1 B1=0] 2.82 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | aoi21_1 tt | 1 x ([A1=0 A2=0 B1=1] 1.5 pA (combined) vs a21oi_1 [A1=1 A2=0 B1=1] 1.5 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | buf_1 ff | 1.19 x ([A=1] 3.14 nA (ngspice) vs buf_1 [A=0] 2.64 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | buf_1 tt | 1.014 x ([A=1] 1.55 pA (combined) vs buf_1 [A=1] 1.53 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | detsff_1 ff | Q lost in 4 state(s) (first: [CLK=0 D=0 Q=1] lost at 100 us (ngspice)) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | detsff_1 tt | 5.533e+05 x ([CLK=1 D=1 Q=0] 6.28 uA (not settled) (ngspice) vs dfxtp_1 [CLK=1 D=1 Q=0] 11.4 pA; 6 state(s) not settled) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | detsff_2 ff | Q lost in 4 state(s) (first: [CLK=0 D=0 Q=1] lost at 100 us (ngspice)) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | detsff_2 tt | 3.576e+05 x ([CLK=1 D=1 Q=0] 4.6 uA (not settled) (ngspice) vs dfxtp_2 [CLK=1 D=1 Q=0] 12.9 pA; 7 state(s) not settled) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | dlxtp_1 ff | 1.13 x ([GATE=0 D=1 Q=0] 12.7 nA (ngspice) vs dlxtp_1 [GATE=0 D=1 Q=0] 11.2 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | dlxtp_1 tt | 1.433 x ([GATE=0 D=1 Q=1] 9.82 pA (ngspice) vs dlxtp_1 [GATE=0 D=1 Q=0] 6.85 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | inv_1 ff | 1.001 x ([A=1] 2.18 nA (ngspice) vs inv_1 [A=1] 2.18 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | inv_1 tt | 1 x ([A=1] 1.5 pA (combined) vs inv_1 [A=1] 1.5 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | inv_2 ff | 1.001 x ([A=1] 4.33 nA (ngspice) vs inv_2 [A=1] 4.33 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | inv_2 tt | 1 x ([A=1] 3.01 pA (combined) vs inv_2 [A=1] 3.01 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | inv_4 ff | 1.001 x ([A=1] 8.67 nA (ngspice) vs inv_4 [A=1] 8.66 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | inv_4 tt | 1 x ([A=1] 6.02 pA (combined) vs inv_4 [A=1] 6.02 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | mux2i_1 ff | 1.109 x ([A0=0 A1=1 S=1] 6.45 nA (ngspice) vs mux2i_1 [A0=0 A1=1 S=1] 5.82 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | mux2i_1 tt | 0.9846 x ([A0=1 A1=1 S=1] 4.44 pA (combined) vs mux2i_1 [A0=1 A1=1 S=1] 4.51 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | nand2_1 ff | 1.001 x ([A=1 B=1] 4.33 nA (ngspice) vs nand2_1 [A=1 B=1] 4.33 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | nand2_1 tt | 1 x ([A=1 B=1] 3.01 pA (combined) vs nand2_1 [A=1 B=1] 3.01 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | nand3_1 ff | 1.001 x ([A=1 B=1 C=1] 6.51 nA (ngspice) vs nand3_1 [A=1 B=1 C=1] 6.5 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | nand3_1 tt | 1 x ([A=1 B=1 C=1] 4.51 pA (combined) vs nand3_1 [A=1 B=1 C=1] 4.51 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | nor2_1 ff | 1.001 x ([A=0 B=1] 2.18 nA (ngspice) vs nor2_1 [A=0 B=1] 2.17 nA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | nor2_1 tt | 1 x ([A=0 B=1] 1.5 pA (combined) vs nor2_1 [A=0 B=1] 1.5 pA) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | tdetff_1 ff | Q lost in 2 state(s) (first: [CLK=0 D=1 Q=0] lost at 100 us (ngspice)); 2 state(s) not settled | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | tdetff_1 tt | 7.217e+04 x ([CLK=0 D=1 Q=0] 820 nA (not settled) (ngspice) vs dfxtp_1 [CLK=1 D=1 Q=0] 11.4 pA; 4 state(s) not settled) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | tdetff_2 ff | Q lost in 2 state(s) (first: [CLK=0 D=1 Q=0] lost at 100 us (combined)) | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| sleep-leakage | tdetff_2 tt | Q lost in 1 state(s) (first: [CLK=0 D=1 Q=0] lost at 100 ms (ngspice)); 3 state(s) not settled | <= 0.5 x | worst-state steady leakage / the kit's cell of the same function and drive (tt 25 C, ff 125 C), Q kept and settled | 13 | `make leakage` | reports/leakage.md |
| hvt-below-svt | detsff_1 tt | 2 states ([CLK=0 D=0 Q=0] hvt 244 nA is not below svt 64.9 nA; [CLK=1 D=0 Q=0] hvt 263 nA is not below svt 73.4 nA (not settled)) | <= 0 states | states where the library's (hvt) figure is not below its svt version's, settled or still drifting (tt 25 C, ff 125 C) | 7 (at steady state since 13) | `make leakage` | reports/leakage.md |
| hvt-below-svt | detsff_2 tt | 2 states ([CLK=0 D=0 Q=0] hvt 241 nA is not below svt 63.8 nA; [CLK=1 D=0 Q=0] hvt 247 nA is not below svt 66.8 nA (not settled)) | <= 0 states | states where the library's (hvt) figure is not below its svt version's, settled or still drifting (tt 25 C, ff 125 C) | 7 (at steady state since 13) | `make leakage` | reports/leakage.md |
| hvt-below-svt | tdetff_2 tt | 2 states ([CLK=0 D=0 Q=0] hvt 356 nA is not below svt 125 nA; [CLK=1 D=0 Q=0] hvt 330 nA is not below svt 111 nA (not settled)) | <= 0 states | states where the library's (hvt) figure is not below its svt version's, settled or still drifting (tt 25 C, ff 125 C) | 7 (at steady state since 13) | `make leakage` | reports/leakage.md |
