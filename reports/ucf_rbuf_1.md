# ucf_rbuf_1

Produced by `ucfg build --all`.

| item | value |
|---|---|
| width | 2.88 um (6 sites of 0.48) |
| height | 3.78 um |
| area | 10.89 um^2 |
| devices (CDL) | 4 (2 sg13_lv_nmos, 2 sg13_lv_pmos) |
| DRC (kit run_drc.py --no_density, extra rules on) | clean |
| LVS (kit run_lvs.py deep vs cells/ucf_rbuf_1/ucf_rbuf_1.cdl) | match |
| width vs sg13g2_dfrbp_1 (13.92 um) | 0.21x (not wider; sg13g2_dfrbp_1 also has a reset) |
| GDS | build/ucf_rbuf_1/ucf_rbuf_1.gds |
| PEX netlist (Magic, C) | build/ucf_rbuf_1/ucf_rbuf_1.pex.spice |
| LEF | views/lef/ucf_rbuf_1.lef |
