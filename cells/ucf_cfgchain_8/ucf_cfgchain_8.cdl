* ucf_cfgchain_8 -- 8-bit configuration chain, one cell. Written by hand.
* SE = 1: shift, Q0 <= SI, Qk <= Qk-1 on each rising CLK edge. SE = 0: every bit reloads its own
* Q (the mux feeds Q back), so the chain holds while CLK keeps running, the state it lives in.
* SO = Q7, through its own two-inverter buffer so the wire to the next chain's SI is not on Q7's pin.
* Each bit is ucf_cfgff_1's S2CFF with its AOI22 mux choosing between its own Q (SEB) and the
* previous bit (SE). One SE inverter right of bit 7 drives SEB for all eight bits: CLK, SE and
* SEB run the whole row as Metal3 trunks (the layout's TRUNKS). No local clock buffers: CLK sees
* 6 gates per bit.
* Sizes: ucf_cfgff_1's, except the Q inverter (M22/M23 0.64/0.42): a chain bit's Q drives a
* select inside the fabric, not a block-level net, so it keeps the smaller output and QF its
* lighter load.
.SUBCKT ucf_cfgchain_8 CLK SE SI SO Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
MSP SEB SE VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MSN SEB SE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XB0 CLK SE SEB SI Q0 VDD VSS ucf_cfgbit
XB1 CLK SE SEB Q0 Q1 VDD VSS ucf_cfgbit
XB2 CLK SE SEB Q1 Q2 VDD VSS ucf_cfgbit
XB3 CLK SE SEB Q2 Q3 VDD VSS ucf_cfgbit
XB4 CLK SE SEB Q3 Q4 VDD VSS ucf_cfgbit
XB5 CLK SE SEB Q4 Q5 VDD VSS ucf_cfgbit
XB6 CLK SE SEB Q5 Q6 VDD VSS ucf_cfgbit
XB7 CLK SE SEB Q6 Q7 VDD VSS ucf_cfgbit
* SO buffer: SOB = !Q7, SO = !SOB = Q7 (the layout takes Q7 across the last bit's edge)
MBP SOB Q7  VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MBN SOB Q7  VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MOP SO  SOB VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MON SO  SOB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS ucf_cfgchain_8

* one bit: Q <= SE ? SI : Q on the rising CLK edge
.SUBCKT ucf_cfgbit CLK SE SEB SI Q VDD VSS
* mux AOI22: DMB = !(Q & SEB | SI & SE)
MAN1 n1  Q     VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
MAN2 DMB SEB   n1   VSS sg13_lv_nmos w=0.42u l=0.13u
MAN3 DMB SE    n2   VSS sg13_lv_nmos w=0.42u l=0.13u
MAN4 n2  SI    VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
MAP1 p1  Q     VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
MAP2 p1  SEB   VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
MAP3 DMB SE    p1   VDD sg13_lv_pmos w=0.42u l=0.13u
MAP4 DMB SI    p1   VDD sg13_lv_pmos w=0.42u l=0.13u
* S2CFF (ucf_s2cff_1's 24 devices), data DMB, output from QF
M1  a1    DMB   VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
M2  net1  CLK   a1   VDD sg13_lv_pmos w=0.42u l=0.13u
M6  net1  net2  VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
M3  net1  net2  b1   VSS sg13_lv_nmos w=0.42u l=0.13u
M4  b1    DMB   VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
M5  b1    net1b c1   VSS sg13_lv_nmos w=0.42u l=0.13u
M5C c1    CLK   VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
M7  net1b net1  VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
M8  net1b net1  VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
M9  net2  CLK   b2   VSS sg13_lv_nmos w=0.64u l=0.13u
M10 b2    net1  VSS  VSS sg13_lv_nmos w=0.64u l=0.13u
M11 net2  CLK   VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
M12 net2  net1  VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
M13 QN    net2  VDD  VDD sg13_lv_pmos w=0.64u l=0.13u
M14 QN    CLK   b3   VSS sg13_lv_nmos w=0.42u l=0.13u
M15 b3    net1b VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
M16 QN    CLK   a4   VDD sg13_lv_pmos w=0.42u l=0.13u
M17 a4    QF    VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
M18 QN    net2  b5   VSS sg13_lv_nmos w=0.42u l=0.13u
M19 b5    QF    VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
M20 QF    QN    VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
M21 QF    QN    VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
M22 Q     QF    VDD  VDD sg13_lv_pmos w=0.64u l=0.13u
M23 Q     QF    VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS ucf_cfgbit
