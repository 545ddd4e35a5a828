# ucf_s2cff_2

**Function:** Q <= D on rising CLK (drive 2)

**Size:** 12.00 x 3.78 um = 45.36 um^2 (25 sites)

## Pins

| pin | direction | description |
|---|---|---|
| D | input | data |
| CLK | input | clock, rising edge |
| Q | output | output, drive 2 |
| VDD, VSS | supply | 1.2 V nominal |

## Timing (Liberty, smallest input slew, second load index)

| arc | type | tt rise ps | tt fall ps | ss rise ps | ss fall ps | ff rise ps | ff fall ps |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 232.2 | 246.0 | 376.8 | 385.0 | 157.9 | 165.0 |
| CLK -> CLK | min_pulse_width | 188.6 | 232.5 | 303.5 | 362.9 | 132.9 | 149.7 |
| CLK -> D | hold_rising | -20.3 | -177.7 | -26.7 | -274.3 | -15.7 | -115.1 |
| CLK -> D | setup_rising | 216.2 | 326.9 | 351.6 | 517.3 | 141.9 | 210.8 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy CLK->Q rise/fall fJ | 16.23/24.02 | 12.85/19.11 | 19.32/29.66 |
| internal energy CLK rise/fall fJ | -4.12/4.16 | -3.27/3.35 | -5.06/5.11 |
| internal energy D rise/fall fJ | 11.56/13.64 | 9.29/10.90 | 14.29/16.98 |
| leakage nW | 0.546 | 1.649 | 0.823 |

## Against the kit neighbour sg13g2_dfrbp_2

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 45.36 | 54.43 | 0.83 |
| tt CLK->Q rise ps | 232.2 | 231.2 | 1.00 |
| tt leakage nW | 0.546 | 0.686 | 0.80 |
| ss CLK->Q rise ps | 376.8 | 360.9 | 1.04 |
| ss leakage nW | 1.649 | 3.214 | 0.51 |
| ff CLK->Q rise ps | 157.9 | 158.4 | 1.00 |
| ff leakage nW | 0.823 | 1.384 | 0.59 |

The PDF (`ucfg datasheet ucf_s2cff_2`, build/ucf_s2cff_2/ucf_s2cff_2_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
