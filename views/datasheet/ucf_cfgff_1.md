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
| CLK -> Q | rising_edge | 289.8 | 281.4 | 458.4 | 451.2 | 193.1 | 188.2 |
| CLK -> CLK | min_pulse_width | 106.5 | 255.9 | 172.4 | 400.9 | 75.8 | 163.7 |
| CLK -> D | hold_rising | -291.8 | -141.8 | -460.3 | -221.0 | -192.4 | -93.0 |
| CLK -> D | setup_rising | 444.5 | 342.4 | 709.2 | 557.5 | 286.6 | 220.1 |
| CLK -> SI | hold_rising | -276.2 | -124.3 | -434.5 | -194.3 | -180.5 | -82.0 |
| CLK -> SI | setup_rising | 428.3 | 320.7 | 682.9 | 522.7 | 275.0 | 206.9 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy CLK->Q rise/fall fJ | 17.77/9.60 | 14.29/7.70 | 20.43/11.81 |
| internal energy CLK rise/fall fJ | 1.08/10.53 | 1.03/8.28 | 1.18/12.94 |
| internal energy D rise/fall fJ | 15.60/21.57 | 12.58/17.15 | 19.36/26.75 |
| internal energy SI rise/fall fJ | 15.51/19.47 | 12.47/15.59 | 19.26/24.14 |
| leakage nW | 0.710 | 1.818 | 1.014 |

## Against the kit neighbour sg13g2_sdfbbp_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 59.88 | 63.50 | 0.94 |
| tt CLK->Q rise ps | 289.8 | 285.1 | 1.02 |
| tt leakage nW | 0.710 | 0.816 | 0.87 |
| ss CLK->Q rise ps | 458.4 | 445.1 | 1.03 |
| ss leakage nW | 1.818 | 3.658 | 0.50 |
| ff CLK->Q rise ps | 193.1 | 193.6 | 1.00 |
| ff leakage nW | 1.014 | 1.677 | 0.60 |

The PDF (`ucfg datasheet ucf_cfgff_1`, build/ucf_cfgff_1/ucf_cfgff_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
