# Noise budget: design notes

## 1. Design

The noise budget gives the phase noise of every random source in the loop and the integrated jitter at the output, from transistor runs of the schematic (pre-layout) and the linearised loop of the behavioural loop model's design notes (section 3.1). Every figure in this note is an estimate from simulated sensitivities and device noise. No noise is simulated in a transient, and nothing here is a measured random jitter.

The budget has three parts. The ring's phase noise comes from its impulse sensitivity function (ISF), found from small charge kicks in one transient, and from the device noise of one stage, found by .noise at points of the ring's cycle. The edge noise of the reference buffer, the DTC pair, the detector and the output path comes from .noise at each node of the edge's path at its crossing. The loop then high-passes the ring's noise and low-passes the noise at the detector, and the output phase noise is integrated from 10 kHz to 100 MHz at N = 15 + 63/64 (3.996 GHz).

The script is parterre/noise_budget.py, and its decks are benches/noise_ring.sp, benches/noise_stage.sp and benches/noise_edges.sp, which the script fills in and runs. `make noise-budget` runs it at the three corners through the sign-off tool (a bench of the project configuration that no row reads, so it runs only by name).

### 1.1 Ring ISF

The ring, its bias cell, its buffer and the buffer's loads (divider and clock switch) run as in the model bench's ring counts, with the loop's options (spice/loop_options.sp, trtol 100, 2.5 ps largest step) and the codes held by ideal levels. The ring starts from the operating point of the loop bench. From 2 ns on, 20 triangular current pulses of 4 ps are injected into the output of the first stage, 2.38 periods apart, so that their phases spread over the cycle. Each carries 10 fC at a 250 ps period and proportionally more in slower bands, 0.7 to 1.9 % of the node's charge swing q_max.

The rising edges of the ring's last node (dco_clk) after 1 ns are fitted by least squares to a line in the edge index, three decaying terms for the ring's settling from its operating point (0.5, 1 and 2 ns), and one step at each kick. Edges within one period after a kick are left out. The step of kick k, as a phase per charge, is the sensitivity s(φ) = −2π·Δt/(T·q) at the kick's phase φ, counted from the first stage's rising crossing. A Fourier series of six harmonics through the 20 points gives s on a grid of 360 phases. The ISF is Γ = s·q_max with q_max = C·vdd, where C is the node capacitance from an ac probe at 1 GHz on a second stage, loaded by a third.

The buffer output to_mmd is not timed, because the divider's load makes its edges alternate by about 0.6 ps. The fit to the ring's own node leaves 0.3 to 12 fs rms, against steps of up to 0.5 to 2.9 ps.

### 1.2 Stage noise

One stage with its bias cell is held at 12 points of one period of the unkicked ring. At each point its input is held at the transient's voltage of dco_clk and its output at the transient's voltage of the first stage's output, through a zero-volt source whose current a unity current-controlled source turns into the noise output. The header's source node, the foot and the load plates stay free. The .noise sweep runs from 1 kHz to 1 GHz at four points a decade, with the Sparse solver (`option klu=0`), and its per-device summary gives each device's density and its flicker part. The white level of a point is the median above 100 MHz of the devices' densities less their flicker parts.

With N = 3 stages, the ring's phase noise is

    L_white(f) = N·mean(s²·S_w) / (2·(2πf)²)
    L_flicker(f) = Σ_d w_d·mean(s·a_d(f))² / (2·(2πf)²)

where S_w is the white current density at each phase, a_d is the flicker density (A/√Hz) of device d at each phase, and w_d is N for a device of the stage and N² for a device of the bias cell, which drives every stage alike. The flicker of a device is taken as one source whose size follows the phase, so it enters through the mean of s·a_d. For a single white source and a sinusoidal ISF the first form reduces to Hajimiri's L = Γ_rms²·(i_n²/Δf)/(2·q_max²·Δω²), which a test checks.

The figures of the ring follow from L(f). The white wander a reference period is σ_w = √(A·T_ref)/f0 with A = L_white(f)·f². The flicker corner is the offset where the two parts are equal. The figure of merit is FOM = L(1 MHz) − 20·log10(f0/1 MHz) + 10·log10(P/1 mW), with P the supply power of the ring and its bias over whole periods of the same transient.

### 1.3 Edge noise

One transient (benches/noise_edges.sp, 2 ps largest step) takes one reference edge through the reference buffer, both DTC branches at codes 255 and 256 and the detector, and a train of 4 GHz edges through the ring buffer and the clock switch. At the crossing of each node on an edge's path, the node's cell is held at the transient's voltages of that instant, except the nets inside a stack or a mirror, which stay free so that the noise of every device in series with the node reaches it. The node's own source is sensed as in section 1.2. A second operating point 5 mV higher gives the node's conductance g, and the sensed current I and the node's slew give its capacitance C = I/slew.

