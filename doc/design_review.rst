================================================================================
Parterre design review
================================================================================

1. Findings on the plan
=======================

The plan was reviewed before any design work, by reading and with small loop
and quantization models; no circuit was simulated for the review. The table
below keeps each finding with its failing case, its severity, the fix that the
plan now carries and the run that covers it. A finding whose run is not built
yet is marked open, and its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Codes launched on the rising reference edge move while DTC_R converts
       it; at N = 8 + 1/64 a 7.8 ps error on 30 % of the pattern, near -32 dBc.
     - serious
     - Codes and modulus launch on the falling edge of clk_ref.
     - ``dtc`` bench, dynamic case (``dtc.dynamic_error_ps``, a project row
       of at most 1 ps). The tt lock run holds the accumulator's wrap in its
       last 40 periods: in the CI run the wrap falls at period 31 of 59, with an
       error step of 0.89 ps against a median of 0.69 ps over the hold
       window.
   * - R2
     - An 8-bit fine bank wide enough for 1.3 band steps has an LSB of ten
       proportional steps; the limit cycle spends the jitter limit.
     - serious
     - 10-bit fine bank, LSB at most two proportional steps in the fastest
       band, band range set from the three-corner DCO run.
     - ``dco`` bench: ``dco.fine_lsb_steps`` (project row, at most 2) beside
       fmin, fmax and overlap at each corner. Model jitter is open.
   * - R3
     - A static DCO offset above Kp makes every transistor correction look
       wrong-signed, and 20 % of Kp reads as 46 % mismatch.
     - serious
     - Correction taken as the slope of the per-period phase change against
       the decision; fine code preset from a frequency count on transistors.
       The phase is the ring's, at the divider output with the fractional
       sawtooth taken out, since a fit on the detector error also took the
       DTC pair's quantization and INL for the loop's response. The ring's
       fine code, bank and dither cell, is a term of the fit, since the
       dither moves the ring on periods that the decisions do not set.
     - ``lock`` bench and its ``lock_lsb`` rerun one fine LSB up (``make
       lock-lsb``, outside CI). At tt the correction is 0.289 ps on the
       ring's phase (run lock_fine_tt; Kp·T_ref/2 is 0.290 ps), 0.287 ps one
       LSB up (run lock_fine_lsb, 0.8 % apart), and the model's 0.290 ps
       (0.22 %).
   * - R4
     - LMS correlating with an uncentred residue wanders, 2.5 % gain error.
     - moderate
     - Correlate with sign(e - 1/2) of the residue of the decided edge.
     - ``lms_gain`` in the logic, with its sign test in ``tests/test_rtl.py``;
       logic bench (Icarus behavioural model at tt): gain error -0.24 % at
       N = 15 + 63/64 and -0.08 to +0.25 % at four other words, two
       calibration cases that cannot succeed end in cal_fail. The planted
       fault ``lms_sign.patch`` makes the bench fail.
   * - R5
     - Proportional step sized on a sigma of 2 ps and on the crossover, not
       the closed-loop bandwidth.
     - serious
     - Kp about 1.2e-4 from the joint solution of sigma and bandwidth, 2-bit
       strength per band, 9-bit DTC codes with 300 to 450 ps a branch.
     - Open. The model bench prints the detector's rms error beside each
       setting's bandwidth (run model11: 0.57 to 2.43 MHz). A decision moves
       the phase by Kp·T_ref/2, half of the plan's sizing, and the study of
       the bandwidth notes (three attempts in the model) finds that the rows
       need 159 to 257 ppm in every band at the allocated wander, while the
       fixed proportional loads spread 7:1 over the bands in use, more than a
       2-bit strength with the top setting as the gear can cover. A ring whose
       proportional step tracks the band is not designed (pending
       ``parterre:spec:bandwidth_low``, ``parterre:spec:peaking``). The DTC
       span is in the ``dtc`` bench.
   * - R6
     - No frequency acquisition after band search, and lock detect passes a
       slipping loop.
     - serious
     - Fine code follows a never-cleared count difference; lock needs a
       constant count difference.
     - ``band_search``, ``lock_detector`` and ``sequencer`` in the logic;
       logic bench: cold start to lock and switch-over in 24.1 to 30.3 us at
       five words, lock never declared with the DCO held 1.5 % off.
   * - R7
     - The clock switch had no reset: no bypass clock at power-up, and a
       frozen output after a reset on the loop clock.
     - moderate
     - rst_n clears both enables and selects the reference.
     - ``clock_switch`` bench, the two reset cases
       (``clock_switch.reset_ref_periods``, ``reset_min_pulse_ratio``); the
       sequencer holds the switch's rst_n until the reference is selected
       (logic bench, cold start).
   * - R8
     - Hop codes reaching the DCO one period before the new modulus leave
       half a reference period of phase error.
     - moderate
     - Band, fine and gain codes apply in the divider cycle of the new
       modulus.
     - ``hop_table`` in the logic; logic bench: every ordered pair of eight
       stored settings (56 hops) within 0.1 % in 0.72 us at worst, with no
       band launched outside the new modulus's divider cycle.
   * - R9
     - Band search runs the divider above its tested 5.0 GHz.
     - minor
     - Divider row counts moduli 8 to 31 at 6.0 GHz.
     - ``divider`` bench (``divider.count_errors``).
   * - R10
     - The CPU budget left out the lock runs at every corner and the fault
       reruns, about 300 core-minutes.
     - serious
     - Measured CPU of a 20 ns slice of every deck, a bounded lock run,
       longest runs first.
     - CPU table in doc/cpu.rst, from the CI run's logs. The whole
       transistor loop runs at tt in 56 CPU minutes with its presets; at
       ss_hot and ff_cold the split runs that stand in for it are not built.
       CI took about 201 core-minutes against 180 (pending ``cpu_budget``).

