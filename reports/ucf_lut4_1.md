# ucf_lut4_1

Produced by `ucfg build ucf_lut4_1`.

| item | value |
|---|---|
| width | 68.16 um (142 sites of 0.48) |
| height | 3.78 um |
| area | 257.64 um^2 |
| devices (CDL) | 90 (45 sg13_lv_nmos, 45 sg13_lv_pmos) |
| DRC (kit run_drc.py --no_density, extra rules on) | clean |
| LVS (kit run_lvs.py deep vs cells/ucf_lut4_1/ucf_lut4_1.cdl) | match |
| width vs sg13g2_dfrbp_1 (13.92 um) | 4.90x (WIDER; sg13g2_dfrbp_1 also has a reset) |
| GDS | build/ucf_lut4_1/ucf_lut4_1.gds |
| PEX netlist (Magic, C) | build/ucf_lut4_1/ucf_lut4_1.pex.spice |
| LEF | views/lef/ucf_lut4_1.lef |

<!-- ucfg char: everything below is written by ucfg.char.report.write_section -->

## ucfg compare

Produced by `ucfg compare ucf_lut4_1 kit_lut4 --report` (all netlists measured in this run).

| tt | ucf_lut4_1 (pex) | kit_lut4 (kit) | ours/kit_lut4 |
|---|---:|---:|---:|
| area um2 | 257.64 | 190.51 | 1.35 |
| I0->X rise ps | 431.47 | 278.21 | 1.55 |
| I0->X fall ps | 458.47 | 315.27 | 1.45 |
| I1->X rise ps | 386.09 | 232.78 | 1.66 |
| I1->X fall ps | 394.34 | 268.36 | 1.47 |
| I2->X rise ps | 187.06 | 118.94 | 1.57 |
| I2->X fall ps | 272.90 | 135.59 | 2.01 |
| I3->X rise ps | 131.05 | 73.56 | 1.78 |
| I3->X fall ps | 204.27 | 88.97 | 2.30 |
| worst arc delay ps | 458.47 | 315.27 | 1.45 |
| data input cap fF (mean) | 23.99 | 20.62 | 1.16 |
| config input cap fF (mean) | 6.12 | 2.75 | 2.23 |
| E per output transition, cell fJ | 51.62 | 43.33 | 1.19 |
| E per transition, input driver fJ | 17.27 | 14.85 | 1.16 |
| E per transition total fJ | 68.89 | 58.18 | 1.18 |
| leakage pW (mean of states) | 629.91 | 1830.27 | 0.34 |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.
