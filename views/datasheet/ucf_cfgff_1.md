# ucf_cfgff_1

**Function:** Q <= SE ? SI : D on rising CLK

**Size:** 15.84 x 3.78 um = 59.88 um^2 (33 sites)

## Pins

| pin | direction | description |
|---|---|---|
| D | input | data |
| SI | input | scan in (previous bit's Q) |
| SE | input | scan enable, 1 selects SI |
| CLK | input | clock, rising edge |
| Q | output | output |
| VDD, VSS | supply | 1.2 V nominal |

## Timing (Liberty, smallest input slew, second load index)

| arc | type | tt rise ps | tt fall ps |
|---|---|---|---|
| CLK -> Q | rising_edge | 284.7 | 275.7 |
| CLK -> CLK | min_pulse_width | 100.7 | 254.5 |
| CLK -> D | hold_rising | -289.0 | -141.1 |
| CLK -> D | setup_rising | 442.0 | 343.8 |
| CLK -> SI | hold_rising | -273.6 | -124.0 |
| CLK -> SI | setup_rising | 423.9 | 322.7 |

## Energy and leakage (Liberty)

| item | tt |
|---|---|
| internal energy CLK->Q rise/fall fJ | 17.74/9.51 |
| internal energy CLK rise/fall fJ | 1.05/10.44 |
| internal energy D rise/fall fJ | 15.58/21.56 |
| internal energy SI rise/fall fJ | 15.54/19.36 |
| leakage nW | 0.709 |

## Against the kit neighbour sg13g2_sdfbbp_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 59.88 | 63.50 | 0.94 |
| tt CLK->Q rise ps | 284.7 | 285.1 | 1.00 |
| tt leakage nW | 0.709 | 0.816 | 0.87 |

The PDF (`ucfg datasheet ucf_cfgff_1`, build/ucf_cfgff_1/ucf_cfgff_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
