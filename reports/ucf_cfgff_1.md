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
| CLK pin cap fF | 8.59 | 3.73 | 2.31 | 3.73 | 2.31 |
| clk->Q rise ps | 219.90 | 184.68 | 1.19 | 286.52 | 0.77 |
| clk->Q fall ps | 210.32 | 165.10 | 1.27 | 240.38 | 0.87 |
| setup D rise ps | 444.52 | 118.68 | 3.75 | 130.29 | 3.41 |
| setup D fall ps | 342.35 | 116.35 | 2.94 | 174.40 | 1.96 |
| hold D rise ps | -291.83 | -43.31 | 6.74 | -90.25 | 3.23 |
| hold D fall ps | -141.80 | -20.30 | 6.99 | -98.53 | 1.44 |
| E alpha 0.1 total fJ | 19.90 | 27.74 | 0.72 | 27.62 | 0.72 |
| E alpha 1 total fJ | 50.79 | 53.46 | 0.95 | 56.97 | 0.89 |
| E clock-only D=0 cell fJ | -0.12 | 19.52 | -0.01 | 19.14 | -0.01 |
| E clock-only D=0 CLK pin fJ | 10.05 | 5.72 | 1.76 | 5.71 | 1.76 |
| E clock-only D=0 total fJ | 9.93 | 25.24 | 0.39 | 24.85 | 0.40 |
| E clock-only D=1 cell fJ | 11.66 | 19.65 | 0.59 | 19.03 | 0.61 |
| E clock-only D=1 CLK pin fJ | 12.87 | 5.72 | 2.25 | 5.71 | 2.25 |
| E clock-only D=1 total fJ | 24.52 | 25.37 | 0.97 | 24.73 | 0.99 |
| hold leakage pW | 385.67 | 600.31 | 0.64 | 781.14 | 0.49 |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.

## ucfg energy

Produced by `ucfg energy ucf_cfgff_1 --alpha 0.1,1 --idle --report`.

```
ucf_cfgff_1 (pex) corner tt VDD 1.2 V, fclk 100 MHz; CLK and D through sg13g2_buf_1 on own supplies, buffer alone subtracted (fJ per cycle)
case         cell VDD  CLK pin      sum    D pin
alpha 0.1        8.46    11.44    19.90     0.01
alpha 1         39.56    11.23    50.79     1.54
clock D=0       -0.12    10.05     9.93     0.00
clock D=1       11.66    12.87    24.52     0.00
hold leakage per bit (CLK low, D = Q): 385.7 pW
```
