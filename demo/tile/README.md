# ucfg_tile — the demonstrator eFPGA tile

A one-LUT logic tile built from every ucfg cell: 8 routing inputs, a switch box of routing
multiplexers into a LUT4, two user registers, an output select and two switch-box drivers,
configured by a 26-bit scan chain. `ucfg_tile.v` is the tile; `ucfg_tile_kit.v` is the same tile
with its configuration memory made of kit cells (for the energy comparison in `reports/demo.md`).

```
            CSI ─► [cfgchain_8 u_cc0] ─► [cfgchain_8 u_cc1] ─► [cfgchain_8 u_cc2] ─► [cfgff u_cf0] ─► [cfgff u_cf1] ─► CSO
                     p0..p7 (C0..C7)       p8..p15 (C8..C15)     p16..p23 (selects)      p24              p25
                                                                                          │ CLOAD            │ CLOAD
                                                                                     [cfglat u_lat0]   [cfglat u_lat1]
 IN[7:0] ─┬► rmux8_1 u_m0 (S=p16..18) ─ I0 ─┬───────────────► rbuf_1 u_tb ─► THRU
          ├► rmux4_1 u_m1 (S=p19,20)  ─ I1 ─┤
          ├► rmux4_1 u_m2 (S=p21,22)  ─ I2 ─┼► lut4_1 u_lut ─ lut ─► s2cff_1 u_ff1 ─ q1 ─► s2cff_2 u_ff2 ─ q2
          └► rmux2_1 u_m3 (S=p23)     ─ I3 ─┘                                   (UCLK)               (UCLK)
                         {lut, q1, q2, I3} ─► rmux4_1 u_om (S = u_lat0, u_lat1) ─► rbuf_4 u_ob ─► OUT
```

## Ports

| port | dir | meaning |
|---|---|---|
| CCLK | in | configuration clock; runs all the time (the chain holds with CSE = 0) |
| CSE | in | configuration shift enable: 1 shifts one bit per CCLK rising edge, 0 holds |
| CSI | in | configuration serial input |
| CSO | out | configuration serial output (chain position p25), to daisy-chain the next tile |
| CLOAD | in | high: the two output-select latches copy p24/p25 (transparent); low: they hold |
| UCLK | in | user clock of the two S2CFF registers |
| IN[7:0] | in | routing inputs |
| OUT | out | the selected tile output, driven by ucf_rbuf_4 |
| THRU | out | LUT input I0 re-driven by ucf_rbuf_1 (a switch-box pass-through) |

## Configuration bits (chain positions)

The chain shifts toward CSO: the first bit entered at CSI ends at p25 after 26 CCLK edges.
A bitstream file (`tests/cases/NAME.bits`, written by `ucfg bitstream NAME.json`) lists the bits in
that shift order, so `p25` comes first.

| positions | cell | field | meaning |
|---|---|---|---|
| p0..p15 | u_cc0.Q0..Q7, u_cc1.Q0..Q7 | LUT C0..C15 | X = C[{I3,I2,I1,I0}] |
| p16, p17, p18 | u_cc2.Q0..Q2 | I0 select (S0, S1, S2) | I0 = IN[sel] (rmux8: IN0..IN7) |
| p19, p20 | u_cc2.Q3, Q4 | I1 select (S0, S1) | I1 = {IN0, IN1, IN2, IN3}[sel] |
| p21, p22 | u_cc2.Q5, Q6 | I2 select (S0, S1) | I2 = {IN2, IN3, IN4, IN5}[sel] |
| p23 | u_cc2.Q7 | I3 select (S) | I3 = {IN3, IN7}[sel] |
| p24, p25 | u_cf0.Q, u_cf1.Q → u_lat0, u_lat1 | output select (S0, S1) | OUT = {lut, q1, q2, I3}[sel] |

Selects are binary, S0 the least significant bit, as in the cells' models
(`views/verilog/ucfg_cells.v`). The output selects pass through ucf_cfglat_1 latches loaded in
parallel by CLOAD: while a new bitstream shifts through the chain the tile's output routing keeps
its old value, and it changes in one step when CLOAD pulses.

