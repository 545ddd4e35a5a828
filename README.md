# ucfg-cellport

Configuration-memory standard cells for the IHP SG13G2 open PDK, built from a hand-written CDL by
a Python layout generator and signed off with the kit's own tools (KLayout DRC/LVS, Magic PEX).

## Set-up

```sh
make cells
make test
```

Each runs `make setup` first (a `.venv` with this package and its PyPI dependencies). The machine
must provide the kit under `$PDK_ROOT/ihp-sg13g2`, magic, ngspice, klayout and `$PYTHON_EXE`
(a Python with the `klayout` module, used for the kit's `run_drc.py` / `run_lvs.py`).

Time on a fresh checkout: `make test` builds what it needs itself (layouts, extractions, quick benches):
`HOME=$(mktemp -d) bash .ci/run` on a clean clone took about 35 min on an 8-core machine (the tests run one
after the other and each ngspice runs one thread, so a 2-core machine takes about as long). `make cells`
signs off all 11 cells (kit DRC/LVS, Magic; the cells side by side, one process per core at most), runs each
cell's summary at tt (clock-to-Q read from the committed Liberty where its group is current, else
simulated; energy per cycle) and writes the library views. A Liberty group is characterized again only when
its inputs changed: every group in `views/lib` records the key of its inputs (`/* ucfg inputs KEY: pex
netlist DIGEST, benches vN */`: the extraction's digest, the bench version `sim.SIM_VERSION`, the cell's
bench description, corner and grid), and Magic's netlists are made canonical, so an unchanged layout gives
the same key on any machine. Timings of `make lib`, `make cells` and the user's commands on a fresh clone:
`reports/lib_timing.md`, `reports/make_cells.md` (`make time-commands`).

## The specification and what is unmet

