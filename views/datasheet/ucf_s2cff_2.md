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
| CLK -> Q | rising_edge | 232.1 | 244.3 | 376.8 | 384.4 | 157.7 | 163.9 |
| CLK -> CLK | min_pulse_width | 188.6 | 232.5 | 303.5 | 362.9 | 132.9 | 149.7 |
| CLK -> D | hold_rising | -20.0 | -177.7 | -27.2 | -274.6 | -16.8 | -115.7 |
| CLK -> D | setup_rising | 214.8 | 328.1 | 351.0 | 518.8 | 140.0 | 207.0 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy CLK->Q rise/fall fJ | 16.13/23.79 | 12.82/19.06 | 20.41/29.28 |
| internal energy CLK rise/fall fJ | -4.11/4.15 | -3.26/3.33 | -5.06/5.10 |
| internal energy D rise/fall fJ | 11.56/13.66 | 9.29/10.91 | 14.29/16.99 |
| leakage nW | 0.305 | 1.436 | 0.627 |

## Against the kit neighbour sg13g2_dfrbp_2

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 45.36 | 54.43 | 0.83 |
| tt CLK->Q rise ps | 232.1 | 231.2 | 1.00 |
| tt leakage nW | 0.305 | 0.686 | 0.44 |
| ss CLK->Q rise ps | 376.8 | 360.9 | 1.04 |
| ss leakage nW | 1.436 | 3.214 | 0.45 |
| ff CLK->Q rise ps | 157.7 | 158.4 | 1.00 |
| ff leakage nW | 0.627 | 1.384 | 0.45 |

The PDF (`ucfg datasheet ucf_s2cff_2`, build/ucf_s2cff_2/ucf_s2cff_2_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
