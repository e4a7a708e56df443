// one flip-flop of each cell that Kisetta characterises, every constrained pin on
// an input port of its own, and a kit inverter on an output
module beside (clk, rst_n, d_plain, d_clear, d_scan, scd, sce, q_plain_n, q_clear, q_scan);
    input clk, rst_n, d_plain, d_clear, d_scan, scd, sce;
    output q_plain_n, q_clear, q_scan;
    wire q_plain;

    sky130_fd_sc_hd__dfxtp_1 plain (.CLK(clk), .D(d_plain), .Q(q_plain));
    sky130_fd_sc_hd__dfrtp_4 clear (.CLK(clk), .D(d_clear), .RESET_B(rst_n), .Q(q_clear));
    sky130_fd_sc_hd__sdfxtp_1 scan (.CLK(clk), .D(d_scan), .SCD(scd), .SCE(sce), .Q(q_scan));
    sky130_fd_sc_hd__inv_1 invert (.A(q_plain), .Y(q_plain_n));
endmodule
