# ucf_cfgff_1

Produced by `ucfg build --all`.

| item | value |
|---|---|
| width | 15.84 um (33 sites of 0.48) |
| height | 3.78 um |
| area | 59.88 um^2 |
| devices (CDL) | 34 (18 sg13_lv_nmos, 16 sg13_lv_pmos) |
| DRC (kit run_drc.py --no_density, extra rules on) | clean |
| LVS (kit run_lvs.py deep vs cells/ucf_cfgff_1/ucf_cfgff_1.cdl) | match |
| width vs sg13g2_dfrbp_1 (13.92 um) | 1.14x (WIDER; sg13g2_dfrbp_1 also has a reset) |
| GDS | build/ucf_cfgff_1/ucf_cfgff_1.gds |
| PEX netlist (Magic, C) | build/ucf_cfgff_1/ucf_cfgff_1.pex.spice |
| LEF | views/lef/ucf_cfgff_1.lef |

<!-- ucfg char: everything below is written by ucfg.char.report.write_section -->

## ucfg compare

Produced by `ucfg compare ucf_cfgff_1 sg13g2_dfrbp_1 sg13g2_sdfbbp_1 --report` (all netlists measured in this run).

| tt | ucf_cfgff_1 (pex) | sg13g2_dfrbp_1 (kit) | ours/sg13g2_dfrbp_1 | sg13g2_sdfbbp_1 (kit) | ours/sg13g2_sdfbbp_1 |
|---|---:|---:|---:|---:|---:|
| area um2 | 59.88 | 52.62 | 1.14 | 63.50 | 0.94 |
| CLK pin cap fF | 8.50 | 3.71 | 2.29 | 3.71 | 2.29 |
| clk->Q rise ps | 215.04 | 180.34 | 1.19 | 282.10 | 0.76 |
| clk->Q fall ps | 204.47 | 160.36 | 1.28 | 236.05 | 0.87 |
| setup D rise ps | 442.00 | 117.30 | 3.77 | 130.13 | 3.40 |
| setup D fall ps | 343.83 | 117.30 | 2.93 | 176.20 | 1.95 |
| hold D rise ps | -288.97 | -43.74 | 6.61 | -88.82 | 3.25 |
| hold D fall ps | -141.11 | -21.20 | 6.66 | -101.44 | 1.39 |
| E alpha 0.1 total fJ | 19.76 | 27.94 | 0.71 | 27.88 | 0.71 |
| E alpha 1 total fJ | 50.70 | 53.59 | 0.95 | 57.21 | 0.89 |
| E clock-only D=0 cell fJ | -0.04 | 19.82 | -0.00 | 19.50 | -0.00 |
| E clock-only D=0 CLK pin fJ | 9.77 | 5.63 | 1.74 | 5.62 | 1.74 |
| E clock-only D=0 total fJ | 9.73 | 25.45 | 0.38 | 25.12 | 0.39 |
| E clock-only D=1 cell fJ | 11.86 | 19.94 | 0.59 | 19.37 | 0.61 |
| E clock-only D=1 CLK pin fJ | 12.59 | 5.63 | 2.24 | 5.63 | 2.24 |
| E clock-only D=1 total fJ | 24.45 | 25.57 | 0.96 | 25.00 | 0.98 |
| hold leakage pW | 384.82 | 600.31 | 0.64 | 781.14 | 0.49 |

Input slew 18.6 ps (20-80 %, ideal ramp), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.

## ucfg energy

Produced by `ucfg energy ucf_cfgff_1 --alpha 0.1,1 --idle --report`.

```
ucf_cfgff_1 (pex) corner tt VDD 1.2 V, fclk 100 MHz; CLK and D through sg13g2_buf_1 on own supplies, buffer alone subtracted (fJ per cycle)
case         cell VDD  CLK pin      sum    D pin
alpha 0.1        8.61    11.16    19.76     0.01
alpha 1         39.74    10.96    50.70     1.46
clock D=0       -0.04     9.77     9.73     0.00
clock D=1       11.86    12.59    24.45     0.00
hold leakage per bit (CLK low, D = Q): 384.8 pW
```
