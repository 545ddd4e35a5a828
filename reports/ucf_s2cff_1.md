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
