# Liberty characterization (Specification S7.3): ngspice on the Magic R+C extraction of every cell.
#   make liberty           -> lib/sky130_iw_sc_hd__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib
#                             + benchmark section of reports/characterization.md
#                             + lib/sky130_iw_sc_hd.charkeys (inputs of every job, hashes of the files)
#   make liberty-check     -> is lib/ current? provenance keys + sampled re-simulation (the `make test` stage)
#   make liberty-regen     -> full re-characterization into its run folder (build/charlib/runs/p<pid>/regen),
#                             every number compared with lib/
#   make characterize-kit  -> kit inv_1 / dfxtp_1 against the kit's Liberty (validation section)
# CHAR_JOBS: worker processes (default: JOBS, the number of CPUs); results are cached in build/charlib/cache by a hash
# of every input, CHAR_FLAGS=--no-cache for an honest benchmark.
CHAR_JOBS  ?= $(JOBS)
CHAR_FLAGS ?=
LIB_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
LIBERTY_FILES := $(foreach c,$(LIB_CORNERS),lib/sky130_iw_sc_hd__$(c).lib)

.PHONY: liberty liberty-check liberty-regen characterize-kit

liberty: deps
	$(IW) liberty --jobs $(CHAR_JOBS) $(CHAR_FLAGS) --out lib --report reports/characterization.md

liberty-check: deps
	$(IW) liberty --check --jobs $(CHAR_JOBS) --out lib

liberty-regen: deps
	$(IW) liberty --regen --jobs $(CHAR_JOBS) --out lib

characterize-kit: deps
	$(IW) liberty --kit --jobs $(CHAR_JOBS) $(CHAR_FLAGS) --report reports/characterization.md

# The characterization-time figure (targets.toml: char-time-2cpus): the whole library, cache emptied,
# 2 workers pinned to 2 CPUs -> lib/, reports/characterization.md, reports/figures/characterization.json.
.PHONY: liberty-bench
liberty-bench: deps
	taskset -c 0,1 $(IW) liberty --jobs 2 --no-cache --out lib --report reports/characterization.md

# The committed Liberty against the independent bench (itemweave/verify/libbench.py, Specification S8.11): every
# cell at tt and ss, every entry type -> the "independent bench" section of reports/characterization.md
.PHONY: libbench
libbench: deps
	$(PY) -m itemweave.verify.libbench -j $(JOBS)
