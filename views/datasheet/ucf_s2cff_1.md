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

| arc | type | tt rise ps | tt fall ps |
|---|---|---|---|
| CLK -> Q | rising_edge | 226.8 | 243.6 |
| CLK -> CLK | min_pulse_width | 135.1 | 230.3 |
| CLK -> D | hold_rising | -17.6 | -177.2 |
| CLK -> D | setup_rising | 219.2 | 328.7 |

## Energy and leakage (Liberty)

| item | tt |
|---|---|
| internal energy CLK->Q rise/fall fJ | 10.56/18.45 |
| internal energy CLK rise/fall fJ | -4.12/4.15 |
| internal energy D rise/fall fJ | 11.55/13.64 |
| leakage nW | 0.485 |

## Against the kit neighbour sg13g2_dfrbp_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 43.55 | 52.62 | 0.83 |
| tt CLK->Q rise ps | 226.8 | 218.3 | 1.04 |
| tt leakage nW | 0.485 | 0.567 | 0.86 |

The PDF (`ucfg datasheet ucf_s2cff_1`, build/ucf_s2cff_1/ucf_s2cff_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
