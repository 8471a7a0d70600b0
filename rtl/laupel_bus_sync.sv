// Word crossing between two clock domains by a toggle request and acknowledge.
module laupel_bus_sync #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data
);

    logic [WIDTH-1:0] hold;
    logic             request;
    logic             request_seen;
    logic             acknowledge;
    logic             acknowledge_seen;

    // SOURCE SIDE
    // hold only changes while no transfer is in flight, so the destination reads a settled word
    laupel_sync ack_sync (
        .clk(src_clk), .rst_n(src_rst_n), .d(acknowledge), .q(acknowledge_seen)
    );

    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            hold <= RESET_VALUE;
            request <= 1'b0;
        end else if (request == acknowledge_seen && src_data != hold) begin
            hold <= src_data;
            request <= ~request;
        end
    end

    // DESTINATION SIDE
    laupel_sync request_sync (
        .clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_seen)
    );

    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            acknowledge <= 1'b0;
            dst_data <= RESET_VALUE;
        end else if (request_seen != acknowledge) begin
            acknowledge <= request_seen;
            dst_data <= hold;
        end
    end

endmodule
