// Register block behind the four-phase REQ/ACK port, in the FB domain.
module laupel_register_port (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       req,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic       ack,
    output logic [7:0] rdata,
    input  logic       locked,
    input  logic       lost_ref,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic       in_bypass,
    input  logic       byp_stopped,
    input  logic [4:0] band,
    input  logic [7:0] last_count,
    input  logic [3:0] state,
    output logic       start_enable,
    output logic       auto_switch,
    output logic       force_bypass,
    output logic       manual,
    output logic [4:0] manual_band,
    output logic [5:0] window,
    output logic       restart_toggle
);

    // ADDRESSES
    localparam logic [3:0] CONTROL     = 4'h0;
    localparam logic [3:0] STATUS      = 4'h1;
    localparam logic [3:0] BAND        = 4'h2;
    localparam logic [3:0] MANUAL_BAND = 4'h3;
    localparam logic [3:0] COUNT       = 4'h4;
    localparam logic [3:0] LOCK_WINDOW = 4'h5;
    localparam logic [3:0] SEQUENCER   = 4'h6;

    logic       request;
    logic [7:0] read_value;

    // REQ comes from the bus clock; WE, ADDR and WDATA are held while REQ is high.
    laupel_sync req_sync (.clk(clk), .rst_n(rst_n), .d(req), .q(request));

    always_comb begin
        case (addr)
            CONTROL:     read_value = {4'b0, manual, force_bypass, auto_switch, start_enable};
            STATUS:      read_value = {2'b0, byp_stopped, in_bypass, cal_fail, cal_done, lost_ref, locked};
            BAND:        read_value = {3'b0, band};
            MANUAL_BAND: read_value = {3'b0, manual_band};
            COUNT:       read_value = last_count;
            LOCK_WINDOW: read_value = {2'b0, window};
            SEQUENCER:   read_value = {4'b0, state};
            default:     read_value = 8'h00;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ack <= 1'b0;
            rdata <= 8'h00;
            start_enable <= 1'b1;
            auto_switch <= 1'b1;
            force_bypass <= 1'b0;
            manual <= 1'b0;
            manual_band <= 5'd16;
            window <= 6'd16;
            restart_toggle <= 1'b0;
        end else if (request && !ack) begin
            ack <= 1'b1;
            if (we) begin
                case (addr)
                    // bit 4 restarts calibration and reads as 0, so a read-modify-write never does
                    CONTROL: begin
                        {manual, force_bypass, auto_switch, start_enable} <= wdata[3:0];
                        if (wdata[4] || wdata[3] != manual)
                            restart_toggle <= !restart_toggle;
                    end
                    MANUAL_BAND: begin
                        manual_band <= wdata[4:0];
                        if (manual)
                            restart_toggle <= !restart_toggle;
                    end
                    LOCK_WINDOW: window <= wdata[5:0];
                    default: ;
                endcase
            end else begin
                rdata <= read_value;
            end
        end else if (!request && ack) begin
            ack <= 1'b0;
        end
    end

endmodule
