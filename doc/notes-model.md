# Behavioural loop model: design notes

## 1. Design

The loop model runs in ngspice around the real loop logic. The DCO is a Verilog-A module compiled by OpenVAF that integrates the excess phase of the ring against the nominal period of the setting, so the phase node stays bounded and no DCO edge is simulated. The divider, the DTC pair and the detector are evaluated once a reference period, at the reference edge, which the logic's clock makes a breakpoint. The logic (rtl/parterre_logic.sv with its presets as parameters) runs in Icarus through d_cosim, inside the same top as the model's edge evaluation. A reference period costs about 50 time points and 4 ms of CPU, against about 32 CPU-s for the whole transistor loop. The lock bench's comparison runs this form. The jitter transfer, start-up, hops, loss of reference and the fractional sweep run the control top (rtl/parterre_control.sv), which the chip runs, with the ring and divider in Icarus (section 1.6), at about 0.35 ms of CPU a reference period.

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
| wander.toml | model/wander.toml | the transfer runs at other wander sizes (make model-wander), outside the sign-off configuration |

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

Random noise enters as sequences of one value a reference period, drawn from fixed seeds and stepping on the falling reference edges, so that each value holds through its reference edge. trnoise is not used, because it cannot be seeded. Every model run takes its sequences from parterre.loop_model.noise_sources(corner, seed, count, wander_scale), which returns the DCO wander (ps a reference period) and the detector noise (ps at each reference edge) of the corner. The wander has a white part and a flicker part. The flicker part is a sum of first-order low-pass sections of white sequences, one a decade with poles from 10 kHz to 10 MHz, whose spectrum lies within about 2 dB of 1/f between the outer poles, scaled to its rms size. Seed s draws the white wander from 2s, the detector noise from 2s + 1 and the flicker from 2^20 + s.

The noise budget is not built, so the sizes of every corner are the plan's allocation at the worst corner (the plan, section 5), given in the following table. The wander is the share a reference period that a first-order loop of 5 MHz turns into the allocation's 2.5 ps rms. The budget will replace the table.

| Source | Enters | White | Flicker | Seeds (transfer setting i = 1 to 3, control run, sweep) |
|---|---|---|---|---|
| DCO wander | w, integrated into the ring's phase | 1.18 ps a reference period | none | 2i; 300; 302 |
| DTC pair and detector | n, at the detector input | 1.1 ps rms an edge | | 2i + 1; 301; 303 |

The model bench holds the wander scale as a constant (WANDER_SCALE, 1.0). The wander mode of the bench (make model-wander) runs the transfer again at each scale of WANDER_SCALES (0.5 and 2.0) with the same seeds and detector noise (section 3.6).

### 1.5 Simulator settings

Every model deck includes spice/loop_options.sp (trap, trtol 100, xtrtol 100, abstol 1e-10, chgtol 1e-16) and runs with a largest step of 500 ps (the Verilog-A form) or one reference period (the control top). The run folder's .spiceinit sets num_threads=1 and xtrtol 100 and loads the compiled DCO, and each log is checked for "Override trtol to 100" and for the end of the run. The block measurements of the bench run with the same options file and the 2.5 ps largest step of the loop deck, except the DTC deck, which runs at 2 ps (section 7).

### 1.6 Control logic, ring and divider

The jitter transfer and the figures of start-up, hops, loss of reference and the fractional spur run the real control top (rtl/parterre_control.sv) through d_cosim. Three kinds of run use it, the transfer runs and the control run of the model bench and the fractional sweep of the spur bench, through a second Icarus top, model_control_top (model/control_top.sv), which holds parterre_control, the ring, the divider, the DTC pair and the clock switch. The ring and divider are in Icarus rather than in the Verilog-A ring, because parterre_control needs div_out as a clock and OpenVAF has no events. No DCO edge is simulated: the ring's phase φ in DCO cycles is integrated exactly between changes of its inputs, and the divider emits one div_out edge each time φ reaches the end of its cycle. The parts are listed below.

| Part | File | Function |
|---|---|---|
| model_control_top | model/control_top.sv | reference, parterre_control, ring, divider, detector input, clock switch, register stimulus and records |
| control_model | model/control_model.sp | d_cosim instance, the detector's sample and retiming flops, the end of the run |
| model_control.py | parterre/model_control.py | ring table over every band, build, run, records, and the figures of the control runs |

With b the band, f the fine code, s the strength, u the pair's state (1 up), w_j the wander of reference interval j, Δ the supply shift and T_b, t_b the table's mean period at fine 0 and its period step a fine LSB,

    T_mean   = T_b + t_b·f
    dφ/dt    = (1 + Kp(s, 1/T_mean)·(u − 1/2))·(1 + Δ)·(1 + w_j/T_ref) / T_mean
    Kp(s, F) = Kp_s·F / F_fit

