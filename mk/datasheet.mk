# Datasheet of the dual-edge flip-flops (Specification S3.3-S3.8): build, LVS and RC-extract the papers' detsff_{1,2},
# tdetff_{1,2} and the static sdetsff_{1,2}, stdetff_{1,2}, then acceptance, CLK-to-Q, setup/hold, power, retention and a planted fault, beside
# the kit's dfxtp_1, and the sleep bench (Specification S11.2: steady leakage with the clock stopped, both model
# files, every cell beside the kit's) -> reports/datasheet_detff.md (waveforms: build/datasheet/;
# plots build/datasheet/sleep_tt.svg, sleep_ff.svg).
# `make datasheet-report` only rewrites the report and the plots from build/datasheet/results.json
# and build/datasheet/sleep/leakage.json.
.PHONY: datasheet datasheet-report

datasheet: deps
	$(PY) scripts/datasheet.py -j $(JOBS) --out reports/datasheet_detff.md

datasheet-report: deps
	$(PY) scripts/datasheet.py --report-only --out reports/datasheet_detff.md
