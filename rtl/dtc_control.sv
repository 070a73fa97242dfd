// ============================================================================
// dtc_control.sv  -  residue to opposite DTC codes
// ============================================================================

`timescale 1ps/1fs

module dtc_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] residue,
    input  logic [15:0] gain,
    output logic [8:0]  code_r,
    output logic [8:0]  code_d
);

    // Centred map
    // x = (511 - g)/2 + g*e, with g = gain/128 codes a DCO period and
    // e = residue/65536, so both branches stay clear of the bowed ends of
    // their curves. Everything is scaled by 2^23 and rounded.
    localparam logic signed [35:0] FULL  = 36'sd65408;      // 511 * 128
    localparam logic signed [35:0] ROUND = 36'sd4194304;    // 2^22

    logic signed [35:0] offset;
    logic signed [35:0] product;
    logic signed [35:0] total;
    logic signed [35:0] whole;
    logic        [8:0]  x;

    assign offset  = (FULL - $signed({20'd0, gain})) <<< 15;
    assign product = $signed({20'd0, gain}) * $signed({20'd0, residue});
    assign total   = offset + product + ROUND;
    assign whole   = total >>> 23;
    assign x       = (whole < 0) ? 9'd0 : (whole > 511) ? 9'd511 : whole[8:0];

    // Opposite codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_d <= 9'd255;
            code_r <= 9'd256;
        end else begin
            code_d <= x;
            code_r <= 9'd511 - x;
        end
    end

endmodule
