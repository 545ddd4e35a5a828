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
| CLK pin cap fF | 6.51 | 3.73 | 1.75 |
| clk->Q rise ps | 166.80 | 224.50 | 0.74 |
| clk->Q fall ps | 196.37 | 192.80 | 1.02 |
| setup D rise ps | 216.20 | 116.35 | 1.86 |
| setup D fall ps | 326.87 | 117.13 | 2.79 |
| hold D rise ps | -20.30 | -43.31 | 0.47 |
| hold D fall ps | -177.69 | -21.22 | 8.38 |
| E alpha 0.1 total fJ | 19.22 | 28.34 | 0.68 |
| E alpha 1 total fJ | 50.03 | 59.10 | 0.85 |
| E clock-only D=0 cell fJ | 10.87 | 19.54 | 0.56 |
| E clock-only D=0 CLK pin fJ | 12.10 | 5.72 | 2.12 |
| E clock-only D=0 total fJ | 22.97 | 25.26 | 0.91 |
| E clock-only D=1 cell fJ | -0.11 | 19.68 | -0.01 |
| E clock-only D=1 CLK pin fJ | 9.78 | 5.72 | 1.71 |
| E clock-only D=1 total fJ | 9.67 | 25.40 | 0.38 |
| hold leakage pW | 358.59 | 677.74 | 0.53 |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.

## ucfg energy

Produced by `ucfg energy ucf_s2cff_2 --alpha 0.1,1 --idle --report`.

```
ucf_s2cff_2 (pex) corner tt VDD 1.2 V, fclk 100 MHz; CLK and D through sg13g2_buf_1 on own supplies, buffer alone subtracted (fJ per cycle)
case         cell VDD  CLK pin      sum    D pin
alpha 0.1        8.30    10.92    19.22     0.01
alpha 1         39.32    10.71    50.03     1.46
clock D=0       10.87    12.10    22.97     0.00
clock D=1       -0.11     9.78     9.67    -0.01
hold leakage per bit (CLK low, D = Q): 358.6 pW
```
