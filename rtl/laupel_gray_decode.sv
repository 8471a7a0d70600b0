// Gray code to binary.
module laupel_gray_decode #(
    parameter int WIDTH = 8
) (
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] binary
);

    for (genvar i = 0; i < WIDTH; i++) begin : bits
        assign binary[i] = ^gray[WIDTH-1:i];
    end

endmodule
