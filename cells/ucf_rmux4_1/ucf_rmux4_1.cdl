* ucf_rmux4_1 -- routing multiplexer, 4:1, restoring output. Written by hand.
*   X = A[S1 S0]  (S1 S0 = 00 -> A0, 01 -> A1, 10 -> A2, 11 -> A3)
* Select encoding: binary S0/S1, complemented inside (two configuration bits instead of four for
* one-hot; the selects are static configuration, so their inverters are off the A -> X path).
* Data path: a two-level transmission-gate tree (never more than two TGs in series), then two
* inverters restore full swing and drive X. Compared with sg13g2_mux4_1.
.SUBCKT ucf_rmux4_1 A0 A1 A2 A3 S0 S1 X VDD VSS
MP0 S0B S0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN0 S0B S0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 S1B S1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 S1B S1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XL0 M0 A0 A1 S0 S0B VDD VSS ucf_tg2
XL1 M1 A2 A3 S0 S0B VDD VSS ucf_tg2
XL2 M  M0 M1 S1 S1B VDD VSS ucf_tg2
MP2 MB M  VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN2 MB M  VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 X  MB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN3 X  MB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS ucf_rmux4_1

* one tree node: Y = S ? A1 : A0, two transmission gates sharing Y
.SUBCKT ucf_tg2 Y A0 A1 S SB VDD VSS
MN0 Y SB A0 VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 Y S  A0 VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 Y S  A1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 Y SB A1 VDD sg13_lv_pmos w=0.42u l=0.13u
.ENDS ucf_tg2
