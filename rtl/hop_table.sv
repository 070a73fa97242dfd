// ============================================================================
// hop_table.sv  -  stored settings and their drift-corrected recall
// ============================================================================

`timescale 1ps/1fs

module hop_table #(
    parameter logic [2:0] STRENGTH_PRESET = 3'd3,
    parameter logic [9:0] LOW_LIMIT       = 10'd64,
    parameter logic [9:0] HIGH_LIMIT      = 10'd960
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [2:0]  write_slot,
    input  logic [2:0]  write_field,
    input  logic [15:0] write_data,
    input  logic        hop,
    input  logic [2:0]  hop_slot,
    input  logic [4:0]  band,
    input  logic [19:0] level,
    input  logic [9:0]  band_step,
    input  logic [15:0] lsb,
    output logic        start,
    output logic [4:0]  hop_band,
    output logic [19:0] hop_level,
    output logic [15:0] hop_gain,
    output logic [20:0] hop_fcw,
    output logic [2:0]  hop_strength,
    output logic [9:0]  hop_band_step,
    output logic [15:0] hop_lsb,
    output logic [2:0]  current,
    output logic        busy
);

    // Fields
    localparam logic [2:0] FIELD_BAND      = 3'd0;
    localparam logic [2:0] FIELD_FINE      = 3'd1;
    localparam logic [2:0] FIELD_GAIN      = 3'd2;
    localparam logic [2:0] FIELD_FCW_HIGH  = 3'd3;
    localparam logic [2:0] FIELD_FCW_LOW   = 3'd4;
    localparam logic [2:0] FIELD_STRENGTH  = 3'd5;
    localparam logic [2:0] FIELD_BAND_STEP = 3'd6;
    localparam logic [2:0] FIELD_LSB       = 3'd7;

    logic [4:0]  stored_band      [0:7];
    logic [9:0]  stored_fine      [0:7];
    logic [15:0] stored_gain      [0:7];
    logic [20:0] stored_fcw       [0:7];
    logic [2:0]  stored_strength  [0:7];
    logic [9:0]  stored_band_step [0:7];
    logic [15:0] stored_lsb       [0:7];
    logic        current_valid;

    // ------------------------------------------------------------------------
    // Drift since storage
    // ------------------------------------------------------------------------
    // The drift is the move of the running codes from those stored for the
    // current setting, counted in fine LSBs across band steps of the band
    // step in use. Supply and temperature move every band by about the same
    // share of its frequency, so the drift is turned into that share by the
    // current band's fine LSB (a share of the period) and back into LSBs of
    // the new setting's band by its own stored LSB. Each setting stores the
    // band step and LSB that the band search counted in its band. The ratio
    // is taken by a restoring division of 32 steps, and the band is then
    // stepped by the new setting's band step until the fine code lies
    // inside band tracking's limits, so that tracking does not step again
    // in the first periods after the hop.
    localparam int NUMERATOR_BITS = 32;

    logic signed [5:0]  band_moved;
    logic signed [17:0] drift;
    logic        [11:0] drift_size;
    logic               busy_dividing;
    logic               stepping;
    logic               applying;
    logic        [2:0]  next_slot;
    logic               drift_down;
    logic        [NUMERATOR_BITS-1:0] numerator;
    logic        [15:0] divisor;
    logic        [16:0] remainder;
    logic        [16:0] trial_remainder;
    logic        [NUMERATOR_BITS-1:0] quotient;
    logic        [4:0]  division_bit;
    logic        [11:0] scaled;
    logic signed [14:0] target;
    logic        [4:0]  target_band;
    logic signed [14:0] span;

    assign band_moved = $signed({1'b0, band}) - $signed({1'b0, stored_band[current]});
    assign drift      = current_valid
                      ? band_moved * $signed({8'd0, band_step}) + $signed({8'd0, level[19:10]})
                        - $signed({8'd0, stored_fine[current]})
                      : 18'sd0;
    assign drift_size = (drift > 18'sd4095 || drift < -18'sd4095) ? 12'd4095
                      : drift[17] ? 12'(-drift) : drift[11:0];

    assign trial_remainder = {remainder[15:0], numerator[division_bit]};
    assign scaled          = (quotient > 4095) ? 12'd4095 : quotient[11:0];
    assign span            = $signed({5'd0, stored_band_step[next_slot]});
    assign busy            = busy_dividing || stepping || applying;

    // ------------------------------------------------------------------------
    // Storage and recall
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int slot = 0; slot < 8; slot++) begin
                stored_band[slot]      <= 5'd16;
                stored_fine[slot]      <= 10'd512;
                stored_gain[slot]      <= 16'd21288;
                stored_fcw[slot]       <= 21'h0FFC00;
                stored_strength[slot]  <= STRENGTH_PRESET;
                stored_band_step[slot] <= 10'd720;
                stored_lsb[slot]       <= 16'd0;
            end
            current_valid <= 1'b0;
            current       <= '0;
            start         <= 1'b0;
            busy_dividing <= 1'b0;
            stepping      <= 1'b0;
            applying      <= 1'b0;
            next_slot     <= '0;
            drift_down    <= 1'b0;
            numerator     <= '0;
            divisor       <= 16'd1;
            remainder     <= '0;
            quotient      <= '0;
            division_bit  <= '0;
            target        <= '0;
            target_band   <= 5'd16;
            hop_band      <= 5'd16;
            hop_level     <= {10'd512, 10'd512};
            hop_gain      <= 16'd21288;
            hop_fcw       <= 21'h0FFC00;
            hop_strength  <= STRENGTH_PRESET;
            hop_band_step <= 10'd720;
            hop_lsb       <= 16'd0;
        end else begin
            start    <= 1'b0;
            applying <= 1'b0;
            if (write) begin
                case (write_field)
                    FIELD_BAND:      stored_band[write_slot]       <= write_data[4:0];
                    FIELD_FINE:      stored_fine[write_slot]       <= write_data[9:0];
                    FIELD_GAIN:      stored_gain[write_slot]       <= write_data;
                    FIELD_FCW_HIGH:  stored_fcw[write_slot][20:16] <= write_data[4:0];
                    FIELD_FCW_LOW:   stored_fcw[write_slot][15:0]  <= write_data;
                    FIELD_STRENGTH:  stored_strength[write_slot]   <= write_data[2:0];
                    FIELD_BAND_STEP: stored_band_step[write_slot]  <= write_data[9:0];
                    FIELD_LSB:       stored_lsb[write_slot]        <= write_data;
                    default: ;
                endcase
            end

            // Request: the drift is taken now. Without an LSB for either
            // band the drift is carried over unscaled.
            if (hop && !busy) begin
                busy_dividing <= 1'b1;
                next_slot     <= hop_slot;
                drift_down    <= drift[17];
                if (lsb == 16'd0 || stored_lsb[hop_slot] == 16'd0) begin
                    numerator <= NUMERATOR_BITS'(drift_size);
                    divisor   <= 16'd1;
                end else begin
                    numerator <= NUMERATOR_BITS'(drift_size) * NUMERATOR_BITS'(lsb);
                    divisor   <= stored_lsb[hop_slot];
                end
                remainder     <= '0;
                quotient      <= '0;
                division_bit  <= 5'(NUMERATOR_BITS - 1);
            end else if (busy_dividing) begin
                if (trial_remainder >= {1'b0, divisor}) begin
                    remainder <= trial_remainder - {1'b0, divisor};
                    quotient  <= {quotient[NUMERATOR_BITS-2:0], 1'b1};
                end else begin
                    remainder <= trial_remainder;
                    quotient  <= {quotient[NUMERATOR_BITS-2:0], 1'b0};
                end
                if (division_bit == 5'd0) begin
                    busy_dividing <= 1'b0;
                    stepping      <= 1'b1;
                    target_band   <= stored_band[next_slot];
                    target        <= $signed({5'd0, stored_fine[next_slot]});
                end else begin
                    division_bit <= division_bit - 5'd1;
                end
            end

            // Scaled drift, then one band step a period
            if (stepping && !busy_dividing) begin
                if (quotient != '0) begin
                    target   <= drift_down ? target - $signed({3'd0, scaled})
                                           : target + $signed({3'd0, scaled});
                    quotient <= '0;
                end else if (target > $signed({5'd0, HIGH_LIMIT}) && target_band != 5'd31) begin
                    target_band <= target_band + 5'd1;
                    target      <= target - span;
                end else if (target < $signed({5'd0, LOW_LIMIT}) && target_band != 5'd0) begin
                    target_band <= target_band - 5'd1;
                    target      <= target + span;
                end else begin
                    stepping <= 1'b0;
                    applying <= 1'b1;
                end
            end

            // Recall with the scaled drift
            if (applying) begin
                start         <= 1'b1;
                current       <= next_slot;
                current_valid <= 1'b1;
                hop_band      <= target_band;
                hop_level     <= {(target > 15'sd1023) ? 10'd1023 : (target < 15'sd0) ? 10'd0
                                  : target[9:0], 10'd512};
                hop_gain      <= stored_gain[next_slot];
                hop_fcw       <= stored_fcw[next_slot];
                hop_strength  <= stored_strength[next_slot];
                hop_band_step <= stored_band_step[next_slot];
                hop_lsb       <= stored_lsb[next_slot];
            end
        end
    end

endmodule
