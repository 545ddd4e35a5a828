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
alpha 0.1       82.98   140.86   223.84     0.00
alpha 1        307.64   137.35   444.99     1.52
clock D=0        0.09   130.70   130.79     0.00
clock D=1      104.30   151.44   255.74     0.00
per bit (8 bits): a0.1 27.98 fJ, a1 55.62 fJ, idle0 16.35 fJ, idle1 31.97 fJ
hold leakage per bit (CLK low, D = Q): 282.6 pW
```

## ucfg compare

Produced by `ucfg compare ucf_cfgchain_8 sg13g2_dfrbp_1 sg13g2_dlhq_1 --report` (all netlists measured in this run).

**Headline: clock-only energy per bit (cell supply + CLK pin, D=0, 100 MHz):** ucf_cfgchain_8 16.35 fJ, sg13g2_dfrbp_1 25.47 fJ, sg13g2_dlhq_1 19.75 fJ

| tt | ucf_cfgchain_8 (pex) | sg13g2_dfrbp_1 (kit) | ours/sg13g2_dfrbp_1 | sg13g2_dlhq_1 (kit) | ours/sg13g2_dlhq_1 |
|---|---:|---:|---:|---:|---:|
| area um2 per bit | 58.29 | 52.62 | 1.11 | 30.84 | 1.89 |
| CLK pin cap fF per bit | 13.02 | 3.75 | 3.47 | 3.22 | 4.04 |
| clk->Q rise ps | 279.16 | 184.85 | 1.51 | 148.49 | 1.88 |
| clk->Q fall ps | 261.18 | 163.99 | 1.59 | 153.31 | 1.70 |
| setup D rise ps | 368.06 | 120.44 | 3.06 | 97.36 | 3.78 |
| setup D fall ps | 338.16 | 118.60 | 2.85 | 44.18 | 7.65 |
| hold D rise ps | -252.98 | -43.55 | 5.81 | -92.09 | 2.75 |
| hold D fall ps | -116.37 | -20.74 | 5.61 | -36.86 | 3.16 |
| E alpha 0.1 total fJ per bit | 27.98 | 27.97 | 1.00 | 21.39 | 1.31 |
| E alpha 1 total fJ per bit | 55.62 | 53.65 | 1.04 | 36.60 | 1.52 |
| E clock-only D=0 cell fJ per bit | 0.01 | 19.71 | 0.00 | 14.78 | 0.00 |
| E clock-only D=0 CLK pin fJ per bit | 16.34 | 5.76 | 2.83 | 4.97 | 3.29 |
| E clock-only D=0 total fJ per bit | 16.35 | 25.47 | 0.64 | 19.75 | 0.83 |
| E clock-only D=1 cell fJ per bit | 13.04 | 19.85 | 0.66 | 14.80 | 0.88 |
| E clock-only D=1 CLK pin fJ per bit | 18.93 | 5.76 | 3.28 | 4.97 | 3.81 |
| E clock-only D=1 total fJ per bit | 31.97 | 25.61 | 1.25 | 19.77 | 1.62 |
| hold leakage pW per bit | 282.62 | 524.05 | 0.54 | 313.69 | 0.90 |
| D->Q rise ps | - | - | - | 169.97 | - |
| D->Q fall ps | - | - | - | 145.87 | - |

Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at 100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. Comparisons, not pass marks.
