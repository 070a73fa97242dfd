# Parterre clock generator

Parterre is a fractional-N clock generator for the compute tiles of a many-core accelerator, on ASAP7 low-threshold FinFETs at 0.70 V. It multiplies a 250 MHz reference by N = 8.0 to 16.0 to give 2.0 to 4.0 GHz. It is a bang-bang PLL with a three-stage ring DCO, a TSPC multi-modulus divider, a pseudo-differential pair of variable-slope DTCs, a bang-bang phase detector, a bias block, a glitch-free output clock switch and loop logic in SystemVerilog.

A first-order accumulator swings the divider between N and N+1. The DTC pair removes the accumulator's quantization error before the detector: one DTC delays the reference, the other the divider output, and they are driven with opposite codes, so each branch spans half of the 500 ps range and their even-order INL cancels. Each detector decision switches the DCO's proportional loads directly, and the logic accumulates the decisions into the 10-bit fine bank.

```
                    code_r                           code_d           mod
                      |                                |               |
ref_in -> ref_buf -+-> DTC_R -> ref_dly -> BBPD <- div_dly <- DTC_D <- div_out <- MMD <-+
                   |                        |  |                          |             |
                   |              early  <--+  |       div_clk <- BUFx2 <-+             |
                   |                           +--> prop_up, prop_dn -> ring DCO -> dco_buf
                   |                                  band, fine ->        |
                   +----------------------------> clock switch <-----------+ --> clk_out
                                          sel, rst_n -> |
                                                        +--> ref_selected

logic (clk_ref, and div_clk for its count and watchdog): early, ref_selected in;
band, fine, prop_str, gear, code_r, code_d, mod, bias_en, ring_en, sel, rst_n out
```

## 1. Ports of the analog top

parterre_pll (`spice/parterre_pll.sp`) is the analog top. Its ports are listed in the following table with the port of the control logic (parterre_control) that each one meets. Buses are MSB first and split into one port a bit on the netlist (band4 to band0).

| Port | Direction | Width | Logic port | Function |
|---|---|---|---|---|
| vdd | supply | 1 | | 0.70 V |
| vss | supply | 1 | | ground |
| ref_in | in | 1 | | 250 MHz reference from the tile |
| bias_en | in | 1 | bias_en | bias enable |
| ring_en | in | 1 | dco_en | ring enable, low stops the ring with its output high |
| rst_n | in | 1 | sw_rst_n | clock switch reset, low selects the reference |
| sel | in | 1 | sel | clock switch select, high for the loop |
| dtc_wide | in | 1 | | DTC range select, tied low |
| prop_freeze | in | 1 | prop_freeze | high stops the detector's retiming clock, so the decision and the proportional pair hold |
| band | in | 5 | band | band code |
| fine | in | 10 | fine | fine bank code |
| fine_dither | in | 1 | fine_dither | unit fine cell |
| prop_str | in | 3 | prop_str | hold strength of the proportional pair |
| gear | in | 1 | gear | acquisition gear |
| code_r | in | 9 | code_r | reference DTC code |
| code_d | in | 9 | code_d | divider DTC code |
| mod | in | 5 | mod | divider modulus |
| ref_clk | out | 1 | clk_ref | buffered reference, the logic's clock |
| early | out | 1 | early | retimed detector decision |
| div_clk | out | 1 | div_out | divider output through a kit buffer (BUFx2), the clock of the logic's count and watchdog |
| ref_selected | out | 1 | sw_ref_selected | high while the clock switch passes the reference, from its reference enable after the synchroniser |
| clk_out | out | 1 | | output clock to the tile, 100 fF |

The other ports of parterre_control face the tile, as the following table lists.

| Logic port | Direction | Width | Connection |
|---|---|---|---|
| rst_n | in | 1 | tile reset |
| addr | in | 5 | register bus |
| wdata | in | 16 | register bus |
| wr | in | 1 | register bus |
| rdata | out | 16 | register bus |
| locked | out | 1 | tile status |
| cal_fail | out | 1 | tile status |
| lor | out | 1 | tile status |

## 1. Results

This is a pre-layout design: every circuit figure below comes from the schematic netlists, and nothing is drawn. The table gives each figure with its corner and the run that made it, each a `signoff sim` run of the bench or the sign-off run of a commit, on the cells of this release. The datasheet is not written yet, so this table stands in for it. Rows that are not met yet, and every part not built yet, are listed in `signoff/pending`.

