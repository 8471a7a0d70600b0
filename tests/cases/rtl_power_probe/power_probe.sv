// Eight flip-flops that all toggle on every clock, for the power tool's known-answer test.
module power_probe (
    input  logic       clk,
    input  logic       rst_n,
    output logic [7:0] q
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= '0;
        else
            q <= ~q;
    end

endmodule
