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
