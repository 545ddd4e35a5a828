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
| D -> Q | combinational | 243.7 | 341.2 | 386.4 | 544.3 | 163.6 | 220.3 |
| EN -> Q | rising_edge | 232.6 | 358.2 | 368.3 | 573.7 | 155.9 | 231.7 |
| EN -> EN | min_pulse_width | 178.3 | - | 284.5 | - | 113.9 | - |
| EN -> D | hold_falling | -72.8 | -116.0 | -112.3 | -184.1 | -52.5 | -71.8 |
| EN -> D | setup_falling | 107.1 | 161.2 | 168.2 | 255.7 | 76.9 | 100.9 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy EN->Q rise/fall fJ | 8.52/11.67 | 6.80/9.29 | 10.31/14.37 |
| internal energy D->Q rise/fall fJ | 9.35/11.84 | 7.42/9.61 | 11.56/14.86 |
| internal energy EN rise/fall fJ | -0.39/5.45 | -0.21/4.36 | -0.51/6.86 |
| internal energy D rise/fall fJ | -1.22/1.40 | -0.93/1.11 | -1.55/1.77 |
| leakage nW | 0.188 | 0.672 | 0.315 |

## Against the kit neighbour sg13g2_dlhq_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 25.40 | 30.84 | 0.82 |
| tt D->Q rise ps | 243.7 | 243.3 | 1.00 |
| tt leakage nW | 0.188 | 0.369 | 0.51 |
| ss D->Q rise ps | 386.4 | 376.3 | 1.03 |
| ss leakage nW | 0.672 | 1.701 | 0.40 |
| ff D->Q rise ps | 163.6 | 161.8 | 1.01 |
| ff leakage nW | 0.315 | 0.748 | 0.42 |

The PDF (`ucfg datasheet ucf_cfglat_1`, build/ucf_cfglat_1/ucf_cfglat_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
