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
Q_N unloaded. Test: `tests/test_char_kit.py`.

| clock slew | load | ours rise | kit Liberty rise | ours fall | kit Liberty fall |
|---|---|---:|---:|---:|---:|
| 18.6 ps | 1 fF | 180.1 ps | 189.9 ps | 161.3 ps | 172.3 ps |
| 18.6 ps | 23.4 fF | 246.5 | 248.6 | 216.8 | 223.7 |
| 18.6 ps | 300 fF | 1008.0 | 1013.8 | 823.2 | 835.0 |
| 329.4 ps | 1 fF | 281.7 | 292.2 | 260.2 | (kit) |
| 329.4 ps | 300 fF | 1109.3 | 1115.8 | 922.1 | (kit) |

**Open problem:** at the first table point the schematic is 9.8 ps (rise) and 11.0 ps (fall) faster than the
kit Liberty, not "within a few ps"; the gap shrinks to 2-6 ps at larger loads. The ../shared/kit-recipes.md
claim of agreement compared a 5 fF schematic run with the Liberty's 1 fF entry. Likely cause: the kit
Liberty was characterized on a post-layout netlist (internal wire capacitance adds a roughly fixed delay);
a KLayout/Magic extraction of the kit cell would test that. The test keeps the 5 ps tolerance and fails.
Setup at (18.6 ps, 18.6 ps): ours on the kit schematic 119.6 / 118.8 ps (D rise/fall) vs Liberty 112.5 / 114.9 ps.

## Wall time (this machine, UCFG_JOBS=2)
- clk->Q 7x7 table: 11 s per cell and corner; quick Liberty (2x2 grids, all groups): 148 s per cell and corner (schematic).
- `setup-drift` at 100 MHz, 0.5 ps step, 150 ps span: about 6-9 min (2 x 1.9 us transients); tests use 500 MHz / 2 ps.
- Full-grid `make lib` for three corners: not yet benchmarked (see open problems in the final notes).