| Figure | tt | ss_hot | ff_cold | Limit | Run and source |
|---|---|---|---|---|---|
| Whole loop at tt: start error (ps) | 30.0 | | | 25 or more | lock bench, sign-off run of commit 4494bab, schematic, every analog block as transistors, stages 2 and 3 without legs, held fine drivers, 1.5 fF DTC bank, hold code 4 (146 ppm) |
| Whole loop at tt: peak error over the last 40 periods (ps) | 2.43 | | | 10 or less | as above |
| Whole loop at tt: periods to settle within 10 ps | 8 | | | | as above |
| Whole loop at tt: correction per period on the ring's phase (ps) | 0.29 | | | positive | as above, the fit with the ring's fine code as a term |
| Whole loop at tt: error step at the accumulator's wrap (ps) | 1.04 | | | | as above |
| Whole loop at tt: supply power of the analog blocks (mW) | 7.83 | | | 32 or less | as above |
| Settling run: start error (ps) | | 28.9 | 29.8 | 25 or more | lock bench, sign-off run of commit 4494bab: behavioural DCO and divider fitted at the corner, transistor DTC pair and detector |
| Settling run: peak error over the last 40 periods (ps) | | 1.80 | 3.51 | 10 or less | as above |
| Whole transistor loop: miscounts and wrong-sign corrections | 0 | 0 | 0 | 0 | lock bench; tt: the hold window of the whole-loop run; ss_hot and ff_cold: 16 periods from a 3 ps phase step, sign-off run of commit 4494bab, schematic |
| Ten periods of the whole transistor loop in lock on the 511/512 carry, dither on: carry crossings; miscounts and wrong-sign corrections | 1; 0, 0 | | | 0, 0 | lock bench, lock_carry mode, run lock_carry_h2, schematic, held fine drivers, 1 fF DTC bank, not rerun on the 1.5 fF bank |
| Model against transistors, correction per period (%) | 0.4 | 1.1 | 1.2 | 20 or less | lock bench, the model in the run's own form; tt: the whole-loop run; ss_hot and ff_cold: the whole transistor loop's response to a 3 ps phase step (0.287 and 0.303 ps, standard error 4.1 and 10.4 %) against the model's from the same step; sign-off run of commit 4494bab; the settling run's comparison beside it, 4.0 and 0.03 % |
| Model jitter-transfer bandwidth, least and greatest (MHz) | 5.01, 5.16 | 4.93, 5.74 | 3.74, 5.09 | 3.0 to 8.0 | model bench on parterre_control in RUN with the dither calibration on and the noise budget's sources, sign-off run of commit 4494bab (model fitted to the schematic at the corner) |
| Model jitter-transfer peaking (dB) | 1.14 | 1.28 | 0.67 | 2.0 or less | as above |
| Hold code settled by the calibration at 2.0, 3.004 and 3.996 GHz; share of periods in the drift gear | 2, 3, 3; 0 % | 3, 4, 4; 0 % | 1, 2, 3; 0 % | | as above; from codes 0 and 7 at 3.996 GHz it settles at 3 and 4, 4 and 5, 2 and 3 |
| Integrated jitter at 3.996 GHz, 10 kHz to 100 MHz (ps rms) | 1.93 | 2.19 | 1.89 | 5.0 or less (stretch 4.0) | as above, an estimate from simulated sensitivities and device noise (noise budget run in the model bench), the calibration's dither included |
| Model cold start to lock and switch-over (us) | 32.2 | 34.6 | 37.4 | 50 or less | as above, with the band search's counts of the found band |
| Model cold start at 8 + 1/64, at 125 °C with passives at −15 % (us) | 38.6 | 37.0 | 43.4 | 50 or less | model bench, cold mode, sign-off run of commit 4494bab, the corner's process and supply, model fitted to the schematic there |
| Model loss of reference: flag (periods), drift over 20 us (%) | 6.00, 0.011 | 5.02, 0.014 | 5.02, 0.009 | 8, 2.0 | model bench, sign-off run of commit 4494bab |
| Model hop over every ordered pair of stored settings (us) | 0.95 | 0.95 | 0.95 | 3.0 or less | as above, 65 hops, the nine after a 5 % supply change since storage among them |
| Model windows in RUN failing the lock detector's phase test, worst setting (%) | 0.68 | 0.51 | 0.51 | 1 or less (design review, R26) | as above, about 585 windows of 64 periods a setting |
| Model slips through the 5 % supply ramp over 100 us at 3.996 GHz and back at 8 + 1/64 | 0 | 0 | 0 | 0 | as above |
| Fractional spur after LMS, N = 15 + k/64 (dBc) | -45.1 | -43.2 | -46.3 | -32 or less | spur bench, sign-off run of commit 4494bab, model fitted to the schematic, all 63 words, each averaged over its own fractional cycle; the worst word lies 7.6, 8.7 and 8.4 dB above its noise floor |
| Model hold at fine levels 511.5 and 255.5: peak error (ps), rms over an off-carry level | 6.38, 1.036 | 8.40, 1.006 | 5.08, 1.003 | 10 or less, within 10 % (design review, R25) | model bench, carry mode, runs model_carry_h2_CORNER, model fitted at the corner with the carry steps of its own dco deck (held fine drivers), 1 fF DTC bank, not rerun on the 1.5 fF bank |
| Model hold with the level on a major carry (512.0 or 256.0): peak error (ps), rms over an off-carry level | 5.84, 1.060 | 8.89, 1.033 | 5.13, 1.024 | 10 or less, within 10 % (design review, R25) | as above |
| DCO fmin (GHz) | 1.041 | 0.600 | 1.855 | 2.0 or less | dco bench, sign-off run of commit 4494bab, schematic, held fine drivers |
| DCO fmax (GHz) | 8.363 | 5.294 | 13.017 | 4.0 or more | as above |
| Band overlap (%) | 25.55 | 25.26 | 26.06 | 15 or more | as above |
| Fine LSB in proportional steps | 0.94 | 1.54 | 0.53 | 2 or less (project row) | as above |
| Kp at hold codes 0, 4 and 7, 4 GHz band (ppm) | 63.8, 145.6, 262.9 | 68.0, 145.2, 261.1 | 64.1, 148.8, 267.6 | | as above |
| Kp at hold code 4, 2.0 GHz band (ppm), and its spread over the two bands | 142.3, 1.023 | 143.2, 1.014 | 147.1, 1.012 | 1.35 or less (project row) | as above |
| Gear: Kp (ppm) and phase a reference period (ps), lesser band | 1163, 2.33 | 1190, 2.38 | 1147, 2.29 | 1.5 ps or more (project row) | as above |
| Mean frequency spread over codes 0, 4, 7 and the gear, drift removed (ppm) | 2.29 | 3.70 | 2.69 | 5 or less (project row) | as above |
| Phase step at the fine carries (ps) | 0.467 | 0.420 | 0.497 | 0.5 or less (project row) | as above, at the bench's own switching instant; up to 1.21 ps at ss_hot at other instants (`signoff/pending`, dco_carry_phase) |
| Ring supply sensitivity, band 5 (% per % of vdd) | 1.6 | | | | dco bench at 0.665 and 0.735 V, runs r1_tt_v665 and r1_tt_v735 of the previous cell, not rerun with the header legs |
| DTC pair INL, worst of four mismatch seeds (ps p-p) | 1.91 | 1.49 | 2.09 | 4.0 or less | dtc bench, runs dtc25b_tt, dtc25b_ss_hot, dtc25b_ff_cold, schematic, 1.5 fF bank |
| DTC pair range, least of four seeds (ps) | 1110.6 | 1178.9 | 987.6 | 500 or more | as above |
| DTC pair range at 125 °C with passives at −15 %, least of four seeds over 0.665 and 0.735 V (ps) | 636.7 | 700.9 | 588.1 | 500 or more (project row) | dtc bench, span mode, runs span2_* and span3_*, the corner's process, schematic |
| DTC gain word at 4.0 GHz at −40 °C with passives at +15 %, greatest range of four seeds over 0.665 and 0.735 V | 7675 | 7471 | 7863 | 6400 or more (project row) | as above |
| DTC pair INL over one branch's (stretch) | 0.79 | 0.43 | 1.09 | 0.5 or less | dtc bench, runs dtc25b_CORNER |
| DTC dynamic error, codes every period (ps) | 0.14 | 0.17 | 0.02 | 1.0 or less (project row) | as above |
| DTC over 64 mismatch seeds: worst INL, least range (ps) | not run | 2.57, 774.9 | 2.73, 614.2 | 4.0, 500 | `make dtc-seeds CORNER=...`, runs dtc_seeds64_ss_hot and dtc_seeds64_ff_cold, schematic of the 1 fF bank, not run on the 1.5 fF bank |
| Divider miscounts, moduli 8 to 31 at 6 GHz | 0 | 0 | 0 | 0 | divider bench, runs divcpu_CORNER, schematic, each modulus once with the 15/16 crossings |
| Clock switch shortest pulse (of faster period) | 0.471 | 0.464 | 0.477 | 0.40 or more | clock_switch bench, runs cs2_CORNER, schematic |
| Clock switch reset to reference (periods) | 2.46 | 2.46 | 2.45 | 3 or less (project row) | as above |
| Clock switch status after a request of the reference (periods) | 1.550 | 1.554 | 1.547 | 2 or less (project row) | as above; 33, 46 and 25 ps after the rising reference edge (plain runs stat_CORNER) |
| Clock switch status misses and DCO pulses under a reported reference | 0 | 0 | 0 | 0 (project row) | as above |
| Clock switch power-up with the ring stopped and the bias off, either latch state: misses; latest first full reference pulse after the supply, -40 / 125 °C (periods) | 0; 2.97 / 2.98 | 0; 2.98 / 2.98 | 0; 1.97 / 2.97 | 0 (project row) | switch_power_up bench, run folder new_rows4 and the sign-off run of commit 4494bab, schematic, 24 ns from 0 V at the corner's supply and passives |
| Retiming clock gate: wrong pair or decision states, extra pulses | 0, 0 | 0, 0 | 0, 0 | | retime_gate bench, runs rg4_CORNER, schematic, 17 periods of a freeze pattern |
| Logic bench failures, calibration-fail cases, unknown outputs | 0, 2, 0 | | | 0, 1 or more, 0 | logic bench in Icarus around a behavioural model |

