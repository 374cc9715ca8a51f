# Generator benchmark: time and area

Measured by `make bench` (scripts/bench.py, median CPU time of 3 runs of itemweave.build.generate per cell, one core; netlist read, fold, place, draw, route, pins; files not written). Kit areas from the kit's LEF SIZE.

| cell | devices | width um | area um2 | time ms | kit cell | kit area um2 | ratio |
|---|---|---|---|---|---|---|---|
| aoi21_1 | 6 | 2.76 | 7.51 | 8 | a21oi_1 | 5.00 | 1.50 |
| buf_1 | 4 | 2.30 | 6.26 | 6 | buf_1 | 3.75 | 1.67 |
| detsff_1 | 17 | 10.12 | 27.53 | 261 | dfxtp_1 | 20.02 | 1.37 |
| detsff_2 | 17 | 11.04 | 30.03 | 1509 | dfxtp_2 | 21.27 | 1.41 |
| dlxtp_1 | 16 | 7.36 | 20.02 | 121 | dlxtp_1 | 15.01 | 1.33 |
| inv_1 | 2 | 1.38 | 3.75 | 2 | inv_1 | 3.75 | 1.00 |
| inv_2 | 2 | 2.30 | 6.26 | 7 | inv_2 | 3.75 | 1.67 |
| inv_4 | 2 | 3.68 | 10.01 | 230 | inv_4 | 6.26 | 1.60 |
| mux2i_1 | 10 | 5.06 | 13.76 | 20 | mux2i_1 | 10.01 | 1.37 |
| nand2_1 | 4 | 2.30 | 6.26 | 3 | nand2_1 | 3.75 | 1.67 |
| nand3_1 | 6 | 2.76 | 7.51 | 8 | nand3_1 | 5.00 | 1.50 |
| nor2_1 | 4 | 2.30 | 6.26 | 3 | nor2_1 | 3.75 | 1.67 |
| tdetff_1 | 18 | 12.88 | 35.03 | 6162 | dfxtp_1 | 20.02 | 1.75 |
| tdetff_2 | 18 | 11.04 | 30.03 | 1415 | dfxtp_2 | 21.27 | 1.41 |

Whole library (14 cells): 9.76 s CPU for generation.
