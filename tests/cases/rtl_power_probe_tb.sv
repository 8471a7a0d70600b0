`timescale 1ps/1ps
// Clocks the power probe at +half_ps and records 1 us of activity.
module probe_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    wire  [7:0] q;
    int         half = 5000;

    power_probe dut (.*);

    initial begin
        void'($value$plusargs("half_ps=%d", half));
        forever #(half) clk = !clk;
    end

    initial begin
        #1 rst_n = 1'b0;
        #20_000 rst_n = 1'b1;
        #100_000;
        $dumpfile("power.vcd");
        $dumpvars(0, dut);
        #1_000_000;
        $dumpoff;
        $display("RECORDED 1000000 ps");
        $finish;
    end

endmodule
