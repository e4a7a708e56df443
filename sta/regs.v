module regs (
    input wire clk,
    input wire d,
    output wire [3:0] q
);
    reg [3:0] stages;

    always @(posedge clk)
        stages <= {stages[2:0], d};

    assign q = stages;
endmodule
