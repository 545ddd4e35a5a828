# Characterizer (issue 7): method and trust check

Code: `ucfg/sim.py` (ngspice runner, netlist provider, cache), `ucfg/char/` (benches, Liberty),
`benches/*.sp` (deck templates). CLI registry: `ucfg.char.commands.COMMANDS`
(`char`, `setup-drift`, `energy`, `compare`, `lib`).

## Method
- ngspice-45, **one ngspice session per corner** (`ucfg/sim.py::Session`: one `ngspice -p` process started in a
  folder with the kit's `.spiceinit`, `PDK=ihp-sg13g2`; each deck is written to its own folder under
  `build/CELL/sim/CORNER/` and run there by `cd`, `source deck.sp`, `run`, `remcirc`, `destroy all`; its output up
  to a marker is its `ngspice.log`). At most nproc//2 sessions exist (UCFG_JOBS may lower it); threads of one
  corner queue for its session. Start-up (kit OSDI models, ~1.3 s) is paid once per corner, not per deck.
  `.lib cornerMOSlv.lib mos_<corner>`, `.option method=gear reltol=1e-4`, `.tran 2p T 0 20p`.
- Clock-to-Q, energy, passive power and combinational arcs: one deck holds many independent copies of the cell
  (one per table point), each with its own ideal sources and VDD source; clock-to-Q runs one deck per clock slew.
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
- Input slew = 20-80 % time of a linear ramp (ramp 0-100 % = slew/0.6); delays 50 %-50 %; transitions 20-80 %
  (the kit Liberty's thresholds). Table indices are the kit Liberty's own (`TIMING_DELAY_7x7ds1`, `CONSTRAINT_4x4`, ...).
- Setup/hold: bisection to 1 ps, Q switches on the tested edge; pass = Q reaches the right value,
  clk->Q <= 1.10 x settled, Q within 10 % of VDD after switching. These numbers go into the Liberty.
- `setup-drift`: thesis 4.2 method (see `ucfg/char/drift.py` docstring); four copies offset by one step give
  one-step resolution per direction.
- Energy: thesis 4.4; CLK and D through `sg13g2_buf_1` on their own supplies, the buffers alone in the same
  deck subtracted. Internal power (Liberty): supply energy minus C*V^2 on the rising output.
- Cache: `build/CELL/sim/CORNER/<bench>-<sha(version, cell, corner, netlist hash, bench, deck)>/meas.json`
  (bisection points: `result.json`).

## Trust check: kit sg13g2_dfrbp_1 schematic vs extracted layout vs kit Liberty, tt 1.2 V 25 C
Same clock-to-Q bench (`ucfg/char/timing.py::clk_q`), RESET_B high, Q_N unloaded, ideal 18.6 ps ramp, 50 %-50 %.
Three netlists of the same kit cell:
- **schematic**: libs.ref/sg13g2_stdcell/spice (`sim.dut_netlist(cell)`, kind `kit`);
- **extracted**: the kit's own layout (libs.ref/sg13g2_stdcell/gds, read in place by Magic, never copied into
  the repository) extracted with parasitic C exactly as our cells are (`ucfg/pex.py`: `port makeall`,
  `extract all`, `ext2spice cthresh 0`), into `build/kitpex/sg13g2_dfrbp_1/` (`sim.kit_pex`,
  `sim.dut_netlist(cell, "pex")`, kind `kitpex`): 34 devices (= schematic), 99 C elements, 16.6 fF in all;
- **kit Liberty** (sg13g2_stdcell_typ_1p20V_25C.lib, cell_rise/cell_fall first row).

Test: `tests/test_char_kit.py` now compares the **extracted** kit cell with the kit Liberty at (18.6 ps, 1 fF),
tolerance 5 ps (not widened), and prints the schematic figure beside it. **It fails** (see below).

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

**Result (open, test left failing, tolerance not widened):** the characterizer's bench gives the schematic's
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
- `make test` on 2 cores (`taskset -c 6,7 make test`, UCFG_JOBS=2): 7 min 27 s with the bench cache warm,
  10 min 35 s cold (UCFG_CACHE_NS=testcold: every ngspice bench ran); 104 passed, 2 failed (the trust check,
  see above).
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
