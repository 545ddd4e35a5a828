# ucf_s2cff_1

Produced by `ucfg build --all`.

| item | value |
|---|---|
| width | 11.52 um (24 sites of 0.48) |
| height | 3.78 um |
| area | 43.55 um^2 |
| devices (CDL) | 24 (13 sg13_lv_nmos, 11 sg13_lv_pmos) |
| DRC (kit run_drc.py --no_density, extra rules on) | clean |
| LVS (kit run_lvs.py deep vs cells/ucf_s2cff_1/ucf_s2cff_1.cdl) | match |
| width vs sg13g2_dfrbp_1 (13.92 um) | 0.83x (not wider; sg13g2_dfrbp_1 also has a reset) |
| GDS | build/ucf_s2cff_1/ucf_s2cff_1.gds |
| PEX netlist (Magic, C) | build/ucf_s2cff_1/ucf_s2cff_1.pex.spice |
| LEF | views/lef/ucf_s2cff_1.lef |

<!-- ucfg char: everything below is written by ucfg.char.report.write_section -->

## ucfg compare

Produced by `ucfg compare ucf_s2cff_1 sg13g2_dfrbp_1 --report` (all netlists measured in this run).

| tt | ucf_s2cff_1 (pex) | sg13g2_dfrbp_1 (kit) | ours/sg13g2_dfrbp_1 |
|---|---:|---:|---:|
| area um2 | 43.55 | 52.62 | 0.83 |
| CLK pin cap fF | 6.44 | 3.71 | 1.73 |
| clk->Q rise ps | 128.30 | 180.41 | 0.71 |
| clk->Q fall ps | 188.67 | 160.41 | 1.18 |
| setup D rise ps | 217.73 | 117.30 | 1.86 |
| setup D fall ps | 324.20 | 117.30 | 2.76 |
| hold D rise ps | -16.69 | -43.74 | 0.38 |
| hold D fall ps | -178.08 | -21.20 | 8.40 |
| E alpha 0.1 total fJ | 18.49 | 27.94 | 0.66 |
| E alpha 1 total fJ | 44.06 | 53.59 | 0.82 |
| E clock-only D=0 cell fJ | 11.14 | 19.82 | 0.56 |
| E clock-only D=0 CLK pin fJ | 11.79 | 5.63 | 2.10 |
| E clock-only D=0 total fJ | 22.93 | 25.45 | 0.90 |
| E clock-only D=1 cell fJ | -0.03 | 19.94 | -0.00 |
| E clock-only D=1 CLK pin fJ | 9.50 | 5.63 | 1.69 |
| E clock-only D=1 total fJ | 9.47 | 25.57 | 0.37 |
| hold leakage pW | 292.37 | 600.31 | 0.49 |

Input slew 18.6 ps (20-80 %, ideal ramp), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.
