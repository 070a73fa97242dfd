// ============================================================================
// lock_detector.sv  -  count difference, slips and lock
// ============================================================================

`timescale 1ps/1fs

module lock_detector #(
    parameter int LOCK_PERIODS   = 256,
    parameter int WINDOW         = 64,
    parameter int DECISION_LIMIT = 8,
    parameter int LOCK_LIMIT     = 24,
    parameter int DRIFT_WINDOW   = 32,
    parameter int DRIFT_WINDOWS  = 4,
    parameter int DRIFT_ARM      = 28,
    parameter int DRIFT_HOLD     = 8,
    parameter int DRIFT_TURNS    = 4
) (
    input  logic       clk_ref,
    input  logic       div_out,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       early,
    output logic [9:0] div_count,
    output logic [9:0] difference,
    output logic       slip_up,
    output logic       slip_down,
    output logic       balanced,
    output logic       drift,
    output logic       locked
);

    // Gray count of div_out
    logic [9:0] div_binary;
    logic [9:0] div_gray;
    logic [9:0] div_next;

    assign div_next = div_binary + 10'd1;

    always_ff @(posedge div_out or negedge rst_n) begin
        if (!rst_n) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_next;
            div_gray   <= div_next ^ (div_next >> 1);
        end
    end

    // Sampled on the falling reference edge
    // A locked divider edge lies near the rising edge, half a period from the
    // sample, so a locked loop never moves the count difference. Only one bit
    // of the Gray count changes at a time, so a sample taken during a change
    // is off by one count at most.
    logic [9:0] gray_first;
    logic [9:0] gray_second;
    logic [9:0] ref_count;
    logic [9:0] difference_last;
    logic [9:0] change;

    function automatic logic [9:0] binary(input logic [9:0] gray);
        logic [9:0] value;
        value[9] = gray[9];
        for (int bit_index = 8; bit_index >= 0; bit_index--)
            value[bit_index] = value[bit_index + 1] ^ gray[bit_index];
        return value;
    endfunction

    assign div_count  = binary(gray_second);

    assign difference = div_count - ref_count;
    assign change     = difference - difference_last;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_first      <= '0;
            gray_second     <= '0;
            ref_count       <= '0;
            difference_last <= '0;
            slip_up         <= 1'b0;
            slip_down       <= 1'b0;
        end else begin
            gray_first      <= div_gray;
            gray_second     <= gray_first;
            ref_count       <= ref_count + 10'd1;
            difference_last <= difference;
            slip_up         <= (change != 10'd0) && !change[9];
            slip_down       <= change[9];
        end
    end

    // Balance of the decisions in the acquisition gear
    // In the gear the loop gain is near one and the decisions alternate in
    // the bang-bang limit cycle, so the gear is done when two windows in a
    // row sum near zero and change sign often. A phase error that sweeps
    // through zero once also sums near zero, but changes sign only once.
    // The sum limit of 8 in 64 keeps the mean of the gear's pair within 1/8
    // of its step, so dropping the gear leaves a frequency error that the
    // hold strength can take. A change of the sequencer's state restarts
    // the windows, so that nothing seen before a hop or a loss of lock
    // counts after it.
    logic [7:0] window_count;
    logic [8:0] decision_sum;
    logic [8:0] magnitude;
    logic [7:0] turns;
    logic       early_last;
    logic       balanced_last;

    assign magnitude = decision_sum[8] ? -decision_sum : decision_sum;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            window_count  <= '0;
            decision_sum  <= '0;
            turns         <= '0;
            early_last    <= 1'b0;
            balanced_last <= 1'b0;
            balanced      <= 1'b0;
        end else if (restart) begin
            window_count  <= '0;
            decision_sum  <= '0;
            turns         <= '0;
            early_last    <= early;
            balanced_last <= 1'b0;
            balanced      <= 1'b0;
        end else begin
            early_last <= early;
            if (window_count == WINDOW - 1) begin
                window_count  <= '0;
                decision_sum  <= '0;
                turns         <= '0;
                balanced_last <= (magnitude <= DECISION_LIMIT) && (turns >= WINDOW / 8);
                balanced      <= balanced_last && (magnitude <= DECISION_LIMIT) && (turns >= WINDOW / 8);
            end else begin
                window_count <= window_count + 8'd1;
                decision_sum <= early ? decision_sum + 9'd1 : decision_sum - 9'd1;
                if (early != early_last)
                    turns <= turns + 8'd1;
            end
        end
    end

    // Phase test at the hold strength
    // At the hold strength the loop gain is about 0.1, and the decisions
    // are nearly independent under the ring's own wander, so they do not
    // alternate. The test bounds the running sum of the decisions inside
    // each window instead. In the model's transfer records at every setting
    // and corner the greatest excursion in a 64-period window was 20 (the
    // model notes), against LOCK_LIMIT = 24. A window that stays within 24
    // holds a mean frequency error of at most 0.19 Kp, about 30 ppm at
    // 4 GHz, so the test never passes a loop off by 0.1 %. The window must
    // also hold at least WINDOW / 8 changes of sign. Decisions correlated
    // by 0.14 at most, as those records show, change sign about 27 times in
    // 63 with a spread of 4, so this bounds the lag-one correlation near
    // 0.75 and does not assume alternation. It fails a loop that follows
    // the sawtooth of a fractional error the DTC does not cancel, which
    // decides in long runs.
    localparam int RUN_BITS = $clog2(WINDOW) + 2;

    logic signed [RUN_BITS-1:0] running_sum;
    logic signed [RUN_BITS-1:0] running_next;
    logic                       window_held;
    logic                       steady_last;
    logic                       steady;

    assign running_next = early ? running_sum + 1'sd1 : running_sum - 1'sd1;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            running_sum <= '0;
            window_held <= 1'b1;
            steady_last <= 1'b0;
            steady      <= 1'b0;
        end else if (restart) begin
            running_sum <= '0;
            window_held <= 1'b1;
            steady_last <= 1'b0;
            steady      <= 1'b0;
        end else if (window_count == WINDOW - 1) begin
            running_sum <= '0;
            window_held <= 1'b1;
            steady_last <= window_held && (turns >= WINDOW / 8);
            steady      <= steady_last && window_held && (turns >= WINDOW / 8);
        end else begin
            running_sum <= running_next;
            if (running_next > LOCK_LIMIT || running_next < -LOCK_LIMIT)
                window_held <= 1'b0;
        end
    end

    // Sustained drift
    // Runs of decisions one way are the loop's normal state under its own
    // wander, so a single one-sided window says nothing. The drift flag
    // needs DRIFT_WINDOWS windows in a row, each with at least DRIFT_ARM of
    // the DRIFT_WINDOW sums one way and all the same way. It stays up
    // through the overshoot that follows, whichever way the decisions then
    // run, and drops only at a window that sums within DRIFT_HOLD with at
    // least DRIFT_TURNS changes of sign. A flag that dropped at each
    // reversal would leave the overshoot to the hold shift, and the swing
    // would grow from one drift window to the next.
    localparam int DRIFT_BITS = $clog2(DRIFT_WINDOW) + 2;

    logic [DRIFT_BITS-1:0]        drift_count;
    logic signed [DRIFT_BITS-1:0] drift_sum;
    logic signed [DRIFT_BITS-1:0] drift_total;
    logic [DRIFT_BITS-1:0]        drift_turns;
    logic [3:0]                   drift_run;
    logic                         drift_up;
    logic                         drift_last;
    logic                         window_up;
    logic                         window_strong;
    logic                         window_settled;

    assign drift_total    = early ? drift_sum + 1'sd1 : drift_sum - 1'sd1;
    assign window_up      = !drift_total[DRIFT_BITS-1];
    assign window_strong  = window_up ? (drift_total >= DRIFT_ARM) : (-drift_total >= DRIFT_ARM);
    assign window_settled = (drift_total <= DRIFT_HOLD) && (-drift_total <= DRIFT_HOLD)
                          && (drift_turns >= DRIFT_TURNS);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            drift_count <= '0;
            drift_sum   <= '0;
            drift_turns <= '0;
            drift_run   <= '0;
            drift_up    <= 1'b0;
            drift_last  <= 1'b0;
            drift       <= 1'b0;
        end else if (restart) begin
            drift_count <= '0;
            drift_sum   <= '0;
            drift_turns <= '0;
            drift_run   <= '0;
            drift_up    <= 1'b0;
            drift_last  <= early;
            drift       <= 1'b0;
        end else begin
            drift_last <= early;
            if (drift_count == DRIFT_BITS'(DRIFT_WINDOW - 1)) begin
                drift_count <= '0;
                drift_sum   <= '0;
                drift_turns <= '0;
                if (drift) begin
                    if (window_settled) begin
                        drift     <= 1'b0;
                        drift_run <= '0;
                    end
                end else if (window_strong) begin
                    drift_up  <= window_up;
                    drift_run <= (drift_run != 4'd0 && window_up == drift_up) ? drift_run + 4'd1 : 4'd1;
                    if (drift_run == 4'(DRIFT_WINDOWS - 1) && window_up == drift_up)
                        drift <= 1'b1;
                end else begin
                    drift_run <= '0;
                end
            end else begin
                drift_count <= drift_count + 1'b1;
                drift_sum   <= drift_total;
                if (early != drift_last)
                    drift_turns <= drift_turns + 1'b1;
            end
        end
    end

    // Lock
    // Lock needs the count difference constant for LOCK_PERIODS and two
    // windows in a row that pass the phase test. Only a slip or a disable clears it, because a loop
    // that tracks a drift decides mostly one way.
    logic [15:0] quiet;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            quiet  <= '0;
            locked <= 1'b0;
        end else if (!enable || slip_up || slip_down) begin
            quiet  <= '0;
            locked <= 1'b0;
        end else begin
            if (quiet != 16'hFFFF)
                quiet <= quiet + 16'd1;
            if (quiet >= LOCK_PERIODS && steady)
                locked <= 1'b1;
        end
    end

endmodule
