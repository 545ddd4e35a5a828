# ucf_s2cff_1

Produced by `ucfg build ucf_s2cff_1`.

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
| CLK pin cap fF | 6.47 | 3.73 | 1.74 |
| clk->Q rise ps | 137.85 | 184.68 | 0.75 |
| clk->Q fall ps | 175.61 | 165.10 | 1.06 |
| setup D rise ps | 222.39 | 118.68 | 1.87 |
| setup D fall ps | 331.52 | 116.35 | 2.85 |
| hold D rise ps | -19.38 | -43.31 | 0.45 |
| hold D fall ps | -178.61 | -20.30 | 8.80 |
| E alpha 0.1 total fJ | 18.61 | 27.74 | 0.67 |
| E alpha 1 total fJ | 44.25 | 53.46 | 0.83 |
| E clock-only D=0 cell fJ | 10.79 | 19.52 | 0.55 |
| E clock-only D=0 CLK pin fJ | 12.10 | 5.72 | 2.12 |
| E clock-only D=0 total fJ | 22.90 | 25.24 | 0.91 |
| E clock-only D=1 cell fJ | -0.11 | 19.65 | -0.01 |
| E clock-only D=1 CLK pin fJ | 9.78 | 5.72 | 1.71 |
| E clock-only D=1 total fJ | 9.67 | 25.37 | 0.38 |
| hold leakage pW | 298.50 | 600.31 | 0.50 |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.

## ucfg energy

Produced by `ucfg energy ucf_s2cff_1 --alpha 0.1,1 --idle --report`.

```
ucf_s2cff_1 (pex) corner tt VDD 1.2 V, fclk 100 MHz; CLK and D through sg13g2_buf_1 on own supplies, buffer alone subtracted (fJ per cycle)
case         cell VDD  CLK pin      sum    D pin
alpha 0.1        7.69    10.92    18.61     0.01
alpha 1         33.55    10.70    44.25     1.46
clock D=0       10.79    12.10    22.90     0.00
clock D=1       -0.11     9.78     9.67    -0.01
hold leakage per bit (CLK low, D = Q): 298.5 pW
```
