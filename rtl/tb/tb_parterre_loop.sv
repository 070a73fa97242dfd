// ============================================================================
// tb_parterre_loop.sv  -  behavioural loop around parterre_logic
// ============================================================================

`timescale 1ps/1fs

module tb_parterre_loop;

    // ------------------------------------------------------------------------
    // Case
    // ------------------------------------------------------------------------
    parameter int  FCW_INT        = 15;
    parameter int  FCW_FRAC       = 64512;
    parameter int  MOD_LEAD       = 2;
    parameter int  SAMPLE_LEAD    = 2;
    parameter bit  MMD_REGISTERED = 1'b1;
    parameter int  SHIFT          = 7;
    parameter int  PERIODS        = 2000;
    parameter int  OPEN_PERIODS   = 80;
    parameter int  HOLD_PERIODS   = 600;
    parameter real START_ERROR_PS = 25.0;
    parameter real FINE_OFFSET    = 0.4;
    parameter real HOLD_LIMIT_PS  = 4.0;
    parameter real KF             = 2.0e-4;
    parameter real KP             = 1.2e-4;
    parameter real KP_ACQ         = 1.2e-4;
    parameter int  ACQ_PERIODS    = 0;
    parameter int  ACQ_SHIFT      = 7;
    parameter bit  DITHER         = 1'b1;
    parameter int  FINE_FRACTION  = 512;

    // ------------------------------------------------------------------------
    // Model values (ps)
    // ------------------------------------------------------------------------
    localparam real T_REF      = 4000.0;
    localparam real DTC_LSB    = 0.7;
    localparam real DTC_OFFSET = 60.0;
    localparam real MMD_DELAY  = 30.0;
    localparam real DIV_WIDTH  = 2000.0;
    localparam int  FINE_START = 512;
    localparam int  START_REF  = 6;

    localparam real N_RATIO = FCW_INT + FCW_FRAC / 65536.0;
    localparam real T_DCO   = T_REF / N_RATIO;
    localparam int  GAIN    = $rtoi(T_DCO / (2.0 * DTC_LSB) * 128.0 + 0.5);

    // Fine code that locks is FINE_START + FINE_OFFSET
    localparam real F_TARGET = N_RATIO / T_REF;
    localparam real F_ZERO   = F_TARGET / (1.0 - KF * (FINE_START + FINE_OFFSET));

    // ------------------------------------------------------------------------
    // Logic under test
    // ------------------------------------------------------------------------
    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       early_logic;
    logic [4:0] band;
    logic [9:0] fine;
    logic       fine_dither;
    logic [2:0] prop_str;
    logic       gear;
    logic [8:0] code_r;
    logic [8:0] code_d;
    logic [4:0] mod;

    parterre_logic #(
        .BAND        (5'd16),
        .FINE_PRESET (FINE_START[9:0]),
        .FINE_FRACTION (FINE_FRACTION[9:0]),
        .DITHER      (DITHER),
        .ACQ_PERIODS (ACQ_PERIODS),
        .ACQ_SHIFT   (ACQ_SHIFT[3:0]),
        .DTC_GAIN    (GAIN[15:0]),
        .FCW         ({FCW_INT[4:0], FCW_FRAC[15:0]}),
        .PROP_STR    (3'd3),
        .SHIFT       (SHIFT[3:0]),
        .MOD_LEAD    (MOD_LEAD)
    ) dut (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .early       (early_logic),
        .band        (band),
        .fine        (fine),
        .fine_dither (fine_dither),
        .prop_str    (prop_str),
        .gear        (gear),
        .code_r      (code_r),
        .code_d      (code_d),
        .mod         (mod)
    );

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------
    int  failures        = 0;
    int  passes          = 0;
    int  unknown_outputs = 0;
    int  code_moves      = 0;
    int  slips           = 0;
    real error_ps  [0:PERIODS];
    int  decision  [0:PERIODS];
    int  fine_log  [0:PERIODS];
    int  ref_count  = 0;
    int  div_count  = 0;
    int  closed_at  = -1;
    bit  loop_closed = 1'b0;
    bit  dco_started = 1'b0;
    real ref_times [0:PERIODS + START_REF];
    real mod_changed_at   = 0.0;
    real mod_sampled_at   = -1.0e9;
    real mod_setup_min    = 1.0e9;
    real mod_hold_min     = 1.0e9;
    int  trace_file       = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passes++;
            $display("PASS  %s", what);
        end else begin
            failures++;
            $display("FAIL  %s", what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Reference and reset
    // ------------------------------------------------------------------------
    always #(T_REF / 2.0) clk_ref = ~clk_ref;

    // Assert reset at time zero as an event, so the asynchronous reset acts
    initial begin
        rst_n = 1'b0;
        #(3.0 * T_REF + 1000.0);
        rst_n = 1'b1;
    end

    // Unknown outputs
    function automatic bit outputs_known();
        return (^{band, fine, fine_dither, prop_str, gear, code_r, code_d, mod}) !== 1'bx;
    endfunction

    initial begin
        #10.0;
        if (!outputs_known()) begin
            unknown_outputs++;
            if (unknown_outputs < 4)
                $display("unknown output at %0.1f ps: %b %b %b %b %b %b %b %b", $realtime,
                         band, fine, fine_dither, prop_str, gear, code_r, code_d, mod);
        end
    end

    always @(negedge clk_ref) if (rst_n) begin
        #1.0;
        if (!outputs_known()) begin
            unknown_outputs++;
            if (unknown_outputs < 4)
                $display("unknown output at %0.1f ps: %b %b %b %b %b %b %b %b", $realtime,
                         band, fine, fine_dither, prop_str, gear, code_r, code_d, mod);
        end
    end

    // ------------------------------------------------------------------------
    // DCO and divider
    // ------------------------------------------------------------------------
    logic div_out     = 1'b0;
    logic prop_up     = 1'b0;
    logic prop_dn     = 1'b0;
    real  adjust_left = 0.0;
    int   adjust_steps = 0;
    int   count       = 0;
    int   cycle_index = 0;
    real  cycle_start = 0.0;
    real  cycle_excess [0:PERIODS + START_REF];
    int   mod_current;
    int   mod_next;

    function automatic real dco_period();
        real frequency;
        real kp;
        if (!loop_closed)
            return T_DCO;
        frequency = F_ZERO * (1.0 - KF * (fine + fine_dither));
        kp = gear ? KP_ACQ : KP;
        if (prop_up) frequency = frequency * (1.0 + kp);
        if (prop_dn) frequency = frequency * (1.0 - kp);
        return 1.0 / frequency;
    endfunction

    // Two divider models. The plain one samples mod SAMPLE_LEAD DCO periods
    // before its cycle ends, for the next cycle. The registered one captures
    // mod at div_out edge k for the length from edge k+1 to edge k+2.
    task automatic take_modulus();
        mod_sampled_at = $realtime;
        if ($realtime - mod_changed_at < mod_setup_min)
            mod_setup_min = $realtime - mod_changed_at;
    endtask

    task automatic divider_edge();
        count++;
        if (!MMD_REGISTERED && count == mod_current - SAMPLE_LEAD) begin
            mod_next = mod;
            take_modulus();
        end
        if (count == mod_current) begin
            if (cycle_index > 0 && cycle_index <= PERIODS + 1)
                cycle_excess[cycle_index - 1] = $realtime - cycle_start - mod_current * T_DCO;
            cycle_start = $realtime;
            cycle_index++;
            count       = 0;
            mod_current = mod_next;
            if (MMD_REGISTERED) begin
                mod_next = mod;
                take_modulus();
            end
            div_out <= #(MMD_DELAY) 1'b1;
            div_out <= #(MMD_DELAY + DIV_WIDTH) 1'b0;
        end
    endtask

    always @(mod) begin
        mod_changed_at = $realtime;
        if ($realtime - mod_sampled_at < mod_hold_min)
            mod_hold_min = $realtime - mod_sampled_at;
    end

    initial begin : dco
        real edge_time;
        real period;
        @(posedge rst_n);
        repeat (START_REF - 1) @(posedge clk_ref);
        #(T_REF - MMD_DELAY);
        mod_current = mod;
        mod_next    = mod;
        count       = mod_current - 1;
        edge_time   = $realtime;
        dco_started = 1'b1;
        forever begin
            divider_edge();
            period = dco_period();
            if (adjust_steps > 0) begin
                period       = period + adjust_left / adjust_steps;
                adjust_left  = adjust_left - adjust_left / adjust_steps;
                adjust_steps = adjust_steps - 1;
            end
            edge_time = edge_time + period;
            #(edge_time - $realtime);
        end
    end

    // ------------------------------------------------------------------------
    // DTC pair
    // ------------------------------------------------------------------------
    logic ref_dly = 1'b0;
    logic div_dly = 1'b0;
    bit   ref_busy = 1'b0;
    bit   div_busy = 1'b0;
    real  ref_dly_time;
    real  div_dly_time;

    always @(posedge clk_ref) begin : dtc_r
        bit counted;
        counted  = dco_started;
        ref_busy = 1'b1;
        #(DTC_OFFSET + code_r * DTC_LSB);
        ref_busy = 1'b0;
        ref_dly_time = $realtime;
        if (counted) begin
            if (ref_count <= PERIODS) ref_times[ref_count] = ref_dly_time;
            ref_count++;
        end
        ref_dly = 1'b1;
        #(DIV_WIDTH);
        ref_dly = 1'b0;
    end

    always @(posedge div_out) begin
        div_busy = 1'b1;
        #(DTC_OFFSET + code_d * DTC_LSB);
        div_busy = 1'b0;
        div_dly_time = $realtime;
        div_dly = 1'b1;
        #(DIV_WIDTH);
        div_dly = 1'b0;
    end

    always @(code_r) if (ref_busy) code_moves++;
    always @(code_d) if (div_busy) code_moves++;

    // ------------------------------------------------------------------------
    // BBPD with retiming on the falling reference edge
    // ------------------------------------------------------------------------
    logic sampled = 1'b0;
    logic early   = 1'b0;
    logic toggle  = 1'b0;

    always @(posedge ref_dly) sampled <= div_dly;

    always @(negedge clk_ref) begin
        early   <= sampled;
        prop_dn <= sampled;
        prop_up <= ~sampled;
        toggle  <= ~toggle;
    end

    // The integral path sees alternating decisions while the loop is open.
    assign early_logic = loop_closed ? early : toggle;

    // ------------------------------------------------------------------------
    // Phase error, one entry per reference edge after the DCO starts
    // ------------------------------------------------------------------------
    real div_times [0:PERIODS + START_REF];

    always @(posedge div_dly) begin
        if (div_count <= PERIODS) div_times[div_count] = div_dly_time;
        div_count++;
    end

    // Error of period k is complete once both delayed edges are in
    always @(negedge clk_ref) begin : pair
        int k;
        k = ref_count - 1;
        if (k >= 0 && k <= PERIODS && div_count > k) begin
            error_ps[k] = div_times[k] - ref_times[k];
            decision[k] = sampled ? 1 : -1;
            fine_log[k] = fine + fine_dither;
            if (trace_file != 0)
                $fdisplay(trace_file, "%0d %0.4f %0d %0d %0d %0d %0d",
                          k, error_ps[k], decision[k], fine, mod, code_r, code_d);
            if (loop_closed && (error_ps[k] > T_DCO / 2.0 || error_ps[k] < -T_DCO / 2.0))
                slips++;
        end
    end

    // ------------------------------------------------------------------------
    // Open-loop alignment, then loop closure with the start error
    // ------------------------------------------------------------------------
    real open_min;
    real open_max;
    real open_mean;

    initial begin : close_loop
        string trace_name;
        if ($value$plusargs("trace=%s", trace_name))
            trace_file = $fopen(trace_name, "w");
        wait (ref_count == OPEN_PERIODS + 1);
        @(negedge clk_ref);
        #1.0;
        open_min  = 1.0e9;
        open_max  = -1.0e9;
        open_mean = 0.0;
        for (int k = 4; k <= OPEN_PERIODS; k++) begin
            if (error_ps[k] < open_min) open_min = error_ps[k];
            if (error_ps[k] > open_max) open_max = error_ps[k];
            open_mean = open_mean + error_ps[k];
        end
        open_mean = open_mean / (OPEN_PERIODS - 3);
        adjust_left  = START_ERROR_PS - open_mean;
        adjust_steps = 2;
        loop_closed  = 1'b1;
        closed_at    = ref_count;
    end

    // Gauss-Jordan on the augmented normal equations
    real normal [0:19];
    real coefficient [0:3];
    bit  singular;

    task automatic solve_normal();
        real factor;
        real swap;
        int  pivot;
        singular = 1'b0;
        for (int col = 0; col < 4; col++) begin
            pivot = col;
            for (int i = col + 1; i < 4; i++)
                if ((normal[i * 5 + col] < 0 ? -normal[i * 5 + col] : normal[i * 5 + col]) >
                    (normal[pivot * 5 + col] < 0 ? -normal[pivot * 5 + col] : normal[pivot * 5 + col]))
                    pivot = i;
            if ((normal[pivot * 5 + col] < 0 ? -normal[pivot * 5 + col] : normal[pivot * 5 + col]) < 1.0e-9) begin
                singular = 1'b1;
                for (int i = 0; i < 4; i++) coefficient[i] = 0.0;
                return;
            end
            for (int j = 0; j < 5; j++) begin
                swap        = normal[col * 5 + j];
                normal[col * 5 + j]   = normal[pivot * 5 + j];
                normal[pivot * 5 + j] = swap;
            end
            for (int i = 0; i < 4; i++) if (i != col) begin
                factor = normal[i * 5 + col] / normal[col * 5 + col];
                for (int j = 0; j < 5; j++)
                    normal[i * 5 + j] -= factor * normal[col * 5 + j];
            end
        end
        for (int i = 0; i < 4; i++) coefficient[i] = normal[i * 5 + 4] / normal[i * 5 + i];
    endtask

    // ------------------------------------------------------------------------
    // Figures and checks
    // ------------------------------------------------------------------------
    initial begin : report
        int  first;
        int  settle;
        real peak;
        real low;
        real high;
        real sum_square;
        real start_error;
        real row [0:4];
        real detector_slope;
        bit  dco_singular;
        real b1;
        real b2;

        wait (ref_count == PERIODS + 1);
        #(T_REF);

        first       = PERIODS - HOLD_PERIODS + 1;
        start_error = error_ps[closed_at + 1];
        peak = 0.0;
        low  = 1.0e9;
        high = -1.0e9;
        sum_square = 0.0;
        for (int k = first; k <= PERIODS; k++) begin
            if (error_ps[k] > high) high = error_ps[k];
            if (error_ps[k] < low)  low  = error_ps[k];
            sum_square = sum_square + error_ps[k] * error_ps[k];
        end
        peak = (high > -low) ? high : -low;

        settle = closed_at;
        for (int k = closed_at; k <= PERIODS; k++)
            if (error_ps[k] > HOLD_LIMIT_PS || error_ps[k] < -HOLD_LIMIT_PS)
                settle = k + 1;

        // Least squares over the hold window, with the fine code as a regressor
        // so that the integral path does not bias the proportional slope. The
        // DCO's own excess phase per cycle is free of DTC rounding, which the
        // decisions correlate with at the detector.
        for (int pass = 0; pass < 2; pass++) begin
            for (int i = 0; i < 20; i++)
                normal[i] = 0.0;
            for (int k = first; k < PERIODS; k++) begin
                row[0] = 1.0;
                row[1] = decision[k];
                row[2] = decision[k - 1];
                row[3] = 0.5 * (fine_log[k] + fine_log[k + 1]) - FINE_START;
                row[4] = (pass == 0) ? cycle_excess[k] : error_ps[k + 1] - error_ps[k];
                for (int i = 0; i < 4; i++)
                    for (int j = 0; j < 5; j++)
                        normal[i * 5 + j] += row[i] * row[j];
            end
            solve_normal();
            if (pass == 0) begin
                b1 = coefficient[1];
                b2 = coefficient[2];
                dco_singular = singular;
            end else begin
                detector_slope = coefficient[1] + coefficient[2];
            end
        end

        $display("case: N = %0d + %0d/65536, mod_lead = %0d, sample_lead = %0d, registered = %0d, shift = %0d",
                 FCW_INT, FCW_FRAC, MOD_LEAD, SAMPLE_LEAD, MMD_REGISTERED, SHIFT);
        $display("dtc_gain = %0d", GAIN);
        $display("open_spread_ps = %0.3f", open_max - open_min);
        $display("start_error_ps = %0.3f", start_error);
        $display("settle_periods = %0d", settle - closed_at);
        $display("hold_error_pp_ps = %0.3f", high - low);
        $display("hold_error_rms_ps = %0.3f", $sqrt(sum_square / HOLD_PERIODS));
        $display("hold_error_peak_ps = %0.3f", peak);
        $display("correction_now_ps = %0.4f", b1);
        $display("correction_late_ps = %0.4f", b2);
        $display("correction_ps = %0.4f", b1 + b2);
        $display("correction_detector_ps = %0.4f", detector_slope);
        $display("expected_correction_ps = %0.4f", KP * T_REF);
        $display("fine_final = %0d", fine);
        $display("mod_setup_min_ps = %0.1f", mod_setup_min);
        $display("mod_hold_min_ps = %0.1f", mod_hold_min);
        $display("slips = %0d", slips);
        $display("code_moves = %0d", code_moves);

        check(unknown_outputs == 0, "no unknown output after reset");
        check(code_moves == 0, "no DTC code moves while its DTC converts");
        check(open_max - open_min < 2.0, "open-loop error flat over the accumulator wrap");
        check(start_error > START_ERROR_PS - 3.0 && start_error < START_ERROR_PS + 3.0,
              "start error applied");
        check(slips == 0, "no cycle slip");
        check(settle <= first, "settled before the hold window");
        check(peak <= HOLD_LIMIT_PS, "phase error held in the hold window");
        check(!dco_singular, "decisions vary in the hold window");
        check(b1 + b2 > 0.7 * KP * T_REF && b1 + b2 < 1.3 * KP * T_REF,
              "correction per period has the right sign and size");
        check(fine > 0 && fine < 1023, "fine code inside its range");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $display("%0d PASS, %0d FAIL", passes, failures);
        if (trace_file != 0) $fclose(trace_file);
        if (failures != 0) $fatal(1, "loop bench failed");
        $finish;
    end

endmodule
