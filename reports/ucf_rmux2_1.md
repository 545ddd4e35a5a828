# ucf_rmux2_1

Produced by `ucfg build ucf_rmux2_1`.

| item | value |
|---|---|
| width | 5.76 um (12 sites of 0.48) |
| height | 3.78 um |
| area | 21.77 um^2 |
| devices (CDL) | 10 (5 sg13_lv_nmos, 5 sg13_lv_pmos) |
| DRC (kit run_drc.py --no_density, extra rules on) | clean |
| LVS (kit run_lvs.py deep vs cells/ucf_rmux2_1/ucf_rmux2_1.cdl) | match |
| width vs sg13g2_dfrbp_1 (13.92 um) | 0.41x (not wider; sg13g2_dfrbp_1 also has a reset) |
| GDS | build/ucf_rmux2_1/ucf_rmux2_1.gds |
| PEX netlist (Magic, C) | build/ucf_rmux2_1/ucf_rmux2_1.pex.spice |
| LEF | views/lef/ucf_rmux2_1.lef |

<!-- ucfg char: everything below is written by ucfg.char.report.write_section -->

## ucfg compare

Produced by `ucfg compare ucf_rmux2_1 sg13g2_mux2_1 --report` (all netlists measured in this run).

| tt | ucf_rmux2_1 (pex) | sg13g2_mux2_1 (kit) | ours/sg13g2_mux2_1 |
|---|---:|---:|---:|
| area um2 | 21.77 | 18.14 | 1.20 |
| A0->X rise ps | 114.82 | 78.04 | 1.47 |
| A0->X fall ps | 109.39 | 95.47 | 1.15 |
| A1->X rise ps | 120.89 | 77.84 | 1.55 |
| A1->X fall ps | 105.30 | 95.40 | 1.10 |
| worst arc delay ps | 120.89 | 95.47 | 1.27 |
| data input cap fF (mean) | 6.71 | 3.52 | 1.90 |
| config input cap fF (mean) | 4.29 | 5.45 | 0.79 |
| E per output transition, cell fJ | 8.41 | 8.77 | 0.96 |
| E per transition, input driver fJ | 4.83 | 2.54 | 1.90 |
| E per transition total fJ | 13.24 | 11.31 | 1.17 |
| leakage pW (mean of states) | 119.55 | 224.16 | 0.53 |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.
