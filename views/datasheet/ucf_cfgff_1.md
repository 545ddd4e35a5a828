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
| CLK -> Q | rising_edge | 286.7 | 279.9 | 456.5 | 450.2 | 191.1 | 186.9 |
| CLK -> CLK | min_pulse_width | 108.0 | 255.9 | 172.4 | 400.9 | 76.3 | 163.7 |
| CLK -> D | hold_rising | -290.1 | -142.0 | -459.8 | -221.2 | -190.6 | -93.5 |
| CLK -> D | setup_rising | 445.9 | 340.9 | 709.9 | 555.9 | 284.2 | 217.8 |
| CLK -> SI | hold_rising | -274.2 | -124.6 | -433.7 | -194.5 | -179.4 | -82.5 |
| CLK -> SI | setup_rising | 429.3 | 318.8 | 683.9 | 521.3 | 272.4 | 203.8 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy CLK->Q rise/fall fJ | 17.70/9.53 | 14.30/7.66 | 21.65/11.70 |
| internal energy CLK rise/fall fJ | 1.07/10.20 | 1.03/8.27 | 1.16/12.56 |
| internal energy D rise/fall fJ | 15.62/21.56 | 12.59/17.15 | 19.36/26.75 |
| internal energy SI rise/fall fJ | 15.52/19.47 | 12.47/15.58 | 19.24/24.14 |
| leakage nW | 0.307 | 1.452 | 0.640 |

## Against the kit neighbour sg13g2_sdfbbp_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 59.88 | 63.50 | 0.94 |
| tt CLK->Q rise ps | 286.7 | 285.1 | 1.01 |
| tt leakage nW | 0.307 | 0.816 | 0.38 |
| ss CLK->Q rise ps | 456.5 | 445.1 | 1.03 |
| ss leakage nW | 1.452 | 3.658 | 0.40 |
| ff CLK->Q rise ps | 191.1 | 193.6 | 0.99 |
| ff leakage nW | 0.640 | 1.677 | 0.38 |

The PDF (`ucfg datasheet ucf_cfgff_1`, build/ucf_cfgff_1/ucf_cfgff_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
