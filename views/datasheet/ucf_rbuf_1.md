# ucf_rbuf_1

**Function:** X = A

**Size:** 2.88 x 3.78 um = 10.89 um^2 (6 sites)

## Pins

| pin | direction | description |
|---|---|---|
| A | input | input |
| X | output | output, drive 1 |
| VDD, VSS | supply | 1.2 V nominal |

## Timing (Liberty, smallest input slew, second load index)

| arc | type | tt rise ps | tt fall ps | ss rise ps | ss fall ps | ff rise ps | ff fall ps |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 129.3 | 124.8 | 200.1 | 194.8 | 87.1 | 84.5 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy A->X rise/fall fJ | 5.05/8.89 | 4.10/7.09 | 6.10/10.95 |
| leakage nW | 0.088 | 0.469 | 0.146 |

## Against the kit neighbour sg13g2_buf_1

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 10.89 | 7.26 | 1.50 |
| tt A->X rise ps | 129.3 | 115.3 | 1.12 |
| tt leakage nW | 0.088 | 0.110 | 0.79 |
| ss A->X rise ps | 200.1 | 176.7 | 1.13 |
| ss leakage nW | 0.469 | 0.532 | 0.88 |
| ff A->X rise ps | 87.1 | 78.1 | 1.12 |
| ff leakage nW | 0.146 | 0.203 | 0.72 |

The PDF (`ucfg datasheet ucf_rbuf_1`, build/ucf_rbuf_1/ucf_rbuf_1_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
