* ucf_rmux2_1 -- routing multiplexer, 2:1, restoring output: X = S ? A1 : A0. Written by hand.
* Select encoding: binary S, complemented inside. The select comes from one configuration bit
* that is static in operation, so the inverter costs no delay on the A -> X path, and binary
* selects need log2(N) bits where one-hot needs N (the configuration memory is the fabric's area).
* Data path: one transmission gate (no threshold drop), then two inverters restore full swing
* and drive the output; the gate of the first inverter is the only load the TG drives.
.SUBCKT ucf_rmux2_1 A0 A1 S X VDD VSS
* SB = !S
MP0 SB S  VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN0 SB S  VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* transmission gates into M
MN1 M  SB A0  VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 M  S  A0  VDD sg13_lv_pmos w=0.42u l=0.13u
MN2 M  S  A1  VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 M  SB A1  VDD sg13_lv_pmos w=0.42u l=0.13u
* restoring output
MP3 MB M  VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN3 MB M  VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 X  MB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN4 X  MB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS ucf_rmux2_1