A node integrates its noise current from the start of its swing, and a node with a restoring conductance forgets it with τ = C/g. With Δt the time from the start of the swing to the crossing, the white jitter of a node is

    σ_t² = S_w·τ·(1 − exp(−2Δt/τ)) / (4·I²)

which is S_w·Δt/(2·I²) for a node that only integrates, such as the DTC ramp. The flicker moves the whole edge by i·τ·(1 − exp(−Δt/τ))/I, and its part is the integral of that over 10 kHz to 100 MHz. The ramp node of each DTC branch is judged where the threshold inverter's output crosses mid-rail. The jitter of a group is the root sum of squares over its nodes. The following table lists the groups.

| Group | Nodes | Enters the loop |
|---|---|---|
| reference buffer | ref_mid, ref_clk | at the detector, low-passed |
| DTC pair | in_b, x, thr, trip, done_b, out of both branches | at the detector, low-passed |
| detector | ref_n, ref_s, div_n, div_s, fire_b, fire | at the detector, low-passed |
| ring buffer | mid, to_switch | at the output, not filtered |
| clock switch | mux_b, mux, drive_b, clk_out | at the output, not filtered |

### 1.4 Loop and jitter

The loop is the linearised bang-bang loop of the model notes, section 3.1, whose transfer H(z) is parterre.model_measure.transfer. With β = Kp·T_ref/2 the phase a decision, K = √(2/π)/σ the detector's gain on an error of rms σ, and the integral ratio r = γ·2^−SHIFT/β, the ring's noise reaches the output through |1 − H|² and the noise at the detector through |H|². A white edge error of σ a reference edge is a flat L = (2πf0)²·σ²/F_ref at the output inside the bandwidth. The model's own sources (limit cycle, delta-sigma dither, DTC quantization and INL residue) are taken as a flat level in dBc/Hz or as an rms with a bandwidth, and pass through |H|² like the detector's noise. The output path is added without filtering. The jitter is the integral of L(f) over 10 kHz to 100 MHz, √(2·∫L df)/(2πf0).

The first estimate uses the present model's loop: Kp 132 ppm (strength 1 in band 5 at tt), a fine LSB of 141 ppm, share 0.49, SHIFT 7 and a detector gain from σ = 3 ps. A second estimate solves for the σ that the loop leaves, σ² = σ_w²/(2a) + σ_0² with a = K·β (the bandwidth notes, section 1.1), with σ_w the ring's wander and σ_0 the edge noise at the detector alone. It leaves out the model's floor (INL residue, dither and limit cycle), so it is the least σ that this Kp can see.

### 1.5 Sources for the model

The model's seeded wander w (ps a reference period) has a white part of σ_w and a flicker part. The ring's 1/f³ region B/f³ is a wander of one-sided density 2·B·T_ref²/(f0²·f). Six first-order sections, with poles at 3 kHz, 30 kHz, 300 kHz, 3 MHz, 30 MHz and 120 MHz, each a unit-variance sequence filtered once a reference period, are weighted by a non-negative least-squares fit to that density over 10 kHz to 100 MHz. The fit stays within 0.3 dB, and the sequence's own spectrum within 1 dB (a test). Each section starts in its stationary state. The detector-side floor is the root sum of squares of the edge noise at the detector (section 1.3). trnoise is never used.

## 2. Interface

The following table lists the functions that the model bench and other benches call. env is the dictionary of benches/model_bench.py environment().

| Function | Returns |
|---|---|
| ring_noise(env, run_dir, band, fine, strength=1, period=None) | dict of the ring's figures: f0_hz, power_w, isf_rms, isf_dc, wander_ps, flicker_corner_hz, flicker_100k_dbc, pn_1m_dbc, fom_db, white_coefficient (L·f²), flicker_coefficient (L·f³), cpu_s, and L(f) by part |
| detector_noise(env, run_dir) | edge jitter in s rms by group (section 1.3), the white and flicker parts of each group, and the CPU |
| jitter(ring, reference, loop, model=None, output=None, n_ratio=N_RATIO) | L(f) at the output by source, the total, and the integrated jitter in s, in all and by source |
| loop_parameters(kp or beta, gain or sigma, ratio, share, shift) | the loop of jitter() |
| model_sources(ring, f0) | white wander (ps), flicker section variances and the fit error |
| wander_sequence(seed, count, white_ps, variances) | the wander a reference period (ps), with its white and flicker parts, from numpy's default_rng(seed) |
| corner_wander(seed, count, corner) | the same at the sizes of section 3 for one corner |

