# ucf_rmux8_1

Produced by `ucfg build --all`.

| item | value |
|---|---|
| width | 37.44 um (78 sites of 0.48) |
| height | 3.78 um |
| area | 141.52 um^2 |
| devices (CDL) | 8 (4 sg13_lv_nmos, 4 sg13_lv_pmos) |
| DRC (kit run_drc.py --no_density, extra rules on) | clean |
| LVS (kit run_lvs.py deep vs cells/ucf_rmux8_1/ucf_rmux8_1.cdl) | match |
| width vs sg13g2_dfrbp_1 (13.92 um) | 2.69x (WIDER; sg13g2_dfrbp_1 also has a reset) |
| GDS | build/ucf_rmux8_1/ucf_rmux8_1.gds |
| PEX netlist (Magic, C) | build/ucf_rmux8_1/ucf_rmux8_1.pex.spice |
| LEF | views/lef/ucf_rmux8_1.lef |
