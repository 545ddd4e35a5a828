* ucf_rbuf_1 -- switch-box driver, drive 1: a two-inverter buffer, X = A. Written by hand.
* Not tri-state: in this fabric every switch-box wire has exactly one driver, chosen by the
* configuration-controlled ucf_rmux in front of it, so an enable would only add delay and a pin.
* Compared with sg13g2_buf_1. First stage small (A's load), second stage sized for drive 1.
.SUBCKT ucf_rbuf_1 A X VDD VSS
MP0 AN A  VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN0 AN A  VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 X  AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 X  AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS ucf_rbuf_1
