// two scan flip-flops: q1 feeds the scan input of the second, so SE shifts
// scan_in through both, and with SE low each takes its own D
module scan_chain (clk, se, scan_in, d1, d2, q1, q2);
    input clk, se, scan_in, d1, d2;
    output q1, q2;

    sky130_fd_sc_hd__sdfxtp_1 first (.CLK(clk), .D(d1), .SCD(scan_in), .SCE(se), .Q(q1));
    sky130_fd_sc_hd__sdfxtp_1 second (.CLK(clk), .D(d2), .SCD(q1), .SCE(se), .Q(q2));
endmodule
