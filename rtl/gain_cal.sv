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
    input  logic [7:0] target,
    output logic [2:0] strength,
    output logic       stepped
);

    // ------------------------------------------------------------------------
    // Agreements of successive decisions over a window
    // ------------------------------------------------------------------------
    // With A agreements in W = 2^WINDOW_LOG pairs the lag-one correlation is
    // (2A - W)/W. The target and the hysteresis are in units of 1/256 of
    // it, so the thresholds are W/2 + (target +- hysteresis)·W/512.
    localparam int WINDOW = 1 << WINDOW_LOG;

    logic [WINDOW_LOG:0]   agreements;
    logic [WINDOW_LOG:0]   total;
    logic [WINDOW_LOG:0]   count;
    logic                  early_last;
    logic                  primed;
    logic [WINDOW_LOG+9:0] scaled;
    logic [WINDOW_LOG+9:0] raise_above;
    logic [WINDOW_LOG+9:0] lower_below;
    logic [9:0]            target_high;
    logic [9:0]            target_low;

    assign target_high = {2'd0, target} + {2'd0, HYSTERESIS};
    assign target_low  = ({2'd0, target} > {2'd0, HYSTERESIS})
                       ? {2'd0, target} - {2'd0, HYSTERESIS} : 10'd0;

    // Compare 512·A with 256·W + threshold·W, which needs no division
    assign total       = agreements + (WINDOW_LOG+1)'(early == early_last);
    assign scaled      = {total, 9'd0};
    assign raise_above = ((WINDOW_LOG+10)'(WINDOW) << 8) + ((WINDOW_LOG+10)'(target_high) << WINDOW_LOG);
    assign lower_below = ((WINDOW_LOG+10)'(WINDOW) << 8) + ((WINDOW_LOG+10)'(target_low) << WINDOW_LOG);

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
