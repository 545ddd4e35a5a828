* ucf_s2cff_1 -- static single-phase contention-free flip-flop (S2CFF), 24 transistors, drive 1.
* Written by hand. Rising-edge D flip-flop, no local clock buffers; 6 gates on CLK
* (M2 M5C M9 M11 M14 M16). Net names follow the thesis "A Radiation-Tolerant D Flip-Flop Designed
* for Low-Voltage Applications", section 3.1 Static Single Phase Contention Free Flip-Flop (its
* Figure 3.1): net1, net1b, net2, QN, Q.
*
* Logic:  net1 = !(net2 & (D | net1b & CLK))      master, written through M1/M2 while CLK is low
*         net2 = !(CLK & net1)                      pseudo-inverted clock: high whenever CLK is low
*         QN   pulled up by !net2, or by !CLK & !QF; pulled down by CLK & net1b, or by net2 & QF
*         QF   = !QN (slave keeper feedback);  Q = !QN (output, outside the storage loop)
* The 22-device core is the reconstruction of "S2CFF: a checked schematic reconstruction"; devices
* 23 and 24 (M22/M23) are the output inverter, so the Q pin load never sits inside the slave's
* storage loop.
*
* Sizing for SG13G2 sg13_lv at 1.2 V, L = 0.13 um (widths in um):
*  - M9/M10, the net2 pull-down, sized first: 0.64 each. net2 must fall right after the rising
*    edge, both to turn on M13 (QN rises: clock-to-Q with Q falling is the slow path) and to turn
*    off M3 before a late rising D can pull net1 low (hold). A 2-stack of 0.64 discharges net2
*    (4 gates) about as fast as a lone 0.32 device, enough to beat one inverter delay; wider would
*    only add CLK load.
*  - M13, the PMOS that passes 1 to QN, 0.64: it is the second half of the slow clock-to-Q path.
*  - M1/M2, the PMOS stack that pulls net1 up when D falls, stays 0.42: widening it to 0.64 did
*    not buy setup after extraction (246 ps for D falling, vs 234 ps on the schematic at 0.42)
*    but raised the CLK pin capacitance, M2 being a CLK gate.
*  - Every other CLK-gated device stays at 0.42 (near minimum with one contact): the CLK pin load is
*    the figure that dominates a configuration memory's energy.
*  - Keepers and master stacks 0.42: contention-free, so no ratio has to be met.
*  - Output inverter M22/M23 1.12/0.74, the widths of sg13g2_dfrbp_1's Q driver (drive 1).
.SUBCKT ucf_s2cff_1 D CLK Q VDD VSS
* master: net1
M1  a1    D     VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
M2  net1  CLK   a1   VDD sg13_lv_pmos w=0.42u l=0.13u
M6  net1  net2  VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
M3  net1  net2  b1   VSS sg13_lv_nmos w=0.42u l=0.13u
M4  b1    D     VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
M5  b1    net1b c1   VSS sg13_lv_nmos w=0.42u l=0.13u
M5C c1    CLK   VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
* net1b = !net1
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
* slave feedback inverter
M20 QF    QN    VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
M21 QF    QN    VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
* output inverter
M22 Q     QN    VDD  VDD sg13_lv_pmos w=1.12u l=0.13u
M23 Q     QN    VSS  VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS ucf_s2cff_1
