// Free-running counter with a registered Gray output for sampling in another domain.
module laupel_gray_counter #(
    parameter int WIDTH = 8,
    parameter int PRESCALE = 0
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH+PRESCALE-1:0] count;
    logic [WIDTH+PRESCALE-1:0] count_next;
    logic [WIDTH-1:0]          top;

    assign count_next = count + 1'b1;
    assign top = count_next[WIDTH+PRESCALE-1:PRESCALE];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray <= '0;
        end else begin
            count <= count_next;
            gray <= top ^ (top >> 1);
        end
    end

endmodule