period is the expected ring period, which only sets the kick spacing. The arguments of jitter() are in seconds and hertz: ring holds white_coefficient and flicker_coefficient at f0 = N·F_ref, reference and output map a source's name to its white edge jitter in s rms (a reference edge and a ring edge), model maps a name to a flat level in dBc/Hz or to a pair of an rms in s and its bandwidth in Hz, and loop is the dictionary of loop_parameters(). CORNER_WANDER also holds the detector-side floor of each corner in ps rms (detector_ps). ring_noise and detector_noise raise NoiseError on a missing or garbled .noise output, a run that did not end, a .noise run without the Sparse solver, or a fit without an edge on both sides of a kick, and the loop bench's BenchError on an ngspice run that failed or aborted.

## 3. Results

The runs of this section were made on the ring with the capacitive proportional pair. The present ring takes its proportional step from pmos legs in the first stage's header (ring notes, section 1.1), which changes the ring's loads by little. The model bench runs ring_noise and detector_noise at its corner on the present ring for model.jitter_ps, and its log gives those figures (model notes).

Every figure below is an estimate from simulated sensitivities and device noise on the schematic (pre-layout), from the runs noise4_tt, noise4_ss_hot and noise4_ff_cold (`signoff sim` of the noise_budget bench, which then stood in a configuration of its own with the same bench line, folders build/sim/noise4_CORNER). Each run finds its bands with the model bench's band table and takes the band that holds the target nearest the middle of its fine range, at the fine code that the table predicts. The ring ran at the hold strength of the loop bench in the 3.996 GHz band (1, 0 and 1) and at strength 1 in the 2.0 GHz band, with prop_up held. Those runs held every leg of stages 2 and 3 off. With those stages as dco_stage_plain cells the model bench's budget runs in the 3.996 GHz band (runs model_m1_tt, model_m1_ss_hot and model_m1_ff_cold, make noise-budget not run again) gave a wander of 0.119, 0.181 and 0.081 ps a reference period, L(1 MHz) of -101.5, -98.3 and -104.5 dBc/Hz and a figure of merit of -164.9, -164.0 and -165.5 dB, within 0.002 ps and 0.1 dB of the table below.

### 3.1 Ring

The following table gives the ring's figures in the band that holds 3.996 GHz.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, fine code | 5, 263 | 1, 387 | 12, 519 |
| f0 (GHz) | 4.004 | 3.978 | 3.960 |
| ring and bias power (mW) | 7.31 | 4.31 | 12.67 |
| node capacitance (fF) | 1224 | 803 | 1883 |
| ISF rms, dc (q_max = C·vdd) | 1.177, 0.084 | 1.223, 0.098 | 1.133, 0.082 |
| white wander (ps a reference period) | 0.119 | 0.183 | 0.081 |
| L(1 MHz) (dBc/Hz) | −101.5 | −98.2 | −104.5 |
| flicker corner (kHz) | 246 | 135 | 386 |
| flicker part at 100 kHz (dBc/Hz) | −78.5 | −77.5 | −80.0 |
| FOM at 1 MHz (dB) | −164.9 | −163.9 | −165.4 |

The following table gives the same figures in the band that holds 2.0 GHz.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, fine code | 15, 93 | 7, 186 | 29, 481 |
| f0 (GHz) | 1.987 | 1.988 | 2.002 |
| ring and bias power (mW) | 7.80 | 4.56 | 13.76 |
| node capacitance (fF) | 2428 | 1616 | 3649 |
| ISF rms, dc (q_max = C·vdd) | 1.124, 0.080 | 1.218, 0.107 | 1.085, 0.050 |
| white wander (ps a reference period) | 0.116 | 0.180 | 0.080 |
| L(1 MHz) (dBc/Hz) | −107.8 | −104.4 | −110.5 |
| flicker corner (kHz) | 258 | 131 | 407 |
| flicker part at 100 kHz (dBc/Hz) | −84.7 | −83.8 | −85.9 |
| FOM at 1 MHz (dB) | −164.8 | −163.8 | −165.1 |

The white wander is 0.08 to 0.18 ps a reference period, a sixth to a fifteenth of the plan's allocation of 1.18 ps, and ss_hot is the worst corner. The FOM lies within 1.5 dB of the bound of about −165 dB that is usually quoted for inverter rings, which is plausible for a ring whose power is almost all 3·C·vdd²·f0 into its node capacitance (98 % at tt in band 5), but it leaves no room for noise that the method misses (section 5). The ISF is close to a cosine, whose first harmonic holds 97 to 99 % of its power in every run, and its rms exceeds 1 because q_max is taken over the whole swing.

