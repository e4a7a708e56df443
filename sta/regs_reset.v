module regs_reset (
    input wire clk,
    input wire rst_n,
    input wire d,
    output wire [3:0] q
);
    reg [1:0] plain;
    reg [1:0] cleared;

    always @(posedge clk)
        plain <= {plain[0], d};

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            cleared <= 2'b00;
        else
            cleared <= {cleared[0], plain[1]};

    assign q = {cleared, plain};
endmodule
