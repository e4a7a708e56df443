module input_slew (clk, d, a, q, y);
    input clk, d, a;
    output q, y;

    sky130_fd_sc_hd__dfxtp_1 flop (.CLK(clk), .D(d), .Q(q));
    kisetta_limit_buf buffer (.A(a), .Y(y));
endmodule
