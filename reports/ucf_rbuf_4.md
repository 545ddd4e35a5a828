# ucf_rbuf_4

Produced by `ucfg build ucf_rbuf_4`.

| item | value |
|---|---|
| width | 4.32 um (9 sites of 0.48) |
| height | 3.78 um |
| area | 16.33 um^2 |
| devices (CDL) | 4 (2 sg13_lv_nmos, 2 sg13_lv_pmos) |
| DRC (kit run_drc.py --no_density, extra rules on) | clean |
| LVS (kit run_lvs.py deep vs cells/ucf_rbuf_4/ucf_rbuf_4.cdl) | match |
| width vs sg13g2_dfrbp_1 (13.92 um) | 0.31x (not wider; sg13g2_dfrbp_1 also has a reset) |
| GDS | build/ucf_rbuf_4/ucf_rbuf_4.gds |
| PEX netlist (Magic, C) | build/ucf_rbuf_4/ucf_rbuf_4.pex.spice |
| LEF | views/lef/ucf_rbuf_4.lef |

<!-- ucfg char: everything below is written by ucfg.char.report.write_section -->

## ucfg compare

Produced by `ucfg compare ucf_rbuf_4 sg13g2_buf_4 sg13g2_ebufn_2 --report` (all netlists measured in this run).

| tt | ucf_rbuf_4 (pex) | sg13g2_buf_4 (kit) | ours/sg13g2_buf_4 | sg13g2_ebufn_2 (kit) | ours/sg13g2_ebufn_2 |
|---|---:|---:|---:|---:|---:|
| area um2 | 16.33 | 14.52 | 1.12 | 18.14 | 0.90 |
| A->X rise ps | 77.38 | 62.59 | 1.24 | - | - |
| A->X fall ps | 90.13 | 55.37 | 1.63 | - | - |
| worst arc delay ps | 90.13 | 62.59 | 1.44 | 61.17 | 1.47 |
| data input cap fF (mean) | 4.15 | 4.52 | 0.92 | 3.30 | 1.26 |
| E per output transition, cell fJ | 21.54 | 15.92 | 1.35 | 9.40 | 2.29 |
| E per transition, input driver fJ | 2.99 | 3.26 | 0.92 | 2.38 | 1.26 |
| E per transition total fJ | 24.53 | 19.18 | 1.28 | 11.77 | 2.08 |
| leakage pW (mean of states) | 287.75 | 308.38 | 0.93 | 288.25 | 1.00 |
| A->Z rise ps | - | - | - | 58.85 | - |
| A->Z fall ps | - | - | - | 61.17 | - |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.
