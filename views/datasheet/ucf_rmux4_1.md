# ucf_rmux4_1

**Function:** X = A[{S1,S0}]

**Size:** 11.52 x 3.78 um = 43.55 um^2 (24 sites)

## Pins

| pin | direction | description |
|---|---|---|
| A0 | input | data input |
| A1 | input | data input |
| A2 | input | data input |
| A3 | input | data input |
| S0 | input | select (static configuration bit) |
| S1 | input | select (static configuration bit) |
| X | output | restoring output |
| VDD, VSS | supply | 1.2 V nominal |

## Timing (Liberty, smallest input slew, second load index)

Not characterized yet: no ucfg_typ_1p20V_25C.lib, ucfg_slow_1p08V_125C.lib, ucfg_fast_1p32V_m40C.lib in views/lib (`make lib`).

## Against the kit neighbour sg13g2_mux4_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 43.55 | 38.10 | 1.14 |

The PDF (`ucfg datasheet ucf_rmux4_1`, build/ucf_rmux4_1/ucf_rmux4_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