The kicks are small enough to be linear. At tt in band 5, kicks of 20 fC in place of 10 fC (run kick20_tt, ring_noise alone, against run noise3_tt, both made before the resistors' noise was read) gave the same ISF rms (1.177), an ISF dc of 0.088 against 0.084, and L(1 MHz) and the flicker corner within 0.01 dB and 0.1 %. The ISF dc is a small difference of large values. Refitted with 16 of the 20 kicks of run noise3_tt (the same kicks as noise4_tt) it moved by 1 % in band 5 and by 10 % in band 15, while the flicker part at 100 kHz moved by 0.05 dB at most, because the flicker enters through each device's own weighting of the ISF and not through its dc.

### 3.2 Edge noise

The following table gives the edge jitter of each group, white and flicker over the jitter band, in ps rms a reference edge (the output groups a ring edge).

| Group | tt | ss_hot | ff_cold |
|---|---|---|---|
| reference buffer | 0.039, 0.001 | 0.062, 0.001 | 0.025, 0.001 |
| DTC pair | 1.022, 0.045 | 1.460, 0.047 | 0.839, 0.038 |
| detector (input path and fire) | 0.133, 0.004 | 0.227, 0.005 | 0.084, 0.002 |
| ring buffer | 0.045, 0.001 | 0.071, 0.002 | 0.030, 0.001 |
| clock switch | 0.080, 0.003 | 0.133, 0.004 | 0.051, 0.002 |
| at the detector, all groups | 1.032 | 1.480 | 0.844 |

The DTC pair sets the detector-side noise. In each branch the threshold inverter (thr, 2 + 2 fins) gives 0.67 ps at tt, because the ramp on x crosses its threshold at about 1.5 mV/ps and the inverter carries only 7 µA of net current at its crossing. The ramp itself gives 0.25 ps, and the other nodes of the branch 0.04 to 0.09 ps each. A larger threshold inverter or a steeper ramp would lower the floor, and neither was tried.

### 3.3 Jitter and loop

The following table gives the integrated jitter at 3.996 GHz from 10 kHz to 100 MHz, by source, with the present model's loop (Kp 132 ppm, fine LSB 141 ppm, share 0.49, SHIFT 7, K from σ = 3 ps) at every corner's noise, in ps rms.

| Source | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring, white | 0.334 | 0.512 | 0.226 |
| ring, flicker | 0.112 | 0.127 | 0.095 |
| DTC pair | 0.216 | 0.309 | 0.177 |
| detector | 0.028 | 0.048 | 0.018 |
| reference buffer | 0.008 | 0.013 | 0.005 |
| ring buffer | 0.010 | 0.016 | 0.007 |
| clock switch | 0.018 | 0.030 | 0.011 |
| total | 0.415 | 0.614 | 0.304 |
| total with σ from the loop itself (σ in ps) | 0.416 (1.05) | 0.571 (1.52) | 0.352 (0.85) |

The worst corner gives 0.61 ps rms against the limit of 5.0 ps and the stretch of 4.0 ps, with the model's limit cycle, dither, DTC quantization and INL residue still to be added by the model bench through jitter(). The figure below plots the output phase noise by source at ss_hot with the first estimate's loop (tools/plot_noise.py from the three runs' noise_budget.json).

![Output phase noise by source at ss_hot](noise_budget.png)

With the ring's wander alone and the edge noise as σ_0, the error at the detector settles at 1.05, 1.52 and 0.85 ps (tt, ss_hot, ff_cold), and a = K·β at 132 ppm is then 0.20, 0.14 and 0.25, against 0.157 for 8 MHz in the bandwidth notes (section 1.1). The wander's part σ_w²/(2a) is 2 to 5 % of σ². The detector's error is therefore set by the floor (the edge noise here, and the model's INL residue, dither and limit cycle, fitted at 1.6 ps rms in the bandwidth notes) and not by the ring's wander, so the hold strength should be chosen against that floor.

### 3.4 Sources for the model

The following table gives the sizes of the model's seeded sources at 3.996 GHz, which corner_wander() holds.

| Source | tt | ss_hot | ff_cold |
|---|---|---|---|
| white wander (ps a reference period) | 0.119 | 0.183 | 0.081 |
| 1/f³ coefficient L·f³ (Hz²) | 1.40e7 | 1.81e7 | 1.01e7 |
| flicker sections, 3 kHz to 30 MHz (ps rms each) | 0.0090, 0.0079, 0.0081, 0.0080, 0.0080 | 0.0102, 0.0089, 0.0092, 0.0091, 0.0091 | 0.0076, 0.0067, 0.0069, 0.0068, 0.0068 |
| flicker section, 120 MHz (ps rms) | 0.0030 | 0.0034 | 0.0025 |
| detector-side floor (ps rms a reference edge) | 1.032 | 1.480 | 0.844 |

## 4. Cost

The following table gives the CPU seconds of the budget's transistor runs, from the bench's own count of its ngspice runs. The band table is the model bench's own and is not counted, because the model bench has it already. The runs noise3_CORNER and noise4_CORNER have the same decks and the same time points, and differ only in the load that other simulations put on the machine.

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| 2.0 GHz band: operating point, kicks, noise points (noise4) | 2 + 84 + 5 | 2 + 73 + 3 | 8 + 84 + 9 |
| 3.996 GHz band: operating point, kicks, noise points (noise4) | 3 + 46 + 5 | 2 + 41 + 4 | 7 + 78 + 12 |
| edge transient and held nodes (noise4) | 14 | 22 | 27 |
| budget, noise4 | 160 | 147 | 229 |
| budget, noise3 (operating points added) | 137 | 89 | 156 |
| kick transients, accepted and rejected time points (2.0 and 3.996 GHz) | 11236, 123 and 6202, 203 | 11191, 9 and 6143, 5 | 12095, 950 and 7673, 1763 |

The budget meets about 150 CPU-s a corner on a lightly loaded machine at tt and ss_hot, and misses it at ff_cold, where the gear integration rejects more steps and every operating point is sought a second time with the loop bench's 10 MΩ shunt (the failed first search is not counted). The kick transients cost almost all of it, at the loop deck's 2.5 ps step. The first runs at tt and ss_hot (noise_tt, noise_ss_hot) started the kicks at 3 ns and spaced them by 2.62 periods, and took 172 and 194 CPU-s without their operating points. The kicks now start at 2 ns plus two periods and are spaced by 2.38 periods, which moved the tt figures by at most 0.07 dB in L(1 MHz) and 0.007 in the ISF rms.

## 5. Not run

The following parts of the budget were not run or are not in it.

1. Each band ran at one fine code and the DTC pair at one code (255 against 256). Other codes, the 3.0 GHz setting and the doubled wire load were not run.
2. The ISF was taken at the first stage's output and stands in for all three stages. The third stage also drives the buffer and the first has the enable foot.
3. The divider's output edge, the noise of vbn_dtc (common to both branches, so the pair's difference cancels it to first order), the supply and the logic's drivers are not in the budget.
4. The detector's latch is not judged at its balance point. Only its input inverters and the fire path are in the detector's figure.
5. The flicker of an edge is taken as white beside the rest, and the cyclostationary folding of the ring's white noise assumes that it is white up to the harmonics that fold.
6. No transient noise run checks the estimate, so no figure here is a simulated random jitter.
7. The model bench does not call ring_noise yet, so the model's noise sources keep the plan's allocation.

