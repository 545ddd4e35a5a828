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

| arc | type | tt rise ps | tt fall ps |
|---|---|---|---|
| CLK -> Q0 | rising_edge | 391.0 | 355.5 |
| CLK -> Q1 | rising_edge | 392.5 | 356.4 |
| CLK -> Q2 | rising_edge | 392.3 | 356.4 |
| CLK -> Q3 | rising_edge | 392.5 | 356.4 |
| CLK -> Q4 | rising_edge | 392.3 | 356.4 |
| CLK -> Q5 | rising_edge | 392.5 | 356.4 |
| CLK -> Q6 | rising_edge | 392.3 | 356.4 |
| CLK -> Q7 | rising_edge | 390.1 | 354.9 |
| CLK -> SO | rising_edge | 636.1 | 577.8 |
| CLK -> CLK | min_pulse_width | 107.3 | 216.4 |
| CLK -> SI | hold_rising | -254.1 | -116.0 |
| CLK -> SI | setup_rising | 366.3 | 340.0 |

## Energy and leakage (Liberty)

| item | tt |
|---|---|
| internal energy CLK->Q0 rise/fall fJ | 19.54/19.58 |
| internal energy CLK->Q1 rise/fall fJ | 19.54/19.58 |
| internal energy CLK->Q2 rise/fall fJ | 19.54/19.58 |
| internal energy CLK->Q3 rise/fall fJ | 19.54/19.58 |
| internal energy CLK->Q4 rise/fall fJ | 19.54/19.58 |
| internal energy CLK->Q5 rise/fall fJ | 19.54/19.58 |
| internal energy CLK->Q6 rise/fall fJ | 19.54/19.58 |
| internal energy CLK->Q7 rise/fall fJ | 19.54/19.58 |
| internal energy CLK->SO rise/fall fJ | 19.54/19.58 |
| internal energy CLK rise/fall fJ | 159.60/176.27 |
| internal energy SI rise/fall fJ | 15.54/18.24 |
| leakage nW | 6.741 |

## Against the kit neighbour sg13g2_dfrbp_1 (x8)

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 466.30 | 420.94 | 1.11 |
| tt CLK->Q0 rise ps | 391.0 | 218.3 | 1.79 |
| tt leakage nW | 6.741 | 4.536 | 1.49 |

The PDF (`ucfg datasheet ucf_cfgchain_8`, build/ucf_cfgchain_8/ucf_cfgchain_8_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
