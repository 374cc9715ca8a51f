# item-weave: `make lib` builds the library, `make test` checks everything.
SHELL  := /bin/bash
PYTHON ?= python3
SHARED ?= ../shared
VENV   := .venv
PY     := $(VENV)/bin/python
IW     := $(VENV)/bin/itemweave
JOBS   ?= $(shell nproc)

.PHONY: lib test deps template references clean fuzz bench unmet release

# Create the venv with every Python package at the exact version of requirements.lock (networkx; klayout
# and pytest for checking), then the project itself; `pip check` proves the list complete.
$(VENV)/.installed: pyproject.toml requirements.lock
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --no-deps -r requirements.lock
	$(PY) -m pip install -q --no-deps --no-build-isolation -e .
	$(PY) -m pip check
	touch $@

# the tools, the kit and the flow: one line naming the first one missing (scripts/check_tools.sh)
deps: $(VENV)/.installed
	@bash scripts/check_tools.sh

lib: deps
	$(IW) build cells
	$(IW) views
	$(IW) liberty --jobs $(JOBS) --no-report

# Random gates through the generator and sign-off (the fixed seed set runs in make test).
fuzz: deps
	cd tests && ../$(PY) fuzz_run.py --seeds $${SEEDS:-100} -j $(JOBS)

# Generation time and area beside the kit's cells -> reports/area.md
bench: deps
	$(PY) scripts/bench.py --out reports/area.md

# The list of items not yet built or met ends every run, also one stopped by a missing tool (targets.py needs no venv).
test:
	@$(MAKE) --no-print-directory deps || { echo "== items of the specification not yet built or met (targets.toml; reports/unmet.md)"; \
	    $(PYTHON) -m itemweave.targets; exit 1; }
	IW=$(IW) PY=$(PY) JOBS=$(JOBS) bash scripts/test_stages.sh

# The items of the specification not yet built or met (targets.toml against reports/figures/*.json,
# cells/, lib/ and tests/) -> reports/unmet.md
unmet: deps
	$(IW) unmet --write

# Bump the version and tag it; refused, one line per row, while reports/unmet.md holds a row.
release: deps
	$(IW) release

# Re-read the cell template (well, implant, rail edges, tracks) from the kit into the rule table.
template: deps
	$(PY) scripts/read_kit_template.py

# Copy the reference documents from the seeds and regenerate their index (nothing retyped; it equals the
# seeds' INDEX.md), and the specification beside them (docs/references/SPECIFICATION.md). The folder is
# emptied first, so it holds exactly these copies; they are made writable (the seeds are read-only).
references:
	rm -rf docs/references
	mkdir -p docs/references
	cp $(SHARED)/seeds/*.txt $(SHARED)/seeds/make_index.sh docs/references/
	chmod u+w docs/references/*
	bash docs/references/make_index.sh
	cp $(SHARED)/SPECIFICATION.md docs/references/SPECIFICATION.md
	chmod u+w docs/references/SPECIFICATION.md

clean:
	rm -rf build

# Targets of individual checks and flows live in mk/*.mk.
-include mk/*.mk
