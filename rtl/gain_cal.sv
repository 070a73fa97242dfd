// ============================================================================
// gain_cal.sv  -  hold strength from the decisions' lag-one correlation
// ============================================================================

`timescale 1ps/1fs

module gain_cal #(
    parameter int          WINDOW_LOG     = 13,
    parameter logic [7:0]  HYSTERESIS     = 8'd8,
    parameter logic [2:0]  STRENGTH_RESET = 3'd3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       load,
    input  logic [2:0] load_strength,
    input  logic       early,
    input  logic [7:0] target,           // signed, 1/256 of the correlation
    output logic [2:0] strength,
    output logic       stepped
);

    // ------------------------------------------------------------------------
    // Agreements of successive decisions over a window
    // ------------------------------------------------------------------------
    // With A agreements in W = 2^WINDOW_LOG pairs the lag-one correlation is
    // (2A - W)/W. The target is signed and, like the hysteresis, in units of
    // 1/256 of it, so the thresholds are W/2 + (target +- hysteresis)·W/512.
    // A loop whose detector noise is mostly white leaves its decisions
    // slightly anti-correlated at the designed gain, so the target is
    // negative there.
    localparam int WINDOW = 1 << WINDOW_LOG;

    logic [WINDOW_LOG:0]    agreements;
    logic [WINDOW_LOG:0]    total;
    logic [WINDOW_LOG:0]    count;
    logic                   early_last;
    logic                   primed;
    logic [WINDOW_LOG+10:0] scaled;
    logic [WINDOW_LOG+10:0] raise_above;
    logic [WINDOW_LOG+10:0] lower_below;
    logic signed [11:0]     level_high;
    logic signed [11:0]     level_low;

    // 256 + target +- hysteresis, at least 256 - 128 - 255 > -256, clipped at 0
    assign level_high = 12'sd256 + 12'(signed'(target)) + 12'(signed'({1'b0, HYSTERESIS}));
    assign level_low  = 12'sd256 + 12'(signed'(target)) - 12'(signed'({1'b0, HYSTERESIS}));

    // Compare 512·A with (256 + threshold)·W, which needs no division
    assign total       = agreements + (WINDOW_LOG+1)'(early == early_last);
    assign scaled      = {1'b0, total, 9'd0};
    assign raise_above = (level_high > 0) ? ((WINDOW_LOG+11)'(level_high) << WINDOW_LOG) : '0;
    assign lower_below = (level_low  > 0) ? ((WINDOW_LOG+11)'(level_low)  << WINDOW_LOG) : '0;

    // ------------------------------------------------------------------------
    // Strength, one code a window
    // ------------------------------------------------------------------------
    // A correlation above the target means too little loop gain, so the
    // strength goes up. The window restarts whenever the calibration is
    // frozen or loaded, so no window mixes decisions from either side.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            strength   <= STRENGTH_RESET;
            agreements <= '0;
            count      <= '0;
            early_last <= 1'b0;
            primed     <= 1'b0;
            stepped    <= 1'b0;
        end else begin
            stepped <= 1'b0;
            if (load || !enable) begin
                if (load)
                    strength <= load_strength;
                agreements <= '0;
                count      <= '0;
                primed     <= 1'b0;
            end else if (!primed) begin
                early_last <= early;
                primed     <= 1'b1;
            end else begin
                early_last <= early;
                if (count == (WINDOW_LOG+1)'(WINDOW - 1)) begin
                    count      <= '0;
                    agreements <= '0;
                    if (scaled > raise_above && strength != 3'd7) begin
                        strength <= strength + 3'd1;
                        stepped  <= 1'b1;
                    end else if (scaled < lower_below && strength != 3'd0) begin
                        strength <= strength - 3'd1;
                        stepped  <= 1'b1;
                    end
                end else begin
                    count      <= count + 1'b1;
                    agreements <= total;
                end
            end
        end
    end

endmodule
