# Behavioural loop model: design notes

## 1. Design

The loop model runs in ngspice around the real loop logic. The DCO is a Verilog-A module compiled by OpenVAF that integrates the excess phase of the ring against the nominal period of the setting, so the phase node stays bounded and no DCO edge is simulated. The divider, the DTC pair and the detector are evaluated once a reference period, at the reference edge, which the logic's clock makes a breakpoint. The logic (rtl/parterre_logic.sv with its presets as parameters) runs in Icarus through d_cosim, inside the same top as the model's edge evaluation. A reference period costs about 50 time points and 4 ms of CPU, against about 32 CPU-s for the whole transistor loop.

The following table lists the parts of the model.

| Part | File | Function |
|---|---|---|
| parterre_dco | model/parterre_dco.va | excess time x of the ring in ps, from the band, fine, strength and decision levels and a seeded wander input |
| model_edges | model/model_edges.sv | divider count against the ideal count, and the pair's delay from the launched codes, as one word in 1/256 ps |
| model_loop_top | model/model_loop_top.sv | parterre_logic and model_edges under one Icarus top for d_cosim |
| loop_model | model/loop_model.sp | bridges, the DCO instance, the detector input and the detector's two flops |
| loop_model.py | parterre/loop_model.py | compiles the parts, writes the deck with its fitted values and noise sources, runs it and reads the per-edge records |
| model_measure.py | parterre/model_measure.py | loop gains, detector gain, linearised jitter transfer, spurs |
| model_bench.py | benches/model_bench.py | transistor runs at the corner, the fit, and the model runs behind the model and spur figures |

### 1.1 DCO

Every code input of parterre_dco is a 0 or 1 V level from a dac_bridge with 1 ps edges. With b the band code less the band of the fit, f the fine code and s the strength, the mean period and the period in the decision's state are

    T_mean = t_fast + t_band·b + t_band2·b² + (t_fine + t_fine_band·b)·f
    T      = T_mean / (1 + Kp(s)·(up − 1/2))

so Kp(s) is (f_up − f_down) over their mean, the definition of parterre.measure.proportional_step. The output is the excess time in ps,

    x(t) = x_start + ∫ (T_nom / T − 1 + w(t) / T_ref) dt,

where T_nom is T_ref/N of the setting and w is the seeded wander in ps a reference period. x rises when the ring runs fast. The integrand is constant between code changes, so trapezoidal integration with a breakpoint at every bridge edge is exact.

### 1.2 Divider and DTC pair

The divider takes a modulus at divider edge k for the cycle from edge k+1 to k+2, as the registered transistor divider does. In lock the divider edges lie within a few ps of the reference edges, so the model takes divider edge k at reference edge k. With L_k the modulus taken two edges earlier, the divider's count against the ideal count is

    c_k = c_(k−1) + L_k − N          (DCO periods, exact in 2^-16)

and a positive c_k makes the divider edge late by c_k·T_nom. The pair's differential delay D(x) at x = code_d is a 512-entry curve. Each branch is taken as half of it, so that the pair's delay for any two codes is ½·(D(code_d) + D(511 − code_r)), which is D(x) for the logic's opposite codes. The word for edge k is formed 1 ps after the falling edge before it, once the logic has launched its codes, and holds through the edge.

### 1.3 Detector

The detector's input is a behavioural voltage in ps,

    e(t) = W_k − x(t) + n_k − r_k,

with W_k = offset + ½·(D(code_d) + D(511 − code_r)) + c_k·T_nom, n the seeded detector noise and r the reference's phase modulation (positive: reference late). e is div_dly − ref_dly, so a negative e is an early decision. One adc_bridge compares e with 0, a d_dff samples the compare on the rising clk_ref edge that also clocks the logic, and a second d_dff retimes it on the falling edge with the detector's measured clock-to-output delay. Its output is early for the logic, and its complement drives the DCO's up input, so the proportional step acts half a period after the edge and the integral path sees the decision on the next rising edge, as in the transistor loop. Every bridge and gate delay is set in the deck (1 ps, or the measured delay).

### 1.4 Noise sources

