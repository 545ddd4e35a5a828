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
| A0->X rise ps | 530.03 | 234.15 | 2.26 |
| A0->X fall ps | 474.52 | 274.86 | 1.73 |
| A1->X rise ps | 510.42 | 231.12 | 2.21 |
| A1->X fall ps | 455.64 | 276.58 | 1.65 |
| A2->X rise ps | 523.32 | 233.09 | 2.25 |
| A2->X fall ps | 459.05 | 275.93 | 1.66 |
| A3->X rise ps | 503.15 | 229.76 | 2.19 |
| A3->X fall ps | 435.62 | 277.75 | 1.57 |
| A4->X rise ps | 411.99 | 233.99 | 1.76 |
| A4->X fall ps | 410.87 | 274.81 | 1.50 |
| A5->X rise ps | 390.50 | 230.95 | 1.69 |
| A5->X fall ps | 388.98 | 276.53 | 1.41 |
| A6->X rise ps | 358.62 | 232.93 | 1.54 |
| A6->X fall ps | 358.99 | 275.88 | 1.30 |
| A7->X rise ps | 342.94 | 229.60 | 1.49 |
| A7->X fall ps | 341.39 | 277.70 | 1.23 |
| worst arc delay ps | 530.03 | 277.75 | 1.91 |
| data input cap fF (mean) | 2.34 | 3.13 | 0.75 |
| config input cap fF (mean) | 10.28 | 10.37 | 0.99 |
| E per output transition, cell fJ | 21.19 | 23.36 | 0.91 |
| E per transition, input driver fJ | 1.69 | 2.25 | 0.75 |
| E per transition total fJ | 22.88 | 25.61 | 0.89 |
| leakage pW (mean of states) | 470.40 | 987.14 | 0.48 |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.