2. Second review of the plan
============================

A second reading of the plan and the specification raised four cases about
long-term tracking and acquisition. Each is entered here with what was run for
it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - Id
     - Failing case
     - Status
     - Rule for the part
     - Covered by
   * - S1
     - Locked near the end of the fine range, a slow supply rise from 0.70 to
       0.735 V speeds the ring past the fine range and the loop drops out.
     - built
     - While locked, a fine code near either end steps the band and moves the
       fine code by one band step's worth on the same edge.
     - ``band_tracking`` in the logic; logic bench case of a 5 % supply ramp
       over 100 us while locked (Icarus behavioural model, run of the logic
       bench at tt): one band step, no slip, lock kept, 77.8 ps peak error
       at the start of the ramp. The supply sensitivity is measured in the
       ``dco`` notes. In the loop model fitted at each corner the band step
       of 768 fine LSBs is about 720 in bands 4 to 8 at tt, so a step lands
       0.7 % off and the loop slips, and at ff_cold the drift gear follows
       2.5 ppm a period against the ramp's 3.0 (pending
       ``band_step_tracking``, ``drift_gear_ff``).
   * - S2
     - Hop codes stored on a cool die are 1 % off after warming; the integral
       path cannot remove that within 3 us.
     - built
     - Before a hop, the stored band and fine codes are corrected by the drift
       tracked at the current setting since storage.
     - ``hop_table`` in the logic; logic bench hop after a drift: lands
       75 ppm from the target (2125 ppm without the frequency-word scaling
       of the drift). In the loop model after a 5 % supply ramp the hops
       land 0.6 to 1 % off: the drift is capped at 1023 fine LSBs with one
       band step and scaled by the word ratio alone, while a fine LSB's
       weight differs between bands; HOP has no exit on slips or time
       (pending ``parterre:spec:hop``, ``hop_exit``).
   * - S3
     - The lock detector's count difference toggles in a correctly locked
       loop, because the div_out edge wanders about the rising clk_ref edge.
     - built
     - The div_out count is Gray-coded and sampled on the falling edge of
       clk_ref; the model drives the logic with div_out at its true times.
     - ``lock_detector`` in the logic, with its Gray-count test in
       ``tests/test_rtl.py``; the logic bench's case with the DCO held 1.5 %
       off never declares lock.
   * - S4
     - Acquisition hands over at up to 0.39 % error, outside the bang-bang
       pull-in range of about 0.14 %.
     - built
     - After loop closure every counted slip also steps the fine code against
       the frequency error, with shrinking steps, until slips stop.
     - ``band_search`` in the logic; logic bench cold starts at five
       fractional words lock in 24.1 to 30.3 us. Frequency acquisition ends
       in FAIL after 4096 periods; the case with the DCO held 1.5 % off
       reaches FAIL, and the status register reads it.

