// ============================================================================
// model_loop_top.sv  -  loop logic with the model's edge evaluation
// ============================================================================

`timescale 1ps/1fs

module model_loop_top #(
    parameter logic [4:0]  BAND          = 5'd5,
    parameter logic [9:0]  FINE_PRESET   = 10'd512,
    parameter logic [9:0]  FINE_FRACTION = 10'd512,
    parameter bit          DITHER        = 1'b1,
    parameter logic [15:0] DTC_GAIN      = 16'd21288,
    parameter logic [20:0] FCW           = 21'h0FFC00,
    parameter logic [2:0]  PROP_STR      = 3'd4,
    parameter int          ACQ_PERIODS   = 0,
    parameter logic [3:0]  ACQ_SHIFT     = 4'd7,
    parameter logic [3:0]  SHIFT         = 4'd7,
    parameter logic [15:0] PHASE_PRESET  = 16'd0,
    parameter int          MOD_LEAD      = 2,
    parameter real         T_REF_PS      = 4000.0,
    parameter real         OFFSET_PS     = 0.0
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        early,
    output logic [4:0]  band,
    output logic [9:0]  fine,
    output logic [1:0]  prop_str,
    output logic [23:0] word
);

    logic [8:0]  code_r;
    logic [8:0]  code_d;
    logic [4:0]  mod;
    logic [9:0]  fine_bank;
    logic        fine_dither;
    logic [2:0]  hold_str;
    logic        gear;
    logic [10:0] fine_sum;

    parterre_logic #(
        .BAND          (BAND),
        .FINE_PRESET   (FINE_PRESET),
        .FINE_FRACTION (FINE_FRACTION),
        .DITHER        (DITHER),
        .DTC_GAIN      (DTC_GAIN),
        .FCW           (FCW),
        .PROP_STR      (PROP_STR),
        .ACQ_PERIODS   (ACQ_PERIODS),
        .ACQ_SHIFT     (ACQ_SHIFT),
        .SHIFT         (SHIFT),
        .PHASE_PRESET  (PHASE_PRESET),
        .MOD_LEAD      (MOD_LEAD)
    ) u_logic (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .early    (early),
        .band     (band),
        .fine        (fine_bank),
        .fine_dither (fine_dither),
        .prop_str    (hold_str),
        .gear        (gear),
        .code_r      (code_r),
        .code_d      (code_d),
        .mod         (mod)
    );

    // The fitted ring knows two proportional steps, the hold strength's
    // (KP1) and the gear's (KP3), and one fine bank, so the dither cell is
    // folded into the fine code.
    assign fine_sum = {1'b0, fine_bank} + {10'd0, fine_dither};
    assign fine     = fine_sum[10] ? 10'd1023 : fine_sum[9:0];
    assign prop_str = gear ? 2'd3 : 2'd1;

    model_edges #(
        .FCW       (FCW),
        .T_REF_PS  (T_REF_PS),
        .OFFSET_PS (OFFSET_PS)
    ) u_edges (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .early    (early),
        .mod      (mod),
        .code_r   (code_r),
        .code_d   (code_d),
        .fine     (fine),
        .prop_str (prop_str),
        .word     (word)
    );

endmodule
