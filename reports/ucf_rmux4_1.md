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
| A0->X rise ps | 203.10 | 140.47 | 1.45 |
| A0->X fall ps | 176.73 | 164.65 | 1.07 |
| A1->X rise ps | 211.60 | 137.26 | 1.54 |
| A1->X fall ps | 164.91 | 166.61 | 0.99 |
| A2->X rise ps | 193.11 | 138.96 | 1.39 |
| A2->X fall ps | 157.43 | 166.00 | 0.95 |
| A3->X rise ps | 197.33 | 135.87 | 1.45 |
| A3->X fall ps | 151.69 | 168.03 | 0.90 |
| worst arc delay ps | 211.60 | 168.03 | 1.26 |
| data input cap fF (mean) | 12.37 | 3.07 | 4.03 |
| config input cap fF (mean) | 5.37 | 6.42 | 0.84 |
| E per output transition, cell fJ | 7.74 | 12.85 | 0.60 |
| E per transition, input driver fJ | 8.91 | 2.21 | 4.03 |
| E per transition total fJ | 16.65 | 15.06 | 1.11 |
| leakage pW (mean of states) | 163.44 | 396.04 | 0.41 |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.
