# ucf_s2cff_2

Produced by `ucfg build --all`.

| item | value |
|---|---|
| width | 12.00 um (25 sites of 0.48) |
| height | 3.78 um |
| area | 45.36 um^2 |
| devices (CDL) | 24 (13 sg13_lv_nmos, 11 sg13_lv_pmos) |
| DRC (kit run_drc.py --no_density, extra rules on) | clean |
| LVS (kit run_lvs.py deep vs cells/ucf_s2cff_2/ucf_s2cff_2.cdl) | match |
| width vs sg13g2_dfrbp_1 (13.92 um) | 0.86x (not wider; sg13g2_dfrbp_1 also has a reset) |
| GDS | build/ucf_s2cff_2/ucf_s2cff_2.gds |
| PEX netlist (Magic, C) | build/ucf_s2cff_2/ucf_s2cff_2.pex.spice |
| LEF | views/lef/ucf_s2cff_2.lef |

<!-- ucfg char: everything below is written by ucfg.char.report.write_section -->

## ucfg compare

Produced by `ucfg compare ucf_s2cff_2 sg13g2_dfrbp_2 --report` (all netlists measured in this run).

| tt | ucf_s2cff_2 (pex) | sg13g2_dfrbp_2 (kit) | ours/sg13g2_dfrbp_2 |
|---|---:|---:|---:|
| area um2 | 45.36 | 54.43 | 0.83 |
| CLK pin cap fF | 6.41 | 3.71 | 1.73 |
| clk->Q rise ps | 160.99 | 220.51 | 0.73 |
| clk->Q fall ps | 191.11 | 188.82 | 1.01 |
| setup D rise ps | 215.46 | 115.03 | 1.87 |
| setup D fall ps | 324.96 | 118.05 | 2.75 |
| hold D rise ps | -18.49 | -42.83 | 0.43 |
| hold D fall ps | -175.37 | -23.90 | 7.34 |
| E alpha 0.1 total fJ | 19.04 | 28.51 | 0.67 |
| E alpha 1 total fJ | 49.89 | 59.23 | 0.84 |
| E clock-only D=0 cell fJ | 11.07 | 19.82 | 0.56 |
| E clock-only D=0 CLK pin fJ | 11.78 | 5.63 | 2.09 |
| E clock-only D=0 total fJ | 22.86 | 25.45 | 0.90 |
| E clock-only D=1 cell fJ | -0.03 | 19.95 | -0.00 |
| E clock-only D=1 CLK pin fJ | 9.45 | 5.63 | 1.68 |
| E clock-only D=1 total fJ | 9.42 | 25.58 | 0.37 |
| hold leakage pW | 357.59 | 677.74 | 0.53 |

Input slew 18.6 ps (20-80 %, ideal ramp), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.

## ucfg energy

Produced by `ucfg energy ucf_s2cff_2 --alpha 0.1,1 --idle --report`.

```
ucf_s2cff_2 (pex) corner tt VDD 1.2 V, fclk 100 MHz; CLK and D through sg13g2_buf_1 on own supplies, buffer alone subtracted (fJ per cycle)
case         cell VDD  CLK pin      sum    D pin
alpha 0.1        8.45    10.60    19.04     0.01
alpha 1         39.51    10.39    49.89     1.39
clock D=0       11.07    11.78    22.86     0.00
clock D=1       -0.03     9.45     9.42    -0.00
hold leakage per bit (CLK low, D = Q): 357.6 pW
```
