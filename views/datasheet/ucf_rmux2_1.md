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
| A0 -> X | combinational | 182.6 | 168.2 | 289.5 | 268.1 | 119.7 | 112.3 |
| A1 -> X | combinational | 188.8 | 164.1 | 299.6 | 260.7 | 123.4 | 110.2 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy A0->X rise/fall fJ | 4.01/12.72 | 3.26/10.17 | 4.86/15.66 |
| internal energy A1->X rise/fall fJ | 3.54/13.17 | 2.87/10.54 | 4.29/16.19 |
| leakage nW | 0.120 | 0.693 | 0.223 |

## Against the kit neighbour sg13g2_mux2_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 21.77 | 18.14 | 1.20 |
| tt A0->X rise ps | 182.6 | 184.8 | 0.99 |
| tt leakage nW | 0.120 | 0.246 | 0.49 |
| ss A0->X rise ps | 289.5 | 288.2 | 1.00 |
| ss leakage nW | 0.693 | 1.057 | 0.66 |
| ff A0->X rise ps | 119.7 | 125.3 | 0.96 |
| ff leakage nW | 0.223 | 0.559 | 0.40 |

The PDF (`ucfg datasheet ucf_rmux2_1`, build/ucf_rmux2_1/ucf_rmux2_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
