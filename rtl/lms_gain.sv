// ============================================================================
// lms_gain.sv  -  sign-sign LMS calibration of the DTC gain
// ============================================================================

`timescale 1ps/1fs

module lms_gain #(
    parameter logic [15:0] GAIN_MIN    = 16'd6400,
    parameter logic [15:0] GAIN_MAX    = 16'd65408,
    parameter logic [15:0] GAIN_PRESET = 16'd21288
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        load,
    input  logic [15:0] load_gain,
    input  logic        early,
    input  logic        residue_high,
    input  logic [3:0]  step_shift,
    output logic [15:0] gain,
    output logic        cal_fail
);

    // Residue sign of the decided edge
    // residue_high is sign(e - 1/2) of the word that dtc_control takes at
    // edge k-1. Its codes serve edge k, whose decision the logic samples at
    // edge k+1, so the sign is held back by two cycles.
    logic sign_held;
    logic sign_decided;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sign_held    <= 1'b0;
            sign_decided <= 1'b0;
        end else begin
            sign_held    <= residue_high;
            sign_decided <= sign_held;
        end
    end

    // Update
    // A gain that is too small leaves the divider edge early for e > 1/2 and
    // late for e < 1/2, so agreement of the two signs raises the gain.
    logic        agree;
    logic [16:0] step;
    logic [16:0] raised;
    logic [16:0] lowered;

    assign agree   = (early == sign_decided);
    assign step    = (step_shift > 4'd12) ? 17'd4096 : (17'd1 << step_shift);
    assign raised  = {1'b0, gain} + step;
    assign lowered = {1'b0, gain} - step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain     <= GAIN_PRESET;
            cal_fail <= 1'b0;
        end else if (load) begin
            gain     <= load_gain;
            cal_fail <= 1'b0;
        end else if (enable && !cal_fail) begin
            if (agree) begin
                if (raised > {1'b0, GAIN_MAX})
                    cal_fail <= 1'b1;
                else
                    gain <= raised[15:0];
            end else begin
                if (lowered[16] || lowered < {1'b0, GAIN_MIN})
                    cal_fail <= 1'b1;
                else
                    gain <= lowered[15:0];
            end
        end
    end

endmodule
