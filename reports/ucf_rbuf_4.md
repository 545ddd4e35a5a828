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

Produced by `ucfg compare ucf_rbuf_4 sg13g2_buf_4 --report` (all netlists measured in this run).

| tt | ucf_rbuf_4 (pex) | sg13g2_buf_4 (kit) | ours/sg13g2_buf_4 |
|---|---:|---:|---:|
| area um2 | 16.33 | 14.52 | 1.12 |
| A->X rise ps | 78.09 | 62.98 | 1.24 |
| A->X fall ps | 90.34 | 55.61 | 1.62 |
| worst arc delay ps | 90.34 | 62.98 | 1.43 |
| data input cap fF (mean) | 4.13 | 4.51 | 0.92 |
| E per output transition, cell fJ | 21.43 | 15.85 | 1.35 |
| E per transition, input driver fJ | 2.97 | 3.25 | 0.92 |
| E per transition total fJ | 24.40 | 19.10 | 1.28 |
| leakage pW (mean of states) | 287.75 | 308.39 | 0.93 |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.
