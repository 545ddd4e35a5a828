# ucf_rmux4_1

Produced by `ucfg build --all`.

| item | value |
|---|---|
| width | 13.92 um (29 sites of 0.48) |
| height | 3.78 um |
| area | 52.62 um^2 |
| devices (CDL) | 8 (4 sg13_lv_nmos, 4 sg13_lv_pmos) |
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
| A0->X rise ps | 197.69 | 137.81 | 1.43 |
| A0->X fall ps | 172.93 | 162.30 | 1.07 |
| A1->X rise ps | 206.84 | 134.27 | 1.54 |
| A1->X fall ps | 160.12 | 163.75 | 0.98 |
| A2->X rise ps | 187.42 | 136.31 | 1.37 |
| A2->X fall ps | 153.47 | 163.22 | 0.94 |
| A3->X rise ps | 192.31 | 132.75 | 1.45 |
| A3->X fall ps | 146.74 | 164.95 | 0.89 |
| worst arc delay ps | 206.84 | 164.95 | 1.25 |
| data input cap fF (mean) | 12.13 | 3.04 | 3.99 |
| config input cap fF (mean) | 5.35 | 6.32 | 0.85 |
| E per output transition, cell fJ | 7.65 | 12.81 | 0.60 |
| E per transition, input driver fJ | 8.73 | 2.19 | 3.99 |
| E per transition total fJ | 16.38 | 15.00 | 1.09 |
| leakage pW (mean of states) | 163.44 | 396.04 | 0.41 |

Input slew 18.6 ps (20-80 %, ideal ramp), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.
