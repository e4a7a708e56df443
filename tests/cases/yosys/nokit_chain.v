// a scan flip-flop feeding nokit_dff, a cell that no library defines
module nokit_chain (clk, se, scan_in, d1, d2, q1, q2);
    input clk, se, scan_in, d1, d2;
    output q1, q2;

    sky130_fd_sc_hd__sdfxtp_1 first (.CLK(clk), .D(d1), .SCD(scan_in), .SCE(se), .Q(q1));
    nokit_dff second (.CLK(clk), .D(d2), .Q(q2));
endmodule
