# ucf_cfgchain_8

Produced by `ucfg build ucf_cfgchain_8`.

| item | value |
|---|---|
| width | 123.36 um (257 sites of 0.48) |
| height | 3.78 um |
| area | 466.30 um^2 |
| devices (CDL) | 262 (139 sg13_lv_nmos, 123 sg13_lv_pmos) |
| DRC (kit run_drc.py --no_density, extra rules on) | clean |
| LVS (kit run_lvs.py deep vs cells/ucf_cfgchain_8/ucf_cfgchain_8.cdl) | match |
| width per bit (8 bits) | 15.42 um |
| width per bit vs sg13g2_dfrbp_1 (13.92 um) | 1.11x (WIDER; sg13g2_dfrbp_1 also has a reset) |
| GDS | build/ucf_cfgchain_8/ucf_cfgchain_8.gds |
| PEX netlist (Magic, C) | build/ucf_cfgchain_8/ucf_cfgchain_8.pex.spice |
| LEF | views/lef/ucf_cfgchain_8.lef |

<!-- ucfg char: everything below is written by ucfg.char.report.write_section -->

## ucfg energy

Produced by `ucfg energy ucf_cfgchain_8 --alpha 0.1,1 --idle --report`.

```
ucf_cfgchain_8 (pex) corner tt VDD 1.2 V, fclk 100 MHz; CLK and D through sg13g2_buf_1 on own supplies, buffer alone subtracted (fJ per cycle)
case         cell VDD  CLK pin      sum    D pin
alpha 0.1       82.99   140.84   223.84     0.00
alpha 1        307.88   137.35   445.23     1.51
clock D=0        0.13   130.69   130.81     0.00
clock D=1      104.24   151.43   255.67     0.00
per bit (8 bits): a0.1 27.98 fJ, a1 55.65 fJ, idle0 16.35 fJ, idle1 31.96 fJ
hold leakage per bit (CLK low, D = Q): 640.6 pW
```

## ucfg compare

Produced by `ucfg compare ucf_cfgchain_8 sg13g2_dfrbp_1 sg13g2_dlhq_1 --report` (all netlists measured in this run).

**Headline: clock-only energy per bit (cell supply + CLK pin, D=0, 100 MHz):** ucf_cfgchain_8 16.35 fJ, sg13g2_dfrbp_1 25.24 fJ, sg13g2_dlhq_1 19.54 fJ

| tt | ucf_cfgchain_8 (pex) | sg13g2_dfrbp_1 (kit) | ours/sg13g2_dfrbp_1 | sg13g2_dlhq_1 (kit) | ours/sg13g2_dlhq_1 |
|---|---:|---:|---:|---:|---:|
| area um2 per bit | 58.29 | 52.62 | 1.11 | 30.84 | 1.89 |
| CLK pin cap fF per bit | 12.05 | 3.73 | 3.23 | 3.21 | 3.75 |
| clk->Q rise ps | 283.65 | 184.68 | 1.54 | 149.11 | 1.90 |
| clk->Q fall ps | 263.05 | 165.10 | 1.59 | 155.67 | 1.69 |
| setup D rise ps | 366.35 | 118.68 | 3.09 | 97.78 | 3.75 |
| setup D fall ps | 340.03 | 116.35 | 2.92 | 43.60 | 7.80 |
| hold D rise ps | -254.09 | -43.31 | 5.87 | -91.17 | 2.79 |
| hold D fall ps | -116.02 | -20.30 | 5.72 | -35.94 | 3.23 |
| E alpha 0.1 total fJ per bit | 27.98 | 27.74 | 1.01 | 21.15 | 1.32 |
| E alpha 1 total fJ per bit | 55.65 | 53.46 | 1.04 | 36.37 | 1.53 |
| E clock-only D=0 cell fJ per bit | 0.02 | 19.52 | 0.00 | 14.60 | 0.00 |
| E clock-only D=0 CLK pin fJ per bit | 16.34 | 5.72 | 2.86 | 4.94 | 3.31 |
| E clock-only D=0 total fJ per bit | 16.35 | 25.24 | 0.65 | 19.54 | 0.84 |
| E clock-only D=1 cell fJ per bit | 13.03 | 19.65 | 0.66 | 14.56 | 0.89 |
| E clock-only D=1 CLK pin fJ per bit | 18.93 | 5.72 | 3.31 | 4.94 | 3.83 |
| E clock-only D=1 total fJ per bit | 31.96 | 25.37 | 1.26 | 19.50 | 1.64 |
| hold leakage pW per bit | 640.65 | 600.31 | 1.07 | 354.48 | 1.81 |
| D->Q rise ps | - | - | - | 170.43 | - |
| D->Q fall ps | - | - | - | 147.90 | - |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.
