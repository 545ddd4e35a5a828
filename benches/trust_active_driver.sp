* Trust-check experiment (reports/characterizer.md, "Active driver"): the kit's sg13g2_dfrbp_1
* schematic, clock-to-Q at tt, written by hand and run on its own, so that none of the characterizer's
* code (driver-shape table, deck templates, multi-copy decks, sessions, alter, cache) is involved.
* CLK is the output of a kit sg13g2_inv_1 switched by a 10 ps edge: a real driver, which also feels
* the CLK pin's own (Miller) current; its 20-80 % slew at the pin is measured (about 19 ps).
* Two independent copies: 1 fF and 23.4 fF on Q (the kit Liberty's first two load indices), Q_N open.
* Two more: the kit sg13g2_inv_1 as the cell under test, driven the same way (A rises at 2 ns, falls at 4 ns).
* Two more (added at commit 59d1d06): dfrbp_1 with CLK from a kit sg13g2_buf_1, the driver the kit's ReleaseNotes name for
* its own characterization (Rev0.1.0: "'buf_1' active driver setting for all input pins"); a buf_1 cannot
* drive this pin faster than about 23 ps (20-80 %) whatever its input edge, so the kit Liberty is read at the
* measured slew (linear between its first two slew indices, as STA does).
* Rising CLK edges at 2, 6 and 10 ns capture D = 0, 1, 0: Q rises on edge 2 and falls on edge 3.
* D changes 1.5 ns after an edge and settles 2.5 ns before the next: far outside setup and hold.
* Two more (added at commit 59d1d06): our ucf_s2cff_1 (its Magic extraction, build/ucf_s2cff_1/ucf_s2cff_1.pex.spice, from
* 'ucfg build ucf_s2cff_1') driven by the same buf_1, to set beside the characterizer's ideal driver-shaped
* edge at the measured pin slew (reports/characterizer.md).
* Run (one ngspice thread, as every ngspice of the project):
* cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit DIR; echo 'set num_threads=1' >> DIR/.spiceinit; cp THIS_FILE
* $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice build/ucf_s2cff_1/ucf_s2cff_1.pex.spice DIR;
* cd DIR; PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b trust_active_driver.sp
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ucf_s2cff_1.pex.spice
.temp 25
.option method=gear reltol=1e-4
VDD vdd 0 1.2
VIN clkb 0 PWL(0 1.2 2n 1.2 2.01n 0 4n 0 4.01n 1.2 6n 1.2 6.01n 0 8n 0 8.01n 1.2 10n 1.2 10.01n 0 12n 0)
VD d 0 PWL(0 0 3.5n 0 3.51n 1.2 7.5n 1.2 7.51n 0)
XDRV1 clk1 clkb vdd 0 sg13g2_inv_1
XDUT1 q1 qn1 clk1 d vdd vdd 0 sg13g2_dfrbp_1
CQ1 q1 0 1f
XDRV2 clk2 clkb vdd 0 sg13g2_inv_1
XDUT2 q2 qn2 clk2 d vdd vdd 0 sg13g2_dfrbp_1
CQ2 q2 0 23.4f
XDRV5 clk5 clkb_n vdd 0 sg13g2_buf_1
XDUT5 q5 qn5 clk5 d vdd vdd 0 sg13g2_dfrbp_1
CQ5 q5 0 1f
XDRV6 clk6 clkb_n vdd 0 sg13g2_buf_1
XDUT6 q6 qn6 clk6 d vdd vdd 0 sg13g2_dfrbp_1
CQ6 q6 0 23.4f
XINVB clkb_n clkb vdd 0 sg13g2_inv_1
XINVS clks_n clkb vdd 0 sg13g2_inv_1
XDRV7 clk7 clks_n vdd 0 sg13g2_buf_1
XDUT7 clk7 vdd d q7 0 ucf_s2cff_1
CQ7 q7 0 1f
XDRV8 clk8 clks_n vdd 0 sg13g2_buf_1
XDUT8 clk8 vdd d q8 0 ucf_s2cff_1
CQ8 q8 0 23.4f
VINA ab 0 PWL(0 1.2 2n 1.2 2.01n 0 4n 0 4.01n 1.2)
XDRV3 a3 ab vdd 0 sg13g2_inv_1
XINV3 y3 a3 vdd 0 sg13g2_inv_1
CY3 y3 0 1f
XDRV4 a4 ab vdd 0 sg13g2_inv_1
XINV4 y4 a4 vdd 0 sg13g2_inv_1
CY4 y4 0 23.4f
.tran 1p 12n 0 10p
.meas tran slew_1f TRIG v(clk1) VAL=0.24 RISE=2 TARG v(clk1) VAL=0.96 RISE=2
.meas tran rise_1f TRIG v(clk1) VAL=0.6 RISE=2 TARG v(q1) VAL=0.6 TD=5n RISE=1
.meas tran fall_1f TRIG v(clk1) VAL=0.6 RISE=3 TARG v(q1) VAL=0.6 TD=9n FALL=1
.meas tran slew_23f TRIG v(clk2) VAL=0.24 RISE=2 TARG v(clk2) VAL=0.96 RISE=2
.meas tran rise_23f TRIG v(clk2) VAL=0.6 RISE=2 TARG v(q2) VAL=0.6 TD=5n RISE=1
.meas tran fall_23f TRIG v(clk2) VAL=0.6 RISE=3 TARG v(q2) VAL=0.6 TD=9n FALL=1
.meas tran slew_buf_1f TRIG v(clk5) VAL=0.24 RISE=2 TARG v(clk5) VAL=0.96 RISE=2
.meas tran rise_buf_1f TRIG v(clk5) VAL=0.6 RISE=2 TARG v(q5) VAL=0.6 TD=5n RISE=1
.meas tran fall_buf_1f TRIG v(clk5) VAL=0.6 RISE=3 TARG v(q5) VAL=0.6 TD=9n FALL=1
.meas tran slew_buf_23f TRIG v(clk6) VAL=0.24 RISE=2 TARG v(clk6) VAL=0.96 RISE=2
.meas tran rise_buf_23f TRIG v(clk6) VAL=0.6 RISE=2 TARG v(q6) VAL=0.6 TD=5n RISE=1
.meas tran fall_buf_23f TRIG v(clk6) VAL=0.6 RISE=3 TARG v(q6) VAL=0.6 TD=9n FALL=1
.meas tran slew_s2_1f TRIG v(clk7) VAL=0.24 RISE=2 TARG v(clk7) VAL=0.96 RISE=2
.meas tran rise_s2_1f TRIG v(clk7) VAL=0.6 RISE=2 TARG v(q7) VAL=0.6 TD=5n RISE=1
.meas tran fall_s2_1f TRIG v(clk7) VAL=0.6 RISE=3 TARG v(q7) VAL=0.6 TD=9n FALL=1
.meas tran rise_s2_23f TRIG v(clk8) VAL=0.6 RISE=2 TARG v(q8) VAL=0.6 TD=5n RISE=1
.meas tran fall_s2_23f TRIG v(clk8) VAL=0.6 RISE=3 TARG v(q8) VAL=0.6 TD=9n FALL=1
* the inv_1 copies: A's slews, A rising -> Y falling, A falling -> Y rising
.meas tran inv_slew_a_rise TRIG v(a3) VAL=0.24 RISE=1 TARG v(a3) VAL=0.96 RISE=1
.meas tran inv_slew_a_fall TRIG v(a3) VAL=0.96 FALL=1 TARG v(a3) VAL=0.24 FALL=1
.meas tran inv_fall_1f TRIG v(a3) VAL=0.6 RISE=1 TARG v(y3) VAL=0.6 FALL=1
.meas tran inv_rise_1f TRIG v(a3) VAL=0.6 FALL=1 TARG v(y3) VAL=0.6 RISE=1
.meas tran inv_fall_23f TRIG v(a4) VAL=0.6 RISE=1 TARG v(y4) VAL=0.6 FALL=1
.meas tran inv_rise_23f TRIG v(a4) VAL=0.6 FALL=1 TARG v(y4) VAL=0.6 RISE=1
.end
