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

`make demo` places and routes both tiles with OpenROAD-flow-scripts (`demo/orfs/config.mk`),
signs the routed ucfg_tile off with the kit's KLayout DRC (density included) and LVS, extracts it
with Magic and runs every bitstream on it in ngspice; see `reports/demo.md` for the numbers and the
time each step takes.
