* ucf_cfgff_1 -- configuration flip-flop: the S2CFF of ucf_s2cff_1 with a scan-in mux for daisy
* chains. Written by hand. Rising-edge: Q <= SE ? SI : D. No local clock buffer: CLK still sees
* only the S2CFF's 6 gates (M2 M5C M9 M11 M14 M16).
*
* Scan mux: an AOI22, DMB = !(D & !SE | SI & SE), feeding the S2CFF's data gates (M1, M4).
* It restores (no floating node while SE switches, unlike a transmission-gate mux) and lays out
* as two straight gate columns per input. The S2CFF captures DMB, so its slave holds QN = mux;
* the output inverter (M22/M23) therefore takes its input from QF (= !QN) to give Q = mux.
* SE is inverted locally (MSP/MSN): one gate pair on SE, two on SEB.
* Sizes of the 24-device core: those of ucf_s2cff_1 (see its CDL for the reasons).
.SUBCKT ucf_cfgff_1 D SI SE CLK Q VDD VSS
* SEB = !SE
MSP SEB  SE    VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
MSN SEB  SE    VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
* scan mux AOI22: DMB = !(D & SEB | SI & SE)
MAN1 n1  D     VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
MAN2 DMB SEB   n1   VSS sg13_lv_nmos w=0.42u l=0.13u
MAN3 DMB SE    n2   VSS sg13_lv_nmos w=0.42u l=0.13u
MAN4 n2  SI    VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
MAP1 p1  D     VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
MAP2 p1  SEB   VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
MAP3 DMB SE    p1   VDD sg13_lv_pmos w=0.42u l=0.13u
MAP4 DMB SI    p1   VDD sg13_lv_pmos w=0.42u l=0.13u
* S2CFF master: net1, data DMB
M1  a1    DMB   VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
M2  net1  CLK   a1   VDD sg13_lv_pmos w=0.42u l=0.13u
M6  net1  net2  VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
M3  net1  net2  b1   VSS sg13_lv_nmos w=0.42u l=0.13u
M4  b1    DMB   VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
M5  b1    net1b c1   VSS sg13_lv_nmos w=0.42u l=0.13u
M5C c1    CLK   VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
M7  net1b net1  VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
M8  net1b net1  VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
* net2 = !(CLK & net1): pseudo-inverted clock
M9  net2  CLK   b2   VSS sg13_lv_nmos w=0.64u l=0.13u
M10 b2    net1  VSS  VSS sg13_lv_nmos w=0.64u l=0.13u
M11 net2  CLK   VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
M12 net2  net1  VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
* slave: QN
M13 QN    net2  VDD  VDD sg13_lv_pmos w=0.64u l=0.13u
M14 QN    CLK   b3   VSS sg13_lv_nmos w=0.42u l=0.13u
M15 b3    net1b VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
M16 QN    CLK   a4   VDD sg13_lv_pmos w=0.42u l=0.13u
M17 a4    QF    VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
M18 QN    net2  b5   VSS sg13_lv_nmos w=0.42u l=0.13u
M19 b5    QF    VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
M20 QF    QN    VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
M21 QF    QN    VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
* output inverter, from QF: Q = !QF = QN = the captured mux value
M22 Q     QF    VDD  VDD sg13_lv_pmos w=1.12u l=0.13u
M23 Q     QF    VSS  VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS ucf_cfgff_1
