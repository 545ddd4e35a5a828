// Parts of the v0 tiles (ucfg_tile_v0.v, ucfg_tile_v0_kit.v): ucf_rmux8_1 and ucf_lut4_1 built
// from the ucfg cells that are laid out today (ucf_rmux2_1, ucf_rmux4_1). Same functions and pin
// meanings as the cells they stand for (views/verilog/ucfg_cells.v), so the same bitstreams apply.
module ucfg_v0_rmux8 (input wire A0, A1, A2, A3, A4, A5, A6, A7, S0, S1, S2, output wire X);
    wire lo, hi;
    ucf_rmux4_1 u_lo (.A0(A0), .A1(A1), .A2(A2), .A3(A3), .S0(S0), .S1(S1), .X(lo));
    ucf_rmux4_1 u_hi (.A0(A4), .A1(A5), .A2(A6), .A3(A7), .S0(S0), .S1(S1), .X(hi));
    ucf_rmux2_1 u_x  (.A0(lo), .A1(hi), .S(S2), .X(X));
endmodule

// X = C[{I3,I2,I1,I0}]: four rmux4 on the configuration bits (selects I0, I1), one on I2, I3
module ucfg_v0_lut4 (input wire [15:0] C, input wire I0, I1, I2, I3, output wire X);
    wire [3:0] m;
    genvar j;
    generate for (j = 0; j < 4; j = j + 1) begin : l1
        ucf_rmux4_1 u (.A0(C[4*j]), .A1(C[4*j+1]), .A2(C[4*j+2]), .A3(C[4*j+3]),
                       .S0(I0), .S1(I1), .X(m[j]));
    end endgenerate
    ucf_rmux4_1 u_x (.A0(m[0]), .A1(m[1]), .A2(m[2]), .A3(m[3]), .S0(I2), .S1(I3), .X(X));
endmodule

// the tile's datapath (switch box, LUT, user registers, output select, drivers) on chain bits q
module ucfg_v0_fabric (input wire [23:0] q, input wire osel0, osel1, UCLK, input wire [7:0] IN,
                       output wire OUT, THRU);
    wire i0, i1, i2, i3, lut, q1, q2, omux;
    ucfg_v0_rmux8 u_m0 (.A0(IN[0]), .A1(IN[1]), .A2(IN[2]), .A3(IN[3]),
                        .A4(IN[4]), .A5(IN[5]), .A6(IN[6]), .A7(IN[7]),
                        .S0(q[16]), .S1(q[17]), .S2(q[18]), .X(i0));
    ucf_rmux4_1 u_m1 (.A0(IN[0]), .A1(IN[1]), .A2(IN[2]), .A3(IN[3]),
                      .S0(q[19]), .S1(q[20]), .X(i1));
    ucf_rmux4_1 u_m2 (.A0(IN[2]), .A1(IN[3]), .A2(IN[4]), .A3(IN[5]),
                      .S0(q[21]), .S1(q[22]), .X(i2));
    ucf_rmux2_1 u_m3 (.A0(IN[3]), .A1(IN[7]), .S(q[23]), .X(i3));
    ucfg_v0_lut4 u_lut (.C(q[15:0]), .I0(i0), .I1(i1), .I2(i2), .I3(i3), .X(lut));
    ucf_s2cff_1 u_ff1 (.D(lut), .CLK(UCLK), .Q(q1));
    ucf_s2cff_2 u_ff2 (.D(q1),  .CLK(UCLK), .Q(q2));
    ucf_rmux4_1 u_om (.A0(lut), .A1(q1), .A2(q2), .A3(i3), .S0(osel0), .S1(osel1), .X(omux));
    ucf_rbuf_4 u_ob (.A(omux), .X(OUT));
    ucf_rbuf_1 u_tb (.A(i0),   .X(THRU));
endmodule
