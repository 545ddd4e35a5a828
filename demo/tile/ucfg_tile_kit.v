// ucfg_tile_kit: the same tile as ucfg_tile with its configuration memory built from kit
// cells, for the energy comparison in reports/demo.md. Each chain bit is sg13g2_mux2_1
// (S = CSE: SI when shifting, own Q when holding) + sg13g2_dfrbp_1 (RESET_B tied high);
// the two parallel-load latches are sg13g2_dlhq_1. Routing, LUT and user registers are the
// same ucfg cells as in ucfg_tile, and the bit order is identical (same bitstreams).
module ucfg_tile_kit (
    input  wire       CCLK,
    input  wire       CSE,
    input  wire       CSI,
    output wire       CSO,
    input  wire       CLOAD,
    input  wire       UCLK,
    input  wire [7:0] IN,
    output wire       OUT,
    output wire       THRU
);
    localparam N = 26;
    wire [N-1:0] q;          // q[p] = chain bit p
    wire [N-1:0] d;
    wire [N:0]   sin = {q, CSI};   // sin[p] = what bit p shifts in
    wire rst_n = 1'b1;       // mapped to sg13g2_tiehi by the flow
    wire osel0, osel1;
    wire i0, i1, i2, i3, lut, q1, q2, omux;

    genvar p;
    generate
        for (p = 0; p < N; p = p + 1) begin : bit_
            sg13g2_mux2_1 u_mx (.A0(q[p]), .A1(sin[p]), .S(CSE), .X(d[p]));
            sg13g2_dfrbp_1 u_ff (.D(d[p]), .CLK(CCLK), .RESET_B(rst_n), .Q(q[p]), .Q_N());
        end
    endgenerate
    assign CSO = q[N-1];

    sg13g2_dlhq_1 u_lat0 (.D(q[24]), .GATE(CLOAD), .Q(osel0));
    sg13g2_dlhq_1 u_lat1 (.D(q[25]), .GATE(CLOAD), .Q(osel1));

    ucf_rmux8_1 u_m0 (.A0(IN[0]), .A1(IN[1]), .A2(IN[2]), .A3(IN[3]),
                      .A4(IN[4]), .A5(IN[5]), .A6(IN[6]), .A7(IN[7]),
                      .S0(q[16]), .S1(q[17]), .S2(q[18]), .X(i0));
    ucf_rmux4_1 u_m1 (.A0(IN[0]), .A1(IN[1]), .A2(IN[2]), .A3(IN[3]),
                      .S0(q[19]), .S1(q[20]), .X(i1));
    ucf_rmux4_1 u_m2 (.A0(IN[2]), .A1(IN[3]), .A2(IN[4]), .A3(IN[5]),
                      .S0(q[21]), .S1(q[22]), .X(i2));
    ucf_rmux2_1 u_m3 (.A0(IN[3]), .A1(IN[7]), .S(q[23]), .X(i3));

    ucf_lut4_1 u_lut (
        .C0(q[0]),  .C1(q[1]),  .C2(q[2]),   .C3(q[3]),
        .C4(q[4]),  .C5(q[5]),  .C6(q[6]),   .C7(q[7]),
        .C8(q[8]),  .C9(q[9]),  .C10(q[10]), .C11(q[11]),
        .C12(q[12]), .C13(q[13]), .C14(q[14]), .C15(q[15]),
        .I0(i0), .I1(i1), .I2(i2), .I3(i3), .X(lut));
    ucf_s2cff_1 u_ff1 (.D(lut), .CLK(UCLK), .Q(q1));
    ucf_s2cff_2 u_ff2 (.D(q1),  .CLK(UCLK), .Q(q2));

    ucf_rmux4_1 u_om (.A0(lut), .A1(q1), .A2(q2), .A3(i3),
                      .S0(osel0), .S1(osel1), .X(omux));
    ucf_rbuf_4 u_ob (.A(omux), .X(OUT));
    ucf_rbuf_1 u_tb (.A(i0),   .X(THRU));
endmodule
