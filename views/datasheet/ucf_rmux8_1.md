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

| arc | type | tt rise ps | tt fall ps |
|---|---|---|---|
| A0 -> X | combinational | 606.8 | 555.7 |
| A1 -> X | combinational | 588.6 | 537.3 |
| A2 -> X | combinational | 598.3 | 546.6 |
| A3 -> X | combinational | 582.9 | 527.4 |
| A4 -> X | combinational | 486.1 | 485.5 |
| A5 -> X | combinational | 464.9 | 462.8 |
| A6 -> X | combinational | 435.1 | 435.7 |
| A7 -> X | combinational | 419.1 | 416.6 |

## Energy and leakage (Liberty)

| item | tt |
|---|---|
| internal energy A0->X rise/fall fJ | 23.33/26.08 |
| internal energy A1->X rise/fall fJ | 21.45/26.25 |
| internal energy A2->X rise/fall fJ | 20.61/28.26 |
| internal energy A3->X rise/fall fJ | 20.53/26.78 |
| internal energy A4->X rise/fall fJ | 20.90/21.41 |
| internal energy A5->X rise/fall fJ | 19.94/20.28 |
| internal energy A6->X rise/fall fJ | 17.28/20.10 |
| internal energy A7->X rise/fall fJ | 16.77/18.84 |
| leakage nW | 0.470 |

## Against the kit neighbour sg13g2_mux4_1 (x2)

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 141.52 | 76.20 | 1.86 |
| tt A0->X rise ps | 606.8 | 173.7 | 3.49 |
| tt leakage nW | 0.470 | 0.930 | 0.51 |

The PDF (`ucfg datasheet ucf_rmux8_1`, build/ucf_rmux8_1/ucf_rmux8_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
