// Laupel control logic: sequencer, band search, lock and reference monitors, bypass control and registers.
module laupel_logic (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       ring4_clk,
    input  logic       byp_clk,
    input  logic       rst_n,
    input  logic       lo,
    input  logic       hi,
    input  logic       req,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic       ack,
    output logic [7:0] rdata,
    output logic [4:0] band,
    output logic       cal,
    output logic       en,
    output logic       sel,          // 0 = loop side, 1 = BYP side
    output logic       clr_pll,
    output logic       clr_byp,
    output logic       mux_rst_n,
    output logic       locked,
    output logic       lost_ref
);

    // RESETS
    logic rst_n_late;
    logic ref_rst_n;
    logic fb_rst_n;
    logic ring4_rst_n;
    logic byp_rst_n;

    // RST_N moves sel to BYP at once, but reaches every domain only through two FB cycles, after
    // the mux has let the loop side go on its own falling edges. A pulse too short to pass these
    // two flip-flops then resets no domain at all rather than some of them. They have no reset and
    // settle within two FB cycles of power-up.
    laupel_sync late_reset (.clk(fb_clk), .rst_n(1'b1), .d(rst_n), .q(rst_n_late));

    laupel_reset_sync ref_reset   (.clk(ref_clk),   .rst_n(rst_n_late), .rst_n_out(ref_rst_n));
    laupel_reset_sync fb_reset    (.clk(fb_clk),    .rst_n(rst_n_late), .rst_n_out(fb_rst_n));
    laupel_reset_sync ring4_reset (.clk(ring4_clk), .rst_n(rst_n_late), .rst_n_out(ring4_rst_n));
    laupel_reset_sync byp_reset   (.clk(byp_clk),   .rst_n(rst_n_late), .rst_n_out(byp_rst_n));

    // Bias and ring never stop, whatever RST_N does.
    assign en = 1'b1;

    // REFERENCE DOMAIN SIGNALS
    logic [7:0] ring_count;
    logic       ring_stopped;
    logic       lo_seen;
    logic       hi_seen;
    logic       lost_ref_seen;
    logic       loop_off_seen;
    logic       fb_high;
    logic       ring4_high;
    logic       start_enable_ref;
    logic       manual_ref;
    logic [4:0] manual_band_ref;
    logic [5:0] window_ref;
    logic       restart_toggle_ref;
    logic       search_start;
    logic       manual_start;
    logic       search_busy;
    logic       search_done;
    logic [7:0] search_count;
    logic       step_up;
    logic       step_down;
    logic       detector_clear;
    logic       detector_enable;
    logic       tracking;
    logic       lock_ok;
    logic       slip;
    logic       rail;
    logic       track;
    logic       direction_up;
    logic [7:0] window_count;
    logic [7:0] last_count;
    logic       locked_ref;
    logic       cal_done_ref;
    logic       cal_fail_ref;
    logic [3:0] state_ref;

    // FB DOMAIN SIGNALS
    logic       locked_fb;
    logic       lost_next;
    logic       lost_early;
    logic       lost_seen_fb;
    logic       loop_closed;
    logic       rate_pending;
    logic       loop_on;
    logic       loop_off;
    logic       byp_stopped;
    logic       start_enable;
    logic       auto_switch;
    logic       force_bypass;
    logic       manual;
    logic [4:0] manual_band;
    logic [5:0] window;
    logic       restart_toggle;
    logic       cal_done_fb;
    logic       cal_fail_fb;
    logic [4:0] band_fb;
    logic [7:0] last_count_fb;
    logic [3:0] state_fb;

    // CROSSINGS INTO THE REFERENCE DOMAIN
    laupel_sync #(.WIDTH(2)) flag_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d({lo, hi}), .q({lo_seen, hi_seen})
    );
    laupel_sync lost_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(lost_ref), .q(lost_ref_seen));
    laupel_sync off_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(loop_off), .q(loop_off_seen));
    laupel_sync #(.WIDTH(2)) phase_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d({fb_clk, ring4_clk}), .q({fb_high, ring4_high})
    );

    laupel_bus_sync #(.WIDTH(14), .RESET_VALUE({1'b0, 1'b1, 1'b0, 5'd16, 6'd16})) config_sync (
        .src_clk(fb_clk), .src_rst_n(fb_rst_n),
        .src_data({restart_toggle, start_enable, manual, manual_band, window}),
        .dst_clk(ref_clk), .dst_rst_n(ref_rst_n),
        .dst_data({restart_toggle_ref, start_enable_ref, manual_ref, manual_band_ref, window_ref})
    );

    // FREQUENCY COUNTER
    laupel_freq_counter freq_counter (
        .ring4_clk(ring4_clk), .ring4_rst_n(ring4_rst_n),
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
        .count(ring_count), .ring_stopped(ring_stopped)
    );

    // BAND SEARCH
    laupel_band_search band_search (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .start(search_start), .start_manual(manual_start), .manual_band(manual_band_ref),
        .step_up(step_up), .step_down(step_down),
        .ring_count(ring_count),
        .band(band), .busy(search_busy), .done(search_done), .last_count(search_count)
    );

    // LOCK DETECTOR
    laupel_lock_detector lock_detector (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .clear(detector_clear), .enable(detector_enable), .tracking(tracking),
        .window_setting(window_ref), .ring_count(ring_count), .lo(lo_seen), .hi(hi_seen),
        .lock_ok(lock_ok), .slip(slip), .rail(rail), .track(track), .direction_up(direction_up),
        .last_count(window_count)
    );

    // SEQUENCER
    laupel_sequencer sequencer (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .start_enable(start_enable_ref), .manual(manual_ref), .restart_toggle(restart_toggle_ref),
        .lost_ref(lost_ref_seen), .loop_off(loop_off_seen), .fb_high(fb_high), .ring4_high(ring4_high),
        .band(band), .search_done(search_done),
        .lock_ok(lock_ok), .slip(slip), .rail(rail), .track(track), .direction_up(direction_up),
        .search_start(search_start), .manual_start(manual_start),
        .step_up(step_up), .step_down(step_down),
        .detector_clear(detector_clear), .detector_enable(detector_enable), .tracking(tracking),
        .cal(cal), .locked(locked_ref), .cal_done(cal_done_ref), .cal_fail(cal_fail_ref),
        .state(state_ref)
    );

    assign last_count = detector_enable ? window_count : search_count;

    // CROSSINGS INTO THE FB DOMAIN
    laupel_sync lost_echo_sync (.clk(fb_clk), .rst_n(fb_rst_n), .d(lost_ref_seen), .q(lost_seen_fb));
    laupel_sync cal_sync (.clk(fb_clk), .rst_n(fb_rst_n), .d(!cal), .q(loop_closed));

    laupel_bus_sync #(.WIDTH(19), .RESET_VALUE({1'b0, 1'b0, 5'd16, 8'd0, 4'd0})) status_sync (
        .src_clk(ref_clk), .src_rst_n(ref_rst_n),
        .src_data({cal_done_ref, cal_fail_ref, band, last_count, state_ref}),
        .dst_clk(fb_clk), .dst_rst_n(fb_rst_n),
        .dst_data({cal_done_fb, cal_fail_fb, band_fb, last_count_fb, state_fb})
    );

    // REFERENCE MONITOR
    laupel_ref_monitor ref_monitor (
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
        .fb_clk(fb_clk), .fb_rst_n(fb_rst_n),
        .locked(locked_fb), .loop_closed(loop_closed), .lost_seen(lost_seen_fb),
        .lost_ref(lost_ref), .lost_next(lost_next), .lost_early(lost_early), .rate_pending(rate_pending)
    );

    // BYP MONITOR
    laupel_byp_monitor byp_monitor (
        .byp_clk(byp_clk), .byp_rst_n(byp_rst_n),
        .fb_clk(fb_clk), .fb_rst_n(fb_rst_n),
        .byp_stopped(byp_stopped)
    );

    // BYPASS CONTROL
    laupel_bypass_control bypass_control (
        .clk(fb_clk), .rst_n(fb_rst_n), .rst_n_pin(rst_n), .rst_n_late(rst_n_late),
        .locked_ref(locked_ref), .auto_switch(auto_switch), .force_bypass(force_bypass),
        .lost_next(lost_next), .lost_early(lost_early), .rate_pending(rate_pending),
        .byp_stopped(byp_stopped),
        .locked(locked_fb), .locked_out(locked), .loop_on(loop_on), .loop_off(loop_off),
        .clr_byp(clr_byp)
    );

    assign mux_rst_n = rst_n_late;

    // A dead ring also stops FB, so the reference domain clears the loop side and forces BYP.
    assign clr_pll = ring_stopped;
    assign sel = !loop_on || ring_stopped;

    // REGISTER PORT
    laupel_register_port register_port (
        .clk(fb_clk), .rst_n(fb_rst_n),
        .req(req), .we(we), .addr(addr), .wdata(wdata), .ack(ack), .rdata(rdata),
        .locked(locked), .lost_ref(lost_ref), .cal_done(cal_done_fb), .cal_fail(cal_fail_fb),
        .in_bypass(!loop_on), .byp_stopped(byp_stopped), .band(band_fb), .last_count(last_count_fb),
        .state(state_fb),
        .start_enable(start_enable), .auto_switch(auto_switch), .force_bypass(force_bypass),
        .manual(manual), .manual_band(manual_band), .window(window), .restart_toggle(restart_toggle)
    );

endmodule
