# ucf_lut4_1

Produced by `ucfg build ucf_lut4_1`.

| item | value |
|---|---|
| width | 68.16 um (142 sites of 0.48) |
| height | 3.78 um |
| area | 257.64 um^2 |
| devices (CDL) | 90 (45 sg13_lv_nmos, 45 sg13_lv_pmos) |
| DRC (kit run_drc.py --no_density, extra rules on) | clean |
| LVS (kit run_lvs.py deep vs cells/ucf_lut4_1/ucf_lut4_1.cdl) | match |
| width vs sg13g2_dfrbp_1 (13.92 um) | 4.90x (WIDER; sg13g2_dfrbp_1 also has a reset) |
| GDS | build/ucf_lut4_1/ucf_lut4_1.gds |
| PEX netlist (Magic, C) | build/ucf_lut4_1/ucf_lut4_1.pex.spice |
| LEF | views/lef/ucf_lut4_1.lef |
