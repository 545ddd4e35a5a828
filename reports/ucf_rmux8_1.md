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
| A0->X rise ps | 456.85 | 233.46 | 1.96 |
| A0->X fall ps | 471.38 | 273.77 | 1.72 |
| A1->X rise ps | 437.31 | 230.18 | 1.90 |
| A1->X fall ps | 451.65 | 275.63 | 1.64 |
| A2->X rise ps | 427.83 | 231.98 | 1.84 |
| A2->X fall ps | 443.73 | 274.96 | 1.61 |
| A3->X rise ps | 406.46 | 228.69 | 1.78 |
| A3->X fall ps | 424.55 | 276.82 | 1.53 |
| A4->X rise ps | 469.67 | 233.25 | 2.01 |
| A4->X fall ps | 452.58 | 273.71 | 1.65 |
| A5->X rise ps | 446.18 | 229.97 | 1.94 |
| A5->X fall ps | 428.23 | 275.57 | 1.55 |
| A6->X rise ps | 421.09 | 231.78 | 1.82 |
| A6->X fall ps | 405.15 | 274.91 | 1.47 |
| A7->X rise ps | 402.81 | 228.48 | 1.76 |
| A7->X fall ps | 384.66 | 276.75 | 1.39 |
| worst arc delay ps | 471.38 | 276.82 | 1.70 |
| data input cap fF (mean) | 2.30 | 3.07 | 0.75 |
| config input cap fF (mean) | 9.21 | 10.41 | 0.88 |
| E per output transition, cell fJ | 22.11 | 23.32 | 0.95 |
| E per transition, input driver fJ | 1.65 | 2.21 | 0.75 |
| E per transition total fJ | 23.76 | 25.52 | 0.93 |
| leakage pW (mean of states) | 470.39 | 987.02 | 0.48 |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.
