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

| arc | type | tt rise ps | tt fall ps | ss rise ps | ss fall ps | ff rise ps | ff fall ps |
|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 284.7 | 275.7 | 453.4 | 445.0 | 189.8 | 183.8 |
| CLK -> CLK | min_pulse_width | 100.7 | 254.5 | 167.3 | 399.5 | 71.4 | 162.2 |
| CLK -> D | hold_rising | -289.0 | -141.1 | -457.6 | -220.5 | -189.8 | -93.3 |
| CLK -> D | setup_rising | 442.0 | 343.8 | 704.8 | 558.3 | 279.6 | 220.0 |
| CLK -> SI | hold_rising | -273.6 | -124.0 | -432.3 | -194.3 | -179.0 | -81.6 |
| CLK -> SI | setup_rising | 423.9 | 322.7 | 679.1 | 525.1 | 268.3 | 207.2 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy CLK->Q rise/fall fJ | 17.74/9.51 | 14.24/7.68 | 21.41/11.74 |
| internal energy CLK rise/fall fJ | 1.05/10.44 | 0.97/8.24 | 1.09/12.90 |
| internal energy D rise/fall fJ | 15.58/21.56 | 12.53/17.08 | 19.22/26.80 |
| internal energy SI rise/fall fJ | 15.54/19.36 | 12.38/15.52 | 19.04/24.21 |
| leakage nW | 0.709 | 1.816 | 1.014 |

## Against the kit neighbour sg13g2_sdfbbp_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 59.88 | 63.50 | 0.94 |
| tt CLK->Q rise ps | 284.7 | 285.1 | 1.00 |
| tt leakage nW | 0.709 | 0.816 | 0.87 |
| ss CLK->Q rise ps | 453.4 | 445.1 | 1.02 |
| ss leakage nW | 1.816 | 3.658 | 0.50 |
| ff CLK->Q rise ps | 189.8 | 193.6 | 0.98 |
| ff leakage nW | 1.014 | 1.677 | 0.60 |

The PDF (`ucfg datasheet ucf_cfgff_1`, build/ucf_cfgff_1/ucf_cfgff_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
