# Two commands from a clean checkout: `make cells` and `make test` (each runs `make setup` first).
PY      := .venv/bin/python
# ngspice sessions at a time (each keeps two cores busy; the machine is shared): see ucfg/sim.py
export UCFG_JOBS ?= 2
STAMP   := .venv/.ucfg-installed

.PHONY: setup cells test lib demo clean

setup: $(STAMP)

# The stamp makes a second `make setup` a no-op; it is redone when the package metadata changes.
$(STAMP): pyproject.toml
	test -x $(PY) || python3 -m venv .venv
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(STAMP)

# every cell with all views (sign-off, LEF library, Verilog, datasheets), characterized at CORNERS
CORNERS ?= tt
cells: setup
	.venv/bin/ucfg build --all --corner $(CORNERS)

test: setup
	$(PY) -m pytest -q tests

# one ngspice session per corner, the three corners in parallel (ucfg caps sessions at nproc//2)
LIB_JOBS ?= 3
lib: setup
	UCFG_JOBS=$(LIB_JOBS) .venv/bin/ucfg lib --corner tt,ss,ff

# The demonstrator tile (issue 6): ORFS place and route of demo/tile/ucfg_tile.v and its kit-cell
# variant, kit DRC/LVS, Magic extraction, Icarus and ngspice bitstream runs, reports/demo.md.
# Outputs in build/demo/; about 15 minutes on 8 cores (see reports/demo.md for the last run).
demo: setup
	$(PY) demo/flow.py

clean:
	rm -rf build .pytest_cache
