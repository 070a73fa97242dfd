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

    // Scaled residue
    // The gain carries 7 fraction bits and the residue 16, so the product is
    // rounded at bit 23. Rounding can reach 512, hence the clamp.
    logic [31:0] product;
    logic [32:0] rounded;
    logic [8:0]  x;

    assign product = gain * residue;
    assign rounded = {1'b0, product} + 33'd4194304;
    assign x       = (rounded[32:23] > 10'd511) ? 9'd511 : rounded[31:23];

    // Opposite codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_d <= 9'd0;
            code_r <= 9'd511;
        end else begin
            code_d <= x;
            code_r <= 9'd511 - x;
        end
    end

endmodule
