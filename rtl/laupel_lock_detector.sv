// Lock, slip and rail-flag detection from the ring/4 count against the reference.
module laupel_lock_detector (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,           // same-cycle restart of windows, blanking and timers
    input  logic       enable,          // loop closed
    input  logic       tracking,        // locked: rail flags make tracking steps
    input  logic [5:0] window_setting,  // reference cycles a window
    input  logic [7:0] ring_count,
    input  logic       lo,
    input  logic       hi,
    output logic       lock_ok,
    output logic       slip,
    output logic       rail,
    output logic       track,
    output logic       direction_up,
    output logic [7:0] last_count
);

    localparam int BLANK_CYCLES = 32;
    localparam int RAIL_CYCLES = 16;
    localparam int SLIP_COUNT = 3;     // ring/4 edges, one FB cycle plus a count of quantisation

    logic [5:0]        window;
    logic [5:0]        blank_cycles;
    logic              blanked;
    logic [7:0]        previous_count;
    logic [7:0]        delta;
    logic signed [7:0] phase;          // ring/4 edges minus two per reference cycle since blanking
    logic [5:0]        window_cycle;
    logic [7:0]        window_start;
    logic [7:0]        previous_start;
    logic [7:0]        window_count;
    logic [7:0]        pair_count;
    logic [7:0]        expected;
    logic              window_end;
    logic              window_good;
    logic              pair_good;
    logic              good_previous;
    logic              flag_seen;
    logic [5:0]        lo_run;
    logic [5:0]        hi_run;
    logic [5:0]        rail_limit;
    logic              restart;

    assign window = (window_setting < 6'd8) ? 6'd8 : window_setting;
    assign expected = {1'b0, window, 1'b0};
    assign blanked = blank_cycles != BLANK_CYCLES;
    assign delta = ring_count - previous_count;
    assign window_count = ring_count - window_start;
    assign pair_count = ring_count - previous_start;
    assign window_end = window_cycle == window - 1'b1;
    assign rail_limit = tracking ? window : 6'(RAIL_CYCLES);
    assign restart = clear || !enable;

    // WINDOW VERDICT
    assign window_good = window_count + 8'd1 >= expected && window_count <= expected + 8'd1
                         && !flag_seen && !lo && !hi;
    assign pair_good = pair_count + 8'd1 >= {expected[6:0], 1'b0} && pair_count <= {expected[6:0], 1'b0} + 8'd1;

    // EVENTS
    assign lock_ok = enable && window_end && window_good && good_previous && pair_good;
    assign slip = enable && !blanked && (phase >= SLIP_COUNT || phase <= -SLIP_COUNT);
    assign rail = enable && !tracking && !blanked && (lo_run == rail_limit || hi_run == rail_limit);
    assign track = enable && tracking && !blanked && (lo_run == rail_limit || hi_run == rail_limit);
    assign direction_up = (lo_run == rail_limit || hi_run == rail_limit) ? hi_run == rail_limit : phase < 0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            blank_cycles <= '0;
            previous_count <= '0;
            phase <= '0;
            window_cycle <= '0;
            window_start <= '0;
            previous_start <= '0;
            good_previous <= 1'b0;
            flag_seen <= 1'b0;
            lo_run <= '0;
            hi_run <= '0;
            last_count <= '0;
        end else begin
            previous_count <= ring_count;

            if (restart) begin
                blank_cycles <= '0;
                phase <= '0;
                window_cycle <= '0;
                window_start <= ring_count;
                previous_start <= ring_count;
                good_previous <= 1'b0;
                flag_seen <= 1'b0;
                lo_run <= '0;
                hi_run <= '0;
            end else begin
                // blanking after release and after every band step
                if (blanked) begin
                    blank_cycles <= blank_cycles + 1'b1;
                end else begin
                    phase <= phase + $signed(delta) - 8'sd2;
                    lo_run <= lo ? ((lo_run == rail_limit) ? lo_run : lo_run + 1'b1) : '0;
                    hi_run <= hi ? ((hi_run == rail_limit) ? hi_run : hi_run + 1'b1) : '0;
                end

                // windows
                if (window_end) begin
                    window_cycle <= '0;
                    window_start <= ring_count;
                    previous_start <= window_start;
                    good_previous <= window_good;
                    flag_seen <= 1'b0;
                    last_count <= window_count;
                end else begin
                    window_cycle <= window_cycle + 1'b1;
                    flag_seen <= flag_seen || lo || hi;
                end
            end
        end
    end

endmodule
