// ============================================================================
// parterre_logic.sv  -  loop logic top, first cut
// ============================================================================

`timescale 1ps/1fs

module parterre_logic #(
    parameter logic [4:0]  BAND        = 5'd16,
    parameter logic [9:0]  FINE_PRESET = 10'd512,
    parameter logic [9:0]  FINE_FRACTION = 10'd512,
    parameter bit          DITHER      = 1'b1,
    parameter logic [15:0] DTC_GAIN    = 16'd22879,
    parameter logic [20:0] FCW         = 21'h0FFC00,
    parameter logic [2:0]  PROP_STR    = 3'd3,
    parameter int          ACQ_PERIODS = 0,
    parameter logic [3:0]  ACQ_SHIFT   = 4'd7,
    parameter logic [3:0]  SHIFT       = 4'd7,
    parameter logic [15:0] PHASE_PRESET = 16'd0,
    parameter int          MOD_LEAD    = 2
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       early,
    output logic [4:0] band,
    output logic [9:0] fine,
    output logic       fine_dither,
    output logic [2:0] prop_str,
    output logic       gear,
    output logic [8:0] code_r,
    output logic [8:0] code_d,
    output logic [4:0] mod
);

    // Frequency word and DTC codes
    logic [4:0]  modulus;
    logic [4:0]  modulus_aligned;
    logic [15:0] residue;
    logic [8:0]  next_code_r;
    logic [8:0]  next_code_d;

    fcw_accumulator #(
        .MOD_LEAD       (MOD_LEAD),
        .PHASE_PRESET   (PHASE_PRESET),
        .MODULUS_PRESET (FCW[20:16])
    ) u_accumulator (
        .clk     (clk_ref),
        .rst_n   (rst_n),
        .fcw     (FCW),
        .modulus (modulus),
        .residue (residue)
    );

    dtc_control u_dtc_control (
        .clk     (clk_ref),
        .rst_n   (rst_n),
        .residue (residue),
        .gain    (DTC_GAIN),
        .code_r  (next_code_r),
        .code_d  (next_code_d)
    );

    // Match the register in dtc_control
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            modulus_aligned <= FCW[20:16];
        else
            modulus_aligned <= modulus;
    end

    // Acquisition gear
    // For ACQ_PERIODS reference periods after reset the proportional pair
    // runs on the gear's own load and the integrator at ACQ_SHIFT.
    logic [11:0] gear_count;
    logic        acquiring;

    assign acquiring = (gear_count < ACQ_PERIODS);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            gear_count <= '0;
        else if (acquiring)
            gear_count <= gear_count + 12'd1;
    end

    // Integral path
    // early was retimed on the falling edge, so it is stable at the rising edge.
    logic [9:0] next_fine;
    logic       next_dither;

    loop_integrator u_integrator (
        .clk             (clk_ref),
        .rst_n           (rst_n),
        .early           (early),
        .shift           (acquiring ? ACQ_SHIFT : SHIFT),
        .preset          (FINE_PRESET),
        .preset_fraction (FINE_FRACTION),
        .dither          (DITHER),
        .hold            (1'b0),
        .load            (1'b0),
        .load_level      (20'd0),
        .level_now       (),
        .fine            (next_fine),
        .fine_dither     (next_dither)
    );

    // Launch on the falling edge
    // Every code and the modulus change half a period away from the reference
    // edge, so neither DTC sees its code move while it converts an edge.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            band        <= BAND;
            fine        <= FINE_PRESET;
            fine_dither <= 1'b0;
            prop_str    <= PROP_STR;
            gear        <= (ACQ_PERIODS > 0);
            code_r      <= 9'd256;
            code_d      <= 9'd255;
            mod         <= FCW[20:16];
        end else begin
            band        <= BAND;
            fine        <= next_fine;
            fine_dither <= next_dither;
            prop_str    <= PROP_STR;
            gear        <= acquiring;
            code_r      <= next_code_r;
            code_d      <= next_code_d;
            mod         <= modulus_aligned;
        end
    end

endmodule
