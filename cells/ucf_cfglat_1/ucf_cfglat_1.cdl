* ucf_cfglat_1 -- static configuration latch with load enable, 14 transistors. Written by hand.
* EN high: transparent (Q follows D). EN low: Q held statically by a clocked feedback inverter.
* Contention-free: the input and the feedback tri-state inverters are never on together (their
* enables are EN and ENB), so no keeper is overpowered and no ratio has to be met.
*   X = !D while EN = 1;  X = !Y while EN = 0;  Y = !X;  Q = !X (output inverter outside the loop)
* Sizing (sg13_lv, 1.2 V, L = 0.13 um): everything 0.42 um but the Q pull-up (0.64), the same
* drive class as ucf_s2cff_1; EN loads four 0.42 um gates plus the ENB inverter.
.SUBCKT ucf_cfglat_1 D EN Q VDD VSS
* ENB = !EN
MP0 ENB EN  VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN0 ENB EN  VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* input tri-state inverter, on while EN = 1
MP1 a1  D   VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP2 X   ENB a1  VDD sg13_lv_pmos w=0.42u l=0.13u
MN2 X   EN  b1  VSS sg13_lv_nmos w=0.42u l=0.13u
MN1 b1  D   VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* feedback tri-state inverter, on while EN = 0
MP3 a2  Y   VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP4 X   EN  a2  VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 X   ENB b2  VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 b2  Y   VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* Y = !X closes the loop
MP5 Y   X   VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN5 Y   X   VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* output inverter
MP6 Q   X   VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN6 Q   X   VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS ucf_cfglat_1
