// Counts ring/4 edges and presents the running count to the reference domain.
module laupel_freq_counter (
    input  logic       ring4_clk,
    input  logic       ring4_rst_n,
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    output logic [7:0] count,         // ring/4 edges up to two reference edges ago
    output logic       ring_stopped   // no ring/4 edge for 8 reference cycles
);

    logic [7:0] ring_gray;
    logic [7:0] ring_gray_seen;
    logic [7:0] gray_previous;
    logic [3:0] idle_cycles;

    // RING/4 DOMAIN
    // Only this counter runs on ring/4 (up to 330 MHz).
    laupel_gray_counter #(.WIDTH(8)) counter (
        .clk(ring4_clk), .rst_n(ring4_rst_n), .gray(ring_gray)
    );

    // REFERENCE DOMAIN
    laupel_sync #(.WIDTH(8)) gray_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d(ring_gray), .q(ring_gray_seen)
    );

    laupel_gray_decode #(.WIDTH(8)) decode (.gray(ring_gray_seen), .binary(count));

    // RING WATCHDOG
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_previous <= '0;
            idle_cycles <= '0;
            ring_stopped <= 1'b0;
        end else begin
            gray_previous <= ring_gray_seen;
            if (ring_gray_seen != gray_previous) begin
                idle_cycles <= '0;
                ring_stopped <= 1'b0;
            end else if (idle_cycles != 4'd8) begin
                idle_cycles <= idle_cycles + 1'b1;
            end else begin
                ring_stopped <= 1'b1;
            end
        end
    end

endmodule
