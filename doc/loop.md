# Closed loop: integration notes

## 1. Design

The top level `spice/parterre_pll.sp` connects the bias, reference buffer, ring DCO and its buffer, divider, DTC pair, detector and clock switch as the plan draws them. The retiming clock of the detector is the reference clock inverted by an INVx2 kit cell, so decisions reach the proportional loads half a reference period after the reference edge. The logic (`rtl/`) runs in Icarus through d_cosim inside the same ngspice deck (`spice/logic_io.sp`). Every code port is driven by a kit inverter, and the fine bits by the scaled drivers of `spice/fine_drivers.sp`.

The loop logic as it runs in the lock bench has the following parts.

| Part | Function |
|---|---|
| fcw_accumulator | first-order accumulator of the 21-bit frequency word; the residue is held back two cycles so that it reaches the DTCs with the modulus that produced its edge |
| dtc_control | centred map x = (511 - g)/2 + g·e, code_d = x and code_r = 511 - x, reset to x = 255 |
| loop_integrator | decisions into a 10.10 fixed-point level at 2^-SHIFT LSB a decision; a first-order delta-sigma modulator turns the level's 10 fraction bits into the carry of the fine code |
| parterre_logic | presets, the acquisition gear (ACQ_STR and ACQ_SHIFT for ACQ_PERIODS reference periods after reset, then PROP_STR and SHIFT), and the launch of every code and the modulus on the falling edge of clk_ref |

The closed-loop bench script `benches/loop_bench.py` runs every deck with the options of `spice/loop_options.sp`: trap integration, trtol 100 with a 2.5 ps largest step, and xtrtol 100 in the run folder's `.spiceinit`, so that the decks with XSPICE instances and the counts without them take the same steps. Each loop deck checks its log for "Override trtol to 100". A lock run goes through the following steps.

1. Band and fine preset from counts on transistors. The ring with its buffer, the divider and the clock switch as loads is counted in band 5 at fine codes 0 and 1023 (7 ns segments), and then at the fine estimate with prop_up and prop_dn held at the lock strength and at the acquisition strength (14 ns segments, 48 periods each after 1.5 ns of settling, cut to whole divider cycles). The proportional step Kp is the difference of the two mean frequencies over their mean, computed by `parterre.measure.proportional_step`, the function that the dco bench uses too. The fine preset is the fractional code that puts the mean of the two proportional states on 3.996 GHz, with the ring's period taken as linear in the fine code; the fraction goes to the integrator's fraction bits.
2. DTC gain. The bias, reference buffer, DTC pair and detector run from the loop's operating point with the codes of x stepped once a period over 150 to 360 on the falling edge. The slope of div_dly - ref_dly against x gives the pair's step s, and the gain word is 128·T_DCO/s. The first four periods hold the reset codes and show how far the pair moves from its initial conditions.
3. Operating point. Every transient starts with uic from the operating point of the bias, ring, buffer, reference buffer, retiming inverter, DTC pair and detector, with the DTC inputs low and the logic's reset codes on the DTCs, so every node that holds charge, the DTC mirror nodes included, starts where it runs. The divider and the clock switch start at 0 V, because their dynamic nodes leave the whole PLL without an operating point.
4. Alignment. Short passes of six reference periods set the reference delay so that the detector error on the fifth reference edge, after the divider's start-up, is 30 ps.
5. The lock run: 59 reference periods from that edge. The loop closes in the acquisition gear (strength 3) and drops to strength 1 on the 28th reference edge after reset. The bench prints the start error, the peak error over the last 40 periods, the periods to settle within 10 ps, the correction per period over the hold window, the divider's miscounts, the supply power over the hold window, the devices in the deck, and the cost.

The correction per period is the least-squares slope of the per-period change of the detector error against the decisions that act on it (plan finding R3). A decision reaches the ring half a period after its edge, so the change from edge k to k+1 is fitted on the decisions of edges k and k-1, with an intercept that takes out the ring's static offset. An early decision must delay div_dly, so a sound loop gives a positive correction.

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

