# Closed loop: integration notes

## 1. Design

The top level `spice/parterre_pll.sp` connects the bias, reference buffer, ring DCO and its buffer, divider, DTC pair, detector and clock switch as the plan draws them. The retiming clock of the detector is the reference clock inverted by an INVx2 kit cell and passed through a clock gate (retime_gate), which prop_freeze closes and the loop decks hold open, so decisions reach the proportional loads half a reference period after the reference edge. The top also brings out the divider clock (div_clk, through a BUFx2 kit cell) and the clock switch's status (ref_selected) for the control logic, and the loop deck loads each with an INVx1 kit inverter. The buffer's input slows the edge of div_out into the DTC pair, which delays div_dly by 3.5 ps at tt (plain decks of the model bench's divider with the DTC pair, with and without the buffer), a static offset that the loop takes up. The logic (`rtl/`) runs in Icarus through d_cosim inside the same ngspice deck (`spice/logic_io.sp`). Every code port is driven by a kit inverter, and the fine bits by the scaled drivers of `spice/fine_drivers.sp`.

The loop logic as it runs in the lock bench has the following parts.

| Part | Function |
|---|---|
| fcw_accumulator | first-order accumulator of the 21-bit frequency word; the residue is held back two cycles so that it reaches the DTCs with the modulus that produced its edge |
| dtc_control | centred map x = (511 - g)/2 + g·e, code_d = x and code_r = 511 - x, reset to x = 255 |
| loop_integrator | decisions into a 10.10 fixed-point level at 2^-SHIFT LSB a decision; a first-order delta-sigma modulator turns the level's 10 fraction bits into the carry of the fine code |
| parterre_logic | presets, the acquisition gear (ACQ_STR and ACQ_SHIFT for ACQ_PERIODS reference periods after reset, then PROP_STR and SHIFT), and the launch of every code and the modulus on the falling edge of clk_ref |

The closed-loop bench script `benches/loop_bench.py` runs every deck with the options of `spice/loop_options.sp`: trap integration, trtol 100 with a 2.5 ps largest step, and xtrtol 100 in the run folder's `.spiceinit`, so that the decks with XSPICE instances and the counts without them take the same steps. Each loop deck checks its log for "Override trtol to 100". A lock run goes through the following steps.

1. Band and fine preset from counts on transistors. The ring with its buffer, the divider and the clock switch as loads runs in one deck from the operating point at the corner's 4 GHz band and a fine code near the target (FINE_GUESS, the code that earlier counts found). After 16 ns it is counted with prop_up and prop_dn held at the acquisition strength and then at the hold strength (14 ns segments, 48 periods each after 1.5 ns of settling, cut to whole divider cycles), and last at fine codes 0 and 1023 (7 ns segments) for the band's slope. The proportional step Kp is the difference of the two mean frequencies over their mean, computed by `parterre.measure.proportional_step`, the function that the dco bench uses too. The fine preset is the fractional code that puts the mean of the two proportional states on 3.996 GHz, with the ring's period taken as linear in the fine code; the fraction goes to the integrator's fraction bits. A band whose ends miss the target, or a fine code more than one LSB from the preset, is counted again. The gear's windows come first because the open plates of the banks settle from the operating point with a time constant of about 5 ns at ss_hot (section 5), and the band ends come last because a change of the fine code leaves plates to settle again.
2. DTC gain. The bias, reference buffer, DTC pair and detector run from the loop's operating point with the codes of x stepped once a period over 150 to 360 on the falling edge. The slope of div_dly - ref_dly against x gives the pair's step s, and the gain word is 128·T_DCO/s. The first four periods hold the reset codes and show how far the pair moves from its initial conditions.
3. Operating point. Every transient starts with uic from the operating point of the bias, ring, buffer, reference buffer, retiming inverter, DTC pair and detector, with the DTC inputs low and the logic's reset codes on the DTCs, so every node that holds charge, the DTC mirror nodes included, starts where it runs. The divider and the clock switch start at 0 V, because their dynamic nodes leave the whole PLL without an operating point.
4. Alignment. The reference delay is set so that the detector error on the fifth reference edge, after the divider's start-up, is 30 ps (3 ps for the phase-step runs, 0 ps for the runs started in lock). The bench first runs with the delay that an earlier alignment of the same form and corner found (ALIGNED_DELAY), and keeps the run if its error on that edge lies within 4 ps of the aim (1.5 ps for a phase step, 1 ps in lock); otherwise short passes of six periods align it and the run is made again.
5. The lock run: 59 reference periods from that edge. The loop closes in the acquisition gear (strength 3) and drops to the hold strength on the 24th reference edge after reset, where the 40-period hold window begins, so the window holds the hold strength alone. The bench prints the start error, the peak error over the hold window, the periods to settle within 10 ps, the correction per period over the hold window, the divider's miscounts, the supply power over the hold window, the devices in the deck, and the cost.

The correction per period is the least-squares slope of the ring's per-period phase change against the decisions that act on it (plan finding R3). The phase is taken at the divider output: the divider period less the nearest whole number of nominal DCO periods, so the fractional sawtooth and the DTC pair's codes, quantization and INL stay out of it. A decision reaches the ring half a period after its edge, so the change from edge k to k+1 is fitted on the decisions of edges k and k-1, with an intercept that takes out the ring's static offset. The ring's fine code in the same two periods, the bank's code plus the dither cell's bit read where the decision is read, enters the fit with two slopes of its own, because the dither moves the ring by one fine LSB (about 0.56 ps a period in the 4 GHz band at tt) on periods that the decisions do not set. An early decision must delay the divider edge, so a sound loop gives a positive correction, about Kp·T_ref/2. The same fit on the detector error (printed as detector_correction_ps) carries the pair's quantization of about ±0.8 ps and its INL, which the decisions follow, and it read 1.6 to 2.5 times the ring's step with a split between the two decisions that no latency explains.

The following table lists the modes of the bench.

| Mode | Run | Where it runs |
|---|---|---|
| lock | every analog block as transistors, from the presets above | `make lock`, CI at tt |
| lock_lsb | the same with the fine preset one LSB up, for the agreement of the two corrections | `make lock-lsb` |
| swap_model | the behavioural DCO and divider of `model/dco_divider.sv` in Icarus, fitted to the counts, with the transistor bias, reference buffer, DTC pair and detector | `make lock-swaps` |
| swap_divider | the behavioural DCO driving the transistor buffer, divider and clock switch | `make lock-swaps` |

## 2. Closing the loop block by block

The loop was closed three times at tt with the same presets and the same logic: on the behavioural DCO and divider with the transistor bias, reference buffer, DTC pair and detector (swap_model), on the behavioural DCO driving the transistor buffer, divider and clock switch (swap_divider), and with every block as transistors (lock). The behavioural DCO is fitted to the counts of the same run: its mean period is linear in the fine code through the counted mean at the preset, and it takes Kp at the lock and acquisition strengths from the counts. All figures are from the schematic netlists, through `signoff sim` at tt (runs model4, div4 and lock4, with the cells of this release and the accumulator started at phase 0).

The following table gives each step's figures.

| Figure | swap_model | swap_divider | lock |
|---|---|---|---|
| start error (ps) | 29.9 | 25.6 | 29.9 |
| periods to settle within 10 ps | 12 | did not settle | 12 |
| peak error over the last 40 periods (ps) | 2.26 | 242.8 | 1.82 |
| correction per period (ps, positive is the right sign) | 0.576 | no fit (one decision sign) | 0.592 |
| devices in the deck | 204 | 419 | 577 |
| CPU of the 64-period run (minutes) | 7.0 | 26.5 | 33.0 |

The correction per period agrees between the behavioural and the transistor oscillator within 3 %, and both are 13 to 16 % above Kp times the reference period at the lock strength (127.6 ppm, 0.51 ps); the integral path's share of each decision and the fit's two latencies were not separated. The error's residual pattern over the hold window has a median step of 0.7 ps a period in the transistor run, with no step above the limit cycle.

The step with the transistor divider did not close. One divider period lasted 17 periods of the behavioural DCO at the tenth reference edge, and the error jumped by one DCO period (19.1 to 266.8 ps), after which the loop pulled back at the lock step. The divider did not miscount: the DCO edges at the divider's input showed one gap of 500.6 ps, so one pulse of the Icarus DCO never reached the analog side. The gap starts at the falling reference edge, where the logic's inputs and outputs move in the same co-simulation instance, and is taken to be an output pulse lost by d_cosim; the mechanism was not analysed further. The same run on the first landing's divider lost an edge the same way. That step stays open (`block_swaps` in the pending list) until the behavioural DCO reaches the divider without the co-simulation. The whole-transistor loop, with the same divider, counted every period right.

## 3. Lock run at tt

The ring now takes its proportional step from legs in the first stage's header (ring notes, section 1.1), with a 3-bit hold code, a gear of its own and the dither on a cell of its own, and the logic drives prop_str[2:0], gear and fine_dither through spice/logic_io.sp. The lock runs hold at code 4, about 145 ppm at every corner, because a band-independent step needs no per-corner choice and code 4 sits nearest the 132 ppm at which the earlier loop held; the code that the calibration settles at under the noise budget is the model bench's figure (codes 0 to 2). The count deck now passes the modulus into the divider, which had floated inside the count's subcircuit. The following table gives the runs on this ring (`signoff sim`, schematic, every analog block as transistors at tt, the settling run on the behavioural DCO and divider at the other two corners).

| Figure | tt (lock_new_tt) | ss_hot (lock_new_ss_hot) | ff_cold (lock_new_ff_cold) |
|---|---|---|---|
| preset band, fine | 5, 308.553 | 1, 401.861 | 12, 436.187 |
| Kp at code 4, in the gear (ppm) | 145.1, 1254.9 | 145.0, 1297.3 | 148.8, 1238.1 |
| start error (ps) | 33.7 | 30.0 | 29.9 |
| settled within 10 ps after (periods) | 10 | 8 | 9 |
| peak error over the last 40 periods (ps) | 1.15 | 1.44 | 1.84 |
| correction per period on the ring's phase (ps) | 0.299 | 0.432 | 0.312 |
| divider miscounts, wrong-sign corrections | 0, 0 | 0, 0 in the ten transistor periods | 0, 0 in the ten transistor periods (sign-off run) |
| model against transistors (%) | 11.1 | 12.5 (13.1 in the sign-off run) | 0.4 (sign-off run) |
| power of the analog blocks (mW) | 7.46 | 4.45 | 12.81 (sign-off run) |
| devices, bench CPU (minutes) | 657, 52.7 | 657, 44.5 (22.7 in the sign-off run) | 657, 34.5 (sign-off run) |

At tt the stored reference delay put the start at 33.7 ps and the run needed no alignment pass; its loop run took 39.0 CPU minutes against 32.9 before, for 80 more devices. At ss_hot and ff_cold the stored delays of the previous ring missed, and the bench aligned and ran again; the delays are now stored from these runs. The ff_cold run was stopped during its ten in-lock periods, after its third alignment pass, so its in-lock figures come from the sign-off run.

Stages 2 and 3 of the ring then became dco_stage_plain cells without the legs, and the transient decks moved to the KLU solver (ring notes, section 5). The following table gives the lock runs on that ring (`signoff sim`, schematic, runs lock_plain_CORNER and lock_lsb_tt).

| Figure | tt | tt, fine one LSB up | ss_hot | ff_cold |
|---|---|---|---|---|
| start error (ps) | 30.1 | 30.2 | 30.2 | 29.9 |
| settled within 10 ps after (periods) | 8 | 11 | 8 | 9 |
| peak error over the last 40 periods (ps), mean (ps) | 2.14, 0.06 | 6.37, 3.56 | 1.25, -0.18 | 2.11, -0.38 |
| correction per period on the ring's phase (ps) | 0.284 | 0.270 | 0.289 | 0.298 |
| ten transistor periods in lock: error (ps), miscounts, wrong-sign corrections | | | 1.03, 0, 0 | 1.19, 0, 0 |
| model against transistors (%) | 30.9 | | 11.6 | 4.9 |
| power of the analog blocks (mW) | 7.46 | 7.46 | 4.45 | 12.81 |
| devices, bench CPU (minutes) | 583, 83.0 | 583, 83.8 | 583, 26.1 | 583, 59.9 |

The correction fit then took the fine code as a term of its own (section 1). The following table gives the same runs again with it (`signoff sim`, schematic, runs lock_fine_CORNER and lock_fine_lsb, made at a load of about 6 on eight cores). The other figures of the runs are those of the table above.

| Figure | tt | tt, fine one LSB up | ss_hot | ff_cold |
|---|---|---|---|---|
| correction per period on the ring's phase (ps) | 0.289 | 0.287 | 0.300 | 0.293 |
| loop model in the run's form (ps) | 0.290 | | 0.290 | 0.298 |
| model against transistors (%) | 0.22 | | 3.4 | 1.7 |
| bench CPU (minutes) | 23.5 | 21.6 | 12.6 | 17.6 |

Kp·T_ref/2 at the hold strength is 0.290 ps at tt (144.8 ppm), and the loop model, whose ring is linear in its fine code, now gives exactly that. On transistors the fit keeps a residual of about 0.08 ps a period and a standard error of about 0.022 ps (8 %) over the 40 periods. With the held fine drivers (ring notes, section 1.4) the same run at tt (run lock_h2_tt, 621 devices) started at 31.8 ps, held within 1.51 ps, and gave a correction of 0.323 ps against the model's 0.290 ps, 10.2 % apart and 1.4 standard errors from the run before; the bench took 25.9 CPU minutes. The run one LSB up agrees with the nominal run within 0.8 %. At ss_hot and ff_cold the comparison is now read from a phase-step run on transistors (section 4.1).

The stored delays of the previous ring missed at tt (by 7.8 ps) and in lock at ff_cold (by one DCO period), so those runs were aligned and run again, which doubled their CPU; the delays are now stored from these runs, with one of its own for the run one LSB up. With the fine preset one LSB up the correction per period agrees with the nominal run's within 5.0 % (0.270 against 0.284 ps), the rerun of R3 that the earlier ring could not finish. At tt the model's correction over the hold window reads 0.371 ps against 0.284 ps on transistors. Each of the two fits over the 40 hold periods has a standard error of about 0.04 ps, so they differ by about 1.5 standard errors, and the fine dither, which now moves the ring by one fine LSB on its own cell, is not a term of the fit; the row is on the pending list.

The lock bench on the final cells (`signoff sim`, run lock2_tt, schematic) gave a start error of 29.7 ps, settled within 10 ps after 9 periods, held within 2.63 ps peak (mean 0.04 ps) over the last 40 periods, and showed the accumulator's wrap at period 31 with an error step of 0.09 ps against a median step of 0.89 ps over the hold window. The gear changed at reference edge 24, where the hold window begins. The correction per period was 0.291 ps on the ring's phase (Kp·T_ref/2 is 0.265 ps), with no divider miscount, and the analog blocks drew 7.46 mW. Its presets were band 5 at fine 294.751, Kp 132.4 ppm at strength 1 and 1214.5 ppm at strength 3, and a pair step of 1.5710 ps a code of x (gain word 20389). The bench took 41.1 CPU minutes, of which the 64-period loop run took 32.9, the one count deck 7.2 and the DTC gain 1.0; the run started with the stored reference delay and needed no alignment pass. The loop model in the same form (section 4) gave a correction of 0.305 ps, 5.0 % from the transistors. The sign-off run of the previous release (lock10, gear to edge 28, the fit on the detector error) gave 30.0 ps, 9 periods and 2.40 ps, and its model agreement read 25.0 %. The run lock4 (section 2), made before the accumulator's phase preset, gave the following figures.

| Figure | lock4 |
|---|---|
| preset band, fine | 5, 296.533 (3.996394 GHz counted at code 296) |
| Kp at strength 1 (lock bench) | 127.6 ppm (dco bench 125.0 ppm) |
| DTC step s, gain word, window | 1.5047 ps a code of x, 21288, x 172 to 339 |
| pair's move at constant codes, periods 2 to 4 | 0.015 ps a period |
| start error | 29.94 ps |
| settled within 10 ps after | 12 periods |
| gear change | reference edge 28 after reset (run period 23) |
| peak error, last 40 periods | 1.82 ps (mean -0.36 ps) |
| correction per period | 0.592 ps |
| divider miscounts and wrong-sign corrections | 0 |
| supply power of the analog blocks, last 40 periods | 7.45 mW |

The error fell from 29.9 ps to 1.0 ps in 17 periods in the acquisition gear, about 1.7 ps a period, and then held within -1.8 and +0.9 ps with the decisions alternating. The accumulator started at phase 0 in that run, so its wrap would have come one period after the run's end, and the run did not hold it. The accumulator now starts at phase 32768, which puts the wrap near reset period 33, inside the hold window; the bench finds the divider cycle of 15 DCO periods and prints the error step there beside the hold window's median step.

The rerun with the fine preset one LSB up (lock_lsb, run lsb4, the same cells and code as lock4) did not settle. It came down from 29.9 ps to 4.7 ps in the acquisition gear, and after the gear change it drifted back to 10.3 ps with every decision asking for a faster ring. One fine LSB (136 ppm) is more than the lock gear's swing of about 64 ppm each way, and the integrator moves 1/128 of an LSB a decision, so a preset one LSB off takes over a hundred periods to absorb. The decisions never changed sign, so no correction could be fitted, and the agreement of the two corrections (plan finding R3) is not shown. The lock run holds only because the preset is counted to a fraction of an LSB. A larger integral step during acquisition would absorb a preset error but also carries the one-sided decisions of the acquisition into the fine code; that trade has not been studied.

## 4. Lock runs at ss_hot and ff_cold

At ss_hot and ff_cold the whole loop from a 30 ps start would take more than 30 CPU minutes, so the lock bench splits the run there. The presets, the pair's step and the gain word are counted on that corner's transistors as at tt, in the corner's 4 GHz band (band 1 at ss_hot, band 12 at ff_cold) at hold code 4. Two loop runs follow.

1. The settling run closes the loop on the behavioural DCO and divider of `model/dco_divider.sv`, fitted to those counts, around the transistor bias, reference buffer, DTC pair and detector, with the same start error, gear and 59 periods as the tt run. The lock_start and lock_corners rows read it.
2. The phase-step run is the whole transistor loop at the hold strength, with no gear, from the counted presets and a reference aimed at a 3 ps error on the fifth reference edge, for 16 periods from that edge (section 4.1). The lock_cycles row reads its divider miscounts and the sign of its correction, and the model_agreement row reads its correction against the loop model's run from the same start.

The bench prints the settling run's own correction and the model's in the same form beside the phase-step pair (settling_model_correction_ps and settling_mismatch_pct). Every deck at ff_cold runs with Gear's integration rule, because the trapezoidal rule stops there (section 5).

Before the phase-step run, ten periods of the whole transistor loop started in lock (the reference aimed at zero error) followed the settling run, and the model's agreement was read from the settling run alone. The design review (R30) found that comparison weak, because the settling run's ring is a model on both sides, and ten alternating decisions give no fit. The following table gives the split runs of that form on the final cells (`signoff sim` of the lock bench, runs lock2_ss_hot and lock3_ff_cold, schematic, on the ring of that time at hold strength 0 at ss_hot and 1 at ff_cold).

| Figure | ss_hot | ff_cold |
|---|---|---|
| preset band, fine | 1, 389.630 | 12, 418.629 |
| Kp at the hold strength and at strength 3 (ppm) | 159.1, 2081.3 | 72.0, 671.3 |
| DTC step s (ps a code of x), gain word | 1.6271, 19686 | 1.4302, 22397 |
| settling run: start error (ps) | 30.29 | 30.23 |
| settling run: periods to settle within 10 ps | 5 | 16 |
| settling run: peak error over the last 40 periods (ps) | 1.63 | 5.56 |
| settling run: correction per period on the ring's phase (ps) | 0.324 | 0.117 |
| loop model in the settling run's form: correction (ps), agreement | 0.281, 13.5 % | 0.133, 13.8 % |
| in lock: peak error over ten periods (ps) | 1.38 | 0.90 |
| in lock: divider miscounts, wrong-sign corrections | 0, 0 | 0, 0 |
| in lock: correction on the ring's phase (ps) | 0.225 | 0.139 |
| in lock: supply power of the analog blocks (mW) | 4.45 | 12.81 |
| bench CPU (minutes) | 22.3 | 28.6 |

At ff_cold the acquisition gear of that ring (671 ppm, 1.34 ps a period about the mean) was still 5 ps from lock when it dropped at reference edge 24, and the hold strength (0.14 ps a period) took the rest of the hold window to pull it in, so the peak error there was the gear's remainder.

### 4.1 Phase-step run

A loop that starts in lock decides in alternation, so decision k and decision k-1 carry opposite signs and only the difference of their two slopes is found, while the correction is their sum. After a phase step the loop decides one way until the error crosses zero, and the sum of the slopes then follows from the phase change of the one-way periods against that of the alternating ones. The fit is the one of the tt run (section 1): the per-period change of the ring's phase at the divider output against the decisions of edges k and k-1, with an intercept and the ring's fine code in the same two periods. The bench also prints the fit's standard error, from the residual over the fit's degrees of freedom. With m one-way and n alternating periods it falls roughly as the residual times the square root of 1/m + 1/n, so a step that is too large leaves too few alternating periods and one that is too small too few one-way periods.

The hold strength moves the phase by about Kp·T_ref/2, 0.29 ps a period, so a 3 ps step gives about eight one-way periods before the first crossing. The first run (step1_ss_hot, 20 periods) started at 2.76 ps, decided one way for eight periods and gave a correction of 0.299 ps with a standard error of 0.008 ps. Refitting its first 12, 14, 16 and 20 periods gave standard errors of 5.5, 5.8, 2.9 and 2.7 % of the correction, so the run now stops after 16 periods, where the error is about a seventh of the row's 20 %. The loop model takes the same measured step from the same presets and first edge, and its own alignment puts it within 0.01 ps of that step. The reference delay that gives the step is stored by corner, and a run whose step lies within 1.5 ps of the 3 ps aim is kept without an alignment pass, because the model takes whatever step the run measured.

The following table gives the lock bench's figures at the two corners (`signoff sim` of the lock bench, runs lock14_ss_hot and lock14_ff_cold, schematic, every block of the phase-step run as transistors, 621 devices).

| Figure | ss_hot | ff_cold |
|---|---|---|
| preset band, fine | 1, 401.666 | 12, 435.875 |
| Kp at hold code 4 and in the gear (ppm) | 146.2, 1299.0 | 148.8, 1238.0 |
| DTC step s (ps a code of x), gain word | 1.6271, 19686 | 1.4302, 22397 |
| settling run: start error (ps) | 30.08 | 29.83 |
| settling run: periods to settle within 10 ps | 8 | 9 |
| settling run: peak error over the last 40 periods (ps) | 1.62 | 2.02 |
| settling run: correction on the ring's phase (ps) | 0.284 | 0.296 |
| loop model in the settling run's form: correction (ps), apart | 0.292, 2.8 % | 0.298, 0.4 % |
| phase-step run: step (ps), one-way periods | 2.96, 8 | 2.94, 9 |
| phase-step run: divider miscounts, wrong-sign corrections | 0, 0 | 0, 0 |
| phase-step run: correction on the ring's phase (ps), standard error (ps) | 0.299, 0.0077 | 0.309, 0.0148 |
| loop model from the same step: correction (ps), one-way periods | 0.292, 6 | 0.298, 9 |
| model against transistors, step_mismatch_pct (%) | 2.2 | 3.7 |
| phase-step run: supply power of the analog blocks (mW) | 4.45 | 12.81 |
| bench CPU, this run's own count (minutes) | 29.8 | 42.2 |

At both corners the stored reference delay put the step within 0.1 ps of its aim, so no alignment pass ran. The loop decided one way for 8 periods at ss_hot and 9 at ff_cold, then alternated, and counted every divider period right. The correction on transistors was 0.299 and 0.309 ps, with standard errors of 2.6 and 4.8 % of it, against the model's 0.292 and 0.298 ps from the same step, which is Kp·T_ref/2 at the counted Kp. The model decided one way for six periods at ss_hot against eight on transistors. Each fit takes its own run's decisions as they came, so the two corrections still compare. The settling runs gave the figures of the sign-off run of commit 393e15c, since nothing in them changed.

### 4.2 Ten periods in lock on the 511/512 carry

The lock bench's mode lock_carry (`make lock-carry`, bench lock_carry, which no row reads) makes the in-lock run of this section at tt with the integrator on the fine bank's 511/512 carry and the dither on. It counts the ring in the 4 GHz band at fine 512 and at the band's ends, sets the frequency word that puts the counted ring at fine level 512.0 (N = 15 + 35286/65536, 3.8846 GHz), counts the pair's gain at that period and runs the whole transistor loop for ten periods from the aligned reference, with the bank's top bit and the dither bit probed. The five decisions before the first judged edge come late in the start-up, so the integrator is preset 5/128 LSB above the carry (FINE_PRESET 512, FINE_FRACTION 40) and reaches it as the ten periods begin.

The following table gives its figures (`signoff sim` of the lock bench at tt, schematic, every analog block as transistors). Run lock_carry_first preset the integrator at 511 + 1023/1024, where the five late start-up decisions left it at about 511.96, so its bank held 511 with the dither bit high and crossed no carry.

| Figure | lock_carry_first | lock_carry |
|---|---|---|
| integrator preset, lock level | 511.999, 511.999 | 512.039, 512.0 |
| Kp at hold code 4 (ppm), gain word | 141.8, 20973 | 142.0, 20975 |
| peak error over ten periods (ps) | 1.52 | 3.83 |
| divider miscounts, wrong-sign corrections | 0, 0 | 0, 0 |
| correction on the ring's phase (ps) | 0.286 | 0.401 |
| decisions, early as + | --+++----+ | ---+++++++ |
| bank code by period | 511 throughout | 512, then 511 for seven periods, then 512 |
| crossings of the 511/512 carry | 0 | 2 |
| supply power of the analog blocks (mW) | 7.48 | 7.48 |
| bench CPU (minutes) | 22.6 | 17.2 |

In run lock_carry the bank left 512 for 511 in the first judged period and returned to 512 in the ninth, so the ten periods crossed the carry once each way, with no miscount and a correction of the right sign. The error ran from +2.7 to −3.8 ps, within the 10 ps of the lock rows, and ten periods give no fit of the carry's own step. The counts at fine 511 and 512 (3.885365 and 3.884605 GHz, the mean of the two decision states at hold code 4 in the two runs) put the 511/512 step at 196 ppm, against about 137 ppm for an average fine LSB in this band. Run lock_carry_first was made at commit 678c847 and run lock_carry at commit e74f923, whose stored reference delay of 4087.6 ps came from the first run's second alignment pass.

## 5. Design failures

**No operating point with the divider.** The whole PLL has no operating point. With the ring at its metastable point the divider's clock sits at mid-rail, and the TSPC cells' dynamic nodes have no unique solution, so gmin and source stepping fail, and a shunt of 1 GΩ on every node does not help. Every transient starts with uic from the operating point of the blocks that have one (section 1), and the divider and clock switch start at 0 V.

**Ring starved at the start.** The first uic runs never oscillated. With uic ngspice sets each capacitor's initial voltage from the `.ic` values of both its nodes, and vdd had none, so the 1 pF decoupling capacitors from vbp_ring to vdd started discharged and held the headers off. The bench sets `.ic` on vdd and the logic supply as well.

**Time step too small.** Runs with the divider stopped at about 1.7 ns with "timestep too small" at an internal node of a kit inverter. Raising abstol to 1e-10 A and lowering chgtol to 1e-16 C let every run finish; the currents at the ring and divider nodes are microamperes, so 0.1 nA of tolerance does not move an edge by a measurable amount. These settings stay in `spice/loop_options.sp`.

**Logic never reset.** The first whole-loop runs came up with unknown DTC codes. Icarus starts its inputs at 0 without an event, and with uic the reset driver's output also starts at 0 V and only rose, so the logic never saw rst_n fall. The reset rises, falls and rises again in the first 110 ps.

**Cost of the event-driven simulation.** The first whole-loop deck cost 52 CPU-s a simulated ns, about three times the same deck with static codes. Any XSPICE instance makes ngspice cut trtol to 1 and ignore `.options trtol`, so the deck ran at trtol 1 while its presets were counted at trtol 20, which also moved the ring by 500 to 850 ppm between the counts and the loop. Every run folder's `.spiceinit` now sets xtrtol 100, equal to the decks' trtol, and each loop deck's log is checked for "Override trtol to 100".

**Correction scattered by the fine dither.** On the ring with the dither cell, the model's correction at tt read 0.371 ps against 0.284 ps on transistors, 30.9 % apart (run lock_plain_tt), where Kp·T_ref/2 is 0.290 ps. The fit took the decisions alone, while the dither moved the ring by one fine LSB, about twice the proportional step, on periods of its own, so each fit over 40 periods scattered by about 0.05 ps. Refitting the same model run with its fine code as a term gave 0.290 ps with no residual. The bench now reads the fine code of every period, from the bank and dither nodes on transistors and from the behavioural ring's code bridged out of the cosim, and the two corrections agree within 0.22 % (run lock_fine_tt).

**No operating point at ff_cold with the held fine drivers.** With the held drivers of the fine bits (ring notes, section 1.4), the operating point of the model bench's ring at ff_cold failed on the KLU solver: a singular matrix at an internal node of a strength leg and at a DTC node stopped both gmin steppings, source stepping and the transient start, with and without the 10 MOhm shunt (run model_carry_h2_ff_cold, first try). The same deck on the Sparse solver converges by source stepping in 4 CPU-s, so every operating point of the lock, model and spur benches is now sought with Sparse, while their transients keep KLU.

**DTC bias started off its running point.** The first operating point held dtc_wide high while every transient drives it low, so the DTC current started at 0.6 of its running value and the pair's differential delay moved by 0.28 ps a period at constant codes (swap_model run at tt, before the fix). With dtc_wide low in the operating point the move is 0.015 ps a period.

**Counts biased by the divider's load.** The edges at to_mmd alternate by about 0.6 ps, because the divider's first cell loads the buffer differently on alternate cycles and the whole divider every 16 cycles. A count window with an odd number of periods then read the frequency up to 30 ppm off, and Kp at strength 1 read between 97 and 160 ppm in one run. Every window is cut to whole divider cycles (48 periods), which gives Kp within 2 % of the dco bench.

**Ring slower in the loop than in its counts.** The first whole-transistor run at tt (the first landing's divider, clock switch and ring, acquisition step 234 ppm) started at 30.0 ps and drifted to 36.2 ps in 59 periods with every decision asking for a faster ring. The ring slowed by about 100 ppm over 90 ns after start-up, with the 34 ns time constant of its plate bleeds, while the presets were counted in its first 60 ns; the strength loads on one side also moved the mean by 118 ppm between the two gears. The ring's bleeds were made faster (ring notes, section 6), the strength loads are two-sided, and the counts start 16 ns after the ring.

**Hold step counted while the plates settled.** At ss_hot the lock bench's Kp at strength 0 read 192.1 ppm against the dco bench's 160.6 ppm (run lock10_ss_hot, 20 % apart). The open plates of the fine and band banks start from the operating point at a level that the swinging ring pulls down, and they recover with a time constant of about 5 ns at ss_hot (a count deck of that run with every node saved: the plates of the off switches rose from 0.611 V at 5 to 9 ns to 0.653 V at 25 ns). The ring ran 1.3 % fast at its first edges, 90 ppm fast at 16 ns and 26 ppm at 24 ns, so the first window, with prop_up held at the hold strength, read high. The deck now counts the acquisition gear first and the hold strength from 44 ns, which gave 159.1 ppm (run lock1 at ss_hot, 0.9 % from the dco bench) at no extra cost.

**Correction taken from the detector error.** With the fit on the detector error, the loop model and the settling run differed by 25 to 55 % (runs lock10), and in the settling run at ss_hot (run lock1) the fit gave 0.50 ps to the decision of the edge and 0.09 ps to the one before, where the half-period latency gives them equal shares. The detector error carries the pair's code quantization (one code of x is about 1.6 ps of differential delay) and its INL, which the decisions follow, so the fit took part of them for the loop's response. The correction is now fitted on the ring's phase at the divider output (section 1), which gave equal shares and 0.324 ps at ss_hot against Kp·T_ref/2 = 0.318 ps.

**Start error one DCO period off.** An alignment pass whose divider edge lies far from the reference edge takes its first words a divider cycle early or late, so the next run's error came out 30 ps minus one DCO period (-219 and -224 ps in two model runs). The bench runs up to three passes and accepts a shift of under half a DCO period, which keeps the word timing of the last pass.

**Acquisition too slow.** With the first landing's strength 3 (234 ppm, 0.47 ps a period about the mean), the model closure settled by 0.3 ps a period and never reached lock in 59 periods. With the new strength 3 (828 ppm) the same closure settles from 30 ps within 15 periods.

**Trapezoidal rule stopped at ff_cold.** The DTC gain deck and every loop deck at ff_cold stopped with "timestep too small" about 300 ps after a reference edge, where the pair's outputs fire into the detector; a damped trapezoidal rule (xmu 0.45) stopped at the same point. Gear's rule runs through, so every deck of the lock bench at ff_cold takes it, the counts included, and the counts and the loop still match. The ring counted 435 ppm slower with Gear's rule than with the trapezoidal one in band 12 at ff_cold, which the presets absorb.

**No operating point at ff_cold.** The operating point of the bias, ring, DTC pair and detector failed at ff_cold at strength 3 (a singular matrix at a detector node, then gmin and source stepping failed), and in the model bench in band 0. The lock bench then takes the hold strength's point, whose strength plates settle within about eight ring periods, and any other point is sought again with a 10 MOhm shunt on every node, which serves only the search.

**Acquisition gear too slow at ff_cold.** A loop that decides one way moves its phase by Kp/2 times the reference period. At ff_cold strength 3 gave 457 ppm, 0.91 ps a period, and the settling run (run split_ff_cold, before the change) came down from 29.9 ps only to 12.5 ps by the start of its hold window, with every decision one way. The ring's strength-1 loads and its down pair were enlarged (ring notes, section 6), which gives 675 ppm at ff_cold, and the run now settles within 16 periods.

**Gear's rule loosened at ff_cold.** Gear's rule at trtol 100 rejected 10950 of 54685 time points in the ff_cold count deck and 9254 of 43093 in the run in lock (sign-off run of commit 393e15c). Gear's truncation estimate is about 2.7 times the trapezoidal one, so the decks at ff_cold were run at trtol 250 under the same 2.5 ps cap (run step1_ff_cold). The count deck then rejected 2735 of 38856 points and gave Kp at hold code 4 within 0.2 % of the trtol-100 count (149.0 against 148.8 ppm), but the ring ran 285 ppm slower, which moved the fine preset by 3.4 codes and cost a second count, and the DTC gain deck stopped with "timestep too small" 0.71 ns into its transient at an internal node of the kit inverter that drives the pair's source. The decks at ff_cold keep trtol 100.

**Settling run at a longer step.** The settling run's ring and divider are behavioural, so its 2.5 ps cap serves only the DTC pair and detector. A copy of its deck from run step1_ss_hot with a 20 ps largest step (the run folder's xtrtol kept trtol at 100) stopped 3.9 ns into its transient with "timestep too small", after the co-simulation reported twice that the analog time had stepped back behind the time the Icarus logic had reached, as a rejected step does. The settling run keeps the 2.5 ps cap.

**Analog top without the logic's ports.** parterre_pll first brought out neither the divider clock nor a report of the clock switch, and nothing on it took prop_freeze, while the control logic runs its count, lock detector and watchdog on div_out and leaves its first state only when the switch reports the reference selected. The lock bench runs parterre_logic, which needs none of these, and the behavioural tops derived the report from sel through a fixed delay of three periods, so no bench saw the gap. The top now brings out div_clk through a BUFx2 kit cell and the switch's status ref_selected, and takes prop_freeze into a clock gate on the detector's retiming clock. tests/test_top_ports.py compares the top's ports, through the port table of the analog top, with those of parterre_control.

**Stored delays moved with the ring's stop pull-up.** Gating the output pull-up of the ring's third stage with en (ring notes, section 1) leaves the running ring as it was, but the short low pulse on en that starts each loop deck now also lifts dco_clk, and the ring starts at another phase. In a sign-off run of that change with the earlier delays (run folder pre28), the whole-loop run at tt started at -2.9 ps against its 30 ps aim and the phase-step run at ff_cold at 743.9 ps against 3 ps, so both were aligned and run again (tt 3614.4 to 3579.3 ps, ff_cold 1567.6 to 2307.3 ps), which cost about 21 and 16 CPU minutes more. Those two delays are now stored; the stored delays of the runs one LSB up and on the carry, which no row reads, were not rerun and may need an alignment pass.

## 6. Cost

The whole loop at tt costs about 7.6 CPU-s a simulated ns (32.9 CPU minutes for the 64-period run, run lock2_tt) with 577 devices, against 52 CPU-s a ns for the first landing's deck with 656. xtrtol brings most of that, and the lean divider and clock switch (130 and 69 devices, from 232 and 120) the rest. One count deck and the DTC gain add about 8 CPU minutes, so the bench takes 41 CPU minutes at tt. Two changes cut the bench by about a third at every corner against the sign-off run of the previous release: one count deck takes the gear, the hold strength and the band ends (three decks before at ss_hot), and every loop run starts from the reference delay that an earlier alignment stored, so no alignment pass runs while the design holds its timing (three passes before at ff_cold). The CPU table gives every run of the sign-off run.

The plan (section 6) gives the lock bench 40 CPU minutes at tt and 12 at each other corner. In the sign-off run of commit 393e15c it took 35.2, 27.4 and 24.9 by its own count. At ss_hot the count deck took 332 s, the settling run 290 s and the run in lock 372 s, and that run missed its stored delay by 1.2 ps, so an alignment pass (182 s) and a rerun (422 s) followed. At ff_cold the count deck took 468 s and the run in lock 656 s, with a fifth of their time points rejected under Gear's rule. The phase-step run replaces the run in lock and starts from a stored delay that it accepts within 1.5 ps. The following table gives the CPU seconds of each run of the lock bench at the two corners, in runs lock14_ss_hot and lock14_ff_cold and in the sign-off run of commit 393e15c.

| Run | ss_hot, lock14 | ff_cold, lock14 | ss_hot, 393e15c | ff_cold, 393e15c |
|---|---|---|---|---|
| operating points (two) | 5 | 15 | 7 | 8 |
| count deck (86 ns) | 428 | 684 | 332 | 468 |
| DTC gain (12 periods) | 55 | 71 | 43 | 49 |
| settling run (64 periods, behavioural ring and divider) | 431 | 425 | 290 | 318 |
| run in lock (15 periods), with its alignment pass and rerun at ss_hot | | | 976 | 656 |
| phase-step run (21 periods) | 871 | 1347 | | |
| bench_cpu_min (minutes) | 29.8 | 42.2 | 27.4 | 24.9 |

The lock14 runs shared the machine with several other simulations, and the decks that did not change (count deck, DTC gain and settling run) read 1.28 to 1.49 times their CPU in the sign-off run, so the counts of the two runs do not compare directly. Time points do: the phase-step run took 36290 points at ss_hot and 59613 at ff_cold (12861 of them rejected under Gear's rule), against 26548 and 43093 for the run in lock. At the sign-off run's CPU per point the bench comes to about 20 minutes at ss_hot (27.4 before, because the alignment pass and rerun are gone) and about 29 at ff_cold (24.9 before, because the phase-step run is 21 periods long against 15), against the plan's 12. The count deck and the settling run alone take about 10 and 13 minutes at the two corners at that rate. bench_cpu_min leaves out the first of the two operating points, whose entry the second replaces (2 to 10 s).

The presets set how short the count deck can be. The following table gives the accuracy that each one needs and what its window gives.

| Preset | Used by | Needed | Window and what it gives |
|---|---|---|---|
| fine preset | every loop run | about 10 ppm, a small part of the hold strength's ±72 ppm | the mean of the two hold windows, about 1 ppm |
| Kp at hold code 4 | the model and the behavioural ring | about 2 %, since it enters the agreement row one for one | 48 periods a side; one divider cycle a side read 136.9 to 148.2 ppm at ss_hot, two 143.8 to 149.4, three 145.3 |
| Kp of the gear | the settling run's acquisition | about 10 % | 48 periods a side, which also let the open plates settle before the hold windows |
| band ends | the fractional preset and the behavioural ring's fine step | about 5 %, a twentieth of an LSB in the preset | 16 periods each, 0.1 % or better |

The divider-cycle figures come from the count waveform of the sign-off run of commit 393e15c at ss_hot, where the hold windows read 67.6 to 75.9 ppm either side of their mean cycle by cycle. The hold windows need their three cycles, the gear's windows hold the settling time that the hold windows need behind them (section 5, hold step counted while the plates settled), and the band ends are at their 16-period least, so the deck was left as it is. The settling run was left at 59 periods too: the lock_corners row reads the last 40, and dropping the gear at reference edge 17 in place of 24 would save 7 of its 64 periods, about 30 CPU-s, which was not run.
