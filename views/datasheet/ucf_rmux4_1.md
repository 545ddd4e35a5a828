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
| A0 -> X | combinational | 272.1 | 233.8 | 441.0 | 381.0 | 172.1 | 153.9 |
| A1 -> X | combinational | 280.3 | 221.8 | 454.9 | 359.8 | 177.2 | 147.4 |
| A2 -> X | combinational | 261.3 | 214.2 | 422.1 | 347.4 | 166.1 | 142.2 |
| A3 -> X | combinational | 265.9 | 207.7 | 429.6 | 336.1 | 168.9 | 138.7 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy A0->X rise/fall fJ | -1.14/16.07 | -0.94/12.85 | -1.28/19.81 |
| internal energy A1->X rise/fall fJ | -0.36/15.30 | -0.31/12.23 | -0.33/18.87 |
| internal energy A2->X rise/fall fJ | 0.40/14.58 | 0.31/11.64 | 0.56/17.99 |
| internal energy A3->X rise/fall fJ | 0.44/14.55 | 0.35/11.62 | 0.62/17.94 |
| leakage nW | 0.163 | 1.093 | 0.356 |

## Against the kit neighbour sg13g2_mux4_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 52.62 | 38.10 | 1.38 |
| tt A0->X rise ps | 272.1 | 173.7 | 1.57 |
| tt leakage nW | 0.163 | 0.465 | 0.35 |
| ss A0->X rise ps | 441.0 | 272.0 | 1.62 |
| ss leakage nW | 1.093 | 2.353 | 0.46 |
| ff A0->X rise ps | 172.1 | 118.1 | 1.46 |
| ff leakage nW | 0.356 | 0.984 | 0.36 |

The PDF (`ucfg datasheet ucf_rmux4_1`, build/ucf_rmux4_1/ucf_rmux4_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
