// Stopped-clock monitor for BYP through a BYP-clocked divider.
module laupel_byp_monitor (
    input  logic byp_clk,
    input  logic byp_rst_n,
    input  logic fb_clk,
    input  logic fb_rst_n,
    output logic byp_stopped
);

    localparam int TIMEOUT = 32;   // FB cycles; a code step at BYP 50 MHz is 80 ns, 13 FB cycles at 163 MHz

    logic [2:0] byp_gray;
    logic [2:0] byp_gray_seen;
    logic [2:0] previous_gray;
    logic [5:0] idle_cycles;

    // BYP DOMAIN
    // The Gray word moves every 4 BYP cycles and wraps every 32, so at 600 MHz it cannot alias to a
    // standing value for FB down to 23 MHz, and a BYP locked to a multiple of FB still shows movement.
    laupel_gray_counter #(.WIDTH(3), .PRESCALE(2)) divider (
        .clk(byp_clk), .rst_n(byp_rst_n), .gray(byp_gray)
    );

    // FB DOMAIN
    laupel_sync #(.WIDTH(3)) gray_sync (
        .clk(fb_clk), .rst_n(fb_rst_n), .d(byp_gray), .q(byp_gray_seen)
    );

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            previous_gray <= '0;
            idle_cycles <= '0;
            byp_stopped <= 1'b0;
        end else begin
            previous_gray <= byp_gray_seen;
            if (byp_gray_seen != previous_gray) begin
                idle_cycles <= '0;
                byp_stopped <= 1'b0;
            end else if (idle_cycles != TIMEOUT - 1) begin
                idle_cycles <= idle_cycles + 1'b1;
            end else begin
                byp_stopped <= 1'b1;
            end
        end
    end

endmodule
