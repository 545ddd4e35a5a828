* ucf_rbuf_4 -- switch-box driver, drive 4: a two-inverter buffer, X = A. Written by hand.
* Not tri-state, for the reason given in ucf_rbuf_1. Compared with sg13g2_buf_4.
* Output stage four times ucf_rbuf_1's (drawn as four fingers); the first stage is sized for a
* fan-out of about 3 so A stays a light load.
.SUBCKT ucf_rbuf_4 A X VDD VSS
MP0 AN A  VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 AN A  VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 X  AN VDD VDD sg13_lv_pmos w=4.48u l=0.13u
MN1 X  AN VSS VSS sg13_lv_nmos w=2.96u l=0.13u
.ENDS ucf_rbuf_4
