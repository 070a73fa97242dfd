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
    parameter logic [1:0]  PROP_STR      = 2'd1,
    parameter logic [1:0]  ACQ_STR       = 2'd3,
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

    logic [8:0] code_r;
    logic [8:0] code_d;
    logic [4:0] mod;

    parterre_logic #(
        .BAND          (BAND),
        .FINE_PRESET   (FINE_PRESET),
        .FINE_FRACTION (FINE_FRACTION),
        .DITHER        (DITHER),
        .DTC_GAIN      (DTC_GAIN),
        .FCW           (FCW),
        .PROP_STR      (PROP_STR),
        .ACQ_STR       (ACQ_STR),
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
        .fine     (fine),
        .prop_str (prop_str),
        .code_r   (code_r),
        .code_d   (code_d),
        .mod      (mod)
    );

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