Random noise enters as piecewise-constant sources written from fixed seeds, one value a reference period, stepping on the falling edges so that each value holds through its reference edge. trnoise is not used, because it cannot be seeded. The sizes below stand in for the noise budget, which is not built yet, and are the plan's allocation at the worst corner.

| Source | Enters | Size | Seed (setting i, spur word k) |
|---|---|---|---|
| DCO wander | w, integrated into x | 1.18 ps a reference period, which a first-order loop of 5 MHz turns into 2.5 ps rms | 2i, 200 + 2k |
| DTC pair and detector | n, at the detector input | 1.1 ps rms a reference edge | 2i + 1, 201 + 2k |

### 1.5 Simulator settings

Every model deck includes spice/loop_options.sp (trap, trtol 100, xtrtol 100, abstol 1e-10, chgtol 1e-16) and runs with a largest step of 500 ps. The run folder's .spiceinit sets num_threads=1 and xtrtol 100 and loads the compiled DCO, and each log is checked for "Override trtol to 100" and for the end of the run. The block measurements of the bench run with the same options file and the 2.5 ps largest step of the loop deck, except the DTC deck, which runs at 2 ps (section 7).

## 2. Fit at the corner

benches/model_bench.py measures the blocks at its own corner through the sign-off header and netlist, fits the model and runs it. It reads nothing from another bench's folder. It calls the lock bench's operating point, includes and driver helpers (benches/loop_bench.py), so its decks start the same way. The following table lists the transistor runs.

| Run | Deck | Taken from it |
|---|---|---|
| band table | ring, buffer, divider (modulus 8) and switch loads from the operating point of band 0; bands 0, 8, 16 and 24 at fine 0 and band 0 at fine 1023, 9 edges a segment after 2 ns | period against band (quadratic fit) and fine slope, for choosing each setting's band and for the band search |
| tuning | the same from the operating point of the 4 GHz band after 16 ns; prop_up and prop_dn held at every strength (40 periods each, whole divider cycles, after 1.5 ns), then each setting's band at fine 0 and 1023 (16 periods after 3 ns) | Kp at strengths 0 to 3 by proportional_step, each setting's tuning line, the divider delay |
| DTC pair | bias, reference buffer, pair and detector with mismatch seed 1 on the pair and its bias, ten periods at the reset codes, then x stepped once a period over 24, 80, 127, 128, 192, 255, 256, 320, 383, 384, 432 and 488 | D(x), the detector's delay |

The threshold offsets are drawn with delvtrand = vt_sigma/sqrt(nfin) on every device of the two branches and the bias, in the bench's own order, so its seed 1 is not the dtc bench's seed 1. Kp of the other settings is the 4 GHz band's, scaled by frequency, because the proportional loads are fixed capacitors. The hold strength of a setting is the one whose Kp lies nearest 1.2e-4. The counts hold prop_up at strength 1, so each tuning line is moved down by half that Kp to its mean. The fine preset of a setting is the fractional code at which the line meets the target, and the gain word is 128·T_dco over the pair's step, fitted over the window that the map drives. D(x) between the measured codes is interpolated linearly, both codes of each major carry are measured, and the curve is continued straight beyond the ends.

The divider delay is the mean time from a DCO edge to the next div_out edge, which is only known modulo one DCO period. It enters the detector input as a constant offset, which the start alignment absorbs. The detector delay is taken from the retiming clock's edge to the move of prop_up or prop_dn.

## 3. Figures

### 3.1 Jitter transfer

Each setting runs from reset with its start error aligned to 0 ps on the fifth edge, for 512 periods of settling and 4096 periods with both noise sources on. The jitter transfer is the reference-to-output transfer of the loop linearised at its own operating point, which is measured from the run in three parts:

1. The phase moved by a decision and by the fine code: the step of x from edge k to k+1, less the known wander, fitted on decision k, decision k−1, the mean fine code over the interval and a constant.
2. The detector's equivalent gain K = −E[d·e]/E[e²] about the mean, the best linear fit of the decisions on the error (the Bussgang gain, √(2/π)/σ for a Gaussian error).
3. The transfer from these gains, with the proportional step split over the two intervals as fitted, and the integral path adding 2^-SHIFT fine LSB a decision, which reaches the ring half in the third and fully from the fourth interval after its edge.

