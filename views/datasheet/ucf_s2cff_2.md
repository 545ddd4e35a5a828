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
| CLK -> Q | rising_edge | 232.2 | 246.0 | 376.8 | 385.0 | 153.4 | 161.1 |
| CLK -> CLK | min_pulse_width | 188.6 | 232.5 | 303.5 | 362.9 | 128.5 | 147.5 |
| CLK -> D | hold_rising | -20.3 | -177.7 | -26.7 | -274.3 | -15.8 | -113.2 |
| CLK -> D | setup_rising | 216.2 | 326.9 | 351.6 | 517.3 | 143.0 | 205.6 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy CLK->Q rise/fall fJ | 16.23/24.02 | 12.85/19.11 | 20.20/29.64 |
| internal energy CLK rise/fall fJ | -4.12/4.16 | -3.27/3.35 | -5.06/5.09 |
| internal energy D rise/fall fJ | 11.56/13.64 | 9.29/10.90 | 14.24/17.12 |
| leakage nW | 0.546 | 1.649 | 0.822 |

## Against the kit neighbour sg13g2_dfrbp_2

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 45.36 | 54.43 | 0.83 |
| tt CLK->Q rise ps | 232.2 | 231.2 | 1.00 |
| tt leakage nW | 0.546 | 0.686 | 0.80 |
| ss CLK->Q rise ps | 376.8 | 360.9 | 1.04 |
| ss leakage nW | 1.649 | 3.214 | 0.51 |
| ff CLK->Q rise ps | 153.4 | 158.4 | 0.97 |
| ff leakage nW | 0.822 | 1.384 | 0.59 |

The PDF (`ucfg datasheet ucf_s2cff_2`, build/ucf_s2cff_2/ucf_s2cff_2_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
