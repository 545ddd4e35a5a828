# ucf_s2cff_1

**Function:** Q <= D on rising CLK

**Size:** 11.52 x 3.78 um = 43.55 um^2 (24 sites)

## Pins

| pin | direction | description |
|---|---|---|
| D | input | data |
| CLK | input | clock, rising edge |
| Q | output | output |
| VDD, VSS | supply | 1.2 V nominal |

## Timing (Liberty, smallest input slew, second load index)

| arc | type | tt rise ps | tt fall ps | ss rise ps | ss fall ps | ff rise ps | ff fall ps |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 232.2 | 246.7 | 374.8 | 391.0 | 156.8 | 166.0 |
| CLK -> CLK | min_pulse_width | 141.0 | 232.5 | 225.9 | 362.4 | 99.4 | 149.7 |
| CLK -> D | hold_rising | -19.4 | -179.1 | -26.1 | -276.9 | -16.5 | -116.5 |
| CLK -> D | setup_rising | 220.2 | 333.4 | 359.5 | 526.7 | 143.6 | 209.9 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy CLK->Q rise/fall fJ | 10.52/18.35 | 8.41/14.74 | 13.07/22.47 |
| internal energy CLK rise/fall fJ | -4.11/4.15 | -3.27/3.33 | -5.06/5.10 |
| internal energy D rise/fall fJ | 11.56/13.66 | 9.28/10.90 | 14.28/16.99 |
| leakage nW | 0.244 | 1.132 | 0.512 |

## Against the kit neighbour sg13g2_dfrbp_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 43.55 | 52.62 | 0.83 |
| tt CLK->Q rise ps | 232.2 | 218.3 | 1.06 |
| tt leakage nW | 0.244 | 0.567 | 0.43 |
| ss CLK->Q rise ps | 374.8 | 340.7 | 1.10 |
| ss leakage nW | 1.132 | 2.634 | 0.43 |
| ff CLK->Q rise ps | 156.8 | 149.3 | 1.05 |
| ff leakage nW | 0.512 | 1.161 | 0.44 |

The PDF (`ucfg datasheet ucf_s2cff_1`, build/ucf_s2cff_1/ucf_s2cff_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