With β the phase a decision (negative in a sound loop), a its share after the edge, γ the phase a fine LSB a period and F(z) = −β·(a + (1 − a)/z) − γ·2^-SHIFT·(z^-2 + z^-3)/(2·(1 − 1/z)), the transfer is

    H(z) = K·F(z) / (z − 1 + K·F(z)),   z = exp(j·2π·f/f_ref).

The bandwidth is the lowest frequency at which |H| falls below 1/√2, and the peaking is the largest |H| in dB. A loop whose linearised form has a pole outside the unit circle, or whose error over the window has not settled (mean beyond 10 ps or rms beyond 0.1 DCO period), has no bandwidth and reads 0. A run at the tt values with every Kp negated, as the swapped controls of the planted fault would measure them (plain ngspice, run dev2), drifted to 329 ps rms and read 0. The planted fault itself was not run.

The linearised transfer was checked against tones (run try4, plain ngspice on the typed tt values of the lock bench): twelve tones of 1 ps from 0.5 to 15 MHz on the reference, 16384 periods. The tone responses followed the linear form within the scatter that the noise leaves on each tone (about 0.1 in magnitude), with the measured −3 dB point between 1.5 and 2.0 MHz against 2.1 MHz from the gains.

### 3.2 Fractional spur

The spur bench runs every word N = 15 + k/64, k = 1 to 63, in the 3.996 GHz band, each from its own reset for 192 periods of settling and 512 periods (eight fractional cycles) with the noise sources on. The spur is the largest line of the output's excess time on the multiples of f_ref/64, and a time deviation of amplitude A gives 20·log10(π·f0·A) dBc. spur.worst_dbc is defined after the LMS calibration, which is not in parterre_logic, so the bench prints the sweep with the gain word of the pair's measured step as spur.worst_dbc_fixed_gain and then stops with an error.

At tt (run spur_tt) the sweep without calibration gave −31.0 dBc at k = 7, and 10 of the 63 words lay above −35 dBc, all on the lowest bin (f_ref/64, 3.9 MHz). A 512-period record has bins of 488 kHz, and 3.9 MHz lies near the loop's peaking, where the output's random phase is largest. The sweep does not separate a spur from the random phase that falls in the same bin, which was not measured on its own. Longer records, or the same seeds with the DTC correction ideal as a reference, are needed before the row can be judged.

### 3.3 Results

Every figure below comes from the model fitted to the schematic (pre-layout) at its corner, through `signoff sim` of the model bench at one corner each (runs tt4, ss3 and ff4 under build/sim/model/). Run ss3 was made before the DTC deck ran with a 2 ps step (section 7), so its pair was measured at 2.5 ps. The fit gave the figures in the following table.

| Fit | tt | ss_hot | ff_cold |
|---|---|---|---|
| 4 GHz band | 5 | 1 | 12 |
| Kp at strengths 0 to 3 in the 4 GHz band (ppm) | 71.1, 125.6, 782.8, 830.9 | 165.4, 226.1, 1306.7, 1394.3 | 44.1, 68.1, 428.4, 452.1 |
| pair step, seed 1, over the 2.0 GHz window (ps) | 1.302 | 1.456 | 1.100 |
| pair INL over the same window, piecewise linear through the measured codes (ps) | 2.22 | 2.19 | 1.65 |
| detector delay, retiming edge to the proportional outputs (ps) | 54.1 | 73.5 | 41.6 |
| divider delay, modulo a DCO period (ps) | 17.4 | 22.5 | 14.1 |

The following table gives each setting's presets and figures. The hold strength is the one whose Kp, scaled from the 4 GHz band, lies nearest 1.2e-4.