Registers: on each rising UCLK, q1 <= lut and q2 <= q1 (q1 is ucf_s2cff_1, q2 is ucf_s2cff_2). No
reset: a registered output is defined after one (q1) or two (q2) user-clock edges.

## Configuration files

`tests/cases/NAME.json`:

```json
{"name": "xor4_reg", "lut": "I0 ^ I1 ^ I2 ^ I3",
 "route": {"I0": "IN0", "I1": "IN1", "I2": "IN2", "I3": "IN3"}, "out": "q1"}
```

`lut` is a Python expression over I0..I3 (or a 16-bit table such as `"0x6996"`); `route` picks
each LUT input among that mux's choices (above); `out` is `lut`, `q1`, `q2` or `i3`.
`ucfg bitstream tests/cases/*.json` writes `NAME.bits` beside each. Cases: `xor4_reg` (4-input
XOR, registered), `and4_comb` (AND with an inverted input, combinational), `mux_pipe2` (a 2:1 mux
in the LUT, two register stages), `route_i3` (the LUT bypassed: OUT = IN3 through the switch box).

## Kit-cell variant (`ucfg_tile_kit.v`)

Same ports, same bit order, same bitstreams. Each of the 26 chain bits is a sg13g2_mux2_1
(SE ? SI : Q) feeding a sg13g2_dfrbp_1 (RESET_B tied high); the two output-select latches are
sg13g2_dlhq_1. Everything else (routing muxes, LUT, user registers, drivers) is the same ucfg cells.

## Flow

`make demo` (`demo/flow.py`, steps `views orfs fill drc lvs icarus pex spice energy report
publish`) places and routes both tiles with OpenROAD-flow-scripts (`demo/orfs/config.mk`: stripes
PDN without the ring, CORE_UTILIZATION 55, a 25 um cell-free margin around the core for fill),
fills them with the kit's filler macros (`demo/flow.py filler_macro`), signs both off with the
kit's KLayout DRC (density included) and LVS (deep), runs the Icarus bitstream benches on the
routed netlists, extracts both with Magic (before fill), runs every bitstream on the extracted
tile and the clock-energy benches on both in ngspice, writes `reports/demo.md` and publishes
`build/demo/ucfg_tile.gds` (top cell `ucfg_tile`) and `build/demo/ucfg_tile.v` (and `_kit`).

While cells/ucf_cfgchain_8/layout.py or cells/ucf_lut4_1/layout.py is missing, the routed tile
is the v0 tile (`ucfg_tile_v0.v`, below): same ports, bit order and bitstreams. As soon as both
files exist, `make demo` routes `ucfg_tile.v` / `ucfg_tile_kit.v` instead (`DEMO_TILE=v0|full`
forces one) and `views` runs `ucfg build` for any cell without LEF/GDS.

## Status at commit 12d4e9f (2026-12-16)

What runs today, measured on 8 cores:

* `make test` runs `tests/test_demo_icarus.py`: all four bitstreams pass on the RTL tile and on the
  kit-cell tile with the cells' models (`views/verilog/ucfg_cells.v`) and the kit's Verilog, and a
  deliberately wrong bitstream is caught (under 1 s).
* The `make demo` plumbing has been run end to end up to extraction on a development tile
  (`build/demo/dev`, not committed: the cells that exist plus kit muxes, see below): `orfs` 140 s,
  `fill` 3 s, `drc` 40-60 s, `lvs` 7-11 s (match), `pex` 35 s. ngspice on the extracted,
  filled block is slow: about 5 s of wall time per ns simulated, so one 120 ns energy run takes
  about 10 minutes and one bitstream run (~550 ns) about 45 minutes; see the open problems.

Open problems, in order:

1. ucf_cfgff_1, ucf_cfgchain_8, ucf_rmux8_1 and ucf_lut4_1 have no layout yet, so the real tile
   cannot be placed. `demo/flow.py views` stops with a one-line error naming the first missing one.
