`timescale 1ps/1ps
// d_cosim wrapper of laupel_logic for the transistor benches, with optional start-state presets.
//
// XSPICE maps a vector port in declaration order, so the first node of each d_cosim port list is
// the leftmost bit below.
//   din  [20:0] = ref_clk fb_clk ring4_clk byp_clk rst_n lo hi req we addr[3:0] wdata[7:0]
//   dout [21:0] = band[4:0] cal sel en clr_pll clr_byp mux_rst_n locked lost_ref ack rdata[7:0]
//
// PRESET 0 starts from reset (hold rst_n low as long as the bench needs). PRESET 1 is the end of
// band search at BAND, cal still asserted, and PRESET 2 is lock at BAND with the loop side selected.
// Both presets need rst_n high from time zero; the wrapper resets the logic internally for 10 ps
// and forces the preset state at 11 ps. +preset=N and +band=N override the parameters.
// +align_at=T (ps) holds the search-done preset in ALIGN until T, as if the last search step
// ended then; from T on the release follows the product's rule. +align_timer=N starts the ALIGN
// timer at N at that time, as if ALIGN had already waited N REF cycles (timeout at 32).
module logic_cosim #(
    parameter int PRESET = 0,
    parameter int BAND = 16
) (
    input  logic [20:0] din,
    output logic [21:0] dout
);

    logic power_on_n = 1'b1;
    int   preset;
    int   band;
    int   align_at;
    int   align_timer;

    laupel_logic dut (
        .ref_clk(din[20]), .fb_clk(din[19]), .ring4_clk(din[18]), .byp_clk(din[17]),
        .rst_n(din[16] && power_on_n), .lo(din[15]), .hi(din[14]),
        .req(din[13]), .we(din[12]), .addr(din[11:8]), .wdata(din[7:0]),
        .band(dout[21:17]), .cal(dout[16]), .sel(dout[15]), .en(dout[14]),
        .clr_pll(dout[13]), .clr_byp(dout[12]), .mux_rst_n(dout[11]),
        .locked(dout[10]), .lost_ref(dout[9]), .ack(dout[8]), .rdata(dout[7:0])
    );

    // RESET RELEASE AND PRESETS
    initial begin
        preset = PRESET;
        band = BAND;
        void'($value$plusargs("preset=%d", preset));
        void'($value$plusargs("band=%d", band));

        // The late reset flip-flops have no reset, so the power-on pulse sets them as well.
        #1 power_on_n = 1'b0;
        force dut.late_reset.meta = 1'b0;
        force dut.late_reset.q = 1'b0;
        #9 power_on_n = 1'b1;
        release dut.late_reset.meta;
        release dut.late_reset.q;
        #1;

        if (preset != 0) begin
            force dut.ref_reset.meta = 1'b1;
            force dut.ref_reset.rst_n_out = 1'b1;
            force dut.fb_reset.meta = 1'b1;
            force dut.fb_reset.rst_n_out = 1'b1;
            force dut.ring4_reset.meta = 1'b1;
            force dut.ring4_reset.rst_n_out = 1'b1;
            force dut.byp_reset.meta = 1'b1;
            force dut.byp_reset.rst_n_out = 1'b1;
            force dut.band_search.band = band[4:0];
            force dut.band_search.bit_index = 3'd0;
            force dut.band_search.last_count = 8'd32;
            force dut.late_reset.meta = 1'b1;
            force dut.late_reset.q = 1'b1;
        end

        // end of band search: cal asserted, loop side known off, release on the next aligned edge
        if (preset == 1) begin
            force dut.sequencer.state = dut.sequencer.ALIGN;
            force dut.sequencer.cal_request = 1'b1;
            force dut.sequencer.cal = 1'b1;
            force dut.bypass_control.off_cycles = 2'd2;
            force dut.bypass_control.loop_off = 1'b1;
            force dut.off_sync.meta = 1'b1;
            force dut.off_sync.q = 1'b1;
        end

        // locked: the reference monitor's pipeline is filled as if REF had been running
        if (preset == 2) begin
            force dut.sequencer.state = dut.sequencer.LOCKED;
            force dut.sequencer.cal_request = 1'b0;
            force dut.sequencer.cal = 1'b0;
            force dut.sequencer.locked = 1'b1;
            force dut.sequencer.cal_done = 1'b1;
            force dut.bypass_control.locked_sync.meta = 1'b1;
            force dut.bypass_control.locked_sync.q = 1'b1;
            force dut.bypass_control.loop_on = 1'b1;
            force dut.bypass_control.locked_out = 1'b1;
            force dut.cal_sync.meta = 1'b1;
            force dut.cal_sync.q = 1'b1;
            force dut.ref_monitor.ref_counter.count = 6'd2;
            force dut.ref_monitor.ref_counter.gray = 6'd3;
            force dut.ref_monitor.gray_sync.meta = 6'd3;
            force dut.ref_monitor.gray_sync.q = 6'd1;
            force dut.ref_monitor.previous_gray = 6'd0;
        end

        #1;
        release dut.ref_reset.meta;
        release dut.ref_reset.rst_n_out;
        release dut.fb_reset.meta;
        release dut.fb_reset.rst_n_out;
        release dut.ring4_reset.meta;
        release dut.ring4_reset.rst_n_out;
        release dut.byp_reset.meta;
        release dut.byp_reset.rst_n_out;
        release dut.band_search.band;
        release dut.band_search.bit_index;
        release dut.band_search.last_count;
        release dut.late_reset.meta;
        release dut.late_reset.q;
        release dut.sequencer.state;
        release dut.sequencer.cal_request;
        release dut.sequencer.cal;
        release dut.sequencer.locked;
        release dut.sequencer.cal_done;
        release dut.bypass_control.off_cycles;
        release dut.bypass_control.loop_off;
        release dut.off_sync.meta;
        release dut.off_sync.q;
        release dut.bypass_control.locked_sync.meta;
        release dut.bypass_control.locked_sync.q;
        release dut.bypass_control.loop_on;
        release dut.bypass_control.locked_out;
        release dut.cal_sync.meta;
        release dut.cal_sync.q;
        release dut.ref_monitor.ref_counter.count;
        release dut.ref_monitor.ref_counter.gray;
        release dut.ref_monitor.gray_sync.meta;
        release dut.ref_monitor.gray_sync.q;
        release dut.ref_monitor.previous_gray;
    end

    // HELD RELEASE
    initial begin
        align_timer = 0;
        void'($value$plusargs("align_timer=%d", align_timer));
        if ($value$plusargs("align_at=%d", align_at) && align_at > 12) begin
            #11;
            force dut.sequencer.timer = 9'd0;
            force dut.sequencer.phase_valid = 1'b0;
            #(align_at - 11);
            force dut.sequencer.timer = align_timer[8:0];
            #1;
            release dut.sequencer.timer;
            release dut.sequencer.phase_valid;
        end
    end

endmodule
