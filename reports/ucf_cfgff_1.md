# ucf_cfgff_1

Produced by `ucfg build ucf_cfgff_1`.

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
| CLK pin cap fF | 8.61 | 3.75 | 2.30 | 3.75 | 2.30 |
| clk->Q rise ps | 217.60 | 184.85 | 1.18 | 284.45 | 0.76 |
| clk->Q fall ps | 210.17 | 163.99 | 1.28 | 239.29 | 0.88 |
| setup D rise ps | 445.97 | 120.44 | 3.70 | 131.69 | 3.39 |
| setup D fall ps | 340.81 | 118.60 | 2.87 | 174.04 | 1.96 |
| hold D rise ps | -290.24 | -43.55 | 6.66 | -90.10 | 3.22 |
| hold D fall ps | -141.83 | -20.74 | 6.84 | -98.56 | 1.44 |
| E alpha 0.1 total fJ | 20.27 | 27.97 | 0.72 | 27.91 | 0.73 |
| E alpha 1 total fJ | 51.17 | 53.65 | 0.95 | 57.19 | 0.89 |
| E clock-only D=0 cell fJ | 0.01 | 19.71 | 0.00 | 19.39 | 0.00 |
| E clock-only D=0 CLK pin fJ | 10.31 | 5.76 | 1.79 | 5.76 | 1.79 |
| E clock-only D=0 total fJ | 10.32 | 25.47 | 0.41 | 25.15 | 0.41 |
| E clock-only D=1 cell fJ | 11.79 | 19.85 | 0.59 | 19.27 | 0.61 |
| E clock-only D=1 CLK pin fJ | 13.09 | 5.76 | 2.27 | 5.76 | 2.27 |
| E clock-only D=1 total fJ | 24.88 | 25.61 | 0.97 | 25.03 | 0.99 |
| hold leakage pW | 303.75 | 524.05 | 0.58 | 740.37 | 0.41 |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.

## ucfg energy

Produced by `ucfg energy ucf_cfgff_1 --alpha 0.1,1 --idle --report`.

```
ucf_cfgff_1 (pex) corner tt VDD 1.2 V, fclk 100 MHz; CLK and D through sg13g2_buf_1 on own supplies, buffer alone subtracted (fJ per cycle)
case         cell VDD  CLK pin      sum    D pin
alpha 0.1        8.59    11.68    20.27     0.01
alpha 1         39.70    11.47    51.17     1.55
clock D=0        0.01    10.31    10.32    -0.00
clock D=1       11.79    13.09    24.88     0.00
hold leakage per bit (CLK low, D = Q): 303.8 pW
```
