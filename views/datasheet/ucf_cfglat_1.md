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

| arc | type | tt rise ps | tt fall ps | ss rise ps | ss fall ps | ff rise ps | ff fall ps |
|---|---|---|---|---|---|---|---|
| D -> Q | combinational | 242.8 | 340.5 | 386.0 | 543.1 | 162.7 | 219.5 |
| EN -> Q | rising_edge | 231.6 | 357.9 | 368.3 | 572.0 | 155.0 | 231.2 |
| EN -> EN | min_pulse_width | 179.3 | - | 283.5 | - | 113.9 | - |
| EN -> D | hold_falling | -72.8 | -115.2 | -112.6 | -182.9 | -52.5 | -71.8 |
| EN -> D | setup_falling | 106.8 | 160.2 | 168.5 | 254.8 | 76.4 | 100.5 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy EN->Q rise/fall fJ | 8.48/11.63 | 6.91/9.30 | 10.25/14.37 |
| internal energy D->Q rise/fall fJ | 9.29/11.76 | 7.39/9.32 | 11.51/14.74 |
| internal energy EN rise/fall fJ | -0.39/5.19 | -0.22/4.14 | -0.51/6.56 |
| internal energy D rise/fall fJ | -1.22/1.40 | -0.93/1.10 | -1.55/1.77 |
| leakage nW | 0.118 | 0.588 | 0.220 |

## Against the kit neighbour sg13g2_dlhq_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 25.40 | 30.84 | 0.82 |
| tt D->Q rise ps | 242.8 | 243.3 | 1.00 |
| tt leakage nW | 0.118 | 0.369 | 0.32 |
| ss D->Q rise ps | 386.0 | 376.3 | 1.03 |
| ss leakage nW | 0.588 | 1.701 | 0.35 |
| ff D->Q rise ps | 162.7 | 161.8 | 1.01 |
| ff leakage nW | 0.220 | 0.748 | 0.29 |

The PDF (`ucfg datasheet ucf_cfglat_1`, build/ucf_cfglat_1/ucf_cfglat_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
