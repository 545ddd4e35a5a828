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
| CLK pin cap fF | 6.40 | 3.71 | 1.72 |
| clk->Q rise ps | 131.94 | 180.34 | 0.73 |
| clk->Q fall ps | 170.41 | 160.36 | 1.06 |
| setup D rise ps | 219.24 | 117.30 | 1.87 |
| setup D fall ps | 328.73 | 117.30 | 2.80 |
| hold D rise ps | -17.59 | -43.74 | 0.40 |
| hold D fall ps | -177.17 | -21.20 | 8.36 |
| E alpha 0.1 total fJ | 18.43 | 27.94 | 0.66 |
| E alpha 1 total fJ | 44.08 | 53.59 | 0.82 |
| E clock-only D=0 cell fJ | 11.00 | 19.82 | 0.55 |
| E clock-only D=0 CLK pin fJ | 11.79 | 5.63 | 2.09 |
| E clock-only D=0 total fJ | 22.78 | 25.45 | 0.90 |
| E clock-only D=1 cell fJ | -0.03 | 19.94 | -0.00 |
| E clock-only D=1 CLK pin fJ | 9.45 | 5.63 | 1.68 |
| E clock-only D=1 total fJ | 9.42 | 25.57 | 0.37 |
| hold leakage pW | 297.49 | 600.31 | 0.50 |

Input slew 18.6 ps (20-80 %, ideal ramp), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.

## ucfg energy

Produced by `ucfg energy ucf_s2cff_1 --alpha 0.1,1 --idle --report`.

```
ucf_s2cff_1 (pex) corner tt VDD 1.2 V, fclk 100 MHz; CLK and D through sg13g2_buf_1 on own supplies, buffer alone subtracted (fJ per cycle)
case         cell VDD  CLK pin      sum    D pin
alpha 0.1        7.83    10.60    18.43     0.01
alpha 1         33.69    10.39    44.08     1.39
clock D=0       11.00    11.79    22.78     0.00
clock D=1       -0.03     9.45     9.42    -0.00
hold leakage per bit (CLK low, D = Q): 297.5 pW
```
