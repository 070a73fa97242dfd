// ============================================================================
// parterre_control.sv  -  loop logic top with sequencer and register bus
// ============================================================================

`timescale 1ps/1fs

module parterre_control #(
    parameter logic [20:0] FCW            = 21'h0FFC00,
    parameter logic [15:0] DTC_GAIN       = 16'd21288,
    parameter logic [15:0] GAIN_MIN       = 16'd6400,
    parameter logic [15:0] GAIN_MAX       = 16'd65408,
    parameter logic [2:0]  PROP_STR       = 3'd3,
    parameter logic [3:0]  SHIFT          = 4'd7,
    parameter logic [3:0]  ACQ_SHIFT      = 4'd4,
    parameter logic [3:0]  DRIFT_SHIFT    = 4'd3,
    parameter logic [3:0]  HOP_SHIFT      = 4'd1,
    parameter logic [7:0]  CAL_TARGET     = 8'd128,
    parameter bit          CAL_ENABLE     = 1'b1,
    parameter int          CAL_WINDOW_LOG = 13,
    parameter logic [7:0]  CAL_HYSTERESIS = 8'd23,
    parameter logic [2:0]  CAL_AMPLITUDE  = 3'd1,
    parameter logic [71:0] KP_LADDER      = {9'd275, 9'd235, 9'd189, 9'd151,
                                             9'd127, 9'd103, 9'd78,  9'd64},
    parameter logic [3:0]  LMS_SHIFT      = 4'd2,
    parameter logic [11:0] ACQ_PERIODS    = 12'd64,
    parameter logic [9:0]  BAND_STEP      = 10'd768,
    parameter int          BIAS_PERIODS   = 500,
    parameter int          CLOSE_PERIODS  = 4096,
    parameter int          CAL_PERIODS    = 4096,
    parameter int          ACQ_TIMEOUT    = 4096,
    parameter int          HOP_TIMEOUT    = 1024,
    parameter logic [15:0] PHASE_PRESET   = 16'd0,
    parameter int          MOD_LEAD       = 2
) (
    input  logic        clk_ref,
    input  logic        div_out,
    input  logic        rst_n,
    input  logic        early,
    input  logic        sw_ref_selected,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        wr,
    output logic [4:0]  band,
    output logic [9:0]  fine,
    output logic        fine_dither,
    output logic [2:0]  prop_str,
    output logic        gear,
    output logic        prop_freeze,
    output logic [8:0]  code_r,
    output logic [8:0]  code_d,
    output logic [4:0]  mod,
    output logic        bias_en,
    output logic        dco_en,
    output logic        sw_rst_n,
    output logic        sel,
    output logic        locked,
    output logic        cal_fail,
    output logic        lor,
    output logic [15:0] rdata
);

    // ------------------------------------------------------------------------
    // Register bus
    // ------------------------------------------------------------------------
    logic [3:0]  state;
    logic        hop_allowed;
    logic        hop_busy;
    logic [4:0]  band_now;
    logic [19:0] level;
    logic [9:0]  next_fine;
    logic [15:0] gain;
    logic        detected;
    logic        gain_failed;
    logic [9:0]  div_count;
    logic [9:0]  count_difference;

    logic [20:0] fcw_word;
    logic        fcw_write;
    logic        gain_write;
    logic [15:0] gain_word;
    logic [2:0]  lock_str;
    logic        strength_write;
    logic [2:0]  strength;
    logic [3:0]  lock_shift;
    logic [3:0]  acq_shift;
    logic [3:0]  drift_shift;
    logic [3:0]  hop_shift;
    logic [7:0]  cal_target;
    logic        cal_enable;
    logic [2:0]  cal_amplitude;
    logic        acquisition_gear;
    logic        drift_gear;
    logic [3:0]  lms_shift;
    logic        lms_enable;
    logic [11:0] acq_periods;
    logic [9:0]  band_step_word;
    logic        band_step_write;
    logic [9:0]  band_step;
    logic [15:0] lsb;
    logic        hop_request;
    logic [2:0]  hop_slot;
    logic        table_write;
    logic [2:0]  table_slot;
    logic [2:0]  table_field;
    logic [15:0] table_data;
    logic        refused;

    registers #(
        .FCW           (FCW),
        .DTC_GAIN      (DTC_GAIN),
        .GAIN_MIN      (GAIN_MIN),
        .GAIN_MAX      (GAIN_MAX),
        .PROP_STR      (PROP_STR),
        .SHIFT         (SHIFT),
        .ACQ_SHIFT     (ACQ_SHIFT),
        .DRIFT_SHIFT   (DRIFT_SHIFT),
        .HOP_SHIFT     (HOP_SHIFT),
        .CAL_TARGET    (CAL_TARGET),
        .CAL_ENABLE    (CAL_ENABLE),
        .CAL_AMPLITUDE (CAL_AMPLITUDE),
        .LMS_SHIFT     (LMS_SHIFT),
        .ACQ_PERIODS   (ACQ_PERIODS),
        .BAND_STEP     (BAND_STEP)
    ) u_registers (
        .clk              (clk_ref),
        .rst_n            (rst_n),
        .addr             (addr),
        .wdata            (wdata),
        .wr               (wr),
        .rdata            (rdata),
        .state            (state),
        .locked           (locked),
        .cal_fail         (gain_failed),
        .lor              (lor),
        .hop_allowed      (hop_allowed && !hop_busy),
        .band             (band_now),
        .fine             (next_fine),
        .gain             (gain),
        .count_difference (count_difference),
        .strength_now     (strength),
        .gear             (acquisition_gear),
        .drift            (drift_gear),
        .band_step_now    (band_step),
        .lsb_now          (lsb),
        .fcw              (fcw_word),
        .fcw_write        (fcw_write),
        .gain_write       (gain_write),
        .gain_word        (gain_word),
        .prop_str         (lock_str),
        .strength_write   (strength_write),
        .shift            (lock_shift),
        .acq_shift        (acq_shift),
        .drift_shift      (drift_shift),
        .hop_shift        (hop_shift),
        .cal_target       (cal_target),
        .cal_enable       (cal_enable),
        .cal_amplitude    (cal_amplitude),
        .lms_shift        (lms_shift),
        .lms_enable       (lms_enable),
        .acq_periods      (acq_periods),
        .band_step        (band_step_word),
        .band_step_write  (band_step_write),
        .hop              (hop_request),
        .hop_slot         (hop_slot),
        .table_write      (table_write),
        .table_slot       (table_slot),
        .table_field      (table_field),
        .table_data       (table_data),
        .refused          (refused)
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic slip_up;
    logic slip_down;
    logic balanced;
    logic drift;
    logic searched;
    logic quiet;
    logic hop_start;
    logic lor_flag;
    logic bias_on;
    logic dco_on;
    logic switch_released;
    logic select_loop;
    logic search;
    logic acquire;
    logic slips;
    logic closed;
    logic calibrate;
    logic coarse;
    logic detect;
    logic track;
    logic arm;

    sequencer #(
        .BIAS_PERIODS  (BIAS_PERIODS),
        .CLOSE_PERIODS (CLOSE_PERIODS),
        .CAL_PERIODS   (CAL_PERIODS),
        .ACQ_TIMEOUT   (ACQ_TIMEOUT),
        .HOP_TIMEOUT   (HOP_TIMEOUT)
    ) u_sequencer (
        .clk             (clk_ref),
        .rst_n           (rst_n),
        .sw_ref_selected (sw_ref_selected),
        .searched        (searched),
        .quiet           (quiet),
        .slip            (slip_up || slip_down),
        .balanced        (balanced),
        .locked_detected (detected),
        .lor             (lor_flag),
        .cal_fail        (gain_failed),
        .hop_start       (hop_start),
        .acq_periods     (acq_periods),
        .state           (state),
        .bias_en         (bias_on),
        .dco_en          (dco_on),
        .sw_rst_n        (switch_released),
        .sel             (select_loop),
        .search          (search),
        .acquire         (acquire),
        .slips           (slips),
        .closed          (closed),
        .gear            (acquisition_gear),
        .calibrate       (calibrate),
        .coarse          (coarse),
        .detect          (detect),
        .track           (track),
        .arm             (arm),
        .hop_allowed     (hop_allowed)
    );

    // ------------------------------------------------------------------------
    // Counting, lock and reference watchdog
    // ------------------------------------------------------------------------
    logic [3:0] state_last;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            state_last <= '0;
        else
            state_last <= state;
    end

    logic track_load;
    logic track_gear;

    lock_detector u_lock_detector (
        .clk_ref    (clk_ref),
        .div_out    (div_out),
        .rst_n      (rst_n),
        .enable     (detect),
        .restart    (state != state_last || track_load),
        .early      (early),
        .div_count  (div_count),
        .difference (count_difference),
        .slip_up    (slip_up),
        .slip_down  (slip_down),
        .balanced   (balanced),
        .drift      (drift),
        .locked     (detected)
    );

    ref_watchdog u_watchdog (
        .clk_ref (clk_ref),
        .div_out (div_out),
        .rst_n   (rst_n),
        .arm     (arm),
        .lor     (lor_flag)
    );

    // ------------------------------------------------------------------------
    // Hop table and its pipeline
    // ------------------------------------------------------------------------
    // hop_start is the edge F at which the new frequency word reaches the
    // accumulator. Its first modulus is registered at F+2 and launched at
    // F+2.5, captured by the divider at F+3 and sets the cycle from F+4 to
    // F+5. The band and fine codes reach the ring at F+4.5, inside that
    // cycle, so its first half runs at the old frequency. That cycle
    // therefore takes the mean of the old and new moduli. The gain follows
    // at F+3, so the codes that serve F+5 are the first with the new gain.
    logic [4:0]  hop_band;
    logic [19:0] hop_level;
    logic [15:0] hop_gain;
    logic [20:0] hop_fcw;
    logic [2:0]  hop_strength;
    logic [9:0]  hop_band_step;
    logic [15:0] hop_lsb;
    logic [2:0]  hop_phase;

    hop_table #(
        .STRENGTH_PRESET (PROP_STR)
    ) u_hop_table (
        .clk          (clk_ref),
        .rst_n        (rst_n),
        .write        (table_write),
        .write_slot   (table_slot),
        .write_field  (table_field),
        .write_data   (table_data),
        .hop          (hop_request),
        .hop_slot     (hop_slot),
        .band         (band_now),
        .level        (level),
        .band_step    (band_step),
        .lsb          (lsb),
        .start        (hop_start),
        .hop_band     (hop_band),
        .hop_level    (hop_level),
        .hop_gain     (hop_gain),
        .hop_fcw      (hop_fcw),
        .hop_strength (hop_strength),
        .hop_band_step (hop_band_step),
        .hop_lsb      (hop_lsb),
        .current      (),
        .busy         (hop_busy)
    );

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            hop_phase <= '0;
        else if (hop_start)
            hop_phase <= 3'd1;
        else if (hop_phase != 3'd0)
            hop_phase <= (hop_phase == 3'd4) ? 3'd0 : hop_phase + 3'd1;
    end

    // ------------------------------------------------------------------------
    // Frequency word and DTC codes
    // ------------------------------------------------------------------------
    logic [20:0] fcw_active;
    logic [4:0]  modulus;
    logic [4:0]  modulus_aligned;
    logic [5:0]  modulus_sum;
    logic [15:0] residue;
    logic [8:0]  next_code_r;
    logic [8:0]  next_code_d;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            fcw_active <= FCW;
        else if (hop_start)
            fcw_active <= hop_fcw;
        else if (fcw_write)
            fcw_active <= fcw_word;
    end

    fcw_accumulator #(
        .MOD_LEAD       (MOD_LEAD),
        .PHASE_PRESET   (PHASE_PRESET),
        .MODULUS_PRESET (FCW[20:16])
    ) u_accumulator (
        .clk     (clk_ref),
        .rst_n   (rst_n),
        .fcw     (fcw_active),
        .modulus (modulus),
        .residue (residue)
    );

    // An integer word leaves the residue constant, so its decisions carry
    // nothing of the gain, and the LMS holds.
    lms_gain #(
        .GAIN_MIN    (GAIN_MIN),
        .GAIN_MAX    (GAIN_MAX),
        .GAIN_PRESET (DTC_GAIN)
    ) u_lms (
        .clk          (clk_ref),
        .rst_n        (rst_n),
        .enable       (calibrate && lms_enable && fcw_active[15:0] != 16'd0),
        .load         (gain_write || hop_phase == 3'd3),
        .load_gain    ((hop_phase == 3'd3) ? hop_gain : gain_word),
        .early        (early),
        .residue_high (residue[15]),
        .step_shift   (coarse ? lms_shift + 4'd2 : lms_shift),
        .gain         (gain),
        .cal_fail     (gain_failed)
    );

    dtc_control u_dtc_control (
        .clk     (clk_ref),
        .rst_n   (rst_n),
        .residue (residue),
        .gain    (gain),
        .code_r  (next_code_r),
        .code_d  (next_code_d)
    );

    // Dither sign, one new bit a period from x^23 + x^18 + 1, registered
    // with the codes of dtc_control
    logic [22:0] lfsr;
    logic [9:0]  dither_raised;
    logic [9:0]  dither_lowered;
    logic [8:0]  dithered_code_d;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            lfsr <= 23'h2B4C1D;
        else
            lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
    end

    assign dither_raised   = {1'b0, next_code_d} + 10'(cal_amplitude);
    assign dither_lowered  = {1'b0, next_code_d} - 10'(cal_amplitude);
    assign dithered_code_d = lfsr[0] ? (dither_raised[9] ? 9'd511 : dither_raised[8:0])
                                     : (dither_lowered[9] ? 9'd0 : dither_lowered[8:0]);

    // Match the register in dtc_control
    assign modulus_sum = {1'b0, modulus} + {1'b0, modulus_aligned} + 6'd1;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            modulus_aligned <= FCW[20:16];
        else if (hop_phase == 3'd2)
            modulus_aligned <= modulus_sum[5:1];
        else
            modulus_aligned <= modulus;
    end

    // ------------------------------------------------------------------------
    // Band and fine code
    // ------------------------------------------------------------------------
    logic        band_measured;
    logic [9:0]  measured_step;
    logic [15:0] measured_lsb;
    logic        search_load;
    logic [4:0]  search_band;
    logic [19:0] search_level;
    logic [4:0]  track_band;
    logic [19:0] track_level;
    logic        load;
    logic [4:0]  load_band;
    logic [19:0] load_level;

    band_search u_band_search (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .search     (search),
        .acquire    (acquire),
        .slips      (slips),
        .fcw        (fcw_active),
        .div_count  (div_count),
        .difference (count_difference),
        .band       (band_now),
        .level      (level),
        .band_step  (band_step),
        .load       (search_load),
        .load_band  (search_band),
        .load_level (search_level),
        .searched   (searched),
        .quiet      (quiet),
        .measured      (band_measured),
        .measured_step (measured_step),
        .measured_lsb  (measured_lsb)
    );

    // Band step and fine LSB in use
    // The band search's counts set them after a cold start, a hop loads the
    // new setting's stored pair, and a write of the band step register
    // overrides the step.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            band_step <= BAND_STEP;
            lsb       <= '0;
        end else if (band_step_write) begin
            band_step <= band_step_word;
        end else if (hop_phase == 3'd4) begin
            band_step <= hop_band_step;
            lsb       <= hop_lsb;
        end else if (band_measured) begin
            band_step <= measured_step;
            lsb       <= measured_lsb;
        end
    end

    band_tracking u_band_tracking (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .enable     (track && hop_phase == 3'd0),
        .band       (band_now),
        .level      (level),
        .band_step  (band_step),
        .load       (track_load),
        .load_band  (track_band),
        .load_level (track_level)
    );

    // Gear after a tracking step
    // A counted band step can be off by a few percent, which moves the ring
    // by up to about 0.1 %, more than the hold strength can take. The step
    // is therefore taken like a hop, in the gear at the hop shift, until the
    // decisions balance again after at least acq_periods.
    logic [11:0] track_timer;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            track_gear  <= 1'b0;
            track_timer <= '0;
        end else if (track_load) begin
            track_gear  <= 1'b1;
            track_timer <= '0;
        end else if (track_gear) begin
            if (track_timer != 12'hFFF)
                track_timer <= track_timer + 12'd1;
            if (!track || (track_timer >= acq_periods && balanced))
                track_gear <= 1'b0;
        end
    end

    // Loads, the hop first
    always_comb begin
        load       = 1'b1;
        load_band  = band_now;
        load_level = level;
        if (hop_phase == 3'd4) begin
            load_band  = hop_band;
            load_level = hop_level;
        end else if (search_load) begin
            load_band  = search_band;
            load_level = search_level;
        end else if (track_load) begin
            load_band  = track_band;
            load_level = track_level;
        end else begin
            load = 1'b0;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            band_now <= 5'd16;
        else if (load)
            band_now <= load_band;
    end

    // ------------------------------------------------------------------------
    // Drift gear and loop-gain calibration
    // ------------------------------------------------------------------------
    // While running, the lock detector's drift flag drops the integrator to
    // DRIFT_SHIFT, fast enough for a 5 % supply ramp over 100 us in every
    // band, and adds the gear's proportional leg. The integral gain rises
    // sixteen times, and without the larger proportional step the loop
    // would ring with a phase swing of about a nanosecond. The hold shift
    // and strength return when the flag drops. A hop's gear takes
    // the faster HOP_SHIFT, so that the integral path pulls in a landing a
    // few tenths of a percent off before the phase has run a reference
    // period and slipped.
    localparam logic [3:0] HOP_STATE = 4'd8;

    logic [3:0] integral_shift;

    assign drift_gear = track && drift;

    always_comb begin
        if ((acquisition_gear && state == HOP_STATE) || track_gear)
            integral_shift = hop_shift;
        else if (acquisition_gear)
            integral_shift = acq_shift;
        else if (drift_gear)
            integral_shift = drift_shift;
        else
            integral_shift = lock_shift;
    end

    // The hold strength is calibrated only in LOCK and RUN, after the LMS has
    // set the gain word, which the loop-gain estimate takes as the pair's
    // step. A hop loads the setting's stored strength.
    gain_cal #(
        .WINDOW_LOG     (CAL_WINDOW_LOG),
        .HYSTERESIS     (CAL_HYSTERESIS),
        .STRENGTH_RESET (PROP_STR),
        .KP_LADDER      (KP_LADDER)
    ) u_gain_cal (
        .clk           (clk_ref),
        .rst_n         (rst_n),
        .enable        (cal_enable && detect && !drift_gear && !track_gear && !lor_flag
                        && hop_phase == 3'd0),
        .load          (strength_write || hop_phase == 3'd4),
        .load_strength ((hop_phase == 3'd4) ? hop_strength : lock_str),
        .early         (early),
        .dither        (lfsr[0]),
        .amplitude     (cal_amplitude),
        .fcw           (fcw_active),
        .gain          (gain),
        .target        (cal_target),
        .strength      (strength),
        .stepped       ()
    );

    // The integral path holds while the loop is open or the reference is lost.
    logic next_dither;

    loop_integrator u_integrator (
        .clk             (clk_ref),
        .rst_n           (rst_n),
        .early           (early),
        .shift           (integral_shift),
        .preset          (10'd512),
        .preset_fraction (10'd512),
        .dither          (1'b1),
        .hold            (!closed),
        .load            (load),
        .load_level      (load_level),
        .level_now       (level),
        .fine            (next_fine),
        .fine_dither     (next_dither)
    );

    // ------------------------------------------------------------------------
    // Launch on the falling edge
    // ------------------------------------------------------------------------
    // Every code, the modulus and the controls change half a period away
    // from the reference edge. During band search the divider counts at
    // modulus 8.
    logic open_launched;
    logic locked_launched;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            band          <= 5'd16;
            fine          <= 10'd512;
            fine_dither   <= 1'b0;
            prop_str      <= PROP_STR;
            gear          <= 1'b0;
            code_r        <= 9'd256;
            code_d        <= 9'd255;
            mod           <= 5'd8;
            bias_en       <= 1'b0;
            dco_en        <= 1'b0;
            sw_rst_n      <= 1'b0;
            sel           <= 1'b0;
            locked_launched <= 1'b0;
            cal_fail      <= 1'b0;
            open_launched <= 1'b1;
        end else begin
            band          <= band_now;
            fine          <= next_fine;
            fine_dither   <= next_dither;
            prop_str      <= strength;
            gear          <= acquisition_gear || track_gear || drift_gear;
            code_r        <= next_code_r;
            code_d        <= dithered_code_d;
            mod           <= search ? 5'd8 : modulus_aligned;
            bias_en       <= bias_on;
            dco_en        <= dco_on;
            sw_rst_n      <= switch_released;
            sel           <= select_loop;
            locked_launched <= detected && detect;
            cal_fail      <= gain_failed;
            open_launched <= !closed;
        end
    end

    // The watchdog's flag freezes the pair and drops the lock at once,
    // because the falling edge that would launch them may never come.
    assign lor         = lor_flag;
    assign prop_freeze = open_launched || lor_flag;
    assign locked      = locked_launched && !lor_flag;

endmodule
