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
// PRESET 3 is lock with the reference monitor, the bypass control and their synchronisers in the
// state an RTL run left them, one plusarg for each (see MONITOR STATE below).
// Presets 1 to 3 need rst_n high from time zero; the wrapper resets the logic internally for 10 ps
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

    // MONITOR STATE
    localparam int STATE_COUNT = 29;

    task automatic read_state(input string name, output int value);
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "preset 3 needs +%0s", name);
    endtask

    logic power_on_n = 1'b1;
    int   preset;
    int   band;
    int   align_at;
    int   align_timer;
    int   state [0:STATE_COUNT-1];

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
        if (preset == 2 || preset == 3) begin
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

        // locked, as an RTL run left it; every value must be given
        if (preset == 3) begin
            read_state("ref_count", state[0]);
            read_state("ref_gray", state[1]);
            read_state("gray_meta", state[2]);
            read_state("gray_seen", state[3]);
            read_state("previous_gray", state[4]);
            read_state("idle_cycles", state[5]);
            read_state("stall_armed", state[6]);
            read_state("healthy_cycles", state[7]);
            read_state("block_cycle", state[8]);
            read_state("block_start", state[9]);
            read_state("rate_enabled", state[10]);
            read_state("rate_armed", state[11]);
            read_state("rate_checked", state[12]);
            read_state("lost_ref", state[13]);
            read_state("lost_meta", state[14]);
            read_state("lost_seen", state[15]);
            read_state("echo_meta", state[16]);
            read_state("echo_seen", state[17]);
            read_state("locked_meta", state[18]);
            read_state("locked_seen", state[19]);
            read_state("loop_on", state[20]);
            read_state("locked_out", state[21]);
            read_state("off_cycles", state[22]);
            read_state("loop_off", state[23]);
            read_state("clr_byp", state[24]);
            read_state("cal_meta", state[25]);
            read_state("cal_seen", state[26]);
            read_state("sequencer_state", state[27]);
            read_state("sequencer_locked", state[28]);
            if (state[27] != dut.sequencer.LOCKED || state[28] != 1)
                $fatal(1, "preset 3 needs the sequencer in LOCKED");
            force dut.ref_monitor.ref_counter.count = state[0][5:0];
            force dut.ref_monitor.ref_counter.gray = state[1][5:0];
            force dut.ref_monitor.gray_sync.meta = state[2][5:0];
            force dut.ref_monitor.gray_sync.q = state[3][5:0];
            force dut.ref_monitor.previous_gray = state[4][5:0];
            force dut.ref_monitor.idle_cycles = state[5][4:0];
            force dut.ref_monitor.stall_armed = state[6][0];
            force dut.ref_monitor.healthy_cycles = state[7][5:0];
            force dut.ref_monitor.block_cycle = state[8][2:0];
            force dut.ref_monitor.block_start = state[9][5:0];
            force dut.ref_monitor.rate_enabled = state[10][0];
            force dut.ref_monitor.rate_armed = state[11][0];
            force dut.ref_monitor.rate_checked = state[12][0];
            force dut.ref_monitor.lost_ref = state[13][0];
            force dut.lost_sync.meta = state[14][0];
            force dut.lost_sync.q = state[15][0];
            force dut.lost_echo_sync.meta = state[16][0];
            force dut.lost_echo_sync.q = state[17][0];
            force dut.bypass_control.locked_sync.meta = state[18][0];
            force dut.bypass_control.locked_sync.q = state[19][0];
            force dut.bypass_control.loop_on = state[20][0];
            force dut.bypass_control.locked_out = state[21][0];
            force dut.bypass_control.off_cycles = state[22][1:0];
            force dut.bypass_control.loop_off = state[23][0];
            force dut.bypass_control.clr_byp = state[24][0];
            force dut.cal_sync.meta = state[25][0];
            force dut.cal_sync.q = state[26][0];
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
        release dut.ref_monitor.idle_cycles;
        release dut.ref_monitor.stall_armed;
        release dut.ref_monitor.healthy_cycles;
        release dut.ref_monitor.block_cycle;
        release dut.ref_monitor.block_start;
        release dut.ref_monitor.rate_enabled;
        release dut.ref_monitor.rate_armed;
        release dut.ref_monitor.rate_checked;
        release dut.ref_monitor.lost_ref;
        release dut.lost_sync.meta;
        release dut.lost_sync.q;
        release dut.lost_echo_sync.meta;
        release dut.lost_echo_sync.q;
        release dut.bypass_control.clr_byp;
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
