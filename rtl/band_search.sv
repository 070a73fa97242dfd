// ============================================================================
// band_search.sv  -  band search and frequency acquisition by counting
// ============================================================================

`timescale 1ps/1fs

module band_search #(
    parameter int          SETTLE_PERIODS = 8,
    parameter int          WINDOW_PERIODS = 64,
    parameter int          QUIET_PERIODS  = 256,
    parameter logic [15:0] SLIP_GAIN      = 16'd6144,
    parameter logic [9:0]  ACQUIRE_STEP   = 10'd255,
    parameter logic [9:0]  SLIP_STEP      = 10'd32,
    parameter int          MEASURE_PERIODS = 400
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        search,
    input  logic        acquire,
    input  logic        slips,
    input  logic [20:0] fcw,
    input  logic [9:0]  div_count,
    input  logic [9:0]  difference,
    input  logic [4:0]  band,
    input  logic [19:0] level,
    input  logic [9:0]  band_step,
    output logic        load,
    output logic [4:0]  load_band,
    output logic [19:0] load_level,
    output logic        searched,
    output logic        quiet,
    output logic        measured,
    output logic [9:0]  measured_step,
    output logic [15:0] measured_lsb
);

    localparam logic [19:0] MIDDLE = {10'd512, 10'd512};

    // ------------------------------------------------------------------------
    // Binary search at modulus 8
    // ------------------------------------------------------------------------
    // Over WINDOW_PERIODS = 64 a DCO on target gives 8·N div_out edges,
    // which is fcw >> 13. A count above it means the band is too fast, and
    // the bit under test, which adds capacitance, is kept.
    logic [2:0]  bit_index;
    logic [4:0]  trial;
    logic [7:0]  timer;
    logic [9:0]  count_start;
    logic [9:0]  counted;
    logic        running;
    logic        counting;

    assign counted = div_count - count_start;

    // ------------------------------------------------------------------------
    // Fine LSB and band step of the found band
    // ------------------------------------------------------------------------
    // After the search the found band is counted over MEASURE_PERIODS at
    // fine 0 and 1023, and the band above it at fine 0. The counts go as
    // the frequency. The LSB is taken as a share of the target's period (in
    // units of 2^-26), whose count over the window is MEASURE_PERIODS fcw/8,
    // so it is 2^7 MEASURE_PERIODS fcw (fast - slow) / (1023 fast slow) with
    // fcw in units of 2^-16. The band step in LSBs is
    // 1023 (fast - next) slow / ((fast - slow) next). The counts are summed
    // from the divider count's step each period into 11 bits, because the
    // found band can run at 5.3 GHz at fine 0 (band 0 at ss_hot), where 400
    // periods hold 1060 edges at modulus 8. A 2 GHz band's fine span of
    // about 7 % is resolved to 4 %. Band 31 has no band above it and leaves
    // the band step as it was.
    logic        measuring;
    logic        computing;
    logic        dividing_measure;
    logic        divided;
    logic        phase;
    logic [1:0]  point;
    logic [9:0]  measure_timer;
    logic [10:0] count_fast;
    logic [10:0] count_slow;
    logic [10:0] count_next;
    logic [10:0] measure_count;
    logic [9:0]  count_last;
    logic [9:0]  step_count;
    logic [5:0]  measure_bit;
    logic [47:0] measure_numerator;
    logic [31:0] measure_divisor;
    logic [32:0] measure_rest;
    logic [32:0] measure_trial;
    logic [47:0] measure_quotient;
    logic [15:0] lsb_found;
    logic [47:0] lsb_numerator;
    logic [47:0] lsb_numerator_step;
    logic [31:0] lsb_divisor;
    logic [31:0] step_divisor;
    logic        usable;

    assign lsb_numerator      = 48'(count_fast - count_slow) * 48'(fcw) * 48'(MEASURE_PERIODS) << 7;
    assign lsb_divisor        = 32'd1023 * 32'(count_fast) * 32'(count_slow);
    assign lsb_numerator_step = 48'd1023 * 48'(count_fast - count_next) * 48'(count_slow);
    assign step_divisor       = 32'(count_fast - count_slow) * 32'(count_next);
    assign step_count         = div_count - count_last;
    assign measure_trial      = {measure_rest[31:0], measure_numerator[measure_bit]};
    assign usable             = (trial != 5'd31) && (count_slow != 11'd0) && (count_next != 11'd0)
                              && (count_fast > count_slow) && (count_fast > count_next);

    // ------------------------------------------------------------------------
    // Stepping on slips
    // ------------------------------------------------------------------------
    // The count difference is never cleared, so every slip is one reference
    // period of phase, and P periods between slips mean a frequency error of
    // 1/P. A slip with div_out ahead means the ring is fast and the fine code
    // rises by SLIP_GAIN/P, SLIP_GAIN being about one over the fine LSB (139
    // ppm in band 5 at tt). In the slower bands, whose LSB is finer, a step
    // falls short, and in the faster ones it overshoots by about 10 % at
    // most, so the error still shrinks at every step. Every step is capped by a
    // limit that halves whenever the slips turn round. The slip after a
    // step only starts the next interval, because the phase at the step was
    // arbitrary and the time to that slip says nothing of the new error.
    //
    // A slip is counted only when the difference has moved two counts from
    // its base, and the base then follows by one. A divider edge that sits
    // at the sampling edge toggles the difference by one count, which the
    // residue pattern of a word such as 15 + 31/64 does every period, and
    // that must not count as slips in both directions.
    logic [15:0] calm;
    logic [15:0] interval;
    logic        slip;
    logic        slip_up;
    logic [9:0]  base;
    logic [9:0]  offset;
    logic        was_acquiring;
    logic        was_slipping;
    logic        dividing;
    logic        stepping;
    logic        timed;
    logic        stepped;
    logic        last_up;
    logic [4:0]  division_bit;
    logic [16:0] remainder;
    logic [16:0] trial_remainder;
    logic [15:0] quotient;
    logic        going_up;
    logic [9:0]  cap;
    logic [9:0]  step;
    logic        too_fast;
    logic [4:0]  kept;
    logic [10:0] raised;
    logic [10:0] lowered;
    logic [10:0] wrapped_up;
    logic [10:0] wrapped_down;

    assign offset          = difference - base;
    assign slip_up         = !offset[9] && offset >= 10'd2;
    assign slip            = slip_up || (offset[9] && offset <= 10'h3FE);
    assign trial_remainder = {remainder[15:0], SLIP_GAIN[division_bit[3:0]]};
    assign step            = (quotient == 16'd0) ? 10'd1
                           : (quotient > {6'd0, cap}) ? cap : quotient[9:0];
    assign raised          = {1'b0, level[19:10]} + {1'b0, step};
    assign lowered         = {1'b0, level[19:10]} - {1'b0, step};
    assign wrapped_up      = raised - {1'b0, band_step};
    assign wrapped_down    = lowered + {1'b0, band_step};
    assign quiet           = (calm >= QUIET_PERIODS);
    assign too_fast        = (counted > {2'd0, fcw[20:13]});
    assign kept            = too_fast ? trial : trial & ~(5'd1 << bit_index);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bit_index     <= '0;
            trial         <= '0;
            timer         <= '0;
            count_start   <= '0;
            running       <= 1'b0;
            counting      <= 1'b0;
            searched      <= 1'b0;
            cap           <= ACQUIRE_STEP;
            calm          <= '0;
            interval      <= 16'd1;
            dividing      <= 1'b0;
            stepping      <= 1'b0;
            division_bit  <= '0;
            remainder     <= '0;
            quotient      <= '0;
            going_up      <= 1'b0;
            timed         <= 1'b0;
            stepped       <= 1'b0;
            last_up       <= 1'b0;
            was_acquiring <= 1'b0;
            was_slipping  <= 1'b0;
            base          <= '0;
            load          <= 1'b0;
            load_band     <= '0;
            load_level    <= MIDDLE;
            measuring        <= 1'b0;
            computing        <= 1'b0;
            dividing_measure <= 1'b0;
            divided          <= 1'b0;
            phase            <= 1'b0;
            point            <= '0;
            measure_timer    <= '0;
            count_fast       <= '0;
            count_slow       <= '0;
            count_next       <= '0;
            measure_count    <= '0;
            count_last       <= '0;
            measure_bit      <= '0;
            measure_numerator <= '0;
            measure_divisor  <= 32'd1;
            measure_rest     <= '0;
            measure_quotient <= '0;
            lsb_found        <= '0;
            measured         <= 1'b0;
            measured_step    <= '0;
            measured_lsb     <= '0;
        end else begin
            load          <= 1'b0;
            measured      <= 1'b0;
            stepping      <= 1'b0;
            was_acquiring <= acquire;
            was_slipping  <= slips;

            // Search
            if (!search) begin
                running          <= 1'b0;
                counting         <= 1'b0;
                searched         <= 1'b0;
                measuring        <= 1'b0;
                computing        <= 1'b0;
                dividing_measure <= 1'b0;
                divided          <= 1'b0;
                measure_timer    <= '0;
            end else if (!running && !searched && !measuring && !computing) begin
                running    <= 1'b1;
                counting   <= 1'b0;
                bit_index  <= 3'd4;
                trial      <= 5'b10000;
                timer      <= '0;
                load       <= 1'b1;
                load_band  <= 5'b10000;
                load_level <= MIDDLE;
            end else if (running) begin
                timer <= timer + 8'd1;
                if (!counting && timer == SETTLE_PERIODS - 1) begin
                    counting    <= 1'b1;
                    timer       <= '0;
                    count_start <= div_count;
                end else if (counting && timer == WINDOW_PERIODS - 1) begin
                    counting   <= 1'b0;
                    timer      <= '0;
                    load       <= 1'b1;
                    load_level <= MIDDLE;
                    if (bit_index == 3'd0) begin
                        running   <= 1'b0;
                        measuring <= 1'b1;
                        point     <= 2'd0;
                        trial     <= kept;
                        load_band <= kept;
                        load_level <= {10'd0, 10'd512};
                    end else begin
                        bit_index <= bit_index - 3'd1;
                        trial     <= kept | (5'd1 << (bit_index - 3'd1));
                        load_band <= kept | (5'd1 << (bit_index - 3'd1));
                    end
                end
            end else if (measuring) begin
                measure_timer <= measure_timer + 10'd1;
                count_last    <= div_count;
                if (counting)
                    measure_count <= measure_count + {1'b0, step_count};
                if (!counting && measure_timer == 10'(SETTLE_PERIODS - 1)) begin
                    counting      <= 1'b1;
                    measure_timer <= '0;
                    measure_count <= '0;
                end else if (counting && measure_timer == 10'(MEASURE_PERIODS)) begin
                    counting      <= 1'b0;
                    measure_timer <= '0;
                    load          <= 1'b1;
                    case (point)
                        2'd0: begin
                            count_fast <= measure_count;
                            point      <= 2'd1;
                            load_band  <= trial;
                            load_level <= {10'd1023, 10'd512};
                        end
                        2'd1: begin
                            count_slow <= measure_count;
                            point      <= 2'd2;
                            load_band  <= (trial == 5'd31) ? trial : trial + 5'd1;
                            load_level <= {10'd0, 10'd512};
                        end
                        default: begin
                            count_next <= measure_count;
                            measuring  <= 1'b0;
                            computing  <= 1'b1;
                            phase      <= 1'b0;
                            load_band  <= trial;
                            load_level <= MIDDLE;
                        end
                    endcase
                end
            end else if (computing) begin
                // The LSB, then the band step, each by a restoring division
                // of 48 steps, one quotient bit a period
                if (!dividing_measure && !divided) begin
                    dividing_measure <= 1'b1;
                    measure_bit      <= 6'd47;
                    measure_rest     <= '0;
                    measure_quotient <= '0;
                    measure_numerator <= phase ? lsb_numerator_step : lsb_numerator;
                    measure_divisor   <= phase ? step_divisor : lsb_divisor;
                end else if (dividing_measure) begin
                    if (measure_trial >= {1'b0, measure_divisor}) begin
                        measure_rest     <= measure_trial - {1'b0, measure_divisor};
                        measure_quotient <= {measure_quotient[46:0], 1'b1};
                    end else begin
                        measure_rest     <= measure_trial;
                        measure_quotient <= {measure_quotient[46:0], 1'b0};
                    end
                    if (measure_bit == 6'd0) begin
                        dividing_measure <= 1'b0;
                        divided          <= 1'b1;
                    end else begin
                        measure_bit <= measure_bit - 6'd1;
                    end
                end else if (!phase) begin
                    divided   <= 1'b0;
                    phase     <= 1'b1;
                    lsb_found <= (measure_quotient > 48'hFFFF) ? 16'hFFFF : measure_quotient[15:0];
                end else begin
                    divided       <= 1'b0;
                    computing     <= 1'b0;
                    searched      <= 1'b1;
                    measured      <= usable;
                    measured_lsb  <= lsb_found;
                    measured_step <= (measure_quotient > 48'd1023) ? 10'd1023 : measure_quotient[9:0];
                end
            end

            // Acquisition and slips
            if ((acquire && !was_acquiring) || (slips && !was_slipping))
                base <= difference;
            else if (slip)
                base <= slip_up ? base + 10'd1 : base - 10'd1;

            if ((acquire && !was_acquiring) || (slips && !was_slipping)) begin
                cap      <= acquire ? ACQUIRE_STEP : SLIP_STEP;
                calm     <= '0;
                dividing <= 1'b0;
                timed    <= 1'b0;
                stepped  <= 1'b0;
            end else if (!acquire && !slips) begin
                calm     <= '0;
                dividing <= 1'b0;
                timed    <= 1'b0;
            end else begin
                if (slip)
                    calm <= '0;
                else if (calm != 16'hFFFF)
                    calm <= calm + 16'd1;

                // Restoring division, one quotient bit a period
                if (slip && !dividing && !timed)
                    timed <= 1'b1;
                else if (slip && !dividing) begin
                    dividing     <= 1'b1;
                    division_bit <= 5'd15;
                    remainder    <= '0;
                    quotient     <= '0;
                    interval     <= calm + 16'd1;
                    going_up     <= slip_up;
                end else if (dividing) begin
                    if (trial_remainder >= {1'b0, interval}) begin
                        remainder <= trial_remainder - {1'b0, interval};
                        quotient  <= {quotient[14:0], 1'b1};
                    end else begin
                        remainder <= trial_remainder;
                        quotient  <= {quotient[14:0], 1'b0};
                    end
                    if (division_bit == 5'd0)
                        dividing <= 1'b0;
                    else
                        division_bit <= division_bit - 5'd1;
                end

                if (dividing && division_bit == 5'd0) begin
                    stepping <= 1'b1;
                    timed    <= 1'b0;
                end
            end

            // Step with the finished quotient
            if (stepping && (acquire || slips)) begin
                load     <= 1'b1;
                stepped  <= 1'b1;
                last_up  <= going_up;
                if (stepped && last_up != going_up && cap > 10'd1)
                    cap <= cap >> 1;
                if (going_up) begin
                    if (raised > 11'd1023 && band != 5'd31) begin
                        load_band  <= band + 5'd1;
                        load_level <= {wrapped_up[9:0], 10'd512};
                    end else begin
                        load_band  <= band;
                        load_level <= {(raised > 11'd1023) ? 10'd1023 : raised[9:0], 10'd512};
                    end
                end else begin
                    if (lowered[10] && band != 5'd0) begin
                        load_band  <= band - 5'd1;
                        load_level <= {wrapped_down[9:0], 10'd512};
                    end else begin
                        load_band  <= band;
                        load_level <= {lowered[10] ? 10'd0 : lowered[9:0], 10'd512};
                    end
                end
            end
        end
    end

endmodule