The lock bench on the final cells (`signoff sim`, run lock10_tt, with the stronger acquisition gear of the ring notes) gave a start error of 30.0 ps, settled within 10 ps after 9 periods, held within 2.40 ps peak (mean -0.23 ps) over the last 40 periods, and showed the accumulator's wrap at period 31 with an error step of 0.25 ps against a median step of 0.89 ps over the hold window. The correction per period was 0.657 ps, with no divider miscount, and the analog blocks drew 7.46 mW. Its presets were band 5 at fine 296.5, Kp 134.8 ppm at strength 1 and 1214.9 ppm at strength 3, and a pair step of 1.5710 ps a code of x (gain word 20389). The bench took 48.5 CPU minutes, of which the 64-period loop run took 35.7 and one alignment pass 2.8. The loop model in the same form (section 4) gave a correction of 0.493 ps, 25.0 % below the transistors. The sign-off run of the previous release (CI, accumulator at phase 32768, the weaker gear) gave 29.8 ps, 13 periods, 2.35 ps, a wrap step of 0.89 ps and 7.45 mW. The run lock4 (section 2), made before the accumulator's phase preset, gave the following figures.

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

At ss_hot and ff_cold the lock bench splits the run. The presets, the pair's step and the gain word are counted on that corner's transistors as at tt, in the 4 GHz band of the corner (band 1 at ss_hot, band 12 at ff_cold) and at its hold strength (0 at ss_hot, 1 at ff_cold). The settling run then closes the loop on the behavioural DCO and divider of `model/dco_divider.sv`, fitted to those counts, around the transistor bias, reference buffer, DTC pair and detector, with the same start error, gear and 59 periods as the tt run; the lock_start and lock_corners rows read it. Ten reference periods of the whole transistor loop follow, started in lock (the counted presets, no gear, the reference aimed at zero error), and the lock_cycles row reads their divider miscounts and the sign of their correction. Every deck at ff_cold runs with Gear's integration rule, because the trapezoidal rule stops there (section 5).

The following table gives the split runs of the final cells (`signoff sim` of the lock bench, runs lock10_ss_hot and lock10_ff_cold, schematic).

| Figure | ss_hot | ff_cold |
|---|---|---|
| preset band, fine | 1, 389.701 | 12, 418.599 |
| Kp at the hold strength and at strength 3 (ppm) | 192.1, 2054.6 | 66.7, 674.6 |
| DTC step s (ps a code of x), gain word | 1.6271, 19686 | 1.4302, 22397 |
| settling run: start error (ps) | 30.26 | 30.08 |
| settling run: periods to settle within 10 ps | 5 | 16 |
| settling run: peak error over the last 40 periods (ps) | 5.06 | 4.21 |
| settling run: correction per period (ps) | 0.870 | 0.601 |
| in lock: peak error over ten periods (ps) | 0.94 | 0.99 |
| in lock: divider miscounts, wrong-sign corrections | 0, 0 | 0, 0 |
| in lock: supply power of the analog blocks (mW) | 4.45 | 12.81 |
| bench CPU (minutes) | 32.7 | 48.0 |

The peak error at ss_hot comes from the first four periods of the hold window, which still run in the acquisition gear (2055 ppm, about 4 ps a period) until the gear changes at reference edge 28. The model's agreement is taken against the settling run, whose figures the corner's lock rows read: the loop model in the settling run's form gave 1.351 ps at ss_hot against 0.870 ps (55 % apart) and 0.688 ps at ff_cold against 0.601 ps (14 %), and in the whole-transistor run's form at tt 0.493 ps against 0.657 ps (25 %), so the model_agreement row is met only at ff_cold. Its hold window also mixes the gear periods, which dominate the fit, and the fit has not been made robust to them. The ten periods in lock are too few for a correction fit: the model gave 1.64 ps at ss_hot against 0.59 ps on transistors and 0.86 ps at ff_cold against 0.81 ps, and both are printed for information only.

## 5. Design failures

**No operating point with the divider.** The whole PLL has no operating point. With the ring at its metastable point the divider's clock sits at mid-rail, and the TSPC cells' dynamic nodes have no unique solution, so gmin and source stepping fail, and a shunt of 1 GΩ on every node does not help. Every transient starts with uic from the operating point of the blocks that have one (section 1), and the divider and clock switch start at 0 V.

**Ring starved at the start.** The first uic runs never oscillated. With uic ngspice sets each capacitor's initial voltage from the `.ic` values of both its nodes, and vdd had none, so the 1 pF decoupling capacitors from vbp_ring to vdd started discharged and held the headers off. The bench sets `.ic` on vdd and the logic supply as well.

**Time step too small.** Runs with the divider stopped at about 1.7 ns with "timestep too small" at an internal node of a kit inverter. Raising abstol to 1e-10 A and lowering chgtol to 1e-16 C let every run finish; the currents at the ring and divider nodes are microamperes, so 0.1 nA of tolerance does not move an edge by a measurable amount. These settings stay in `spice/loop_options.sp`.

