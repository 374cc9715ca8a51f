# Test block of the library through OpenROAD-flow-scripts (sky130hd): flow/block, build/block.
#   make block        synth, floorplan (tap cells, PDN), place, CTS, global + detailed route,
#                     final merged GDS; prints each stage's time (needs `make lib` first)
#   make block-check  route DRC, cells kept, OpenSTA, Magic + KLayout DRC, netgen LVS ->
#                     reports/block.md (reuses the build/block run when its inputs are unchanged)
# BLOCK_NUM_CORES: OpenROAD threads.  Measured on this 8-core host at load 12-20:
# 1 -> 50 s, 2 -> 46 s, 4 -> 60 s, 8 -> 129 s (multithreaded global placement spins),
# so the default is 1; override e.g. BLOCK_NUM_CORES=$(shell nproc).
BLOCK_NUM_CORES ?= 1

.PHONY: block block-check

block: deps
	$(PY) scripts/block_flow.py --num-cores $(BLOCK_NUM_CORES)

block-check: deps
	$(PY) scripts/block_check.py --run --num-cores $(BLOCK_NUM_CORES) --report reports/block.md

# The block-time figure (targets.toml: block-time-2cpus): the whole flow on 2 CPUs, NUM_CORES=2, in its own
# folder -> reports/figures/block.json
.PHONY: block-bench
block-bench: deps
	taskset -c 0,1 $(PY) scripts/block_flow.py --num-cores 2 --work build/block-bench
