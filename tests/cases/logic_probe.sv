// Edge counters behind the logic's ports, for known-answer tests of the logic bench's harness.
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
    output logic       sel,
    output logic       clr_pll,
    output logic       clr_byp,
    output logic       mux_rst_n,
    output logic       locked,
    output logic       lost_ref
);

    logic [7:0] ref_count;
    logic [7:0] fb_count;
    logic [7:0] ring4_count;
    logic [7:0] byp_count;
    logic       clear;

    assign en = 1'b1;
    assign clr_pll = 1'b0;
    assign clr_byp = 1'b0;
    assign mux_rst_n = rst_n;
    assign locked = 1'b0;
    assign lost_ref = 1'b0;

    // COUNTERS
    always_ff @(posedge ref_clk or posedge clear) ref_count <= clear ? 8'd0 : ref_count + 1'b1;
    always_ff @(posedge fb_clk or posedge clear) fb_count <= clear ? 8'd0 : fb_count + 1'b1;
    always_ff @(posedge ring4_clk or posedge clear) ring4_count <= clear ? 8'd0 : ring4_count + 1'b1;
    always_ff @(posedge byp_clk or posedge clear) byp_count <= clear ? 8'd0 : byp_count + 1'b1;

    // PORT
    // Answers on its own short delays, so the harness can talk to it with no clock running.
    always @(posedge req) begin
        #100;
        if (we) begin
            case (addr)
                4'h8: band <= wdata[4:0];
                4'h9: cal <= wdata[0];
                4'ha: sel <= wdata[0];
                4'hb: begin clear <= 1'b1; #10 clear <= 1'b0; end
                default: ;
            endcase
        end else begin
            case (addr)
                4'h0: rdata <= ref_count;
                4'h1: rdata <= fb_count;
                4'h2: rdata <= ring4_count;
                4'h3: rdata <= byp_count;
                4'h4: rdata <= {6'b0, hi, lo};
                default: rdata <= 8'h00;
            endcase
        end
        #100 ack <= 1'b1;
    end

    always @(negedge req) #100 ack <= 1'b0;

    initial begin
        ack = 1'b0;
        rdata = 8'h00;
        band = 5'd16;
        cal = 1'b1;
        sel = 1'b1;
        clear = 1'b0;
    end

endmodule
