// Mux select, BYP clear and loop-off acknowledge in the FB domain.
module laupel_bypass_control (
    input  logic clk,
    input  logic rst_n,
    input  logic rst_n_pin,       // RST_N itself: the loop side is dropped at once
    input  logic rst_n_late,      // RST_N after two FB cycles, which resets this domain
    input  logic locked_ref,      // sequencer lock flag, reference domain
    input  logic auto_switch,
    input  logic force_bypass,
    input  logic lost_next,
    input  logic lost_early,      // lost_next through a short path, for the falling-edge select
    input  logic rate_pending,    // the edge-rate check still owes a verdict after lock fell
    input  logic byp_stopped,
    output logic locked,          // sequencer lock flag seen in FB
    output logic locked_out,      // LOCKED pin
    output logic loop_on,         // loop side selected
    output logic loop_off,        // locked seen low and the loop side off in the mux
    output logic clr_byp
);

    logic [1:0] off_cycles;
    logic       select_rst_n;

    laupel_sync locked_sync (.clk(clk), .rst_n(rst_n), .d(locked_ref), .q(locked));

    // SELECT
    // Taken on the falling edge of FB, half a cycle after the reference monitor's verdict, so that
    // BYP reaches CLK within 8 periods at a 75 MHz reference with BYP at 50 MHz. With BYP seen
    // stopped the loop side stays on at its held code, lost reference or not.
    assign select_rst_n = rst_n_pin && rst_n_late;

    always_ff @(negedge clk or negedge select_rst_n) begin
        if (!select_rst_n)
            loop_on <= 1'b0;
        else
            loop_on <= !force_bypass && ((auto_switch && locked_out && !lost_early) || (locked && byp_stopped));
    end

    // LOOP OFF
    // The mux drops the loop side after two falling ring edges once sel has moved. Two FB cycles
    // hold 16 ring edges, eight times what the mux needs even at the top band.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            off_cycles <= '0;
            loop_off <= 1'b0;
            locked_out <= 1'b0;
            clr_byp <= 1'b0;
        end else begin
            off_cycles <= loop_on ? 2'd0 : (off_cycles == 2'd2 ? 2'd2 : off_cycles + 1'b1);
            loop_off <= !locked && !loop_on && off_cycles == 2'd2 && !rate_pending;
            locked_out <= locked && !lost_next;
            clr_byp <= byp_stopped;
        end
    end

endmodule
