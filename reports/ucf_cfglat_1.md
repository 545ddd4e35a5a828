# ucf_cfglat_1

Produced by `ucfg build --all`.

| item | value |
|---|---|
| width | 6.72 um (14 sites of 0.48) |
| height | 3.78 um |
| area | 25.40 um^2 |
| devices (CDL) | 14 (7 sg13_lv_nmos, 7 sg13_lv_pmos) |
| DRC (kit run_drc.py --no_density, extra rules on) | clean |
| LVS (kit run_lvs.py deep vs cells/ucf_cfglat_1/ucf_cfglat_1.cdl) | match |
| width vs sg13g2_dfrbp_1 (13.92 um) | 0.48x (not wider; sg13g2_dfrbp_1 also has a reset) |
| GDS | build/ucf_cfglat_1/ucf_cfglat_1.gds |
| PEX netlist (Magic, C) | build/ucf_cfglat_1/ucf_cfglat_1.pex.spice |
| LEF | views/lef/ucf_cfglat_1.lef |

<!-- ucfg char: everything below is written by ucfg.char.report.write_section -->

## ucfg compare

Produced by `ucfg compare ucf_cfglat_1 sg13g2_dlhq_1 --report` (all netlists measured in this run).

| tt | ucf_cfglat_1 (pex) | sg13g2_dlhq_1 (kit) | ours/sg13g2_dlhq_1 |
|---|---:|---:|---:|
| area um2 | 25.40 | 30.84 | 0.82 |
| CLK pin cap fF | 4.24 | 3.16 | 1.34 |
| clk->Q rise ps | 100.55 | 145.23 | 0.69 |
| clk->Q fall ps | 209.69 | 151.55 | 1.38 |
| D->Q rise ps | 112.07 | 166.62 | 0.67 |
| D->Q fall ps | 192.10 | 143.61 | 1.34 |
| setup D rise ps | 102.95 | 97.66 | 1.05 |
| setup D fall ps | 165.62 | 47.07 | 3.52 |
| hold D rise ps | -68.98 | -91.52 | 0.75 |
| hold D fall ps | -120.37 | -37.42 | 3.22 |
| E alpha 0.1 total fJ | 12.59 | 21.32 | 0.59 |
| E alpha 1 total fJ | 22.56 | 36.53 | 0.62 |
| E clock-only D=0 cell fJ | 4.91 | 14.83 | 0.33 |
| E clock-only D=0 CLK pin fJ | 6.42 | 4.88 | 1.32 |
| E clock-only D=0 total fJ | 11.34 | 19.71 | 0.58 |
| E clock-only D=1 cell fJ | 4.99 | 14.80 | 0.34 |
| E clock-only D=1 CLK pin fJ | 6.49 | 4.88 | 1.33 |
| E clock-only D=1 total fJ | 11.47 | 19.68 | 0.58 |
| hold leakage pW | 143.85 | 354.48 | 0.41 |

Input slew 18.6 ps (20-80 %, ideal ramp), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.

## ucfg energy

Produced by `ucfg energy ucf_cfglat_1 --alpha 0.1,1 --idle --report`.

```
ucf_cfglat_1 (pex) corner tt VDD 1.2 V, fclk 100 MHz; CLK and D through sg13g2_buf_1 on own supplies, buffer alone subtracted (fJ per cycle)
case         cell VDD  CLK pin      sum    D pin
alpha 0.1        6.14     6.44    12.59     0.01
alpha 1         16.26     6.29    22.56     1.37
clock D=0        4.91     6.42    11.34     0.00
clock D=1        4.99     6.49    11.47    -0.00
hold leakage per bit (CLK low, D = Q): 143.8 pW
```
