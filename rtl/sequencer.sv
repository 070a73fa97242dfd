// ============================================================================
// sequencer.sv  -  start-up, calibration, lock and recovery states
// ============================================================================

`timescale 1ps/1fs

module sequencer #(
    parameter int BIAS_PERIODS  = 500,
    parameter int CLOSE_PERIODS = 4096,
    parameter int CAL_PERIODS   = 4096,
    parameter int ACQ_TIMEOUT   = 4096,
    parameter int HOP_TIMEOUT   = 1024
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sw_ref_selected,
    input  logic        searched,
    input  logic        quiet,
    input  logic        slip,
    input  logic        balanced,
    input  logic        locked_detected,
    input  logic        lor,
    input  logic        cal_fail,
    input  logic        hop_start,
    input  logic [11:0] acq_periods,
    output logic [3:0]  state,
    output logic        bias_en,
    output logic        dco_en,
    output logic        sw_rst_n,
    output logic        sel,
    output logic        search,
    output logic        acquire,
    output logic        slips,
    output logic        closed,
    output logic        gear,
    output logic        calibrate,
    output logic        coarse,
    output logic        detect,
    output logic        track,
    output logic        arm,
    output logic        hop_allowed
);

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------
    localparam logic [3:0] SWITCH    = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] BAND      = 4'd2;
    localparam logic [3:0] FREQUENCY = 4'd3;
    localparam logic [3:0] CLOSE     = 4'd4;
    localparam logic [3:0] CALIBRATE = 4'd5;
    localparam logic [3:0] LOCK      = 4'd6;
    localparam logic [3:0] RUN       = 4'd7;
    localparam logic [3:0] HOP       = 4'd8;
    localparam logic [3:0] HOLD      = 4'd9;
    localparam logic [3:0] FAIL      = 4'd10;

    // Reference selected, from the clock switch
    logic selected_first;
    logic selected;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            selected_first <= 1'b0;
            selected       <= 1'b0;
        end else begin
            selected_first <= sw_ref_selected;
            selected       <= selected_first;
        end
    end

    // ------------------------------------------------------------------------
    // State machine
    // ------------------------------------------------------------------------
    // The clock switch stays in reset until it reports the reference
    // selected, and the ring starts only after that. A closed loop whose
    // decisions never balance within CLOSE_PERIODS goes on to calibration
    // all the same, because a DTC gain far from its value is one cause, and
    // only the LMS can correct it or flag it. Frequency acquisition ends in
    // FAIL after ACQ_TIMEOUT periods, so a ring that cannot reach its target
    // leaves a state that the status register shows. A hop that slips or
    // has not balanced its gear within HOP_TIMEOUT periods landed outside
    // the pull-in range, so it goes back to frequency acquisition with the
    // output on the reference, and returns to the loop only once lock is
    // declared again. A closed loop that slips keeps stepping its fine code,
    // because a supply or temperature ramp can outrun the drift gear for a
    // while. After a loss of lock the
    // output returns to the reference; after a loss of the reference it stays
    // on the held ring, which drifts only by its own drift.
    logic [15:0] timer;
    logic        calibrated;
    logic        switched;
    logic        lor_first;
    logic        lor_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lor_first <= 1'b0;
            lor_held  <= 1'b0;
        end else begin
            lor_first <= lor;
            lor_held  <= lor_first;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= SWITCH;
            timer      <= '0;
            calibrated <= 1'b0;
            switched   <= 1'b0;
        end else begin
            timer <= (timer != 16'hFFFF) ? timer + 16'd1 : timer;
            if (state >= FREQUENCY && state != HOLD && lor_held) begin
                state <= HOLD;
                timer <= '0;
            end else if (state >= CLOSE && state != HOLD && state != FAIL && cal_fail) begin
                state    <= FAIL;
                switched <= 1'b0;
            end else begin
                case (state)
                    SWITCH:
                        if (selected) begin
                            state <= BIAS;
                            timer <= '0;
                        end
                    BIAS:
                        if (timer >= BIAS_PERIODS - 1)
                            state <= BAND;
                    BAND:
                        if (searched) begin
                            state <= FREQUENCY;
                            timer <= '0;
                        end
                    FREQUENCY:
                        if (quiet) begin
                            state <= CLOSE;
                            timer <= '0;
                        end else if (timer >= ACQ_TIMEOUT - 1)
                            state <= FAIL;
                    CLOSE:
                        if (timer >= {4'd0, acq_periods} && quiet
                            && (balanced || timer >= CLOSE_PERIODS - 1)) begin
                            state <= calibrated ? LOCK : CALIBRATE;
                            timer <= '0;
                        end
                    CALIBRATE:
                        if (slip) begin
                            state <= CLOSE;
                            timer <= '0;
                        end else if (timer >= CAL_PERIODS - 1) begin
                            state      <= LOCK;
                            calibrated <= 1'b1;
                        end
                    LOCK:
                        if (slip) begin
                            state    <= CLOSE;
                            timer    <= '0;
                            switched <= 1'b0;
                        end else if (locked_detected) begin
                            state    <= RUN;
                            switched <= 1'b1;
                        end
                    RUN:
                        if (hop_start) begin
                            state <= HOP;
                            timer <= '0;
                        end else if (slip) begin
                            state    <= CLOSE;
                            timer    <= '0;
                            switched <= 1'b0;
                        end
                    HOP:
                        if (slip || timer >= HOP_TIMEOUT - 1) begin
                            state    <= FREQUENCY;
                            timer    <= '0;
                            switched <= 1'b0;
                        end else if (timer >= {4'd0, acq_periods} && balanced)
                            state <= LOCK;
                    HOLD:
                        if (!lor_held) begin
                            state <= CLOSE;
                            timer <= '0;
                        end
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Controls
    // ------------------------------------------------------------------------
    assign bias_en     = (state != SWITCH);
    assign dco_en      = (state >= BAND);
    assign sw_rst_n    = (state != SWITCH);
    assign sel         = switched;
    assign search      = (state == BAND);
    assign acquire     = (state == FREQUENCY);
    assign slips       = (state == CLOSE);
    assign closed      = (state >= CLOSE && state != HOLD);
    assign gear        = (state == CLOSE || state == HOP) && (timer < {4'd0, acq_periods} || !balanced);
    assign calibrate   = (state == CALIBRATE || state == LOCK || state == RUN);
    assign coarse      = (state == CALIBRATE && timer < CAL_PERIODS / 2);
    assign detect      = (state == LOCK || state == RUN);
    assign track       = (state == RUN);
    assign arm         = (state >= FREQUENCY);
    assign hop_allowed = (state == RUN);

endmodule
