# ucf_cfglat_1

Produced by `ucfg build ucf_cfglat_1`.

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
| CLK pin cap fF | 4.28 | 3.21 | 1.33 |
| clk->Q rise ps | 105.58 | 149.11 | 0.71 |
| clk->Q fall ps | 213.61 | 155.67 | 1.37 |
| D->Q rise ps | 115.98 | 170.43 | 0.68 |
| D->Q fall ps | 195.70 | 147.90 | 1.32 |
| setup D rise ps | 107.07 | 97.78 | 1.09 |
| setup D fall ps | 161.24 | 43.60 | 3.70 |
| hold D rise ps | -72.76 | -91.17 | 0.80 |
| hold D fall ps | -116.02 | -35.94 | 3.23 |
| E alpha 0.1 total fJ | 12.60 | 21.15 | 0.60 |
| E alpha 1 total fJ | 22.55 | 36.37 | 0.62 |
| E clock-only D=0 cell fJ | 4.81 | 14.60 | 0.33 |
| E clock-only D=0 CLK pin fJ | 6.54 | 4.94 | 1.32 |
| E clock-only D=0 total fJ | 11.35 | 19.54 | 0.58 |
| E clock-only D=1 cell fJ | 4.88 | 14.56 | 0.34 |
| E clock-only D=1 CLK pin fJ | 6.61 | 4.94 | 1.34 |
| E clock-only D=1 total fJ | 11.49 | 19.50 | 0.59 |
| hold leakage pW | 143.85 | 354.48 | 0.41 |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.

## ucfg energy

Produced by `ucfg energy ucf_cfglat_1 --alpha 0.1,1 --idle --report`.

```
ucf_cfglat_1 (pex) corner tt VDD 1.2 V, fclk 100 MHz; CLK and D through sg13g2_buf_1 on own supplies, buffer alone subtracted (fJ per cycle)
case         cell VDD  CLK pin      sum    D pin
alpha 0.1        6.04     6.56    12.60     0.01
alpha 1         16.14     6.40    22.55     1.43
clock D=0        4.81     6.54    11.35     0.00
clock D=1        4.88     6.61    11.49    -0.01
hold leakage per bit (CLK low, D = Q): 143.9 pW
```