`spec/` states what the library must be, as data that the code and the tests read (`ucfg.spec`):
its cells (`cells.toml`: kind, pins in port order, kit neighbours, phase 1 or 2), corners
(`corners.toml`: model section, VDD, temperature, Liberty file, the block's RC corner), the release
conditions, damaged copies, faults, phase 2 and house rows with the tests that prove each
(`conditions.toml`), the figures with their targets and where each is measured (`figures.toml`),
every limit and tolerance (`limits.toml`: no test or module states its own) and the demonstrator
block's constraints (`block.toml`, compared with `demo/orfs/` by `tests/test_block_constraints.py`).

`make unmet` (or `.venv/bin/ucfg unmet`, `ucfg.unmet()` in Python) prints the one list of what is
unmet, read against the last `make test` (its JUnit file, `build/test-results/junit.xml`);
`.ci/run` prints it after every test run, pass or fail, and keeps the tests' exit status. One line
per item: its kind, its id and why, then a count:

```
The unmet list (spec/ against test results build/test-results/junit.xml (171 tests, 2026-12-17T10:00:00)):
  release  rel.func.ss                no proving test: the model-vs-extraction check runs at tt only
  cell     ucf_ds2cff_1               not built: no hand CDL (cells/ucf_ds2cff_1/ucf_ds2cff_1.cdl) and no layout
  corner   sf                         no Liberty: views/lib/ucfg_sf_1p20V_25C.lib does not exist
  figure   fig.area.ucf_rmux4_1       1.38 x, target at most 1 x (reports/ucf_rmux4_1.md; ucfg compare ...)
  ...
85 unmet
```

- `release`, `damage`, `fault`, `phase2`, `house`: a row of `conditions.toml`. "no proving test"
  gives the row's own reason (nothing proves it yet); "failed" names the first failing test; "did not
  run" names a test the row needs that the last `make test` did not run.
- `cell`: a cell of `cells.toml` with no CDL, no layout, or whose kit DRC/LVS sign-off test did not
  pass in the last run.
- `corner`: a corner whose Liberty file is missing or lacks a laid-out cell.
- `figure`: a target not met, with the latest measured value beside it and the report and command
  that measure it ("not measured" when the report holds no value yet). Figures are comparisons, not
  pass marks: they are listed until met, and never fail a test.

The list is empty ("0 unmet") only when every row is proven in that run, every cell is signed off,
every corner has its Liberty and every figure meets its target; `ucfg unmet --release` exits 1 while
it holds a row (no release until then). A row leaves the list when its test is written, named in
`conditions.toml` and passes in `make test`.

## Use

```sh
.venv/bin/ucfg build ucf_s2cff_1          # GDS, DRC, LVS, PEX, LEF, report
.venv/bin/ucfg build --all --corner tt,ss
```

```python
import ucfg
ucfg.build("ucf_s2cff_1")
```

`ucfg build CELL` writes

| output | what |
|---|---|
| `build/CELL/CELL.gds` | layout, top cell CELL |
| `build/CELL/drc/`, `build/CELL/lvs/` | kit DRC (`--no_density`, extra rules on) and LVS (deep) runs |
| `build/CELL/CELL.pex.spice` | Magic extraction with parasitic C |
| `views/lef/CELL.lef` | LEF macro (CLASS CORE, SITE CoreSite) |
| `reports/CELL.md` | width, area, device count, DRC/LVS verdicts |

`ucfg build --all --corner tt,ss` (or several cell names) does that for every cell, then
characterizes clock-to-Q and energy at each corner (cells the characterizer has a bench for),
gathers `views/lef/ucfg_cells.lef`, regenerates `views/verilog/ucfg_cells.v`, writes each named
corner's Liberty (`views/lib`, the full kit grid, as `make lib` does) and the datasheets; one line per cell and step, a summary table at the end (cell, width, DRC, LVS,
clk->Q, energy). A cell whose inputs (its CDL and layout data, the generator and flow code, the
kit's DRC/LVS scripts) are unchanged since its last clean build is not signed off again
(`build/CELL/signoff.json`). A failing cell is reported and the rest still build; the exit code
is 1 if any failed.

`make lib` (`ucfg lib --corner tt,ss,ff`) characterizes every built cell on its extraction and writes
`views/lib/ucfg_typ_1p20V_25C.lib`, `ucfg_slow_1p08V_125C.lib` and `ucfg_fast_1p32V_m40C.lib` (the kit's
units, templates and index values; no partial file on error). Given cell names (`ucfg lib A B`, or
`ucfg build A B`), it characterizes those and keeps the other cells' groups of the existing file, so a
corner's file always holds the whole library. A group whose recorded inputs key equals the current one is
kept without a simulation (to re-characterize it anyway, delete its `ucfg inputs` line). Each corner runs in one ngspice session
(one `ngspice -p` process, one thread, that sources the corner's decks one after the other; setup/hold and
pulse-width searches re-run one loaded circuit with `alter`ed sources), the corners in parallel, at most one
session per core (`LIB_JOBS`, default 3). The benches (`reports/characterizer.md`, "Method"): trapezoidal
integration with a step bound of 100 ps where transition times are read, 1 ns in search probes and pin-charge
decks, 200 ps elsewhere, and every energy read off a charge meter (measured against gear at reltol 1e-6 with a
2 ps bound: `tests/test_char_equal.py`); one clock-to-Q or arc deck per load with the input slews in turn
(copies of one deck share its time steps, so each copy paid for the others' edges), its measured edges
driver-shaped and the edges that only set a state linear ramps (fewer breakpoints to step through); leakage
after a 20 us hold (held states settle in microseconds). A setup/hold point is searched by false position on
each probe's push-out or glitch over its limit (its log is nearly linear in the margin near the boundary),
starting from the committed Liberty's value (else a guess from the grid's points already done), to half the
1 ps resolution; pulse widths likewise start from the committed table. The former benches' values within
1 ps, 1 % and 2 %: `tests/test_char_equal.py`, `tests/test_char_search.py`. Benches run on the
cell's extraction, made first (one line says so) where the checkout has none; the hand schematic only with
`--netlist sch`. Long runs print a line per point (`point 13 of 64 (data slew 2507 ps, clock slew 19 ps); 12
done, about 4 min left`, the cell as `cell 2 of 11` when several run) and at least one line a minute.
CPU time and Newton iterations per cell and corner: `reports/lib_timing.md`. `make bench-lib` (`ucfg lib
--bench --corner tt CELL...`) characterizes a fixed set of cells cold (a fresh cache namespace, into
`build/bench/`) and records in the same report, per cell and bench kind, the ngspice transients, their Newton
iterations (ngspice's `rusage totiter` after every transient: two full runs of the same decks gave the same count,
while CPU seconds move with the machine's load), simulated time, CPU and wall seconds. Other
characterizer commands: `ucfg char`, `ucfg setup-drift`, `ucfg energy`, `ucfg compare` (method and the
trust check against the kit: `reports/characterizer.md`).

`make reports` re-measures the comparison and energy sections of every built cell's `reports/CELL.md`
(`ucfg compare CELL KITCELL... --report`, `ucfg energy CELL --alpha 0.1,1 --idle --report`; the pairs are listed in
the Makefile).

`ucfg datasheet CELL` writes `build/CELL/CELL_datasheet.pdf` (layout, pins, function, area,
tt/ss/ff tables from `views/lib/*.lib`, kit neighbour, waveform from the extracted netlist) and
`views/datasheet/CELL.md` (the same tables). `python -m ucfg.verilog` regenerates the Verilog
models from the table in `ucfg/verilog.py`.

A single-cell `ucfg build CELL` exits with code 2 and one line on stderr on bad input (unknown cell or corner, no `PDK_ROOT`,
missing tool) or when DRC or LVS fails. Nothing under `build/` is tracked by git.

## Demonstrator (`make demo`)

`make demo` (`demo/flow.py`) places and routes the eFPGA tile in `demo/tile/` and its kit-cell
variant with OpenROAD-flow-scripts, fills them, signs them off with the kit's KLayout DRC (density
included) and LVS, runs the bitstreams of `tests/cases/` in Icarus on the routed netlists and in
ngspice on the Magic-extracted tile, measures the configuration clock energy of both tiles and
writes `reports/demo.md` (architecture, bit map and status: `demo/tile/README.md`); it exits
non-zero if DRC, LVS or a bitstream check failed. One uninterrupted run with the full tile and the
real Liberty took 28 min on a shared 8-core machine (orfs 956 s for both tiles, drc 104 s, pex 77 s,
ngspice bitstreams 458 s; the step times of the last run are in `reports/demo.md`; before the LEF's
far-field Metal1 obstruction was coarsened, OpenROAD pin access on ucf_cfgchain_8 made orfs 3295 s),
so CI (`make test`) runs only the Icarus
bitstream tests on the RTL tiles (`tests/test_demo_icarus.py`, about a second) and the fill-pattern
checks (`tests/test_demo_fill.py`). Single steps: `.venv/bin/python demo/flow.py STEP ...`.

## How a cell is drawn

1. `cells/CELL/CELL.cdl` is the hand schematic (sg13_lv_nmos / sg13_lv_pmos, L = 0.13 um); a CDL
   may instance its own subcircuits (one tree node, one chain bit), flattened for the layout.
2. `cells/CELL/layout.py` is the placement as data: `NROW` / `PROW` list device names left to
   right (`.` opens a column, `|` breaks the diffusion, `M22*2` draws two fingers, `M1!` turns a
   chain's first device around). Neighbours with a common source/drain of equal width share it.
3. `ucfg/devices.py` writes Magic Tcl and runs Magic in batch: each distinct device comes from the
   kit's own generator (`magic::gencell sg13g2::sg13_lv_nmos ...`), cached in `build/devices/`.
4. `ucfg/layout/` places them with klayout.db on a 0.255 um slot grid (the generator's contacted
   pitch), draws the row frame the kit's cells use (Metal1 rails with built-in taps, NWell
   1.75..4.17 and pSD edges beyond the cell, prBoundary on the 0.48 um site) and routes every
   net with a negotiated maze router on GatPoly, Metal1 and (at a cost) Metal2, checking each
   grid step once against the kit's rule values read from its DRC deck. Every signal pin gets a
   Metal1 access run with no cell Metal2 above it. A chain of identical bits (`UNIT` in its
   layout.py, `ucfg/layout/unit.py`: ucf_cfgchain_8) routes one bit this way, with its shared nets'
   pins on fixed rows, copies it flat and joins those pins on Metal3 (one straight run per shared
   net, Via1/Metal2/Via2 on each pin), so the bits' own routing never meets the cell-wide wires.
   A mux tree (`TREE`, `ucfg/layout/tree.py`: ucf_lut4_1) routes one first-stage block, copies it
   (mirrored on the right), routes the centre stage against them and draws the shared selects as
   Metal2 lines. `PIN_ESCAPE = True` (ucf_rmux8_1) also keeps a Metal2 way out of each pin's
   access via free, which OpenROAD's pin access needs (`tests/test_pin_access.py`).
5. The kit's KLayout DRC (`--no_density`) and LVS (deep) sign the result off; a failure is fixed
   in the generator or the placement, never waived.

## Layout of the repository

* `spec/` — the specification (cells, corners, conditions, figures, limits, the block), see above
* `cells/CELL/` — the hand CDL and the cell's placement data
* `ucfg/` — kit facts (`kit.py`), paths, layout generator, flow steps (`drc.py`, `lvs.py`,
  `pex.py`, `lef.py`, `report.py`, `flow.py`), CLI (`cli.py`; one module per subcommand)
* LEF (`ucfg/lef.py`): a pin is its labelled Metal1 and its net's metal within 1 um of it; the
  net's longer runs and every other shape are OBS.
* `tests/` — pytest: kit DRC/LVS sign-off, transistor counts, abutment with kit cells, CLI errors;
  `tests/cases/` holds every input the tests feed to the code (written by this project: planted
  patches applied to copies, made-up layouts and files), `tests/fixtures/` what was taken from elsewhere

Working rules (DRC/LVS never waived, package registries only for what the project imports, ...):
see `CONTRIBUTING.md`.
