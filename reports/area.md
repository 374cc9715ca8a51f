# Generator benchmark: time and area

Measured by `make bench` (scripts/bench.py, median CPU time of 3 runs of itemweave.build.generate per cell, one core; netlist read, fold, place, draw, route, pins; files not written). Kit areas from the kit's LEF SIZE.

| cell | devices | width um | area um2 | time ms | kit cell | kit area um2 | ratio |
|---|---|---|---|---|---|---|---|
| aoi21_1 | 6 | 2.76 | 7.51 | 5 | a21oi_1 | 5.00 | 1.50 |
| buf_1 | 4 | 2.30 | 6.26 | 4 | buf_1 | 3.75 | 1.67 |
| detsff_1 | 17 | 10.12 | 27.53 | 163 | dfxtp_1 | 20.02 | 1.37 |
| detsff_2 | 17 | 11.04 | 30.03 | 737 | dfxtp_2 | 21.27 | 1.41 |
| dlxtp_1 | 16 | 7.36 | 20.02 | 94 | dlxtp_1 | 15.01 | 1.33 |
| inv_1 | 2 | 1.38 | 3.75 | 2 | inv_1 | 3.75 | 1.00 |
| inv_2 | 2 | 2.30 | 6.26 | 6 | inv_2 | 3.75 | 1.67 |
| inv_4 | 2 | 3.68 | 10.01 | 239 | inv_4 | 6.26 | 1.60 |
| mux2i_1 | 10 | 5.06 | 13.76 | 13 | mux2i_1 | 10.01 | 1.37 |
| nand2_1 | 4 | 2.30 | 6.26 | 4 | nand2_1 | 3.75 | 1.67 |
| nand3_1 | 6 | 2.76 | 7.51 | 9 | nand3_1 | 5.00 | 1.50 |
| nor2_1 | 4 | 2.30 | 6.26 | 3 | nor2_1 | 3.75 | 1.67 |
| sdetsff_1 | 24 | 12.88 | 35.03 | 6637 | dfxtp_1 | 20.02 | 1.75 |
| sdetsff_2 | 24 | 13.80 | 37.54 | 10091 | dfxtp_2 | 21.27 | 1.76 |
| stdetff_1 | 22 | 12.88 | 35.03 | 2028 | dfxtp_1 | 20.02 | 1.75 |
| stdetff_2 | 22 | 12.88 | 35.03 | 7211 | dfxtp_2 | 21.27 | 1.65 |
| tdetff_1 | 18 | 12.88 | 35.03 | 2960 | dfxtp_1 | 20.02 | 1.75 |
| tdetff_2 | 18 | 11.04 | 30.03 | 683 | dfxtp_2 | 21.27 | 1.41 |

Whole library (18 cells): 30.89 s CPU for generation.