## 6. Design failures

These are failures of the method met while building the budget, each with its cause and fix.

**Kick steps read on the buffer output.** The first fit timed to_mmd and left 0.2 ps rms, which made the ISF ragged. The divider loads the buffer differently on alternate cycles. The fit now times dco_clk and leaves 2 to 4 fs.

**Settling taken as a quadratic.** With a quadratic drift term the fit still left 50 fs rms, because the ring settles from its operating point with a time constant of about 1.4 ns at tt. Three decaying terms (0.5, 1 and 2 ns) replaced the quadratic.

**Every net of a cell held.** The first edge decks held every net, so the ramp node of the DTC lost the noise of its current source behind its two series switches. The nets inside a stack or a mirror are now left free.

**Every node taken as an integrator.** The threshold inverter of the DTC restores its output with τ of about 50 ps, close to its 22 ps to mid-rail, so the plain integration overstated it. The node's conductance now sets the memory (section 1.3), which lowered the pair from 1.24 to 1.02 ps at tt.

**Noise plots renamed.** Two operating points before the .noise analysis left no plot named noise1 in ngspice, and the run stopped. The .noise analysis now runs first.

**Resistor noise left out.** The first reader of the .noise summary took only the vectors of BSIM-CMG devices, so the noise of the bleed resistors of the load plates and of the bias resistors was dropped (runs noise3_CORNER). It now reads every element once, which raised the white wander by 0.1 to 1.6 %.

**Too few edges before the first kick.** With the kicks from 2 ns, the 2.0 GHz band had four edges before the first kick, and the period check stopped the run. The first kick now comes two periods later.
