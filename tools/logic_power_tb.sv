`timescale 1ps/1ps
// Gate-level activity run for the logic's power: cold start into lock, then 2 us recorded in lock.
module logic_power_tb;

    // 500 MHz output from a 62.5 MHz reference; BYP at its 600 MHz maximum
    localparam int REF_HALF = 8000;
    localparam int LEAD = 4000;
    localparam int BYP_HALF = 833;
    localparam int RECORD = 2_000_000;

    logic       ref_clk = 1'b0;
    logic       fb_clk = 1'b0;
    logic       ring4_clk = 1'b0;
    logic       byp_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       lo = 1'b0;
    logic       hi = 1'b0;
    logic       req = 1'b0;
    logic       we = 1'b0;
    logic [3:0] addr = 4'h0;
    logic [7:0] wdata = 8'h00;
    wire        ack;
    wire  [7:0] rdata;
    wire  [4:0] band;
    wire        cal;
    wire        en;
    wire        sel;
    wire        clr_pll;
    wire        clr_byp;
    wire        mux_rst_n;
    wire        locked;
    wire        lost_ref;

    laupel_logic dut (.*);

    // CLOCKS
    // The ring is held at 8 x REF, FB LEAD behind REF, so the logic locks in whatever band it picks.
    always #(REF_HALF) ref_clk = !ref_clk;
    always #(BYP_HALF) byp_clk = !byp_clk;

    initial begin
        #(LEAD);
        forever begin
            fb_clk = 1'b1; ring4_clk = 1'b1;
            #(REF_HALF / 2) ring4_clk = 1'b0;
            #(REF_HALF / 2) ring4_clk = 1'b1; fb_clk = 1'b0;
            #(REF_HALF / 2) ring4_clk = 1'b0;
            #(REF_HALF / 2);
        end
    end

    // RUN
    initial begin
        #1 rst_n = 1'b0;
        #50_000 rst_n = 1'b1;
        fork : wait_lock
            wait (locked === 1'b1);
            #10_000_000;
        join_any
        disable wait_lock;
        if (locked !== 1'b1) begin
            $display("NOT LOCKED at %0t ps", $time);
            $finish;
        end
        $display("LOCKED at %0t ps band %0d", $time, band);
        #200_000;
        $dumpfile("power.vcd");
        $dumpvars(0, dut);
        #(RECORD);
        $dumpoff;
        $display("RECORDED %0d ps sel=%b locked=%b lost_ref=%b", RECORD, sel, locked, lost_ref);
        $finish;
    end

endmodule
