# ucf_rmux8_1

Produced by `ucfg build --all`.

| item | value |
|---|---|
| width | 37.44 um (78 sites of 0.48) |
| height | 3.78 um |
| area | 141.52 um^2 |
| devices (CDL) | 8 (4 sg13_lv_nmos, 4 sg13_lv_pmos) |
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
| A0->X rise ps | 526.48 | 230.80 | 2.28 |
| A0->X fall ps | 461.32 | 272.29 | 1.69 |
| A1->X rise ps | 508.71 | 227.12 | 2.24 |
| A1->X fall ps | 445.30 | 274.26 | 1.62 |
| A2->X rise ps | 517.81 | 229.27 | 2.26 |
| A2->X fall ps | 453.20 | 273.18 | 1.66 |
| A3->X rise ps | 502.49 | 225.59 | 2.23 |
| A3->X fall ps | 435.91 | 274.89 | 1.59 |
| A4->X rise ps | 409.02 | 230.64 | 1.77 |
| A4->X fall ps | 406.66 | 272.50 | 1.49 |
| A5->X rise ps | 387.77 | 226.96 | 1.71 |
| A5->X fall ps | 385.80 | 273.90 | 1.41 |
| A6->X rise ps | 357.68 | 229.11 | 1.56 |
| A6->X fall ps | 358.14 | 273.04 | 1.31 |
| A7->X rise ps | 341.50 | 225.42 | 1.51 |
| A7->X fall ps | 340.57 | 274.86 | 1.24 |
| worst arc delay ps | 526.48 | 274.89 | 1.92 |
| data input cap fF (mean) | 2.29 | 3.03 | 0.76 |
| config input cap fF (mean) | 10.97 | 10.22 | 1.07 |
| E per output transition, cell fJ | 21.00 | 23.20 | 0.91 |
| E per transition, input driver fJ | 1.65 | 2.18 | 0.76 |
| E per transition total fJ | 22.65 | 25.38 | 0.89 |
| leakage pW (mean of states) | 470.40 | 987.14 | 0.48 |

Input slew 18.6 ps (20-80 %, ideal ramp), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.
