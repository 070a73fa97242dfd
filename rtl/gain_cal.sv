// ============================================================================
// gain_cal.sv  -  hold strength from the decisions' dither correlation
// ============================================================================

`timescale 1ps/1fs

module gain_cal #(
    parameter int          WINDOW_LOG     = 13,
    parameter logic [7:0]  HYSTERESIS     = 8'd23,
    parameter logic [2:0]  STRENGTH_RESET = 3'd3,
    // Kp of codes 7 down to 0 in units of 2^-20, 9 bits each
    parameter logic [71:0] KP_LADDER      = {9'd275, 9'd235, 9'd189, 9'd151,
                                             9'd127, 9'd103, 9'd78,  9'd64}
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        load,
    input  logic [2:0]  load_strength,
    input  logic        early,
    input  logic        dither,           // sign registered with the codes, 1 raises code_d
    input  logic [2:0]  amplitude,        // dither in codes of code_d, 0 is off
    input  logic [20:0] fcw,
    input  logic [15:0] gain,
    input  logic [7:0]  target,           // loop gain in 1/1024
    output logic [2:0]  strength,
    output logic        stepped
);

    // ------------------------------------------------------------------------
    // Dither of the decided edge
    // ------------------------------------------------------------------------
    // The sign registered with the codes at edge k-1 is launched with them,
    // serves edge k, and meets the decision that the logic samples at edge
    // k+1, so it is held back by one cycle here.
    logic dither_decided;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dither_decided <= 1'b0;
        else
            dither_decided <= dither;
    end

    // ------------------------------------------------------------------------
    // Loop gain per decision
    // ------------------------------------------------------------------------
    // A dither of +-d codes on code_d alone moves the pair by +-d·s/2, and
    // the decisions follow it with E[b·s] = c = K·d·s/2. The loop gain is
    // a = K·Kp·T_ref/2 = c·Kp·N·(gain/128)/d, because T_ref/s = N·gain/128
    // once the LMS has settled. Each period adds +-Kp·N·gain to the sum,
    // so over W periods a = sum/(W·d·2^29) with Kp in 2^-20, N as fcw[20:10]
    // and gain as gain[15:4].
    localparam int WINDOW     = 1 << WINDOW_LOG;
    localparam int SCALE_BITS = 32;
    localparam int SUM_BITS   = SCALE_BITS + WINDOW_LOG + 2;

    logic [8:0]                 kp_code;
    logic [SCALE_BITS-1:0]      scale;
    logic                       follows;
    logic signed [SUM_BITS-1:0] sum;
    logic signed [SUM_BITS-1:0] total;
    logic [8:0]                 level_low;
    logic [8:0]                 level_high;
    logic signed [SUM_BITS-1:0] raise_below;
    logic signed [SUM_BITS-1:0] lower_above;
    logic [WINDOW_LOG:0]        count;
    logic [2:0]                 amplitude_held;
    logic                       restart;

    assign kp_code = KP_LADDER[9*strength +: 9];
    assign scale   = SCALE_BITS'(kp_code) * SCALE_BITS'(fcw[20:10]) * SCALE_BITS'(gain[15:4]);

    // b = +1 is late (early low), s = +1 raises code_d and delays div_dly
    assign follows = (!early) == dither_decided;
    assign total   = follows ? sum + SUM_BITS'(scale) : sum - SUM_BITS'(scale);

    // Thresholds (target -+ hysteresis)·d·W·2^19, the lower one held at 0
    assign level_low   = (target > HYSTERESIS) ? 9'(target) - 9'(HYSTERESIS) : 9'd0;
    assign level_high  = 9'(target) + 9'(HYSTERESIS);
    assign raise_below = (SUM_BITS'(level_low)  * SUM_BITS'(amplitude)) <<< (WINDOW_LOG + 19);
    assign lower_above = (SUM_BITS'(level_high) * SUM_BITS'(amplitude)) <<< (WINDOW_LOG + 19);

    // A change of the dither amplitude restarts the window like a freeze
    assign restart = load || !enable || amplitude == 3'd0 || amplitude != amplitude_held;

    // ------------------------------------------------------------------------
    // Strength, one code a window
    // ------------------------------------------------------------------------
    // A loop gain below the band raises the strength. The window restarts
    // whenever the calibration is frozen or loaded, and its first period
    // only primes the pipeline, so no window mixes either side of an event.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            strength       <= STRENGTH_RESET;
            sum            <= '0;
            count          <= '0;
            amplitude_held <= '0;
            stepped        <= 1'b0;
        end else begin
            stepped        <= 1'b0;
            amplitude_held <= amplitude;
            if (restart) begin
                if (load)
                    strength <= load_strength;
                sum   <= '0;
                count <= '0;
            end else if (count == (WINDOW_LOG+1)'(WINDOW)) begin
                count <= '0;
                sum   <= '0;
                if (total < raise_below && strength != 3'd7) begin
                    strength <= strength + 3'd1;
                    stepped  <= 1'b1;
                end else if (total > lower_above && strength != 3'd0) begin
                    strength <= strength - 3'd1;
                    stepped  <= 1'b1;
                end
            end else begin
                count <= count + 1'b1;
                if (count != '0)
                    sum <= total;
            end
        end
    end

endmodule
