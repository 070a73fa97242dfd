// ============================================================================
// loop_integrator.sv  -  bang-bang decisions into a dithered fine code
// ============================================================================

`timescale 1ps/1fs

module loop_integrator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic [3:0]  shift,
    input  logic [9:0]  preset,
    input  logic [9:0]  preset_fraction,
    input  logic        dither,
    input  logic        hold,
    input  logic        load,
    input  logic [19:0] load_level,
    output logic [19:0] level_now,
    output logic [9:0]  fine,
    output logic        fine_dither
);

    // Fractional accumulator
    // The low 10 bits hold fractions of a fine LSB.
    logic [19:0] level;
    logic [20:0] step;
    logic [20:0] raised;
    logic [20:0] lowered;

    assign step    = (shift > 4'd10) ? 21'd1 : (21'd1 << (4'd10 - shift));
    assign raised  = {1'b0, level} + step;
    assign lowered = {1'b0, level} - step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            level <= {preset, preset_fraction};
        else if (load)
            level <= load_level;
        else if (hold)
            level <= level;
        else if (early)
            level <= raised[20] ? 20'hFFFFF : raised[19:0];
        else
            level <= lowered[20] ? 20'h00000 : lowered[19:0];
    end

    assign level_now = level;

    // First-order delta-sigma on the fraction
    // The fine LSB is larger than the proportional step, so the fraction is
    // turned into a carry pattern whose mean resolves 1/1024 of an LSB. The
    // carry drives a unit cell of its own beside the binary bank, so the
    // bank takes the integer part alone and never toggles a carry with it.
    logic [9:0]  residue;
    logic [10:0] sum;

    assign sum = {1'b0, residue} + {1'b0, level[9:0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue     <= '0;
            fine        <= preset;
            fine_dither <= 1'b0;
        end else if (load) begin
            residue     <= '0;
            fine        <= load_level[19:10];
            fine_dither <= 1'b0;
        end else if (!hold) begin
            residue     <= dither ? sum[9:0] : '0;
            fine        <= level[19:10];
            fine_dither <= dither & sum[10];
        end
    end

endmodule
