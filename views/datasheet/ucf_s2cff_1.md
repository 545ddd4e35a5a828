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
| CLK -> Q | rising_edge | 226.8 | 243.6 | 368.3 | 386.6 | 152.6 | 163.3 |
| CLK -> CLK | min_pulse_width | 135.1 | 230.3 | 220.8 | 360.7 | 95.5 | 147.5 |
| CLK -> D | hold_rising | -17.6 | -177.2 | -23.9 | -274.5 | -14.9 | -115.0 |
| CLK -> D | setup_rising | 219.2 | 328.7 | 364.2 | 522.8 | 144.5 | 210.9 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy CLK->Q rise/fall fJ | 10.56/18.45 | 8.42/14.74 | 12.81/22.59 |
| internal energy CLK rise/fall fJ | -4.12/4.15 | -3.28/3.33 | -5.04/5.09 |
| internal energy D rise/fall fJ | 11.55/13.64 | 9.25/10.86 | 14.23/17.12 |
| leakage nW | 0.485 | 1.343 | 0.707 |

## Against the kit neighbour sg13g2_dfrbp_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 43.55 | 52.62 | 0.83 |
| tt CLK->Q rise ps | 226.8 | 218.3 | 1.04 |
| tt leakage nW | 0.485 | 0.567 | 0.86 |
| ss CLK->Q rise ps | 368.3 | 340.7 | 1.08 |
| ss leakage nW | 1.343 | 2.634 | 0.51 |
| ff CLK->Q rise ps | 152.6 | 149.3 | 1.02 |
| ff leakage nW | 0.707 | 1.161 | 0.61 |

The PDF (`ucfg datasheet ucf_s2cff_1`, build/ucf_s2cff_1/ucf_s2cff_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
