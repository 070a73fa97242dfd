// ============================================================================
// tb_parterre_control.sv  -  loops of parterre_control around the model
// ============================================================================

`timescale 1ps/1fs

module tb_parterre_control;

    // ------------------------------------------------------------------------
    // Frequency plan and model values
    // ------------------------------------------------------------------------
    localparam real T_REF      = 4000.0;
    localparam real F_REF_GHZ  = 0.25;
    localparam real F_TOP_GHZ  = 9.27;
    localparam real BAND_LOAD  = 0.25251;
    localparam real FINE_LOAD  = 3.29e-4;
    localparam real DTC_STEP   = 1.56;
    localparam real GAIN_LOW   = 6400.0;
    localparam real GAIN_HIGH  = 65408.0;

    // Register addresses
    localparam logic [4:0] ADDR_STATUS         = 5'h00;
    localparam logic [4:0] ADDR_FCW_INTEGER    = 5'h01;
    localparam logic [4:0] ADDR_FCW_FRACTION   = 5'h02;
    localparam logic [4:0] ADDR_GAIN           = 5'h03;
    localparam logic [4:0] ADDR_STRENGTH       = 5'h04;
    localparam logic [4:0] ADDR_SHIFT          = 5'h05;
    localparam logic [4:0] ADDR_LMS            = 5'h06;
    localparam logic [4:0] ADDR_ACQ_PERIODS    = 5'h07;
    localparam logic [4:0] ADDR_BAND_STEP      = 5'h08;
    localparam logic [4:0] ADDR_HOP            = 5'h09;
    localparam logic [4:0] ADDR_TABLE_SLOT     = 5'h0A;
    localparam logic [4:0] ADDR_TABLE_BAND     = 5'h0B;
    localparam logic [4:0] ADDR_TABLE_FINE     = 5'h0C;
    localparam logic [4:0] ADDR_TABLE_GAIN     = 5'h0D;
    localparam logic [4:0] ADDR_TABLE_FCW_HIGH = 5'h0E;
    localparam logic [4:0] ADDR_TABLE_FCW_LOW  = 5'h0F;
    localparam logic [4:0] ADDR_ERROR          = 5'h10;
    localparam logic [4:0] ADDR_GAIN_NOW       = 5'h11;
    localparam logic [4:0] ADDR_CAL            = 5'h14;
    localparam logic [4:0] ADDR_TABLE_STRENGTH = 5'h15;
    localparam logic [4:0] ADDR_TABLE_STEP     = 5'h18;
    localparam logic [4:0] ADDR_TABLE_LSB      = 5'h19;
    localparam logic [4:0] ADDR_STRENGTH_NOW   = 5'h16;
    localparam logic [4:0] ADDR_DITHER         = 5'h17;

    // Calibration window of parterre_control and the model's Kp
    localparam int  CAL_WINDOW  = 8192;
    localparam real KP_LOW_PPM  = 45.0;
    localparam real KP_RATIO    = 1.25;
    localparam real DETECTOR_PS = 1.1;

    // The model's ladder for the calibration, KP_LOW_PPM·1.25^s in 2^-20
    localparam logic [71:0] MODEL_LADDER = {9'd225, 9'd180, 9'd144, 9'd115,
                                            9'd92,  9'd74,  9'd59,  9'd47};

    // Hop settings: N = 8 + 1/64 to 15 + 63/64, fractions k/64 with k = 1,
    // 31, 32, 33 and 63 among them
    int slot_integer  [0:7] = '{8, 9, 10, 11, 12, 13, 14, 15};
    int slot_fraction [0:7] = '{1024, 31744, 32768, 33792, 64512, 0, 17408, 64512};

    // Every ordered pair of settings once
    int hop_path [0:56] = '{0, 7, 6, 7, 5, 7, 4, 7, 3, 7, 2, 7, 1, 7, 0, 6, 5, 6, 4, 6, 3,
                            6, 2, 6, 1, 6, 0, 5, 4, 5, 3, 5, 2, 5, 1, 5, 0, 4, 3, 4, 2, 4,
                            1, 4, 0, 3, 2, 3, 1, 3, 0, 2, 1, 2, 0, 1, 0};

    // ------------------------------------------------------------------------
    // Reference, with a gate that stops it low
    // ------------------------------------------------------------------------
    logic ref_osc    = 1'b0;
    bit   ref_enable = 1'b1;
    logic ref_gate   = 1'b1;
    logic clk_ref;
    int   falls      = 0;
    real  last_ref_rise = 0.0;

    always #(T_REF / 2.0) ref_osc = ~ref_osc;
    always @(negedge ref_osc) ref_gate <= ref_enable;
    assign clk_ref = ref_osc & ref_gate;

    always @(negedge clk_ref) falls++;
    always @(posedge clk_ref) last_ref_rise = $realtime;

    // ------------------------------------------------------------------------
    // Logic under test and model
    // ------------------------------------------------------------------------
    logic        rst_n = 1'b1;
    logic [4:0]  addr  = 5'd0;
    logic [15:0] wdata = 16'd0;
    logic        wr    = 1'b0;
    logic        div_out;
    logic        early;
    logic        sw_ref_selected;
    logic [4:0]  band;
    logic [9:0]  fine;
    logic        fine_dither;
    logic [2:0]  prop_str;
    logic        gear;
    logic        prop_freeze;
    logic [8:0]  code_r;
    logic [8:0]  code_d;
    logic [4:0]  mod;
    logic        bias_en;
    logic        dco_en;
    logic        sw_rst_n;
    logic        sel;
    logic        locked;
    logic        cal_fail;
    logic        lor;
    logic [15:0] rdata;

    parterre_control #(
        .KP_LADDER (MODEL_LADDER)
    ) dut (
        .clk_ref         (clk_ref),
        .div_out         (div_out),
        .rst_n           (rst_n),
        .early           (early),
        .sw_ref_selected (sw_ref_selected),
        .addr            (addr),
        .wdata           (wdata),
        .wr              (wr),
        .band            (band),
        .fine            (fine),
        .fine_dither     (fine_dither),
        .prop_str        (prop_str),
        .gear            (gear),
        .prop_freeze     (prop_freeze),
        .code_r          (code_r),
        .code_d          (code_d),
        .mod             (mod),
        .bias_en         (bias_en),
        .dco_en          (dco_en),
        .sw_rst_n        (sw_rst_n),
        .sel             (sel),
        .locked          (locked),
        .cal_fail        (cal_fail),
        .lor             (lor),
        .rdata           (rdata)
    );

    analog_model #(
        .T_REF_PS  (T_REF),
        .F_TOP_GHZ (F_TOP_GHZ),
        .BAND_LOAD (BAND_LOAD),
        .FINE_LOAD (FINE_LOAD)
    ) model (
        .clk_ref         (clk_ref),
        .band            (band),
        .fine            (fine),
        .fine_dither     (fine_dither),
        .prop_str        (prop_str),
        .gear            (gear),
        .prop_freeze     (prop_freeze),
        .code_r          (code_r),
        .code_d          (code_d),
        .mod             (mod),
        .dco_en          (dco_en),
        .sw_rst_n        (sw_rst_n),
        .sel             (sel),
        .launch_index    (falls),
        .div_out         (div_out),
        .early           (early),
        .sw_ref_selected (sw_ref_selected)
    );

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------
    string case_name;
    int    failures     = 0;
    int    passes       = 0;
    int    unknown_mask = 0;
    int    unknown_count = 0;
    bit    ended_in_cal_fail = 1'b0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passes++;
            $display("PASS  %s", what);
        end else begin
            failures++;
            $display("FAIL  %s", what);
        end
    endtask

    function automatic real target_ghz(input int integer_part, input int fraction);
        return F_REF_GHZ * (integer_part + fraction / 65536.0);
    endfunction

    function automatic real true_gain(input real ghz);
        return 128.0 * (1.0e3 / ghz) / model.dtc_step_ps;
    endfunction

    // Unknown outputs, one bit a port
    function automatic int unknown_ports();
        int mask;
        mask = 0;
        if ((^band)        === 1'bx) mask |= 1 << 0;
        if ((^fine)        === 1'bx) mask |= 1 << 1;
        if ((^prop_str)    === 1'bx) mask |= 1 << 2;
        if ((^prop_freeze) === 1'bx) mask |= 1 << 3;
        if ((^code_r)      === 1'bx) mask |= 1 << 4;
        if ((^code_d)      === 1'bx) mask |= 1 << 5;
        if ((^mod)         === 1'bx) mask |= 1 << 6;
        if ((^bias_en)     === 1'bx) mask |= 1 << 7;
        if ((^dco_en)      === 1'bx) mask |= 1 << 8;
        if ((^sw_rst_n)    === 1'bx) mask |= 1 << 9;
        if ((^sel)         === 1'bx) mask |= 1 << 10;
        if ((^locked)      === 1'bx) mask |= 1 << 11;
        if ((^cal_fail)    === 1'bx) mask |= 1 << 12;
        if ((^lor)         === 1'bx) mask |= 1 << 13;
        if ((^rdata)       === 1'bx) mask |= 1 << 14;
        if ((^fine_dither) === 1'bx) mask |= 1 << 15;
        if ((^gear)        === 1'bx) mask |= 1 << 16;
        return mask;
    endfunction

    bit reset_seen = 1'b0;

    always @(negedge ref_osc) if (reset_seen) begin
        #1.0;
        unknown_mask |= unknown_ports();
    end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------
    // Clock switch order: the ring and the switch's release wait for the
    // switch to report the reference selected.
    int switch_order_errors = 0;

    always @(posedge dco_en)   if (!sw_ref_selected) switch_order_errors++;
    always @(posedge sw_rst_n) if (!sw_ref_selected) switch_order_errors++;

    // Own count difference, sampled on the falling edge
    int  div_edges  = 0;
    int  ref_edges  = 0;
    int  slip_base  = 0;
    int  slips      = 0;
    bit  watch_slips = 1'b0;

    always @(posedge div_out) div_edges++;
    always @(posedge clk_ref) ref_edges++;

    always @(negedge clk_ref) begin
        if (watch_slips && div_edges - ref_edges != slip_base) begin
            slips++;
            slip_base = div_edges - ref_edges;
        end else if (!watch_slips) begin
            slip_base = div_edges - ref_edges;
        end
    end

    // Phase error at the detector and its peak
    real error_ps     = 0.0;
    real error_peak   = 0.0;
    bit  watch_error  = 1'b0;

    always @(negedge clk_ref) begin
        error_ps = model.div_dly_time - model.ref_dly_time;
        error_ps = error_ps - T_REF * $floor(error_ps / T_REF + 0.5);
        if (watch_error && (error_ps > error_peak || -error_ps > error_peak))
            error_peak = (error_ps > 0.0) ? error_ps : -error_ps;
    end

    // Frequency of every divider cycle against its target
    real frequency_target = 1.0;
    real frequency_worst  = 0.0;
    bit  watch_frequency  = 1'b0;

    real last_deviation = 0.0;

    always @(posedge div_out) begin
        real deviation;
        deviation = model.cycle_ghz / frequency_target - 1.0;
        if (deviation < 0.0) deviation = -deviation;
        if (watch_frequency && deviation > frequency_worst) frequency_worst = deviation;
        if (deviation > 1.0e-3) last_deviation = $realtime;
    end

    // Lock: losses, and any assertion at all
    int lock_losses = 0;
    int lock_rises  = 0;
    int sel_rises   = 0;

    logic locked_last = 1'b0;
    logic sel_last    = 1'b0;

    always @(locked) begin
        if (locked_last === 1'b1 && locked === 1'b0) lock_losses++;
        if (locked_last !== 1'b1 && locked === 1'b1) lock_rises++;
        locked_last = locked;
    end

    always @(sel) begin
        if (sel_last !== 1'b1 && sel === 1'b1) sel_rises++;
        sel_last = sel;
    end

    // Calibration frozen outside LOCK and RUN, in hops, in the drift gear
    // and without reference: no step, and the window held at its start
    int cal_frozen_errors = 0;
    bit cal_allowed_last  = 1'b0;

    always @(negedge clk_ref) if (reset_seen && rst_n) begin
        if (dut.u_gain_cal.stepped && !cal_allowed_last)
            cal_frozen_errors++;
        if (!cal_allowed_last && dut.u_gain_cal.count != 0)
            cal_frozen_errors++;
        cal_allowed_last = dut.u_gain_cal.enable;
        if ((dut.u_sequencer.state != 4'd6 && dut.u_sequencer.state != 4'd7)
            || dut.hop_phase != 3'd0 || dut.drift_gear || lor)
            cal_allowed_last = 1'b0;
    end

    // The bank takes the integrator's integer part alone, launched half a
    // period after the rising edge that registered it
    int       fine_errors = 0;
    bit       fine_expected_valid = 1'b0;
    bit [9:0] fine_expected;

    always @(posedge clk_ref) begin
        fine_expected       = dut.level[19:10];
        fine_expected_valid = rst_n && !dut.load && !dut.u_integrator.hold;
    end

    always @(negedge clk_ref) if (reset_seen && rst_n && fine_expected_valid) begin
        #1.0;
        if (fine !== fine_expected) fine_errors++;
    end

    // Periods in RUN, and in the drift gear
    int run_periods   = 0;
    int drift_periods = 0;

    always @(posedge clk_ref) if (reset_seen && dut.u_sequencer.state == 4'd7) begin
        run_periods++;
        if (dut.drift_gear) drift_periods++;
    end

    // Decisions against the dither that met them, and the spread of the
    // phase error
    bit   statistics_on = 1'b0;
    int   statistics_count;
    int   statistics_agree;
    real  statistics_sum;
    real  statistics_square;

    always @(posedge clk_ref) if (statistics_on) begin
        if ((!early) == dut.u_gain_cal.dither_decided) statistics_agree++;
        statistics_count++;
        statistics_sum    += error_ps;
        statistics_square += error_ps * error_ps;
    end

    task automatic statistics_start();
        statistics_count  = 0;
        statistics_agree  = 0;
        statistics_sum    = 0.0;
        statistics_square = 0.0;
        statistics_on     = 1'b1;
    endtask

    // Dither correlation, error rms (ps), the loop gain a = K·beta with the
    // detector's gain taken on the error plus its own noise, and the loop
    // gain that the correlation gives, c·beta over the dither's d·s/2
    task automatic statistics_end(output real correlation, output real rms, output real gain,
                                  output real estimate);
        real mean;
        real beta;
        statistics_on = 1'b0;
        correlation = (2.0 * statistics_agree - statistics_count) / statistics_count;
        mean = statistics_sum / statistics_count;
        rms  = $sqrt(statistics_square / statistics_count - mean * mean);
        beta = KP_LOW_PPM * KP_RATIO ** prop_str * 1.0e-6 * T_REF / 2.0;
        gain = $sqrt(2.0 / 3.14159265) / $sqrt(rms * rms + DETECTOR_PS * DETECTOR_PS) * beta;
        estimate = correlation * beta / (dut.cal_amplitude * model.dtc_step_ps / 2.0);
    endtask

    // Band steps
    int band_steps = 0;
    always @(band) if (reset_seen && dut.u_sequencer.state == 4'd7) band_steps++;

    // Trace, one line a reference period
    int trace_file = 0;

    always @(negedge ref_osc) if (trace_file != 0)
        $fdisplay(trace_file, "%0d %0d %0d %0d %0d %0d %0.2f %0d %0d %0.6f %0d %0d %0d %0d %0d %0d",
                  falls, dut.u_sequencer.state, band, fine, mod, dut.div_count, error_ps,
                  dut.gain, early, model.cycle_ghz, locked, lor, sel, prop_str, gear,
                  dut.drift_gear);

    // ------------------------------------------------------------------------
    // Register access
    // ------------------------------------------------------------------------

    task automatic write_register(input logic [4:0] address, input logic [15:0] data);
        @(negedge clk_ref);
        addr  = address;
        wdata = data;
        wr    = 1'b1;
        @(negedge clk_ref);
        wr = 1'b0;
    endtask

    // Falling edges before the edge at which a hop's word reaches the
    // accumulator. Its first modulus is launched on the third falling edge
    // after it, and the band and fine codes on the fifth.
    int hop_falls = 0;

    always @(posedge clk_ref) if (dut.hop_start) hop_falls = falls;

    // Just after the band launch of a hop, or after 64 falling edges
    task automatic wait_band_launch(output bit started);
        for (int k = 0; k < 64 && !(hop_falls > 0 && falls >= hop_falls + 5); k++)
            @(falls);
        started = (hop_falls > 0 && falls >= hop_falls + 5);
        #1.0;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [15:0] data);
        @(negedge clk_ref);
        addr = address;
        #1.0;
        data = rdata;
    endtask

    task automatic periods(input int count);
        repeat (count) @(posedge ref_osc);
    endtask

    task automatic reset_logic();
        #100.0;
        rst_n = 1'b0;
        reset_seen = 1'b1;
        #100.0;
        unknown_mask |= unknown_ports();
        #(3.0 * T_REF);
        rst_n = 1'b1;
    endtask

    // Wait for lock, in reference periods
    task automatic wait_lock(input int limit, output int taken);
        taken = 0;
        while (!locked && taken < limit) begin
            @(posedge ref_osc);
            taken++;
        end
    endtask

    // Frequency word, its gain and its codes from the model
    task automatic program_word(input int slot, input real gain_error);
        real ghz;
        ghz = target_ghz(slot_integer[slot], slot_fraction[slot]);
        write_register(ADDR_FCW_INTEGER, slot_integer[slot]);
        write_register(ADDR_FCW_FRACTION, slot_fraction[slot]);
        write_register(ADDR_GAIN, $rtoi(true_gain(ghz) * (1.0 + gain_error) + 0.5));
    endtask

    task automatic store_slot(input int slot, input int fine_error, input real gain_error);
        real ghz;
        real load;
        int  band_code;
        int  fine_code;
        ghz       = target_ghz(slot_integer[slot], slot_fraction[slot]);
        load      = F_TOP_GHZ / ghz - 1.0;
        band_code = $rtoi((load - FINE_LOAD * 512.0) / BAND_LOAD + 0.5);
        if (band_code < 0)  band_code = 0;
        if (band_code > 31) band_code = 31;
        fine_code = $rtoi((load - BAND_LOAD * band_code) / FINE_LOAD + 0.5) + fine_error;
        write_register(ADDR_TABLE_SLOT, slot);
        write_register(ADDR_TABLE_BAND, band_code);
        write_register(ADDR_TABLE_FINE, fine_code);
        write_register(ADDR_TABLE_GAIN, $rtoi(true_gain(ghz) * (1.0 + gain_error) + 0.5));
        write_register(ADDR_TABLE_FCW_HIGH, slot_integer[slot]);
        write_register(ADDR_TABLE_FCW_LOW, slot_fraction[slot]);

        // the band step and LSB that the band search counts in the band
        write_register(ADDR_TABLE_STEP, $rtoi(BAND_LOAD / FINE_LOAD + 0.5));
        write_register(ADDR_TABLE_LSB, $rtoi(FINE_LOAD * ghz / F_TOP_GHZ * 2.0 ** 26 + 0.5));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // Cold start to lock and switch-over, then the hold
    task automatic case_cold_start(input int integer_part, input int fraction, input bit full);
        int  taken;
        real ghz;
        real gain_error;
        ghz = target_ghz(integer_part, fraction);
        frequency_target = ghz;
        reset_logic();
        write_register(ADDR_FCW_INTEGER, integer_part);
        write_register(ADDR_FCW_FRACTION, fraction);
        write_register(ADDR_GAIN, 16'd21288);
        wait_lock(12000, taken);
        $display("cold_start_us = %0.2f", (taken + 5) * T_REF * 1.0e-6);
        check(locked, "cold start reaches lock");
        check(switch_order_errors == 0, "ring and switch release wait for the reference selected");
        periods(8);
        check(sel, "switched over to the loop after lock");
        periods(8);
        check(!sw_ref_selected, "clock switch reports the loop selected");

        watch_slips = 1'b1;
        periods(full ? 500 : 200);
        watch_error = 1'b1;
        watch_frequency = 1'b1;
        periods(full ? 1000 : 300);
        gain_error = (dut.gain - true_gain(ghz)) / true_gain(ghz);
        $display("lock_slips = %0d", slips);
        $display("hold_error_peak_ps = %0.2f", error_peak);
        $display("hold_frequency_ppm = %0.1f", frequency_worst * 1.0e6);
        $display("gain = %0d", dut.gain);
        $display("gain_true = %0.1f", true_gain(ghz));
        $display("gain_error_pct = %0.3f", 100.0 * gain_error);
        check(slips == 0, "no slip after lock");
        check(lock_losses == 0, "lock held");
        check(error_peak <= 10.0, "phase error within 10 ps after lock");
        check(gain_error < 0.01 && gain_error > -0.01, "LMS gain within 1 % of the model's");
        check(fine > 10'd8 && fine < 10'd1015, "fine code inside its range");
        check(!cal_fail, "no calibration failure");
    endtask

    // Every ordered pair of stored settings, then a hop after a drift
    task automatic case_hops();
        int  taken;
        int  worst_relock;
        int  slot;
        int  previous;
        int  misaligned;
        int  late_locks;
        int  losses;
        real worst_frequency;
        real landing;
        real worst_landing;
        real drift_landing;
        int  refused_hops;
        int  unstarted;
        bit  started;
        real hop_time;
        real settle;
        real worst_settle;
        logic [15:0] error_word;
        frequency_target = target_ghz(slot_integer[0], slot_fraction[0]);
        reset_logic();
        program_word(0, 0.0);
        for (int s = 0; s < 8; s++)
            store_slot(s, 2, 0.01);
        wait_lock(12000, taken);
        check(locked, "hop case reaches lock at the first setting");

        worst_relock    = 0;
        worst_frequency = 0.0;
        worst_landing   = 0.0;
        misaligned      = 0;
        late_locks      = 0;
        losses          = 0;
        refused_hops    = 0;
        unstarted       = 0;
        worst_settle    = 0.0;
        for (int hop = 1; hop <= 56; hop++) begin
            slot     = hop_path[hop];
            previous = hop_path[hop - 1];
            frequency_target = target_ghz(slot_integer[slot], slot_fraction[slot]);
            watch_slips     = 1'b0;
            watch_frequency = 1'b0;
            hop_falls = -100;
            write_register(ADDR_HOP, slot);
            hop_time = $realtime;
            read_register(ADDR_ERROR, error_word);
            if (error_word[15]) begin
                refused_hops++;
                write_register(ADDR_ERROR, 16'd0);
            end

            // Band launch against the cycle of the first new modulus
            wait_band_launch(started);
            if (!started) begin
                unstarted++;
            end else if (model.launch_now != hop_falls + 3) begin
                misaligned++;
                $display("hop %0d to %0d: band launched in the cycle of launch %0d, not %0d",
                         previous, slot, model.launch_now, hop_falls + 3);
            end
            landing = model.centre_ghz(band, fine) / frequency_target - 1.0;
            if (landing < 0.0) landing = -landing;
            if (landing > worst_landing) worst_landing = landing;

            taken = 0;
            while (!locked && taken < 1500) begin
                @(posedge ref_osc);
                taken++;
            end
            $display("hop %0d to %0d: locked after %0d periods", previous, slot, taken);
            if (!locked) late_locks++;
            if (taken > worst_relock) worst_relock = taken;
            frequency_worst = 0.0;
            watch_slips     = 1'b1;
            watch_frequency = 1'b1;
            periods(taken < 750 ? 850 - taken : 100);
            settle = (last_deviation - hop_time) / T_REF;
            if (settle > worst_settle) worst_settle = settle;
            if (frequency_worst > worst_frequency) worst_frequency = frequency_worst;
            if (!locked || slips != 0) losses++;
            slips = 0;
        end
        $display("hops = 56");
        $display("hop_relock_periods_max = %0d", worst_relock);
        $display("hop_settle_us_max = %0.2f", worst_settle * T_REF * 1.0e-6);
        $display("hop_landing_ppm_max = %0.1f", worst_landing * 1.0e6);
        $display("hop_frequency_ppm_max = %0.1f", worst_frequency * 1.0e6);
        $display("hops_refused = %0d", refused_hops);
        $display("hops_unstarted = %0d", unstarted);
        check(refused_hops == 0, "every hop taken");
        check(unstarted == 0, "every hop started");
        check(misaligned == 0, "band and fine launched in the cycle of the new modulus");
        check(worst_settle * T_REF * 1.0e-6 < 3.0, "every hop settles within 0.1 % in 3 us");
        check(late_locks == 0, "every hop locks again within 6 us");
        check(worst_frequency < 1.0e-3, "every hop within 0.1 % once locked");
        check(losses == 0, "no slip or loss after a hop's lock");

        // Drift at setting 0, then a hop to setting 4
        watch_slips = 1'b1;
        for (int k = 1; k <= 8000; k++) begin
            @(posedge ref_osc);
            model.supply = -0.002 * k / 8000.0;
            -> model.retune;
        end
        periods(500);
        check(locked && slips == 0, "lock held through the drift");
        frequency_target = target_ghz(slot_integer[4], slot_fraction[4]);
        watch_slips = 1'b0;
        hop_falls = -100;
        write_register(ADDR_HOP, 4);
        wait_band_launch(started);
        check(started, "hop after a drift started");
        drift_landing = model.centre_ghz(band, fine) / frequency_target - 1.0;
        $display("drift_landing_ppm = %0.1f", drift_landing * 1.0e6);
        check(drift_landing < 1.0e-3 && drift_landing > -1.0e-3,
              "hop after a drift lands within 0.1 %");
        wait_lock(750, taken);
        check(locked, "hop after a drift locks within 3 us");
        check(!cal_fail, "no calibration failure");
    endtask

    // Loss and return of the reference
    task automatic case_reference_loss();
        int  taken;
        real stopped_at;
        real flagged_at;
        real before_ghz;
        real drift;
        real worst_drift;
        bit  moved;
        logic [4:0] held_band;
        logic [9:0] held_fine;
        frequency_target = target_ghz(15, 64512);
        reset_logic();
        wait_lock(12000, taken);
        check(locked, "reference loss case reaches lock");
        periods(200);
        before_ghz = model.centre_ghz(band, fine);

        @(posedge ref_osc);
        ref_enable = 1'b0;
        @(negedge ref_osc);
        stopped_at = last_ref_rise;
        flagged_at = -1.0;
        worst_drift = 0.0;
        moved = 1'b0;
        repeat (40) begin
            @(posedge div_out);
            if (lor && flagged_at < 0.0) begin
                flagged_at = $realtime;
                held_band  = band;
                held_fine  = fine;
                check(prop_freeze, "proportional pair frozen with the flag");
            end
            if (flagged_at >= 0.0) begin
                if (band !== held_band || fine !== held_fine) moved = 1'b1;
                drift = model.cycle_ghz / before_ghz - 1.0;
                if (drift < 0.0) drift = -drift;
                if (drift > worst_drift) worst_drift = drift;
            end
        end
        $display("lor_flag_periods = %0.2f", (flagged_at - stopped_at) / T_REF);
        $display("lor_drift_ppm = %0.1f", worst_drift * 1.0e6);
        check(flagged_at >= 0.0 && flagged_at - stopped_at <= 8.0 * T_REF,
              "missing reference flagged within 8 periods");
        check(!moved, "band and fine held while the reference is missing");
        check(worst_drift < 250.0e-6, "ring held within 250 ppm while the reference is missing");
        check(!locked, "lock dropped while the reference is missing");

        @(posedge ref_osc);
        ref_enable = 1'b1;
        taken = 0;
        while (lor && taken < 100) begin
            @(posedge ref_osc);
            taken++;
        end
        check(!lor, "flag clears when the reference returns");
        wait_lock(6000, taken);
        $display("relock_periods = %0d", taken);
        check(locked, "lock returns with the reference");
        check(!cal_fail, "no calibration failure");
    endtask

    // Ring held 1.5 % fast whatever its codes
    task automatic case_dco_offset();
        logic [15:0] status;
        frequency_target = target_ghz(15, 64512);
        model.held_ghz = 1.015 * frequency_target;
        reset_logic();
        periods(12000);
        $display("offset_lock_rises = %0d", lock_rises);
        $display("offset_state = %0d", dut.u_sequencer.state);
        check(lock_rises == 0, "lock never declared with the ring 1.5 % off");
        check(sel_rises == 0, "never switched over with the ring 1.5 % off");
        check(dut.u_sequencer.state == 4'd10, "acquisition timed out into FAIL");
        read_register(ADDR_STATUS, status);
        check(status[3:0] == 4'd10, "status register reads FAIL");
    endtask

    // Supply ramp of 5 % over 100 us while locked
    task automatic case_supply_ramp(input int integer_part, input int fraction);
        int taken;
        frequency_target = target_ghz(integer_part, fraction);
        reset_logic();
        write_register(ADDR_FCW_INTEGER, integer_part);
        write_register(ADDR_FCW_FRACTION, fraction);
        write_register(ADDR_GAIN, $rtoi(128.0e3 / frequency_target / 1.505 + 0.5));
        wait_lock(12000, taken);
        check(locked, "supply ramp case reaches lock");
        periods(100);
        watch_slips = 1'b1;
        watch_error = 1'b1;
        band_steps  = 0;
        lock_losses = 0;
        for (int k = 1; k <= 25000; k++) begin
            @(posedge ref_osc);
            model.supply = 0.05 * k / 25000.0;
            -> model.retune;
        end
        periods(1000);
        $display("ramp_band_steps = %0d", band_steps);
        $display("ramp_slips = %0d", slips);
        $display("ramp_lock_losses = %0d", lock_losses);
        $display("ramp_error_peak_ps = %0.2f", error_peak);
        $display("ramp_fine_final = %0d", fine);
        check(band_steps >= 1, "band tracking stepped the band");
        check(slips == 0, "no slip through the ramp");
        check(lock_losses == 0 && locked, "lock held through the ramp");
    endtask

    // Hold strength calibrated from the lowest and from the highest code
    task automatic case_gain_cal(input real wander, input int target);
        int  taken;
        int  from_low;
        int  from_high;
        real correlation;
        real rms;
        real gain;
        real estimate;
        real share;
        frequency_target = target_ghz(15, 64512);
        model.wander_ps = wander;
        reset_logic();
        write_register(ADDR_CAL, 16'h0100 | target);
        write_register(ADDR_STRENGTH, 16'd0);
        wait_lock(12000, taken);
        check(locked, "calibration case reaches lock");
        watch_slips = 1'b1;
        lock_losses = 0;
        run_periods   = 0;
        drift_periods = 0;

        periods(7 * CAL_WINDOW);
        statistics_start();
        periods(CAL_WINDOW);
        statistics_end(correlation, rms, gain, estimate);
        from_low = prop_str;
        $display("cal_from_low = %0d", from_low);
        $display("cal_low_correlation = %0.3f", correlation);
        $display("cal_low_error_rms_ps = %0.3f", rms);
        $display("cal_low_loop_gain = %0.3f", gain);
        $display("cal_low_estimate = %0.3f", estimate);

        write_register(ADDR_STRENGTH, 16'd7);
        periods(7 * CAL_WINDOW);
        statistics_start();
        periods(CAL_WINDOW);
        statistics_end(correlation, rms, gain, estimate);
        from_high = prop_str;
        $display("cal_from_high = %0d", from_high);
        $display("cal_high_correlation = %0.3f", correlation);
        $display("cal_high_error_rms_ps = %0.3f", rms);
        $display("cal_high_loop_gain = %0.3f", gain);
        $display("cal_high_estimate = %0.3f", estimate);

        share = 100.0 * drift_periods / run_periods;
        $display("cal_slips = %0d", slips);
        $display("drift_share_pct = %0.3f", share);
        check(from_low - from_high <= 1 && from_high - from_low <= 1,
              "calibration ends within one code from either end");
        check(from_low != 0 && from_high != 7, "calibration left both ends");
        check(slips == 0 && lock_losses == 0 && locked, "lock held through the calibration");
        check(share < 1.0, "under 1 % of the periods in the drift gear without drift");
    endtask

    // Dither correlation and loop gain at every strength, calibration off
    task automatic case_gain_map(input real wander);
        int  taken;
        real correlation;
        real rms;
        real gain;
        real estimate;
        frequency_target = target_ghz(15, 64512);
        model.wander_ps = wander;
        reset_logic();
        wait_lock(12000, taken);
        check(locked, "map case reaches lock");
        write_register(ADDR_CAL, 16'd0);
        for (int strength = 0; strength < 8; strength++) begin
            write_register(ADDR_STRENGTH, strength);
            periods(512);
            statistics_start();
            periods(4096);
            statistics_end(correlation, rms, gain, estimate);
            $display("map %0d correlation %0.3f error_rms_ps %0.3f loop_gain %0.3f estimate %0.3f",
                     prop_str, correlation, rms, gain, estimate);
        end
        check(prop_str == 3'd7, "strength held with the calibration off");
    endtask

    // Calibration frozen through hops and a loss of reference
    task automatic case_gain_cal_frozen();
        int  taken;
        bit  started;
        frequency_target = target_ghz(slot_integer[7], slot_fraction[7]);
        reset_logic();
        store_slot(7, 0, 0.0);
        store_slot(4, 0, 0.0);
        write_register(ADDR_TABLE_SLOT, 16'd7);
        write_register(ADDR_TABLE_STRENGTH, 16'd5);
        write_register(ADDR_TABLE_SLOT, 16'd4);
        write_register(ADDR_TABLE_STRENGTH, 16'd1);
        write_register(ADDR_STRENGTH, 16'd2);
        wait_lock(12000, taken);
        check(locked, "frozen case reaches lock");
        check(prop_str == 3'd2, "strength from the STRENGTH register");
        periods(CAL_WINDOW - 1000);

        frequency_target = target_ghz(slot_integer[4], slot_fraction[4]);
        hop_falls = -100;
        write_register(ADDR_HOP, 16'd4);
        wait_band_launch(started);
        check(started, "hop to the second setting started");
        periods(2);
        check(prop_str == 3'd1, "hop loads the setting's stored strength");
        wait_lock(1500, taken);
        check(locked, "lock after the hop");
        periods(CAL_WINDOW - 1000);

        frequency_target = target_ghz(slot_integer[7], slot_fraction[7]);
        hop_falls = -100;
        write_register(ADDR_HOP, 16'd7);
        wait_band_launch(started);
        periods(2);
        check(prop_str == 3'd5, "hop back loads its stored strength");
        wait_lock(1500, taken);
        check(locked, "lock after the hop back");
        periods(CAL_WINDOW - 1000);

        @(posedge ref_osc);
        ref_enable = 1'b0;
        repeat (40) @(posedge div_out);
        check(lor, "reference loss flagged");
        check(prop_str == 3'd5, "strength held without reference");
        @(posedge ref_osc);
        ref_enable = 1'b1;
        wait_lock(6000, taken);
        check(locked, "lock returns with the reference");
        check(prop_str == 3'd5, "strength held through the return");
        $display("cal_frozen_errors = %0d", cal_frozen_errors);
    endtask

    // Calibration that cannot succeed
    task automatic case_calibration_fails(input real step_ps, input bit swapped);
        int taken;
        frequency_target = target_ghz(15, 64512);
        model.dtc_step_ps = step_ps;
        model.dtc_swapped = swapped;
        reset_logic();
        taken = 0;
        while (!cal_fail && taken < 20000) begin
            @(posedge ref_osc);
            taken++;
        end
        $display("cal_fail_us = %0.2f", taken * T_REF * 1.0e-6);
        $display("gain = %0d", dut.gain);
        check(cal_fail, "calibration failure flagged");
        check(lock_rises == 0, "lock never declared");
        check(sel_rises == 0, "never switched over");
        periods(100);
        ended_in_cal_fail = cal_fail && !locked && !sel;
    endtask

    // Register writes in and out of range
    task automatic expect_write(input logic [4:0] address, input logic [15:0] data,
                                input bit accept, input logic [4:0] readback_address,
                                input logic [15:0] readback, input string what);
        logic [15:0] value;
        logic [15:0] error_word;
        write_register(address, data);
        read_register(ADDR_ERROR, error_word);
        read_register(readback_address, value);
        if (accept)
            check(error_word[15] == 1'b0 && value === readback, what);
        else
            check(error_word == {1'b1, 10'd0, address} && value === readback, what);
        write_register(ADDR_ERROR, 16'd0);
    endtask

    task automatic case_registers();
        logic [15:0] value;
        reset_logic();
        expect_write(ADDR_FCW_INTEGER, 16'd12, 1'b1, ADDR_FCW_INTEGER, 16'd12, "integer word 12 taken");
        expect_write(ADDR_FCW_INTEGER, 16'd7, 1'b0, ADDR_FCW_INTEGER, 16'd12, "integer word 7 refused");
        expect_write(ADDR_FCW_INTEGER, 16'd16, 1'b0, ADDR_FCW_INTEGER, 16'd12, "integer word 16 refused");
        expect_write(ADDR_FCW_FRACTION, 16'hFFFF, 1'b1, ADDR_FCW_FRACTION, 16'hFFFF, "fraction taken");
        expect_write(ADDR_GAIN, 16'd30000, 1'b1, ADDR_GAIN, 16'd30000, "gain 30000 taken");
        expect_write(ADDR_GAIN, 16'd6399, 1'b0, ADDR_GAIN, 16'd30000, "gain under range refused");
        expect_write(ADDR_GAIN, 16'd65409, 1'b0, ADDR_GAIN, 16'd30000, "gain over range refused");
        expect_write(ADDR_STRENGTH, 16'd5, 1'b1, ADDR_STRENGTH, 16'd5, "strength 5 taken");
        expect_write(ADDR_STRENGTH, 16'd8, 1'b0, ADDR_STRENGTH, 16'd5, "strength 8 refused");
        expect_write(ADDR_CAL, 16'h01FF, 1'b1, ADDR_CAL, 16'h01FF, "calibration target 255 and enable taken");
        expect_write(ADDR_CAL, 16'h0200, 1'b0, ADDR_CAL, 16'h01FF, "calibration bit 9 refused");
        expect_write(ADDR_SHIFT, 16'h0B47, 1'b0, ADDR_SHIFT, 16'h1347, "drift shift 11 refused");
        expect_write(ADDR_SHIFT, 16'h0445, 1'b1, ADDR_SHIFT, 16'h0445, "shifts 4, 4 and 5 taken");
        expect_write(ADDR_SHIFT, 16'h047B, 1'b0, ADDR_SHIFT, 16'h0445, "shift 11 refused");
        expect_write(ADDR_SHIFT, 16'h04B7, 1'b0, ADDR_SHIFT, 16'h0445, "acquisition shift 11 refused");
        expect_write(ADDR_SHIFT, 16'hB445, 1'b0, ADDR_SHIFT, 16'h0445, "hop shift 11 refused");
        expect_write(ADDR_LMS, 16'h001D, 1'b0, ADDR_LMS, 16'h0012, "LMS step 13 refused");
        expect_write(ADDR_ACQ_PERIODS, 16'd0, 1'b0, ADDR_ACQ_PERIODS, 16'd64, "zero gear periods refused");
        expect_write(ADDR_ACQ_PERIODS, 16'd4096, 1'b0, ADDR_ACQ_PERIODS, 16'd64, "4096 gear periods refused");
        expect_write(ADDR_ACQ_PERIODS, 16'd100, 1'b1, ADDR_ACQ_PERIODS, 16'd100, "100 gear periods taken");
        expect_write(ADDR_BAND_STEP, 16'd255, 1'b0, ADDR_BAND_STEP, 16'd768, "band step 255 refused");
        expect_write(ADDR_BAND_STEP, 16'd1024, 1'b0, ADDR_BAND_STEP, 16'd768, "band step 1024 refused");
        expect_write(ADDR_BAND_STEP, 16'd700, 1'b1, ADDR_BAND_STEP, 16'd700, "band step 700 taken");
        expect_write(ADDR_HOP, 16'd3, 1'b0, ADDR_HOP, 16'd0, "hop refused before lock");
        expect_write(ADDR_TABLE_SLOT, 16'd8, 1'b0, ADDR_TABLE_SLOT, 16'd0, "slot 8 refused");
        expect_write(ADDR_TABLE_SLOT, 16'd5, 1'b1, ADDR_TABLE_SLOT, 16'd5, "slot 5 taken");
        expect_write(ADDR_TABLE_BAND, 16'd32, 1'b0, ADDR_TABLE_SLOT, 16'd5, "table band 32 refused");
        check(dut.u_hop_table.stored_band[5] == 5'd16, "table band kept after a refused write");
        expect_write(ADDR_TABLE_BAND, 16'd9, 1'b1, ADDR_TABLE_SLOT, 16'd5, "table band 9 taken");
        check(dut.u_hop_table.stored_band[5] == 5'd9, "table band written");
        expect_write(ADDR_TABLE_FINE, 16'd1024, 1'b0, ADDR_TABLE_SLOT, 16'd5, "table fine 1024 refused");
        check(dut.u_hop_table.stored_fine[5] == 10'd512, "table fine kept after a refused write");
        expect_write(ADDR_TABLE_STEP, 16'd255, 1'b0, ADDR_TABLE_SLOT, 16'd5, "table band step 255 refused");
        expect_write(ADDR_TABLE_STEP, 16'd731, 1'b1, ADDR_TABLE_SLOT, 16'd5, "table band step 731 taken");
        check(dut.u_hop_table.stored_band_step[5] == 10'd731, "table band step written");
        expect_write(ADDR_TABLE_LSB, 16'd9400, 1'b1, ADDR_TABLE_SLOT, 16'd5, "table LSB taken");
        check(dut.u_hop_table.stored_lsb[5] == 16'd9400, "table LSB written");
        expect_write(ADDR_TABLE_FCW_HIGH, 16'd16, 1'b0, ADDR_TABLE_SLOT, 16'd5, "table word 16 refused");
        expect_write(ADDR_TABLE_GAIN, 16'd100, 1'b0, ADDR_TABLE_SLOT, 16'd5, "table gain 100 refused");
        expect_write(ADDR_TABLE_STRENGTH, 16'd8, 1'b0, ADDR_TABLE_SLOT, 16'd5, "table strength 8 refused");
        check(dut.u_hop_table.stored_strength[5] == 3'd3, "table strength kept after a refused write");
        expect_write(ADDR_TABLE_STRENGTH, 16'd6, 1'b1, ADDR_TABLE_SLOT, 16'd5, "table strength 6 taken");
        check(dut.u_hop_table.stored_strength[5] == 3'd6, "table strength written");
        expect_write(ADDR_STRENGTH_NOW, 16'd1, 1'b0, ADDR_STRENGTH, 16'd5, "live strength write refused");
        read_register(ADDR_STRENGTH_NOW, value);
        check(value == 16'd5, "strength write loads the live strength");
        check(dut.u_hop_table.stored_gain[5] == 16'd21288, "table gain kept after a refused write");
        expect_write(ADDR_STATUS, 16'd1, 1'b0, ADDR_GAIN, 16'd30000, "status write refused");
        expect_write(ADDR_GAIN_NOW, 16'd1, 1'b0, ADDR_GAIN, 16'd30000, "live gain write refused");
        expect_write(5'h1F, 16'd1, 1'b0, ADDR_GAIN, 16'd30000, "unmapped address refused");
        read_register(5'h1F, value);
        check(value == 16'd0, "unmapped address reads 0");
        write_register(ADDR_FCW_INTEGER, 16'd3);
        write_register(ADDR_ERROR, 16'd5);
        read_register(ADDR_ERROR, value);
        check(value == {1'b1, 10'd0, ADDR_ERROR}, "error register keeps the last refused address");
        write_register(ADDR_ERROR, 16'd0);
        read_register(ADDR_ERROR, value);
        check(value == 16'd0, "error cleared by a write of 0");
        read_register(ADDR_GAIN_NOW, value);
        check(value == 16'd30000, "gain write loads the live gain");
    endtask

    // ------------------------------------------------------------------------
    // Run one case
    // ------------------------------------------------------------------------
    initial begin
        string trace_name;
        if (!$value$plusargs("case=%s", case_name))
            case_name = "registers";
        if ($value$plusargs("trace=%s", trace_name))
            trace_file = $fopen(trace_name, "w");
        $display("case = %s", case_name);
        if (case_name == "registers")              case_registers();
        else if (case_name == "cold_start")        case_cold_start(15, 64512, 1'b1);
        else if (case_name == "calibrate_k1")      case_cold_start(15, 1024, 1'b0);
        else if (case_name == "calibrate_k31")     case_cold_start(15, 31744, 1'b0);
        else if (case_name == "calibrate_k32")     case_cold_start(15, 32768, 1'b0);
        else if (case_name == "calibrate_k33")     case_cold_start(15, 33792, 1'b0);
        else if (case_name == "hops")              case_hops();
        else if (case_name == "reference_loss")    case_reference_loss();
        else if (case_name == "dco_offset")        case_dco_offset();
        else if (case_name == "supply_ramp")       case_supply_ramp(15, 64512);
        else if (case_name == "supply_ramp_low")   case_supply_ramp(8, 1024);
        else if (case_name == "gain_cal_w03")      case_gain_cal(0.3, 113);
        else if (case_name == "gain_cal_w06")      case_gain_cal(0.6, 113);
        else if (case_name == "gain_map_w03")      case_gain_map(0.3);
        else if (case_name == "gain_map_w06")      case_gain_map(0.6);
        else if (case_name == "gain_cal_frozen")   case_gain_cal_frozen();
        else if (case_name == "cal_fail_slow_dtc") case_calibration_fails(0.4, 1'b0);
        else if (case_name == "cal_fail_dtc_sign") case_calibration_fails(DTC_STEP, 1'b1);
        else begin
            $display("unknown case %s", case_name);
            failures++;
        end
        check(cal_frozen_errors == 0, "calibration frozen outside LOCK and RUN, in hops, drift and lor");
        check(fine_errors == 0, "fine bank code is the integrator's integer part");
        for (int port = 0; port < 17; port++)
            unknown_count += (unknown_mask >> port) & 1;
        $display("unknown_outputs = %0d", unknown_count);
        $display("cal_fail = %0d", ended_in_cal_fail);
        $display("failures = %0d", failures);
        $display("%0d PASS, %0d FAIL", passes, failures);
        $finish;
    end

endmodule
