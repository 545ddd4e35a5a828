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
| A0 -> X | combinational | 535.2 | 552.9 | 870.6 | 890.2 | 348.7 | 353.5 |
| A1 -> X | combinational | 515.6 | 532.4 | 838.2 | 857.7 | 335.4 | 340.8 |
| A2 -> X | combinational | 506.2 | 525.3 | 822.5 | 844.4 | 332.0 | 335.5 |
| A3 -> X | combinational | 484.8 | 505.1 | 787.2 | 812.7 | 317.4 | 322.9 |
| A4 -> X | combinational | 547.9 | 531.8 | 889.8 | 856.6 | 353.4 | 343.6 |
| A5 -> X | combinational | 524.4 | 506.2 | 851.0 | 816.7 | 337.2 | 327.3 |
| A6 -> X | combinational | 499.3 | 483.6 | 809.4 | 777.4 | 323.3 | 313.0 |
| A7 -> X | combinational | 481.0 | 462.1 | 779.3 | 744.0 | 310.2 | 299.4 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy A0->X rise/fall fJ | 23.98/23.58 | 18.95/18.79 | 29.60/29.49 |
| internal energy A1->X rise/fall fJ | 24.23/21.53 | 19.19/17.17 | 29.91/26.83 |
| internal energy A2->X rise/fall fJ | 21.91/23.02 | 17.42/18.28 | 27.08/28.72 |
| internal energy A3->X rise/fall fJ | 21.49/21.52 | 17.10/17.15 | 26.54/26.74 |
| internal energy A4->X rise/fall fJ | 21.80/24.69 | 17.08/19.79 | 27.01/30.72 |
| internal energy A5->X rise/fall fJ | 22.01/22.14 | 17.35/17.74 | 27.22/27.44 |
| internal energy A6->X rise/fall fJ | 20.10/22.21 | 15.96/17.70 | 24.87/27.57 |
| internal energy A7->X rise/fall fJ | 19.58/20.77 | 15.55/16.61 | 24.19/25.64 |
| leakage nW | 0.470 | 1.982 | 1.028 |

## Against the kit neighbour sg13g2_mux4_1 (x2)

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 141.52 | 76.20 | 1.86 |
| tt A0->X rise ps | 535.2 | 173.7 | 3.08 |
| tt leakage nW | 0.470 | 0.930 | 0.51 |
| ss A0->X rise ps | 870.6 | 272.0 | 3.20 |
| ss leakage nW | 1.982 | 4.707 | 0.42 |
| ff A0->X rise ps | 348.7 | 118.1 | 2.95 |
| ff leakage nW | 1.028 | 1.969 | 0.52 |

The PDF (`ucfg datasheet ucf_rmux8_1`, build/ucf_rmux8_1/ucf_rmux8_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
