# PDN of the demonstrator tile: the platform's pdn.tcl (ihp-sg13g2) without its core ring.
# The ring needs a core of about 100 um; the tile's core is about half that, so the die is sized
# to the tile and power comes in on TopMetal1/TopMetal2 stripes, which are the block's pins.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch $::env(DEMO_PDN_PITCH) \
  -offset $::env(DEMO_PDN_OFFSET)
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch $::env(DEMO_PDN_PITCH) \
  -offset $::env(DEMO_PDN_OFFSET)
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
