// ============================================================================
// loop_integrator.sv  -  bang-bang decisions into the fine code
// ============================================================================

`timescale 1ps/1fs

module loop_integrator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic [3:0]  shift,
    input  logic [9:0]  preset,
    output logic [9:0]  fine
);

    // Fractional accumulator
    // The low 10 bits hold fractions of a fine LSB. The preset is placed at
    // half an LSB so that the fine code moves after as many decisions up as down.
    logic [19:0] level;
    logic [20:0] step;
    logic [20:0] raised;
    logic [20:0] lowered;

    assign step    = (shift > 4'd10) ? 21'd1 : (21'd1 << (4'd10 - shift));
    assign raised  = {1'b0, level} + step;
    assign lowered = {1'b0, level} - step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            level <= {preset, 10'h200};
        else if (early)
            level <= raised[20] ? 20'hFFFFF : raised[19:0];
        else
            level <= lowered[20] ? 20'h00000 : lowered[19:0];
    end

    assign fine = level[19:10];

endmodule
