// ============================================================================
// control_top.sv  -  control logic with the model's ring and divider
// ============================================================================

`timescale 1ps/1fs

module model_control_top #(
    parameter logic [20:0] FCW          = 21'h0FFC00,
    parameter logic [15:0] DTC_GAIN     = 16'd21288,
    parameter real   T_REF_PS           = 4000.0,
    parameter real   FIRST_RISE_PS      = 500.0,
    parameter real   OFFSET_PS          = 0.0,
    parameter real   DECIDE_PS          = 60.0,
    parameter real   KP0                = 61e-6,
    parameter real   KP1                = 74e-6,
    parameter real   KP2                = 97e-6,
    parameter real   KP3                = 110e-6,
    parameter real   KP4                = 144e-6,
    parameter real   KP5                = 181e-6,
    parameter real   KP6                = 224e-6,
    parameter real   KP7                = 261e-6,
    parameter real   KP_GEAR            = 1100e-6,
    parameter real   KP_HZ              = 0.0,
    parameter real   CARRY_511_512_PS   = 0.0,
    parameter real   CARRY_512_511_PS   = 0.0,
    parameter real   CARRY_255_256_PS   = 0.0,
    parameter real   CARRY_256_255_PS   = 0.0,
    parameter bit    CARRY              = 1'b0,
    parameter real   SUPPLY_SHIFT       = 0.0,
    parameter int    COLD_PERIODS       = 12500,
    parameter int    RUN_PERIODS        = 2000,
    parameter int    DWELL_PERIODS      = 800,
    parameter int    RAMP_BEFORE        = -1,
    parameter int    RAMP_PERIODS       = 25000,
    parameter bit    RAMP_BACK          = 1'b0,
    parameter int    LOSS_PERIODS       = 5500,
    parameter int    NOISE_PERIODS      = 1000,
    parameter bit    SWEEP              = 1'b0,
    parameter int    SETTLE_PERIODS     = 512,
    parameter int    RECORD_PERIODS     = 512,
    parameter int    BAND_STEP_WORD     = 0,
    parameter bit    TRANSFER           = 1'b0,
    parameter int    START_STRENGTH     = 4,
    parameter bit    CAL_ENABLE         = 1'b1,
    parameter int    CAL_TARGET         = 128,
    parameter int    CAL_HYSTERESIS     = 23,
    parameter int    CAL_AMPLITUDE      = 1,
    parameter int    CAL_WAIT_PERIODS   = 0,
    parameter bit    COLD_ONLY          = 1'b0
) (
    input  logic rst_in,
    input  logic early,
    output logic clk_ref,
    output logic late,
    output logic finished
);

    localparam logic [4:0] ADDR_STATUS    = 5'h00;
    localparam logic [4:0] ADDR_FCW_INT   = 5'h01;
    localparam logic [4:0] ADDR_FCW_FRAC  = 5'h02;
    localparam logic [4:0] ADDR_GAIN      = 5'h03;
    localparam logic [4:0] ADDR_STRENGTH  = 5'h04;
    localparam logic [4:0] ADDR_BAND_STEP = 5'h08;
    localparam logic [4:0] ADDR_HOP       = 5'h09;
    localparam logic [4:0] ADDR_SLOT      = 5'h0A;
    localparam logic [4:0] ADDR_BAND      = 5'h0B;
    localparam logic [4:0] ADDR_FINE      = 5'h0C;
    localparam logic [4:0] ADDR_SLOT_GAIN = 5'h0D;
    localparam logic [4:0] ADDR_SLOT_INT  = 5'h0E;
    localparam logic [4:0] ADDR_SLOT_FRAC = 5'h0F;
    localparam logic [4:0] ADDR_ERROR     = 5'h10;
    localparam logic [4:0] ADDR_GAIN_NOW  = 5'h11;
    localparam logic [4:0] ADDR_CAL       = 5'h14;
    localparam logic [4:0] ADDR_SLOT_STEP = 5'h18;
    localparam logic [4:0] ADDR_SLOT_LSB  = 5'h19;
    localparam logic [3:0] LOCK           = 4'd6;
    localparam logic [3:0] RUN            = 4'd7;

    // The deck's reset, and a restart of the logic by the sweep
    logic rst_n;
    logic restart_n = 1'b1;

    assign rst_n = rst_in && restart_n;

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    // The reference is made here rather than in the deck, so that no analog
    // source posts breakpoints. It stops low while ref_enable is low and
    // never gives a short pulse.
    logic ref_enable;

    initial begin
        clk_ref = 1'b0;
        #(FIRST_RISE_PS);
        forever begin
            if (ref_enable)
                clk_ref = 1'b1;
            #(T_REF_PS / 2.0);
            clk_ref = 1'b0;
            #(T_REF_PS / 2.0);
        end
    end

    // ------------------------------------------------------------------------
    // Control logic
    // ------------------------------------------------------------------------
    logic        div_out;
    logic        sw_ref_selected;
    logic [4:0]  addr;
    logic [15:0] wdata;
    logic        wr;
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
        .FCW            (FCW),
        .DTC_GAIN       (DTC_GAIN),
        .PROP_STR       (3'(START_STRENGTH)),
        .CAL_TARGET     (8'(CAL_TARGET)),
        .CAL_HYSTERESIS (8'(CAL_HYSTERESIS)),
        .CAL_AMPLITUDE  (3'(CAL_AMPLITUDE)),
        .CAL_ENABLE     (CAL_ENABLE)
    ) u_control (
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

    // ------------------------------------------------------------------------
    // Tables
    // ------------------------------------------------------------------------
    real fast_ps  [0:31];
    real slope_ps [0:31];
    real curve    [0:511];
    real wander   [0:NOISE_PERIODS - 1];
    real noise    [0:NOISE_PERIODS - 1];
    int  slot_integer  [0:63];
    int  slot_fraction [0:63];
    int  slot_band     [0:63];
    int  slot_fine     [0:63];
    int  slot_step     [0:63];
    int  slot_lsb      [0:63];
    int  slot_gain     [0:63];
    int  slots;
    int  start_slot;
    int  hop_count;
    int  hops [0:255];
    int  handle;
    int  events;
    int  ticks;
    int  edges;

    task automatic fail(input string what);
        $display("model_control_top: %s", what);
        $finish;
    endtask

    initial begin
        handle = $fopen("dco_table.txt", "r");
        if (handle == 0) fail("no dco_table.txt");
        for (int b = 0; b < 32; b++)
            if ($fscanf(handle, "%f %f\n", fast_ps[b], slope_ps[b]) != 2)
                fail($sformatf("dco_table.txt ends at band %0d", b));
        $fclose(handle);

        handle = $fopen("dtc_curve.txt", "r");
        if (handle == 0) fail("no dtc_curve.txt");
        for (int x = 0; x < 512; x++)
            if ($fscanf(handle, "%f\n", curve[x]) != 1)
                fail($sformatf("dtc_curve.txt ends at code %0d", x));
        $fclose(handle);

        handle = $fopen("noise.txt", "r");
        if (handle == 0) fail("no noise.txt");
        for (int k = 0; k < NOISE_PERIODS; k++)
            if ($fscanf(handle, "%f %f\n", wander[k], noise[k]) != 2)
                fail($sformatf("noise.txt ends at period %0d", k));
        $fclose(handle);

        handle = $fopen("scenario.txt", "r");
        if (handle == 0) fail("no scenario.txt");
        if ($fscanf(handle, "%d\n", slots) != 1 || slots < 1 || slots > 64
            || (!SWEEP && !TRANSFER && slots != 8))
            fail("scenario.txt: no count of settings");
        for (int s = 0; s < slots; s++)
            if ($fscanf(handle, "%d %d %d %d %d %d %d\n", slot_integer[s], slot_fraction[s],
                        slot_band[s], slot_fine[s], slot_gain[s], slot_step[s],
                        slot_lsb[s]) != 7)
                fail($sformatf("scenario.txt: slot %0d unreadable", s));
        if ($fscanf(handle, "%d %d\n", start_slot, hop_count) != 2 || hop_count > 256)
            fail("scenario.txt: no start slot and hop count");
        for (int h = 0; h < hop_count; h++)
            if ($fscanf(handle, "%d\n", hops[h]) != 1)
                fail($sformatf("scenario.txt: hop %0d unreadable", h));
        $fclose(handle);

        events = $fopen("events.txt", "w");
        ticks  = $fopen("ticks.txt", "w");
        if (TRANSFER)
            edges = $fopen("edges.txt", "w");
    end

    // ------------------------------------------------------------------------
    // Ring
    // ------------------------------------------------------------------------
    // The mean period is linear in the fine code in every band, and the pair
    // moves it by -+Kp/2. The gear's leg adds its step to the hold code's.
    // KP_HZ = 0 keeps Kp the same in every band, otherwise it scales with
    // frequency from the fitted band.
    // The wander adds w/T_ref of excess time, as in the Verilog-A ring, and
    // the supply moves every band by the same share.
    real supply     = 0.0;
    int  period     = 0;
    bit  pair_up    = 1'b0;
    event retune;

    always @(early, prop_freeze)
        if (!prop_freeze)
            pair_up = !early;

    function automatic real kp_of(input logic [2:0] strength, input logic gear_on,
                                  input real hertz);
        real kp;
        case (strength)
            3'd0: kp = KP0;
            3'd1: kp = KP1;
            3'd2: kp = KP2;
            3'd3: kp = KP3;
            3'd4: kp = KP4;
            3'd5: kp = KP5;
            3'd6: kp = KP6;
            3'd7: kp = KP7;
            default: kp = 0.0;
        endcase
        if (gear_on)
            kp = kp + KP_GEAR;
        return (KP_HZ > 0.0) ? kp * hertz / KP_HZ : kp;
    endfunction

    function automatic real cycles_per_ps();
        real mean;
        real kp;
        real step;
        mean = fast_ps[band] + slope_ps[band] * (int'(fine) + int'(fine_dither));
        kp   = kp_of(prop_str, gear, 1.0e12 / mean);
        step = 1.0 + kp * (pair_up ? 0.5 : -0.5);
        return step * (1.0 + supply) * (1.0 + wander[period] / T_REF_PS) / mean;
    endfunction

    // Wander steps on the falling edges of the free-running reference, so
    // it goes on when the reference stops. Value k holds from the falling
    // edge before rising edge k to the one after it.
    initial begin
        #(FIRST_RISE_PS + T_REF_PS / 2.0);
        while (!finished) begin
            if (period < NOISE_PERIODS - 1)
                period++;
            else
                fail("noise.txt too short for the run");
            -> retune;
            #(T_REF_PS);
        end
    end

    // ------------------------------------------------------------------------
    // Divider
    // ------------------------------------------------------------------------
    // The phase is integrated in DCO cycles between changes of the codes, so
    // no DCO edge is simulated. The modulus taken at div_out edge k sets the
    // cycle from edge k+1 to edge k+2.
    event retime;
    real  phase       = 0.0;
    real  done_cycles = 0.0;
    real  last_time   = 0.0;
    real  frequency   = 0.0;
    real  edge_time   = -1.0e12;
    int   count_now   = 8;
    int   count_next  = 8;
    bit   expired;

    always @(band, fine, fine_dither, prop_str, gear, pair_up, dco_en, retune) -> retime;

    function automatic real total_cycles();
        return done_cycles + phase + ($realtime - last_time) * frequency;
    endfunction

    // Carry kick
    // A bank code that crosses 511/512 or 255/256 moves the ring's edges by
    // the measured step, positive late. The step is taken from the phase at
    // the code change in cycles of the new frequency, so the next DCO edge
    // carries it once.
    int ring_fine = -1;
    int carries;
    bit carries_open = 1'b0;

    function automatic real carry_kick(input int old_code, input int new_code);
        real kick;
        kick = 0.0;
        if (old_code <= 511 && new_code >= 512) kick = kick + CARRY_511_512_PS;
        if (old_code >= 512 && new_code <= 511) kick = kick + CARRY_512_511_PS;
        if (old_code <= 255 && new_code >= 256) kick = kick + CARRY_255_256_PS;
        if (old_code >= 256 && new_code <= 255) kick = kick + CARRY_256_255_PS;
        return kick;
    endfunction

    function automatic bit crosses(input int old_code, input int new_code);
        return ((old_code <= 511) != (new_code <= 511))
               || ((old_code <= 255) != (new_code <= 255));
    endfunction

    task automatic carry_step();
        real kick;
        if (^fine === 1'bx) begin
            ring_fine = -1;
        end else begin
            if (ring_fine >= 0 && int'(fine) != ring_fine && crosses(ring_fine, int'(fine))) begin
                kick = carry_kick(ring_fine, int'(fine));
                if (frequency > 0.0)
                    phase = phase - kick * frequency;
                if (carries_open)
                    $fwrite(carries, "%.3f %0d %0d %.4f\n", $realtime, ring_fine, fine,
                            frequency > 0.0 ? kick : 0.0);
            end
            ring_fine = int'(fine);
        end
    endtask

    initial
        if (CARRY) begin
            carries      = $fopen("carries.txt", "w");
            edges        = $fopen("edges.txt", "w");
            carries_open = 1'b1;
        end

    initial begin : ring
        div_out = 1'b0;
        forever begin
            phase     = phase + ($realtime - last_time) * frequency;
            last_time = $realtime;
            if (dco_en !== 1'b1 || finished) begin
                frequency  = 0.0;
                count_now  = mod;
                count_next = mod;
            end else begin
                frequency = cycles_per_ps();
            end
            carry_step();
            expired = 1'b0;
            fork
                begin
                    if (frequency > 0.0) begin
                        #((count_now - phase) / frequency);
                        expired = 1'b1;
                    end else begin
                        @(retime);
                    end
                end
                @(retime);
            join_any
            disable fork;
            if (expired) begin
                phase       = phase + ($realtime - last_time) * frequency - count_now;
                last_time   = $realtime;
                done_cycles = done_cycles + count_now;
                edge_time   = $realtime;
                count_now   = count_next;
                count_next  = mod;
                div_out     = 1'b1;
                div_out    <= #(0.5 * count_now / frequency) 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Detector input
    // ------------------------------------------------------------------------
    // Once the pair has moved after a falling edge, nothing changes the ring
    // before the next rising edge, so the divider edge nearest to it is known
    // exactly. The error is div_dly - ref_dly, and late goes high for a
    // positive error, which the deck's flops sample on the rising edge.
    real next_rise;
    real ahead;
    real nearest;
    real error_ps;
    int  edge_index;

    initial late = 1'b0;
    initial finished = 1'b0;

    always @(negedge clk_ref) begin
        #(DECIDE_PS);
        edge_index = $rtoi(($realtime - FIRST_RISE_PS) / T_REF_PS) + 1;
        next_rise  = FIRST_RISE_PS + edge_index * T_REF_PS;
        nearest    = edge_time;
        if (frequency > 0.0) begin
            ahead = $realtime + (count_now - phase - ($realtime - last_time) * frequency)
                    / frequency;
            if (ahead - next_rise < next_rise - edge_time)
                nearest = ahead;
        end
        error_ps = nearest - next_rise + OFFSET_PS + 0.5 * (curve[code_d] + curve[511 - code_r])
                   + noise[edge_index < NOISE_PERIODS ? edge_index : NOISE_PERIODS - 1];
        late = (error_ps > 0.0);
    end

    // ------------------------------------------------------------------------
    // Clock switch
    // ------------------------------------------------------------------------
    clock_switch_model u_switch (.*);

    // ------------------------------------------------------------------------
    // Records
    // ------------------------------------------------------------------------
    real last_rise = 0.0;

    always @(posedge clk_ref) last_rise = $realtime;
    always @(posedge lor) $fwrite(events, "lor %.3f\n", $realtime);
    always @(negedge lor) if (rst_n) $fwrite(events, "lor_clear %.3f\n", $realtime);
    always @(posedge cal_fail) $fwrite(events, "cal_fail %.3f\n", $realtime);
    always @(negedge clk_ref)
        if (u_control.band_measured)
            $fwrite(events, "measured %.3f %0d %0d %0d\n", $realtime, u_control.band_now,
                    u_control.measured_step, u_control.measured_lsb);
    always @(prop_str)
        if (rst_n && ^prop_str !== 1'bx)
            $fwrite(events, "strength %.3f %0d\n", $realtime, prop_str);

    // one line a reference period, a quarter period after the rising edge
    initial begin
        #(FIRST_RISE_PS + T_REF_PS / 4.0);
        while (!finished) begin
            $fwrite(ticks, "%.3f %.6f %0d %0d %0d %0d %0d %0d %0d %.3f\n", $realtime,
                    total_cycles(), u_control.state, band, fine, sel, locked, lor,
                    u_control.gain, error_ps);
            #(T_REF_PS);
        end
    end

    // Transfer record, one row a rising edge. Nothing moves the ring between
    // the pair's move after a falling edge and the next falling edge, so the
    // phase at the edge is the phase at the detector's decision. The last
    // column is the dither on code_d that serves the edge, read before the
    // logic's registers move, so a code clipped at either end reads its
    // true offset.
    bit  recording = 1'b0;
    wire drift_gear = u_control.drift_gear;
    int  run_periods   = 0;
    int  drift_periods = 0;

    always @(posedge clk_ref) begin
        if (u_control.state == RUN)
            run_periods++;
        if (drift_gear)
            drift_periods++;
    end

    // Lock detector's phase test, counted over every window that ends in
    // RUN. The window's verdict is read on the falling edge after the
    // rising edge that closes it, when its count has returned to 0.
    int lock_windows = 0;
    int lock_misses  = 0;

    always @(negedge clk_ref)
        if (u_control.state == RUN && u_control.state_last == RUN
            && u_control.u_lock_detector.window_count == 8'd0) begin
            lock_windows++;
            if (!u_control.u_lock_detector.steady_last)
                lock_misses++;
        end

    always @(posedge clk_ref)
        if (recording)
            $fwrite(edges, "%.3f %.6f %0d %0d %0d %0d %0d %0d %.4f %0d\n", $realtime,
                    total_cycles(), period, band, int'(fine) + int'(fine_dither), prop_str,
                    drift_gear, u_control.state, error_ps,
                    int'(code_d) - int'(u_control.next_code_d));

    // ------------------------------------------------------------------------
    // Register writes
    // ------------------------------------------------------------------------
    task automatic write_register(input logic [4:0] address, input int data);
        @(negedge clk_ref);
        addr  = address;
        wdata = data[15:0];
        wr    = 1'b1;
        @(negedge clk_ref);
        wr   = 1'b0;
        addr = ADDR_STATUS;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [15:0] data);
        @(negedge clk_ref);
        addr = address;
        #1.0;
        data = rdata;
        addr = ADDR_STATUS;
    endtask

    task automatic wait_running(input int limit, output bit running);
        int waited;
        waited = 0;
        while (!(rdata[3:0] == RUN && locked) && waited < limit) begin
            @(posedge clk_ref);
            waited++;
        end
        running = (rdata[3:0] == RUN && locked);
    endtask

    // ------------------------------------------------------------------------
    // Scenario
    // ------------------------------------------------------------------------
    // Cold start at the start slot, a loss of the reference, then the hops in
    // order with the supply ramp before hop RAMP_BEFORE, and with RAMP_BACK
    // the supply ramped back after the last hop; with COLD_ONLY the run ends
    // DWELL_PERIODS after the cold start. Every wait is counted in reference
    // periods.
    bit          running;
    int          current;
    logic [15:0] error_word;
    logic [15:0] gain_now;

    // The reference stops low for LOSS_PERIODS and returns.
    task automatic loss_of_reference();
        if (running)
            wait_running(RUN_PERIODS, running);
        @(negedge clk_ref);
        ref_enable = 1'b0;
        $fwrite(events, "stop %.3f %0d %0d\n", $realtime, current, running);
        #(LOSS_PERIODS * T_REF_PS);
        $fwrite(events, "last_rise %.3f\n", last_rise);
        ref_enable = 1'b1;
        wait_running(COLD_PERIODS, running);
        $fwrite(events, "%s %.3f %0d\n", running ? "relock" : "not_running", $realtime,
                current);
        repeat (DWELL_PERIODS) @(posedge clk_ref);
    endtask

    task automatic finish_run();
        $fwrite(events, "windows %.3f %0d %0d\n", $realtime, lock_windows, lock_misses);
        $fwrite(events, "done %.3f\n", $realtime);
        $fflush(events);
        finished = 1'b1;
        -> retune;
        #(T_REF_PS);
        $fclose(ticks);
        $fclose(events);
        if (TRANSFER)
            $fclose(edges);
    endtask

    // Jitter transfer: a cold start at the setting, then a record of every
    // edge. A loop that reaches LOCK but never RUN is recorded all the same,
    // closed at its hold strength, and the rows carry the state.
    task automatic transfer();
        wait_running(COLD_PERIODS, running);
        $fwrite(events, "%s %.3f %0d\n", running ? "cold" : "cold_timeout", $realtime,
                current);
        if (running || u_control.state == LOCK) begin
            // the calibration runs its windows, then is frozen for the record
            if (CAL_WAIT_PERIODS > 0) begin
                repeat (CAL_WAIT_PERIODS) @(posedge clk_ref);
                write_register(ADDR_CAL, CAL_TARGET & 8'hFF);
            end
            $fwrite(events, "calibrated %.3f %0d %0d %0d\n", $realtime, prop_str, drift_periods,
                    run_periods);
            repeat (SETTLE_PERIODS) @(posedge clk_ref);
            $fwrite(events, "record %.3f %0d %0d\n", $realtime, current, u_control.gain);
            recording = 1'b1;
            repeat (RECORD_PERIODS + 1) @(posedge clk_ref);
            recording = 1'b0;
        end
        finish_run();
    endtask

    // Fractional sweep. A word is reached by a hop into the free slot while
    // the logic runs in RUN, with the gain word that the LMS holds scaled to
    // the new DCO period. A logic held in LOCK allows no hop, so it is then
    // reset and started cold at the word, and so is the word after one that
    // never closed its loop. Each word is recorded once the loop has stayed
    // closed at its hold strength (LOCK or RUN) for SETTLE_PERIODS.
    function automatic bit closed_loop();
        return (u_control.state == RUN || u_control.state == LOCK);
    endfunction

    // Waits for RUN with locked high, or after least periods for LOCK, and
    // at most limit periods. The state is read 1 ps after the rising edge.
    task automatic wait_closed(input int least, input int limit, output bit closed_now);
        int waited;
        waited = 0;
        #1.0;
        while (!(u_control.state == RUN && locked) && !(waited >= least && closed_loop())
               && waited < limit) begin
            @(posedge clk_ref);
            #1.0;
            waited++;
        end
        closed_now = closed_loop();
    endtask

    // SETTLE_PERIODS in a row closed, within RUN_PERIODS
    task automatic settle_closed(output bit settled);
        int stable;
        int waited;
        stable = 0;
        waited = 0;
        while (stable < SETTLE_PERIODS && waited < RUN_PERIODS) begin
            @(posedge clk_ref);
            #1.0;
            waited++;
            stable = closed_loop() ? stable + 1 : 0;
        end
        settled = (stable >= SETTLE_PERIODS);
    endtask

    task automatic sweep();
        int  slot;
        real scaled;
        bit  hopped;
        bit  settled;
        wait_closed(COLD_PERIODS, COLD_PERIODS, running);
        $fwrite(events, "%s %.3f %0d\n", running ? "cold" : "cold_timeout", $realtime, 0);
        for (int k = 0; k < slots; k++) begin
            if (k > 0) begin
                hopped = 1'b0;
                #1.0;
                if (u_control.state == RUN && locked) begin
                    read_register(ADDR_GAIN_NOW, gain_now);
                    scaled = gain_now * (slot_integer[k - 1] * 65536.0 + slot_fraction[k - 1])
                             / (slot_integer[k] * 65536.0 + slot_fraction[k]);
                    slot = k % 2;
                    write_register(ADDR_SLOT, slot);
                    write_register(ADDR_BAND, slot_band[k]);
                    write_register(ADDR_FINE, slot_fine[k]);
                    write_register(ADDR_SLOT_STEP, slot_step[k]);
                    write_register(ADDR_SLOT_LSB, slot_lsb[k]);
                    write_register(ADDR_SLOT_GAIN, $rtoi(scaled + 0.5));
                    write_register(ADDR_SLOT_INT, slot_integer[k]);
                    write_register(ADDR_SLOT_FRAC, slot_fraction[k]);

                    // lock can drop while the slot is written
                    @(posedge clk_ref);
                    #1.0;
                    if (u_control.state == RUN && locked) begin
                        write_register(ADDR_HOP, slot);
                        $fwrite(events, "hop %.3f %0d %0d\n", $realtime - T_REF_PS / 2.0,
                                k - 1, k);
                        read_register(ADDR_ERROR, error_word);
                        hopped = !error_word[15];
                        if (!hopped)
                            $fwrite(events, "refused %.3f %0d\n", $realtime, error_word[4:0]);
                    end
                end
                if (!hopped) begin
                    @(negedge clk_ref);
                    restart_n = 1'b0;
                    repeat (2) @(negedge clk_ref);
                    restart_n = 1'b1;
                    $fwrite(events, "restart %.3f %0d\n", $realtime, k);
                    write_register(ADDR_FCW_INT, slot_integer[k]);
                    write_register(ADDR_FCW_FRAC, slot_fraction[k]);
                    write_register(ADDR_GAIN, slot_gain[k]);
                end
                current = k;
                wait_closed(hopped ? RUN_PERIODS : COLD_PERIODS,
                            hopped ? RUN_PERIODS : COLD_PERIODS, running);
                if (!running)
                    $fwrite(events, "not_running %.3f %0d\n", $realtime, current);
            end
            if (running) begin
                settle_closed(settled);
                if (settled) begin
                    $fwrite(events, "record %.3f %0d %0d\n", $realtime, k, u_control.gain);
                    repeat (RECORD_PERIODS) @(posedge clk_ref);
                end else begin
                    $fwrite(events, "unsettled %.3f %0d\n", $realtime, k);
                end
            end
        end
        finish_run();
    endtask

    // Carry hold: a cold start at the start slot, one hop into the slot of
    // the hop list, then a record of every edge after SETTLE_PERIODS in RUN.
    task automatic carry_hold();
        wait_running(COLD_PERIODS, running);
        $fwrite(events, "%s %.3f %0d\n", running ? "cold" : "cold_timeout", $realtime,
                current);
        if (running) begin
            write_register(ADDR_HOP, hops[0]);
            $fwrite(events, "hop %.3f %0d %0d\n", $realtime - T_REF_PS / 2.0, current, hops[0]);
            current = hops[0];
            read_register(ADDR_ERROR, error_word);
            if (error_word[15]) begin
                $fwrite(events, "refused %.3f %0d\n", $realtime, error_word[4:0]);
            end else begin
                wait_running(RUN_PERIODS, running);
                if (!running) begin
                    $fwrite(events, "not_running %.3f %0d\n", $realtime, current);
                end else begin
                    repeat (SETTLE_PERIODS) @(posedge clk_ref);
                    $fwrite(events, "record %.3f %0d %0d\n", $realtime, current,
                            u_control.gain);
                    recording = 1'b1;
                    repeat (RECORD_PERIODS + 1) @(posedge clk_ref);
                    recording = 1'b0;
                end
            end
        end
        carries_open = 1'b0;
        $fclose(carries);
        $fclose(edges);
        finish_run();
    endtask

    initial begin : scenario
        addr       = ADDR_STATUS;
        wdata      = '0;
        wr         = 1'b0;
        ref_enable = 1'b1;
        #1.0;
        @(posedge rst_n);
        $fwrite(events, "reset %.3f\n", $realtime);
        current = start_slot;
        write_register(ADDR_FCW_INT, slot_integer[current]);
        write_register(ADDR_FCW_FRAC, slot_fraction[current]);
        write_register(ADDR_GAIN, slot_gain[current]);
        if (BAND_STEP_WORD != 0)
            write_register(ADDR_BAND_STEP, BAND_STEP_WORD);
        if (TRANSFER) begin
            transfer();
            disable scenario;
        end
        if (SWEEP) begin
            sweep();
            disable scenario;
        end
        for (int s = 0; s < 8; s++) begin
            write_register(ADDR_SLOT, s);
            write_register(ADDR_BAND, slot_band[s]);
            write_register(ADDR_FINE, slot_fine[s]);
            write_register(ADDR_SLOT_STEP, slot_step[s]);
            write_register(ADDR_SLOT_LSB, slot_lsb[s]);
            write_register(ADDR_SLOT_GAIN, slot_gain[s]);
            write_register(ADDR_SLOT_INT, slot_integer[s]);
            write_register(ADDR_SLOT_FRAC, slot_fraction[s]);
        end
        read_register(ADDR_ERROR, error_word);
        if (error_word[15])
            $fwrite(events, "refused %.3f %0d\n", $realtime, error_word[4:0]);
        if (CARRY) begin
            carry_hold();
            disable scenario;
        end

        wait_running(COLD_PERIODS, running);
        $fwrite(events, "%s %.3f %0d\n", running ? "cold" : "cold_timeout", $realtime,
                current);
        repeat (DWELL_PERIODS) @(posedge clk_ref);
        if (COLD_ONLY) begin
            finish_run();
            disable scenario;
        end
        loss_of_reference();

        for (int h = 0; h < hop_count && running; h++) begin
            if (h == RAMP_BEFORE) begin
                $fwrite(events, "ramp %.3f %.6f\n", $realtime, SUPPLY_SHIFT);
                for (int k = 1; k <= RAMP_PERIODS; k++) begin
                    @(negedge clk_ref);
                    supply = SUPPLY_SHIFT * k / RAMP_PERIODS;
                    -> retune;
                end
                $fwrite(events, "ramp_end %.3f\n", $realtime);
                repeat (DWELL_PERIODS) @(posedge clk_ref);
            end
            wait_running(RUN_PERIODS, running);
            if (!running) begin
                $fwrite(events, "not_running %.3f %0d\n", $realtime, current);
            end else begin
                // the write is taken on the rising edge before the task returns
                write_register(ADDR_HOP, hops[h]);
                $fwrite(events, "hop %.3f %0d %0d\n", $realtime - T_REF_PS / 2.0, current,
                        hops[h]);
                current = hops[h];
                read_register(ADDR_ERROR, error_word);
                if (error_word[15]) begin
                    $fwrite(events, "refused %.3f %0d\n", $realtime, error_word[4:0]);
                    running = 1'b0;
                end
                repeat (DWELL_PERIODS) @(posedge clk_ref);
            end
        end

        // the supply back to its stored value at the last hop's setting
        if (RAMP_BACK && running) begin
            wait_running(RUN_PERIODS, running);
            $fwrite(events, "ramp_back %.3f %0d\n", $realtime, current);
            for (int k = RAMP_PERIODS - 1; k >= 0; k--) begin
                @(negedge clk_ref);
                supply = SUPPLY_SHIFT * k / RAMP_PERIODS;
                -> retune;
            end
            $fwrite(events, "ramp_end %.3f\n", $realtime);
            repeat (DWELL_PERIODS) @(posedge clk_ref);
        end

        finish_run();
    end

endmodule
