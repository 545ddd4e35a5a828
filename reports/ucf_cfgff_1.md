# ucf_cfgff_1

Produced by `ucfg build --all`.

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
