* ucf_lut4_1 -- 4-input look-up table: X = C[I3 I2 I1 I0], a mux tree. Written by hand.
* C0..C15 are the 16 configuration bits (static in operation), I0..I3 the logic inputs.
* The tree is two stages of ucf_rmux4_1's two-level transmission-gate 4:1 (never more than two
* TGs in series before an inverter restores): four first-stage blocks (I0, I1) each end in an
* inverter, Yk = !C[4k + I1 I0]; the second stage (I2, I3) selects among Y0..Y3 and its inverter
* gives X = C[I3 I2 I1 I0] at drive 1. 90 devices instead of the AOI22 tree's 138, and two
* inverting stages on the C -> X path instead of six.
* Each block has its own I0/I1 inverters: the layout routes one block once and copies it, with
* only I0 and I1 themselves on cell-long Metal2 (complement trunks would take two more of the
* six routing rows). Compared with five sg13g2_mux4_1.
.SUBCKT ucf_lut4_1 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 I0 I1 I2 I3 X VDD VSS
XQ0 Y0 C0 C1 C2 C3 I0 I1 VDD VSS ucf_lq4
XQ1 Y1 C4 C5 C6 C7 I0 I1 VDD VSS ucf_lq4
XQ2 Y2 C8 C9 C10 C11 I0 I1 VDD VSS ucf_lq4
XQ3 Y3 C12 C13 C14 C15 I0 I1 VDD VSS ucf_lq4
* second stage: Y0..Y3 carry inverted data, so one inverter restores X
MP0 I2B I2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN0 I2B I2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 I3B I3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 I3B I3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XT0 M0 Y0 Y1 I2 I2B VDD VSS ucf_tg2
XT1 M1 Y2 Y3 I2 I2B VDD VSS ucf_tg2
XT2 M  M0 M1 I3 I3B VDD VSS ucf_tg2
MP2 X M VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 X M VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS ucf_lut4_1

* first-stage block: Y = !A[S1 S0] (ucf_rmux4_1's tree with one inverter)
.SUBCKT ucf_lq4 Y A0 A1 A2 A3 S0 S1 VDD VSS
MP0 S0B S0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN0 S0B S0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 S1B S1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 S1B S1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XL0 M0 A0 A1 S0 S0B VDD VSS ucf_tg2
XL1 M1 A2 A3 S0 S0B VDD VSS ucf_tg2
XL2 M  M0 M1 S1 S1B VDD VSS ucf_tg2
MP2 Y M VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN2 Y M VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS ucf_lq4

* one tree node: Y = S ? A1 : A0, two transmission gates sharing Y
.SUBCKT ucf_tg2 Y A0 A1 S SB VDD VSS
MN0 Y SB A0 VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 Y S  A0 VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 Y S  A1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 Y SB A1 VDD sg13_lv_pmos w=0.42u l=0.13u
.ENDS ucf_tg2
