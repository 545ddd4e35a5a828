// ucfg_tile_v0_kit: ucfg_tile_v0 with its configuration memory made of kit cells, as
// ucfg_tile_kit.v: each chain bit a sg13g2_mux2_1 (SE ? SI : Q) into a sg13g2_dfrbp_1 (RESET_B
// tied high), the output-select latches sg13g2_dlhq_1. The datapath is the same (ucfg_v0_parts.v).
module ucfg_tile_v0_kit (input wire CCLK, CSE, CSI, CLOAD, UCLK, input wire [7:0] IN,
                         output wire CSO, OUT, THRU);
    localparam N = 26;
    wire [N-1:0] q, d;
    wire [N:0] sin = {q, CSI};
    wire rst_n = 1'b1;
    wire osel0, osel1;
    genvar p;
    generate for (p = 0; p < N; p = p + 1) begin : bit_
        sg13g2_mux2_1 u_mx (.A0(q[p]), .A1(sin[p]), .S(CSE), .X(d[p]));
        sg13g2_dfrbp_1 u_ff (.D(d[p]), .CLK(CCLK), .RESET_B(rst_n), .Q(q[p]), .Q_N());
    end endgenerate
    assign CSO = q[N-1];
    sg13g2_dlhq_1 u_lat0 (.D(q[24]), .GATE(CLOAD), .Q(osel0));
    sg13g2_dlhq_1 u_lat1 (.D(q[25]), .GATE(CLOAD), .Q(osel1));
    ucfg_v0_fabric u_f (.q(q[23:0]), .osel0(osel0), .osel1(osel1), .UCLK(UCLK), .IN(IN),
                        .OUT(OUT), .THRU(THRU));
endmodule
