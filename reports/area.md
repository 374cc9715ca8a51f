# Generator benchmark: time and area

Measured by `make bench` (scripts/bench.py, median CPU time of 3 runs of itemweave.build.generate per cell, one core; netlist read, fold, place, draw, route, pins; files not written). Kit areas from the kit's LEF SIZE.

| cell | devices | width um | area um2 | time ms | kit cell | kit area um2 | ratio |
|---|---|---|---|---|---|---|---|
| aoi21_1 | 6 | 2.76 | 7.51 | 9 | a21oi_1 | 5.00 | 1.50 |
| buf_1 | 4 | 2.30 | 6.26 | 5 | buf_1 | 3.75 | 1.67 |
| detsff_1 | 17 | 10.12 | 27.53 | 370 | dfxtp_1 | 20.02 | 1.37 |
| detsff_2 | 17 | 11.04 | 30.03 | 2516 | dfxtp_2 | 21.27 | 1.41 |
| dlxtp_1 | 16 | 7.36 | 20.02 | 191 | dlxtp_1 | 15.01 | 1.33 |
| inv_1 | 2 | 1.38 | 3.75 | 4 | inv_1 | 3.75 | 1.00 |
| inv_2 | 2 | 2.30 | 6.26 | 10 | inv_2 | 3.75 | 1.67 |
| inv_4 | 2 | 3.68 | 10.01 | 347 | inv_4 | 6.26 | 1.60 |
| mux2i_1 | 10 | 5.06 | 13.76 | 33 | mux2i_1 | 10.01 | 1.37 |
| nand2_1 | 4 | 2.30 | 6.26 | 5 | nand2_1 | 3.75 | 1.67 |
| nand3_1 | 6 | 2.76 | 7.51 | 15 | nand3_1 | 5.00 | 1.50 |
| nor2_1 | 4 | 2.30 | 6.26 | 6 | nor2_1 | 3.75 | 1.67 |
| sdetsff_1 | 24 | 12.88 | 35.03 | 24369 | dfxtp_1 | 20.02 | 1.75 |
| sdetsff_2 | 24 | 13.80 | 37.54 | 43940 | dfxtp_2 | 21.27 | 1.76 |
| tdetff_1 | 18 | 12.88 | 35.03 | 10561 | dfxtp_1 | 20.02 | 1.75 |
| tdetff_2 | 18 | 11.04 | 30.03 | 2420 | dfxtp_2 | 21.27 | 1.41 |

Whole library (16 cells): 84.80 s CPU for generation.
