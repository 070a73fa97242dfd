# Behavioural loop model: design notes

## 1. Design

The loop model runs in ngspice around the real loop logic. The DCO is a Verilog-A module compiled by OpenVAF that integrates the excess phase of the ring against the nominal period of the setting, so the phase node stays bounded and no DCO edge is simulated. The divider, the DTC pair and the detector are evaluated once a reference period, at the reference edge, which the logic's clock makes a breakpoint. The logic (rtl/parterre_logic.sv with its presets as parameters) runs in Icarus through d_cosim, inside the same top as the model's edge evaluation. A reference period costs about 50 time points and 4 ms of CPU, against about 32 CPU-s for the whole transistor loop. The lock bench's comparison runs this form. The jitter transfer, start-up, hops, loss of reference and the fractional sweep run the control top (rtl/parterre_control.sv), which the chip runs, with the ring and divider in Icarus (section 1.6), at 0.35 to 0.43 ms of CPU a reference period.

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

Random noise enters as sequences of one value a reference period, drawn from fixed seeds and stepping on the falling reference edges, so that each value holds through its reference edge. trnoise is not used, because it cannot be seeded. Every model run takes its sequences from parterre.loop_model.noise_sources(corner, seed, count, wander_scale), which returns the DCO wander (ps a reference period) and the detector noise (ps at each reference edge) of the corner. The sizes are the noise budget's at the corner (the noise notes, section 3). The wander is parterre.noise_budget.corner_wander: a white part and six first-order sections fitted to the ring's 1/f³ region. The detector noise is white at the budget's detector-side floor, CORNER_WANDER[corner]["detector_ps"]. Seed s draws the wander from 2s and the detector noise from 2s + 1. The sizes are given in the following table.

| Source | Enters | tt | ss_hot | ff_cold | Seeds (transfer setting i = 1 to 3, calibration map, control run, sweep) |
|---|---|---|---|---|---|
| DCO white wander (ps a reference period) | w, integrated into the ring's phase | 0.119 | 0.183 | 0.081 | 2i; 6; 300; 302 |
| DCO 1/f³ coefficient L·f³ (Hz²) | w, as six sections | 1.40e7 | 1.81e7 | 1.01e7 | as above |
| DTC pair and detector (ps rms an edge) | n, at the detector input | 1.032 | 1.480 | 0.844 | 2i + 1; 7; 301; 303 |

The model bench holds the wander scale as a constant (WANDER_SCALE, 1.0). The wander mode of the bench (make model-wander) runs the transfer again at each scale of WANDER_SCALES (0.5 and 2.0) with the same seeds and detector noise (section 3.7).

### 1.5 Simulator settings

Every model deck includes spice/loop_options.sp (trap, trtol 100, xtrtol 100, abstol 1e-10, chgtol 1e-16) and runs with a largest step of 500 ps (the Verilog-A form) or one reference period (the control top). The run folder's .spiceinit sets num_threads=1 and xtrtol 100 and loads the compiled DCO, and each log is checked for "Override trtol to 100" and for the end of the run. The ring and divider decks of the bench run with the same options file and the 2.5 ps largest step of the loop deck. The DTC deck runs at the dtc bench's settings instead, trtol 7 and a 20 ps largest step, rerun at 10 ps after an abort (section 5).

### 1.6 Control logic, ring and divider

The jitter transfer and the figures of start-up, hops, loss of reference and the fractional spur run the real control top (rtl/parterre_control.sv) through d_cosim. Three kinds of run use it, the transfer runs and the control run of the model bench and the fractional sweep of the spur bench, through a second Icarus top, model_control_top (model/control_top.sv), which holds parterre_control, the ring, the divider, the DTC pair and the clock switch. The ring and divider are in Icarus rather than in the Verilog-A ring, because parterre_control needs div_out as a clock and OpenVAF has no events. No DCO edge is simulated: the ring's phase φ in DCO cycles is integrated exactly between changes of its inputs, and the divider emits one div_out edge each time φ reaches the end of its cycle. The parts are listed below.

| Part | File | Function |
|---|---|---|
| model_control_top | model/control_top.sv | reference, parterre_control, ring, divider, detector input, register stimulus and records |
| clock_switch_model | model/clock_switch_model.sv | enables and status of the clock switch, by the rule of the transistor switch (clock switch notes, section 1.4) |
| control_model | model/control_model.sp | d_cosim instance, the detector's sample and retiming flops, the end of the run |
| model_control.py | parterre/model_control.py | ring table over every band, build, run, records, and the figures of the control runs |

With b the band, f the fine code, s the strength, u the pair's state (1 up), w_j the wander of reference interval j, Δ the supply shift and T_b, t_b the table's mean period at fine 0 and its period step a fine LSB,

    T_mean   = T_b + t_b·(f + d)
    dφ/dt    = (1 + Kp(s, g)·(u − 1/2))·(1 + Δ)·(1 + w_j/T_ref) / T_mean
    Kp(s, g) = KP_s + g·KP_GEAR

where d is the dither bit (fine_dither), g the gear bit and KP_s the Kp of hold code s (section 2). The header legs of the ring give one Kp in every band, so the bench sets KP_FOLLOWS_FREQUENCY to False and the top's KP_HZ to 0. With KP_HZ above 0, Kp is scaled by 1/(T_mean·KP_HZ), the form of fixed proportional loads. The wander steps on the falling edges of the free-running reference, so it goes on when the reference stops, and the supply ramp steps on the falling edges of clk_ref. The pair follows the retimed decision, u = not early, except while prop_freeze is high, when it keeps its state. On the analog top the freeze stops the detector's retiming clock through a clock gate whose latch takes it while ref_clk is high, so the pair holds from the falling edge after the launch, one decision later than in the model, at each opening and closing of the loop. While dco_en is low the phase stands still. The modulus taken at div_out edge k sets the cycle from edge k+1 to k+2, as the registered divider does.

