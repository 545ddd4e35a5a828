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
| A0 -> X | combinational | 537.4 | 557.0 | 872.3 | 896.6 | 388.3 | 359.1 |
| A1 -> X | combinational | 517.9 | 535.7 | 839.8 | 862.3 | 376.3 | 347.1 |
| A2 -> X | combinational | 507.9 | 529.5 | 823.7 | 851.0 | 384.1 | 353.1 |
| A3 -> X | combinational | 486.5 | 508.4 | 788.5 | 817.2 | 372.9 | 340.9 |
| A4 -> X | combinational | 549.8 | 535.4 | 891.3 | 861.4 | 315.7 | 313.5 |
| A5 -> X | combinational | 526.4 | 508.5 | 852.4 | 818.9 | 301.5 | 299.2 |
| A6 -> X | combinational | 500.9 | 487.0 | 810.5 | 781.6 | 284.5 | 283.3 |
| A7 -> X | combinational | 482.6 | 464.6 | 780.2 | 746.2 | 273.1 | 270.5 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy A0->X rise/fall fJ | 24.09/23.95 | 19.33/19.01 | 28.62/32.52 |
| internal energy A1->X rise/fall fJ | 24.31/21.93 | 19.43/17.47 | 26.37/32.50 |
| internal energy A2->X rise/fall fJ | 22.05/23.12 | 17.71/18.52 | 25.24/35.17 |
| internal energy A3->X rise/fall fJ | 21.50/21.64 | 17.26/17.40 | 25.07/33.17 |
| internal energy A4->X rise/fall fJ | 21.87/25.07 | 17.48/19.98 | 25.55/26.61 |
| internal energy A5->X rise/fall fJ | 21.97/22.33 | 17.54/18.02 | 24.47/25.09 |
| internal energy A6->X rise/fall fJ | 20.20/22.45 | 16.16/17.87 | 21.04/25.04 |
| internal energy A7->X rise/fall fJ | 19.59/21.03 | 15.63/16.80 | 20.40/23.37 |
| leakage nW | 0.470 | 1.982 | 1.028 |

## Against the kit neighbour sg13g2_mux4_1 (x2)

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 141.52 | 76.20 | 1.86 |
| tt A0->X rise ps | 537.4 | 173.7 | 3.09 |
| tt leakage nW | 0.470 | 0.930 | 0.51 |
| ss A0->X rise ps | 872.3 | 272.0 | 3.21 |
| ss leakage nW | 1.982 | 4.707 | 0.42 |
| ff A0->X rise ps | 388.3 | 118.1 | 3.29 |
| ff leakage nW | 1.028 | 1.969 | 0.52 |

The PDF (`ucfg datasheet ucf_rmux8_1`, build/ucf_rmux8_1/ucf_rmux8_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
