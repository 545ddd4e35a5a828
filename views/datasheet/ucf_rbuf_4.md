# ucf_rbuf_4

**Function:** X = A

**Size:** 4.32 x 3.78 um = 16.33 um^2 (9 sites)

## Pins

| pin | direction | description |
|---|---|---|
| A | input | input |
| X | output | output, drive 4 |
| VDD, VSS | supply | 1.2 V nominal |

## Timing (Liberty, smallest input slew, second load index)

Not characterized yet: no ucfg_typ_1p20V_25C.lib, ucfg_slow_1p08V_125C.lib, ucfg_fast_1p32V_m40C.lib in views/lib (`make lib`).

## Against the kit neighbour sg13g2_buf_4

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 16.33 | 14.52 | 1.13 |

The PDF (`ucfg datasheet ucf_rbuf_4`, build/ucf_rbuf_4/ucf_rbuf_4_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
