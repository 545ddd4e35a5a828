* ucf_rmux8_1 -- routing multiplexer, 8:1, restoring output. Written by hand.
*   X = A[S2 S1 S0]
* Select encoding: binary S0..S2, complemented inside (three configuration bits instead of eight
* for one-hot; the selects are static configuration, so their inverters are off the A -> X path).
* Data path: a tree of AOI22 mux nodes, Y = !(A0 & SB | A1 & S), rather than transmission gates.
* Each level restores, so the A pins see one gate instead of a diffusion and the tree has no
* charge sharing; and an AOI22 lays out as four straight gate columns, while every TG pair of an
* 8:1 tree needs a wiring crossing that the cell's one routing channel cannot hold. The levels
* alternate polarity (!m, m, !m), and the output inverter gives X = m with drive 1.
* Compared with two sg13g2_mux4_1 and one sg13g2_mux2_1.
.SUBCKT ucf_rmux8_1 A0 A1 A2 A3 A4 A5 A6 A7 S0 S1 S2 X VDD VSS
MP0 S0B S0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN0 S0B S0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 S1B S1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 S1B S1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 S2B S2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN2 S2B S2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* level 1 (S0): inverted
XL0 N0 A0 A1 S0 S0B VDD VSS ucf_aoi22m
XL1 N1 A2 A3 S0 S0B VDD VSS ucf_aoi22m
XL2 N2 A4 A5 S0 S0B VDD VSS ucf_aoi22m
XL3 N3 A6 A7 S0 S0B VDD VSS ucf_aoi22m
* level 2 (S1): true
XL4 M0 N0 N1 S1 S1B VDD VSS ucf_aoi22m
XL5 M1 N2 N3 S1 S1B VDD VSS ucf_aoi22m
* level 3 (S2): inverted, then the output inverter
XL6 XB M0 M1 S2 S2B VDD VSS ucf_aoi22m
MP3 X XB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN3 X XB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS ucf_rmux8_1

* one tree node: Y = !(S ? A1 : A0), AOI22 with minimum devices
.SUBCKT ucf_aoi22m Y A0 A1 S SB VDD VSS
MN1 n1 A0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 Y  SB n1  VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 Y  S  n2  VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 n2 A1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 p1 A0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP2 p1 SB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP3 Y  S  p1  VDD sg13_lv_pmos w=0.42u l=0.13u
MP4 Y  A1 p1  VDD sg13_lv_pmos w=0.42u l=0.13u
.ENDS ucf_aoi22m
