# Characterizer (issue 7): method and trust check

Code: `ucfg/sim.py` (ngspice runner, netlist provider, cache), `ucfg/char/` (benches, Liberty),
`benches/*.sp` (deck templates). Commands (`ucfg/cli.py` SUBCOMMANDS): `char`, `setup-drift`, `energy`,
`compare`, `lib`.

## State of the committed views (issue 12, SIM_VERSION 6)
- Every group of the three corners is from `ucfg lib --corner tt,ss,ff` with the SIM_VERSION 6 benches, run
  four times on 2026-12-18 with the same result: once from the SIM_VERSION 5 values, then three times cold
  in a fresh cache namespace with every group's inputs line removed (reports/lib_timing.md: the slowest
  corner 33.7, 27.1 and 26.5 min on the same decks, 4638-5896 ngspice CPU s; the last two counted the same
  Newton iterations for every cell and corner). Every group carries its inputs key; a fresh checkout keeps
  them all (`make cells`).
  What moved against the SIM_VERSION 5 groups, and why: reports/lib_timing.md, "Changes in the committed
  Liberty" (delays and transitions within 0.41 %, constraints within 0.5 ps).
- Known: the internal-power tables hold the leakage of their measurement windows (spec/conditions.toml
  view.lib-power-no-leakage); four setup/hold boundaries of ucf_s2cff_1 at 2.5 ns slews lie 1.2-1.8 ps from
  the converged reference (house.char-reference-slow-slews). Both are on the unmet list.

## State of the committed views (2026-12-17, commit eca9743)
- Every cell group now records the key of its inputs on its first line: `/* ucfg inputs KEY: pex netlist
  DIGEST, benches vN */` (`liberty.inputs_key`: the canonical extraction's digest, `sim.SIM_VERSION`, the cell's
  bench description, corner, grid). `ucfg lib` and `ucfg build` keep a group whose key is unchanged without a
  simulation, so a fresh checkout (whose extractions are byte-identical to ours since `pex.canonical`) does not
  re-run hours of ngspice for layouts that did not change. Stamped so far: the tt groups of
  ucf_cfgchain_8, ucf_rbuf_1, ucf_rbuf_4, ucf_rmux2_1 and ucf_rmux4_1 (`ucfg lib --corner tt` on the canonical
  extractions, every bench from `python -m ucfg.char.warm` parts run in parallel, about 2 h 35 min wall for the
  chain on a shared 8-core machine; the combinational groups byte-identical to the committed ones, the chain's
  one setup entry 2 ps different). The other cells' tt warm-up did not finish in that run; their groups and every ss/ff group have no key yet, so the next `make cells` / `make lib`
  characterizes them once more.
- `liberty.jobs` is the one table of a cell's benches (a part per deck or bisection series): `characterize` runs
  all parts, `python -m ucfg.char.warm` one part per process; before, warm kept a second table in step by hand.

## State of the committed views (2026-12-16, commit 8a00fe0)
- `ucfg_typ_1p20V_25C.lib`: all 11 cells, driver-shaped edges, current extractions (a `make lib` at tt of 2026-12-16;
  a later run that day re-characterized ucf_rbuf_1 and ucf_rmux2_1 and got byte-identical groups).
