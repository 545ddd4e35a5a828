# ucf_lut4_1

**Function:** X = C[{I3,I2,I1,I0}]

**Size:** 68.16 x 3.78 um = 257.64 um^2 (142 sites)

## Pins

| pin | direction | description |
|---|---|---|
| C0 | input | configuration bit |
| C1 | input | configuration bit |
| C2 | input | configuration bit |
| C3 | input | configuration bit |
| C4 | input | configuration bit |
| C5 | input | configuration bit |
| C6 | input | configuration bit |
| C7 | input | configuration bit |
| C8 | input | configuration bit |
| C9 | input | configuration bit |
| C10 | input | configuration bit |
| C11 | input | configuration bit |
| C12 | input | configuration bit |
| C13 | input | configuration bit |
| C14 | input | configuration bit |
| C15 | input | configuration bit |
| I0 | input | logic input |
| I1 | input | logic input |
| I2 | input | logic input |
| I3 | input | logic input |
| X | output | restoring output |
| VDD, VSS | supply | 1.2 V nominal |

## Timing (Liberty, smallest input slew, second load index)

| arc | type | tt rise ps | tt fall ps | ss rise ps | ss fall ps | ff rise ps | ff fall ps |
|---|---|---|---|---|---|---|---|
| I0 -> X | combinational | 532.0 | 577.3 | 873.0 | 939.3 | 343.3 | 364.1 |
| I1 -> X | combinational | 486.6 | 513.3 | 795.9 | 834.6 | 314.7 | 324.6 |
| I2 -> X | combinational | 285.5 | 389.9 | 467.1 | 628.7 | 190.1 | 244.8 |
| I3 -> X | combinational | 230.7 | 320.7 | 374.6 | 515.9 | 153.7 | 202.1 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy I0->X rise/fall fJ | 88.99/134.46 | 70.51/107.71 | 109.59/166.10 |
| internal energy I1->X rise/fall fJ | 39.37/86.85 | 31.31/69.73 | 48.43/106.97 |
| internal energy I2->X rise/fall fJ | 10.38/30.98 | 8.51/24.92 | 12.53/37.91 |
| internal energy I3->X rise/fall fJ | 6.66/15.93 | 5.41/12.74 | 8.11/19.66 |
| leakage nW | 0.630 | 3.725 | 1.246 |

## Against the kit neighbour sg13g2_mux4_1 (x5)

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 257.64 | 190.51 | 1.35 |
| tt I0->X rise ps | 532.0 | 173.7 | 3.06 |
| tt leakage nW | 0.630 | 2.325 | 0.27 |
| ss I0->X rise ps | 873.0 | 272.0 | 3.21 |
| ss leakage nW | 3.725 | 11.768 | 0.32 |
| ff I0->X rise ps | 343.3 | 118.1 | 2.91 |
| ff leakage nW | 1.246 | 4.921 | 0.25 |

The PDF (`ucfg datasheet ucf_lut4_1`, build/ucf_lut4_1/ucf_lut4_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