The whole loop closes and locks on transistors at tt: every analog block is a transistor schematic, the logic runs in Icarus through d_cosim, and the run starts from fine and DTC gain presets counted on the transistors at that corner with a start error of about 30 ps (`doc/loop.md`). At ss_hot and ff_cold the lock bench settles the loop on the behavioural oscillator and divider fitted to that corner's own counts, around the transistor DTC pair and detector, and then runs sixteen reference periods of the whole transistor loop from a 3 ps phase step, whose correction per period the model is compared with. The behavioural loop model (`doc/notes-model.md`) runs the control logic that the chip runs (parterre_control) around a ring, divider, DTC pair and detector fitted at each corner to the transistor decks of the model bench, with noise sources sized from the noise budget (`doc/notes-noise.md`). The hold strength of the proportional path is the same fraction of the ring's load in every band, and the logic's background calibration sets it from the decisions' correlation with a small DTC dither, so the bandwidth and peaking rows hold at every setting and corner. The control logic (sequencer, band search, LMS, calibration, lock detector, watchdog, hop table, band tracking and registers) is in `rtl/` with its logic bench (`doc/notes-logic.md`). The CPU cost of every bench is in `doc/cpu.rst`.

## 2. Setting up and running

The project needs the sign-off tool `signoff` (on this machine's PATH), ngspice 45 with OSDI and XSPICE, xschem, Icarus Verilog, Python 3 and the ASAP7 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

Two commands set everything up and run the work. The first runs the closed loop on transistors at the typical corner and prints its figures, and the second builds the netlists and runs the tests:

```
make lock
make test
```

Both install the Python packages of `requirements.txt` first. CI runs `.ci/run`, which builds everything, runs `make test` and then `signoff run signoff/parterre.toml` whole.

The following table lists the other targets.

| Target | Action |
|---|---|
| `make netlists` | xschem netlists of the leaf cells and the kit cells that the benches use |
| `make logic-bench` | the logic bench: the control logic around a behavioural model in Icarus |
| `make lock-lsb` | the lock run again with the fine preset one LSB up, for the agreement of the two corrections |
| `make lock-swaps` | the loop closed on the behavioural DCO and divider, then on the transistor divider |
| `make dtc-seeds` | the DTC pair over 64 mismatch seeds at `CORNER` (tt by default) |
| `make dtc-window` | every code of each part's own 2.0 GHz window for the seeds in `SEEDS`, at `CORNER` |
| `make noise-budget` | the noise budget at the three corners, with its phase-noise plot (estimates from simulated sensitivities and device noise) |
| `make model-wander` | the model's transfer runs at half and twice the budget's wander, at the three corners |
| `make model-carry` | the model held on the fine carries with and without the dco deck's carry kicks, at the three corners |
| `make lock-carry` | ten periods of the whole transistor loop in lock on the 511/512 carry with the dither on, at tt |
| `make retime-gate` | the detector's gated retiming clock against a freeze pattern, at the three corners |
| `signoff sim signoff/parterre.toml BENCH --corner tt` | one bench at one corner |

## 3. Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (bias, dco_stage, dco_stage_plain, dco_buf, tspc23, tspc23_end, mmd_word, vsdtc, bbpd, clock_switch, ref_buf, retime_gate), the two device symbols and the xschemrc |
| `spice/` | levels above the leaf cells (dco, mmd, pddtc, parterre_pll), the fine-code drivers, the loop's simulator options and the logic's co-simulation wrapper |
| `model/` | behavioural loop model (Verilog-A DCO, per-edge divider, DTC pair and detector, its ngspice deck), the clock switch's enables and status, and the SystemVerilog DCO and divider of the block-by-block closure |
| `rtl/` | loop core and control logic in SystemVerilog, and their behavioural testbenches |
| `benches/` | ngspice decks and their post scripts, and the bench scripts of the DTC pair, the closed loop, the model and the logic |
| `parterre/` | measurements, the DTC map, the logic compiler for d_cosim and the loop model's runner and fits |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes of each block, the design review, the loop and the CPU table |
| `tests/` | pytest cases, with the inputs the project writes in `tests/cases/` |
