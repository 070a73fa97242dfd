// ============================================================================
// parterre_dco.va  -  ring DCO as bounded excess phase
// ============================================================================

`include "disciplines.vams"

// Every code input is a 0/1 V level from a dac_bridge. The output x is the
// DCO's excess time in ps against the nominal period of the setting, so it
// stays bounded while the loop is locked and no DCO edge is simulated.
module parterre_dco(f9, f8, f7, f6, f5, f4, f3, f2, f1, f0,
                    b4, b3, b2, b1, b0, s1, s0, up, wander, x);
    input  f9, f8, f7, f6, f5, f4, f3, f2, f1, f0;
    input  b4, b3, b2, b1, b0, s1, s0, up, wander;
    output x;
    electrical f9, f8, f7, f6, f5, f4, f3, f2, f1, f0;
    electrical b4, b3, b2, b1, b0, s1, s0, up, wander, x;

    // Tuning table
    parameter real t_nominal   = 250.25 from (0:inf);   // ps, the setting's N times T_dco
    parameter real band_ref    = 5;                     // band of the fit
    parameter real t_fast      = 244.0 from (0:inf);    // ps at band_ref, fine 0
    parameter real t_band      = 0.0;                   // ps a band step
    parameter real t_band2     = 0.0;                   // ps a band step squared
    parameter real t_fine      = 0.0133;                // ps a fine code at band_ref
    parameter real t_fine_band = 0.0;                   // change of t_fine a band step

    // Proportional step at each strength, (f_up - f_down) / mean
    parameter real kp0 = 80e-6;
    parameter real kp1 = 125e-6;
    parameter real kp2 = 780e-6;
    parameter real kp3 = 830e-6;

    // Wander input in ps a reference period, and the starting excess time
    parameter real t_ref   = 4000.0 from (0:inf);
    parameter real x_start = 0.0;

    real fine, band, strength1, strength0, kp, mean, period;

    analog begin
        fine = 512 * V(f9) + 256 * V(f8) + 128 * V(f7) + 64 * V(f6) + 32 * V(f5)
             + 16 * V(f4) + 8 * V(f3) + 4 * V(f2) + 2 * V(f1) + V(f0);
        band = 16 * V(b4) + 8 * V(b3) + 4 * V(b2) + 2 * V(b1) + V(b0) - band_ref;
        strength1 = V(s1);
        strength0 = V(s0);
        kp = kp0 * (1 - strength1) * (1 - strength0) + kp1 * (1 - strength1) * strength0
           + kp2 * strength1 * (1 - strength0) + kp3 * strength1 * strength0;

        // mean period linear in the fine code, the pair at -+Kp/2 about it
        mean = t_fast + t_band * band + t_band2 * band * band
             + (t_fine + t_fine_band * band) * fine;
        period = mean / (1 + kp * (V(up) - 0.5));

        V(x) <+ x_start + 1e12 * idt(t_nominal / period - 1 + V(wander) / t_ref, 0.0);
    end
endmodule