| Setting | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 2.000 GHz (N = 8) | band, fine preset | 15, 35.75 | 7, 178.21 | 29, 533.89 |
| | hold strength, Kp (ppm) | 1, 62.6 | 1, 113.1 | 1, 34.4 |
| | phase a decision (ps) | −0.125 | −0.226 | −0.069 |
| | error rms at the detector (ps) | 6.66 | 4.59 | 12.89 |
| | bandwidth (MHz), peaking (dB) | 1.11, 4.20 | 2.08, 2.22 | 0.56, 7.93 |
| 3.004 GHz (N = 12 + 1/64) | band, fine preset | 8, 456.63 | 3, 348.25 | 18, 220.38 |
| | hold strength, Kp (ppm) | 1, 94.0 | 0, 124.2 | 1, 51.6 |
| | phase a decision (ps) | −0.188 | −0.248 | −0.103 |
| | error rms at the detector (ps) | 4.92 | 4.34 | 7.53 |
| | bandwidth (MHz), peaking (dB) | 1.84, 2.58 | 2.60, 2.42 | 0.92, 5.06 |
| 3.996 GHz (N = 15 + 63/64) | band, fine preset | 5, 298.63 | 1, 385.66 | 12, 422.76 |
| | hold strength, Kp (ppm) | 1, 125.1 | 0, 165.3 | 1, 68.7 |
| | phase a decision (ps) | −0.250 | −0.331 | −0.137 |
| | error rms at the detector (ps) | 4.89 | 4.05 | 6.68 |
| | bandwidth (MHz), peaking (dB) | 2.22, 2.14 | 3.36, 1.84 | 1.20, 3.92 |

The rows of the specification read the following figures.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| model.bandwidth_min_mhz | 1.11 | 2.08 | 0.56 | 3.0 or more, missed |
| model.bandwidth_max_mhz | 2.22 | 3.36 | 1.20 | 8.0 or less, met |
| model.peaking_db | 4.20 | 2.42 | 7.93 | 2.0 or less, missed |

The loop is too narrow and peaks too much at every corner. A decision moves the phase by Kp·T_ref/2 a period about the mean (0.25 ps at 125 ppm), half of the 0.5 ps that the plan sized the bandwidth on, and the budget's DCO wander (1.18 ps a period) outruns that step, so the detector sees 4 to 13 ps rms and its gain is low. The proportional loads are fixed capacitors, so Kp falls with the frequency, and at 2.0 GHz at tt no strength comes near 1.2e-4 (strength 1 gives 63 ppm and strength 2 gives 391 ppm). At ff_cold the hold strength gives 68.7 ppm even in the 4 GHz band and 34.4 ppm at 2.0 GHz, and the bandwidth falls to 0.56 MHz. The integral path at SHIFT 7 gives 1/55 of the proportional step a decision in the 4 GHz band at tt, more than the plan's 1/64, and with the low detector gain the loop is underdamped. The noise sizes are the plan's allocation, not a measurement, so these figures move once the noise budget is built.

## 4. Lock bench comparison

parterre.loop_model.lock_run runs the model on parterre_logic with exactly the lock bench's presets: the counted frequencies of the preset band at fine 0 and 1023, the fine preset with its fraction, Kp at every strength, the pair's step and gain word, the frequency word, the shift, the acquisition gear, the start error and the number of periods. The DCO's tuning line passes through the target at the fine preset with the slope of the two counts, and the pair is the linear curve of the measured step. It aligns the start error on the lock bench's fifth edge in up to four short passes and returns the detector error (ps) and the decision of each period from there. The lock bench takes the correction per period of both runs with its own fit (correction_slope), and step_mismatch_pct is their difference over the transistor figure.

tests/test_model.py holds the cases with a known answer. With the dither off, the integral step at 2^-10 LSB and a start error of ±100 ps, every decision goes one way, and the error moves each period by exactly T_ref·(T_nom/T − 1) of the held state, so the two runs differ by Kp·T_ref a period. With the lock bench's presets at tt (band 5, fine 296.533, Kp 127.6 ppm at strength 1 and 827 ppm at strength 3, step 1.5047 ps, gain word 21288, accumulator phase 32768; plain ngspice, run try5), the model came down from 30 ps at 1.65 ps a period in the acquisition gear, settled within 10 ps after 12 periods (the transistor run of the sign-off release: 13), and held within 3.00 ps peak (mean −0.19 ps) over the last 40 periods (transistors: 2.35 ps, mean −0.38 ps). Its correction per period over the hold window is 0.736 ps, against 0.778 ps on transistors, 5.4 % apart.

