# ucf_s2cff_1

Produced by `ucfg build ucf_s2cff_1`.

| item | value |
|---|---|
| width | 12.00 um (25 sites of 0.48) |
| height | 3.78 um |
| area | 45.36 um^2 |
| devices (CDL) | 24 (13 sg13_lv_nmos, 11 sg13_lv_pmos) |
| DRC (kit run_drc.py --no_density, extra rules on) | clean |
| LVS (kit run_lvs.py deep vs cells/ucf_s2cff_1/ucf_s2cff_1.cdl) | match |
| width vs sg13g2_dfrbp_1 (13.92 um) | 0.86x (not wider; sg13g2_dfrbp_1 also has a reset) |
| GDS | build/ucf_s2cff_1/ucf_s2cff_1.gds |
| PEX netlist (Magic, C) | build/ucf_s2cff_1/ucf_s2cff_1.pex.spice |
| LEF | views/lef/ucf_s2cff_1.lef |

<!-- ucfg char: everything below is written by ucfg.char.report.write_section -->

## ucfg compare

Produced by `ucfg compare ucf_s2cff_1 sg13g2_dfrbp_1 --report` (all netlists measured in this run).

| tt | ucf_s2cff_1 (pex) | sg13g2_dfrbp_1 (kit) | ours/sg13g2_dfrbp_1 |
|---|---:|---:|---:|
| area um2 | 45.36 | 52.62 | 0.86 |
| CLK pin cap fF | 6.41 | 3.71 | 1.73 |
| clk->Q rise ps | 127.67 | 180.41 | 0.71 |
| clk->Q fall ps | 177.39 | 160.41 | 1.11 |
| setup D rise ps | 209.42 | 119.56 | 1.75 |
| setup D fall ps | 245.67 | 118.81 | 2.07 |
| hold D rise ps | -14.88 | -41.03 | 0.36 |
| hold D fall ps | -126.68 | -20.29 | 6.24 |
| E alpha 0.1 total fJ | 19.05 | 27.94 | 0.68 |
| E alpha 1 total fJ | 44.82 | 53.59 | 0.84 |
| E clock-only D=0 cell fJ | 11.60 | 19.82 | 0.59 |
| E clock-only D=0 CLK pin fJ | 12.44 | 5.63 | 2.21 |
| E clock-only D=0 total fJ | 24.04 | 25.45 | 0.94 |
| E clock-only D=1 cell fJ | -0.04 | 19.94 | -0.00 |
| E clock-only D=1 CLK pin fJ | 9.48 | 5.63 | 1.69 |
| E clock-only D=1 total fJ | 9.44 | 25.57 | 0.37 |
| hold leakage pW | 307.46 | 600.31 | 0.51 |

Input slew 18.6 ps (20-80 %, ideal ramp), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.
