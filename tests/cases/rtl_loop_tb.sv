`timescale 1ps/1ps
// Directed testbench of laupel_logic around a behavioural ring, divider and loop.
module rtl_loop_tb;

    // SCENARIO
    string scenario;
    real   ref_period = 20000.0;   // ps
    real   target_band = 19.3;     // band whose mid code sits exactly at 8 x REF
    real   byp_period = 1666.0;    // ps
    real   drift = 0.0;            // relative ring frequency drift after lock
    real   cal_offset = 0.0;       // ring frequency at the cal code against the middle of its reach
    real   align_drift = 0.0;      // ring frequency step when the search ends, before release

    localparam real BAND_RATIO = 1.04;
    localparam real SPAN = 0.06;       // code reach either side of mid
    localparam real FLAG_ZONE = 0.045; // rail flag beyond this offset from mid
    localparam real LEAD = 4000.0;     // REF to FB in lock, ps

    // DUT
    logic       ref_clk = 1'b0;
    logic       fb_clk = 1'b0;
    logic       ring4_clk = 1'b0;
    logic       byp_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       lo = 1'b0;
    logic       hi = 1'b0;
    logic       req = 1'b0;
    logic       we = 1'b0;
    logic [3:0] addr = '0;
    logic [7:0] wdata = '0;
    logic       ack;
    logic [7:0] rdata;
    logic [4:0] band;
    logic       cal;
    logic       en;
    logic       sel;
    logic       clr_pll;
    logic       clr_byp;
    logic       mux_rst_n;
    logic       locked;
    logic       lost_ref;

    laupel_logic dut (.*);

    // CLOCK SOURCES
    logic ref_run = 1'b1;
    logic ref_chatter = 1'b0;
    logic byp_run = 1'b1;
    real  last_ref_edge = 0.0;

    always begin
        #(ref_period / 2.0);
        if (ref_run) begin
            ref_clk = 1'b1;
            last_ref_edge = $realtime;
            if (ref_chatter) begin
                #300 ref_clk = 1'b0;
                #300 ref_clk = 1'b1;
            end
        end
        #(ref_period / 2.0);
        ref_clk = 1'b0;
    end

    always begin
        #(byp_period / 2.0);
        if (byp_run) byp_clk = !byp_clk;
    end

    // BEHAVIOURAL LOOP
    real offset;        // needed relative frequency change from mid code
    real ring_freq;     // Hz
    logic phase_locked = 1'b0;
    int  pull_in = 0;

    function automatic real mid_frequency(input int b);
        return 8.0e12 / ref_period * (BAND_RATIO ** (b - target_band)) * (1.0 + drift);
    endfunction

    always @(band, cal, drift) begin
        offset = (8.0e12 / ref_period) / mid_frequency(band) - 1.0;
        if (cal) begin
            lo = 1'b0;
            hi = 1'b0;
        end else begin
            lo = offset < -FLAG_ZONE;
            hi = offset > FLAG_ZONE;
        end
    end

    // pull-in takes six reference edges after release or a band change; out of reach the code rails
    always @(posedge ref_clk or posedge cal or band) begin
        if (cal) begin
            phase_locked <= 1'b0;
            pull_in <= 6;
        end else if (!ref_clk) begin
            pull_in <= 6;
        end else if (pull_in > 0) begin
            pull_in <= pull_in - 1;
        end else begin
            phase_locked <= offset <= SPAN && offset >= -SPAN;
        end
    end

    always @(band, cal, drift, offset) begin
        if (((^{band, cal}) === 1'bx))
            ring_freq = 400.0e6;
        else if (cal)
            ring_freq = mid_frequency(band) * (1.0 + cal_offset);
        else if (offset > SPAN)
            ring_freq = mid_frequency(band) * (1.0 + SPAN);
        else if (offset < -SPAN)
            ring_freq = mid_frequency(band) * (1.0 - SPAN);
        else
            ring_freq = 8.0e12 / ref_period;
    end

    // ring/4 and FB: free running, or slaved to REF with a fixed lead while the loop holds lock
    logic got_ref;
    real  lead;

    initial begin
        forever begin
            // without REF the held code keeps the ring at the locked rate
            if (phase_locked && !ref_chatter) begin
                got_ref = 1'b0;
                fork : next_ref
                    begin
                        @(posedge ref_clk);
                        got_ref = 1'b1;
                    end
                    #(ref_period - 10.0);
                join_any
                disable next_ref;
                lead = got_ref ? LEAD : LEAD + 10.0;
                ring4_clk <= #(lead) 1'b1;
                fb_clk <= #(lead) 1'b1;
                ring4_clk <= #(lead + ref_period / 4.0) 1'b0;
                ring4_clk <= #(lead + ref_period / 2.0) 1'b1;
                fb_clk <= #(lead + ref_period / 2.0) 1'b0;
                ring4_clk <= #(lead + 3.0 * ref_period / 4.0) 1'b0;
            end else begin
                #(2.0e12 / ((ring_freq > 1.0e8) ? ring_freq : 1.0e8)) ring4_clk = 1'b1;
                fb_clk = !fb_clk;
                #(2.0e12 / ((ring_freq > 1.0e8) ? ring_freq : 1.0e8)) ring4_clk = 1'b0;
            end
        end
    end

    // REGISTER ACCESS
    task automatic write_register(input logic [3:0] a, input logic [7:0] d);
        addr = a; wdata = d; we = 1'b1;
        #3000 req = 1'b1;
        wait (ack);
        #3000 req = 1'b0;
        wait (!ack);
        we = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] a, output logic [7:0] d);
        addr = a; we = 1'b0;
        #3000 req = 1'b1;
        wait (ack);
        d = rdata;
        #3000 req = 1'b0;
        wait (!ack);
    endtask

    // CHECKS
    int failures = 0;

    task automatic check(input string name, input bit ok, input string detail);
        $display("CHECK %s %s %s", name, ok ? "PASS" : "FAIL", detail);
        if (!ok) failures++;
    endtask

    task automatic wait_locked(input real limit_us, output real at_us);
        real start;
        start = $realtime;
        at_us = -1.0;
        while ($realtime - start < limit_us * 1.0e6) begin
            #1000;
            if (locked) begin
                at_us = ($realtime - start) / 1.0e6;
                return;
            end
        end
    endtask

    logic       sel_seen_loop = 1'b0;
    real        first_loop_select = -1.0;
    real        lock_time = -1.0;
    always @(negedge sel) begin
        if (!sel_seen_loop) first_loop_select = $realtime;
        sel_seen_loop = 1'b1;
    end
    always @(posedge locked) if (lock_time < 0.0) lock_time = $realtime;
    logic       lost_seen = 1'b0;
    always @(posedge lost_ref) lost_seen = 1'b1;
    real        fb_rise_last = -1.0;
    real        fb_rise_before = -1.0;
    always @(posedge fb_clk) begin
        fb_rise_before = fb_rise_last;
        fb_rise_last = $realtime;
    end

    initial begin
        real        lock_us;
        real        switch_periods;
        logic [7:0] value;

        if (!$value$plusargs("scenario=%s", scenario)) scenario = "cold";
        void'($value$plusargs("target=%f", target_band));
        void'($value$plusargs("ref_ps=%f", ref_period));
        void'($value$plusargs("byp_ps=%f", byp_period));
        void'($value$plusargs("cal_offset=%f", cal_offset));
        void'($value$plusargs("align_drift=%f", align_drift));

        if (scenario == "noref") ref_run = 1'b0;
        #1 rst_n = 1'b0;
        #50000 rst_n = 1'b1;

            // cold start from reset release to lock, output on the loop
            if (scenario == "cold") begin
                wait_locked(5.0, lock_us);
                check("lock_time", lock_us > 0.0 && lock_us <= 5.0, $sformatf("%.2f us band %0d", lock_us, band));
                check("band", band >= $floor(target_band - 1.49) && band <= $ceil(target_band + 1.49),
                      $sformatf("band %0d target %.2f", band, target_band));
                #200000;
                check("loop_selected", sel == 1'b0 && locked && !lost_ref && !cal, $sformatf("sel %b", sel));
                check("loop_only_after_lock", first_loop_select > 0.0 && first_loop_select >= lock_time,
                      $sformatf("loop selected at %.3f us, locked at %.3f us", first_loop_select / 1.0e6, lock_time / 1.0e6));
            end

            // cal falls on a REF falling edge next to an FB rising edge, with the ring off target at mid code
            else if (scenario == "align") begin
                real ref_rise;
                real distance;
                wait (dut.state_ref == 4'd3);
                drift = align_drift;
                @(negedge cal);
                ref_rise = last_ref_edge;
                distance = $realtime - ref_rise;
                if (fb_rise_last >= 0.0) distance = (fb_rise_last > ref_rise) ? fb_rise_last - ref_rise : ref_rise - fb_rise_last;
                if (fb_rise_before >= 0.0 && ((fb_rise_before > ref_rise) ? fb_rise_before - ref_rise : ref_rise - fb_rise_before) < distance)
                    distance = (fb_rise_before > ref_rise) ? fb_rise_before - ref_rise : ref_rise - fb_rise_before;
                check("release_on_ref_fall", $realtime - ref_rise > 0.4 * ref_period && $realtime - ref_rise < 0.6 * ref_period,
                      $sformatf("%.2f ns after the REF rise", ($realtime - ref_rise) / 1000.0));
                check("release_near_fb_rise", distance < 0.2 * ref_period,
                      $sformatf("nearest FB rise %.2f ns from the REF rise", distance / 1000.0));
            end

            // the target is out of every band: cal_fail and CLK stays on BYP
            else if (scenario == "fail") begin
                #8_000_000;
                read_register(4'h1, value);
                check("cal_fail", value[3] && !locked && sel && !sel_seen_loop, $sformatf("status %02h sel %b", value, sel));
            end

            // REF stops in lock: LOST_REF, LOCKED low and BYP selected within 8 periods
            else if (scenario == "refstop") begin
                wait_locked(5.0, lock_us);
                #500000;
                ref_run = 1'b0;
                wait (sel == 1'b1);
                switch_periods = ($realtime - last_ref_edge) / ref_period;
                #(ref_period);
                check("lost_ref", lost_ref && !locked, "");
                check("detect_to_sel", switch_periods < 4.0, $sformatf("%.2f periods from last REF edge to sel", switch_periods));
                #2_000_000;
                ref_run = 1'b1;
                wait_locked(6.0, lock_us);
                check("relock", lock_us > 0.0 && !lost_ref, $sformatf("%.2f us", lock_us));
            end

            // chattering REF edges in lock raise LOST_REF through the edge rate
            else if (scenario == "chatter") begin
                wait_locked(5.0, lock_us);
                #500000;
                lost_seen = 1'b0;
                ref_chatter = 1'b1;
                #400000;
                check("chatter_lost_ref", lost_seen && sel == 1'b1 && !locked, $sformatf("lost_ref seen %b", lost_seen));
            end

            // REF lost with BYP already stopped: CLK stays on the loop at its held code
            else if (scenario == "bypdead") begin
                wait_locked(5.0, lock_us);
                byp_run = 1'b0;
                #1_000_000;
                check("byp_dead_seen", clr_byp && sel == 1'b0 && locked, "");
                ref_run = 1'b0;
                #1_000_000;
                check("loop_kept_without_byp", lost_ref && !locked && sel == 1'b0, $sformatf("sel %b lost_ref %b", sel, lost_ref));
            end

            // read-modify-write of CONTROL to force BYP and back: no restart
            else if (scenario == "rmw") begin
                wait_locked(5.0, lock_us);
                read_register(4'h0, value);
                write_register(4'h0, value | 8'h04);
                #500000;
                check("forced_bypass", sel == 1'b1 && locked, $sformatf("sel %b locked %b", sel, locked));
                read_register(4'h0, value);
                write_register(4'h0, value & ~8'h04);
                #500000;
                check("back_on_loop", sel == 1'b0 && locked && dut.state_ref == 4'd5, $sformatf("sel %b", sel));
            end

            else if (scenario == "noref") begin
                #2_000_000;
                read_register(4'h1, value);
                check("noref_lost", lost_ref && value[1] && !locked && sel && cal && band == 5'd16,
                      $sformatf("status %02h", value));
                ref_run = 1'b1;
                wait_locked(6.0, lock_us);
                check("noref_then_lock", lock_us > 0.0, $sformatf("%.2f us", lock_us));
            end

            // BYP stopped and restarted; BYP at exactly 8 x REF in phase
            else if (scenario == "bypstop") begin
                wait_locked(5.0, lock_us);
                #1_000_000;
                check("byp_running", !clr_byp, "");
                byp_run = 1'b0;
                #3_000_000;
                check("byp_stopped", clr_byp, "");
                byp_run = 1'b1;
                #3_000_000;
                check("byp_back", !clr_byp, "");
            end

            // restart by register from lock: the loop side goes off before cal rises
            else if (scenario == "restart") begin
                wait_locked(5.0, lock_us);
                #300000;
                fork
                    write_register(4'h0, 8'h13);
                    begin
                        @(posedge cal);
                        check("loop_off_before_cal", sel == 1'b1, "");
                    end
                join
                wait_locked(6.0, lock_us);
                check("relock_after_restart", lock_us > 0.0, $sformatf("%.2f us", lock_us));
            end

            // manual band from lock
            else if (scenario == "manual") begin
                wait_locked(5.0, lock_us);
                write_register(4'h3, 8'd20);
                write_register(4'h0, 8'h0b);  // setting MANUAL restarts
                wait (!locked);
                wait_locked(6.0, lock_us);
                read_register(4'h2, value);
                check("manual_band", band == 5'd20 && value == 8'd20, $sformatf("band %0d read %0d", band, value));
            end

            // ring drifts by +-10 % after lock: tracking steps keep lock on the loop
            else if (scenario == "drift") begin
                wait_locked(5.0, lock_us);
                for (int i = 0; i < 40; i++) begin
                    #250000 drift = drift - 0.0025;
                end
                #2_000_000;
                check("tracked_down", locked && !sel, $sformatf("band %0d", band));
            end

            else check("scenario", 1'b0, scenario);

        $display("DONE failures=%0d", failures);
        $finish;
    end

    // X AND Z WATCH
    always @(posedge fb_clk) begin
        if (rst_n && $realtime > 200000 && ((^{ack, rdata, band, cal, en, sel, clr_pll, clr_byp, mux_rst_n, locked, lost_ref}) === 1'bx))
            check("no_unknown", 1'b0, $sformatf("at %0t: %b", $realtime, {ack, rdata, band, cal, en, sel, clr_pll, clr_byp, mux_rst_n, locked, lost_ref}));
    end

endmodule
