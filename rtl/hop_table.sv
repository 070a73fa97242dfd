// ============================================================================
// hop_table.sv  -  stored settings and their drift-corrected recall
// ============================================================================

`timescale 1ps/1fs

module hop_table #(
    parameter logic [2:0] STRENGTH_PRESET = 3'd3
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
    output logic        start,
    output logic [4:0]  hop_band,
    output logic [19:0] hop_level,
    output logic [15:0] hop_gain,
    output logic [20:0] hop_fcw,
    output logic [2:0]  hop_strength,
    output logic [2:0]  current,
    output logic        busy
);

    // Fields
    localparam logic [2:0] FIELD_BAND     = 3'd0;
    localparam logic [2:0] FIELD_FINE     = 3'd1;
    localparam logic [2:0] FIELD_GAIN     = 3'd2;
    localparam logic [2:0] FIELD_FCW_HIGH = 3'd3;
    localparam logic [2:0] FIELD_FCW_LOW  = 3'd4;
    localparam logic [2:0] FIELD_STRENGTH = 3'd5;

    logic [4:0]  stored_band     [0:7];
    logic [9:0]  stored_fine     [0:7];
    logic [15:0] stored_gain     [0:7];
    logic [20:0] stored_fcw      [0:7];
    logic [2:0]  stored_strength [0:7];
    logic        current_valid;

    // ------------------------------------------------------------------------
    // Drift since storage
    // ------------------------------------------------------------------------
    // The drift is the move of the running codes from those stored for the
    // current setting, counted in fine LSBs across band steps. Supply and
    // temperature move every band by about the same share of its frequency,
    // and the ring's load in fine LSBs goes as one over the frequency, so the
    // drift is scaled by the ratio of the two frequency words before it is
    // added to the new setting's stored codes. The ratio is taken by a
    // restoring division of 21 steps, after which the hop starts.
    logic signed [5:0]  band_moved;
    logic signed [16:0] span;
    logic signed [16:0] drift;
    logic        [9:0]  drift_size;
    logic               busy_dividing;
    logic               applying;
    logic        [2:0]  next_slot;
    logic               drift_down;
    logic        [20:0] numerator;
    logic        [10:0] divisor;
    logic        [21:0] remainder;
    logic        [21:0] trial_remainder;
    logic        [20:0] quotient;
    logic        [4:0]  division_bit;
    logic        [9:0]  scaled;
    logic signed [16:0] target;
    logic        [4:0]  target_band;
    logic        [9:0]  target_fine;

    assign band_moved = $signed({1'b0, band}) - $signed({1'b0, stored_band[current]});
    assign span       = $signed({7'd0, band_step});
    assign drift      = current_valid
                      ? band_moved * span + $signed({7'd0, level[19:10]})
                        - $signed({7'd0, stored_fine[current]})
                      : 17'sd0;
    assign drift_size = (drift > 17'sd1023 || drift < -17'sd1023) ? 10'd1023
                      : drift[16] ? 10'(-drift) : drift[9:0];

    assign trial_remainder = {remainder[20:0], numerator[division_bit]};
    assign scaled          = (quotient > 21'd1023) ? 10'd1023 : quotient[9:0];
    assign target          = drift_down
                           ? $signed({7'd0, stored_fine[next_slot]}) - $signed({7'd0, scaled})
                           : $signed({7'd0, stored_fine[next_slot]}) + $signed({7'd0, scaled});
    assign busy            = busy_dividing || applying;

    always_comb begin
        target_band = stored_band[next_slot];
        target_fine = target[9:0];
        if (target > 17'sd1023) begin
            if (target_band != 5'd31 && target - span <= 17'sd1023) begin
                target_band = target_band + 5'd1;
                target_fine = 10'(target - span);
            end else begin
                target_fine = 10'd1023;
            end
        end else if (target < 17'sd0) begin
            if (target_band != 5'd0 && target + span >= 17'sd0) begin
                target_band = target_band - 5'd1;
                target_fine = 10'(target + span);
            end else begin
                target_fine = 10'd0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Storage and recall
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int slot = 0; slot < 8; slot++) begin
                stored_band[slot]     <= 5'd16;
                stored_fine[slot]     <= 10'd512;
                stored_gain[slot]     <= 16'd21288;
                stored_fcw[slot]      <= 21'h0FFC00;
                stored_strength[slot] <= STRENGTH_PRESET;
            end
            current_valid <= 1'b0;
            current       <= '0;
            start         <= 1'b0;
            busy_dividing <= 1'b0;
            applying      <= 1'b0;
            next_slot     <= '0;
            drift_down    <= 1'b0;
            numerator     <= '0;
            divisor       <= 11'd1;
            remainder     <= '0;
            quotient      <= '0;
            division_bit  <= '0;
            hop_band      <= 5'd16;
            hop_level     <= {10'd512, 10'd512};
            hop_gain      <= 16'd21288;
            hop_fcw       <= 21'h0FFC00;
            hop_strength  <= STRENGTH_PRESET;
        end else begin
            start    <= 1'b0;
            applying <= 1'b0;
            if (write) begin
                case (write_field)
                    FIELD_BAND:     stored_band[write_slot]       <= write_data[4:0];
                    FIELD_FINE:     stored_fine[write_slot]       <= write_data[9:0];
                    FIELD_GAIN:     stored_gain[write_slot]       <= write_data;
                    FIELD_FCW_HIGH: stored_fcw[write_slot][20:16] <= write_data[4:0];
                    FIELD_FCW_LOW:  stored_fcw[write_slot][15:0]  <= write_data;
                    FIELD_STRENGTH: stored_strength[write_slot]   <= write_data[2:0];
                    default: ;
                endcase
            end

            // Request: the drift is taken now
            if (hop && !busy) begin
                busy_dividing <= 1'b1;
                next_slot     <= hop_slot;
                drift_down    <= drift[16];
                numerator     <= drift_size * stored_fcw[current][20:10];
                divisor       <= stored_fcw[hop_slot][20:10];
                remainder     <= '0;
                quotient      <= '0;
                division_bit  <= 5'd20;
            end else if (busy_dividing) begin
                if (trial_remainder >= {11'd0, divisor}) begin
                    remainder <= trial_remainder - {11'd0, divisor};
                    quotient  <= {quotient[19:0], 1'b1};
                end else begin
                    remainder <= trial_remainder;
                    quotient  <= {quotient[19:0], 1'b0};
                end
                if (division_bit == 5'd0) begin
                    busy_dividing <= 1'b0;
                    applying      <= 1'b1;
                end else begin
                    division_bit <= division_bit - 5'd1;
                end
            end

            // Recall with the scaled drift
            if (applying) begin
                start         <= 1'b1;
                current       <= next_slot;
                current_valid <= 1'b1;
                hop_band      <= target_band;
                hop_level     <= {target_fine, 10'd512};
                hop_gain      <= stored_gain[next_slot];
                hop_fcw       <= stored_fcw[next_slot];
                hop_strength  <= stored_strength[next_slot];
            end
        end
    end

endmodule
