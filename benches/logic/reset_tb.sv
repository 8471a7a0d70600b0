`timescale 1ps/1ps
// Reset testbench: every output known and at its reset value, in every domain and with clocks missing.
module laupel_reset_tb;

    // DUT
    logic       ref_clk = 1'b0;
    logic       fb_clk = 1'b0;
    logic       ring4_clk = 1'b0;
    logic       byp_clk = 1'b0;
    logic       rst_n;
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

    // Outputs are nets here, so an undriven port shows as Z.
    wire [21:0] outputs = {ack, rdata, band, cal, en, sel, clr_pll, clr_byp, mux_rst_n, locked, lost_ref};
    localparam logic [21:0] RESET_VALUES = {1'b0, 8'h00, 5'd16, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};

    // CLOCKS
    // Unrelated periods, so no two domains keep a fixed phase.
    logic ref_run = 1'b0;
    logic fb_run = 1'b1;
    logic ring4_run = 1'b1;
    logic byp_run = 1'b1;

    always #10000 if (ref_run) ref_clk = !ref_clk;
    always #7000  if (fb_run) fb_clk = !fb_clk;
    always #3500  if (ring4_run) ring4_clk = !ring4_clk;
    always #833   if (byp_run) byp_clk = !byp_clk;

    int ref_edges;
    int fb_edges;
    int ring4_edges;
    int byp_edges;

    always @(posedge ref_clk) ref_edges++;
    always @(posedge fb_clk) fb_edges++;
    always @(posedge ring4_clk) ring4_edges++;
    always @(posedge byp_clk) byp_edges++;

    // CHECKS
    string phase = "power-up";
    int    checks = 0;
    int    failures = 0;
    logic  watch = 1'b0;
    int    unknown_reports = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s: %s at %0t ps", phase, what, $time);
    endtask

    function automatic string field(input logic [21:0] value);
        return $sformatf("ack=%b rdata=%b band=%b cal=%b en=%b sel=%b clr_pll=%b clr_byp=%b mux_rst_n=%b locked=%b lost_ref=%b",
                         value[21], value[20:13], value[12:8], value[7], value[6], value[5], value[4],
                         value[3], value[2], value[1], value[0]);
    endfunction

    // $isunknown of a concatenation is wrong in Icarus 13, so every bit is compared alone.
    function automatic bit has_unknown(input logic [21:0] value);
        for (int i = 0; i < 22; i++)
            if (value[i] === 1'bx || value[i] === 1'bz) return 1'b1;
        return 1'b0;
    endfunction

    // sel and en take their reset values at once, the others two FB cycles after RST_N falls
    localparam logic [21:0] LATE_RESET = ~22'b1100000;

    task automatic expect_reset_values();
        checks++;
        if (outputs !== RESET_VALUES)
            fail($sformatf("outputs not at reset values: %s", field(outputs)));
    endtask

    task automatic expect_immediate_reset_values();
        checks++;
        if ((outputs | LATE_RESET) !== (RESET_VALUES | LATE_RESET))
            fail($sformatf("outputs not at reset values at once: %s", field(outputs)));
    endtask

    task automatic expect_clocks(input bit ref_on, input bit fb_on, input bit ring4_on, input bit byp_on,
                                 input int ref0, input int fb0, input int ring40, input int byp0);
        checks++;
        if ((ref_edges > ref0) != ref_on || (fb_edges > fb0) != fb_on
            || (ring4_edges > ring40) != ring4_on || (byp_edges > byp0) != byp_on)
            fail($sformatf("clock activity not as set up: REF %0d FB %0d ring/4 %0d BYP %0d edges",
                           ref_edges - ref0, fb_edges - fb0, ring4_edges - ring40, byp_edges - byp0));
    endtask

    // Sampled every 200 ps, shorter than any clock phase, so every domain's outputs are seen after
    // each of its own edges.
    always #200 begin
        if (watch) begin
            checks++;
            if (has_unknown(outputs)) begin
                if (unknown_reports < 5) fail($sformatf("unknown or floating output: %s", field(outputs)));
                else failures++;
                unknown_reports++;
            end
            if (en !== 1'b1) fail("en not 1");
        end
    end

    task automatic read_register(input logic [3:0] address, output logic [7:0] value);
        addr = address;
        we = 1'b0;
        #2000 req = 1'b1;
        fork : handshake
            wait (ack === 1'b1);
            #2_000_000 fail("register port gave no ACK");
        join_any
        disable handshake;
        value = rdata;
        #2000 req = 1'b0;
        fork : release_handshake
            wait (ack === 1'b0);
            #2_000_000 fail("register port kept ACK");
        join_any
        disable release_handshake;
    endtask

    // SEQUENCE
    initial begin
        int         ref0, fb0, ring40, byp0;
        logic [7:0] value;

        // RST_N is low from power-up, with REF absent
        #1 rst_n = 1'b0;
        #1000;
        expect_immediate_reset_values();
        #60_000 watch = 1'b1;
        expect_reset_values();
        ref0 = ref_edges; fb0 = fb_edges; ring40 = ring4_edges; byp0 = byp_edges;
        #200_000;
        expect_reset_values();
        expect_clocks(0, 1, 1, 1, ref0, fb0, ring40, byp0);

        phase = "REF absent after release";
        rst_n = 1'b1;
        #2_000_000;
        checks++;
        if (band !== 5'd16 || cal !== 1'b1 || clr_pll !== 1'b0)
            fail($sformatf("reference-domain outputs left their reset values: %s", field(outputs)));
        checks++;
        if (lost_ref !== 1'b1 || locked !== 1'b0 || sel !== 1'b1 || mux_rst_n !== 1'b1)
            fail($sformatf("FB-domain outputs wrong without REF: %s", field(outputs)));
        read_register(4'h1, value);
        checks++;
        if (^value === 1'bx || value[1] !== 1'b1)
            fail($sformatf("STATUS read %b without REF", value));

        phase = "REF running";
        ref_run = 1'b1;
        ref0 = ref_edges; fb0 = fb_edges; ring40 = ring4_edges; byp0 = byp_edges;
        #4_000_000;
        expect_clocks(1, 1, 1, 1, ref0, fb0, ring40, byp0);

        phase = "reset with every clock running";
        rst_n = 1'b0;
        #1000;
        expect_immediate_reset_values();
        #60_000;
        expect_reset_values();
        #140_000;
        expect_reset_values();

        phase = "release with every clock running";
        rst_n = 1'b1;
        #2_000_000;
        read_register(4'h0, value);
        checks++;
        if (value !== 8'h03)
            fail($sformatf("CONTROL read %b, reset value 00000011", value));

        phase = "reset with BYP stopped";
        byp_run = 1'b0;
        rst_n = 1'b0;
        #1000;
        expect_immediate_reset_values();
        #60_000;
        expect_reset_values();
        #40_000;
        rst_n = 1'b1;
        ref0 = ref_edges; fb0 = fb_edges; ring40 = ring4_edges; byp0 = byp_edges;
        #2_000_000;
        expect_clocks(1, 1, 1, 0, ref0, fb0, ring40, byp0);
        checks++;
        if (clr_byp !== 1'b1)
            fail("clr_byp not set with BYP stopped");

        phase = "reset with REF and BYP stopped";
        ref_run = 1'b0;
        rst_n = 1'b0;
        #1000;
        expect_immediate_reset_values();
        #60_000;
        expect_reset_values();
        #40_000;
        rst_n = 1'b1;
        #2_000_000;

        watch = 1'b0;
        $display("RESET TEST DONE checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
