# ucf_rbuf_1

Produced by `ucfg build ucf_rbuf_1`.

| item | value |
|---|---|
| width | 2.88 um (6 sites of 0.48) |
| height | 3.78 um |
| area | 10.89 um^2 |
| devices (CDL) | 4 (2 sg13_lv_nmos, 2 sg13_lv_pmos) |
| DRC (kit run_drc.py --no_density, extra rules on) | clean |
| LVS (kit run_lvs.py deep vs cells/ucf_rbuf_1/ucf_rbuf_1.cdl) | match |
| width vs sg13g2_dfrbp_1 (13.92 um) | 0.21x (not wider; sg13g2_dfrbp_1 also has a reset) |
| GDS | build/ucf_rbuf_1/ucf_rbuf_1.gds |
| PEX netlist (Magic, C) | build/ucf_rbuf_1/ucf_rbuf_1.pex.spice |
| LEF | views/lef/ucf_rbuf_1.lef |

<!-- ucfg char: everything below is written by ucfg.char.report.write_section -->

## ucfg compare

Produced by `ucfg compare ucf_rbuf_1 sg13g2_buf_1 sg13g2_ebufn_2 --report` (all netlists measured in this run).

| tt | ucf_rbuf_1 (pex) | sg13g2_buf_1 (kit) | ours/sg13g2_buf_1 | sg13g2_ebufn_2 (kit) | ours/sg13g2_ebufn_2 |
|---|---:|---:|---:|---:|---:|
| area um2 | 10.89 | 7.26 | 1.50 | 18.14 | 0.60 |
| A->X rise ps | 62.96 | 48.74 | 1.29 | - | - |
| A->X fall ps | 67.91 | 51.90 | 1.31 | - | - |
| worst arc delay ps | 67.91 | 51.90 | 1.31 | 61.17 | 1.11 |
| data input cap fF (mean) | 2.81 | 2.80 | 1.00 | 3.30 | 0.85 |
| E per output transition, cell fJ | 7.17 | 6.22 | 1.15 | 9.40 | 0.76 |
| E per transition, input driver fJ | 2.02 | 2.01 | 1.00 | 2.38 | 0.85 |
| E per transition total fJ | 9.19 | 8.23 | 1.12 | 11.77 | 0.78 |
| leakage pW (mean of states) | 87.69 | 95.95 | 0.91 | 288.25 | 0.30 |
| A->Z rise ps | - | - | - | 58.85 | - |
| A->Z fall ps | - | - | - | 61.17 | - |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.