**Logic never reset.** The first whole-loop runs came up with unknown DTC codes. Icarus starts its inputs at 0 without an event, and with uic the reset driver's output also starts at 0 V and only rose, so the logic never saw rst_n fall. The reset rises, falls and rises again in the first 110 ps.

**Cost of the event-driven simulation.** The first whole-loop deck cost 52 CPU-s a simulated ns, about three times the same deck with static codes. Any XSPICE instance makes ngspice cut trtol to 1 and ignore `.options trtol`, so the deck ran at trtol 1 while its presets were counted at trtol 20, which also moved the ring by 500 to 850 ppm between the counts and the loop. Every run folder's `.spiceinit` now sets xtrtol 100, equal to the decks' trtol, and each loop deck's log is checked for "Override trtol to 100".

**DTC bias started off its running point.** The first operating point held dtc_wide high while every transient drives it low, so the DTC current started at 0.6 of its running value and the pair's differential delay moved by 0.28 ps a period at constant codes (swap_model run at tt, before the fix). With dtc_wide low in the operating point the move is 0.015 ps a period.

**Counts biased by the divider's load.** The edges at to_mmd alternate by about 0.6 ps, because the divider's first cell loads the buffer differently on alternate cycles and the whole divider every 16 cycles. A count window with an odd number of periods then read the frequency up to 30 ppm off, and Kp at strength 1 read between 97 and 160 ppm in one run. Every window is cut to whole divider cycles (48 periods), which gives Kp within 2 % of the dco bench.

**Ring slower in the loop than in its counts.** The first whole-transistor run at tt (the first landing's divider, clock switch and ring, acquisition step 234 ppm) started at 30.0 ps and drifted to 36.2 ps in 59 periods with every decision asking for a faster ring. The ring slowed by about 100 ppm over 90 ns after start-up, with the 34 ns time constant of its plate bleeds, while the presets were counted in its first 60 ns; the strength loads on one side also moved the mean by 118 ppm between the two gears. The ring's bleeds were made faster (ring notes, section 6), the strength loads are two-sided, and the counts start 16 ns after the ring.

**Start error one DCO period off.** An alignment pass whose divider edge lies far from the reference edge takes its first words a divider cycle early or late, so the next run's error came out 30 ps minus one DCO period (-219 and -224 ps in two model runs). The bench runs up to three passes and accepts a shift of under half a DCO period, which keeps the word timing of the last pass.

**Acquisition too slow.** With the first landing's strength 3 (234 ppm, 0.47 ps a period about the mean), the model closure settled by 0.3 ps a period and never reached lock in 59 periods. With the new strength 3 (828 ppm) the same closure settles from 30 ps within 15 periods.

**Trapezoidal rule stopped at ff_cold.** The DTC gain deck and every loop deck at ff_cold stopped with "timestep too small" about 300 ps after a reference edge, where the pair's outputs fire into the detector; a damped trapezoidal rule (xmu 0.45) stopped at the same point. Gear's rule runs through, so every deck of the lock bench at ff_cold takes it, the counts included, and the counts and the loop still match. The ring counted 435 ppm slower with Gear's rule than with the trapezoidal one in band 12 at ff_cold, which the presets absorb.

**No operating point at ff_cold.** The operating point of the bias, ring, DTC pair and detector failed at ff_cold at strength 3 (a singular matrix at a detector node, then gmin and source stepping failed), and in the model bench in band 0. The lock bench then takes the hold strength's point, whose strength plates settle within about eight ring periods, and any other point is sought again with a 10 MOhm shunt on every node, which serves only the search.

**Acquisition gear too slow at ff_cold.** A loop that decides one way moves its phase by Kp/2 times the reference period. At ff_cold strength 3 gave 457 ppm, 0.91 ps a period, and the settling run (run split_ff_cold, before the change) came down from 29.9 ps only to 12.5 ps by the start of its hold window, with every decision one way. The ring's strength-1 loads and its down pair were enlarged (ring notes, section 6), which gives 675 ppm at ff_cold, and the run now settles within 16 periods.

## 6. Cost

The whole loop at tt costs about 8 CPU-s a simulated ns (34.7 CPU minutes for the 64-period run in the sign-off run) with 577 devices, against 52 CPU-s a ns for the first landing's deck with 656. xtrtol brings most of that, and the lean divider and clock switch (130 and 69 devices, from 232 and 120) the rest. The presets, DTC gain and three alignment passes add about 21 CPU minutes, so the bench takes 56 CPU minutes. The CPU table gives every run of it.
