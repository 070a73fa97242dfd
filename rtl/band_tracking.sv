// ============================================================================
// band_tracking.sv  -  band steps that keep a locked fine code centred
// ============================================================================

`timescale 1ps/1fs

module band_tracking #(
    parameter logic [9:0] LOW_LIMIT    = 10'd64,
    parameter logic [9:0] HIGH_LIMIT   = 10'd960,
    parameter int         WAIT_PERIODS = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [4:0]  band,
    input  logic [19:0] level,
    input  logic [9:0]  band_step,
    output logic        load,
    output logic [4:0]  load_band,
    output logic [19:0] load_level
);

    // Step
    // The band and the shifted level are loaded together, so the band and
    // the fine code launch on the same falling edge. The fraction is kept.
    // After a step the tracker waits WAIT_PERIODS, so that it never acts
    // twice on a level that the load has not yet replaced.
    logic [7:0]  wait_count;
    logic [19:0] shift;

    assign shift = {band_step, 10'd0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_count <= '0;
            load       <= 1'b0;
            load_band  <= '0;
            load_level <= '0;
        end else begin
            load <= 1'b0;
            if (!enable) begin
                wait_count <= '0;
            end else if (wait_count != 8'd0) begin
                wait_count <= wait_count - 8'd1;
            end else if (level[19:10] > HIGH_LIMIT && band != 5'd31) begin
                load       <= 1'b1;
                load_band  <= band + 5'd1;
                load_level <= level - shift;
                wait_count <= WAIT_PERIODS[7:0];
            end else if (level[19:10] < LOW_LIMIT && band != 5'd0) begin
                load       <= 1'b1;
                load_band  <= band - 5'd1;
                load_level <= level + shift;
                wait_count <= WAIT_PERIODS[7:0];
            end
        end
    end

endmodule