where Kp_s is Kp of strength code s counted in the 4 GHz band and F_fit its counted mean frequency (section 2). A strength that is not counted reaches the top as 0, and the bench stops if a record shows the logic at such a strength. The scaling with F holds for fixed proportional loads. A ring whose proportional step tracks the band has one Kp in every band, and the bench then sets KP_FOLLOWS_FREQUENCY to False, which its function kp_scale reads. The wander steps on the falling edges of the free-running reference, so it goes on when the reference stops, and the supply ramp steps on the falling edges of clk_ref. The pair follows the retimed decision, u = not early, except while prop_freeze is high, when it keeps its state. While dco_en is low the phase stands still. The modulus taken at div_out edge k sets the cycle from edge k+1 to k+2, as the registered divider does.

The detector input is derived from the same phase. After a falling reference edge the codes, the wander, the supply and (after the detector's delay) the pair have all moved, and nothing changes the ring again before the next rising edge, so the divider edge nearest to that edge is known exactly: the last one if it lies within half a period, otherwise the one predicted from φ at the constant frequency. After the falling edge the top forms

    e_k = t_div − t_ref,k + D_div + ½·(D(code_d) + D(511 − code_r)) + n_k

(D_div the divider delay, D the pair's curve and n_k the seeded detector noise) and sets late = (e_k > 0). The retimed decision reaches the ring about 6 ps after the detector delay (the d_cosim output delay and the inverter), so the top forms e_k 12 ps after the delay. In the deck, an XSPICE d_dff samples late on the rising edge, and a second one retimes its complement on the falling edge with the measured detector delay, which is early for parterre_control. With the ring near lock, e_k is the error of section 1.3 with x replaced by the integrated phase.

The 250 MHz reference is made inside the top, which stops it low while its ref_enable is low and never gives a short pulse, and sends it to the deck's flops. An analog pulse source posted four breakpoints a period, after each of which ngspice cut its step, so the deck took about 35 time points a reference period. With the reference in the top it takes about 2.5, and a reference period costs 0.35 to 0.4 ms of CPU against 1.2 to 1.6 ms (section 8). The top raises a done output at the end of its scenario, and the deck's `stop when v(done) > 0.5` ends the run, so the scenario's length, whose every wait is bounded in reference periods, need not be known in advance. The log is accepted only if that condition was met and nothing else interrupted the run. The deck has no analog state, so its largest step is one reference period. Every wait in the scenario is a count of reference periods, the noise sequences come from fixed seeds (300 and 301 for the control run, 302 and 303 for the sweep), every XSPICE delay is set, and the run folder's .spiceinit sets num_threads=1 and xtrtol 100.

The ring table over the 32 bands starts from the band table's quadratic and the fine slope of the 4 GHz band, and passes exactly through the tuning line measured there. The residual of the quadratic and the fine slope are interpolated linearly over the bands between band 0 and the measured line and held beyond it. The fine LSB of the transistor ring changes by under 3 % from band 5 to band 15 at tt (35.4 and 36.4 fs in the sign-off release's counts), so the held slope serves the slower bands. Every count holds the pair up at strength 1, so each period is moved to the pair's mean by Kp_1/2 at its own frequency. The supply shift Δ is measured on transistors (section 2).

The register writes come from the top's own stimulus. After reset it writes the frequency word and gain word of the start setting, the strength register if the bench sets a hold strength (HOLD_STRENGTH, which the benches leave at the reset value, strength 1), and the eight stored settings (band, fine code, gain word, frequency word) of the hop table, and it leaves every other register at its reset value (a parameter of the top can also write BAND_STEP, which the benches leave unset). The stored band and fine code of a setting are those of the ring table whose fine code lies nearest the middle of its bank, and the gain word is that of the pair's step over its window, as for the presets of section 2.

## 2. Fit at the corner

benches/model_bench.py measures the blocks at its own corner through the sign-off header and netlist, fits the model and runs it. It reads nothing from another bench's folder and writes no cache, so the model bench and the spur bench each make their own block runs. It calls the lock bench's operating point, includes and driver helpers (benches/loop_bench.py), so its decks start the same way. Each bench measures only what its model runs need, in the two transistor runs of the following table.

| Run | Deck | Taken from it |
|---|---|---|
| ring | ring, buffer, divider (modulus 8) and switch loads from the operating point of the 4 GHz band at the fine code of the lock bench's first count; after 10 ns, the gear up and down (8 periods each), then strength 1 up, down and up (8, 16 and 8 periods), all in whole divider cycles; then the 4 GHz band at fine 0 and 1023, band 0 and the 2.0 GHz setting's band at fine 0 (4 periods each after 1.5 ns); for the model bench only, the 4 GHz band's codes at strength 1 with the core supply stepped to 1.05 times the corner's (8 periods after 2 ns) | Kp of strength 1 and of the gear, the 4 GHz tuning line, the band table, the divider delay, the supply shift |
| DTC pair | bias, reference buffer, pair and detector with mismatch seed 1 on the pair and its bias, five periods at the reset codes, then x stepped once a period over 24, 80, 127, 128, 192, 255, 256, 320, 383, 384, 432 and 488 | D(x), the detector's delay |

The bands of the settings are those that earlier fits found at each corner (the 4 GHz band is band 5 at tt, band 1 at ss_hot and band 12 at ff_cold). If the counted 4 GHz line does not reach its target within the fine bank, the bench counts the line again in the band that the band table chooses, in a deck of its own.

Kp is counted first, in the 4 GHz band. A band change leaves the open plates drifting by about 0.1 % over the next 5 ns and more slowly for tens of ns, and the ring drifts from its operating point by about 30 ppm a ns at 8 ns and 1 to 3 ppm a ns from 16 ns (tt, run m1_tt). Strength 1 is therefore counted up, down and up, and its Kp is the mean of the two pairs' parterre.measure.proportional_step, moved by the drift between the two up windows over the time from their mean centre to the down window, which takes out a drift that is linear in time. prop_dn after prop_up runs up to 40 ppm slow over its first eight periods at strengths 0 and 1 and then settles, so the down window starts 3 ns after the change. The gear needs its Kp to about 10 %, so it is counted once each way, first, while the ring still drifts. The counts of run m1_tt gave Kp at strength 1 of 136.4 ppm with 16, 32 and 16 periods and 134.2 to 139.0 ppm with every shorter split of the same windows, and the sign-off release's bench, which counted 40 periods each way after 16 ns and later on a ring that had settled, gave 134.4 ppm (run base_tt, the old bench on this machine). The windows of 8, 16 and 8 periods hold Kp to about 2 %.

The threshold offsets are drawn with delvtrand = vt_sigma/sqrt(nfin) on every device of the two branches and the bias, in the bench's own order, so its seed 1 is not the dtc bench's seed 1. The pair's differential delay settles to within 0.06 ps of its running value after five periods at the reset codes (run base_tt: −20.2, −27.9, −29.5, −29.9, −30.09 and −30.15 ps over the first six periods, −30.21 ps after ten). D(x) between the measured codes is interpolated linearly, both codes of each major carry are measured, and the curve is continued straight beyond the ends. The gain word of a setting is 128·T_dco over the pair's step, fitted over the window that the map drives.

The band table is the quadratic through the periods at fine 0 of band 0, the 4 GHz band and the 2.0 GHz setting's band. The counts hold prop_up at strength 1, so each count is moved down by half that Kp to the pair's mean. The logic finds its band and fine code by its own band search, so the table sets the model's ring and needs no more accuracy than its shape: a quadratic through bands 0, 5 and 24 of the sign-off release's counts put band 15 within 1.1 %.

The divider delay is the mean time from a DCO edge to the next div_out edge over the Kp windows, which is only known modulo one DCO period. It enters the detector input as a constant offset, which the loop absorbs. The detector delay is taken from the retiming clock's edge to the move of prop_up or prop_dn.

The supply shift Δ is the count of the last segment over the count of the first strength-1 up window, less one. Only the core supply (vdd of the ring, its buffer, the divider and the bias) is stepped, with a 20 ps edge, and the code drivers stay at the corner's supply. The control model applies Δ to every band alike, as the hop table assumes.

## 3. Figures

### 3.1 Jitter transfer

Each setting runs on the control top from reset (section 1.6) with one stored setting, its word and the gain word of the pair's step, and the noise sources on. The logic starts cold, and once it runs in RUN with locked high (at most 12500 periods), the top waits 512 periods and records every rising reference edge for 4096 periods: the integrated phase, the wander index, band, fine code, strength, drift gear (RUN with the integral shift below the hold shift), state and the detector error of that edge. A logic that reaches LOCK but not RUN within the wait is recorded all the same, closed at its hold strength. The fit takes the longest stretch of the record in LOCK or RUN and needs at least half of the record. The excess time at edge k is x_k = φ_k·T_nom − t_k. The jitter transfer is the reference-to-output transfer of the loop linearised at its own operating point, which is measured from the record in three parts:

1. The phase moved by a decision and by the fine code: the step of x from edge k to k+1, less the known wander, fitted on decision k, decision k−1, the mean fine code over the interval and a constant.
2. The detector's equivalent gain K = −E[d·e]/E[e²] about the mean, the best linear fit of the decisions on the error (the Bussgang gain, √(2/π)/σ for a Gaussian error).
3. The transfer from these gains, with the proportional step split over the two intervals as fitted, and the integral path adding 2^-SHIFT fine LSB a decision, which reaches the ring half in the third and fully from the fourth interval after its edge.

With β the phase a decision (negative in a sound loop), a its share after the edge, γ the phase a fine LSB a period and F(z) = −β·(a + (1 − a)/z) − γ·2^-SHIFT·(z^-2 + z^-3)/(2·(1 − 1/z)), the transfer is

    H(z) = K·F(z) / (z − 1 + K·F(z)),   z = exp(j·2π·f/f_ref).

The bandwidth is the lowest frequency at which |H| falls below 1/√2, and the peaking is the largest |H| in dB. SHIFT is the hold shift (7). The drift gear's share of the record is printed beside each setting's figures, with the hold strength and every strength that the record shows, and the linearised form takes no account of the drift gear. A loop whose linearised form has a pole outside the unit circle, whose error over the window has not settled (mean beyond 10 ps or rms beyond 0.1 DCO period), whose stretch in LOCK or RUN is shorter than half of the record, or that changes band within it, has no bandwidth and reads 0. On the Verilog-A form of section 1, before the transfer moved to the control top, a run at the tt values with every Kp negated, as the swapped controls of the planted fault would measure them (plain ngspice, run dev2), drifted to 329 ps rms and read 0. Neither that case nor the planted fault was run on the control top.

The linearised transfer was checked against tones on the Verilog-A form (run try4, plain ngspice on the typed tt values of the lock bench): twelve tones of 1 ps from 0.5 to 15 MHz on the reference, 16384 periods. The tone responses followed the linear form within the scatter that the noise leaves on each tone (about 0.1 in magnitude), with the measured −3 dB point between 1.5 and 2.0 MHz against 2.1 MHz from the gains.

### 3.2 Fractional spur

The spur bench runs parterre_control through the words N = 15 + k/64, k = 1 to 63, in one control run (model/control_top.sv with SWEEP set). It starts cold at k = 1 with the gain word of the pair's measured step, so the sequencer's calibration sets the LMS gain. Every later word is reached by a hop into the free one of two table slots, stored with the ring table's codes for the word and with the gain word that the LMS holds, scaled by the ratio of the DCO periods. Once the logic runs locked again, the LMS tracks for 512 periods and the output's excess time against the word's target is recorded over 512 periods (eight fractional cycles), with both noise sources on (seeds 302 and 303). The excess time is taken once a reference period from the ring's integrated phase. The spur is the largest line of the excess time on the multiples of f_ref/64, and a time deviation of amplitude A gives 20·log10(π·f0·A) dBc. A 512-period record has bins of 488 kHz, and the search does not separate a spur from the random phase that falls in the same bin.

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

### 3.4 Start-up, hops and loss of reference

The control run of the model bench takes one scenario at each corner, with the noise sources on. It starts cold at 15 + 63/64 (3.996 GHz) with the eight stored settings of the logic bench (N = 8 + 1/64, 9 + 31/64, 10 + 32/64, 11 + 33/64, 12 + 63/64, 13, 14 + 17/64 and 15 + 63/64). Once the logic runs locked (state RUN with locked high), it waits 800 periods, the reference stops low for 5500 periods and returns, and once the logic runs locked again it waits 800 periods and makes all 56 ordered hops along one path. Each hop waits for RUN and locked (at most 6000 periods) and is followed by 800 periods. The supply then rises by 5 % over 100 us (the ring's frequency by Δ) at 15 + 63/64, at the rate of the logic bench's supply case, and eight more hops follow, one into every setting, starting with 15 + 63/64 to 8 + 1/64.

The frequency figures use the ring's mean frequency over the 8 reference periods that end at each record row, so that the seeded wander (about 0.03 % rms a period) does not count as a frequency error. A figure read against this mean lags by up to 8 periods (32 ns).

| Figure | Definition |
|---|---|
| cold_start_us | from reset to the row from which sel is high and the mean frequency stays within 0.1 % of the target up to the first hop |
| hop_us | largest time from a HOP write to the row from which the mean frequency stays within 0.1 % of the new target up to the next hop, the reference stop or the end, over all 64 hops |
| lor_flag_cycles | reference periods from the last rising reference edge to the rise of lor |
| lor_drift_pct | largest deviation of the mean frequency from the setting's target over the windows that lie inside 20 us after the last reference edge |

The control figures of the sign-off runs tt2, tt3, ss3 and ff1 were made before the wander fix of section 7 and are superseded. The figures below come from the model fitted to the schematic (pre-layout) at each corner. At tt they come from `signoff sim` of the model bench with the present code (run tt5 under build/sim/model_control/). At ss_hot and ff_cold the blocks fitted in the sign-off runs ss3 and ff1 were reused, and the control deck of the present code was run on them in plain ngspice (runs ctl_ss and ctl_ff). The same plain rerun on the fit of run tt2 (run ctl_tt) gave a cold start of 41.67 us, a flag after 5.02 periods, 0.036 % of drift and the same three hops.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| model.cold_start_us | 41.57 | 26.70 | none within 50 us | 50 or less, met at tt and ss_hot, missed at ff_cold |
| model.lor_flag_cycles | 6.00 | 5.02 | 6.00 | 8 or less, met |
| model.lor_drift_pct | 0.038 | 0.067 | 0.044 | 2.0 or less, met |
| hops made of 64 | 3 | 61 | 3 | |
| worst settling of the 56 nominal hops made (us) | 0.149 (3 made) | 0.477 (12 + 63/64 to 8 + 1/64) | 0.149 (3 made) | |
| hops after the supply change, settling (us) | not reached | 24.1 (15 + 63/64 to 8 + 1/64), 0.35, 0.15, 0.25, 27.1 | not reached | |
| model.hop_us | not given | not given | not given | 3.0 or less, missed or not measured |

With the plan's wander (1.18 ps a period against a proportional step of Kp·T_ref/2, 0.27 ps at tt and 0.14 ps at ff_cold in the 4 GHz band), the decisions of a locked loop come in runs, and the lock detector's balance (two windows in a row of 64 decisions that sum within ±8 and change sign at least 8 times) is seldom met. At ff_cold the cold start reached LOCK at 34.5 us with the error within a few ps and was still in LOCK at 50 us. At tt the logic stayed in LOCK for over 24 us after the third hop (to 8 + 1/64), with the error within ±10 ps, so the next hop was never allowed (runs tt5 and ctl_tt). At ss_hot, whose Kp is largest, every nominal hop was made, and all of them settled within 0.48 us. After the supply change the first hop (15 + 63/64 to 8 + 1/64) landed about 0.6 % off (section 7) and took 24.1 us to settle, and the fifth, 27.1 us, after which the logic did not lock again within 6000 periods. The lor flag comes on the fifth or sixth div_out edge after the last reference edge, and the frozen pair and the wander keep the ring within 0.07 % of its locked frequency over 20 us.

### 3.5 Fractional spur after calibration

The spur bench runs through `signoff sim` in a private configuration that adds it to the project's. Its first run (spur_tt1 under build/sim/model_control/) was made before the wander fix of section 7, so its figure (−45.6 dBc) is superseded. The figures below come from the model fitted to the schematic (pre-layout) at each corner. At ss_hot they come from `signoff sim` of the spur bench with the present code (run spur_ss2). At tt and ff_cold the blocks fitted in the sign-off runs tt2 and ff1 were reused, and the sweep deck of the present code was run on them in plain ngspice (runs swp_tt and swp_ff). The same plain rerun on the fit of run ss3 (run swp_ss) recorded all 63 words, worst −32.5 dBc at k = 62.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| words recorded of 63 | 11 | 63 | 0 | |
| worst fractional spur over the words recorded (dBc) | −34.3 (k = 1) | −32.06 (k = 5) | none | |
| spur.worst_dbc | not given | −32.06 | not given | −32 or less, met at ss_hot, not measured at tt and ff_cold |
| LMS gain word at k = 1 and k = 63 | 26189, not reached | 23289, 22037 | not reached | |
| sweep CPU-s (reference periods) | 62.7 (39668) | 126.6 (82153) | 22.5 (12505) | |
| whole spur bench CPU-s | | 1207 | | |

Every worst line lies on the lowest bin (3.9 MHz), near the loop's peaking, where the output's random phase is largest, so the figures are upper bounds on the spur. The ss_hot figure meets the limit by 0.06 dB, and the two runs on nearly the same fit differ by 0.4 dB, so the margin is within the scatter of the seeded noise. At tt the sweep stopped after 11 words, because the logic stayed in LOCK after the hop to k = 12 for the 6000 periods that the sweep waits, and at ff_cold the cold start at k = 1 did not lock within 50 us (section 7). The spur bench's whole cost is that of the model bench's block runs (section 5) and the sweep.

## 4. Lock bench comparison

parterre.loop_model.lock_run runs the model on parterre_logic with exactly the lock bench's presets: the counted frequencies of the preset band at fine 0 and 1023, the fine preset with its fraction, Kp at every strength, the pair's step and gain word, the frequency word, the shift, the acquisition gear, the start error and the number of periods. The DCO's tuning line passes through the target at the fine preset with the slope of the two counts, and the pair is the linear curve of the measured step. It aligns the start error on the lock bench's fifth edge in up to four short passes and returns the detector error (ps) and the decision of each period from there. The lock bench takes the correction per period of both runs with its own fit (correction_slope), and step_mismatch_pct is their difference over the transistor figure.

tests/test_model.py holds the cases with a known answer. With the dither off, the integral step at 2^-10 LSB and a start error of ±100 ps, every decision goes one way, and the error moves each period by exactly T_ref·(T_nom/T − 1) of the held state, so the two runs differ by Kp·T_ref a period. With the lock bench's presets at tt (band 5, fine 296.533, Kp 127.6 ppm at strength 1 and 827 ppm at strength 3, step 1.5047 ps, gain word 21288, accumulator phase 32768; plain ngspice, run try5), the model came down from 30 ps at 1.65 ps a period in the acquisition gear, settled within 10 ps after 12 periods (the transistor run of the sign-off release: 13), and held within 3.00 ps peak (mean −0.19 ps) over the last 40 periods (transistors: 2.35 ps, mean −0.38 ps). Its correction per period over the hold window is 0.736 ps, against 0.778 ps on transistors, 5.4 % apart.

## 5. Cost

The following table gives the CPU seconds of each part of the model bench's sign-off runs, from the bench's own count of its ngspice runs. The tt run (tt5) has the present code, and the ss_hot and ff_cold runs (ss3 and ff1) were made before the cut of section 5.1 and before the wander fix, which changes the control run's length but not its cost a period.

| Run | tt (tt5) | ss_hot (ss3) | ff_cold (ff1) |
|---|---|---|---|
| band table (5 segments, 2.5 ps step) | 202 | 283 | 320 |
| tuning (Kp, three tuning lines, supply step) | 714 | 813 | 1217 |
| DTC pair (22 periods) | 133 | 115 | 166 |
| model, three settings (13866 reference periods) | 57.5 | 53.7 | 64.9 |
| control run | 44.5 (32921 periods) | 128.9 (87815 periods) | 138.8 (91255 periods) |
| whole bench | 1154 | 1395 | 1912 |

The control run costs 1.35 to 1.6 ms of CPU a reference period (about 36 time points a period). With the control run, the model's mean cost is 1.8 to 2.2 ms a period, 15000 to 18000 times faster than the transistor loop (the lock bench at tt, 2080 CPU-s for its 64-period run in the CPU table of the release). The bench still misses its budget of 4 CPU-minutes a corner by five to eight times, almost all of it in the transistor ring at the loop deck's 2.5 ps step. The spur bench repeats the same block runs and adds its sweep (section 3.5), 1207 CPU-s in all at ss_hot (run spur_ss2).

### 5.1 Cuts of the block runs

Two cuts of the tuning deck were tried together at tt (run tt3) and compared with run tt2, which had the same code without them.

1. Strength 2 is not counted. The model never sets it: the hold strength is the nearer of strengths 0 and 1 to 1.2e-4, and the acquisition gear is strength 3. Its Kp reaches the model as 0, and the bench stops if the model would be set to a strength whose Kp was not counted. This removes two of the 15 segments.
2. The deck started counting after 6 ns instead of 16 ns.

The second cut was withdrawn, and run tt5 has the first alone. The following table gives the fitted values of the three runs.

| Fitted value | tt2, no cut | tt3, both cuts | tt5, strength 2 not counted |
|---|---|---|---|
| Kp at strength 0 (ppm) | 76.67 | 130.94 | 76.67 |
| Kp at strength 1 (ppm) | 134.40 | 133.07 | 134.40 |
| Kp at strength 3 (ppm) | 1219.98 | 1220.96 | 1220.66 |
| fine presets at 2.0, 3.0 and 4.0 GHz | 34.146, 455.005, 296.924 | 34.208, 454.967, 297.012 | 34.196, 454.953, 297.078 |
| supply shift (%) | 8.031 | 8.032 | 8.031 |
| divider delay (ps) | 17.421 | 17.411 | 17.421 |
| tuning deck (CPU-s) | 844 | 714 | 714 |
| whole bench's blocks (CPU-s) | 1231 | 1018 | 1052 |

The shorter start left the ring short of its running state in the first segment, so Kp at strength 0 read 71 % high and the 3.996 GHz setting took strength 0 as its hold strength. Without strength 2, the values counted before its segments are the same to the digit, and those after them moved by 0.06 % (Kp at strength 3) and by under 0.16 fine LSB. The cut saves 130 CPU-s of the tuning deck at tt (15 %), and 124 CPU-s at ss_hot (run spur_ss2 against ss3). The blocks still cost about 1050 CPU-s at tt, far over 4 CPU-minutes. A budget of that size needs the ring's counts at a coarser step or a shorter count per strength, and neither was tried.

## 6. Not built

The noise budget is not built, so the noise sources keep the plan's allocation (section 1.4). model.hop_us is not given at any corner: the hops after the supply change land outside the acquisition gear's pull-in, and with the wander the lock detector holds the logic in LOCK, so the hops stop (section 7). After the wander fix the model bench ran through the sign-off tool at tt only (run tt5) and the spur bench at ss_hot only (run spur_ss2). The other corners' figures of the present code come from plain ngspice reruns of the control and sweep decks on the blocks fitted in earlier sign-off runs (sections 3.4 and 3.5).

## 7. Design failures

**Noisy runs never aligned.** The first bench run aimed every transfer run at 0 ps on the fifth edge within 0.01 ps. With the noise sources on, the decisions before that edge change from pass to pass, so each pass moved the start by a few proportional steps and four passes missed by 1.65 ps (tt, run tt1). Noisy runs are now aimed within 5 ps, which the 512 settling periods absorb.

**Pair curve read on a drifting pair.** The first DTC run held the reset codes for two periods and gave 6.5 ps of INL over the 2.0 GHz window for seed 1 at tt (run tt1), where the dtc bench gives 1.74 ps. The operating point is the mismatch-free pair's, so the mirror nodes of the mismatched pair start away from their running level and the delays move by up to 3 ps a period for the first periods (the dtc notes, item 13). The codes rise in time, so the drift read as a bow. The pair now holds its reset codes for ten periods, as the dtc bench does. The same seed's step (1.149 ps) is 25 % below the mismatch-free step, so its 2.0 GHz window reaches x = 38 to 473, and the measured codes were widened to 24 to 488.

**DTC deck aborted at ff_cold.** With the 2.5 ps step the DTC deck stopped with "timestep too small" at a source inverter at 8.7 ns (run ff3), as the dtc notes report for the detector's decisions at ff_cold. The DTC deck now runs at 2 ps at every corner. The step is not neutral: at tt the pair's step read 1.256 ps at 2.5 ps (run tt2) and 1.302 ps at 2 ps (run spur_tt), 3.7 % apart. A branch that started high from its initial conditions also gave one extra ref_dly edge at ss_hot (run ss2), so the edges are now taken period by period after each source edge.

**Fit over its CPU budget.** The block runs of the first tt run cost 1259 CPU-s against 240. The tuning deck alone took 931 CPU-s for 200 ns of the ring at the loop deck's 2.5 ps step, about 4.6 CPU-s a simulated ns on the shared machine. The Kp windows were cut to 40 periods of whole divider cycles (the counts hold the modulus at 8) and the tuning lines to 16 periods, which saves about a sixth. Kp at four strengths needs at least 8 × 10 ns of the ring at 4 GHz, so the budget cannot be met at this step; section 5 gives the cost of each run.

**Control run longer than its scenario.** Every wait of the control scenario is bounded, so the first deck ran to the sum of the bounds, 190 us for a 47 us scenario at tt, and the idle tail (reference edges with nothing to do) cost three quarters of its 71 CPU-s (plain ngspice, run dev3). The top now raises done at the end of its scenario, and the deck stops on it (17.6 CPU-s for the same scenario, run dev4).

**Exit status of the bench.** The first control runs through the sign-off tool (tt2 and ss2) stopped the bench with an error when a hop failed, and the tool then read no figure of the bench at all. A fault of the control run now leaves only its own figure unprinted, with the reason on stderr, and the other rows stand.

**Wander that never stepped.** The first control top started its wander timer with a delay of FIRST_RISE − T_ref/2, which is negative, so the timer never ran and the ring kept the first wander value, a constant offset of 84 ppm, for the whole run. The control figures of the sign-off runs tt2, tt3, ss3 and ff1 and of the spur run spur_tt1 were made that way, with no random wander, and are superseded. The timer now starts on the first falling edge after time zero, which holds value k through rising edge k as in section 1.4. With the wander on, the ring's mean frequency over 8 periods has about 0.01 % rms of noise, and the lor drift rose from 0.004 to 0.025 % to 0.036 to 0.067 %.

The next three failures lie in parterre_control (rtl/), which the model bench does not change. Each stands as found, with its failing case.

**Band step of the tracker against the ring.** The logic steps the fine level by BAND_STEP = 768 LSBs at a band change, but the ring fitted at tt changes by about 720 LSBs a band in bands 4 to 8 (the band table through the tuning lines of bands 5 and 8). At tt (runs tt2 and tt3) the cold start at 15 + 63/64 locked in band 4 at fine 1013, entered RUN at 25.7 to 26.3 us, and the tracker moved it to band 5 at fine 245 or 246, about 0.7 % fast. The loop slipped, returned to CLOSE, and sel came back high at 34.0 and 34.8 us, which is the cold start figure. The same scenario on the tt2 fit with BAND_STEP written to 720 after reset (plain Icarus run of the same top, run dev10) gave a cold start of 25.7 us with no slip, and its hop after the supply change failed as described next. A step in the band is only taken without a slip if BAND_STEP matches the ring's step to within a few LSBs, which neither the default nor any single register value does over the bands.

**Hop after the supply change.** The ring runs 8.0 % faster at 1.05 times the supply at tt, and 7.5 % at ss_hot and ff_cold. In runs tt3 and ss3 the +5 % ramp over 100 us at 15 + 63/64 kept lock through the drift gear, and the hop that followed, to 8 + 1/64, landed outside the pull-in of the acquisition gear.

| Corner | Codes before the hop (stored) | Drift, scaled | Recalled codes | Codes the ring needs | Landing |
|---|---|---|---|---|---|
| tt | band 5, fine 857 (297) | 560, 1117 capped at 1023 | band 15, fine 989 | about band 16, fine 380 | about 1 % fast |
| ss_hot | band 1, fine 710 (384) | 326, 650 | band 7, fine 807 | band 7, fine 764 | about 0.6 % slow |

At tt the hop table caps the scaled drift at 1023 LSBs and steps the band at most once, where the ring needs two steps. At ss_hot the scaling by the ratio of the frequency words assumes that a fine LSB moves the period by the same time in every band, but the fitted ring's LSB is 57.7 fs in band 1 and 62.5 fs in band 7, so the drift comes out 8 % too large. In both runs the sequencer then stayed in HOP, whose acquisition gear cannot pull in the error, and HOP has no exit on slips or on time. The loop never locked again, and sel stayed high with the output 0.6 to 1 % off. With the wander on (run ctl_ss) the same hop at ss_hot left HOP and settled only after 24.1 us. The remaining hops after the supply change were not made, and model.hop_us is not given.

**Supply ramp at ff_cold and at 2 GHz.** The drift gear lowers the integrator shift to 5 while the decisions are one-sided, which moves the fine level by 1/32 LSB a decision. At ff_cold the 4 GHz band's fine LSB is 80 ppm (141 ppm at tt and 231 ppm at ss_hot), so the gear follows at most 2.5 ppm a period, against 3.0 ppm a period for Δ = 7.5 % over 25000 periods. In run ff1 the loop slipped about 5 us into the ramp, went to CLOSE, whose slip steps could not stop the slips while the ramp went on, and after ACQ_TIMEOUT (4096 periods) the sequencer went to FAIL, which only a reset leaves. The same ramp at 8 + 1/64 at tt (the first form of the scenario, plain Icarus run dev2 of the same top with the logic bench's supply shift of 8.25 %) lost lock for the same reason, the gear giving about 2.3 ppm a decision in band 14. The sign-off scenario ramps at 15 + 63/64, where the logic bench's supply case runs.

**Lock detection under the plan's wander.** The lock detector declares lock only after two windows in a row of balanced decisions (section 3.4). With the budget's wander, which moves the phase by 1.18 ps rms a period against a proportional step of 0.14 to 0.27 ps in the 4 GHz band, the decisions come in runs, and the balance is seldom met although the error stays within about ±10 ps. The cold start at ff_cold stayed in LOCK from 34.5 us to past 50 us (run ctl_ff), the logic at tt stayed in LOCK for over 24 us after a hop to 8 + 1/64 (run ctl_tt), and the fractional sweep stopped for the same reason (section 3.5). Without the wander (the superseded runs) every cold start and nominal hop locked. The wander is the plan's allocation until the noise budget is built, so this stands as a finding against the lock detector's balance test and the loop's small proportional step together.

