# Two commands from a clean checkout: `make cells` and `make test` (each runs `make setup` first).
PY      := .venv/bin/python
# ngspice sessions at a time (one thread each, one per core at most; the machine is shared): see ucfg/sim.py
export UCFG_JOBS ?= 2
STAMP   := .venv/.ucfg-installed

.PHONY: setup cells test unmet lib bench-lib time-commands reports demo clean

setup: $(STAMP)

# The stamp makes a second `make setup` a no-op; it is redone when the package metadata changes.
$(STAMP): pyproject.toml
	test -x $(PY) || python3 -m venv .venv
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(STAMP)

# ngspice hang guard per deck for the full-grid runs: spec/limits.toml [guard] ngspice_deck_long_s
# (ucf_cfgchain_8's energy deck outlasts make test's ngspice_deck_s on a loaded machine)
cells lib: export UCFG_SIM_GUARD ?= long

# every cell with all views (sign-off, LEF library, Verilog, datasheets), characterized at CORNERS
CORNERS ?= tt
cells: setup
	.venv/bin/ucfg build --all --corner $(CORNERS)

# the run's JUnit file is what `make unmet` reads: removed first, so a cut-short run leaves none
RESULTS := build/test-results/junit.xml
test: setup
	rm -f $(RESULTS)
	$(PY) -m pytest -q --durations=15 --junitxml=$(RESULTS) tests

# the one list of what is unmet: spec/ against the last `make test` (README, "What is unmet")
unmet: setup
	@.venv/bin/ucfg unmet --results $(RESULTS)

# one ngspice session per corner, the three corners in parallel (ucfg caps sessions at one per core)
LIB_JOBS ?= 3
lib: setup
	UCFG_JOBS=$(LIB_JOBS) .venv/bin/ucfg lib --corner tt,ss,ff

# the characterization benchmark: these cells cold at tt, the kit's full grids (reports/lib_timing.md,
# section "Benchmark": transients, simulated time, ngspice CPU and wall seconds per cell and bench)
BENCH_CELLS ?= ucf_cfgff_1 ucf_rmux4_1
bench-lib: export UCFG_SIM_GUARD ?= long
bench-lib: setup
	.venv/bin/ucfg lib --bench --corner tt $(BENCH_CELLS)

# the user's commands timed on a fresh clone of HEAD (reports/lib_timing.md "User commands", and
# reports/make_cells.md): spec/figures.toml fig.cmd-* and fig.make-cells
time-commands: setup
	$(PY) -m ucfg.char.usertime
	$(PY) -m ucfg.char.usertime --make-cells

# reports/CELL.md comparison sections: each cell against its kit neighbour(s) of spec/cells.toml,
# measured in one run
ENERGY  := ucf_s2cff_1 ucf_s2cff_2 ucf_cfgff_1 ucf_cfglat_1 ucf_cfgchain_8
reports: setup
	@set -e; for p in $$($(PY) -m ucfg.spec neighbours); do c=$${p%%:*}; \
	  if [ -f build/$$c/$$c.pex.spice ]; then .venv/bin/ucfg compare $$c $$(echo $${p#*:} | tr , ' ') --report; \
	  else echo "[reports] $$c: not built, skipped (ucfg build $$c)"; fi; done
	@set -e; for c in $(ENERGY); do \
	  if [ -f build/$$c/$$c.pex.spice ]; then .venv/bin/ucfg energy $$c --alpha 0.1,1 --idle --report; fi; done

# The demonstrator tile (issue 6): ORFS place and route of demo/tile/ucfg_tile.v and its kit-cell
# variant, kit DRC/LVS, Magic extraction, Icarus and ngspice bitstream runs, reports/demo.md.
# Outputs in build/demo/; about 75 minutes on a loaded 8-core machine, 55 of them ORFS (detailed-route
# pin access on ucf_cfgchain_8); step times in reports/demo.md.
demo: setup
	$(PY) demo/flow.py

clean:
	rm -rf build .pytest_cache
