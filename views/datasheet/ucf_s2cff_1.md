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
| CLK -> Q | rising_edge | 232.7 | 248.7 | 374.9 | 391.8 | 157.3 | 167.2 |
| CLK -> CLK | min_pulse_width | 141.0 | 232.5 | 225.9 | 362.9 | 99.9 | 149.7 |
| CLK -> D | hold_rising | -19.4 | -178.6 | -25.8 | -276.2 | -15.7 | -116.0 |
| CLK -> D | setup_rising | 222.4 | 331.5 | 360.2 | 525.8 | 145.8 | 211.6 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy CLK->Q rise/fall fJ | 10.65/18.50 | 8.43/14.77 | 11.91/22.67 |
| internal energy CLK rise/fall fJ | -4.12/4.16 | -3.27/3.35 | -5.06/5.11 |
| internal energy D rise/fall fJ | 11.56/13.64 | 9.28/10.90 | 14.29/16.98 |
| leakage nW | 0.485 | 1.344 | 0.708 |

## Against the kit neighbour sg13g2_dfrbp_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 43.55 | 52.62 | 0.83 |
| tt CLK->Q rise ps | 232.7 | 218.3 | 1.07 |
| tt leakage nW | 0.485 | 0.567 | 0.86 |
| ss CLK->Q rise ps | 374.9 | 340.7 | 1.10 |
| ss leakage nW | 1.344 | 2.634 | 0.51 |
| ff CLK->Q rise ps | 157.3 | 149.3 | 1.05 |
| ff leakage nW | 0.708 | 1.161 | 0.61 |

The PDF (`ucfg datasheet ucf_s2cff_1`, build/ucf_s2cff_1/ucf_s2cff_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
