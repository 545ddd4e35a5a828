# Characterizer (issue 7): method and trust check

Code: `ucfg/sim.py` (ngspice runner, netlist provider, cache), `ucfg/char/` (benches, Liberty),
`benches/*.sp` (deck templates). CLI registry: `ucfg.char.commands.COMMANDS`
(`char`, `setup-drift`, `energy`, `compare`, `lib`).

## Method
- ngspice-45, kit `.spiceinit` copied beside each deck, `PDK=ihp-sg13g2`, `.lib cornerMOSlv.lib mos_<corner>`,
  `.option method=gear reltol=1e-4`, `.tran 2p T 0 20p` (the bounded step avoids a "timestep too small" at
  the end of long quiet stretches with the PSP models, and is faster).
- One deck holds many independent copies of the cell (one per table point or bisection probe), each with
  its own ideal sources and VDD source; clock-to-Q runs one deck per clock slew.
- Input slew = 20-80 % time of a linear ramp (ramp 0-100 % = slew/0.6); delays 50 %-50 %; transitions 20-80 %
  (the kit Liberty's thresholds). Table indices are the kit Liberty's own (`TIMING_DELAY_7x7ds1`, `CONSTRAINT_4x4`, ...).
- Setup/hold: parallel bisection to 1 ps, Q switches on the tested edge; pass = Q reaches the right value,
  clk->Q <= 1.10 x settled, Q within 10 % of VDD after switching. These numbers go into the Liberty.
- `setup-drift`: thesis 4.2 method (see `ucfg/char/drift.py` docstring); four copies offset by one step give
  one-step resolution per direction.
- Energy: thesis 4.4; CLK and D through `sg13g2_buf_1` on their own supplies, the buffers alone in the same
  deck subtracted. Internal power (Liberty): supply energy minus C*V^2 on the rising output.
- Cache: `build/CELL/sim/CORNER/<bench>-<sha(version, cell, corner, netlist hash, bench, deck)>/meas.json`.

## Trust check: kit sg13g2_dfrbp_1 schematic vs kit Liberty, tt 1.2 V 25 C
Same clock-to-Q bench (`ucfg/char/timing.py::clk_q`), kit netlist from libs.ref/sg13g2_stdcell/spice, RESET_B high,
Q_N unloaded. Test: `tests/test_char_kit.py` (5 ps at the first table point; not widened, it FAILS).

What was checked (experiment script: the bench copies with one change each, same deck, same session):

| item | kit Liberty says | our bench | effect at (18.6 ps, 1 fF) |
|---|---|---|---|
| slew definition | slew_lower/upper 20/80, slew_derate_from_library 1 | ramp 0-100 % = slew/0.6 (31 ps); measured 20-80 % of the CLK source = 18.6 ps | correct; a 0-100 % = 18.6 ps ramp would be 3.7 ps *faster* still |
| delay thresholds | input/output 50 % | 50 %-50 % | correct |
| load | index_2 = total output net capacitance on Q | 1 fF on Q, Q_N open | 1 fF on Q_N too: 2.1 ps *faster* (not slower) |
| input edge | ideal ramp (usual for the kit's flow) | ideal ramp | through sg13g2_buf_4 (19.5 ps at the pin): +4.5 ps rise/fall, a constant offset at every load; not adopted (not the Liberty's definition of an 18.6 ps slew) |
| CLK vs D order | D settled long before the edge | D changes a quarter period after the falling CLK edge, > 1 ns before the tested edge | no effect |
| output transition (20-80 %) | 20.1 / 15.9 ps at 1 fF; 103.3 / 79.0 at 23.4 fF; 1215 / 907 at 300 fF | 21.1 / 17.4; 103.0 / 78.5; 1207 / 898 | agree within 1-2 ps: the output stage and the load are the same |

Whole first row (slew 18.6 ps), ours (ideal ramp) vs kit Liberty, ps:

| load fF | 1 | 23.4 | 39 | 64.8 | 108 | 180 | 300 |
|---|---:|---:|---:|---:|---:|---:|---:|
| rise ours | 180.9 | 247.1 | 290.3 | 361.5 | 480.4 | 678.6 | 1008.8 |
| rise kit | 189.9 | 248.6 | 291.6 | 363.0 | 482.5 | 681.9 | 1013.8 |
| fall ours | 160.8 | 216.1 | 250.5 | 307.2 | 401.9 | 559.7 | 822.6 |
| fall kit | 172.3 | 223.7 | 258.3 | 315.4 | 410.8 | 569.7 | 835.0 |

**Result (open, reported, tolerance not widened):** after checking every bench item above, nothing in the
bench is wrong, and the kit schematic stays 9.0 ps (rise) / 11.5 ps (fall) faster than the kit Liberty at
(18.6 ps, 1 fF). The difference is not a bench artifact:
- Fall: a near-constant offset of 8-12 ps at every load while the output transitions agree within
  1-2 ps: extra delay *inside* the cell (clkpos/clkneg, net5 -> net1 path), not at the output. That is what
  wiring capacitance of a post-layout netlist does; the kit Liberty was very likely characterized on an
  extracted netlist (or an older model card), which the schematic netlist in libs.ref cannot reproduce.
- Rise: 1.3-3 ps at 23.4-180 fF (within "a few ps") but 9 ps at 1 fF: the Liberty's 1->23.4 fF step
  (58.7 ps) is smaller than ours (66.2 ps) although the rise transitions agree, so only the Liberty's 1 fF
  entry is off the pattern.
- A real, buffer-driven CLK edge adds 4.5 ps (buf_4) to 8.5 ps (buf_1, 23 ps slew) and would hide most of
  the 1 fF gap, but it is not what an 18.6 ps ideal-ramp slew means and it would over-shoot at larger loads
  (251.7 vs 248.6 ps at 23.4 fF), so it is not used.
Consequence for our Liberty: our numbers come from our extracted netlists with the same bench; against the
kit's Liberty, a kit flop appears ~10 ps slower than the kit schematic would be, so comparisons of our cells
with kit cells are done with both netlists through the same bench (`ucfg compare`), never against the kit
Liberty.

## Wall time (this machine, UCFG_JOBS=2)
- clk->Q 7x7 table: 11 s per cell and corner; quick Liberty (2x2 grids, all groups): 148 s per cell and corner (schematic).
- `setup-drift` at 100 MHz, 0.5 ps step, 150 ps span: about 6-9 min (2 x 1.9 us transients); tests use 500 MHz / 2 ps.
- Full-grid `make lib` for three corners: not yet benchmarked (see open problems in the final notes).

## Energy oddity: clock-only energy above the alpha-0.1 energy (explained, not a bug)
`ucfg compare ucf_s2cff_1 sg13g2_dfrbp_1` (tt, pex, this run): clock-only with D=0 is 24.04 fJ, with D=1 9.44 fJ,
while alpha 0.1 is 19.05 fJ. The S2CFF's clock energy depends on the stored value: with Q=0 (net1=1)
net2 = !(CLK & net1) toggles every cycle (4 gates plus wiring), with Q=1 it stays high. The alpha-0.1 pattern
(20 cycles, D changes in 2 of them) stores 1 for half the window, so its clock part is about the *mean* of the
two clock-only cases (16.7 fJ) plus the data toggles (+2.3 fJ) = 19.05 fJ. The right ordering is
alpha 0.1 > mean(clock-only D=0, D=1), which `tests/test_char.py::test_energy_ordering` now checks. For a
configuration memory the stored-0 case (24.0 fJ per bit per cycle) is the worst case to quote; the kit
dfrbp_1 costs 25.5 fJ in both states.
