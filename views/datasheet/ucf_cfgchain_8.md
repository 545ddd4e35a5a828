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
| CLK -> Q0 | rising_edge | 391.0 | 355.5 | 618.8 | 580.7 | 257.6 | 236.1 |
| CLK -> Q1 | rising_edge | 392.5 | 356.4 | 620.2 | 582.7 | 258.2 | 236.8 |
| CLK -> Q2 | rising_edge | 392.3 | 356.4 | 620.7 | 582.3 | 258.4 | 236.7 |
| CLK -> Q3 | rising_edge | 392.5 | 356.4 | 620.2 | 582.7 | 258.2 | 236.8 |
| CLK -> Q4 | rising_edge | 392.3 | 356.4 | 620.7 | 582.3 | 258.4 | 236.7 |
| CLK -> Q5 | rising_edge | 392.5 | 356.4 | 620.2 | 582.7 | 258.2 | 236.8 |
| CLK -> Q6 | rising_edge | 392.3 | 356.4 | 620.7 | 582.3 | 258.4 | 236.7 |
| CLK -> Q7 | rising_edge | 390.1 | 354.9 | 616.4 | 579.9 | 256.6 | 235.9 |
| CLK -> SO | rising_edge | 636.1 | 577.8 | 1018.6 | 955.9 | 408.2 | 377.0 |
| CLK -> CLK | min_pulse_width | 107.3 | 216.4 | 172.4 | 335.8 | 75.0 | 140.2 |
| CLK -> SI | hold_rising | -254.1 | -116.0 | -398.6 | -181.4 | -168.5 | -75.5 |
| CLK -> SI | setup_rising | 366.3 | 340.0 | 583.1 | 553.6 | 236.3 | 216.2 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy CLK->Q0 rise/fall fJ | 19.54/19.58 | 15.60/15.66 | 24.11/24.19 |
| internal energy CLK->Q1 rise/fall fJ | 19.54/19.58 | 15.60/15.66 | 24.11/24.19 |
| internal energy CLK->Q2 rise/fall fJ | 19.54/19.58 | 15.60/15.66 | 24.11/24.19 |
| internal energy CLK->Q3 rise/fall fJ | 19.54/19.58 | 15.60/15.66 | 24.11/24.19 |
| internal energy CLK->Q4 rise/fall fJ | 19.54/19.58 | 15.60/15.66 | 24.11/24.19 |
| internal energy CLK->Q5 rise/fall fJ | 19.54/19.58 | 15.60/15.66 | 24.11/24.19 |
| internal energy CLK->Q6 rise/fall fJ | 19.54/19.58 | 15.60/15.66 | 24.11/24.19 |
| internal energy CLK->Q7 rise/fall fJ | 19.54/19.58 | 15.60/15.66 | 24.11/24.19 |
| internal energy CLK->SO rise/fall fJ | 19.54/19.58 | 15.60/15.66 | 24.11/24.19 |
| internal energy CLK rise/fall fJ | 159.60/176.27 | -17.66/66.45 | -27.24/100.74 |
| internal energy SI rise/fall fJ | 15.54/18.24 | 12.51/14.46 | 19.10/22.23 |
| leakage nW | 6.741 | 13.974 | 8.956 |

## Against the kit neighbour sg13g2_dfrbp_1 (x8)

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 466.30 | 420.94 | 1.11 |
| tt CLK->Q0 rise ps | 391.0 | 218.3 | 1.79 |
| tt leakage nW | 6.741 | 4.536 | 1.49 |
| ss CLK->Q0 rise ps | 618.8 | 340.7 | 1.82 |
| ss leakage nW | 13.974 | 21.070 | 0.66 |
| ff CLK->Q0 rise ps | 257.6 | 149.3 | 1.73 |
| ff leakage nW | 8.956 | 9.285 | 0.96 |

The PDF (`ucfg datasheet ucf_cfgchain_8`, build/ucf_cfgchain_8/ucf_cfgchain_8_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
