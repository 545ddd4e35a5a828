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
