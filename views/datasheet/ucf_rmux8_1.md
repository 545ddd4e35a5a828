# ucf_rmux8_1

**Function:** X = A[{S2,S1,S0}]

**Size:** 37.44 x 3.78 um = 141.52 um^2 (78 sites)

## Pins

| pin | direction | description |
|---|---|---|
| A0 | input | data input |
| A1 | input | data input |
| A2 | input | data input |
| A3 | input | data input |
| A4 | input | data input |
| A5 | input | data input |
| A6 | input | data input |
| A7 | input | data input |
| S0 | input | select (static configuration bit) |
| S1 | input | select (static configuration bit) |
| S2 | input | select (static configuration bit) |
| X | output | restoring output |
| VDD, VSS | supply | 1.2 V nominal |

## Timing (Liberty, smallest input slew, second load index)

| arc | type | tt rise ps | tt fall ps | ss rise ps | ss fall ps | ff rise ps | ff fall ps |
|---|---|---|---|---|---|---|---|
| A0 -> X | combinational | 537.4 | 557.0 | 872.3 | 896.6 | 351.1 | 356.5 |
| A1 -> X | combinational | 517.9 | 535.7 | 839.8 | 862.3 | 338.2 | 343.5 |
| A2 -> X | combinational | 507.9 | 529.5 | 823.7 | 851.0 | 334.1 | 338.7 |
| A3 -> X | combinational | 486.5 | 508.4 | 788.5 | 817.2 | 319.8 | 325.7 |
| A4 -> X | combinational | 549.8 | 535.4 | 891.3 | 861.4 | 355.7 | 346.8 |
| A5 -> X | combinational | 526.4 | 508.5 | 852.4 | 818.9 | 340.1 | 330.1 |
| A6 -> X | combinational | 500.9 | 487.0 | 810.5 | 781.6 | 325.4 | 316.3 |
| A7 -> X | combinational | 482.6 | 464.6 | 780.2 | 746.2 | 312.3 | 302.6 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy A0->X rise/fall fJ | 24.09/23.95 | 19.33/19.01 | 29.45/29.78 |
| internal energy A1->X rise/fall fJ | 24.31/21.93 | 19.43/17.47 | 29.74/27.07 |
| internal energy A2->X rise/fall fJ | 22.05/23.12 | 17.71/18.52 | 26.93/28.85 |
| internal energy A3->X rise/fall fJ | 21.50/21.64 | 17.26/17.40 | 26.34/27.18 |
| internal energy A4->X rise/fall fJ | 21.87/25.07 | 17.48/19.98 | 26.87/31.00 |
| internal energy A5->X rise/fall fJ | 21.97/22.33 | 17.54/18.02 | 26.98/27.77 |
| internal energy A6->X rise/fall fJ | 20.20/22.45 | 16.16/17.87 | 24.63/27.74 |
| internal energy A7->X rise/fall fJ | 19.59/21.03 | 15.63/16.80 | 23.73/25.82 |
| leakage nW | 0.470 | 1.982 | 1.028 |

## Against the kit neighbour sg13g2_mux4_1 (x2)

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 141.52 | 76.20 | 1.86 |
| tt A0->X rise ps | 537.4 | 173.7 | 3.09 |
| tt leakage nW | 0.470 | 0.930 | 0.51 |
| ss A0->X rise ps | 872.3 | 272.0 | 3.21 |
| ss leakage nW | 1.982 | 4.707 | 0.42 |
| ff A0->X rise ps | 351.1 | 118.1 | 2.97 |
| ff leakage nW | 1.028 | 1.969 | 0.52 |

The PDF (`ucfg datasheet ucf_rmux8_1`, build/ucf_rmux8_1/ucf_rmux8_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
