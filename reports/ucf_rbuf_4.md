# ucf_rbuf_4

Produced by `ucfg build --all`.

| item | value |
|---|---|
| width | 4.32 um (9 sites of 0.48) |
| height | 3.78 um |
| area | 16.33 um^2 |
| devices (CDL) | 4 (2 sg13_lv_nmos, 2 sg13_lv_pmos) |
| DRC (kit run_drc.py --no_density, extra rules on) | clean |
| LVS (kit run_lvs.py deep vs cells/ucf_rbuf_4/ucf_rbuf_4.cdl) | match |
| width vs sg13g2_dfrbp_1 (13.92 um) | 0.31x (not wider; sg13g2_dfrbp_1 also has a reset) |
| GDS | build/ucf_rbuf_4/ucf_rbuf_4.gds |
| PEX netlist (Magic, C) | build/ucf_rbuf_4/ucf_rbuf_4.pex.spice |
| LEF | views/lef/ucf_rbuf_4.lef |