2. Pin access: OpenROAD's detailed router (pin-access stage of `5_1_grt`) stops with
   `[ERROR DRT-0073] No access point for b[0].mx/A0 (ucf_rmux2_1)` (and `b[2].mx/A0`, both R0 at
   x = 24.48 / 46.56 um) and `No access point for m4/A2 (ucf_rmux4_1)` / `om4/A2` (MX at
   x = 24.00 / 114.72 um). ucf_rmux2_1 A0 is one Metal1 rect 1.695-1.905 x 1.495-2.745 (0.21 um
   wide) and ucf_rmux4_1 A2 is 4.73-4.99 x 2.935-3.30, next to the VDD rail; with Metal2
   tracks on a 0.42 um pitch and cells on the 0.48 um site, whether a Metal2 track crosses such a
   narrow pin depends on where the cell lands, and at some positions no via fits.
3. LEF pin directions: `ucfg.layout.pin_directions` marks every pin that touches a source/drain as
   OUTPUT, so the transmission-gate inputs (rmux A0..A3) are `DIRECTION OUTPUT` in views/lef. Yosys
   then sees several drivers on each IN net. `demo/flow.py` corrects the direction in its copy
   under build/demo/views/lef (geometry untouched) and says so in the log.
4. Density: with the flow's metal fill plus the kit's filler macros (fill region = the block
   outline, because the kit's macros fill only inside a seal ring) the 150 x 150 um block still
   misses AFil.g (Activ 29.9 % < 35 %), M1.j (23 % < 35 %) and M3.j (34.9 % < 35 %). The die is
   this large only because the platform's power ring needs a core of about 100 um; a PDN without
   the ring, on a die sized to the tile, is the next thing to try.
5. ngspice speed on the extracted block (see above): the floating fill shapes add many nodes.
   Nothing has been simplified yet.
6. No Liberty in views/lib yet: the flow uses a function-only stand-in in build/demo/views.

## Status at commit 3ebddcf (2026-12-16)

* Die sized to the tile: `demo/orfs/config.mk` uses CORE_UTILIZATION 55 and CORE_MARGIN 4 with
  `demo/orfs/pdn.tcl` (the platform's pdn.tcl without the ring: Metal1 follow-pins, TopMetal1/2
  stripes at 20 um pitch as the block's power pins). The v0 tile core is about 62 x 62 um.
* The demo's LEF direction patch is gone (views/lef directions are right now).
* `ucfg_tile_v0.v` / `ucfg_tile_v0_kit.v` (+ `ucfg_v0_parts.v`): the same tile, ports, bit order
  and bitstreams from the cells laid out today (26 x ucf_cfgff_1 chain; rmux8 and lut4 as rmux
  trees). `demo/flow.py` picks it (DEMO_TILE=auto) while ucf_cfgchain_8, ucf_rmux8_1 or ucf_lut4_1
  has no committed layout. All four bitstreams pass on both v0 tiles in Icarus (RTL + cell models).
* ORFS: pin access still fails on every instance of ucf_rmux2_1/A0 and ucf_rmux4_1/A3
  (`[ERROR DRT-0073] No access point`): the Metal1 access run of A0 (rmux2, x 1.44-1.93,
  y 0.505-0.83) and of A3 (rmux4, x 4.5-4.99, y 2.935-3.23) lies under the cell's own Metal2 (the
  pin's internal strap, OBS in the LEF: rmux2 1.655-1.945 x 0.53-0.77, rmux4 4.715-5.005 x
  2.96-3.2); the free Metal1 left beside it is 0.215 um wide. Reported to the cell owner.
  `DEMO_PIN_M2=1` lists such Metal2 as pin geometry in a demo copy of the LEF: both v0 tiles then
  route (orfs 240 s for both on 4 cores) but DRC shows M2.b/M2.a/V1.a/V1.b/M1.b violations at the
  router's vias onto those straps, and LVS does not match; so it is a diagnostic only.
* Density on the small die (v0, DEMO_PIN_M2=1 run, flow metal fill + the kit's filler macros on
  the block extent): Activ 21.3 % (35), GatPoly 14.2 % (15), Metal1 27.0 %, Metal2 17.8 %,
  Metal3 16.1 %, Metal4 20.2 %, Metal5 27.8 % (35), TopMetal1 20.1 %, TopMetal2 16.0 % (25).
  Worse than on the 150 um die: a dense core leaves almost no room for the kit's 3.4 um Activ and
  2 x 5 um metal fill patterns. The kit's filler.py fills only EdgeSeal.holes; its seal ring
  keeps a 25 um empty edge band (39/4 is the density area: measured on a 200 um ring, holes
  15,474 of 40,000 um2), so a seal ring around a small tile cannot meet the global minimums
  either. Not solved: next try is a die with a wide cell-free margin (fill only there), tuned so
  cell area + fill reaches 35 %.
* Not yet done at that commit: extraction without fill, the shortened ngspice bench, the energy
  comparison and reports/demo.md (they need a DRC/LVS-clean routed tile first).

## Status at commit 71675ff (2026-12-16)

* The v0 tile and its kit-cell variant route, fill, pass the kit DRC with **zero** violations
  (density rules included) and LVS **match** (`run_lvs.py --run_mode=deep`, top ports compared);
  numbers and commands in `reports/demo.md`.
* Pin access: the cells' LEF now lists a pin's own Metal2 as pin geometry (cell owner's fix), so
  ucf_rmux2_1 / ucf_rmux4_1 route without the old `DEMO_PIN_M2` workaround. ucf_rmux8_1 is laid
  out but its A3 pin (Metal1 8.58-9.045 x 1.055-1.265) sits inside a ring of the cell's own
  Metal2 OBS (7.775-9.595 x 1.52-1.76 above, 8.285-9.595 x 0.53-0.77 below, 7.775-8.065 and
  9.305-9.595 beside): `[ERROR DRT-0073] No access point for u_m0/A3` in every orientation and
  position; with those two OBS rects removed (diagnostic copy only) A4 fails the same way. So v0
  keeps its rmux8 as rmux4 x 2 + rmux2 (reported to the cell owner).
* Density on the small die, fixed by fill, not by waiving: a 25 um cell-free band around the core,
  the kit's Metal filler at its own distance option of 1.0 um (MnFil.b minimum 0.42, kit default
  1.5/2.0), and the Activ/GatPoly pattern with Activ rows 4.4 um apart (kit 5.0) and GatPoly rows
  2.2 um apart (kit 2.5), kept in phase so that every GatPoly fill row lies inside an Activ fill
  square or spans a 1.0 um gap with both Activ edges 0.2 um inside it (GFil.j >= 0.18; a 4.4 um
  Activ pitch with the kit's 2.5 um GatPoly pitch gave 25 GFil.j violations). Tried and dropped:
  CORE_UTILIZATION 70 (detailed routing stalled with 5 Metal2 spacing violations on the CCLK
  leaves at ucf_cfgff_1/CLK) and a 45 um margin at 55 % (the same stall, 6 violations): the
  router's result depends on placement; 55 % with a 25 um margin routes with 0.
* LVS: the mismatch seen at commit 3ebddcf did not come back once every cell's GDS was rebuilt
  from the committed layouts (`ucfg build CELL`; build/ held only two cells' GDS before this
  run, so the old mismatch could not be looked at again).
* ngspice: the extracted block before fill (the fill is floating metal), KLU solver and a 250 ps
  maximum step: about 1.5 s per simulated ns on a loaded machine. The bitstream bench is
  shortened to the whole shift + CLOAD + CSO check + the 16 vectors that walk the whole LUT
  truth table, at a 5 ns clock (222 ns).
* Results of the run at that commit (all in `reports/demo.md` with their commands): both tiles DRC
  clean and LVS match; all four bitstreams pass in Icarus on both routed netlists and in ngspice
  on the extracted v0 tile (32-33 checks each, 222 ns simulated in 278-366 s of wall time per
  case, two cases at a time); configuration clock energy 28.35 fJ per bit per cycle (ucfg) against
  45.76 fJ (kit cells), ratio 0.62. One uninterrupted `time make demo` took 23 min 22 s
  (the step table in the report).
* Left: the full `ucfg_tile.v` once ucf_cfgchain_8 / ucf_lut4_1 are laid out and ucf_rmux8_1's
  A3/A4 pin access is fixed (then the kit-cell tile `ucfg_tile_kit.v` routes too); an ngspice
  bitstream run of the kit-cell tile (only its energy is simulated).