3. Review of the first loop
===========================

The first landing was reviewed by reading its netlists, decks, logs and
tuning tables and with small ngspice experiments; a second reading looked for
faults between the blocks (R18 to R22). The table keeps each finding with the
fix that the design now carries and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Any XSPICE instance cuts trtol to 1, so the d_cosim loop deck ran at
       52 CPU-s a simulated ns while its presets were counted at trtol 20.
     - serious
     - xtrtol 100 in every run folder, trtol 100 with a 2.5 ps step cap in
       the loop, its counts and its DTC gain run (``spice/loop_options.sp``);
       lean divider and clock switch; a lock run of 59 periods after a
       five-period start.
     - ``lock`` bench at tt: CPU, accepted and rejected time points and
       device count in doc/cpu.rst. The lock run at tt in CI took 34.7 CPU
       minutes for 64 reference periods at 8.0 CPU-s a ns, the bench 56 CPU
       minutes in all. The deck holds 577 devices with its code drivers,
       over the 500 aimed at (pending ``lock_devices``).
   * - R12
     - A fine LSB larger than the proportional swing leaves up to half an
       LSB of residue, and the phase ramps for 128 periods.
     - serious
     - First-order delta-sigma dither of the fine code from the integrator's
       10 fraction bits.
     - Behavioural loop in Icarus (``tests/test_rtl.py``): preset half an LSB
       from the target, LSB 127 ppm, proportional step 120 ppm, 512 periods:
       1.07 ps peak with the dither, 2.20 ps and no settling without it.
       The lock run has the dither on.
   * - R13
     - The dco bench and the lock bench differed on Kp by 3.4 times, and a
       25 ps start took about 90 periods at 69 ppm.
     - serious
     - One function (``measure.proportional_step``) over at least 40 periods
       of each held state with the loop's options; acquisition gear at the
       top strength for 24 reference periods after reset, so that the hold
       window holds the hold strength alone.
     - ``dco`` bench prints Kp at every strength in the 4 GHz band and
       scales it to the other bands (counting every band costs about 400
       CPU-s a band, pending ``dco_kp_bands``); the ``lock`` bench prints its
       own at each corner. Runs dco2 and lock2: 132.5 against 132.4 ppm at
       tt (0.1 %), 160.6 against 159.1 ppm at ss_hot (0.9 %) and 70.5
       against 72.0 ppm at ff_cold (2.1 %). The lock bench's count at ss_hot
       had read 192.1 ppm, because its first window ran while the banks'
       open plates still settled; the gear is now counted first
       (doc/loop.md, section 5). The gear at strength 3 (1214, 2081 and 671
       ppm) drops to the hold strength at reference edge 24.
   * - R14
     - The loop was never closed block by block in ngspice, and its one
       whole run moved away from lock by 5 to 75 ps a period.
     - serious
     - Closed on the behavioural DCO and divider, then the transistor
       divider, then every block as transistors.
     - ``swap_model``, ``swap_divider`` and ``lock`` modes of the closed-loop
       bench (doc/loop.md, section 2): corrections of 0.576 ps (behavioural
       DCO and divider) and 0.592 ps (transistors), both of the right sign.
       The step with the transistor divider lost a DCO edge in the
       co-simulation and stays open (pending ``block_swaps``). The lock
       bench compares the Verilog-A loop model with each corner's settling
       run on the correction fitted to the ring's phase at the divider
       output (``lock.step_mismatch_pct``): 5.0 % at tt, 13.5 % at ss_hot
       and 13.8 % at ff_cold (runs lock2_tt, lock2_ss_hot, lock3_ff_cold).
       The rerun one fine LSB up (R3) did not settle (pending
       ``lock_slope_rerun``).
   * - R15
     - CI took 250 core-minutes before half of the work was in it.
     - serious
     - Every deck within the plan's budget; longest runs first.
     - doc/cpu.rst from the CI run's logs: about 270 core-minutes in the
       sign-off run of 93c49a1, of which the lock bench 85 (151 before one
       count deck and the stored reference delays) and the model and spur
       benches 62 and 61. The dtc bench meets its budget (about 5
       CPU-minutes a corner); the dco, divider, clock switch, model, spur and
       lock benches stay over theirs, and so does the whole run (pending
       ``dco_bench_cpu``, ``divider_cpu``, ``clock_switch_cpu``,
       ``model_cpu``, ``cpu_budget``).
   * - R16
     - The DTC rows were judged without mismatch and with kit inverters as
       the load.
     - moderate
     - Four fixed mismatch seeds with delvtrand on every device of the pair,
       loaded by the bbpd.
     - ``dtc`` bench on the present sizing (bias and branch mirrors
       widened for mismatch, runs dtc14_tt, dtc14_ss_hot and
       dtc14_ff_cold of the DTC notes): INL 2.26, 2.44 and 2.40 ps on the
       worst seed at tt, ss_hot and ff_cold, least range 740.2, 788.8 and
       654.2 ps. Over 64 seeds (R29) the range is at least 614.2 ps at
       ff_cold.
   * - R17
     - The ring moves by 9.3 % for a 5 % supply step.
     - moderate
     - None in this release beyond band tracking; a regulated ring supply is
       the first item beyond the specification.
     - ``dco`` bench at tt with 0.665 and 0.735 V: about 1.6 % of frequency
       for each percent of supply, 0.6 of a fine range for a 5 % step (ring
       notes, section 4).
   * - R18
     - The lock run's DTC gain word was 7 % high.
     - serious
     - The lock bench sets the gain word from the pair's step measured at
       its corner, from the loop's operating point.
     - ``lock`` bench prints ``dtc_step_ps`` and ``dtc_gain_word`` at each
       corner (runs lock10): 1.5710, 1.6271 and 1.4302 ps a code of x, gain
       words 20389, 19686 and 22397 at tt, ss_hot and ff_cold; the dtc bench
       on the same sizing gives 1.577, 1.632 and 1.433 ps. The tt run prints
       the error step at the accumulator's wrap beside the hold window's
       median step (0.25 ps against a median of 0.89 ps in run lock10_tt).
   * - R19
     - The map drove code_d from 0, where the pair's curve bows, outside the
       window that the INL row judged.
     - serious
     - Centred map x = (511 - g)/2 + g·e in ``dtc_control``, mirrored by
       ``parterre/dtc_map.py`` and checked against the RTL over 400 words.
     - ``dtc`` bench computes its INL window from the map at 2.0 and
       3.996 GHz at each corner: x 172 to 339 at 3.996 GHz and 89 to 422
       at 2.0 GHz at tt.
   * - R20
     - Every loop deck started the DTC bias at 0 V, and div_dly - ref_dly
       moved by up to 19 ps a period over the first periods.
     - serious
     - The operating point covers the DTC pair and detector with the inputs
       low and the reset codes.
     - ``lock`` bench prints ``dtc_start_drift_ps``, the pair's largest move
       between periods 2 to 4 at constant codes: 0.015 ps at tt (0.28 ps
       before the operating point held dtc_wide at its running level).
   * - R21
     - Every fine bit was driven by an INVx1, so the major carries passed
       through a wrong code for 30 to 60 ps.
     - serious
     - Fine drivers scaled with their loads (``spice/fine_drivers.sp``).
     - ``dco`` bench, carry case: the bits land within 4.3 ps, but the
       carries still step the phase by 1.9 ps at tt, 4.9 ps at ss_hot and
       0.9 ps at ff_cold (runs dco2). Three cell attempts (open plates held
       at 0 V, the same with doubled switches, doubled switches alone) did
       not meet 0.5 ps; an opening switch drops its capacitor at once while
       a closing one must first discharge its plate, so make-before-break
       drivers or thermometer-coded upper bits are needed (ring notes,
       pending ``parterre:spec:dco_carry_step``).
   * - R22
     - The strength loads sat on one side, so a strength change moved the
       mean frequency by 52 ppm.
     - moderate
     - Strength loads on both sides.
     - ``dco`` bench prints the mean frequency at every strength: 1.40,
       1.59 and 2.45 ppm over the four strengths at tt, ss_hot and ff_cold
       (runs dco2). The 17.7 ppm read before at ss_hot came from windows
       counted while the open plates still settled after start-up.

