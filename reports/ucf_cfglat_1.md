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
| CLK pin cap fF | 4.35 | 3.22 | 1.35 |
| clk->Q rise ps | 104.66 | 148.49 | 0.70 |
| clk->Q fall ps | 213.40 | 153.31 | 1.39 |
| D->Q rise ps | 115.88 | 169.97 | 0.68 |
| D->Q fall ps | 195.50 | 145.87 | 1.34 |
| setup D rise ps | 107.07 | 97.36 | 1.10 |
| setup D fall ps | 160.37 | 44.18 | 3.63 |
| hold D rise ps | -72.76 | -92.09 | 0.79 |
| hold D fall ps | -115.38 | -36.86 | 3.13 |
| E alpha 0.1 total fJ | 12.89 | 21.39 | 0.60 |
| E alpha 1 total fJ | 22.78 | 36.60 | 0.62 |
| E clock-only D=0 cell fJ | 5.00 | 14.78 | 0.34 |
| E clock-only D=0 CLK pin fJ | 6.66 | 4.97 | 1.34 |
| E clock-only D=0 total fJ | 11.66 | 19.75 | 0.59 |
| E clock-only D=1 cell fJ | 5.06 | 14.80 | 0.34 |
| E clock-only D=1 CLK pin fJ | 6.72 | 4.97 | 1.35 |
| E clock-only D=1 total fJ | 11.78 | 19.77 | 0.60 |
| hold leakage pW | 112.86 | 313.69 | 0.36 |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.

## ucfg energy

Produced by `ucfg energy ucf_cfglat_1 --alpha 0.1,1 --idle --report`.

```
ucf_cfglat_1 (pex) corner tt VDD 1.2 V, fclk 100 MHz; CLK and D through sg13g2_buf_1 on own supplies, buffer alone subtracted (fJ per cycle)
case         cell VDD  CLK pin      sum    D pin
alpha 0.1        6.22     6.67    12.89     0.02
alpha 1         16.25     6.53    22.78     1.45
clock D=0        5.00     6.66    11.66    -0.00
clock D=1        5.06     6.72    11.78     0.00
hold leakage per bit (CLK low, D = Q): 112.9 pW
```
