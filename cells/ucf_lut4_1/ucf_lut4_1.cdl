* ucf_lut4_1 -- 4-input look-up table: X = C[I3 I2 I1 I0], a mux tree. Written by hand.
* C0..C15 are the 16 configuration bits (static in operation), I0..I3 the logic inputs.
* The tree is built from the same AOI22 node as ucf_rmux8_1, Y = !(S ? A1 : A0): every level
* restores, the C and I pins see gates only, and each node lays out as four straight gate columns
* (a transmission-gate node needs a wiring crossing that the one routing channel cannot hold).
* Levels alternate polarity: level 1 (I0) inverted, level 2 (I1) true, level 3 (I2) inverted,
* level 4 (I3) true; two inverters then give X drive 1.
* Each half of the tree (C0..C7 and C8..C15) has its own I0..I2 inverters (I0BA/I0BB ...): two
* short complement wires per select instead of one across the whole cell, which the cell's one
* routing channel could not hold next to the tree's own wiring. Compared with five sg13g2_mux4_1.
.SUBCKT ucf_lut4_1 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 I0 I1 I2 I3 X VDD VSS
MP0A I0BA I0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN0A I0BA I0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1A I1BA I1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1A I1BA I1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2A I2BA I2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN2A I2BA I2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0B I0BB I0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN0B I0BB I0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1B I1BB I1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1B I1BB I1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2B I2BB I2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN2B I2BB I2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 I3B I3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 I3B I3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* level 1 (I0): L1_k = !(I0 ? C2k+1 : C2k)
XA0 L1_0 C0 C1 I0 I0BA VDD VSS ucf_aoi22m
XA1 L1_1 C2 C3 I0 I0BA VDD VSS ucf_aoi22m
XA2 L1_2 C4 C5 I0 I0BA VDD VSS ucf_aoi22m
XA3 L1_3 C6 C7 I0 I0BA VDD VSS ucf_aoi22m
XA4 L1_4 C8 C9 I0 I0BB VDD VSS ucf_aoi22m
XA5 L1_5 C10 C11 I0 I0BB VDD VSS ucf_aoi22m
XA6 L1_6 C12 C13 I0 I0BB VDD VSS ucf_aoi22m
XA7 L1_7 C14 C15 I0 I0BB VDD VSS ucf_aoi22m
* level 2 (I1): true
XB0 L2_0 L1_0 L1_1 I1 I1BA VDD VSS ucf_aoi22m
XB1 L2_1 L1_2 L1_3 I1 I1BA VDD VSS ucf_aoi22m
XB2 L2_2 L1_4 L1_5 I1 I1BB VDD VSS ucf_aoi22m
XB3 L2_3 L1_6 L1_7 I1 I1BB VDD VSS ucf_aoi22m
* level 3 (I2): inverted
XC0 L3_0 L2_0 L2_1 I2 I2BA VDD VSS ucf_aoi22m
XC1 L3_1 L2_2 L2_3 I2 I2BB VDD VSS ucf_aoi22m
* level 4 (I3): true, then a two-inverter output
XD0 L4 L3_0 L3_1 I3 I3B VDD VSS ucf_aoi22m
MP4 XB L4 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN4 XB L4 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 X XB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN5 X XB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS ucf_lut4_1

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
