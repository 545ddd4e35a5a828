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
| I0 -> X | combinational | 532.3 | 578.7 | 873.6 | 940.6 | 343.9 | 365.0 |
| I1 -> X | combinational | 486.8 | 514.6 | 796.0 | 836.0 | 316.6 | 325.1 |
| I2 -> X | combinational | 285.4 | 389.6 | 467.0 | 628.6 | 190.3 | 244.1 |
| I3 -> X | combinational | 230.9 | 320.5 | 374.6 | 516.0 | 154.2 | 201.4 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy I0->X rise/fall fJ | 88.37/134.69 | 71.03/107.82 | 108.03/169.99 |
| internal energy I1->X rise/fall fJ | 39.20/86.47 | 31.27/69.82 | 48.61/106.32 |
| internal energy I2->X rise/fall fJ | 10.21/31.74 | 8.53/25.64 | 12.27/38.55 |
| internal energy I3->X rise/fall fJ | 6.73/15.78 | 5.36/13.02 | 8.12/19.53 |
| leakage nW | 0.630 | 3.725 | 1.246 |

## Against the kit neighbour sg13g2_mux4_1 (x5)

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 257.64 | 190.51 | 1.35 |
| tt I0->X rise ps | 532.3 | 173.7 | 3.06 |
| tt leakage nW | 0.630 | 2.325 | 0.27 |
| ss I0->X rise ps | 873.6 | 272.0 | 3.21 |
| ss leakage nW | 3.725 | 11.768 | 0.32 |
| ff I0->X rise ps | 343.9 | 118.1 | 2.91 |
| ff leakage nW | 1.246 | 4.921 | 0.25 |

The PDF (`ucfg datasheet ucf_lut4_1`, build/ucf_lut4_1/ucf_lut4_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
