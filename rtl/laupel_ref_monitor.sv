// Loss-of-reference detection in the FB domain from a Gray count of reference edges.
module laupel_ref_monitor (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       fb_clk,
    input  logic       fb_rst_n,
    input  logic       locked,        // synchronised from the reference domain
    input  logic       loop_closed,   // cal released, synchronised from the reference domain
    input  logic       lost_seen,     // the reference domain has seen lost_ref
    output logic       lost_ref,
    output logic       lost_next,     // lost_ref of the next cycle
    output logic       lost_early,    // the stall part of lost_next through a short path, for the select
    output logic       rate_pending   // lock has fallen and no rate verdict has followed yet
);

    localparam int LOCKED_TIMEOUT = 2;     // FB cycles without a reference edge, once locked
    localparam int SEARCH_TIMEOUT = 16;    // FB runs up to 3.3 times REF during band search
    localparam int HEALTHY_CYCLES = 63;
    localparam int RATE_LOW = 7;
    localparam int RATE_HIGH = 9;

    logic [5:0] ref_gray;
    logic [5:0] ref_gray_seen;
    logic [5:0] ref_count;
    logic [5:0] previous_gray;
    logic [4:0] idle_cycles;
    logic [4:0] idle_next;
    logic [4:0] timeout;
    logic [5:0] healthy_cycles;
    logic [2:0] block_cycle;
    logic [5:0] block_start;
    logic [5:0] block_edges;
    logic       rate_enabled;
    logic       rate_armed;
    logic       rate_checked;
    logic       rate_bad;
    logic       stalled;
    logic       stall_armed;       // one more FB cycle without a reference edge is a stall

    // REFERENCE DOMAIN
    laupel_gray_counter #(.WIDTH(6)) ref_counter (
        .clk(ref_clk), .rst_n(ref_rst_n), .gray(ref_gray)
    );

    // FB DOMAIN
    laupel_sync #(.WIDTH(6)) gray_sync (
        .clk(fb_clk), .rst_n(fb_rst_n), .d(ref_gray), .q(ref_gray_seen)
    );

    laupel_gray_decode #(.WIDTH(6)) decode (.gray(ref_gray_seen), .binary(ref_count));

    assign timeout = locked ? 5'(LOCKED_TIMEOUT) : 5'(SEARCH_TIMEOUT);
    assign idle_next = (ref_gray_seen != previous_gray) ? 5'd0
                     : (idle_cycles == 5'd31 ? idle_cycles : idle_cycles + 1'b1);
    assign stalled = idle_next >= timeout;
    assign lost_early = lost_ref || (stall_armed && ref_gray_seen == previous_gray);

    // EDGE RATE
    // Checked from lock until cal is asserted again, so that a lock lost to a chattering REF still
    // gets a verdict before calibration starts over.
    assign block_edges = ref_count - block_start;
    assign rate_bad = rate_armed && block_cycle == 3'd7
                      && (block_edges < RATE_LOW || block_edges > RATE_HIGH);
    assign rate_pending = rate_enabled && !locked && !rate_checked;

    always_comb begin
        if (lost_ref)
            lost_next = !(lost_seen && healthy_cycles == HEALTHY_CYCLES && idle_next < SEARCH_TIMEOUT);
        else
            lost_next = stalled || rate_bad;
    end

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            previous_gray <= '0;
            idle_cycles <= '0;
            stall_armed <= 1'b0;
            healthy_cycles <= '0;
            block_cycle <= '0;
            block_start <= '0;
            rate_enabled <= 1'b0;
            rate_armed <= 1'b0;
            rate_checked <= 1'b0;
            lost_ref <= 1'b0;
        end else begin
            previous_gray <= ref_gray_seen;
            idle_cycles <= idle_next;
            stall_armed <= idle_next + 1'b1 >= timeout;
            lost_ref <= lost_next;

            if (idle_next >= SEARCH_TIMEOUT || stalled)
                healthy_cycles <= '0;
            else if (healthy_cycles != HEALTHY_CYCLES)
                healthy_cycles <= healthy_cycles + 1'b1;

            if (!loop_closed)
                rate_enabled <= 1'b0;
            else if (locked)
                rate_enabled <= 1'b1;

            block_cycle <= block_cycle + 1'b1;
            if (block_cycle == 3'd7) begin
                block_start <= ref_count;
                rate_armed <= rate_enabled && loop_closed;
                if (rate_armed && !locked)
                    rate_checked <= 1'b1;
            end
            if (locked)
                rate_checked <= 1'b0;
        end
    end

endmodule
