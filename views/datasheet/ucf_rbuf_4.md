# ucf_rbuf_4

**Function:** X = A

**Size:** 4.32 x 3.78 um = 16.33 um^2 (9 sites)

## Pins

| pin | direction | description |
|---|---|---|
| A | input | input |
| X | output | output, drive 4 |
| VDD, VSS | supply | 1.2 V nominal |

## Timing (Liberty, smallest input slew, second load index)

| arc | type | tt rise ps | tt fall ps | ss rise ps | ss fall ps | ff rise ps | ff fall ps |
|---|---|---|---|---|---|---|---|
| A -> X | combinational | 99.9 | 113.2 | 154.0 | 171.4 | 70.2 | 76.5 |

## Energy and leakage (Liberty)

| item | tt | ss | ff |
|---|---|---|---|
| internal energy A->X rise/fall fJ | 19.13/24.41 | 15.26/19.37 | 23.69/30.34 |
| leakage nW | 0.288 | 1.518 | 0.512 |

## Against the kit neighbour sg13g2_buf_4

| item | ours | kit | ours/kit |
|---|---|---|---|
| area um^2 | 16.33 | 14.52 | 1.13 |
| tt A->X rise ps | 99.9 | 146.5 | 0.68 |
| tt leakage nW | 0.288 | 0.337 | 0.85 |
| ss A->X rise ps | 154.0 | 225.8 | 0.68 |
| ss leakage nW | 1.518 | 1.653 | 0.92 |
| ff A->X rise ps | 70.2 | 101.0 | 0.70 |
| ff leakage nW | 0.512 | 0.620 | 0.83 |

The PDF (`ucfg datasheet ucf_rbuf_4`, build/ucf_rbuf_4/ucf_rbuf_4_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.
