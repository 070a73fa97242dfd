// ============================================================================
// loop_model_top.sv  -  loop logic with the behavioural DCO and divider
// ============================================================================

`timescale 1ps/1fs

module loop_model_top #(
    parameter logic [4:0]  BAND          = 5'd5,
    parameter logic [9:0]  FINE_PRESET   = 10'd512,
    parameter logic [9:0]  FINE_FRACTION = 10'd512,
    parameter bit          DITHER        = 1'b1,
    parameter logic [15:0] DTC_GAIN      = 16'd21376,
    parameter logic [20:0] FCW           = 21'h0FFC00,
    parameter logic [2:0]  PROP_STR      = 3'd4,
    parameter int          ACQ_PERIODS   = 0,
    parameter logic [3:0]  SHIFT         = 4'd7,
    parameter logic [15:0] PHASE_PRESET  = 16'd0,
    parameter real         T_FAST_PS     = 228.5,
    parameter real         T_SLOW_PS     = 261.1,
    parameter real         KP0           = 1.0e-4,
    parameter real         KP1           = 1.2e-4,
    parameter real         KP2           = 3.0e-4,
    parameter real         KP3           = 4.0e-4,
    parameter real         START_PS      = 1000.0
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       early,
    input  logic       prop_up,
    output logic [8:0] code_r,
    output logic [8:0] code_d,
    output logic [4:0] mod,
    output logic       div_out,
    output logic       dco_clk,
    output logic [9:0] fine_bank,
    output logic       fine_dither
);

    logic [4:0]  band;
    logic [9:0]  fine;
    logic [1:0]  prop_str;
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
        .SHIFT         (SHIFT),
        .PHASE_PRESET  (PHASE_PRESET)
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

    dco_divider #(
        .T_FAST_PS (T_FAST_PS),
        .T_SLOW_PS (T_SLOW_PS),
        .KP0       (KP0),
        .KP1       (KP1),
        .KP2       (KP2),
        .KP3       (KP3),
        .START_PS  (START_PS)
    ) u_dco (
        .prop_up  (prop_up),
        .fine     (fine),
        .prop_str (prop_str),
        .mod      (mod),
        .dco_clk  (dco_clk),
        .div_out  (div_out)
    );

endmodule
