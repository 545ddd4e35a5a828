# ucf_cfglat_1

**Function:** Q = D while EN = 1, held while EN = 0

**Size:** 6.72 x 3.78 um = 25.40 um^2 (14 sites)

## Pins

| pin | direction | description |
|---|---|---|
| D | input | data |
| EN | input | load enable, high = transparent |
| Q | output | output |
| VDD, VSS | supply | 1.2 V nominal |

## Timing (Liberty, smallest input slew, second load index)

Not characterized yet: no ucfg_typ_1p20V_25C.lib, ucfg_slow_1p08V_125C.lib, ucfg_fast_1p32V_m40C.lib in views/lib (`make lib`).

## Against the kit neighbour sg13g2_dlhq_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 25.40 | 30.84 | 0.82 |

The PDF (`ucfg datasheet ucf_cfglat_1`, build/ucf_cfglat_1/ucf_cfglat_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
