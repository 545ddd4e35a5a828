# ucf_rmux4_1

Produced by `ucfg build ucf_rmux4_1`.

| item | value |
|---|---|
| width | 13.92 um (29 sites of 0.48) |
| height | 3.78 um |
| area | 52.62 um^2 |
| devices (CDL) | 20 (10 sg13_lv_nmos, 10 sg13_lv_pmos) |
| DRC (kit run_drc.py --no_density, extra rules on) | clean |
| LVS (kit run_lvs.py deep vs cells/ucf_rmux4_1/ucf_rmux4_1.cdl) | match |
| width vs sg13g2_dfrbp_1 (13.92 um) | 1.00x (not wider; sg13g2_dfrbp_1 also has a reset) |
| GDS | build/ucf_rmux4_1/ucf_rmux4_1.gds |
| PEX netlist (Magic, C) | build/ucf_rmux4_1/ucf_rmux4_1.pex.spice |
| LEF | views/lef/ucf_rmux4_1.lef |

<!-- ucfg char: everything below is written by ucfg.char.report.write_section -->

## ucfg compare

Produced by `ucfg compare ucf_rmux4_1 sg13g2_mux4_1 --report` (all netlists measured in this run).

| tt | ucf_rmux4_1 (pex) | sg13g2_mux4_1 (kit) | ours/sg13g2_mux4_1 |
|---|---:|---:|---:|
| area um2 | 52.62 | 38.10 | 1.38 |
| A0->X rise ps | 203.55 | 141.28 | 1.44 |
| A0->X fall ps | 175.41 | 165.48 | 1.06 |
| A1->X rise ps | 211.87 | 138.08 | 1.53 |
| A1->X fall ps | 163.44 | 167.29 | 0.98 |
| A2->X rise ps | 193.01 | 139.81 | 1.38 |
| A2->X fall ps | 155.89 | 166.71 | 0.94 |
| A3->X rise ps | 197.65 | 136.61 | 1.45 |
| A3->X fall ps | 149.44 | 168.50 | 0.89 |
| worst arc delay ps | 211.87 | 168.50 | 1.26 |
| data input cap fF (mean) | 12.24 | 3.07 | 3.99 |
| config input cap fF (mean) | 5.39 | 6.44 | 0.84 |
| E per output transition, cell fJ | 7.67 | 12.88 | 0.60 |
| E per transition, input driver fJ | 8.81 | 2.21 | 3.99 |
| E per transition total fJ | 16.48 | 15.09 | 1.09 |
| leakage pW (mean of states) | 163.44 | 396.03 | 0.41 |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.