## 5. Cost

The following table gives the CPU seconds of each bench run, from the bench's own count of its ngspice runs.

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| band table (5 segments, 2.5 ps step) | 217 | 287 | 318 |
| tuning (Kp at four strengths, three tuning lines) | 914 | 830 | 1253 |
| DTC pair (22 periods) | 129 | 147 | 112 |
| model, three settings (13866 reference periods) | 54.5 | 61.5 | 50.7 |
| whole bench | 1319 | 1328 | 1741 |

The model costs 3.7 to 4.4 ms of CPU a reference period, about 50 time points, against 32.5 CPU-s a period for the whole transistor loop (the lock bench at tt, 2080 CPU-s for its 64-period run in the CPU table of the release), so it runs 7300 to 8900 times faster. The bench misses its budget of 4 CPU-minutes a corner by five to seven times. The spur bench at tt took 1403 CPU-s against 3 minutes, of which the sweep of 63 words (45480 reference periods) took 225 CPU-s and the block runs the rest. Almost all of it is the transistor ring at the loop deck's 2.5 ps step, and Kp at four strengths alone needs about 80 ns of it.

## 6. Not built

The model runs parterre_logic only. The hop, cold start and loss-of-reference figures (model.hop_us, model.cold_start_us, model.lor_flag_cycles, model.lor_drift_pct) need the hop table, sequencer, band search and watchdog of parterre_control, and spur.worst_dbc needs its LMS calibration. The model does not run parterre_control yet, and those figures are not printed. The model's divider takes its edge at the reference edge, so it holds only while the loop is within half a reference period of lock. A cold start with band search needs div_out as a clock of its own (an edge from the excess phase crossing whole divider cycles), which is not built.

## 7. Design failures

**Noisy runs never aligned.** The first bench run aimed every transfer run at 0 ps on the fifth edge within 0.01 ps. With the noise sources on, the decisions before that edge change from pass to pass, so each pass moved the start by a few proportional steps and four passes missed by 1.65 ps (tt, run tt1). Noisy runs are now aimed within 5 ps, which the 512 settling periods absorb.

**Pair curve read on a drifting pair.** The first DTC run held the reset codes for two periods and gave 6.5 ps of INL over the 2.0 GHz window for seed 1 at tt (run tt1), where the dtc bench gives 1.74 ps. The operating point is the mismatch-free pair's, so the mirror nodes of the mismatched pair start away from their running level and the delays move by up to 3 ps a period for the first periods (the dtc notes, item 13). The codes rise in time, so the drift read as a bow. The pair now holds its reset codes for ten periods, as the dtc bench does. The same seed's step (1.149 ps) is 25 % below the mismatch-free step, so its 2.0 GHz window reaches x = 38 to 473, and the measured codes were widened to 24 to 488.

**DTC deck aborted at ff_cold.** With the 2.5 ps step the DTC deck stopped with "timestep too small" at a source inverter at 8.7 ns (run ff3), as the dtc notes report for the detector's decisions at ff_cold. The DTC deck now runs at 2 ps at every corner. The step is not neutral: at tt the pair's step read 1.256 ps at 2.5 ps (run tt2) and 1.302 ps at 2 ps (run spur_tt), 3.7 % apart. A branch that started high from its initial conditions also gave one extra ref_dly edge at ss_hot (run ss2), so the edges are now taken period by period after each source edge.

**Fit over its CPU budget.** The block runs of the first tt run cost 1259 CPU-s against 240. The tuning deck alone took 931 CPU-s for 200 ns of the ring at the loop deck's 2.5 ps step, about 4.6 CPU-s a simulated ns on the shared machine. The Kp windows were cut to 40 periods of whole divider cycles (the counts hold the modulus at 8) and the tuning lines to 16 periods, which saves about a sixth. Kp at four strengths needs at least 8 × 10 ns of the ring at 4 GHz, so the budget cannot be met at this step; section 5 gives the cost of each run.
