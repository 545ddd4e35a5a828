# ucf_rmux2_1

**Function:** X = A[S]

**Size:** 5.76 x 3.78 um = 21.77 um^2 (12 sites)

## Pins

| pin | direction | description |
|---|---|---|
| A0 | input | data input |
| A1 | input | data input |
| S | input | select (static configuration bit) |
| X | output | restoring output |
| VDD, VSS | supply | 1.2 V nominal |

## Timing (Liberty, smallest input slew, second load index)

Not characterized yet: no ucfg_typ_1p20V_25C.lib, ucfg_slow_1p08V_125C.lib, ucfg_fast_1p32V_m40C.lib in views/lib (`make lib`).

## Against the kit neighbour sg13g2_mux2_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 21.77 | 18.14 | 1.20 |

The PDF (`ucfg datasheet ucf_rmux2_1`, build/ucf_rmux2_1/ucf_rmux2_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
