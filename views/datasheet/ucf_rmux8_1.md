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
| A0 -> X | combinational | 606.8 | 555.7 | 986.2 | 900.9 | 388.3 | 359.1 |
| A1 -> X | combinational | 588.6 | 537.3 | 956.1 | 872.7 | 376.3 | 347.1 |
| A2 -> X | combinational | 598.3 | 546.6 | 973.4 | 885.9 | 384.1 | 353.1 |
| A3 -> X | combinational | 582.9 | 527.4 | 948.1 | 856.2 | 372.9 | 340.9 |
| A4 -> X | combinational | 486.1 | 485.5 | 788.2 | 779.7 | 315.7 | 313.5 |
| A5 -> X | combinational | 464.9 | 462.8 | 753.0 | 744.0 | 301.5 | 299.2 |
| A6 -> X | combinational | 435.1 | 435.7 | 703.0 | 697.8 | 284.5 | 283.3 |
| A7 -> X | combinational | 419.1 | 416.6 | 676.7 | 668.2 | 273.1 | 270.5 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy A0->X rise/fall fJ | 23.33/26.08 | 18.71/20.77 | 28.62/32.52 |
| internal energy A1->X rise/fall fJ | 21.45/26.25 | 17.21/20.95 | 26.37/32.50 |
| internal energy A2->X rise/fall fJ | 20.61/28.26 | 16.58/22.51 | 25.24/35.17 |
| internal energy A3->X rise/fall fJ | 20.53/26.78 | 16.48/21.37 | 25.07/33.17 |
| internal energy A4->X rise/fall fJ | 20.90/21.41 | 16.69/17.08 | 25.55/26.61 |
| internal energy A5->X rise/fall fJ | 19.94/20.28 | 15.91/16.23 | 24.47/25.09 |
| internal energy A6->X rise/fall fJ | 17.28/20.10 | 13.85/15.98 | 21.04/25.04 |
| internal energy A7->X rise/fall fJ | 16.77/18.84 | 13.37/15.02 | 20.40/23.37 |
| leakage nW | 0.470 | 1.982 | 1.028 |

## Against the kit neighbour sg13g2_mux4_1 (x2)

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 141.52 | 76.20 | 1.86 |
| tt A0->X rise ps | 606.8 | 173.7 | 3.49 |
| tt leakage nW | 0.470 | 0.930 | 0.51 |
| ss A0->X rise ps | 986.2 | 272.0 | 3.63 |
| ss leakage nW | 1.982 | 4.707 | 0.42 |
| ff A0->X rise ps | 388.3 | 118.1 | 3.29 |
| ff leakage nW | 1.028 | 1.969 | 0.52 |

The PDF (`ucfg datasheet ucf_rmux8_1`, build/ucf_rmux8_1/ucf_rmux8_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
