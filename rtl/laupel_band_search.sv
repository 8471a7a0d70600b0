// Band register with the binary band search by frequency count.
module laupel_band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,          // search from band 16
    input  logic       start_manual,   // one count at manual_band
    input  logic [4:0] manual_band,
    input  logic       step_up,
    input  logic       step_down,
    input  logic [7:0] ring_count,
    output logic [4:0] band,
    output logic       busy,
    output logic       done,
    output logic [7:0] last_count
);

    localparam int TARGET = 32;        // ring/4 edges in 16 reference cycles at 8 x REF
    localparam int START_CYCLE = 2;
    localparam int END_CYCLE = 18;     // 19 cycles a step

    logic [4:0] cycle;
    logic [2:0] bit_index;
    logic       manual_step;
    logic [7:0] start_count;
    logic [7:0] window_count;
    logic [4:0] kept;

    assign window_count = ring_count - start_count;

    // A trial bit stays when the ring is at or below the target, because a higher band runs faster.
    always_comb begin
        kept = band;
        if (window_count > TARGET)
            kept[bit_index] = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band <= 5'd16;
            busy <= 1'b0;
            done <= 1'b0;
            cycle <= '0;
            bit_index <= 3'd4;
            manual_step <= 1'b0;
            start_count <= '0;
            last_count <= '0;
        end else begin
            done <= 1'b0;

            if (start || start_manual) begin
                band <= start_manual ? manual_band : 5'd16;
                bit_index <= 3'd4;
                manual_step <= start_manual;
                busy <= 1'b1;
                cycle <= '0;
            end else if (busy) begin
                cycle <= cycle + 1'b1;

                if (cycle == START_CYCLE)
                    start_count <= ring_count;

                if (cycle == END_CYCLE) begin
                    last_count <= window_count;
                    cycle <= '0;
                    if (manual_step || bit_index == 3'd0) begin
                        if (!manual_step)
                            band <= kept;
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        band <= kept | (5'd1 << (bit_index - 1'b1));
                        bit_index <= bit_index - 1'b1;
                    end
                end
            end else if (step_up && band != 5'd31) begin
                band <= band + 1'b1;
            end else if (step_down && band != 5'd0) begin
                band <= band - 1'b1;
            end
        end
    end

endmodule