4. Review of the logic, the model and the corners
=================================================

The third review read the control logic, the loop model, the bandwidth study
and the corner runs, and found that five loop rows failed from two roots: the
loop gain was not held, and the logic's detectors read the loop's own noise
as drift or as loss of lock. The table keeps each finding with the fix that
the design now carries and the run that covers it, or the reason it is
still open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The proportional step spread 7:1 over the bands in use (36 to 252 ppm
       at strength 1), and the loop was sized against an allocated wander of
       1.18 ps a period; the model gave 0.57 to 2.43 MHz and up to 7.5 dB of
       peaking (run model11).
     - serious
     - Noise budget from the ring's ISF and .noise (doc/notes-noise.md): the
       white wander is 0.08 to 0.18 ps a period and the detector-side floor,
       set by the DTC pair, 0.84 to 1.48 ps. The proportional step comes
       from pmos legs in the first stage's header, so it is the same fraction
       of the ring's load in every band. 3-bit hold ladder from about 61 to
       262 ppm, gear of its own at about 1150 ppm. Background calibration
       gain_cal of the hold code from the correlation of the decisions with
       a pseudo-random dither of one code on code_d, which reads the
       detector's gain, so the loop gain follows as the correlation times
       the code's Kp, the modulus and the LMS gain word.
     - ``dco`` bench: Kp at code 4 within 141 to 150 ppm over the 4.0 and
       2.0 GHz bands at all three corners, ``dco.kp_spread`` 1.032 to 1.050
       (runs dco_w24). ``model`` bench with the budget's noise and the
       calibration on (runs model_m1): 5.37 to 6.03, 5.49 to 6.77 and 5.55
       to 6.24 MHz with 1.25, 1.21 and 0.64 dB of peaking at tt, ss_hot and
       ff_cold, codes 2, 3 to 4 and 1 to 2 chosen over the settings, jitter
       1.47, 1.61 and 1.18 ps rms (estimates, the dither included). From
       code 0 and from code 7 at 3.996 GHz the calibration settles at codes
       2 and 3 at tt, 4 and 4 at ss_hot and 2 and 2 at ff_cold. At half
       and twice the wander every bandwidth lies within 4.99 to 6.93 MHz with
       at most 1.33 dB of peaking (``make model-wander``, runs wander_m1).
   * - R24
     - One window of 64 one-sided decisions armed the drift gear, which the
       loop's own wander did in 27 to 72 % of windows; the transfer runs
       compiled a loop core without the drift gear.
     - serious
     - The drift flag rises only after four windows of 32 in a row with at
       least 30 decisions one way; the transfer is measured on
       parterre_control in RUN. The drift gear drops the integrator to
       shift 3 and adds the gear's proportional leg, so that it follows the
       ramp in the 2 GHz band at ff_cold without ringing.
     - ``logic`` bench: 0.000 % of about 120 000 RUN periods in the drift
       gear at 0.3 and 0.6 ps of wander, and the 5 % supply ramp over 100 us
       followed without a slip at 8 + 1/64 and 15 + 63/64 (run4). ``model``
       bench prints the share at each setting: 0 % at every setting and
       corner (runs final_model), and again in runs ctl_model_CORNER.
       The control run follows the 5 % ramp at 3.996 GHz and back at
       8 + 1/64 at every corner with no slip (``model.ramp_slips`` 0, runs
       ctl_model_CORNER).
   * - R25
     - The delta-sigma dither crossed the fine bank's major carries every
       period where the level sat near one, a one-sided push of 400 to
       1400 ppm.
     - serious
     - The dither drives a unit cell of its own (fine_dither) beside the
       binary bank, and the bank takes the integrator's integer part alone.
       The drivers of fine bits 4 to 9 switch make-before-break.
     - Logic bench checks that the bank carries the integer part alone.
       ``model_carry`` bench (``make model-carry``, runs model_carry_tt,
       model_carry_ss_hot and model_carry_ff_cold, model fitted at the
       corner, kicks from the corner's own dco deck): at levels 511.5 and
       255.5 no carry is crossed in 16384 periods and the rms lies within
       1 % of the off-carry level 383.5. With the previous drivers a level
       on a carry (512.0 and 256.0) missed, at up to 20.9 ps of peak error
       and 2.52 times the off-carry rms at ss_hot. The fine drivers of bits
       4 to 9 now hold each opening gate near the switch threshold until
       the arriving switches have closed, so the carries step the phase by
       at most 0.38, 0.45 and 0.43 ps (``dco`` bench, runs dco_h2_CORNER,
       ``dco.carry_step_ps`` met), and every hold, on the carries too,
       meets the finding at every corner, with at most 8.89 ps of peak
       error and 1.060 times the off-carry rms (runs model_carry_h2_CORNER).
       The ramp case is not run. ``lock_carry`` bench (``make lock-carry``,
       run lock_carry_h2, schematic, tt): ten periods of the whole
       transistor loop in lock on the 511/512 carry with the dither on
       crossed the carry once with no divider miscount, a correction of
       the right sign (0.237 ps) and 2.87 ps of peak error. Open with the
       wire loads doubled at ff_cold (pending ``dco_carry_step_w2``). With
       the dco bench's shorter windows (runs dcocpu_CORNER) the carries step
       the phase by 0.47, 0.41 and 0.48 ps, but at ss_hot the step depends
       on the point of the ring's cycle at which the code switches and
       reached 1.21 ps at another instant (pending ``dco_carry_phase``).
   * - R26
     - The lock detector's balance window assumed alternating decisions and
       was seldom met under noise.
     - serious
     - The frequency test is a constant count difference with no slip for
       256 periods. The phase test bounds the running sum of the decisions
       inside each 64-period window to ±24 and asks for 8 changes of sign,
       both sized from the decisions' statistics in the model's transfer
       records after the calibration (lag-one correlation at most 0.14,
       greatest excursion 20). The balance window of ±8 ends only the
       acquisition gear, where the decisions do alternate.
     - ``model`` bench: 0.34, 0.51 and 0.68 % of the windows ending in RUN
       fail the test, worst setting, at tt, ss_hot and ff_cold
       (``model.lock_miss_pct``, runs ctl_model_CORNER); cold start 32.2,
       34.9 and 37.9 us. ``logic`` bench: the ring 1.5 % off never locks,
       and neither does a loop with a DTC step of 0.4 ps or swapped DTC
       branches. ``spur`` bench: all 63 words recorded at every corner.
   * - R27
     - A hop could land outside the pull-in range and never leave HOP.
     - serious
     - band_search counts the found band at fine 0 and 1023 and the band
       above it, over 400 periods each, for the band step in LSBs and the
       fine LSB as a share of the target's period; each stored setting
       carries the pair counted in its band. The hop scales the drift by
       the ratio of the two LSBs and steps the band by the new setting's
       band step as often as needed, into band tracking's limits. HOP takes
       the gear at shift 1 and goes back to frequency acquisition, with sel
       low, on a slip or after 1024 periods. Band tracking steps by the
       counted step, in the gear.
     - ``model`` bench, 65 hops at each corner, the nine after the 5 %
       supply change among them: ``model.hop_us`` 1.03, 0.97 and 1.62 us
       at tt, ss_hot and ff_cold (runs ctl_model_CORNER). The counts at the
       cold start agree with the ring table within 2 LSBs of band step and
       1 % of LSB.
   * - R28
     - CI cost about 270 core-minutes against 180 (about 220 in the CI run
       of commit ddaa496).
     - serious
     - The model and spur benches count one ring deck each (hold codes 0
       and 7 and the gear); the control model makes its reference inside
       Icarus.
     - doc/cpu.rst from the CI run's own logs. Since then stages 2 and 3
       of the ring lost their unused legs, the transient decks run on KLU,
       the dco bench counts shorter windows, and the model and spur benches
       count the ring with capacitive loads, take the divider delay from a
       7 ns sine-driven deck, run the DTC pair at the dtc bench's own step
       control, and the spur bench counts only its own hold code and the
       gear. The model bench took 263 to 350 CPU-s a corner and the spur
       bench 127 to 154 (runs cpu_model_CORNER and cpu_spur_CORNER, against
       480 and 240). The divider bench counts each modulus once (76 to
       90 CPU-s a corner) and the dco bench's windows are shorter (a third
       fewer time points). In the CI run of commit b2fe2bb the benches took
       about 183 core-minutes, the lock bench 100 of them (doc/cpu.rst).
       Open (pending ``cpu_budget``, ``dco_bench_cpu``).
   * - R29
     - About one DTC pair in twenty cannot span 500 ps at ff_cold.
     - moderate
     - The bias core, its legs and the ``vbn_dtc`` diode are 16 times
       wider and the branch mirror 8 times, at the same current density,
       so the spread of ln(I) at ff_cold falls from 0.33 to 0.09 (DTC
       notes, section 6, item 20). ``make dtc-seeds`` and ``make
       dtc-window`` take the corner.
     - ``make dtc-seeds`` at ff_cold (run dtc_seeds64_ff_cold): range at
       least 614.2 ps (seed 56), INL at most 2.73 ps, dynamic error at
       most 0.11 ps. At ss_hot (run dtc_seeds64_ss_hot) the range is at
       least 774.9 ps and the INL at most 2.57 ps. Every code of the own
       window was swept for the two seeds with the greatest INL at ff_cold only (run
       dtc_window_ff_cold): 2.65 and 2.38 ps against the bench's 2.66
       and 2.73 ps (DTC notes, section 4.7).
   * - R30
     - At ss_hot and ff_cold the model was compared with a loop whose ring
       and divider were behavioural.
     - serious
     - At ss_hot and ff_cold the whole transistor loop runs 16 periods from
       a 3 ps phase step at hold code 4, and the correction per period is
       fitted on the transistor ring with its standard error; the model
       takes the same step from the same presets. The settling run's
       comparison is printed beside it.
     - ``lock`` bench, runs lock14_ss_hot and lock14_ff_cold (schematic):
       8 and 9 periods one way, correction 0.299 and 0.309 ps (standard
       error 2.6 and 4.8 %) against the model's 0.292 and 0.298 ps,
       ``lock.step_mismatch_pct`` 2.2 and 3.7 %; the settling run's
       comparison 2.8 and 0.4 %. Again with the widened DTC mirrors (runs
       m14_lock_CORNER): 0.5 and 4.3 %, the settling run's 3.7 and 0.05 %,
       and 3.9 % at tt on the whole loop's run.

5. Review of the loop-gain and control release
==============================================

The fourth review read the design again for faults between the blocks, the
logic and the top level. A later run of the DTC pair at the crossings of
temperature and passives added R37, and a bench of the clock switch's power-up
added R38. The table keeps the findings that the design answers so far.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - The top gave the logic no divider clock or switch status, and took
       no prop_freeze.
     - serious
     - div_clk through a buffer, ref_selected from en_ref, prop_freeze
       gating the retiming clock.
     - tests/test_top_ports.py; clock switch status rows; ``make
       retime-gate``.
   * - R37
     - At 125 °C with passives at -15 % the pair spanned 418 ps, under a
       2.0 GHz period.
     - serious
     - Bank capacitors 1.5 times larger, clearing devices 24 fins.
     - Rows dtc_span_hot, dtc_span_cold and cold_start_hot.
   * - R38
     - At -40 °C with the bias off, the stopped ring rested near 0.3 V, so a
       switch powered up with its DCO side set never selected the reference.
     - serious
     - Stage 3's pull-up gated by en.
     - Row switch_power_up.
