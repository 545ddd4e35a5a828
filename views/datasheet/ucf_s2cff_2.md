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

| arc | type | tt rise ps | tt fall ps |
|---|---|---|---|
| CLK -> Q | rising_edge | 226.9 | 240.8 |
| CLK -> CLK | min_pulse_width | 182.7 | 230.3 |
| CLK -> D | hold_rising | -18.5 | -175.4 |
| CLK -> D | setup_rising | 215.5 | 325.0 |

## Energy and leakage (Liberty)

| item | tt |
|---|---|
| internal energy CLK->Q rise/fall fJ | 16.27/23.95 |
| internal energy CLK rise/fall fJ | -4.12/4.15 |
| internal energy D rise/fall fJ | 11.55/13.64 |
| leakage nW | 0.545 |

## Against the kit neighbour sg13g2_dfrbp_2

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 45.36 | 54.43 | 0.83 |
| tt CLK->Q rise ps | 226.9 | 231.2 | 0.98 |
| tt leakage nW | 0.545 | 0.686 | 0.79 |

The PDF (`ucfg datasheet ucf_s2cff_2`, build/ucf_s2cff_2/ucf_s2cff_2_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
