// ucfg_tile: a small eFPGA logic tile built from ucfg-cellport cells (IHP SG13G2).
// Architecture and bit map: demo/tile/README.md. Bit positions here must match
// ucfg/bitstream.py (TILE_BITS).
//
// Configuration chain (26 bits, shift order CSI -> CSO):
//   u_cc0 (ucf_cfgchain_8)  p0..p7    LUT C0..C7
//   u_cc1 (ucf_cfgchain_8)  p8..p15   LUT C8..C15
//   u_cc2 (ucf_cfgchain_8)  p16..p23  I0 sel[2:0], I1 sel[1:0], I2 sel[1:0], I3 sel
//   u_cf0 (ucf_cfgff_1)     p24       OSEL0 (loaded into u_lat0 by CLOAD)
//   u_cf1 (ucf_cfgff_1)     p25       OSEL1 (loaded into u_lat1 by CLOAD)
// CSE = 1 shifts one bit per CCLK edge; CSE = 0 holds every bit while CCLK runs.
module ucfg_tile (
    input  wire       CCLK,   // configuration clock
    input  wire       CSE,    // configuration shift enable
    input  wire       CSI,    // configuration serial in
    output wire       CSO,    // configuration serial out (chain bit p25)
    input  wire       CLOAD,  // parallel load of the output-select latches (high = transparent)
    input  wire       UCLK,   // user clock of the tile's registers
    input  wire [7:0] IN,     // routing inputs
    output wire       OUT,    // tile output (rbuf_4 driver)
    output wire       THRU    // LUT input I0, re-driven (rbuf_1 switch-box driver)
);
    wire [7:0] c_lo, c_hi, sel;
    wire so0, so1, so2;
    wire osel0_c, osel1_c, osel0, osel1;
    wire i0, i1, i2, i3, lut, q1, q2, omux;

    // ---------------- configuration chain
    ucf_cfgchain_8 u_cc0 (.CLK(CCLK), .SE(CSE), .SI(CSI), .SO(so0),
        .Q0(c_lo[0]), .Q1(c_lo[1]), .Q2(c_lo[2]), .Q3(c_lo[3]),
        .Q4(c_lo[4]), .Q5(c_lo[5]), .Q6(c_lo[6]), .Q7(c_lo[7]));
    ucf_cfgchain_8 u_cc1 (.CLK(CCLK), .SE(CSE), .SI(so0), .SO(so1),
        .Q0(c_hi[0]), .Q1(c_hi[1]), .Q2(c_hi[2]), .Q3(c_hi[3]),
        .Q4(c_hi[4]), .Q5(c_hi[5]), .Q6(c_hi[6]), .Q7(c_hi[7]));
    ucf_cfgchain_8 u_cc2 (.CLK(CCLK), .SE(CSE), .SI(so1), .SO(so2),
        .Q0(sel[0]), .Q1(sel[1]), .Q2(sel[2]), .Q3(sel[3]),
        .Q4(sel[4]), .Q5(sel[5]), .Q6(sel[6]), .Q7(sel[7]));
    // odd bits: single scan flops; D = own Q so they hold when CSE = 0
    ucf_cfgff_1 u_cf0 (.D(osel0_c), .SI(so2),     .SE(CSE), .CLK(CCLK), .Q(osel0_c));
    ucf_cfgff_1 u_cf1 (.D(osel1_c), .SI(osel0_c), .SE(CSE), .CLK(CCLK), .Q(osel1_c));
    assign CSO = osel1_c;

    // output selects are loaded in parallel: they keep the old routing while the chain shifts
    ucf_cfglat_1 u_lat0 (.D(osel0_c), .EN(CLOAD), .Q(osel0));
    ucf_cfglat_1 u_lat1 (.D(osel1_c), .EN(CLOAD), .Q(osel1));

    // ---------------- switch box: LUT input muxes
    ucf_rmux8_1 u_m0 (.A0(IN[0]), .A1(IN[1]), .A2(IN[2]), .A3(IN[3]),
                      .A4(IN[4]), .A5(IN[5]), .A6(IN[6]), .A7(IN[7]),
                      .S0(sel[0]), .S1(sel[1]), .S2(sel[2]), .X(i0));
    ucf_rmux4_1 u_m1 (.A0(IN[0]), .A1(IN[1]), .A2(IN[2]), .A3(IN[3]),
                      .S0(sel[3]), .S1(sel[4]), .X(i1));
    ucf_rmux4_1 u_m2 (.A0(IN[2]), .A1(IN[3]), .A2(IN[4]), .A3(IN[5]),
                      .S0(sel[5]), .S1(sel[6]), .X(i2));
    ucf_rmux2_1 u_m3 (.A0(IN[3]), .A1(IN[7]), .S(sel[7]), .X(i3));

    // ---------------- logic: LUT4 and the user registers
    ucf_lut4_1 u_lut (
        .C0(c_lo[0]), .C1(c_lo[1]), .C2(c_lo[2]),  .C3(c_lo[3]),
        .C4(c_lo[4]), .C5(c_lo[5]), .C6(c_lo[6]),  .C7(c_lo[7]),
        .C8(c_hi[0]), .C9(c_hi[1]), .C10(c_hi[2]), .C11(c_hi[3]),
        .C12(c_hi[4]), .C13(c_hi[5]), .C14(c_hi[6]), .C15(c_hi[7]),
        .I0(i0), .I1(i1), .I2(i2), .I3(i3), .X(lut));
    ucf_s2cff_1 u_ff1 (.D(lut), .CLK(UCLK), .Q(q1));
    ucf_s2cff_2 u_ff2 (.D(q1),  .CLK(UCLK), .Q(q2));

    // ---------------- output select and drivers
    ucf_rmux4_1 u_om (.A0(lut), .A1(q1), .A2(q2), .A3(i3),
                      .S0(osel0), .S1(osel1), .X(omux));
    ucf_rbuf_4 u_ob (.A(omux), .X(OUT));
    ucf_rbuf_1 u_tb (.A(i0),   .X(THRU));
endmodule
