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
| CLK pin cap fF | 6.51 | 3.75 | 1.74 |
| clk->Q rise ps | 138.12 | 184.85 | 0.75 |
| clk->Q fall ps | 174.26 | 163.99 | 1.06 |
| setup D rise ps | 220.33 | 120.44 | 1.83 |
| setup D fall ps | 333.34 | 118.60 | 2.81 |
| hold D rise ps | -19.24 | -43.55 | 0.44 |
| hold D fall ps | -178.93 | -20.74 | 8.63 |
| E alpha 0.1 total fJ | 18.96 | 27.97 | 0.68 |
| E alpha 1 total fJ | 44.57 | 53.65 | 0.83 |
| E clock-only D=0 cell fJ | 10.92 | 19.71 | 0.55 |
| E clock-only D=0 CLK pin fJ | 12.32 | 5.76 | 2.14 |
| E clock-only D=0 total fJ | 23.24 | 25.47 | 0.91 |
| E clock-only D=1 cell fJ | 0.01 | 19.85 | 0.00 |
| E clock-only D=1 CLK pin fJ | 10.02 | 5.76 | 1.74 |
| E clock-only D=1 total fJ | 10.03 | 25.61 | 0.39 |
| hold leakage pW | 240.78 | 524.05 | 0.46 |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.

## ucfg energy

Produced by `ucfg energy ucf_s2cff_1 --alpha 0.1,1 --idle --report`.

```
ucf_s2cff_1 (pex) corner tt VDD 1.2 V, fclk 100 MHz; CLK and D through sg13g2_buf_1 on own supplies, buffer alone subtracted (fJ per cycle)
case         cell VDD  CLK pin      sum    D pin
alpha 0.1        7.81    11.15    18.96     0.01
alpha 1         33.63    10.94    44.57     1.47
clock D=0       10.92    12.32    23.24    -0.00
clock D=1        0.01    10.02    10.03     0.00
hold leakage per bit (CLK low, D = Q): 240.8 pW
```
