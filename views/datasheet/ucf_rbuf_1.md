# ucf_rbuf_1

**Function:** X = A

**Size:** 2.88 x 3.78 um = 10.89 um^2 (6 sites)

## Pins

| pin | direction | description |
|---|---|---|
| A | input | input |
| X | output | output, drive 1 |
| VDD, VSS | supply | 1.2 V nominal |

## Timing (Liberty, smallest input slew, second load index)

Not characterized yet: no ucfg_typ_1p20V_25C.lib, ucfg_slow_1p08V_125C.lib, ucfg_fast_1p32V_m40C.lib in views/lib (`make lib`).

## Against the kit neighbour sg13g2_buf_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 10.89 | 7.26 | 1.50 |

The PDF (`ucfg datasheet ucf_rbuf_1`, build/ucf_rbuf_1/ucf_rbuf_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
