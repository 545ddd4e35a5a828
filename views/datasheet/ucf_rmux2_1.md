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

| arc | type | tt rise ps | tt fall ps |
|---|---|---|---|
| A0 -> X | combinational | 179.0 | 166.1 |
| A1 -> X | combinational | 185.2 | 161.5 |

## Energy and leakage (Liberty)

| item | tt |
|---|---|
| internal energy A0->X rise/fall fJ | 4.04/12.82 |
| internal energy A1->X rise/fall fJ | 3.53/13.23 |
| leakage nW | 0.120 |

## Against the kit neighbour sg13g2_mux2_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 21.77 | 18.14 | 1.20 |
| tt A0->X rise ps | 179.0 | 184.8 | 0.97 |
| tt leakage nW | 0.120 | 0.246 | 0.49 |

The PDF (`ucfg datasheet ucf_rmux2_1`, build/ucf_rmux2_1/ucf_rmux2_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
