[[corner]]
name = "tt"
section = "mos_tt"
vdd = 1.20
temp = 25.0
liberty = "ucx_typ"
kit_liberty = "sg13g2_stdcell_typ_1p20V_25C"
rc = { rules = "rcx_patterns.rules", set_rc = "setRC.tcl" }
set = "release"

[[corner]]
name = "ss"
section = "mos_ss"
vdd = 1.08
temp = 125.0
liberty = "ucx_slow"
kit_liberty = "sg13g2_stdcell_slow_1p08V_125C"
rc = { rules = "rcx_patterns.rules", set_rc = "setRC.tcl" }
set = "release"

[[corner]]
name = "ff"
section = "mos_ff"
vdd = 1.32
temp = -40.0
liberty = "ucx_fast"
kit_liberty = "sg13g2_stdcell_fast_1p32V_m40C"
rc = { rules = "rcx_patterns.rules", set_rc = "setRC.tcl" }
set = "release"
