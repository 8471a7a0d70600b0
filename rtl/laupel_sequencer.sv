// Start-up, calibration, lock and recovery sequencer in the reference domain.
module laupel_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start_enable,
    input  logic       manual,
    input  logic       restart_toggle,
    input  logic       lost_ref,        // synchronised from FB
    input  logic       loop_off,        // synchronised from FB: locked seen low and loop side off
    input  logic       fb_high,         // FB level at a recent reference edge
    input  logic       ring4_high,      // ring/4 level at the same edge
    input  logic [4:0] band,
    input  logic       search_done,
    input  logic       lock_ok,
    input  logic       slip,
    input  logic       rail,
    input  logic       track,
    input  logic       direction_up,
    output logic       search_start,
    output logic       manual_start,
    output logic       step_up,
    output logic       step_down,
    output logic       detector_clear,
    output logic       detector_enable,
    output logic       tracking,
    output logic       cal,
    output logic       locked,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [3:0] state
);

    // STATES
    localparam logic [3:0] IDLE     = 4'd0;   // cal asserted, waiting for start
    localparam logic [3:0] LOOP_OFF = 4'd1;   // waiting until the loop side of the mux is off
    localparam logic [3:0] SEARCH   = 4'd2;   // band search, cal asserted
    localparam logic [3:0] ALIGN    = 4'd3;   // search done, cal still asserted, release pending
    localparam logic [3:0] ACQUIRE  = 4'd4;   // loop closed, waiting for lock
    localparam logic [3:0] LOCKED   = 4'd5;   // locked and tracking
    localparam logic [3:0] LEAVE    = 4'd6;   // leaving lock once FB has seen it
    localparam logic [3:0] FAIL     = 4'd7;   // cal_fail, cal asserted

    localparam int ALIGN_CYCLES = 32;
    localparam int ACQUIRE_CYCLES = 511;

    logic [3:0] state_next;
    logic       cal_request;
    logic       cal_request_next;
    logic       locked_next;
    logic       cal_done_next;
    logic       cal_fail_next;
    logic       retry_used;
    logic       retry_used_next;
    logic [8:0] timer;
    logic [8:0] timer_next;
    logic [1:0] phase_previous;      // {FB, ring/4} at the previous reference edge
    logic       phase_valid;
    logic       near_fb_rise;
    logic       lost_previous;
    logic       toggle_previous;
    logic       restart;
    logic       event_seen;
    logic       at_limit;

    assign restart = (lost_ref && !lost_previous) || (restart_toggle != toggle_previous)
                     || (!start_enable && state != IDLE && state != LOOP_OFF && state != LEAVE);
    assign event_seen = slip || rail;

    // FB and ring/4 give the quarter of the FB period that REF falls in. A step between the last
    // quarter and the first, either way, means REF is within a few percent of a period from an FB
    // rising edge. A sample caught mid-edge can mix the two bits, so FB alone decides the new side.
    assign near_fb_rise = phase_valid && ((phase_previous == 2'b00 && fb_high)
                                          || (phase_previous == 2'b11 && !fb_high));
    assign at_limit = direction_up ? band == 5'd31 : band == 5'd0;
    assign detector_enable = state == ACQUIRE || state == LOCKED;
    assign tracking = state == LOCKED;

    // NEXT STATE
    always_comb begin
        state_next = state;
        cal_request_next = cal_request;
        locked_next = locked;
        cal_done_next = cal_done;
        cal_fail_next = cal_fail;
        retry_used_next = retry_used;
        timer_next = (timer == ACQUIRE_CYCLES) ? timer : timer + 1'b1;
        search_start = 1'b0;
        manual_start = 1'b0;
        step_up = 1'b0;
        step_down = 1'b0;
        detector_clear = 1'b0;

        if (restart && state != LOOP_OFF) begin
            state_next = (state == LOCKED || state == LEAVE) ? LEAVE : LOOP_OFF;
        end else begin
            case (state)
                IDLE: begin
                    cal_request_next = 1'b1;
                    if (start_enable)
                        state_next = LOOP_OFF;
                end

                // cal and any band change other than a tracking step wait for the loop side to be off
                LOOP_OFF: begin
                    if (loop_off && !locked) begin
                        cal_request_next = 1'b1;
                        cal_done_next = 1'b0;
                        cal_fail_next = 1'b0;
                        retry_used_next = 1'b0;
                        if (!start_enable) begin
                            state_next = IDLE;
                        end else begin
                            search_start = !manual;
                            manual_start = manual;
                            state_next = SEARCH;
                        end
                    end
                end

                SEARCH: begin
                    timer_next = '0;
                    if (search_done)
                        state_next = ALIGN;
                end

                // Release next to an FB rising edge, so that whichever way the tri-state PFD is
                // pairing, its first pulse after release is short.
                ALIGN: begin
                    if (near_fb_rise || timer == ALIGN_CYCLES) begin
                        cal_request_next = 1'b0;
                        cal_done_next = 1'b1;
                        detector_clear = 1'b1;
                        timer_next = '0;
                        state_next = ACQUIRE;
                    end
                end

                ACQUIRE: begin
                    if (lock_ok) begin
                        locked_next = 1'b1;
                        state_next = LOCKED;
                    end else if (event_seen) begin
                        if (retry_used || manual || at_limit) begin
                            cal_fail_next = 1'b1;
                            cal_request_next = 1'b1;
                            state_next = FAIL;
                        end else begin
                            retry_used_next = 1'b1;
                            step_up = direction_up;
                            step_down = !direction_up;
                            detector_clear = 1'b1;
                            timer_next = '0;
                        end
                    end else if (timer == ACQUIRE_CYCLES) begin
                        cal_fail_next = 1'b1;
                        cal_request_next = 1'b1;
                        state_next = FAIL;
                    end
                end

                LOCKED: begin
                    if (slip) begin
                        state_next = LEAVE;
                    end else if (track) begin
                        detector_clear = 1'b1;
                        if (!manual && !at_limit) begin
                            step_up = direction_up;
                            step_down = !direction_up;
                        end
                    end
                end

                // locked falls only after FB has seen it high, so loop_off is never a stale answer
                LEAVE: begin
                    if (!loop_off) begin
                        locked_next = 1'b0;
                        state_next = LOOP_OFF;
                    end
                end

                FAIL: begin
                    cal_request_next = 1'b1;
                end

                default: state_next = IDLE;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            cal_request <= 1'b1;
            locked <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            retry_used <= 1'b0;
            timer <= '0;
            phase_previous <= '0;
            phase_valid <= 1'b0;
            lost_previous <= 1'b0;
            toggle_previous <= 1'b0;
        end else begin
            state <= state_next;
            cal_request <= cal_request_next;
            locked <= locked_next;
            cal_done <= cal_done_next;
            cal_fail <= cal_fail_next;
            retry_used <= retry_used_next;
            timer <= timer_next;
            phase_previous <= {fb_high, ring4_high};
            phase_valid <= state == ALIGN;
            lost_previous <= lost_ref;
            toggle_previous <= restart_toggle;
        end
    end

    // CAL RELEASE
    // cal moves on the falling edge of REF. The FB edge next to the REF rising edge has passed by
    // then, so the first edge the PFD sees after release is REF.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            cal <= 1'b1;
        else
            cal <= cal_request;
    end

endmodule
