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

| arc | type | tt rise ps | tt fall ps |
|---|---|---|---|
| D -> Q | combinational | 239.5 | 337.6 |
| EN -> Q | rising_edge | 228.0 | 354.9 |
| EN -> EN | min_pulse_width | 179.8 | - |
| EN -> D | hold_falling | -69.0 | -120.4 |
| EN -> D | setup_falling | 102.9 | 165.6 |

## Energy and leakage (Liberty)

| item | tt |
|---|---|
| internal energy EN->Q rise/fall fJ | 8.33/11.61 |
| internal energy D->Q rise/fall fJ | 9.24/11.74 |
| internal energy EN rise/fall fJ | -0.39/5.40 |
| internal energy D rise/fall fJ | -1.22/1.38 |
| leakage nW | 0.188 |

## Against the kit neighbour sg13g2_dlhq_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 25.40 | 30.84 | 0.82 |
| tt D->Q rise ps | 239.5 | 243.3 | 0.98 |
| tt leakage nW | 0.188 | 0.369 | 0.51 |

The PDF (`ucfg datasheet ucf_cfglat_1`, build/ucf_cfglat_1/ucf_cfglat_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