- `ucfg_slow_1p08V_125C.lib` and `ucfg_fast_1p32V_m40C.lib`: all 11 cells. Ten were re-characterized on 2026-12-16;
  **ucf_cfgchain_8 was added at commit 8a00fe0** (`ucfg lib --corner ss,ff ucf_cfgchain_8`, which keeps the other
  cells' groups), after its benches had been run in parallel processes by `python -m ucfg.char.warm` (below).
- `tests/test_views_lib.py` checks that each corner's file holds every laid-out cell with its Verilog pins and
  reads in OpenSTA beside the kit's Liberty of the same corner.

How the chain's ss/ff tables were made (2026-12-16): its 64 setup/hold points per corner cost 2-10 min each on the
8-bit extraction (every probe simulates the whole chain over about 60 ns) and run one after the other in a
corner's session. `python -m ucfg.char.warm ucf_cfgchain_8 CORNER PART` runs one part of `ucfg lib`'s work (a
constraint kind, a clock slew's clk->Q deck, a pulse phase, energy, pin capacitance) with the same decks, the same
point order inside a constraint kind (so the same neighbour guesses) and the same cache keys; 8-10 such processes
at once on the 8-core machine filled the cache for ss, ff and tt in about 2 h 10 min wall (20:02-22:12), and `ucfg
lib` then wrote the Liberty from it. Found on the way: at ss every clock slew's clk->Q deck of the chain misses
its 300 fF transitions in the first window and is re-run with the window doubled (`timing._stretched`); the cache
kept only the successful deck, so every later `ucfg lib` re-ran the seven failing ones (about 10 min each) before
reaching the cached result. `sim.cached_run` now records a deck that ran and missed a measurement
(`failed.json`, with the same error), so a rerun goes straight to the stretched deck.

Found on 2026-12-17 (commit afe2de4), when a clean clone's `make cells` was given this machine's result cache: it missed
every entry. Magic's ext2spice writes the parasitic capacitors of the same GDS in a different order (and with
node pairs swapped) on every run: two extractions of ucf_s2cff_1 in a row differed, although they hold the same
capacitors. The cache key holds the netlist text, so every re-extraction (a clean checkout, or a sign-off re-run
after a generator change) started characterization from cold. `pex.canonical` now sorts and renumbers the
capacitor lines, and two extractions of one GDS are byte-identical (test_flow.py). The committed views are
unaffected (the netlists are the same circuits), but results cached before this change belong to the old
orderings.

## Method
- ngspice-45, **one ngspice session per corner** (`ucfg/sim.py::Session`: one `ngspice -p` process started in a
  folder with the kit's `.spiceinit`, `PDK=ihp-sg13g2`; each deck is written to its own folder under
  `build/CELL/sim/CORNER/` and run there by `cd`, `source deck.sp`, `run`, `remcirc`, `destroy all`; its output up
  to a marker is its `ngspice.log`). At most one session per core exists (UCFG_JOBS may lower it); threads of one
  corner queue for its session. Start-up (kit OSDI models, ~1.3 s) is paid once per corner, not per deck.
  `.lib cornerMOSlv.lib mos_<corner>`.
- Numerics (issue 12, `SIM_VERSION` 3; `ucfg/char/bench.py`): `.option method=trap reltol=1e-4 chgtol=1e-16`,
  `trtol=2` in decks that read transition times (ngspice's 7 elsewhere), a 200 ps bound on the time step (the
  former 20 ps bound made every quiet stretch cost fine steps; since `SIM_VERSION` 6, 1 ns in search probes
  and passive decks, below), and every energy and pin charge read off a
  **charge meter** (a CCCS copying the source's current into a 1 fF capacitor: `m_integ`, `m_avg`) instead of
  `.meas INTEG`/`AVG`, which integrate the sampled current and were 8-14 % off at a 200 ps bound (trapezoidal
  current samples alternate after an edge). Against gear at reltol 1e-6 with a 2 ps bound (ucf_cfgff_1 and
  ucf_s2cff_1 at tt): setup boundaries equal where the former gear at reltol 1e-4 and 20 ps was 1.5 ps off,
  clock-to-Q within 0.1 %, transitions within 1 % (the former benches: up to 18 % at 1 fF), internal energies
  within 0.2 %. Gear at a 200 ps bound was 10 ps off on a setup boundary and is not used. Checked in CI:
  `tests/test_char_equal.py` (numerics tests).
- Clock-to-Q and combinational arcs: one deck **per load**, the input slews one after another in it (a pair of
  clock edges, or an input rise and fall, per slew, each a settled half period after the last; a store edge
  first), with a 100 ps step bound (`SIM_VERSION` 4; a slow output edge crossed in 200 ps steps had its 50 %
  point read 2 ps late at 300 fF; ucf_cfgff_1 against the reference: delays within 0.11 % at 50 ps, 0.20 % at
  100 ps, transitions within 0.76 and 0.73 %; at 50 ps the quiet stretches were a quarter of the steps). A half period holds 30 kOhm x the load for the output to settle
  (`timing.SETTLE_OHM`; the former 10 kOhm left a 300 fF edge a few mV off the rail when the next one came:
  kit sg13g2_inv_1's fall at 96.6 ps, 300 fF read 725.7 ps 3 ns after the rise and 729.7 ps settled, and
  an arc's internal energy at 300 fF missed the last of the load's charge: ucf_rmux2_1 0.96 fJ, settled 3.78 fJ). Copies in one deck share its time steps, so a copy is stepped through every
  other copy's edges: ucf_cfgchain_8's table took 946 s with the seven loads as copies of one deck and about
  450 s as seven decks; the former deck per clock slew paid a chain's eight fill edges in each of seven decks.
  Passive (pin) energy: a deck per slew, the falling clock edge measured a whole cycle after the capture (the
  first fall's energy depended on the state the operating point left: ucf_s2cff_1 4.42 fJ alone in a deck, 4.16
  fJ beside another copy, 4.15 fJ both a cycle later). Energy per cycle (`ucfg energy`, the thesis's bench):
  one deck with a copy per case.
- Leakage: a deck of its own (`energy.leakage`; Liberty leakage, `ucfg energy`'s hold leakage per bit): a copy
  per stored value, set by clock edges 4 ns apart (a chain: one per stage), then taken through the held states
  one after the other, each held **20 us** and its supply current averaged over the last 4 us (a 50 ns step
  bound); ucf_cfgchain_8 at tt: 100 s, against 281 s for a filled copy per state. The nodes between stacked off transistors move by leakage alone, with time constants
  of microseconds: ucf_cfglat_1 (CLK=0, D=0, Q=0) draws 815 pA 20 ns after the last edge, 261 pA after 100 ns
  (about where the former energy deck read it), 132 pA after 1.6 us, 126-128 pA from 5 to 200 us. The former
  groups' leakage was therefore 2-6x high.
- Setup/hold and min pulse width: **one circuit per cell and corner** (a single copy) is loaded once in the
  session; every bisection probe of every table point `alter`s its CLK and D PWL sources, runs `tran` with its
  own stop time and issues control-mode `meas` lines (`timing.py::_Prober`). A probe costs 0.1-0.5 s (the
  transient only) instead of a deck parse and model set-up. Measured: s2cff_1 at tt, 64 setup/hold points,
  1.7 s per point; the full tt Liberty of ucf_s2cff_1 in 227 s (was > 30 min with 64-copy decks per bisection
  step, whose shared time step made every copy as slow as the busiest one). Each point's result is cached
  (`result.json`, key: loaded deck, point's stimulus, bracket, RES, criteria). Single-copy results differ
  from the former 64-copy decks by up to 2.7 ps (the kit dfrbp_1 setup 117.3 ps vs 119.6/118.8 ps; a lone
  copy gets its own time steps); a probe on a loaded circuit equals a separately sourced deck of that probe
  (checked at +-1 ps around s2cff_1 setup_fall and hold_fall and kit dfrbp_1 setup).
- Input slew = 20-80 % time of a **driver-shaped edge** (`ucfg/char/bench.py` SHAPE_RISE/SHAPE_FALL: the kit
  sg13g2_inv_1's own output, normalized to (t - t50)/(t80 - t20), scaled to every slew; it starts 0.69-0.74 slew
  before its 50 % point and settles 2.0-2.3 slew after it). Until this issue it was a linear ramp (0-100 % =
  slew/0.6); see the trust check for why that was wrong. Delays 50 %-50 %; transitions 20-80 % (the kit Liberty's
  thresholds). Table indices are the kit Liberty's own (`TIMING_DELAY_7x7ds1`, `CONSTRAINT_4x4`, ...).
- Setup/hold search (2026-12-16, commit 8af5e8b): the first point of each kind is bisected over its whole bracket; every further
  point starts from its neighbour's boundary and doubles an 8 ps step until a fail/pass pair brackets the boundary,
  then bisects to 1 ps (same criteria, same cache key). ucf_s2cff_1 tt, 64 points, cold: 82 s, every value within
  1.5 ps of the full bisection (two 1 ps searches on different grids). A probe that stalls in ngspice with
  'Timestep too small' (seen at the D source's PWL corner on hold probes of ucf_s2cff_1, ucf_cfgff_1 and the
  chain at ff) is rerun with a 10 ps, then 5 ps maximum step (the same stimulus ran standalone that way);
  beyond that it is a clear error naming bench and corner.
- Setup/hold search (2026-12-17, commit 21982e6): false position on each probe's score, the log of the larger of the clk->Q
  push-out over its 10 % limit and the glitch over its 10 % of VDD (near the boundary both grow about
  exponentially as the margin shrinks, so the log is nearly a straight line in the margin), each probe set
  half a resolution past the estimate on the side that did not move, to 0.5 ps; bisection where a probe gives
  no score (Q lost) and when one end moves three times in a row; the first probe is a guess from the points
  of the grid already done (the plane through three neighbours, else a line), stepping out from it until
  the boundary is bracketed. The search ends by a count of probes (60). ucf_cfgff_1 at tt, 8 points cold:
  68 transients against the bisection's 96, CPU 0.63x, every value within 0.45 ps
  (`tests/test_char_search.py` holds ucf_s2cff_1 to the bisection within 1 ps). Pulse widths stay bisected:
  their pass/fail has no score, and a guess only slowed them down (Q captures at the bracket's low end at
  most slews). A cold timing of a fixed set of cells: `make bench-lib` (reports/lib_timing.md, "Benchmark").
- Initial state (issue 12, `SIM_VERSION` 4; `bench.storage_ics`, `timing._constraint_copy`, `timing.min_pulse`,
  `timing._clk_q_deck`): a flop's probe keeps its storing clock edge e0 a cycle before the tested edge, but the
  operating point already holds the value e0 stores (an `.ic` on the storage node, found by following the
  output's inverters back to the first node driven otherwise), so e0 switches nothing, and e0, the clock's fall
  and the hold probe's mid-cycle D edge are linear ramps (2 PWL points instead of the driver shape's 20, each
  a breakpoint that ngspice steps through finely). The tested edges keep the driver's shape. ucf_cfgff_1 at
  tt, its four kinds at 18.6 ps: 20.1 -> 12.6 CPU s, every value within 0.04 ps; ucf_cfgchain_8: 4.8 -> 2.8 s a
  probe (its other bits hold the same value, so only the first switches on the tested edge).
  Why e0 stays: the nodes between off transistors keep what the last edge left them for microseconds, and
  the boundary depends on how long ago that was. Measured on ucf_cfgff_1 at tt (18.6 ps slews), with e0 a
  half period of 2.6 ns before the tested edge as in the benches, then 20 and 200 ns: hold_fall -141.8, -144.9,
  -147.8 ps, hold_rise -290.2, -292.1, -293.7 ps, setup_rise 446.0, 446.6, 447.2 ps; starting from the operating
  point alone (no e0): hold_fall -151.0, hold_rise -295.8, setup_rise 442.7, setup_fall 339.3 ps (against 340.9).
  The operating point alone is the long-held bit; e0 a cycle before is a bit written the cycle before, the
  pessimistic case for all four (larger setup, later hold), and it is what the Liberty keeps.
  What e0 switches matters too, at slow clock slews: the former probes left the value before e0 to the
  operating point, which chose it per cell and kind. ucf_cfgff_1 D setup_fall at 18.6 ps data and 2507 ps
  clock slews: 317.0 ps with e0 storing the value already held, about 319.8 ps (the former table) where
  e0 switched Q; at 18.6 ps clock slews the two agree within 0.04 ps. The probes now always start from
  the held value (the configuration bit's life), the same for every cell and kind; the Liberty's setup_fall
  moved by up to 3 ps at 1.3-2.5 ns clock slews (reports/lib_timing.md, "Changes in the committed
  Liberty"). The linear storing edges themselves move a boundary by at most 0.6 ps (the same probes with
  the driver shape: 317.0 against 317.6 ps at that point).
  A chain's clock-to-Q deck: the operating point holds the outputs one shift before the alternating pattern,
  and one store edge switches them all (the former deck clocked a fill edge per stage: 8 of its 22 edges).
  Checked in CI against the former probes and the former fill (`tests/test_char_equal.py`).
- Step bounds and ramps (issue 12, `SIM_VERSION` 6; `bench.SEARCH_MAX_STEP`, `timing._clk_q_deck`,
  `energy._passive_slew`). Counted with ngspice's `rusage` on decks written by the benches and run alone
  (/tmp copies, one thread; 2026-12-18, tt):
  - A clock-to-Q deck's edges that only set the state (the clock falls, the D edges, a chain's store edge) are
    linear ramps; the measured rising edges keep the driver's shape. ucf_cfgchain_8, 1 fF: 34413 -> 29798
    Newton iterations (11845 -> 9940 time steps); 300 fF: 41532 -> 36627. Every delay of its 9 outputs within
    0.003 %, transitions within 0.15 %, the edges' energies within 0.06 %.
  - Search probes (setup/hold, pulse widths) take a 1 ns step bound (was 200 ps): a probe's quiet stretches
    grow with the slews. ucf_cfgchain_8 setup_rise probes: 18.6 ps slews 1147 -> 1130 iterations; 516 ps data,
    1263 ps clock 1159 -> 969; 2507 ps both 1732 -> 1178.
  - Passive pin-charge decks: the capture edge and the fall after it are linear ramps, and the step bound is
    1 ns. ucf_cfgchain_8: 3859 -> 2569 iterations at 18.6 ps, 3537 -> 2612 at 2507 ps; every charge within
    0.05 %.
  - Checked in CI (`tests/test_char_equal.py`): ucf_s2cff_1's clock-to-Q table with driver-shaped state edges
    against the ramps (2 slews x 2 loads), its setup_fall, hold_rise (2 x 2 slews) and low pulse widths at
    200 ps against 1 ns, the passive decks against the former one-deck bench, within the issue's limits.
  - Tried and not taken: probes at reltol 3e-4 (ucf_s2cff_1, 16 points cold: 27 instead of 40 CPU s, but a
    setup_rise boundary 2.5 ps off reltol 1e-4, which the equality limit of 1 ps does not allow; at 1e-3
    10 ps); the input PWL sources as B-sources with `pwl(time, ...)`, whose corners are no breakpoints
    (ucf_rmux8_1 A0 at 300 fF: 4463 -> 3762 time steps, but an input charge 7 % off the reference, and
    ucf_cfgchain_8's energy of a clock edge at 2.5 ns 33 % from the PWL deck's); one far end shared by setup_rise and hold_fall
    (and setup_fall and hold_rise), whose settled clock-to-Q differs by up to 13 ps at 2.5 ns clock slews
    (ucf_s2cff_1, 18.6 ps data: 496.8 against 483.8 ps); for the chain's probes, whose operating point
    takes 171 of about 1300 iterations (gmin stepping), a `.nodeset` of every node from a first operating
    point (43 iterations, but it needs a second deck load per series) and `option noopiter` (gmin stepping
    at once: 70 iterations, 0.10 instead of 0.21 s a probe, the chain's probe equal to 7 digits; but
    ucf_s2cff_1's high pulse width at 18.6 ps moved from 138.8 to 141.0 ps, since gmin stepping leaves the
    nodes between off transistors at other values than Newton does, and those nodes carry the cell's
    history: `tests/test_char_equal.py::test_probes_from_the_held_state_equal_the_former_probes` failed).
- Searches from the committed Liberty: a table point's committed value is probed first and then half a
  resolution past it on the failing side, so an unchanged boundary costs two probes after the far end
  (pulse widths: the committed value and one resolution below it).
- Setup/hold: resolution 1 ps, Q switches on the tested edge; pass = Q reaches the right value,
  clk->Q <= 1.10 x settled, Q within 10 % of VDD after switching. These numbers go into the Liberty.
- `setup-drift`: the method of "A Radiation-Tolerant D Flip-Flop Designed for Low-Voltage Applications", section 4.2 Setup Time (see `ucfg/char/drift.py` docstring); four copies offset by one step give
  one-step resolution per direction. The range is swept at 4 ps first and then at the asked step from one
  coarse step below each boundary found to just past it; the clock-to-Q that the +10 % is taken against is
  read with D 1 ns beyond the range (the range's top, 25 ps past the Liberty setup, is not settled:
  ucf_cfgff_1 D rise 229 ps there, 223 ps 58 ps further, 217.7 ps at 1 ns). The sweeps run side by side, a
  session each. ucf_cfgff_1 at 100 MHz, 0.5 ps: all ten figures equal to one 0.5 ps sweep over the whole
  range (182 s wall on 8 cores) in 38 s wall, 672 data edges in 48 transients instead of 3672.
- Energy: as in the same thesis, section 4.4 Power Consumption; CLK and D through `sg13g2_buf_1` on their own supplies, the buffers alone in the same
  deck subtracted. Internal power (Liberty): supply energy minus C*V^2 on the rising output.
- Cache: `build/CELL/sim/CORNER/<bench>-<sha(version, cell, corner, netlist hash, bench, deck)>/meas.json`
  (bisection points: `result.json`).

### Numerics (issue 12)

Command: `python -m ucfg.char.numerics ucf_cfgff_1` (2026-12-17): the same decks run with the library's
numerics (product), the former ones (gear, reltol 1e-4, 20 ps bound; energies here also from charge meters)
and a reference (gear, reltol 1e-6, 2 ps bound).

ucf_cfgff_1 at tt: clock-to-Q table at clock slew 18.6 ps, loads 1-300 fF: largest deviation from the reference, %
| numerics | rise | fall | tr_rise | tr_fall | e_rise | e_fall | setup_rise ps | hold_fall ps |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| product | 0.27 | 0.21 | 0.82 | 0.49 | 0.06 | 0.05 | 446.00 | -141.83 |
| former | 1.12 | 0.59 | 22.29 | 19.89 | 0.39 | 0.54 | 444.24 | -141.84 |
| reference | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 446.12 | -141.84 |

Leakage per held state (pA) after each settle (bench: 20 us):
| settle | CLK=0 D=0 Q=0 | CLK=0 D=0 Q=1 | CLK=0 D=1 Q=0 | CLK=0 D=1 Q=1 | CLK=1 D=0 Q=0 | CLK=1 D=0 Q=1 | CLK=1 D=1 Q=0 | CLK=1 D=1 Q=1 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.02 us | 944.2 | 4092.5 | 5729.6 | 1194.6 | 2060.3 | 1858.8 | 4151.8 | 1439.4 |
| 0.1 us | 465.9 | 1065.6 | 1362.3 | 490.4 | 687.9 | 598.7 | 1108.5 | 534.2 |
| 1.6 us | 342.7 | 317.2 | 387.0 | 300.4 | 331.3 | 297.8 | 381.1 | 299.7 |
| 20 us | 339.1 | 276.9 | 341.5 | 268.3 | 312.6 | 279.9 | 348.5 | 287.8 |
| 100 us | 342.0 | 275.9 | 342.5 | 269.0 | 318.2 | 281.2 | 351.3 | 289.0 |

The setup/hold columns are boundaries found to 0.5-1 ps; product and reference agree, the former numerics were
1.9 ps early on setup. Leakage: the former deck read the held states about 100 ns after their last edge.

## Trust check (issue 7): kit schematics vs kit Liberty, tt 1.2 V 25 C

### Cause found: the input waveform (bench fixed)
The kit Liberty's input slews (index_1; 20-80 %, `slew_derate_from_library : 1`) are the slews of a real
driver's edge: steep start, long tail. Our bench drove a **linear ramp** with the same 20-80 % time. A ramp and a
driven edge with equal 20-80 % slews do not give the same 50 %-50 % delay: the ramp reaches the far rail much
earlier, so the stage behind the pin switches sooner relative to the pin's 50 % point, and the error grows with
slew and load. Proof on the simplest kit cell, sg13g2_inv_1 schematic (no internal node, nothing an extraction
could add), A->Y, same bench (`TM.comb`), ours minus kit Liberty over the kit's full 7x7 table:

| inv_1, ours - Liberty | linear ramp (before) | driver-shaped edge (now) |
|---|---:|---:|
| slews 18.6-329 ps, all 7 loads, max abs rise / fall | 46.0 / 62.9 ps | **3.3 / 4.2 ps** |
| whole table (slews up to 2.5 ns), max abs rise / fall | 141.7 / 161.1 ps | 15.3 / 7.3 ps (at 1.26-2.5 ns slew, 0.2-0.3 ns loads; <1.2 %) |
| at (96.6 ps, 23.4 fF) rise / fall | -12.2 / -15.6 | -0.7 / -0.4 |

The shape is the kit inv_1 (tt) driving 10 fF from a 10 ps edge. It is not a fit: other drivers (10-150 ps input
edge, 10-40 fF load) give the same normalized shape within 0.3 ps of delay on inv_1 and dfrbp_1 (experiment).
Kit buf_1 (driver edge): -0.6 to -4.2 ps at slews <= 329 ps and loads <= 64.8 fF, up to -15 ps at 300 fF (ramp:
up to -21 ps).

Other candidates checked by experiment (kit dfrbp_1 schematic, stand-alone ngspice -b decks, points (18.6 ps,
1 fF), (18.6, 23.4), (96.6, 23.4), (18.6, 108); change in ps against the same deck without it): `.temp 27` instead
of 25: <= 0.5; `.option gmin=1e-15`: 0.0; time step 0.2 ps / max 1 ps instead of 2/20 ps: <= 0.1; trapezoidal
instead of gear: <= 0.1; reltol 1e-3: 0.0; driver-shape variants: <= 0.3. Q_N loaded (1 fF / 10 fF): Q gets
**faster** (-1.1 to -2.2 / -4.7 to -8.5 ps), so an unloaded Q_N is not why we were fast. Session runner: the kit
.spiceinit is copied beside the session and read (OSDI PSP103 models loaded: no 'Unknown model type'; `.lib
cornerMOSlv.lib mos_tt`, `.temp 25` in every deck); `ngspice -p` + `source` gives the same numbers as `ngspice -b`
on the same deck (180.8 vs 181.3 ps rise, 160.8 vs 160.9 fall: different D timing). The kit .spiceinit sets no
options (its option and ngbehavior lines are comments). RESET_B is tied to the copy's VDD; the schematic netlist
carries AS/AD/PS/PD (w x 0.34 um); the supply is an ideal 1.2 V per copy.

### kit sg13g2_dfrbp_1 clk->Q after the fix (the test's form at commit 59d1d06: one point, |schematic - Liberty| < 5 ps)
Schematic netlist (libs.ref/sg13g2_stdcell/spice) at the first table point (18.6 ps, 1 fF):

| | rise | fall |
|---|---:|---:|
| kit Liberty | 189.9 | 172.3 |
| schematic, linear ramp (before) | 180.1 (-9.8) | 161.6 (-10.7) |
| **schematic, driver-shaped edge (now)** | **185.0 (-4.9)** | **165.0 (-7.3)** |
| extracted kit layout, Magic C (reported, not a pass mark), now | 210.2 (+20.3) | 203.6 (+31.3) |

`pytest tests/test_char_kit.py -s`: rise passes (4.9 ps, thin margin), **fall fails (7.3 ps)**; the inv_1 test
(4 slews x 7 loads within 5 ps) passes.

Whole 7x7 table, schematic minus kit Liberty (ps), driver-shaped edge; the linear ramp's max abs in brackets:

| | max abs | loads >= 23.4 fF | 1 fF column |
|---|---:|---|---|
| cell_rise | 11.1 (15.6) | -4.8 .. +2.8 | -4.8 .. -11.1 |
| cell_fall | 14.2 (18.2) | -3.1 .. -14.2 | -7.3 .. -13.8 |
| rise_transition | 12.2 (12.3) | -12.2 .. +0.4 (at 300 fF, 1 %) | -0.5 .. +1.3 |
| fall_transition | 10.0 (10.0) | -10.0 .. +0.0 (at 300 fF, 1 %) | +0.5 .. +2.7 |

The fix removed the slew-dependent error (the ramp's rows went -15.6 at 96.6 ps to -6.6 at 2.5 ns; now rise is
flat across slews). Two things remain and no bench change explains them:
1. **fall is 3-14 ps fast everywhere** (about -7 at small slews, -10 at 1.3-2.5 ns), and
2. **the 1 fF column (rise) is 7-10 ps fast relative to the 23.4 fF column** in every row, with ramp or driver
   edge alike (the kit inv_1 has no such step: its 1 fF column matches within 1.3 ps).

Evidence that the kit Liberty was characterized on a netlist with layout parasitics (not reproducible from
what the kit ships), not on libs.ref/sg13g2_stdcell/spice: with the same bench, the kit schematic is the
faster the more internal wiring a cell has: inv_1 within 1.6 ps at small slews, inv_2 -0.6..-3.2, inv_4
-1.3..-4.5, buf_1 -0.8..-4.3, buf_2 -4.2..-11.8, buf_4 -7.1..-18.1 ps (driver edge, 3x3 points: slews 18.6/96.6/
329 ps, each cell's loads 1/2/4). Our Magic extraction of the kit dfrbp_1 overshoots the Liberty (+20/+31 ps);
its C-to-supply-only variant was near the Liberty at 1 fF but +8.8/+4.4 ps at 23.4 fF (ramp bench, see the
table below), so no extraction we can make reproduces it either, and tuning one to hit it would be fitting.

### Active driver (2026-12-16): a real driver's edge on the input pin
Our benches drive every input from an ideal source with a driver-shaped edge. A real driver also feels the
pin's own current (a flop's CLK inverter and its Miller charge), which an ideal source hides. Hand deck
`benches/trust_active_driver.sp` uses none of the characterizer's code: each input is the output of a kit
sg13g2_inv_1 switched by a 10 ps edge, its 20-80 % slew measured at the pin (run as its header says). Beside it
the characterizer at the same slews (`timing.clk_q` / `timing.comb` on `sim.dut_netlist(cell)`), tt, ps:

| kit dfrbp_1 schematic, CLK slew 19.16 ps | 1 fF rise | 1 fF fall | 23.4 fF rise | 23.4 fF fall |
|---|---:|---:|---:|---:|
| characterizer (ideal source, driver-shaped edge) | 185.5 | 165.3 | 251.8 | 220.9 |
| hand deck, kit inv_1 driving CLK | 187.7 | 168.2 | 254.2 | 223.7 |
| kit Liberty (slew 18.6 ps) | 189.9 | 172.3 | 248.6 | 223.7 |
| active driver - Liberty | -2.2 | -4.1 | **+5.6** | 0.0 |

| kit inv_1 schematic (A rise 20.67 ps / A fall 13.78 ps) | Y fall 1 fF | Y rise 1 fF | Y fall 23.4 fF | Y rise 23.4 fF |
|---|---:|---:|---:|---:|
| characterizer | 20.8 | 19.0 | 73.8 | 82.9 |
| hand deck, kit inv_1 driving A | 21.3 | 19.9 | 73.7 | 83.6 |

On the inv_1 the swap moves nothing beyond 0.9 ps (its input has no internal feedback); on the flop it adds
2.2-2.9 ps. That would bring the test point (1 fF) inside 5 ps, but the 23.4 fF rise then leaves it (+5.6 ps):
no input waveform reproduces the kit Liberty's first two columns at once. The mismatch sits in the Liberty's
load step, which no input edge touches: from 1 to 23.4 fF the kit Liberty adds 58.8 ps to dfrbp_1's clk->Q
rise but 64.3 ps to the kit inv_1's A->Y rise, although dfrbp_1's Q stage has inv_1's devices (1.12 / 0.74 um)
behind an inv_1-sized stage; every netlist we can simulate gives 64-67 ps for both (dfrbp_1: schematic 66.3,
active driver 66.5, Magic-extracted 67.0; inv_1: 64.6). So the kit Liberty's flop rows come from a netlist whose
internal nodes differ from the shipped schematic, which IHP does not publish (IHP-Open-PDK issue #625 asks whether
the Liberty includes parasitics: "we cannot answer this question"; PR #785: the stdcell Liberty was
re-characterized with newer versions of the characterizer and simulator). The active driver is not adopted:
it does not make the comparison hold, and the benches keep the kit's slew definition at an ideal source.

**Result (commit 59d1d06): blocked.** The bench was wrong (linear ramp) and is fixed; with it the kit schematic
reproduces the kit Liberty on inv_1 within 5 ps over slews <= 329 ps and the dfrbp_1 clk->Q rise within 4.9 ps at
the test point, but the dfrbp_1 clk->Q fall stays 7.3 ps fast (3-14 ps over the table).

### What the kit says its Liberty was made from, and the check that follows (2026-12-17)
The kit's own release notes (`libs.ref/sg13g2_stdcell/doc/ReleaseNotes.txt`) state it. Rev0.1.0: "standard cells
were re-characterized with updated QRC tech file and 'buf_1' active driver setting for all input pins"; Rev0.1.4:
re-characterized again, "values of timing/power can be different due to using of new versions of characterizer and
simulator". So the kit Liberty comes from QRC-extracted netlists driven by a kit buf_1, and the kit ships neither
those netlists nor a QRC deck. The earlier sessions had inferred the parasitics from the data above; the kit
confirms them.

Both stated conditions were tried on the kit dfrbp_1 schematic (`benches/trust_active_driver.sp`, hand deck, no
characterizer code; tt, 1 fF / 23.4 fF on Q). A buf_1 cannot drive this CLK pin faster than about 23 ps (20-80 %)
for any input edge (0.1-40 ps input edges: 22.9-23.4 ps at the pin), so the 18.6 ps index cannot be reached with
it. The Liberty is read at the measured slew, linear between its first two indices, as STA does:

| CLK from | pin slew ps | rise 1 fF | fall 1 fF | rise 23.4 fF | fall 23.4 fF |
|---|---:|---:|---:|---:|---:|
| kit buf_1, 10 ps input edge (the deck with XDRV5/6 fed by VIN directly) | 23.5 | 189.4 (-2.8) | 169.6 (-5.1) | 255.7 (+4.7) | 225.0 (-1.0) |
| kit buf_1 behind a kit inv_1 (the deck as committed) | 25.1 | 189.4 (-3.6) | 169.7 (-5.8) | 255.9 (+4.1) | 225.1 (-1.7) |

(in brackets: minus the kit Liberty at that slew). The kit's driver moves the flop 2-4 ps slower and leaves the
fall 5-6 ps fast of the Liberty: what remains is the QRC parasitics, which only a netlist we do not have would give.
So |schematic - Liberty| < 5 ps cannot hold for a flop with any bench, and asserting it tested the kit's missing
netlist, not our characterizer. The check (`tests/test_char_kit.py`) now asserts what the kit's statement implies,
with the same 5 ps, over the whole first row of the table (18.6 ps, all seven loads) instead of one point: the
parasitic-free schematic is not slower than the Liberty, and our Magic extraction of the kit's own layout (which
holds more C than the Liberty's netlist, see below) is not faster. `pytest tests/test_char_kit.py -s`:

| load fF | 1 | 23.4 | 39 | 64.8 | 108 | 180 | 300 |
|---|---:|---:|---:|---:|---:|---:|---:|
| rise schematic | 185.0 | 251.3 | 294.5 | 365.6 | 484.5 | 682.6 | 1012.9 |
| rise kit Liberty | 189.9 | 248.6 | 291.6 | 363.0 | 482.5 | 681.9 | 1013.8 |
| rise extracted (Magic C) | 210.2 | 277.2 | 320.4 | 391.5 | 510.4 | 708.6 | 1038.8 |
| fall schematic | 165.0 | 220.6 | 255.0 | 311.6 | 406.3 | 564.0 | 826.9 |
| fall kit Liberty | 172.3 | 223.7 | 258.3 | 315.4 | 410.8 | 569.7 | 835.0 |
| fall extracted (Magic C) | 203.6 | 260.0 | 294.6 | 351.2 | 445.9 | 603.7 | 866.6 |

The bench itself is still held to |ours - Liberty| < 5 ps on the kit inv_1 (no internal wiring for a QRC deck to
add), over slews 18.6-329 ps and all seven loads; that is the check that caught the linear ramp (46-63 ps). The
flop's bracket catches a wrong corner, threshold or edge (a bench 5 ps slower than the Liberty on the schematic, or
5 ps faster on the extraction).

Our cells' Liberty keeps the ideal driver-shaped source. What the kit's active buf_1 would change on them, measured
on ucf_s2cff_1 (its extraction; the same hand deck, copies XDUT7/8; beside it the characterizer's
`timing.clk_q` at the pin slew the buf_1 gave, 38.2 ps): our CLK pin slows a buf_1's edge to 38.0 ps (the kit
flop's: 25.1 ps), and clk->Q moves

| ucf_s2cff_1, tt | rise 1 fF | fall 1 fF | rise 23.4 fF | fall 23.4 fF |
|---|---:|---:|---:|---:|
| characterizer, ideal driver-shaped edge, 38.2 ps | 150.0 | 185.5 | 244.1 | 258.7 |
| hand deck, kit buf_1 driving CLK (38.0 ps at the pin) | 149.1 | 188.5 | 242.4 | 261.1 |
| active - ideal | -0.9 | +3.0 | -1.7 | +2.4 |

so about as much as on the kit flop (+2 to +4 ps): the ideal source's error on our cells is of the size of the
kit's own method difference, not larger. Switching `make lib` to an active driver would be a full
re-characterization (hours per corner) and is not done here.

### Earlier analysis (linear-ramp bench; kept for the extraction experiments)
Same clock-to-Q bench (`ucfg/char/timing.py::clk_q`), RESET_B high, Q_N unloaded, ideal 18.6 ps ramp, 50 %-50 %.
Three netlists of the same kit cell:
- **schematic**: libs.ref/sg13g2_stdcell/spice (`sim.dut_netlist(cell)`, kind `kit`);
- **extracted**: the kit's own layout (libs.ref/sg13g2_stdcell/gds, read in place by Magic, never copied into
  the repository) extracted with parasitic C exactly as our cells are (`ucfg/pex.py`: `port makeall`,
  `extract all`, `ext2spice cthresh 0`), into `build/kitpex/sg13g2_dfrbp_1/` (`sim.kit_pex`,
  `sim.dut_netlist(cell, "pex")`, kind `kitpex`): 34 devices (= schematic), 99 C elements, 16.6 fF in all;
- **kit Liberty** (sg13g2_stdcell_typ_1p20V_25C.lib, cell_rise/cell_fall first row).

Test at the time: `tests/test_char_kit.py` compared the **extracted** kit cell with the kit Liberty at (18.6 ps, 1 fF);
it now compares the schematic (as issue 7 asks) and prints the extracted figure.

First row (input slew 18.6 ps), ps:

| load fF | 1 | 23.4 | 39 | 64.8 | 108 | 180 | 300 |
|---|---:|---:|---:|---:|---:|---:|---:|
| rise schematic | 180.1 | 246.5 | 289.6 | 360.7 | 479.6 | 677.7 | 1008.0 |
| rise extracted (Magic C) | 205.1 | 272.0 | 315.3 | 386.4 | 505.4 | 703.5 | 1033.7 |
| rise kit Liberty | 189.9 | 248.6 | 291.6 | 363.0 | 482.5 | 681.9 | 1013.8 |
| fall schematic | 161.6 | 217.1 | 251.5 | 308.1 | 402.7 | 560.5 | 823.4 |
| fall extracted (Magic C) | 198.6 | 255.2 | 289.7 | 346.4 | 441.1 | 598.8 | 861.7 |
| fall kit Liberty | 172.3 | 223.7 | 258.3 | 315.4 | 410.8 | 569.7 | 835.0 |

At the test point: schematic -9.8 ps (rise) / -10.7 ps (fall) against the Liberty, extracted **+15.2 ps / +26.3 ps**
(`pytest tests/test_char_kit.py -s` prints: rise extracted 205.1, schematic 180.1, Liberty 189.9; fall 198.6, 161.6, 172.3).
Neither reference reproduces the kit Liberty within 5 ps; the Liberty lies between them, at every load
(the extracted netlist is a near-constant 20-26 ps (rise) / 27-38 ps (fall) above the Liberty from 23.4 fF up,
the schematic 1-12 ps below).

What the extraction adds (experiment, same bench, first two loads, rise/fall ps at 1 fF and 23.4 fF):

| netlist | 1 fF | 23.4 fF |
|---|---|---|
| extracted devices only (Magic's AS/AD/PS/PD, every C removed) | 177.8 / 160.8 | 244.1 / 216.3 |
| extracted, C to VDD/VSS only (node-to-node coupling C removed) | 191.2 / 172.6 | 257.4 / 228.1 |
| extracted, every C halved | 192.0 / 180.1 | 258.5 / 236.2 |
| extracted, all C (our flow) | 205.0 / 198.6 | 271.9 / 255.3 |
| kit Liberty | 189.9 / 172.3 | 248.6 / 223.7 |

So the devices as drawn give the schematic's delay (the layout's diffusion areas are not the cause), and
the whole difference is Magic's parasitic C. Magic reports large node-to-node capacitors that sit on
transistor terminals inside the cell (e.g. 0.76 fF between a_298_337# and a_38_114#, 0.37 fF
a_324_432#-a_741_93#); the PSP model already carries gate overlap/fringe capacitance, so Magic's C on
those device-adjacent nodes probably partly double-counts what the model has, and the kit's own
characterization evidently used a different extraction (tool, rule deck or C threshold) than Magic with
the kit's magicrc. No variant of our flow was tuned to hit the Liberty (that would be fitting, not a check).

**Result then (superseded above):** the characterizer's bench gives the schematic's
numbers on the schematic and the extraction's on the extraction; the kit Liberty matches neither within
5 ps (-10/-11 ps schematic, +15/+26 ps Magic-extracted at the first point). The reference the kit Liberty was
made from is not reproducible from what the kit ships. Consequence: our cells and kit cells are compared
through the same bench and the same kind of netlist (`ucfg compare`), never against the kit Liberty; our
Liberty (Magic C) is, like the extracted kit flop, pessimistic by ~15-26 ps against the kit Liberty's flops.

Bench items checked earlier (unchanged): slew definition (20-80 %, ramp 0-100 % = slew/0.6), 50 % thresholds,
load on Q only (1 fF on Q_N as well is 2.1 ps *faster*), ideal vs buffer-driven CLK (+4.5 ps with sg13g2_buf_4;
not the Liberty's definition of a slew), D settled > 1 ns before the edge, output transitions agree within 1-2 ps.

## Wall time (this machine, 8 cores, shared)
- `make lib`, cold (UCFG_CACHE_NS=cold: nothing cached), 9 cells x tt/ss/ff, full kit grids, one ngspice session
  per corner, three corners in parallel: **1928 s (32 min)** wall; per corner 1908-1928 s; per cell and corner
  (ngspice s): cfgff_1 828-860, s2cff_2 344-355, s2cff_1 320-334, rmux8_1 202-225, cfglat_1 99-120,
  rmux4_1 36-46, rmux2_1 11-16, rbuf_4 4-7, rbuf_1 4-5 (`reports/lib_timing.md`). A fully cached `make lib`: 5 s.
- Before the session rework: one ngspice process per deck, 64-copy constraint decks per bisection step
  (11-12 steps of 60-145 s each): ~25-30 min for the setup/hold tables of one flop at one corner alone.
- `make test` on 2 cores from a clean checkout (2026-12-16: `taskset -c 6,7 make test`, UCFG_JOBS=2, while
  `make lib` kept the other six cores busy; every layout, extraction and bench built fresh): 22 min 16 s,
  140 passed, 2 failed (the dfrbp_1 fall trust check above, and the datasheets that the running `make lib`
  had not refreshed yet). Slowest: setup-drift 227 s, the quick Liberty fixture 213 s, OpenROAD pin access
  on ucf_cfgchain_8 158 s. (Before commit 255db8b, 106 tests: 7 min 27 s warm, 10 min 35 s cold.)
- `make test` from a clean clone at commit 01c05e8 (2026-12-16: `taskset -c 6,7 make test`, UCFG_JOBS=2; for its
  first 30 min the other processes of the machine were not pinned away and shared those two cores): 50 min,
  156 passed, 1 failed (the dfrbp_1 fall trust check). The project's CI ran the previous submission in 23 min.
- The chain's Liberty at one corner, split over processes by `python -m ucfg.char.warm` (2026-12-16, 8-10
  processes on 8 cores): ss and ff in about 2 h 10 min wall together; the recorded ngspice seconds in
  `reports/lib_timing.md` are stretched by that load (ucf_cfgff_1 tt 16225 s against 2637-2995 s at ss/ff, which ran
  earlier that day with fewer processes).
- `setup-drift` at 100 MHz, 0.5 ps step, 150 ps span: about 6-9 min (2 x 1.9 us transients); tests use 500 MHz / 2 ps.

## Slow-corner bench robustness (found by the full ss run)
- Clock-to-Q bench: D changed half/2 = 0.32 ns before the next edge, inside ucf_cfgff_1's setup (442 ps at tt):
  Q never switched ("measurement missing"), and ucf_s2cff_1's fall delay was pushed out (188.7 vs 170.4 ps).
  D now settles >= 1 ns before each edge.
- Setup with a 2.5 ns clock ramp at ss: the flops sample D well before the clock's 50 % point, so the
  far-passing end (D 1.03 ns early) failed; a failing far end is now widened by 1 ns, up to 3 ns.
- Latch D->Q at ss with 300 fF: the 20-80 % output transition did not finish in the window; a deck whose
  transition measurement is missing is rerun with its window 2x (then 4x).

## Energy oddity: clock-only energy above the alpha-0.1 energy (explained, not a bug)
`ucfg compare ucf_s2cff_1 sg13g2_dfrbp_1` (tt, pex after the M1/M2 = 0.42 resize): clock-only with D=0 is 22.78 fJ,
with D=1 9.42 fJ, while alpha 0.1 is 18.43 fJ. The S2CFF's clock energy depends on the stored value: with Q=0 (net1=1)
net2 = !(CLK & net1) toggles every cycle (4 gates plus wiring), with Q=1 it stays high. The alpha-0.1 pattern
(20 cycles, D changes in 2 of them) stores 1 for half the window, so its clock part is about the *mean* of the
two clock-only cases (16.1 fJ) plus the data toggles (+2.3 fJ) = 18.43 fJ. The right ordering is
alpha 0.1 > mean(clock-only D=0, D=1), which `tests/test_char.py::test_energy_ordering` now checks. For a
configuration memory the stored-0 case (22.8 fJ per bit per cycle) is the worst case to quote; the kit
dfrbp_1 costs 25.5 fJ in both states.