A change of the bank code f (the integrator's integer part, without the dither bit) that crosses a major carry steps the phase once, at the change:

    φ → φ − k_c / T_mean,   k_c = CARRY_511_512_PS, CARRY_512_511_PS, CARRY_255_256_PS or CARRY_256_255_PS

where T_mean is the period after the change and k_c the carry's measured phase step in ps, positive when the edges come late, as the dco bench defines it (the DCO notes, section 2). A change across both carries takes both steps. The four parameters default to 0, and only the carry mode of the model bench sets them (section 3.8), so every other run is unchanged. The step is taken at the code change rather than at the next DCO edge, which moves it by under one DCO period, long before the next reference edge. The Verilog-A ring of section 1.1 and the waveform ring of the lock bench's settling run (model/dco_divider.sv) carry no kick. They run only at the lock bench's presets, away from the carries, and the waveform ring takes the bank and the dither cell as one code.

The detector input is derived from the same phase. After a falling reference edge the codes, the wander, the supply and (after the detector's delay) the pair have all moved, and nothing changes the ring again before the next rising edge, so the divider edge nearest to that edge is known exactly: the last one if it lies within half a period, otherwise the one predicted from φ at the constant frequency. After the falling edge the top forms

    e_k = t_div − t_ref,k + D_div + ½·(D(code_d) + D(511 − code_r)) + n_k

(D_div the divider delay, D the pair's curve and n_k the seeded detector noise) and sets late = (e_k > 0). The retimed decision reaches the ring about 6 ps after the detector delay (the d_cosim output delay and the inverter), so the top forms e_k 12 ps after the delay. In the deck, an XSPICE d_dff samples late on the rising edge, and a second one retimes its complement on the falling edge with the measured detector delay, which is early for parterre_control. With the ring near lock, e_k is the error of section 1.3 with x replaced by the integrated phase.

The 250 MHz reference is made inside the top, which stops it low while its ref_enable is low and never gives a short pulse, and sends it to the deck's flops. An analog pulse source posted four breakpoints a period, after each of which ngspice cut its step, so the deck took about 35 time points a reference period. With the reference in the top it takes about 2.5, and a reference period costs 0.35 to 0.4 ms of CPU against 1.2 to 1.6 ms (section 8). The top raises a done output at the end of its scenario, and the deck's `stop when v(done) > 0.5` ends the run, so the scenario's length, whose every wait is bounded in reference periods, need not be known in advance. The log is accepted only if that condition was met and nothing else interrupted the run. The deck has no analog state, so its largest step is one reference period. Every wait in the scenario is a count of reference periods, the noise sequences come from fixed seeds (300 and 301 for the control run, 302 and 303 for the sweep), every XSPICE delay is set, and the run folder's .spiceinit sets num_threads=1 and xtrtol 100.

The ring table over the 32 bands starts from the band table's quadratic and the fine slope of the 4 GHz band, and passes exactly through the tuning line measured there. The residual of the quadratic and the fine slope are interpolated linearly over the bands between band 0 and the measured line and held beyond it. The fine LSB of the transistor ring changes by under 3 % from band 5 to band 15 at tt (35.4 and 36.4 fs in the sign-off release's counts), so the held slope serves the slower bands. Every count holds the pair up at hold code 0, so each period is moved to the pair's mean by KP_0/2. The supply shift Δ is measured on transistors (section 2).

The register writes come from the top's own stimulus. After reset it writes the frequency word and gain word of the start setting and the eight stored settings (band, fine code, gain word, frequency word) of the hop table, and it leaves every other register at its reset value (a parameter of the top can also write BAND_STEP, which the benches leave unset). The stored band and fine code of a setting are those of the ring table whose fine code lies nearest the middle of its bank, and the gain word is that of the pair's step over its window, as for the presets of section 2.

parterre_control runs with its loop-gain calibration on (CAL_ENABLE 1) from hold code START_STRENGTH (2, the top's PROP_STR) at the logic's reset values, CAL_TARGET 128/1024, CAL_HYSTERESIS 23/1024 and a dither of one code of code_d (CAL_AMPLITUDE 1), in every run of the model and spur benches except the held codes of the calibration map. The dither runs in every run, also while the calibration is frozen for a record. The logic's Kp table (KP_LADDER) is the design ladder, not the fitted one, as on the chip. A hop loads the table's strength of its setting, which is PROP_STR because the top never writes TABLE_STRENGTH. The top writes an event at every change of prop_str.

## 2. Fit at the corner

benches/model_bench.py measures the blocks at its own corner through the sign-off header and netlist, fits the model and runs it. It reads nothing from another bench's folder and writes no cache, so the model bench and the spur bench each make their own block runs. It calls the lock bench's operating point, includes and driver helpers (benches/loop_bench.py), so its decks start the same way. Each bench measures only what its model runs need, in the three transistor runs of the following table. All three start from one operating point, that of the ring deck.

| Run | Deck | Taken from it |
|---|---|---|
| ring | ring and buffer, with the divider's and the clock switch's input capacitance (3 and 4 fF, as in the dco bench) on its outputs, from the operating point of the 4 GHz band at the fine code of the lock bench's first count, dither bit low; after 10 ns, the gear on top of the count strength up and down (8 periods each), then each counted hold code up, down and up (8, 16 and 8 periods for the count strength, 8 each for code 7, and code 4 only with COUNT_CHECK set); then the 4 GHz band at fine 0 and 1023, band 0 and the 2.0 GHz setting's band at fine 0 (4 periods each after 1.5 ns); for the model bench only, the 4 GHz band's codes at the count strength with the core supply stepped to 1.05 times the corner's (8 periods after 2 ns). The count strength is code 0 in the model bench, which counts codes 0 and 7, and code 2 in the spur bench, which counts code 2 alone | Kp of the counted codes and of the gear, the 4 GHz tuning line, the band table, the supply shift |
| divider | the ring's buffer and the divider (modulus 8 on its own ports, clock switch input as 4 fF), the buffer driven by a 4 GHz sine through two kit inverters, 7 ns | the divider delay |
| DTC pair | bias, reference buffer, pair and detector with mismatch seed 1 on the pair and its bias, five periods at the reset codes, then x stepped once a period over 24, 80, 127, 128, 192, 255, 256, 320, 383, 384, 432 and 488 | D(x), the detector's delay |

The bands of the settings are those that earlier fits found at each corner (the 4 GHz band is band 5 at tt, band 1 at ss_hot and band 12 at ff_cold). If the counted 4 GHz line does not reach its target within the fine bank, the bench counts the line again in the band that the band table chooses, in a deck of its own.

Kp is counted first, in the 4 GHz band. A band change leaves the open plates drifting by about 0.1 % over the next 5 ns and more slowly for tens of ns, and the ring drifts from its operating point by about 30 ppm a ns at 8 ns and 1 to 3 ppm a ns from 16 ns (tt, run m1_tt). Each counted hold code is therefore counted up, down and up, and its Kp is the mean of the two pairs' parterre.measure.proportional_step, moved by the drift between the two up windows over the time from their mean centre to the down window, which takes out a drift that is linear in time. prop_dn after prop_up runs up to 40 ppm slow over its first eight periods at strengths 0 and 1 and then settles, so the down window starts 3 ns after the change. The gear needs its Kp to about 10 %, so it is counted once each way, first, while the ring still drifts. On the previous ring, the counts of run m1_tt gave Kp at strength 1 of 136.4 ppm with 16, 32 and 16 periods and 134.2 to 139.0 ppm with every shorter split of the same windows, and the sign-off release's bench, which counted 40 periods each way after 16 ns and later on a ring that had settled, gave 134.4 ppm (run base_tt, the old bench on this machine). The windows of 8, 16 and 8 periods hold Kp to about 2 %. Codes 7 and 4 have two to four times the step of code 0, so 8 periods each way give them the same share. A Kp window is 1.5 periods longer than its count, on a period estimate 5 % above that of 3.996 GHz. Over the 8, 16 and 8 periods of code 0 the drift read −0.33, −2.20 and −0.01 ppm a ns at tt, ss_hot and ff_cold (runs m2d).

The model bench counts only the two ends of the hold ladder, because its calibration runs may settle on any code. Codes 1 to 6 take the shape of the designed ladder (61, 74, 97, 110, 144, 181, 224 and 261 ppm at tt, the DCO notes, section 1), normalised between codes 0 and 7:

    KP_s = KP_0 + (KP_7 − KP_0)·(L_s − L_0)/(L_7 − L_0)

with L_s the designed value of code s. Code 4 is counted as a check, and the log prints its counted Kp, the ladder's value and their difference. The gear's own leg adds its step on top of the hold code, so KP_GEAR is the gear's count on the count strength less that code's Kp.

The spur sweep holds START_STRENGTH (code 2) throughout: in the sign-off run of the previous release it wrote no strength step at any corner. The spur bench therefore counts code 2 alone, and the other codes take the designed ladder scaled through it, KP_s = KP_2·L_s/L_2. The bench fails if the sweep steps to any other code. The count of code 2 differs from the value that the model bench's ladder gives it (section 5).

The threshold offsets are drawn with delvtrand = vt_sigma/sqrt(nfin) on every device of the two branches and the bias, in the bench's own order, so its seed 1 is not the dtc bench's seed 1. The pair's differential delay settles to within 0.06 ps of its running value after five periods at the reset codes (run base_tt: −20.2, −27.9, −29.5, −29.9, −30.09 and −30.15 ps over the first six periods, −30.21 ps after ten). D(x) between the measured codes is interpolated linearly, both codes of each major carry are measured, and the curve is continued straight beyond the ends. The gain word of a setting is 128·T_dco over the pair's step, fitted over the window that the map drives.

The band table is the quadratic through the periods at fine 0 of band 0, the 4 GHz band and the 2.0 GHz setting's band. The counts hold prop_up at hold code 0, so each count is moved down by half its Kp to the pair's mean. The logic finds its band and fine code by its own band search, so the table sets the model's ring and needs no more accuracy than its shape: a quadratic through bands 0, 5 and 24 of the sign-off release's counts put band 15 within 1.1 %.

The divider delay is the time from a DCO edge (the buffer's to_mmd output) to the next div_out edge, averaged over the div_out edges after 2 ns, which is only known modulo one DCO period. It enters the detector input as a constant offset, which the loop absorbs. From the operating point the divider gives its first edge after about 20 DCO periods (4.9 to 5.4 ns), and in the four-cycle deck of the previous release the later edges lay within 0.04 ps of the first (18.34, 18.35 and 18.38 ps at tt), so one edge serves. The buffer driven by the sine gives a delay 0.24 to 0.51 ps shorter than the ring-driven deck (section 5), which the loop absorbs with the rest of the offset. The detector delay is taken from the retiming clock's edge to the move of prop_up or prop_dn.

The supply shift Δ is the count of the last segment over the count of the first code-0 up window, less one. Only the core supply (vdd of the ring, its buffer, the divider and the bias) is stepped, with a 20 ps edge, and the code drivers stay at the corner's supply. The control model applies Δ to every band alike, as the hop table assumes.

## 3. Figures

### 3.1 Jitter transfer

Each setting runs on the control top from reset (section 1.6) with one stored setting, its word and the gain word of the pair's step, and the noise sources on. The logic starts cold with its calibration on, and once it runs in RUN with locked high (at most 12500 periods), the calibration runs four windows (32768 periods). The top then writes the CAL register's enable to 0, which freezes the strength and leaves the DTC dither running, waits 512 periods and records every rising reference edge for 4096 periods: the integrated phase, the wander index, band, fine code with the dither bit, strength, drift gear (RUN with the integral shift below the hold shift), state, the detector error of that edge and the DTC dither that served it. A logic that reaches LOCK but not RUN within the wait is recorded all the same, closed at its hold strength. The fit takes the longest stretch of the record in LOCK or RUN and needs at least half of the record. The excess time at edge k is x_k = φ_k·T_nom − t_k. The jitter transfer is the reference-to-output transfer of the loop linearised at its own operating point, which is measured from the record in three parts:

1. The phase moved by a decision and by the fine code: the step of x from edge k to k+1, less the known wander, fitted on decision k, decision k−1, the mean fine code over the interval and a constant.
2. The detector's equivalent gain K = −E[d·e]/E[e²] about the mean, the best linear fit of the decisions on the error (the Bussgang gain, √(2/π)/σ for a Gaussian error).
3. The transfer from these gains, with the proportional step split over the two intervals as fitted, and the integral path adding 2^-SHIFT fine LSB a decision, which reaches the ring half in the third and fully from the fourth interval after its edge.

With β the phase a decision (negative in a sound loop), a its share after the edge, γ the phase a fine LSB a period and F(z) = −β·(a + (1 − a)/z) − γ·2^-SHIFT·(z^-2 + z^-3)/(2·(1 − 1/z)), the transfer is

    H(z) = K·F(z) / (z − 1 + K·F(z)),   z = exp(j·2π·f/f_ref).

The bandwidth is the lowest frequency at which |H| falls below 1/√2, and the peaking is the largest |H| in dB. SHIFT is the hold shift (7). The drift gear's share of the record is printed beside each setting's figures, with the hold strength and every strength that the record shows, and the linearised form takes no account of the drift gear. A loop whose linearised form has a pole outside the unit circle, whose error over the window has not settled (mean beyond 10 ps or rms beyond 0.1 DCO period), whose stretch in LOCK or RUN is shorter than half of the record, or that changes band within it, has no bandwidth and reads 0. On the Verilog-A form of section 1, before the transfer moved to the control top, a run at the tt values with every Kp negated, as the swapped controls of the planted fault would measure them (plain ngspice, run dev2), drifted to 329 ps rms and read 0. Neither that case nor the planted fault was run on the control top.

The strength in the record is the one at which the calibration settled after its four windows (32768 periods), and the log lists every strength step with its time. Each row of the record also carries the dither on code_d that served the edge, so the log gives the decisions' correlation c with the dither over the record, the loop gain that the calibration reads from it, c·Kp·N·(G/128)/d with the logic's Kp table, the setting's N and the record's gain word G, and the model's loop gain a = K·|β|. The calibration map runs the 3.996 GHz setting again with the calibration off at hold codes 2 and 5 (seed 3), so that every corner shows the calibration's reading against the model's loop gain at two loop gains, and then with the calibration on for six windows from code 0 and from code 7, so that every corner shows the code that each end reaches. The longest walk of the runs with eight windows, five codes from code 7 at ff_cold, ended in the fifth window, and none moved in windows 6 to 8.

The linearised transfer was checked against tones on the Verilog-A form (run try4, plain ngspice on the typed tt values of the lock bench): twelve tones of 1 ps from 0.5 to 15 MHz on the reference, 16384 periods. The tone responses followed the linear form within the scatter that the noise leaves on each tone (about 0.1 in magnitude), with the measured −3 dB point between 1.5 and 2.0 MHz against 2.1 MHz from the gains.

### 3.2 Fractional spur

The spur bench runs parterre_control through the words N = 15 + k/64, k = 1 to 63, in one control run (model/control_top.sv with SWEEP set). It starts cold at k = 1 with the gain word of the pair's measured step, so the sequencer's calibration sets the LMS gain. While the logic runs in RUN, the next word is reached by a hop into the free one of two table slots, stored with the ring table's codes for the word and with the gain word that the LMS holds, scaled by the ratio of the DCO periods. A logic held in LOCK allows no hop, so the top then resets it and starts it cold at the word, with the gain word of the pair's measured step. The LMS runs in LOCK and RUN. Once the loop has stayed in LOCK or RUN for 512 periods in a row (at most 6000 periods), the output's excess time against the word's target is recorded over 512 periods (eight fractional cycles), with both noise sources on (seeds 302 and 303). A record during which the loop leaves LOCK and RUN, or a word that never settles, counts as not recorded, and the bench then gives no spur figure. The excess time is taken once a reference period from the ring's integrated phase.

The record of word k is averaged over the word's own fractional cycle of 64/gcd(k, 64) periods, which is 64 for odd k and 2 for k = 32, so the average holds eight cycles or more. The spur is the largest line of the averaged cycle, on the multiples of f_ref·gcd(k, 64)/64, and a time deviation of amplitude A gives 20·log10(π·f0·A) dBc. The residue, the record less its averaged cycle, holds the random part together with any line that does not repeat with the word's cycle. The floor printed beside each spur is the random part's expected level in the spur's bin of the record (bins of 488 kHz). It is the mean power of the 16 residue bins nearest to the spur's bin, at the spur's scale, which spans about ±4.4 MHz, or the 16 bins below f_ref/2 for a line there. A spur less than 10 dB above its floor is not resolved from the random part and is marked as an upper bound. The 10 dB margin allows for the search over up to 32 lines. On 400 seeded records of white noise of 512 periods (a check outside the tests), the largest line read 6 dB above its floor on average, and 3 records read 10 dB or more above it. spur.worst_dbc is the largest spur over the 63 words, whether an upper bound or not. A word that is not recorded, or whose record is short or not finite, is a fault, and the bench then gives no spur figure. The bench also prints the floor beside the worst spur (worst_floor_dbc), the highest floor of the sweep (highest_floor_dbc) and the number of upper bounds (bound_words).

The earlier search on the multiples of f_ref/64 could read, for a word with a shorter cycle, a line that its cycle does not hold. At ss_hot the previous worst reading, −43.1 dBc at k = 20, was such a line at 3.906 MHz, and k = 20 now reads −60.2 dBc on its 16-period cycle with a floor of −59.3 dBc.

The averaging needs no more simulation, while a longer record lowers the floor by only 3 dB for each doubling, at about 32 000 reference periods (13 to 20 CPU-s) more a sweep. The highest floor of any word is −52.5, −49.8 and −53.6 dBc at tt, ss_hot and ff_cold (section 3.5), so a spur at the −32 dBc row would read 17.8 dB or more above its floor at every word. The record therefore stays at 512 periods. Floors 10 dB lower, which would resolve most of the words now marked as upper bounds, would take a record ten times as long and about 120 to 170 CPU-s more a corner.

tests/test_model_measure.py holds the measurement's cases. A tone of 1 ps with white noise 30 dB below it in its bin reads within 0.5 dB, and with 64 cycles of white noise the floor reads within 1 dB of 2σ/√n (σ/√n at f_ref/2). A record of noise alone reads within the margin of its floor and is marked as an upper bound. A record that is not a whole number of cycles, shorter than four cycles or not finite fails.

### 3.3 Results

Every figure below comes from the model fitted to the schematic (pre-layout) at its corner, through `signoff sim signoff/parterre.toml model --corner CORNER --out build/sim/cal_CORNER` (runs cal_tt, cal_ss_hot and cal_ff_cold), with the budget's noise sizes (section 1.4), the calibration on from code 2 at the logic's reset values (target 128/1024, hysteresis 23/1024) and the dither of one code. The fit gave the values in the following table.

| Fit | tt | ss_hot | ff_cold |
|---|---|---|---|
| Kp counted at codes 0 and 7 (ppm) | 69.4, 265.7 | 77.3, 268.4 | 63.6, 276.1 |
| gear's step on top of the hold code (ppm) | 1140.8 | 1292.6 | 1095.6 |
| drift over the Kp windows (ppm a ns) | −0.11 | −2.48 | −0.01 |
| supply shift (%) | 8.11 | 7.62 | 7.60 |
| pair step, seed 1, over the 2.0 GHz window (ps) | 1.302 | 1.456 | 1.100 |
| pair INL over the same window (ps) | 2.08 | 2.16 | 1.65 |
| detector delay (ps) | 54.1 | 73.5 | 41.6 |
| divider delay, modulo a DCO period (ps) | 18.4 | 23.4 | 15.1 |

The following table gives each setting's transfer on the control top, at the code where the calibration settled after its four windows. The calibration's loop gain is c·Kp·N·(G/128)/d with the logic's table, and the model's is K·|β| from the record's fit.

| Setting | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 2.000 GHz (N = 8) | stored band, fine code | 14, 824 | 7, 209 | 29, 588 |
| | settled code (steps from code 2) | 2 (no step) | 3 (steps 3 at 67.1 us) | 1 (steps 1 at 70.9 us) |
| | phase a decision (ps) | −0.209 | −0.248 | −0.155 |
| | dither correlation c | 0.439 | 0.360 | 0.453 |
| | loop gain, the calibration's and the model's | 0.132, 0.129 | 0.120, 0.113 | 0.123, 0.116 |
| | error rms at the detector (ps) | 1.31 | 1.76 | 1.07 |
| | drift gear (% of the record) | 0 | 0 | 0 |
| | bandwidth (MHz), peaking (dB) | 6.32, 0.54 | 5.62, 0.81 | 5.55, 0.47 |
| 3.004 GHz (N = 12 + 1/64) | stored band, fine code | 8, 523 | 3, 410 | 18, 299 |
| | settled code (steps from code 2) | 2 (no step) | 3 (steps 3 at 59.4 us) | 2 (no step) |
| | phase a decision (ps) | −0.209 | −0.248 | −0.204 |
| | dither correlation c | 0.377 | 0.314 | 0.389 |
| | loop gain, the calibration's and the model's | 0.114, 0.111 | 0.104, 0.104 | 0.139, 0.130 |
| | error rms at the detector (ps) | 1.51 | 1.90 | 1.25 |
| | drift gear (% of the record) | 0 | 0 | 0 |
| | bandwidth (MHz), peaking (dB) | 5.57, 0.88 | 5.43, 1.24 | 6.30, 0.48 |
| 3.996 GHz (N = 15 + 63/64) | stored band, fine code | 5, 306 | 1, 394 | 12, 436 |
| | settled code (steps from code 2) | 2 (no step) | 4 (steps 3 at 59.3 us, 4 at 157.6 us) | 2 (no step) |
| | phase a decision (ps) | −0.209 | −0.313 | −0.204 |
| | dither correlation c | 0.377 | 0.333 | 0.397 |
| | loop gain, the calibration's and the model's | 0.114, 0.108 | 0.132, 0.130 | 0.142, 0.129 |
| | error rms at the detector (ps) | 1.55 | 1.92 | 1.26 |
| | drift gear (% of the record) | 0 | 0 | 0 |
| | bandwidth (MHz), peaking (dB) | 5.57, 1.16 | 6.81, 1.10 | 6.35, 0.63 |

Every record lay in RUN for all of its 4096 periods, in one band, and the drift gear was on in none of its periods nor in any period of RUN before it. The rows of the specification read the following figures.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| model.bandwidth_min_mhz | 5.57 | 5.43 | 5.55 | 3.0 or more, met |
| model.bandwidth_max_mhz | 6.32 | 6.81 | 6.35 | 8.0 or less, met |
| model.peaking_db | 1.16 | 1.24 | 0.63 | 2.0 or less, met |
| model.jitter_ps (estimate) | 1.47 | 1.60 | 1.17 | 5.0 or less, met |

The same bench with the ring counted on capacitive loads and the divider delay from its own deck (section 5) gave the following figures (runs model_m1_CORNER). The calibration settled at codes 2, 2 and 2 at tt, 3, 3 and 4 at ss_hot and 1, 2 and 2 at ff_cold over the three settings, and from codes 0 and 7 at 3.996 GHz at 2 and 3, 4 and 4, and 2 and 2.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| model.bandwidth_min_mhz | 5.37 | 5.49 | 5.55 | 3.0 or more, met |
| model.bandwidth_max_mhz | 6.03 | 6.77 | 6.24 | 8.0 or less, met |
| model.peaking_db | 1.25 | 1.21 | 0.64 | 2.0 or less, met |
| model.jitter_ps (estimate) | 1.47 | 1.61 | 1.18 | 5.0 or less, met |
| model.cold_start_us | 33.7 | 27.8 | 32.4 | 50 or less, met |

The calibration map gave the following figures at 3.996 GHz, with the calibration off at codes 2 and 5 and with it on for eight windows from codes 0 and 7 (4096 periods each).

| Run at 3.996 GHz | tt | ss_hot | ff_cold |
|---|---|---|---|
| code 2 held: c | 0.370 | 0.333 | 0.389 |
| code 2 held: loop gain, the calibration's and the model's | 0.111, 0.106 | 0.090, 0.093 | 0.139, 0.130 |
| code 5 held: c | 0.381 | 0.329 | 0.374 |
| code 5 held: loop gain, the calibration's and the model's | 0.210, 0.188 | 0.163, 0.159 | 0.245, 0.237 |
| from code 0: code after 8 windows | 2 | 4 | 2 |
| from code 0: steps | 1 at 65.8 us, 2 at 98.6 us | 1 at 59.5 us, 2 at 92.3 us, 3 at 125.1 us, 4 at 157.9 us | 1 at 63.7 us, 2 at 129.2 us |
| from code 0: loop gain, the calibration's and the model's | 0.111, 0.109 | 0.127, 0.131 | 0.137, 0.131 |
| from code 7: code after 8 windows | 3 | 4 | 2 |
| from code 7: steps | 6 at 65.4 us, 5 at 98.1 us, 4 at 130.9 us, 3 at 163.7 us | 6 at 60.1 us, 5 at 92.8 us, 4 at 125.6 us | 6 at 63.9 us, 5 at 96.7 us, 4 at 129.4 us, 3 at 162.2 us, 2 at 195.0 us |
| from code 7: loop gain, the calibration's and the model's | 0.134, 0.122 | 0.124, 0.131 | 0.140, 0.131 |

The calibration's reading lies within −6 to +12 % of the model's loop gain over the 21 records, 4 % above it on average. The two differ in form as well as in scatter: the model's K is the Bussgang fit of the decisions on the whole error, and the dither reads the density of the error at zero, which the logic bench finds larger than a Gaussian of the same rms gives (the logic notes, section 14.4). It settles on the code that gives the target at each corner: code 2 at tt, codes 3 and 4 at ss_hot, where the larger floor lowers the loop gain at a code, and codes 1 and 2 at ff_cold. From codes 0 and 7 it reached codes 2 and 3 at tt, 4 and 4 at ss_hot and 2 and 2 at ff_cold, within one code at every corner, and every settled record lies inside the dead band of 0.103 to 0.147 by the calibration's reading. The settled loop gains run from 0.104 to 0.130 in the model, against 0.087 to 0.146 with the lag-one calibration (runs m2d), so the bandwidth now spans 5.43 to 6.81 MHz over the settings and corners and the peaking stays under 1.25 dB.

At tt the held runs at codes 2 and 5 were fitted over the longest stretch of their records in LOCK or RUN (3017 and 2952 periods). The run at code 2 entered RUN in band 4, the band tracker stepped it to band 5 three periods later, and the loop slipped back to CLOSE 51 periods after that, which is the band step finding of section 7. These runs wait no calibration windows, so that step falls just before their records. The calibrated records, which start four windows later, stayed in RUN.

### 3.4 Start-up, hops and loss of reference

The control run of the model bench takes one scenario at each corner, with the noise sources on. It starts cold at 15 + 63/64 (3.996 GHz) with the eight stored settings of the logic bench (N = 8 + 1/64, 9 + 31/64, 10 + 32/64, 11 + 33/64, 12 + 63/64, 13, 14 + 17/64 and 15 + 63/64). Each setting is stored with its band and fine code from the fitted ring, and with the band step and fine LSB that band_search would count in its band, in the logic's own integer arithmetic over 400 periods at modulus 8 (model_control.counted_band, the logic notes, section 9). Once the logic runs locked (state RUN with locked high), it waits 800 periods, the reference stops low for 5500 periods and returns, and once the logic runs locked again it waits 800 periods and makes all 56 ordered hops along one path. Each hop waits for RUN and locked (at most 6000 periods) and is followed by 800 periods. The supply then rises by 5 % over 100 us (the ring's frequency by the fitted supply shift, 7.6 to 8.1 %) at 15 + 63/64, and nine more hops follow, one into every setting from 15 + 63/64 to 8 + 1/64 and on, and back to 8 + 1/64. The supply then falls back over 100 us at 8 + 1/64.

The frequency figures use the ring's mean frequency over the 8 reference periods that end at each record row, so that the seeded wander does not count as a frequency error. A figure read against this mean lags by up to 8 periods (32 ns).

| Figure | Definition |
|---|---|
| cold_start_us | from reset to the row from which sel is high and the mean frequency stays within 0.1 % of the target up to the first hop |
| hop_us | largest time from a HOP write to the row from which the mean frequency stays within 0.1 % of the new target up to the next hop, the reference stop, the start of a supply ramp or the end, over all 65 hops |
| lor_flag_cycles | reference periods from the last rising reference edge to the rise of lor |
| lor_drift_pct | largest deviation of the mean frequency from the setting's target over the windows that lie inside 20 us after the last reference edge |
| ramp_slips | times the sequencer left RUN from the start of either supply ramp to 800 periods after its end, the worse ramp |
| lock_miss_pct | share of the 64-period windows ending in RUN in the transfer runs (about 585 a setting, the calibration's windows included) that fail the lock detector's phase test, worst of the three settings |

The following table gives the figures of runs ctl_model_tt, ctl_model_ss_hot and ctl_model_ff_cold (`signoff sim`, model fitted to the schematic at the corner).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| model.cold_start_us | 32.25 | 34.90 | 37.90 | 50 or less, met |
| model.lor_flag_cycles | 6.00 | 5.03 | 5.01 | 8 or less, met |
| model.lor_drift_pct | 0.006 | 0.026 | 0.009 | 2.0 or less, met |
| hops made of 65 | 65 | 65 | 65 | |
| worst settling of the 56 nominal hops (us) | 1.025 | 0.921 | 0.893 | |
| hops after the supply change, settling (us) | 0.21, 0.75, 0.53, 0.60, 0.50, 0.18, 0.70, 0.57, 0.21 | 0.20, 0.87, 0.82, 0.60, 0.65, 0.18, 0.49, 0.23, 0.97 | 1.01, 1.60, 0.36, 1.62, 0.83, 0.18, 0.27, 0.45, 0.21 | |
| model.hop_us | 1.025 | 0.973 | 1.621 | 3.0 or less, met |
| model.ramp_slips | 0 | 0 | 0 | 0, met |
| model.lock_miss_pct | 0.34 | 0.51 | 0.68 | 1 or less, met |
| band step and LSB counted at the cold start (band, LSBs, 2^-26) | 4, 699, 9468 | 0, 676, 15472 | 11, 706, 5321 | |
| the same from the ring table (LSBs, 2^-26) | 697, 9407 | 675, 15425 | 706, 5334 | |

The cold start takes about 4.9 us for the counts of the found band, and at tt its band tracking step no longer slips, because the step is counted. A hop now takes about 37 periods from the write to its codes, for the longer division, and the nominal hops settle within 1.03 us at every corner, against 0.6 us before; the longest were not examined one by one. In the control runs of the development of this logic, the hops after the supply change landed within 2 to 40 fine LSBs of where the loop settled, which is the count resolution of the stored band steps and LSBs, and the gear at HOP_SHIFT pulls that in without a slip. Through both supply ramps the drift gear with the gear's proportional leg held the phase error within about 200 ps at every corner (the logic notes, section 13).

### 3.5 Fractional spur after calibration

The spur bench ran at the three corners with the measurement of section 3.2 (runs spur14_tt, spur14_ss_hot and spur14_ff_cold, `signoff sim signoff/parterre.toml spur --corner CORNER --out build/sim/spur14_CORNER`). Every figure comes from the model fitted to the schematic (pre-layout) at its corner, with the budget's noise, the calibration and the dither on. The following table gives the sweep at each corner.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| words recorded of 63 (hops, cold restarts) | 63 (62, 0) | 63 (62, 0) | 63 (62, 0) | 63 |
| worst spur (dBc) | −46.1 | −43.6 | −45.4 | −32 or less, met |
| worst word, line | k = 31, 7.812 MHz | k = 1, 3.906 MHz | k = 33, 7.812 MHz | |
| floor beside the worst spur (dBc) | −57.4 | −51.3 | −59.3 | |
| worst spur resolved or an upper bound | resolved (11.3 dB) | upper bound (7.7 dB) | resolved (13.9 dB) | |
| words marked as upper bounds | 54 | 63 | 49 | |
| highest floor (dBc), word | −52.5, k = 37 | −49.8, k = 45 | −53.6, k = 49 | |
| sweep CPU-s | 44.5 | 51.4 | 46.6 | |

The following table gives the six largest readings at each corner, with the floor beside each.

| tt | ss_hot | ff_cold |
|---|---|---|
| k = 31: −46.1 (−57.4) | k = 1: −43.6 (−51.3), bound | k = 33: −45.4 (−59.3) |
| k = 33: −46.5 (−57.6) | k = 3: −44.7 (−51.0), bound | k = 1: −46.9 (−61.3) |
| k = 59: −46.5 (−52.6), bound | k = 63: −45.0 (−51.1), bound | k = 59: −47.6 (−57.6), bound |
| k = 1: −48.5 (−56.9), bound | k = 43: −45.7 (−52.3), bound | k = 63: −49.4 (−56.8), bound |
| k = 55: −48.5 (−52.5), bound | k = 23: −46.6 (−50.8), bound | k = 30: −51.4 (−65.7) |
| k = 63: −48.5 (−59.6) | k = 49: −48.1 (−50.8), bound | k = 13: −52.3 (−56.0), bound |

The resolved worst spurs lie on 7.812 MHz at the words next to a half and a whole integer (k = 31, 33, 1 and 63). Of the words marked as upper bounds, 20, 23 and 16 read their largest line at 3.906 MHz, where the output's random phase is largest and the floors lie between −58.4 and −49.8 dBc. At ss_hot every word is an upper bound, and the highest reading lies 11.6 dB below the row. The dither is white, so it adds to the random phase in every bin and puts no line of its own on the words' cycles.

The sign-off run of the previous release (commit 393e15c, on a clean clone) gave −46.1, −43.1 and −45.4 dBc with the search on the multiples of f_ref/64. The sweep itself is unchanged and gives the same lines, so tt and ff_cold read the same spur. At ss_hot the previous worst was the off-cycle line of k = 20 (section 3.2).

### 3.6 Random jitter estimate

model.jitter_ps is an estimate from simulated sensitivities and device noise, not a simulated random jitter. The bench calls parterre.noise_budget.detector_noise at the corner (the edge transient and the held nodes on transistors) and parterre.noise_budget.ring_noise in the stored band and fine code of the 3.996 GHz setting at the settled strength. In runs cal_tt, cal_ss_hot and cal_ff_cold ring_noise ran on the ring with header legs (at tt, band 5 and fine 306: 0.119 ps of white wander a period and L(1 MHz) of −101.5 dBc/Hz, an estimate from simulated sensitivities and device noise). In runs m2d it did not run on this ring, and the ring's levels were the budget's at the corner (CORNER_WANDER, runs noise4). The loop is the one that the 3.996 GHz transfer run measured: the phase a decision, its share, the phase a fine LSB, the detector gain and SHIFT 7. The model's own terms (limit cycle, dither, pair quantization and INL residue) enter as one flat source at the detector whose rms is √(σe² − σ0²), with σe the record's error rms and σ0 the budget's floor, spread over the measured bandwidth. parterre.noise_budget.jitter integrates the output phase noise from 10 kHz to 100 MHz at N = 15 + 63/64. The calibration's DTC dither counts among the model's own terms, because it reaches the detector through the pair's curve. The following table gives the estimate by source (runs cal_tt, cal_ss_hot and cal_ff_cold, with the dither, and runs m2d without it).

| Source (ps rms) | tt | ss_hot | ff_cold | tt, m2d | ss_hot, m2d | ff_cold, m2d |
|---|---|---|---|---|---|---|
| ring white | 0.274 | 0.382 | 0.169 | 0.264 | 0.428 | 0.160 |
| ring flicker | 0.077 | 0.072 | 0.060 | 0.071 | 0.083 | 0.054 |
| DTC pair | 0.265 | 0.416 | 0.229 | 0.277 | 0.393 | 0.245 |
| detector | 0.034 | 0.065 | 0.023 | 0.036 | 0.061 | 0.025 |
| reference buffer, ring buffer, clock switch | 0.010, 0.010, 0.018 | 0.018, 0.016, 0.030 | 0.007, 0.007, 0.011 | 0.011, 0.010, 0.018 | 0.017, 0.016, 0.030 | 0.007, 0.007, 0.011 |
| model residue (its rms at the detector) | 1.420 (1.156) | 1.498 (1.227) | 1.137 (0.938) | 1.104 (0.901) | 1.165 (0.939) | 0.842 (0.700) |
| model.jitter_ps, total | 1.47 | 1.60 | 1.17 | 1.17 | 1.31 | 0.89 |

The row is 5.0 ps or less, met at every corner. The dither raised the estimate by 0.26 to 0.30 ps. The model residue at the detector grew from 0.70 to 0.94 ps rms to 0.94 to 1.23 ps, which holds the dither's 0.55 to 0.73 ps in quadrature, and the residue's share of the estimate grew with it. The model residue is the largest term. It takes the whole error at the detector above the floor as a white source inside the bandwidth, which counts the ring's own wander at the detector a second time, so the total is an upper estimate on this form.

### 3.7 Transfer at other wander sizes

`make model-wander` runs the model bench's fit and its transfer runs at half and at twice the wander of section 1.4, with the same seeds and detector noise, through the bench model_wander of the project's configuration, which no row reads, so it runs only by name. The following table gives its figures with the dither calibration on, beside those at the budget's wander (runs wander_m1_CORNER and model_m1_CORNER, `signoff sim signoff/parterre.toml model_wander --corner CORNER`).

| Wander | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| half | bandwidth, least and greatest (MHz) | 5.42, 6.15 | 5.60, 6.93 | 5.60, 6.32 |
| | peaking (dB) | 1.23 | 1.19 | 0.64 |
| | codes at 2.0, 3.004 and 3.996 GHz | 2, 2, 2 | 3, 3, 4 | 1, 2, 2 |
| budget's | bandwidth, least and greatest (MHz) | 5.37, 6.03 | 5.49, 6.77 | 5.55, 6.24 |
| | peaking (dB) | 1.25 | 1.21 | 0.64 |
| | codes at 2.0, 3.004 and 3.996 GHz | 2, 2, 2 | 3, 3, 4 | 1, 2, 2 |
| twice | bandwidth, least and greatest (MHz) | 4.99, 5.74 | 5.29, 6.28 | 5.31, 6.07 |
| | peaking (dB) | 1.33 | 1.17 | 0.66 |
| | codes at 2.0, 3.004 and 3.996 GHz | 2, 3, 2 | 3, 4, 4 | 1, 2, 2 |

Every bandwidth and peaking row holds at half and at twice the budget's wander at every corner, and the codes that the calibration chooses move by at most one.

### 3.8 Holds at the fine carries

The carry mode of the model bench (`make model-carry`, bench model_carry, which no row reads) holds the loop with its integrator on and off the bank's major carries, with and without the measured carry kick of section 1.6. It first runs the dco bench's own deck (benches/dco.sp) through ngspice at the corner, under the same header and cells as the sign-off tool gives that bench, and reads the four carry steps with the dco bench's post script, so the kicks are always the corner's own figures of that run. It then fits the blocks as the model mode does, without the supply step, which no hold uses.

Each hold is one control run. The logic starts cold at the 3.996 GHz setting and, once it runs in RUN, hops to a stored setting whose fine code is the integer part of the level and whose word puts the ring table's mean period at that level. The calibration is off at hold code 2, the code that it holds at 3.996 GHz at every corner (section 3.3), so that every hold runs at one loop gain. After 1024 periods in RUN the top records every rising reference edge for 16384 periods, and it writes every change of the bank code across a carry with the kick applied. The noise sources are the budget's, from seeds 304 and 305 for every hold. A level whose word would need an integer part of 16 in the 3.996 GHz band (fine codes below its preset, which lies near 306 at tt) is held in the next slower band. The levels are listed below.

| Level | Kick | Purpose |
|---|---|---|
| 383.5 | measured | off-carry reference |
| 511.5, 255.5 | measured and zero | the levels of the design review, with the dither cell toggling beside the carry |
| 512.0, 256.0 | measured and zero | the integer part on the carry, so that every move of the level crosses it |

The bench prints for each hold the peak and rms of the error at the detector (as it decides, the injected detector noise included), the same less the injected noise (the loop's own phase error), the mean level and the crossings of each carry in each direction. The design review (R25) asks for a peak error of 10 ps or less and an rms within 10 % of the off-carry level.

The dco deck at each corner gave the carry steps of the following table (runs model_carry_CORNER, schematic, 4 GHz band).

| Carry | tt | ss_hot | ff_cold |
|---|---|---|---|
| 511 to 512 (ps) | −2.409 | −4.493 | −0.897 |
| 512 to 511 (ps) | −2.200 | −4.561 | −1.048 |
| 255 to 256 (ps) | −0.905 | −2.997 | −0.252 |
| 256 to 255 (ps) | −0.766 | −3.013 | −0.183 |

The holds gave the figures of the following table, from the model fitted to the schematic at each corner (runs model_carry_tt, model_carry_ss_hot and model_carry_ff_cold, with the bench and control top of commit 61565bf). Each cell gives tt, ss_hot and ff_cold.

| Level | Kick | Band | Crossings | Peak error (ps) | rms error (ps) | rms over the off-carry level | Loop's own peak, rms (ps) |
|---|---|---|---|---|---|---|---|
| 383.5 | measured | 5, 2, 13 | 0, 0, 0 | 5.17, 7.16, 4.20 | 1.291, 1.732, 1.109 | 1 (reference) | 3.18, 0.777; 3.22, 0.885; 2.58, 0.718 |
| 511.5 | measured | 5, 1, 12 | 0, 0, 0 | 5.91, 7.35, 4.53 | 1.300, 1.749, 1.108 | 1.007, 1.010, 0.999 | 2.90, 0.793; 3.32, 0.916; 2.75, 0.730 |
| 511.5 | zero | 5, 1, 12 | 0, 0, 0 | 5.85, 6.67, 5.21 | 1.301, 1.748, 1.115 | 1.008, 1.009, 1.005 | 3.03, 0.797; 4.14, 0.918; 2.47, 0.732 |
| 255.5 | measured | 6, 2, 13 | 0, 0, 0 | 6.04, 6.82, 4.23 | 1.294, 1.739, 1.099 | 1.002, 1.004, 0.991 | 2.83, 0.780; 3.32, 0.903; 2.50, 0.708 |
| 255.5 | zero | 6, 2, 13 | 0, 0, 0 | 5.96, 6.83, 4.53 | 1.289, 1.740, 1.117 | 0.998, 1.004, 1.007 | 2.77, 0.772; 3.51, 0.905; 2.53, 0.719 |
| 512.0 | measured | 5, 1, 12 | 238, 320, 166 | 12.64, 20.94, 6.14 | 1.987, 4.358, 1.197 | 1.539, 2.515, 1.079 | 10.78, 1.701; 19.93, 4.088; 4.90, 0.844 |
| 512.0 | zero | 5, 1, 12 | 1130, 1297, 799 | 5.06, 6.87, 4.32 | 1.312, 1.755, 1.121 | 1.017, 1.013, 1.011 | 2.76, 0.809; 3.70, 0.943; 2.57, 0.723 |
| 256.0 | measured | 6, 2, 13 | 366, 360, 316 | 6.30, 15.99, 4.46 | 1.404, 3.120, 1.121 | 1.088, 1.801, 1.011 | 5.59, 0.945; 13.32, 2.725; 2.90, 0.732 |
| 256.0 | zero | 6, 2, 13 | 1134, 1361, 717 | 5.60, 7.12, 4.47 | 1.300, 1.739, 1.100 | 1.007, 1.004, 0.992 | 2.76, 0.786; 3.70, 0.914; 2.55, 0.715 |

At levels 511.5 and 255.5 the integer part did not move in 16384 periods at any corner, so no carry was crossed and each hold equals the one without the kick and the off-carry hold. There the design meets R25: with the kick the peak error is 4.2 to 7.4 ps and the rms lies within 1 % of the off-carry level.

The dither cell alone does not protect a level that sits on a carry. At 512.0 and 256.0 the bank crosses the carry once in 12 to 23 periods without the kick, which leaves the error as it is off the carries. With the kick the level settles 0.05 to 0.11 LSB above the carry and crosses it a fifth to under half as often, but every crossing moves the phase by the whole step. Where the step is 2.2 ps or more (511/512 at tt and ss_hot, 255/256 at ss_hot) the limits are missed: the peak reads 12.6, 20.9 and 16.0 ps, with 1.54, 2.52 and 1.80 times the off-carry rms. Where it is about 1 ps or less (255/256 at tt, both carries at ff_cold) they are met, narrowly in rms (1.088 and 1.079 times at 256.0 at tt and 512.0 at ff_cold). The carries themselves must therefore come down to about 1 ps (`dco_carry_step`).

With the held fine drivers (ring notes, section 1.4) and the dco deck's 2.0 ps step, the dco deck inside the mode gave carry steps of +0.38, +0.34, +0.08 and +0.20 ps at tt, -0.39, -0.45, -0.41 and +0.01 ps at ss_hot and +0.43, +0.12, +0.21 and +0.27 ps at ff_cold (511 to 512, 512 to 511, 255 to 256 and 256 to 255; runs model_carry_h2_CORNER). The following table gives the holds with the kick, each cell giving tt, ss_hot and ff_cold.

| Level | Peak error (ps) | rms over the off-carry level |
|---|---|---|
| 511.5 | 6.26, 8.40, 4.63 | 1.036, 1.006, 1.002 |
| 255.5 | 6.38, 8.34, 5.08 | 1.020, 1.006, 1.003 |
| 512.0 | 5.84, 8.40, 5.13 | 1.060, 1.033, 1.024 |
| 256.0 | 5.57, 8.89, 4.92 | 1.032, 1.029, 1.020 |

Every hold, on the carries too, now meets R25 at every corner, with at most 8.89 ps of peak error and 1.060 times the off-carry rms. The off-carry level itself reads 1.437 and 1.895 ps rms at tt and ss_hot against 1.291 and 1.732 ps before, with the fit of the present model bench (section 5).

The mode makes 9 control runs of about 30 000 periods each, 96 to 116 CPU-s in all, beside 531 to 612 s of analysis for the dco deck and 439 to 645 CPU-s for the fit (bench_cpu_s, which leaves out the dco deck, 535, 547 and 761 CPU-s).

### 3.9 Cold start at the crossings

The cold mode of the model bench (bench `model_cold`, row `cold_start_hot`) fits the blocks as the model mode does, with the corner's process and supply at 125 °C and passives at −15 %, where the DTC pair has its shortest range (DTC notes, section 4.8). It then runs the control scenario of section 3.4 from reset with 8 + 1/64 as the start setting and ends 800 periods after the logic first runs locked, without the loss of reference, the hops or the ramps (COLD_ONLY in the control top). A stored gain word that would exceed the logic's GAIN_MAX is stored at 65408, and the bench prints that it did. The following table gives the figures of runs cold2_tt_hot, cold2_ss_hot_hot and cold2_ff_cold_hot (`signoff sim`, model fitted to the schematic).

| Process and supply | `fit_dtc_step_ps` | Stored band, fine, gain word | Band counted | `cold_start_us` | Limit |
|---|---|---|---|---|---|
| tt, 0.70 V | 1.2621 | 16, 203, 50610 | 15 | 39.84 | 50 or less, met |
| ss, 0.665 V | 1.4264 | 10, 391, 44783 | 9 | 37.30 | as above, met |
| ff, 0.735 V | 1.1743 | 23, 705, 54395 | 23 | 43.19 | as above, met |

The fit and the control run took 130 to 159 CPU-s a run. With the 1 fF bank of the DTC notes (section 6, item 22) the same mode at ff stored the word at 65408, the logic raised cal_fail after 25.8 us and never ran locked within 12 500 periods, so no figure was given (run cold0_ff_hot).

## 4. Lock bench comparison

parterre.loop_model.lock_run runs the model on parterre_logic with exactly the lock bench's presets: the counted frequencies of the preset band at fine 0 and 1023, the fine preset with its fraction, Kp at every strength, the pair's step and gain word, the frequency word, the shift, the acquisition gear, the start error and the number of periods. The DCO's tuning line passes through the target at the fine preset with the slope of the two counts, and the pair is the linear curve of the measured step. It aligns the start error on the lock bench's fifth edge in up to four short passes and returns the detector error (ps) and the decision of each period from there. The lock bench takes the correction per period of both runs with its own fit (correction_slope), and step_mismatch_pct is their difference over the transistor figure.

tests/test_model.py holds the cases with a known answer. With the dither off, the integral step at 2^-10 LSB and a start error of ±100 ps, every decision goes one way, and the error moves each period by exactly T_ref·(T_nom/T − 1) of the held state, so the two runs differ by Kp·T_ref a period. With the lock bench's presets at tt (band 5, fine 296.533, Kp 127.6 ppm at strength 1 and 827 ppm at strength 3, step 1.5047 ps, gain word 21288, accumulator phase 32768; plain ngspice, run try5), the model came down from 30 ps at 1.65 ps a period in the acquisition gear, settled within 10 ps after 12 periods (the transistor run of the sign-off release: 13), and held within 3.00 ps peak (mean −0.19 ps) over the last 40 periods (transistors: 2.35 ps, mean −0.38 ps). Its correction per period over the hold window is 0.736 ps, against 0.778 ps on transistors, 5.4 % apart.

## 5. Cost

The plan (section 6) and the design review (R28) give the model bench 8 CPU-minutes a corner (480 CPU-s) and the spur bench 4 (240 CPU-s). CPU counts rise by up to about 1.3 times under the load of a whole sign-off run, so each bench aims at 360 and 180 CPU-s in a `signoff sim` run of its own. Both benches print the CPU of every ngspice run they start: bench_cpu_s in all, fit_cpu_s for the transistor runs with ring_cpu_s (the operating point, the ring deck and the divider deck) and dtc_cpu_s apart, and transfer_cpu_s, map_cpu_s, control_cpu_s, budget_cpu_s or sweep_cpu_s for the rest.

The ring deck is the largest part. The counts load the buffer with the divider's and switch's input capacitance rather than the transistor divider and clock switch, which cost about twice the ring's CPU a time point (15 ms a point against about 6 ms, runs model_plain_tt and model_div_tt), and with them Kp at codes 0 and 7 at tt reads 64.9 and 262.6 ppm against the dco bench's 64.4 and 263.4 ppm (run dco_w24_tt). The deck simulates about 64 ns of the ring at the loop deck's 2.5 ps step for the model bench and 46 ns for the spur bench. Its settling (10 ns from the operating point, 3 ns after each strength change and after prop_dn) cannot be cut without moving Kp, because the ring drifts by 30 to 50 ppm a ns until about 10 ns at tt and by about −5 ppm a ns over the Kp windows at ss_hot.

The following measures brought the benches within their aim. Each keeps the figures that the model needs.

1. The DTC deck runs at the dtc bench's own settings, trtol 7 and a 20 ps largest step with a rerun at 10 ps after an abort, in place of trtol 100 at 2 ps. At a fixed 2 ps each of the 17 reference periods took 2000 time points, although the pair and detector move for under a nanosecond of each. On copies of the previous sign-off run's decks (plain ngspice) the accepted time points fell from 33583 to 8445 at tt and from 34189 to 12142 at ff_cold, every delay moved by at most 0.31 ps, the pair's step by under 0.05 % and the INL over the 2.0 GHz window from 2.08 to 2.14 ps at tt, 2.16 to 2.11 ps at ss_hot and 1.65 to 1.64 ps at ff_cold. The same deck at trtol 20 moved the delays by up to 0.55 ps and those at the reset codes by 1 ps, and a 50 ps step aborted at tt with "timestep too small" in a source inverter.
2. The divider delay comes from a deck of its own in which a 4 GHz sine through two kit inverters drives the ring's buffer and the transistor divider, with the clock switch's input as 4 fF, for 7 ns from the operating point (section 2). It gives the delay 0.05 to 0.51 ps shorter than the ring-driven deck, an offset that the loop absorbs, in 6 to 8 CPU-s instead of 74 to 124.
3. The ring, divider and DTC decks start from one operating point, that of the ring deck.
4. The spur bench counts its own hold code and the gear on top of it (section 2), which leaves out code 7's three windows and the raised supply.
5. The calibration map's runs from codes 0 and 7 wait six windows instead of eight (section 3.1).

The ring deck at a 3 ps step (a copy of the previous sign-off run's deck at tt, run beside the original) took 72 CPU-s instead of 104, with Kp at codes 0 and 7 within 0.1 and 0.9 % and every frequency 98 ppm low, and at 4 ps it read code 7 19 % high. Neither was taken, because Kp is counted with the loop deck's own simulator options. Code 7 counted as a single pair after code 0's windows, with code 0's drift taken out, read 270.3 and 257.8 ppm against 262.6 ppm from its three windows at tt, so code 7 keeps its three windows.

The following table gives the CPU of each part in CPU-s, first in the sign-off run of the previous release (commit 1560901, on 8 loaded cores) and then in the runs of this release (`signoff sim signoff/parterre.toml model --corner CORNER --out build/sim/cpu_model_CORNER`, and the same for spur as cpu_spur_CORNER), which ran beside four to seven other simulations (load average 5 to 8).

| Part (model bench) | tt | ss_hot | ff_cold |
|---|---|---|---|
| operating points | 9, 2 | 5, 1 | 15, 3 |
| ring deck | 147, 82 | 165, 78 | 251, 107 |
| divider deck | 77, 6 | 74, 6 | 124, 8 |
| DTC deck | 122, 27 | 137, 24 | 148, 42 |
| transfer runs | 61, 36 | 70, 40 | 76, 46 |
| calibration map | 82, 42 | 100, 49 | 105, 57 |
| control run | 38, 29 | 50, 30 | 47, 29 |
| noise budget's runs | 89, 40 | 104, 44 | 134, 60 |
| whole bench (bench_cpu_s) | 616, 263 | 700, 272 | 885, 350 |

The spur bench's parts are given in the following table, in the same form.

| Part (spur bench) | tt | ss_hot | ff_cold |
|---|---|---|---|
| operating points | 8, 2 | 5, 1 | 12, 2 |
| ring deck | 156, 64 | 160, 70 | 231, 73 |
| divider deck | 83, 7 | 70, 7 | 120, 8 |
| DTC deck | 123, 28 | 126, 27 | 151, 41 |
| sweep | 50, 26 | 54, 32 | 61, 29 |
| whole bench (bench_cpu_s) | 416, 127 | 411, 137 | 567, 154 |

The model bench took 263, 272 and 350 CPU-s against its aim of 360, and the spur bench 127, 137 and 154 CPU-s against 180. The noise budget's transistor runs and the model runs are unchanged apart from the calibration map, and the transistor fit is now under half of the model bench at every corner.

The spur measurement of section 3.2 adds no simulation, and its averaging and floors take about 0.01 CPU-s for the 63 words. The sign-off run of commit 393e15c (on a clean clone) counted 155, 155 and 204 CPU-s for the same decks. The following table gives the CPU of runs spur14_CORNER and of a second ff_cold run (spur14r_ff_cold), which ran beside other simulations at a load average of 5 to 13. The decks and the sweep are unchanged, and every figure of the two ff_cold runs is the same.

| Part (spur bench), CPU-s | tt | ss_hot | ff_cold | ff_cold, second run |
|---|---|---|---|---|
| operating point, ring deck and divider deck (ring_cpu_s) | 103.5 | 124.6 | 217.9 | 183.9 |
| DTC deck | 46.2 | 42.1 | 73.1 | 71.9 |
| sweep | 44.5 | 51.4 | 46.6 | 51.6 |
| whole bench (bench_cpu_s) | 194.2 | 218.2 | 337.6 | 307.4 |

The ff_cold runs exceed the 240 CPU-s of the plan under this load, while the same decks counted 204 CPU-s in the sign-off run of commit 393e15c. The operating point, ring and divider decks counted 1.2 to 1.7 times their 89.0, 87.9 and 125.6 CPU-s there, so the counts of these runs follow the load rather than the bench.

The following table compares the figures that the sign-off judges and the fit's values, from the same runs, each cell giving the previous release's figure and then this release's. Every figure comes from the model fitted to the schematic (pre-layout), and the jitter is an estimate from simulated sensitivities and device noise.

| Model bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| model.bandwidth_min_mhz | 5.37, 5.34 | 5.49, 5.44 | 5.55, 5.55 |
| model.bandwidth_max_mhz | 6.03, 6.06 | 6.77, 6.80 | 6.24, 6.32 |
| model.peaking_db | 1.25, 1.25 | 1.21, 1.22 | 0.64, 0.64 |
| model.jitter_ps (estimate) | 1.47, 1.49 | 1.61, 1.61 | 1.18, 1.17 |
| model.cold_start_us | 33.7, 33.7 | 27.8, 27.8 | 32.4, 32.4 |
| model.hop_us | not given, not given | 13.9, 13.5 | not given, not given |
| hops made of 64 | 58, 58 | 64, 64 | 57, 57 |
| model.lor_flag_cycles | 6.00, 6.00 | 5.98, 5.98 | 5.98, 5.98 |
| model.lor_drift_pct | 0.0084, 0.0084 | 0.0068, 0.0271 | 0.0064, 0.0064 |
| settled code at 2.0 GHz | 2, 2 | 3, 3 | 1, 1 |
| settled code at 3.004 GHz | 2, 2 | 3, 3 | 2, 2 |
| settled code at 3.996 GHz | 2, 2 | 4, 4 | 2, 2 |
| code reached from code 0 | 2, 2 | 4, 4 | 2, 2 |
| code reached from code 7 | 3, 3 | 4, 4 | 2, 2 |
| Kp at code 0 (ppm) | 64.9, 64.9 | 81.0, 81.0 | 63.4, 63.4 |
| Kp at code 7 (ppm) | 262.6, 262.6 | 262.5, 262.5 | 268.2, 268.2 |
| gear's step (ppm) | 1143, 1143 | 1291, 1291 | 1091, 1091 |
| supply shift (%) | 8.11, 8.11 | 7.62, 7.62 | 7.59, 7.59 |
| pair step (ps) | 1.3020, 1.3020 | 1.4556, 1.4556 | 1.0996, 1.0992 |
| pair INL over the 2.0 GHz window (ps) | 2.08, 2.14 | 2.16, 2.11 | 1.65, 1.66 |
| detector delay (ps) | 54.13, 54.07 | 73.46, 73.50 | 41.57, 41.40 |
| divider delay (ps) | 18.35, 17.94 | 23.40, 22.89 | 15.12, 15.07 |

The model bench's ring deck is unchanged, so its Kp, gear step and supply shift are those of the previous release to the last digit. The pair's curve and the divider delay moved by the amounts given above, and any change of the model's inputs moves its noisy trajectories. The bandwidths moved by up to 1.3 %, the peaking by up to 0.01 dB, the jitter estimate by up to 0.02 ps and the cold start by under 0.1 us, and every settled code, hop count and loss-of-reference flag is unchanged. model.lor_drift_pct at ss_hot rose from 0.007 to 0.027 %, within the 0.005 to 0.067 % that earlier runs of the same scenario gave (sections 3.4 and 7) and far inside its 2.0 % row. model.hop_us at ss_hot reads 13.5 us against 13.9 us and misses its row as before, and at tt and ff_cold it is not given, as before. Every row that was met is still met.

| Spur bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| spur.worst_dbc | −45.7, −45.5 | −43.8, −43.4 | −45.7, −46.9 |
| Kp at code 2 (ppm) | 100.5, 103.2 | 113.7, 114.9 | 100.3, 95.6 |
| gear's step (ppm) | 1143, 1141 | 1291, 1278 | 1091, 1091 |
| pair step (ps) | 1.3020, 1.3019 | 1.4556, 1.4556 | 1.0996, 1.0993 |
| pair INL over the 2.0 GHz window (ps) | 2.08, 2.14 | 2.16, 2.11 | 1.65, 1.64 |
| detector delay (ps) | 54.13, 54.07 | 73.46, 73.50 | 41.57, 41.40 |
| divider delay (ps) | 18.35, 17.94 | 23.40, 22.89 | 15.12, 15.02 |

The spur bench now counts Kp at code 2, 2.7 and 1.1 % above the value that the ladder of codes 0 and 7 gave at tt and ss_hot and 4.7 % below it at ff_cold, and its worst spur rose by 0.3 and 0.4 dB at tt and ss_hot and fell by 1.1 dB at ff_cold, with 11.4 to 14.9 dB of margin to the −32 dBc row. The sweep stepped to no other hold code at any corner.

With the model bench's Kp windows shortened to the spur bench's form (runs slack_model_tt and slack_model_ss_hot, 4 ns less of the ring), Kp at tt moved by under 1.5 ppm, but at ss_hot code 0 read 75.1 ppm instead of 81.0 and code 7 254.7 ppm instead of 262.5, against the dco bench's 68.1 and 261.3 ppm (run dco_w24_ss_hot). The bandwidth there fell to 5.22 MHz and the peaking rose to 1.33 dB. The ring drifts by about −5 ppm a ns over the ss_hot windows and not linearly, so the up, down and up count does not hold Kp at code 0 to 2 % there (section 6). The model bench keeps its previous windows, so that its figures stay comparable, and the 4 ns would save about 5 to 7 CPU-s a corner.

## 6. Not built

The following parts were not run or are not in the model.

1. In runs m2d noise_budget.ring_noise did not run on this ring, because the budget's ring decks then carried the previous ring's ports. The decks now take the ring with header legs, and ring_noise ran in runs cal_tt, cal_ss_hot and cal_ff_cold (section 3.6).
2. Hold codes 1 to 6 are not counted, and code 4 is counted only with COUNT_CHECK set (runs m2b). Kp at a code is taken as the same in every band, from the DCO notes' counts in three bands at tt, and no other band was counted here.
3. The stored settings carry band steps and LSBs computed as band_search would count them on the fitted ring, not counts made by a cold start at each setting. The count at the cold start agrees with the table's within 2 LSBs of band step and 1 % of LSB at every corner (section 3.4).
4. The calibration's transfer runs wait four windows, so a strength more than four codes from START_STRENGTH would not be reached. No transfer run needed more than two steps, and the runs from codes 0 and 7 of the calibration map wait six windows.
5. The carry holds (section 3.8) were not run under the supply ramp, which sweeps the level across 511/512 in band tracking, and they hold at code 2 with the calibration off. A level held in the slower band takes the kicks that the dco deck measures in the 4 GHz band.
6. The Verilog-A ring and the waveform ring of the lock bench carry no carry kick (section 1.6).
7. The model bench's Kp at ss_hot is not shown to 2 %. Windows moved by under 1 ns changed the count at code 0 from 81.0 to 75.1 ppm and at code 7 from 262.5 to 254.7 ppm, against the dco bench's 68.1 and 261.3 ppm (section 5). The bench keeps the windows that gave 81.0 ppm.
8. The spur bench counts code 2 alone and fails if its sweep steps to another code, which no run has done. Its Kp at code 2 differs from the model bench's ladder value by −4.7 to +2.7 % (section 5).
9. The spur of most words is not resolved from the random phase in its bin: 54, 63 and 49 of the 63 words are upper bounds at tt, ss_hot and ff_cold (section 3.5). No longer record was run, and the words' spurs below their floors are not known.

## 7. Design failures

**Noisy runs never aligned.** The first bench run aimed every transfer run at 0 ps on the fifth edge within 0.01 ps. With the noise sources on, the decisions before that edge change from pass to pass, so each pass moved the start by a few proportional steps and four passes missed by 1.65 ps (tt, run tt1). Noisy runs are now aimed within 5 ps, which the 512 settling periods absorb.

**Pair curve read on a drifting pair.** The first DTC run held the reset codes for two periods and gave 6.5 ps of INL over the 2.0 GHz window for seed 1 at tt (run tt1), where the dtc bench gives 1.74 ps. The operating point is the mismatch-free pair's, so the mirror nodes of the mismatched pair start away from their running level and the delays move by up to 3 ps a period for the first periods (the dtc notes, item 13). The codes rise in time, so the drift read as a bow. The pair held its reset codes for ten periods from then on, and now holds them for five, after which its delay lies within 0.06 ps of its running value (section 2). The same seed's step (1.149 ps) is 25 % below the mismatch-free step, so its 2.0 GHz window reaches x = 38 to 473, and the measured codes were widened to 24 to 488.

**DTC deck aborted at ff_cold.** With the 2.5 ps step the DTC deck stopped with "timestep too small" at a source inverter at 8.7 ns (run ff3), as the dtc notes report for the detector's decisions at ff_cold. The DTC deck then ran at 2 ps at every corner, and now runs at the dtc bench's settings (section 5). The step is not neutral: at tt the pair's step read 1.256 ps at 2.5 ps (run tt2) and 1.302 ps at 2 ps (run spur_tt), 3.7 % apart. A branch that started high from its initial conditions also gave one extra ref_dly edge at ss_hot (run ss2), so the edges are now taken period by period after each source edge.

**Fit over its CPU budget.** The block runs of the first tt run cost 1259 CPU-s against 240. The tuning deck alone took 931 CPU-s for 200 ns of the ring at the loop deck's 2.5 ps step, about 4.6 CPU-s a simulated ns on the shared machine. The Kp windows were cut to 40 periods of whole divider cycles (the counts hold the modulus at 8) and the tuning lines to 16 periods, which saves about a sixth. Kp at four strengths needs at least 8 × 10 ns of the ring at 4 GHz, so the budget could not be met at this step. The bench now counts one hold strength and the gear in one ring deck (section 2), which brought the block runs at tt from 897 to 355 CPU-s (section 5).

**Control run longer than its scenario.** Every wait of the control scenario is bounded, so the first deck ran to the sum of the bounds, 190 us for a 47 us scenario at tt, and the idle tail (reference edges with nothing to do) cost three quarters of its 71 CPU-s (plain ngspice, run dev3). The top now raises done at the end of its scenario, and the deck stops on it (17.6 CPU-s for the same scenario, run dev4).

**Exit status of the bench.** The first control runs through the sign-off tool (tt2 and ss2) stopped the bench with an error when a hop failed, and the tool then read no figure of the bench at all. A fault of the control run now leaves only its own figure unprinted, with the reason on stderr, and the other rows stand.

**Wander that never stepped.** The first control top started its wander timer with a delay of FIRST_RISE − T_ref/2, which is negative, so the timer never ran and the ring kept the first wander value, a constant offset of 84 ppm, for the whole run. The control figures of the sign-off runs tt2, tt3, ss3 and ff1 and of the spur run spur_tt1 were made that way, with no random wander, and are superseded. The timer now starts on the first falling edge after time zero, which holds value k through rising edge k as in section 1.4. With the wander on, the ring's mean frequency over 8 periods has about 0.01 % rms of noise, and the lor drift rose from 0.004 to 0.025 % to 0.036 to 0.067 %.

**Kp counted on a drifting ring.** The earlier bench counted each strength up and then down, 40 periods each, from 16 ns after the operating point. The ring still drifted then by about 2 ppm a ns (19 ppm over the first 10 ns window of run base_tt), which moves a single up-down pair by about 12 ppm, 9 % of Kp at strength 1. The hold strength is now counted up, down and up, which takes out a drift that is linear in time (section 2). In run m2_ss_hot the first strength-1 window began 0.5 ns after the gear was dropped, while the strength plates still settled, and Kp at strength 1 read 279.0 ppm, where the later pair of the same run gives about 247 ppm. The window now starts 3 ns after a strength change.

**Reference as an analog source.** The control deck took about 35 time points and 1.2 ms of CPU a reference period (1158655 points for 32921 periods in run base_tt), although nothing analog changes in it. Each corner of the 250 MHz pulse source was a breakpoint after which ngspice cut its step. The reference is now made inside the control top, and the deck takes about 2.4 time points and 0.35 to 0.43 ms a period.

**Drift gear on in the transfer records.** With the transfer on parterre_control in RUN, the drift gear lowered the integral shift from 7 to 5 for 11 to 34 % of the record at tt, with no drift in the run (run model_tt), as the design review finds in R24. The linearised transfer takes the hold shift, so it does not describe those periods, and the bandwidth and peaking of the records that spent most time in RUN are lower and higher than the earlier Verilog-A figures (1.24 MHz and 3.46 dB at 3.004 GHz against 1.96 MHz and 2.28 dB in run base_tt). The logic is unchanged here.

**Transfer records out of RUN.** The logic stays in LOCK under the plan's wander (the lock detector's balance test, R26) and a loop in RUN can slip back to CLOSE. At tt the 2.0 GHz record spent 80 % of its periods in LOCK, and the 3.996 GHz record left RUN for CLOSE and was fitted over its 3078 periods in LOCK and RUN (run model_tt). The fit takes the longest stretch in LOCK or RUN and needs half of the record, and the share in RUN is printed. In the transfer test on the tt ring (tests/test_model_transfer.py) the cold start entered RUN with the fine code about 45 LSBs (0.6 %) from its lock value after a band change, and slipped back to CLOSE, until the top wrote BAND_STEP to the ring's own band step; this is the band step finding below, and the benches leave BAND_STEP at its reset value.

**Loop in LOCK while its phase wandered.** At ff_cold at 2.0 GHz the hold strength gives 34.9 ppm, a phase step of 0.07 ps a decision against 1.18 ps of wander a period. The logic reached LOCK and stayed there for the whole record, while the loop's excess time wandered over about ±2 ns, several DCO periods, and the error at the detector read 620 ps rms (run model_ff_cold2). The bench reads no bandwidth there. The lock detector did not flag the slips, which goes with the lock detection finding below.

**Sweep stopped at the first word not in RUN.** The spur sweep hops only from RUN, and the logic stayed in LOCK after the hop to k = 4, so run s1_tt recorded 3 of 63 words. A first repair wrote the next word's fraction straight into the frequency register while the logic was in LOCK (plain ngspice run swp2_tt on the typed tt fit of run base_tt). About a third of the words then held the output 250 to 450 ppm off its target, slipping about every 150 periods, while the sequencer stayed in LOCK, and their records read −24 to −7 dBc. The cause was not found, and software does not change the word outside a hop, so that form was dropped. The sweep now resets the logic and starts it cold at a word that it cannot hop to, and records a word only after the loop has stayed in LOCK or RUN for 512 periods. Run spur_tt recorded all 63 words with 23 cold restarts.

The next three failures lie in parterre_control (rtl/), which the model bench does not change. Each stands as found, with its failing case.

**Band step of the tracker against the ring.** The logic steps the fine level by BAND_STEP = 768 LSBs at a band change, but the ring fitted at tt changes by about 720 LSBs a band in bands 4 to 8 (the band table through the tuning lines of bands 5 and 8). At tt (runs tt2 and tt3) the cold start at 15 + 63/64 locked in band 4 at fine 1013, entered RUN at 25.7 to 26.3 us, and the tracker moved it to band 5 at fine 245 or 246, about 0.7 % fast. The loop slipped, returned to CLOSE, and sel came back high at 34.0 and 34.8 us, which is the cold start figure. The same scenario on the tt2 fit with BAND_STEP written to 720 after reset (plain Icarus run of the same top, run dev10) gave a cold start of 25.7 us with no slip, and its hop after the supply change failed as described next. A step in the band is only taken without a slip if BAND_STEP matches the ring's step to within a few LSBs, which neither the default nor any single register value does over the bands.

**Hop after the supply change.** The ring runs 8.0 % faster at 1.05 times the supply at tt, and 7.5 % at ss_hot and ff_cold. In runs tt3 and ss3 the +5 % ramp over 100 us at 15 + 63/64 kept lock through the drift gear, and the hop that followed, to 8 + 1/64, landed outside the pull-in of the acquisition gear.

| Corner | Codes before the hop (stored) | Drift, scaled | Recalled codes | Codes the ring needs | Landing |
|---|---|---|---|---|---|
| tt | band 5, fine 857 (297) | 560, 1117 capped at 1023 | band 15, fine 989 | about band 16, fine 380 | about 1 % fast |
| ss_hot | band 1, fine 710 (384) | 326, 650 | band 7, fine 807 | band 7, fine 764 | about 0.6 % slow |

At tt the hop table caps the scaled drift at 1023 LSBs and steps the band at most once, where the ring needs two steps. At ss_hot the scaling by the ratio of the frequency words assumes that a fine LSB moves the period by the same time in every band, but the fitted ring's LSB is 57.7 fs in band 1 and 62.5 fs in band 7, so the drift comes out 8 % too large. In both runs the sequencer then stayed in HOP, whose acquisition gear cannot pull in the error, and HOP has no exit on slips or on time. The loop never locked again, and sel stayed high with the output 0.6 to 1 % off. With the wander on (run ctl_ss) the same hop at ss_hot left HOP and settled only after 24.1 us. The remaining hops after the supply change were not made, and model.hop_us is not given.

**Supply ramp at ff_cold and at 2 GHz.** The drift gear lowers the integrator shift to 5 while the decisions are one-sided, which moves the fine level by 1/32 LSB a decision. At ff_cold the 4 GHz band's fine LSB is 80 ppm (141 ppm at tt and 231 ppm at ss_hot), so the gear follows at most 2.5 ppm a period, against 3.0 ppm a period for Δ = 7.5 % over 25000 periods. In run ff1 the loop slipped about 5 us into the ramp, went to CLOSE, whose slip steps could not stop the slips while the ramp went on, and after ACQ_TIMEOUT (4096 periods) the sequencer went to FAIL, which only a reset leaves. The same ramp at 8 + 1/64 at tt (the first form of the scenario, plain Icarus run dev2 of the same top with the logic bench's supply shift of 8.25 %) lost lock for the same reason, the gear giving about 2.3 ppm a decision in band 14. The sign-off scenario ramps at 15 + 63/64, where the logic bench's supply case runs.

**Lock detection under the plan's wander.** The lock detector declares lock only after two windows in a row of balanced decisions (section 3.4). With the budget's wander, which moves the phase by 1.18 ps rms a period against a proportional step of 0.14 to 0.27 ps in the 4 GHz band, the decisions come in runs, and the balance is seldom met although the error stays within about ±10 ps. The cold start at ff_cold stayed in LOCK from 34.5 us to past 50 us (run ctl_ff), the logic at tt stayed in LOCK for over 24 us after a hop to 8 + 1/64 (run ctl_tt), and the fractional sweep stopped for the same reason (section 3.5). Without the wander (the superseded runs) every cold start and nominal hop locked. The wander is the plan's allocation until the noise budget is built, so this stands as a finding against the lock detector's balance test and the loop's small proportional step together. With the budget's sizes and the new ring (runs m2d) every cold start and transfer record reached RUN, and every nominal hop ran locked again within its wait.


The following failures were met in moving the bench to the ring with header legs and the logic with its loop-gain calibration.

**Divider modulus floating in the ring deck.** The ring deck drove mod0 to mod4 at the top level, while the divider sat inside the count cell, where those nets were local and undriven, so the divider's modulus floated (the noise budget found it dividing by 12). The count cell now takes the modulus on its own ports, as the lock bench's count deck does. The divider delay is taken modulo a DCO period, so earlier figures were not moved by it, but the buffer's load pattern was not that of modulus 8.

**Fine code recorded without the dither bit.** The first transfer run with the new logic stopped in the fit ("the decisions and the fine code do not vary enough"), because the record carried the bank's code alone, which the dither leaves constant for thousands of periods at shift 7 (plain run on the typed tt ring of tests/test_model_transfer.py). The record now carries fine + fine_dither, the code that the ring sees.

**Calibration target from the white-floor estimate.** With CAL_TARGET at −10/256, the estimate for a white detector floor at a loop gain of 0.1, the calibration stepped the typed tt ring from code 4 to 7, one code a window, and the record at code 7 still gave a correlation of +0.048 (plain run on the typed tt ring, ladder 134 ppm·1.25^(s−1)). With the calibration off on the same ring with the designed ladder, the correlation at 3.996 GHz was +0.18, +0.13, +0.13 and +0.12 at codes 0, 2, 5 and 7 (loop gains 0.074, 0.116, 0.207 and 0.29), +0.13 at 3.004 GHz at code 2, and +0.048, +0.031 and +0.006 at 2.0 GHz at codes 0, 2 and 5. With the wander off, the error at the detector less the injected floor held 0.75 ps rms with a lag-one correlation of 0.64 at code 2. The words near an integer (15 + 63/64 and 12 + 1/64) move the pair's code by nearly a whole number of codes a period (g/64 = 3.008 codes at 15 + 63/64 at tt), so the quantization error of the pair changes slowly, and this and the other slow terms of the model correlate the decisions far more than the white-floor formula allows. The target was set to 32/256 from these runs.

**Calibration with one target over the corners.** With CAL_TARGET 32/256 and the dead band of ±8/256, the calibration held code 2 at tt at 3.004 and 3.996 GHz, but stepped to code 0 at every setting at ss_hot, where the larger floor (1.48 ps) lowers the correlation at a given loop gain. There the loop gain fell to 0.078 and the peaking rose to 2.65 dB at 3.996 GHz and 2.05 dB at 3.004 GHz (run m2b_ss_hot). The calibration map of the same runs gave the correlation at code 2 at 3.996 GHz as 39.4/256 at tt, 21.6/256 at ss_hot and 22.3/256 at ff_cold, at loop gains of 0.115, 0.105 and 0.146. No target with the dead band of ±8/256 holds code 2 at all three corners. With CAL_TARGET 30/256 and CAL_HYSTERESIS 12/256 (runs m2c) the calibration still stepped down at ss_hot, to code 0 at 3.004 GHz and code 1 at 3.996 GHz, with 2.05 and 2.20 dB of peaking, and the map gave 18.3/256 at code 2 there (run m2c_ss_hot). The same map record at code 2 gives 5.82 MHz and 1.65 dB. The bench therefore sets CAL_HYSTERESIS to 16/256, whose dead band of 14/256 to 46/256 takes in code 2 at every corner (runs m2d). At 2.0 GHz (N = 8) the correlation stays under 8/256 at every code, and the calibration goes to code 0 at every corner. This is a finding against the calibration's principle under the budget's noise (section 3.3), and the logic is unchanged.

**Hop before the ramp judged across it.** The settling of the last nominal hop was judged up to the next hop, so it took in the whole supply ramp, and at ff_cold, where the ramp outruns the drift gear, it read 107 us (run m2b_ff_cold). A hop is now judged up to the start of the ramp as well.

**Fit over its CPU budget at ff_cold.** With code 4 counted as a check, the ring deck took 501 CPU-s at ff_cold and the bench 737 CPU-s (run m2b_ff_cold). Code 4 is now counted only with COUNT_CHECK set. The check gave the ladder's value within 1.8 ppm at tt and ff_cold and 12.7 ppm (8.8 %) above the count at ss_hot (runs m2b).

**Fine code wrapped with the dither bit.** The control top formed the ring's code as fine + fine_dither in the 10 bits of fine, so fine 1023 with the dither bit high gave code 0, and the ring jumped by a whole band's span for that period. At tt the loop sat at fine 1023 for 426 periods in CLOSE, LOCK and HOP after the hop that followed the supply ramp (run m2d_tt), and no other record of the m2d runs reached fine 1023. The sum is now taken in integers. The tt run was made again with the fix (run m2e_tt). Its transfer, calibration map, cold start, loss of reference and jitter figures equal those of m2d_tt, and the hops after the ramp failed again (section 3.4), so the wrap was not their cause.

**Carry levels above 4.0 GHz.** The first runs of the carry mode at tt and ss_hot (before commit 61565bf, run folders since replaced) held every level in the 3.996 GHz band. Its 3.996 GHz preset lies at fine 306 at tt and near 392 at ss_hot, so fine 255.5 at tt, and fine 383.5 and 255.5 at ss_hot, ran the ring above 4.0 GHz, where the word's integer part reaches 16. The registers refused the stored setting and then the hop, and the bench stopped at the first refused hold. A level whose word would reach 16 is now held in the next slower band (section 3.8), and a hold that fails leaves its own figures out while the others still run, after which the bench fails.

The following failure was met in moving the calibration to the dither.

**Calibration that held its start code.** The decisions' lag-one correlation, which the previous calibration counted, moved by only 8 to 15/256 between loop gains near 0.1 and 0.2 at 3.996 GHz and spread by 24/256 over the corners at one code (runs m2d, section 3.3 of that release), because the pair's white floor sets the error at the detector. The calibration therefore held code 2 at 3.004 and 3.996 GHz and fell to code 0 at 2.0 GHz at every corner, whatever the loop gain. The logic now dithers code_d by one code with a pseudo-random sign and reads the loop gain from the decisions' correlation with it (the logic notes, section 14), and the calibration settles on a code that depends on the corner, within one code from either end of the ladder (section 3.3).
