// a scan chain whose second flip-flop leaves SCD unconnected
module open_scan_input (clk, se, scan_in, d1, d2, q1, q2);
    input clk, se, scan_in, d1, d2;
    output q1, q2;

    sky130_fd_sc_hd__sdfxtp_1 first (.CLK(clk), .D(d1), .SCD(scan_in), .SCE(se), .Q(q1));
    sky130_fd_sc_hd__sdfxtp_1 second (.CLK(clk), .D(d2), .SCE(se), .Q(q2));
endmodule
