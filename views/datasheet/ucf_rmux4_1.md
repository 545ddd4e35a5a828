# ucf_rmux4_1

**Function:** X = A[{S1,S0}]

**Size:** 13.92 x 3.78 um = 52.62 um^2 (29 sites)

## Pins

| pin | direction | description |
|---|---|---|
| A0 | input | data input |
| A1 | input | data input |
| A2 | input | data input |
| A3 | input | data input |
| S0 | input | select (static configuration bit) |
| S1 | input | select (static configuration bit) |
| X | output | restoring output |
| VDD, VSS | supply | 1.2 V nominal |

## Timing (Liberty, smallest input slew, second load index)

| arc | type | tt rise ps | tt fall ps | ss rise ps | ss fall ps | ff rise ps | ff fall ps |
|---|---|---|---|---|---|---|---|
| A0 -> X | combinational | 271.9 | 235.4 | 440.8 | 382.3 | 172.6 | 155.1 |
| A1 -> X | combinational | 280.3 | 223.4 | 454.8 | 361.1 | 177.5 | 148.7 |
| A2 -> X | combinational | 261.6 | 216.2 | 422.2 | 348.8 | 166.6 | 143.5 |
| A3 -> X | combinational | 266.0 | 209.5 | 429.7 | 337.6 | 169.5 | 139.9 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy A0->X rise/fall fJ | -1.28/16.08 | -0.91/12.84 | -1.63/19.85 |
| internal energy A1->X rise/fall fJ | -0.45/15.27 | -0.31/12.22 | -0.73/18.90 |
| internal energy A2->X rise/fall fJ | 0.34/14.60 | 0.36/11.64 | 0.17/18.06 |
| internal energy A3->X rise/fall fJ | 0.38/14.80 | 0.41/11.59 | 0.23/18.31 |
| leakage nW | 0.163 | 1.093 | 0.356 |

## Against the kit neighbour sg13g2_mux4_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 52.62 | 38.10 | 1.38 |
| tt A0->X rise ps | 271.9 | 173.7 | 1.57 |
| tt leakage nW | 0.163 | 0.465 | 0.35 |
| ss A0->X rise ps | 440.8 | 272.0 | 1.62 |
| ss leakage nW | 1.093 | 2.353 | 0.46 |
| ff A0->X rise ps | 172.6 | 118.1 | 1.46 |
| ff leakage nW | 0.356 | 0.984 | 0.36 |

The PDF (`ucfg datasheet ucf_rmux4_1`, build/ucf_rmux4_1/ucf_rmux4_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
