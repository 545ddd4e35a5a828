// ucfg_tile_v0: the demonstrator tile (ucfg_tile.v: same ports, bit order and bitstreams) built
// from the ucfg cells laid out today. Differences from ucfg_tile: each of the 26 chain bits is a
// ucf_cfgff_1 (D = own Q, so it holds with CSE = 0) instead of three ucf_cfgchain_8 + two
// ucf_cfgff_1, and ucf_rmux8_1 / ucf_lut4_1 are rmux trees (ucfg_v0_parts.v).
module ucfg_tile_v0 (input wire CCLK, CSE, CSI, CLOAD, UCLK, input wire [7:0] IN,
                     output wire CSO, OUT, THRU);
    localparam N = 26;
    wire [N-1:0] q;
    wire [N:0] sin = {q, CSI};
    wire osel0, osel1;
    genvar p;
    generate for (p = 0; p < N; p = p + 1) begin : bit_
        ucf_cfgff_1 u_ff (.D(q[p]), .SI(sin[p]), .SE(CSE), .CLK(CCLK), .Q(q[p]));
    end endgenerate
    assign CSO = q[N-1];
    ucf_cfglat_1 u_lat0 (.D(q[24]), .EN(CLOAD), .Q(osel0));
    ucf_cfglat_1 u_lat1 (.D(q[25]), .EN(CLOAD), .Q(osel1));
    ucfg_v0_fabric u_f (.q(q[23:0]), .osel0(osel0), .osel1(osel1), .UCLK(UCLK), .IN(IN),
                        .OUT(OUT), .THRU(THRU));
endmodule
