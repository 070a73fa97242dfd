// ============================================================================
// analog_model.sv  -  behavioural DCO, divider, DTC pair, detector, switch
// ============================================================================

`timescale 1ps/1fs

module analog_model #(
    parameter real T_REF_PS     = 4000.0,
    parameter real F_TOP_GHZ    = 9.27,
    parameter real BAND_LOAD    = 0.25251,
    parameter real FINE_LOAD    = 3.29e-4,
    parameter real SUPPLY_GAIN  = 1.65,
    parameter real KP_LOW_PPM   = 45.0,
    parameter real KP_RATIO     = 1.25,
    parameter real KP_GEAR_PPM  = 800.0,
    parameter real DTC_OFFSET   = 60.0,
    parameter int  SEED         = 12345,
    parameter int  WANDER_SEED  = 6789
) (
    input  logic       clk_ref,
    input  logic [4:0] band,
    input  logic [9:0] fine,
    input  logic       fine_dither,
    input  logic [2:0] prop_str,
    input  logic       gear,
    input  logic       prop_freeze,
    input  logic [8:0] code_r,
    input  logic [8:0] code_d,
    input  logic [4:0] mod,
    input  logic       dco_en,
    input  logic       sw_rst_n,
    input  logic       sel,
    input  int         launch_index,
    output logic       div_out,
    output logic       early,
    output logic       sw_ref_selected
);

    // ------------------------------------------------------------------------
    // Settings that a case may change while it runs
    // ------------------------------------------------------------------------
    real supply      = 0.0;      // relative supply change
    real held_ghz    = 0.0;      // nonzero: the ring ignores its codes
    real dtc_step_ps = 1.56;     // differential step a code of x
    bit  dtc_swapped = 1'b0;     // branches driven by the other code
    real noise_ps    = 1.1;      // rms timing noise at the detector
    real wander_ps   = 0.3;      // rms white wander of the ring a period
    event retune;

    // ------------------------------------------------------------------------
    // Ring DCO
    // ------------------------------------------------------------------------
    bit prop_high = 1'b0;

    // The same Kp in every band, about 1.25 a strength step
    function automatic real kp_ppm(input logic [2:0] strength, input logic gear_on);
        if (gear_on)
            return KP_GEAR_PPM;
        return KP_LOW_PPM * KP_RATIO ** strength;
    endfunction

    function automatic real centre_ghz(input int band_code, input int fine_code);
        return F_TOP_GHZ * (1.0 + SUPPLY_GAIN * supply)
               / (1.0 + BAND_LOAD * band_code + FINE_LOAD * fine_code);
    endfunction

    function automatic real frequency_ghz();
        real centre;
        real step;
        if (held_ghz > 0.0)
            return held_ghz;
        centre = centre_ghz(band, fine + fine_dither);
        step   = kp_ppm(prop_str, gear) * 1.0e-6;
        return centre * (prop_high ? 1.0 + step / 2.0 : 1.0 - step / 2.0);
    endfunction

    // ------------------------------------------------------------------------
    // Divider
    // ------------------------------------------------------------------------
    // The phase is integrated in DCO cycles between changes of the codes, so
    // no DCO edge is simulated. The word on mod at div_out edge k sets the
    // cycle from edge k+1 to edge k+2.
    event retime;
    real  phase        = 0.0;
    real  last_time    = 0.0;
    real  frequency    = 0.0;
    int   count_now    = 8;
    int   count_next   = 8;
    int   launch_now   = 0;
    int   launch_next  = 0;
    real  cycle_start  = 0.0;
    real  cycle_ghz    = 0.0;
    int   cycles       = 0;
    bit   expired;

    always @(band, fine, fine_dither, prop_str, gear, prop_high, dco_en, retune) -> retime;

    // White wander: a Gaussian phase step once a reference period, taken in
    // by the ring loop at its next wake-up
    int  wander_seed = WANDER_SEED;
    real wander_cycles = 0.0;

    always @(posedge clk_ref) if (wander_ps > 0.0 && frequency > 0.0) begin
        wander_cycles = wander_cycles
                      + wander_ps * frequency * $dist_normal(wander_seed, 0, 1000) / 1000.0;
        -> retime;
    end

    initial begin : ring
        div_out = 1'b0;
        forever begin
            phase     = phase + ($realtime - last_time) * frequency;
            last_time = $realtime;
            if (dco_en !== 1'b1) begin
                phase      = 0.0;
                frequency  = 0.0;
                count_now  = mod;
                count_next = mod;
            end else begin
                frequency = frequency_ghz() * 1.0e-3;
                phase     = phase + wander_cycles;
            end
            wander_cycles = 0.0;
            expired = 1'b0;
            fork
                begin
                    if (frequency > 0.0) begin
                        if (phase < count_now)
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
                cycle_ghz   = count_now / ($realtime - cycle_start) * 1.0e3;
                cycle_start = $realtime;
                cycles++;
                count_now   = count_next;
                launch_now  = launch_next;
                count_next  = mod;
                launch_next = launch_index;
                div_out     = 1'b1;
                div_out    <= #(0.5 * count_now / frequency) 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // DTC pair
    // ------------------------------------------------------------------------
    logic ref_dly = 1'b0;
    logic div_dly = 1'b0;
    real  ref_dly_time = -1.0e9;
    real  div_dly_time = -1.0e9;

    function automatic real branch_ps(input logic [8:0] code);
        return DTC_OFFSET + code * dtc_step_ps / 2.0;
    endfunction

    always @(posedge clk_ref) begin
        ref_dly <= #(branch_ps(dtc_swapped ? code_d : code_r)) 1'b1;
        ref_dly <= #(branch_ps(dtc_swapped ? code_d : code_r) + 1000.0) 1'b0;
    end

    always @(posedge div_out) begin
        div_dly <= #(branch_ps(dtc_swapped ? code_r : code_d)) 1'b1;
        div_dly <= #(branch_ps(dtc_swapped ? code_r : code_d) + 1000.0) 1'b0;
    end

    always @(posedge div_dly) div_dly_time = $realtime;

    // ------------------------------------------------------------------------
    // Detector, retimed on the falling reference edge
    // ------------------------------------------------------------------------
    int  seed = SEED;
    bit  sampled = 1'b0;
    real lead;

    always @(posedge ref_dly) begin
        ref_dly_time = $realtime;
        lead    = $realtime - div_dly_time + noise_ps * $dist_normal(seed, 0, 1000) / 1000.0;
        sampled = (lead > 0.0 && lead < T_REF_PS / 2.0);
    end

    initial early = 1'b0;

    always @(negedge clk_ref) begin
        early <= sampled;
        if (!prop_freeze)
            prop_high <= !sampled;
    end

    // ------------------------------------------------------------------------
    // Clock switch
    // ------------------------------------------------------------------------
    clock_switch_model u_switch (.*);

endmodule
