# ucf_cfgchain_8

**Function:** rising CLK: SE = 1 shifts (Q0 <= SI, Qk <= Qk-1), SE = 0 holds; SO = Q7

**Size:** 123.36 x 3.78 um = 466.30 um^2 (257 sites)

## Pins

| pin | direction | description |
|---|---|---|
| CLK | input | clock, rising edge |
| SE | input | shift enable |
| SI | input | scan in |
| SO | output | scan out (= Q7) |
| Q0 | output | configuration bit 0 |
| Q1 | output | configuration bit 1 |
| Q2 | output | configuration bit 2 |
| Q3 | output | configuration bit 3 |
| Q4 | output | configuration bit 4 |
| Q5 | output | configuration bit 5 |
| Q6 | output | configuration bit 6 |
| Q7 | output | configuration bit 7 |
| VDD, VSS | supply | 1.2 V nominal |

## Timing (Liberty, smallest input slew, second load index)

| arc | type | tt rise ps | tt fall ps | ss rise ps | ss fall ps | ff rise ps | ff fall ps |
|---|---|---|---|---|---|---|---|
| CLK -> Q0 | rising_edge | 388.5 | 354.6 | 616.8 | 579.5 | 255.9 | 235.5 |
| CLK -> Q1 | rising_edge | 389.8 | 355.5 | 618.5 | 581.1 | 256.6 | 236.1 |
| CLK -> Q2 | rising_edge | 389.8 | 355.5 | 618.4 | 581.1 | 256.6 | 236.1 |
| CLK -> Q3 | rising_edge | 389.8 | 355.5 | 618.4 | 581.1 | 256.6 | 236.1 |
| CLK -> Q4 | rising_edge | 389.8 | 355.5 | 618.4 | 581.1 | 256.6 | 236.1 |
| CLK -> Q5 | rising_edge | 389.8 | 355.5 | 618.4 | 581.1 | 256.6 | 236.1 |
| CLK -> Q6 | rising_edge | 389.8 | 355.5 | 618.4 | 581.1 | 256.6 | 236.1 |
| CLK -> Q7 | rising_edge | 387.3 | 354.0 | 614.6 | 578.3 | 255.0 | 235.2 |
| CLK -> SO | rising_edge | 632.7 | 575.4 | 1016.1 | 953.6 | 406.3 | 375.1 |
| CLK -> CLK | min_pulse_width | 108.3 | 216.4 | 172.4 | 335.3 | 75.0 | 140.2 |
| CLK -> SI | hold_rising | -252.8 | -116.5 | -398.6 | -182.5 | -167.2 | -75.8 |
| CLK -> SI | setup_rising | 367.8 | 338.4 | 584.5 | 551.2 | 234.5 | 214.4 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy CLK->Q0 rise/fall fJ | 19.46/19.50 | 15.54/15.58 | 24.07/24.12 |
| internal energy CLK->Q1 rise/fall fJ | 19.46/19.50 | 15.54/15.58 | 24.07/24.12 |
| internal energy CLK->Q2 rise/fall fJ | 19.46/19.50 | 15.54/15.58 | 24.07/24.12 |
| internal energy CLK->Q3 rise/fall fJ | 19.46/19.50 | 15.54/15.58 | 24.07/24.12 |
| internal energy CLK->Q4 rise/fall fJ | 19.46/19.50 | 15.54/15.58 | 24.07/24.12 |
| internal energy CLK->Q5 rise/fall fJ | 19.46/19.50 | 15.54/15.58 | 24.07/24.12 |
| internal energy CLK->Q6 rise/fall fJ | 19.46/19.50 | 15.54/15.58 | 24.07/24.12 |
| internal energy CLK->Q7 rise/fall fJ | 19.46/19.50 | 15.54/15.58 | 24.07/24.12 |
| internal energy CLK->SO rise/fall fJ | 19.46/19.50 | 15.54/15.58 | 24.07/24.12 |
| internal energy CLK rise/fall fJ | -9.70/114.21 | -6.66/92.54 | -12.79/139.88 |
| internal energy SI rise/fall fJ | 15.33/17.77 | 12.43/14.31 | 19.04/22.13 |
| leakage nW | 2.245 | 10.245 | 4.996 |

## Against the kit neighbour sg13g2_dfrbp_1 (x8)

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 466.30 | 420.94 | 1.11 |
| tt CLK->Q0 rise ps | 388.5 | 218.3 | 1.78 |
| tt leakage nW | 2.245 | 4.536 | 0.49 |
| ss CLK->Q0 rise ps | 616.8 | 340.7 | 1.81 |
| ss leakage nW | 10.245 | 21.070 | 0.49 |
| ff CLK->Q0 rise ps | 255.9 | 149.3 | 1.71 |
| ff leakage nW | 4.996 | 9.285 | 0.54 |

The PDF (`ucfg datasheet ucf_cfgchain_8`, build/ucf_cfgchain_8/ucf_cfgchain_8_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
