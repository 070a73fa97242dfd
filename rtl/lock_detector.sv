// ============================================================================
// lock_detector.sv  -  count difference, slips and lock
// ============================================================================

`timescale 1ps/1fs

module lock_detector #(
    parameter int LOCK_PERIODS   = 256,
    parameter int WINDOW         = 64,
    parameter int DECISION_LIMIT = 8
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
    output logic       one_sided,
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

    // Balance of the decisions over each window
    // The decisions are balanced when two windows in a row sum near zero and
    // change sign often, as in the bang-bang limit cycle. A phase error that
    // sweeps through zero once also sums near zero, but changes sign only
    // once. A change of the sequencer's state restarts the windows, so that
    // no balance seen before a hop or a loss of lock counts after it. The
    // sum limit of 8 in 64 keeps the mean of the acquisition gear's pair
    // within 1/8 of its step, so dropping the gear leaves a frequency error
    // that the hold strength can take. A window with more than three
    // quarters of its decisions one way marks a drift that the integrator
    // is not following.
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
            one_sided     <= 1'b0;
        end else if (restart) begin
            window_count  <= '0;
            decision_sum  <= '0;
            turns         <= '0;
            early_last    <= early;
            balanced_last <= 1'b0;
            balanced      <= 1'b0;
            one_sided     <= 1'b0;
        end else begin
            early_last <= early;
            if (window_count == WINDOW - 1) begin
                window_count  <= '0;
                decision_sum  <= '0;
                turns         <= '0;
                balanced_last <= (magnitude <= DECISION_LIMIT) && (turns >= WINDOW / 8);
                balanced      <= balanced_last && (magnitude <= DECISION_LIMIT) && (turns >= WINDOW / 8);
                one_sided     <= (magnitude > WINDOW / 2);
            end else begin
                window_count <= window_count + 8'd1;
                decision_sum <= early ? decision_sum + 9'd1 : decision_sum - 9'd1;
                if (early != early_last)
                    turns <= turns + 8'd1;
            end
        end
    end

    // Lock
    // Lock needs the count difference constant for LOCK_PERIODS and the
    // decisions balanced. Only a slip or a disable
    // clears it, because a loop that tracks a drift decides mostly one way.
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
            if (quiet >= LOCK_PERIODS && balanced)
                locked <= 1'b1;
        end
    end

endmodule
