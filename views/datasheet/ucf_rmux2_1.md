# ucf_rmux2_1

**Function:** X = A[S]

**Size:** 5.76 x 3.78 um = 21.77 um^2 (12 sites)

## Pins

| pin | direction | description |
|---|---|---|
| A0 | input | data input |
| A1 | input | data input |
| S | input | select (static configuration bit) |
| X | output | restoring output |
| VDD, VSS | supply | 1.2 V nominal |

## Timing (Liberty, smallest input slew, second load index)

| arc | type | tt rise ps | tt fall ps | ss rise ps | ss fall ps | ff rise ps | ff fall ps |
|---|---|---|---|---|---|---|---|
| A0 -> X | combinational | 179.0 | 166.1 | 285.3 | 266.0 | 116.0 | 109.8 |
| A1 -> X | combinational | 185.2 | 161.5 | 295.6 | 258.1 | 119.7 | 107.6 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy A0->X rise/fall fJ | 4.04/12.82 | 3.31/10.24 | 4.56/15.75 |
| internal energy A1->X rise/fall fJ | 3.53/13.23 | 2.88/10.62 | 3.94/16.26 |
| leakage nW | 0.120 | 0.693 | 0.223 |

## Against the kit neighbour sg13g2_mux2_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 21.77 | 18.14 | 1.20 |
| tt A0->X rise ps | 179.0 | 184.8 | 0.97 |
| tt leakage nW | 0.120 | 0.246 | 0.49 |
| ss A0->X rise ps | 285.3 | 288.2 | 0.99 |
| ss leakage nW | 0.693 | 1.057 | 0.66 |
| ff A0->X rise ps | 116.0 | 125.3 | 0.93 |
| ff leakage nW | 0.223 | 0.559 | 0.40 |

The PDF (`ucfg datasheet ucf_rmux2_1`, build/ucf_rmux2_1/ucf_rmux2_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
