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
| CLK -> Q | rising_edge | 226.9 | 240.8 | 370.2 | 379.7 | 153.4 | 161.1 |
| CLK -> CLK | min_pulse_width | 182.7 | 230.3 | 298.4 | 361.4 | 128.5 | 147.5 |
| CLK -> D | hold_rising | -18.5 | -175.4 | -25.7 | -271.8 | -15.8 | -113.2 |
| CLK -> D | setup_rising | 215.5 | 325.0 | 351.4 | 513.7 | 143.0 | 205.6 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy CLK->Q rise/fall fJ | 16.27/23.95 | 12.82/19.06 | 20.20/29.64 |
| internal energy CLK rise/fall fJ | -4.12/4.15 | -3.28/3.33 | -5.06/5.09 |
| internal energy D rise/fall fJ | 11.55/13.64 | 9.25/10.86 | 14.24/17.12 |
| leakage nW | 0.545 | 1.647 | 0.822 |

## Against the kit neighbour sg13g2_dfrbp_2

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 45.36 | 54.43 | 0.83 |
| tt CLK->Q rise ps | 226.9 | 231.2 | 0.98 |
| tt leakage nW | 0.545 | 0.686 | 0.79 |
| ss CLK->Q rise ps | 370.2 | 360.9 | 1.03 |
| ss leakage nW | 1.647 | 3.214 | 0.51 |
| ff CLK->Q rise ps | 153.4 | 158.4 | 0.97 |
| ff leakage nW | 0.822 | 1.384 | 0.59 |

The PDF (`ucfg datasheet ucf_s2cff_2`, build/ucf_s2cff_2/ucf_s2cff_2_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
