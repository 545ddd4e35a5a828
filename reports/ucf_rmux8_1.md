# ucf_rmux8_1

Produced by `ucfg build ucf_rmux8_1`.

| item | value |
|---|---|
| width | 37.44 um (78 sites of 0.48) |
| height | 3.78 um |
| area | 141.52 um^2 |
| devices (CDL) | 64 (32 sg13_lv_nmos, 32 sg13_lv_pmos) |
| DRC (kit run_drc.py --no_density, extra rules on) | clean |
| LVS (kit run_lvs.py deep vs cells/ucf_rmux8_1/ucf_rmux8_1.cdl) | match |
| width vs sg13g2_dfrbp_1 (13.92 um) | 2.69x (WIDER; sg13g2_dfrbp_1 also has a reset) |
| GDS | build/ucf_rmux8_1/ucf_rmux8_1.gds |
| PEX netlist (Magic, C) | build/ucf_rmux8_1/ucf_rmux8_1.pex.spice |
| LEF | views/lef/ucf_rmux8_1.lef |

<!-- ucfg char: everything below is written by ucfg.char.report.write_section -->

## ucfg compare

Produced by `ucfg compare ucf_rmux8_1 kit_mux8 --report` (all netlists measured in this run).

| tt | ucf_rmux8_1 (pex) | kit_mux8 (kit) | ours/kit_mux8 |
|---|---:|---:|---:|
| area um2 | 141.52 | 94.35 | 1.50 |
| A0->X rise ps | 457.85 | 234.15 | 1.96 |
| A0->X fall ps | 472.56 | 274.86 | 1.72 |
| A1->X rise ps | 438.29 | 231.12 | 1.90 |
| A1->X fall ps | 452.79 | 276.58 | 1.64 |
| A2->X rise ps | 428.83 | 233.09 | 1.84 |
| A2->X fall ps | 444.69 | 275.93 | 1.61 |
| A3->X rise ps | 407.47 | 229.76 | 1.77 |
| A3->X fall ps | 425.60 | 277.75 | 1.53 |
| A4->X rise ps | 470.75 | 233.99 | 2.01 |
| A4->X fall ps | 453.52 | 274.81 | 1.65 |
| A5->X rise ps | 447.49 | 230.95 | 1.94 |
| A5->X fall ps | 429.25 | 276.53 | 1.55 |
| A6->X rise ps | 421.66 | 232.93 | 1.81 |
| A6->X fall ps | 406.31 | 275.88 | 1.47 |
| A7->X rise ps | 403.68 | 229.60 | 1.76 |
| A7->X fall ps | 385.82 | 277.70 | 1.39 |
| worst arc delay ps | 472.56 | 277.75 | 1.70 |
| data input cap fF (mean) | 2.30 | 3.13 | 0.74 |
| config input cap fF (mean) | 9.17 | 10.37 | 0.88 |
| E per output transition, cell fJ | 22.06 | 23.36 | 0.94 |
| E per transition, input driver fJ | 1.65 | 2.25 | 0.74 |
| E per transition total fJ | 23.71 | 25.61 | 0.93 |
| leakage pW (mean of states) | 470.40 | 987.14 | 0.48 |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.
