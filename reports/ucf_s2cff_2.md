# ucf_s2cff_2

Produced by `ucfg build ucf_s2cff_2`.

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
| CLK pin cap fF | 6.51 | 3.75 | 1.74 |
| clk->Q rise ps | 166.53 | 225.01 | 0.74 |
| clk->Q fall ps | 194.91 | 191.75 | 1.02 |
| setup D rise ps | 214.88 | 117.11 | 1.83 |
| setup D fall ps | 328.20 | 118.66 | 2.77 |
| hold D rise ps | -20.00 | -43.38 | 0.46 |
| hold D fall ps | -177.52 | -22.81 | 7.78 |
| E alpha 0.1 total fJ | 19.57 | 28.55 | 0.69 |
| E alpha 1 total fJ | 50.29 | 59.26 | 0.85 |
| E clock-only D=0 cell fJ | 10.98 | 19.72 | 0.56 |
| E clock-only D=0 CLK pin fJ | 12.33 | 5.76 | 2.14 |
| E clock-only D=0 total fJ | 23.31 | 25.48 | 0.91 |
| E clock-only D=1 cell fJ | 0.01 | 19.86 | 0.00 |
| E clock-only D=1 CLK pin fJ | 10.02 | 5.76 | 1.74 |
| E clock-only D=1 total fJ | 10.03 | 25.63 | 0.39 |
| hold leakage pW | 300.88 | 636.94 | 0.47 |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.

## ucfg energy

Produced by `ucfg energy ucf_s2cff_2 --alpha 0.1,1 --idle --report`.

```
ucf_s2cff_2 (pex) corner tt VDD 1.2 V, fclk 100 MHz; CLK and D through sg13g2_buf_1 on own supplies, buffer alone subtracted (fJ per cycle)
case         cell VDD  CLK pin      sum    D pin
alpha 0.1        8.41    11.15    19.57     0.01
alpha 1         39.35    10.94    50.29     1.47
clock D=0       10.98    12.33    23.31    -0.00
clock D=1        0.01    10.02    10.03     0.00
hold leakage per bit (CLK low, D = Q): 300.9 pW
```
