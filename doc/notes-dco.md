# Ring DCO and buffer: design notes

## 1. Design

The DCO is a three-stage ring (spice/dco.sp): one dco_stage cell, which carries the proportional path, followed by two dco_stage_plain cells, which are the same stage without it. Each stage is an inverter of 800 + 800 fins at l = 40 nm, fed from its own pmos header (1600 fins, gate on vbp_ring) through the node vr, and loaded by a fixed 350 fF capacitor, the 5-bit band bank, the 10-bit fine bank and the dither cell. Every switched load is an ideal capacitor from the stage output to a plate node, with an nmos switch from the plate to vss. A code bit at 1 closes the switch and adds capacitance, so a larger code gives a lower frequency. Every open plate is held at vdd through a bleed resistor, and vbp_ring is decoupled to vdd by 1 pF in each stage. Only the first stage is gated by en, so en = 0 stops the ring with unequal node levels (out of stage 1 held high) and a restart never falls into the symmetric mode. en = 0 also turns on the 4-fin pull-up of stage 3 (its stop_n), so the stopped ring holds dco_clk high whether the bias holds the headers on or off; stage 3's foot stays on, so the running ring is unchanged. With the bias and the ring off, as in the sequencer's first state, dco_clk charges from 0 V through that pull-up and crosses mid-rail 2.3 to 5.4 ns after the supply is up (switch_power_up bench, schematic, runs new_rows4 at tt, ss and ff at -40 and 125 °C; clock switch notes, section 3.6).

The band bank is binary in capacitor value (125 fF to 2.0 pF), and its switch fins scale with the capacitor so that Ron·C stays near 4 ps. The switches use l = 20 nm, which halves the fins needed for a given on-resistance. The plate of every fine capacitor carries its own 0.15 fF wire load, which is comparable to the smallest capacitors, so an open switch removes only part of such a capacitor. Those capacitors are sized for the step they give (C²/(C + C_plate)) rather than for their value, which keeps the fine bank binary in effective capacitance at the nominal wire load.

### 1.1 Proportional path

The proportional step is made in the header rather than in the load. Small pmos legs from vdd to vr, in parallel with the header, are switched by the decision. A leg lowers the pull-up resistance of the stage by a fixed fraction, and every rising edge's delay is that resistance times the node capacitance, so the relative period change does not depend on the band's capacitance. A 16-fin leg at l = 40 nm in every stage gave 1488, 1490 and 1493 ppm in the bands that hold 4.0, 3.0 and 2.04 GHz at tt, 1509 ppm at ss_hot and 1452 to 1472 ppm at ff_cold (plain ngspice runs e1 and e2, section 6). The fixed capacitive pair that it replaces gave a step that fell as one over the band's capacitance.

Only the first stage takes the proportional controls. Stages 2 and 3 are dco_stage_plain cells, which carry the inverter, header, enable, fixed load, band and fine banks and dither cell of dco_stage but none of its 37 proportional devices. One fin of leg then moves the ring by about 31 ppm, a third of its effect in all three stages, which is what makes the smallest strength step possible with whole fins. Stages 2 and 3 first held the legs of a full dco_stage off, and removing them moved the ring by about 15 ppm (band 14 at tt, plain ngspice runs k2 and k3) and took 74 of the 271 transistor instances out of the dco bench.

A leg conducts in the up state because its decision device is gated by prop_dn, so prop_up high remains the fast state. The acquisition gear is the one exception: its leg (N61, 36 fins) is gated by a NAND of gear and prop_up, which holds the gate high in both decision states while the gear is off. An idle leg with a select device off and a decision device still switching leaks a decision-dependent current, which in the first trial added about 50 ppm to the weakest hold step (section 6).

Every leg has a twin that keeps the mean of the up and down frequencies fixed. A twin is a copy of its leg at exactly half the fins, with the same lengths, held on while the leg's condition is false. Because every current and charge of a FinFET scales with its fin count, a twin in the static state matches its leg averaged over the two decision states, whatever the lengths. This matters because long devices on vr also act as decoupling capacitors through their inverted channels (section 6). Twins of unequal geometry held the mean at one band and corner only.

### 1.2 Hold strength and gear

The 3-bit hold strength prop_str2..prop_str0 gives eight hold levels in steps of about 1.25. The step is built as a product, so that a binary code gives a geometric ladder:

    Kp = K_base + w0·b0 + w1·b1 + b2·(w2 + w02·b0 + w12·b1)

Bits 0 and 1 have their own legs. Bit 2 closes a group switch (N45, 64 fins, over twenty times the legs behind it, so that it compresses them little), and behind it sit the bit 2 leg and the legs of the two products, each with its own select on bit 0 or bit 1. Bit 2's twin is the whole group at half the fins with every leg on (N55 to N60), held on while bit 2 is 0. The products also need twins while bit 2 is 1 and bit 0 or bit 1 is 0, and these hang from the group switch (N51 to N54). The complements of the three bits come from minimum inverters inside the stage.

The following table gives the legs of the first stage and their designed share of Kp at tt in the 4 GHz band (plain ngspice run v6c).

| Term | Leg (fins, l) | Twin (fins, l) | Kp (ppm) |
|---|---|---|---|
| base | N36 (2, 50 nm) on prop_dn | none | 61 |
| bit 0 | N37 (2, 300 nm) and N38 (2, 40 nm) | N39 and N40 (1 each) | 13 |
| bit 1 | N41 (2, 20 nm) and N42 (2, 40 nm) | N43 and N44 (1 each) | 36 |
| bit 2 | N45 (64, 20 nm) and N46 (4, 70 nm) | N55 and N56 (32 and 2) | 83 |
| bits 0 and 2 | N47 (2, 70 nm) and N48 (2, 40 nm) behind N45 | N51 and N52, N57 and N58 | 24 |
| bits 1 and 2 | N49 (4, 70 nm) and N50 (4, 40 nm) behind N45 | N53 and N54, N59 and N60 | 44 |
| gear | N61 (36, 40 nm) on the NAND of gear and prop_up | N62 (18, 40 nm) | about 1100 |

The gear leg is added on top of the hold strength, and the bench counts it on hold code 0, its weakest case. A run of decisions one way moves the phase by Kp·T_ref/2, so the gear must give at least 750 ppm for 1.5 ps a reference period.

### 1.3 Dither cell

The dither cell (C30, N25, R30) is a copy of the fine0 cell, one fine LSB of its own beside the binary bank, switched by fine_dither. The delta-sigma dither of the fine code therefore toggles one unit cell and never crosses a carry of the binary bank, which keeps fine9..fine0. Its driver must match the fine0 driver (an INVxp33 with an INVxp67 as balance load), as the dco testbench has it.

### 1.4 Fine code drivers

The fine bits are driven by spice/fine_drivers.sp, whose inputs are the complements of the bits. At a major carry the arriving bits must close before the leaving bits open, because a closing switch needs 20 to 40 ps to discharge its plate, while an opening switch drops its capacitor as soon as its gate falls below about 0.25 V (section 6). Bits 4 to 9 are therefore driven by held drivers (fine_held), which make every edge cross mid-rail at nearly the same time but hold a falling gate near 0.3 V, where its switch still conducts, until the arriving switches have closed. The loop (spice/logic_io.sp) and the dco testbench use the same subcircuit.

A held driver pulls its output up through one pmos (Nup). It pulls down through a diode-connected nmos in series with a foot switch (Ndio and Nfoot), which stops the fall near the nmos threshold, while an nmos keeper from vdd (Nkeep, 0.4 of the diode's fins) sets the held level a little above it. Because the diode and the keeper are both nmos, the level follows the switch threshold over the corners. A chain of three inverters, whose first stage is one fin of length ld, then turns the keeper off and a series pair (Nlate1 and Nlate2) pulls the gate to 0 V. The pair is cut at once by a rising input, so it never fights the pull-up. The gate is held for about 45 ps after mid-rail at tt with ld = 300 nm, and the hold grows by 1.3 times at ss_hot and shrinks by 0.8 times at ff_cold. Each stack node bleeds to vss through 10 MΩ, because without the bleeds the dco deck's operating point at ff_cold failed at some timer lengths. Bits 0 to 3 carry 15 of the 511 units that leave at 511 to 512, too few to need a hold, and keep their kit inverters and balance loads. fine0 keeps the driver that the dither cell's driver copies.

The following table lists the driver of each bit. The hold of each bit was set by the carries that it opens: fine9 at 512 to 511, fine8 at 511 to 512 and 256 to 255, and fine7 to fine4 at 511 to 512 and 255 to 256.

| Bit | Switch fins, three stages | Driver | Nup fins | Ndio and Nfoot fins | Nkeep fins | Nlate fins | ld (nm) |
|---|---|---|---|---|---|---|---|
| fine9 | 348 | fine_held | 24 | 96 | 40 | 8 | 285 |
| fine8 | 174 | fine_held | 12 | 48 | 20 | 4 | 370 |
| fine7 | 87 | fine_held | 6 | 24 | 10 | 2 | 375 |
| fine6 | 45 | fine_held | 3 | 12 | 5 | 1 | 375 |
| fine5 | 24 | fine_held | 2 | 8 | 3 | 1 | 375 |
| fine4 | 9 | fine_held | 1 | 5 | 2 | 1 | 375 |
| fine3 | 6 | INVxp33, INVxp33 balance load | | | | | |
| fine2 .. fine0, fine_dither | 3 | INVxp33, INVxp67 balance load | | | | | |

Every transistor of fine_held is at l = 20 nm except the timer's first stage, and the second and third timer stages have 2 fins for fine9 and 1 fin for the others. The input of fine9's driver carries 130 fins of gate against 48 for the INVx8 that it replaced. The benches drive it from ideal sources and bridges, so a buffer from the logic is not modelled.

### 1.5 Buffer and ports

The buffer (dco_buf) is a 6-fin inverter on the ring node followed by two 12-fin inverters, one for to_mmd and one for to_switch, all at l = 40 nm.

The following table lists the ports of dco_stage in netlist order. dco_stage_plain has the ports of dco_stage up to out without the proportional ones, and a port stop_n after en that gates its output pull-up alone: 0 holds out high with the foot left on (tied to en in stage 3 and to vdd in stage 2). The dco subcircuit has the same ports without in and out, in the order vdd vss vbp_ring band4..band0 fine9..fine0 fine_dither prop_up prop_dn prop_str2 prop_str1 prop_str0 gear en dco_clk.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| vbp_ring | in | header gate bias from the bias cell |
| en | in | 0 holds out high and stops the ring (stage 1; tied to vdd in stages 2 and 3, whose pull-ups take stop_n) |
| in | in | ring input |
| band4 .. band0 | in | band code, 1 adds capacitance |
| fine9 .. fine0 | in | fine code, 1 adds capacitance |
| fine_dither | in | 1 adds one fine LSB beside the binary bank |
| prop_up | in | 1 is the fast state (the gear leg's NAND) |
| prop_dn | in | 0 turns on the hold legs, so prop_dn low is the fast state |
| prop_str2 .. prop_str0 | in | hold strength, 0 is the weakest and 7 the strongest |
| gear | in | 1 adds the acquisition gear's leg to the hold strength |
| out | out | ring output |

prop_up and prop_dn must be complementary in every state. A state with both low or both high leaves the hold legs and the gear leg in disagreement, and the ring runs between the two held frequencies.

## 2. Testbench

The testbench benches/dco.sp runs the ring with the bias cell, the buffer with its divider and switch loads, and kit inverters on every code input (the fine bits through fine_drivers, the dither bit through its own INVxp33 and balance load). Each transient starts at the operating point with a short low pulse on en, so every node and open plate starts near its running mean. Every transient runs with ngspice's KLU solver (spice/loop_options.sp), which gave the same periods to seven digits as the default Sparse solver in a plain ngspice run of three bands at tt (runs k2 and sp) in about 0.6 of the time. The post script benches/dco_post.py reads the edge records and the schedule that the deck writes. It places each rising edge at half the swing on the cubic through the two samples either side of the crossing, and takes every frequency from a least-squares line through the edge times. It also adds up ngspice's analysis time (analysis_cpu_s) and the accepted time points (time_points) over every transient of the log.

The band table runs each of the 32 bands from its own operating point, with fine code 0 and then 1023, and counts one period of each after one period of settling. One period resolves a part in 1e4, and the rows need about 1e-3. The table uses the loop's options with the largest step at a fiftieth of the period, from 2.5 ps up to 12 ps. The 4 GHz band is the one whose fine range holds 3.996 GHz nearest its middle, and the 2.0 GHz band the one whose range holds 2.0 GHz nearest its middle.

The 4 GHz band then runs once more with the loop's options (spice/loop_options.sp) and a 2.0 ps largest step, at the fine code that puts the ring nearest 3.996 GHz (taken as linear in capacitance across the band). The first 92 periods are not counted, because the open plates start a few millivolts below their running level and settle with the bleed time constant (section 6). The gear is switched on from period 12 to period 28 of them, as the loop's acquisition does. Eight windows then hold prop_up and prop_dn at four settings, in the order up and down at hold code 0, down and up at code 4, up and down at code 7, and down and up with the gear on code 0. The legs have no plates, so each window settles for two periods, the first of which holds the switch, and then counts 8 periods. Kp at each setting is (f_up - f_down) over their mean, each from its window's fitted line, with 6 periods as the least count. A ninth window repeats the first state, and its difference from the first is printed as the drift. The mean of f_up and f_down at each setting is printed as counted and with that drift taken out linearly (mean_shift_ppm). The carry case follows in the same transient.

The placing of the edges sets the window counts. With a straight line between the two samples, the edges of the held windows of the sign-off run of commit 393e15c lay 0.2 to 1.2 fs rms off a straight line through each window, in a pattern that follows where the crossing falls between the 2.0 ps samples, and the windows needed 23 edges. The cubic places the same edges within 0.01 to 0.4 fs rms, so 8 periods give a window's frequency to about 0.2 ppm. Read again from the records of that run, the first 8 periods after two of settling gave mean_shift_ppm within 0.3 ppm of the whole 24-period windows at every corner, Kp at codes 0, 4 and 7 within 0.5 ppm and with the gear within 1.5 ppm. The straight-line placing alone had moved mean_shift_ppm by 0.3 to 0.4 ppm (2.59, 3.88 and 2.62 ppm at tt, ss_hot and ff_cold against 2.27, 3.56 and 3.03 ppm with the cubic, from the same records).

The 2.0 GHz band runs the same eight windows at its own preset, without the repeat and the carries, after 52 periods of settling (the same time as in the 4 GHz band) with the gear on from period 6 to period 14, and with the largest step at a hundredth of the period (5 ps). The bench prints Kp of every setting in both bands (kp_str0_4ghz to kp_gear_2ghz), their spread at code 4 (kp_spread, greatest over least of the two bands), and the gear's phase a reference period, Kp·T_ref/2, in each band. phase_ps_str3_4ghz keeps its name for the gear row and holds the lesser of the two bands. A plain ngspice run of the tt deck's 2.0 GHz part with a 2.5 ps step gave Kp within 1.6 ppm of the same part with the 5 ps step at every setting (58.4 against 56.8 ppm at code 0, 141.4 against 141.2 ppm at code 4, 259.8 against 260.8 ppm at code 7 and 1163.1 against 1162.5 ppm with the gear, runs step_2p5 and step_5p), while the frequency itself read 224 ppm lower with the 5 ps step. The 2.0 GHz band's counts therefore serve for Kp, never for a preset. At ff_cold the same part of the present deck (band 29, preset 551, two plus eight periods a window) gave 58.9, 146.0, 266.3 and 1146.7 ppm at codes 0, 4 and 7 and with the gear at a 2.5 ps step, against 37.4, 146.1, 267.6 and 1146.0 ppm at 5 ps (plain ngspice runs kp2_f2p5 and kp2_f5). Codes 4 and 7 and the gear, which the rows read, hold within 0.5 %, while code 0, the first pair counted, reads a third low at 5 ps, as code 0 did in the 4 GHz band at 2.5 ps (section 6). A 10 ps step gave -83.7 ppm at code 0 and 59.4 ppm at code 4 (run kp2_f10) and is not usable.

fine_lsb_steps is the fine LSB over Kp at the hold code nearest 1.2e-4, greatest over the bands in use (those whose fine range reaches into 2.0 to 3.996 GHz). Each band takes the Kp counted in the nearer of the two counted bands, in frequency. Bands above the 4 GHz band are not used by the loop, and with a Kp that no longer follows the band their LSB in steps grows with their frequency.

The carry case steps the driver inputs through 511, 512, 511, 255, 256 and 255, 16 periods apart, each on a 10 ps edge. For each of the four judged crossings a line is fitted to the edge times over the last 55 % of the segment before it and one over the last 55 % of the segment after it. Their difference in cycles at the input edge, times the new period, is the phase step (positive when the edges after the crossing come late). The delay of every moving bit to mid-rail is also printed, and their spread is the landing skew.

## 3. Results

Every figure in this section comes from the schematic (pre-layout), from `signoff sim` runs of the dco bench at one corner each, with the project's cells and the bench as in the sign-off configuration (runs dcocpu_tt, dcocpu_ss_hot and dcocpu_ff_cold, with the held fine drivers, a 2.0 ps largest step in the 4 GHz band and the counts of section 2). Section 3.1 compares them with the bench's former counts (runs dco_h2_CORNER, whose figures the sign-off run of commit 393e15c repeats).

The following table gives the figures at each corner.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| fmax_ghz (band 0, fine 0) | 8.365 | 5.294 | 13.002 | 4.0 or more |
| fmin_ghz (band 31, fine 1023) | 1.041 | 0.600 | 1.855 | 2.0 or less |
| overlap_pct, least over adjacent bands | 25.56 | 25.28 | 26.12 | 15 or more |
| fine_lsb_steps, bands in use | 0.94 | 1.54 | 0.53 | 2 or less |
| 4 GHz band and its preset | 5, 303 | 1, 392 | 12, 435 |  |
| 2.0 GHz band and its preset | 14, 761 | 7, 183 | 29, 547 |  |
| Kp at code 0, 4 GHz and 2.0 GHz bands (ppm) | 63.8, 54.5 | 68.0, 60.1 | 63.2, 50.1 |  |
| Kp at code 4 (ppm) | 145.6, 143.5 | 145.2, 142.8 | 148.8, 147.2 |  |
| Kp at code 7 (ppm) | 262.9, 261.5 | 261.1, 258.6 | 267.2, 263.7 |  |
| Kp with the gear on code 0 (ppm) | 1170.5, 1163.4 | 1190.6, 1190.2 | 1148.7, 1147.1 | 750 or more |
| kp_spread, code 4 over the two bands | 1.015 | 1.017 | 1.011 | 1.35 or less |
| gear phase a reference period, lesser band (ps) | 2.33 | 2.38 | 2.29 | 1.5 or more |
| mean_shift_ppm, drift removed | 2.28 | 3.72 | 2.93 | 5 or less |
| the same as counted (ppm) | 2.20 | 4.09 | 3.06 |  |
| drift, repeated window against the first (ppm) | +0.17 | -0.73 | -0.18 |  |
| phase step 511 to 512, 512 to 511 (ps) | +0.45, +0.47 | -0.35, -0.16 | +0.48, +0.14 | within 0.5 |
| phase step 255 to 256, 256 to 255 (ps) | -0.05, +0.13 | -0.41, -0.31 | +0.25, +0.32 | within 0.5 |
| landing skew of the fine bits (ps) | 3.46 | 4.42 | 3.30 | 5 or less |
| ring power in the 4 GHz band (mW) | 7.36 | 4.36 | 12.71 |  |
| analysis_cpu_s | 372 | 457 | 379 | 240 (the plan) |
| time_points | 70722 | 76241 | 70584 |  |

Kp at code 4 lies between 142.8 and 148.8 ppm over both bands and all three corners (1.04:1), at code 7 between 258.6 and 267.2 ppm and with the gear between 1147 and 1191 ppm. Within each corner the two bands lie within 1 % of their mean at codes 4 and 7 and with the gear, and within 12 % at code 0. Code 0 is highest at ss_hot in the 4 GHz band (68.0 ppm against 63.8 and 63.2 ppm), because part of it is the leakage of the idle legs, which the decision devices switch onto vr, and which grows with temperature. In the 2.0 GHz band code 0 is the first pair counted, and at ff_cold it carries an error of the 5 ps step (section 2). The gear gives 2.29 ps a reference period or more in both counted bands at every corner.

The bench counts codes 0, 4 and 7 only. The whole ladder was counted at tt in the 4 GHz band in a plain ngspice run of the same legs (run v6c, ideal code levels, section 6), and the following table gives it.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Kp (ppm) | 61.2 | 73.9 | 97.6 | 120.5 | 144.1 | 180.4 | 224.1 | 261.6 |
| step over the code below | | 1.21 | 1.32 | 1.23 | 1.20 | 1.25 | 1.24 | 1.17 |
| mean against code 0 (ppm) | 0 | +2.2 | +2.0 | -2.2 | -0.6 | -0.2 | -1.7 | -1.2 |

The ladder reaches from 61 to 262 ppm. The bandwidth notes put the hold level at about 205 ppm for the plan's wander allocation (code 6), 90 to 159 ppm at half of it (codes 2 to 4) and 66 to 129 ppm at a quarter (codes 1 to 3), so every case has at least one code inside its window.

The mean of the two decision states holds within 5 ppm over the counted settings at every corner, with at most 3.72 ppm at ss_hot. At ff_cold the bench at its former 2.5 ps step read 6.32 ppm with the previous drivers and 7.78 ppm with the held ones (runs dco_w24_ff_cold and mbb_dco_ff_cold), with the repeated window 6.6 and 9.2 ppm above the first. Both readings were an error of the integration, which followed the proportional windows before each count (section 6), and at 2.0 ps the spread reads 2.93 ppm with a drift of 0.18 ppm. Kp at code 0 at ff_cold then reads 63.2 ppm in the 4 GHz band against 56.9 ppm at 2.5 ps.

The fine carries step the phase by at most 0.47, 0.41 and 0.48 ps at tt, ss_hot and ff_cold, against 2.41, 4.56 and 1.05 ps with the previous drivers (runs dco_w24_tt, dco_w24_ss_hot and dco_w24_ff_cold). The held drivers gave at most 0.33, 0.45 and 0.48 ps at the former 2.5 ps step (runs mbb_dco_CORNER) and 0.38, 0.45 and 0.43 ps at 2.0 ps with the former counts (runs dco_h2_CORNER). Between these runs each crossing moves by up to 0.3 ps with the point of the ring's cycle at which its switch falls, and at ss_hot the 511/512 crossings read -1.21 and -1.07 ps with every switch half a ring period later. Of four switch instants a quarter period apart at ss_hot, only the bench's own meets the row (section 6). The row is therefore met, with margins of 0.03, 0.09 and 0.02 ps, only at the switch instants that the bench uses. Section 6 gives the attempts that led to the held drivers.

With the wire loads doubled (`--at wire_cap=0.3e-15`) at ff_cold, the held drivers gave fmin_ghz = 1.855, fmax_ghz = 12.98, overlap_pct = 25.51, fine_lsb_steps = 0.51, a gear of 2.29 ps, kp_spread = 1.015, mean_shift_ppm = 7.17 and a landing skew of 3.47 ps (run mbb_w2_ff_cold). The carries gave +0.75, +0.41, +0.31 and +0.42 ps and miss the row. At the 2.0 ps step the same case gives +0.70, +0.45, +0.31 and +0.44 ps and a strength spread of 3.80 ppm (run dco_h2_ff_cold_w2), so the carry row still misses there. All four moved the way a longer hold moves them, and the doubled load on the timer nodes is the likely cause, which was not checked separately. The holds will have to be set again on the extracted drivers.

The bench still exceeds the plan's 240 s of analysis time a corner (section 5).

### 3.1 Figures before and after the shorter counts

The following table gives every figure that the sign-off judges, and the Kp values that the rows read, from runs dco_h2_CORNER (before) and dcocpu_CORNER (after). Every row that met before meets after.

| Figure | tt, before and after | ss_hot, before and after | ff_cold, before and after | Limit | Least margin after |
|---|---|---|---|---|---|
| fmin_ghz | 1.041, 1.041 | 0.600, 0.600 | 1.855, 1.855 | 2 or less | 0.145 |
| fmax_ghz | 8.364, 8.365 | 5.294, 5.294 | 13.001, 13.002 | 4 or more | 1.294 |
| overlap_pct | 25.58, 25.56 | 25.27, 25.28 | 26.10, 26.12 | 15 or more | 10.28 |
| fine_lsb_steps | 0.94, 0.94 | 1.54, 1.54 | 0.53, 0.53 | 2 or less | 0.46 |
| carry_step_ps | 0.38, 0.47 | 0.45, 0.41 | 0.43, 0.48 | 0.5 or less | 0.02 |
| carry_skew_ps | 3.40, 3.46 | 4.40, 4.42 | 3.30, 3.30 | 5 or less | 0.58 |
| phase_ps_str3_4ghz (gear) | 2.32, 2.33 | 2.38, 2.38 | 2.29, 2.29 | 1.5 or more | 0.79 |
| kp_spread | 1.024, 1.015 | 1.036, 1.017 | 1.073, 1.011 | 1.35 or less | 0.333 |
| mean_shift_ppm | 2.59, 2.28 | 3.88, 3.72 | 2.62, 2.93 | 5 or less | 1.28 |
| Kp at code 0, 4 GHz band (ppm) | 63.8, 63.8 | 68.0, 68.0 | 63.8, 63.2 | | |
| Kp at code 4, 4 GHz band (ppm) | 145.5, 145.6 | 145.5, 145.2 | 148.9, 148.8 | | |
| Kp at code 7, 4 GHz band (ppm) | 263.3, 262.9 | 261.7, 261.1 | 268.2, 267.2 | | |
| Kp with the gear, 4 GHz band (ppm) | 1171.1, 1170.5 | 1191.8, 1190.6 | 1149.6, 1148.7 | | |
| Kp at code 0, 2.0 GHz band (ppm) | 54.5, 54.5 | 59.7, 60.1 | 44.8, 50.1 | | |
| Kp at code 4, 2.0 GHz band (ppm) | 142.1, 143.5 | 140.5, 142.8 | 138.7, 147.2 | | |
| Kp at code 7, 2.0 GHz band (ppm) | 260.2, 261.5 | 259.1, 258.6 | 265.8, 263.7 | | |
| Kp with the gear, 2.0 GHz band (ppm) | 1162.5, 1163.4 | 1191.0, 1190.2 | 1144.0, 1147.1 | | |
| time_points | 110351, 70722 | 121400, 76241 | 107271, 70584 | | |

The 12 ps cap moved the frequencies of the slow bands by up to 5e-4, fmin_ghz and fmax_ghz moved by at most 3e-4 and overlap_pct by at most 0.02, and the 4 GHz band and its preset stayed at every corner. mean_shift_ppm moved by 0.3 ppm at tt and ff_cold and by 0.2 ppm at ss_hot, about as much as the straight-line placing of the edges alone moved it (section 2). kp_spread fell at every corner, most at ff_cold (1.073 to 1.011), because code 4 in the 2.0 GHz band rose from 138.7 to 147.2 ppm there. The 2.5 ps count of section 2 gives 146.0 ppm, so the former 24-period windows carried an error of the 5 ps step at ff_cold that the present ones do not. The carry steps moved by up to 0.3 ps, because the shorter windows move every switch to another point of the ring's cycle (section 6). No other bench reads this bench's Kp. The loop bench keeps the 4 GHz bands that this bench picks (5, 1 and 12), and the model bench's carry mode runs this deck and takes its four carry steps, which have moved as given above.

### 3.2 Previous cell

The figures below were measured on the previous cell, with the capacitive proportional pair and a 2-bit strength, and are kept for the failures of section 6 that refer to them.

Every figure in this section comes from the schematic (pre-layout), from `signoff sim` runs of the dco bench at one corner each, with the project's cells and the bench as in the sign-off configuration (runs r2_tt, r2_ss_hot and r1_ff_cold).

The following table gives the figures at each corner.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| fmax_ghz (band 0, fine 0) | 8.343 | 5.280 | 12.99 | 4.0 or more |
| fmin_ghz (band 31, fine 1023) | 1.040 | 0.600 | 1.854 | 2.0 or less |
| overlap_pct, least over adjacent bands | 25.6 | 25.3 | 26.0 | 15 or more |
| fine_lsb_steps, each band at its strength | 1.75 | 1.73 | 1.74 | 2 or less |
| 4 GHz band, preset fine code | 5, 291 | 1, 383 | 12, 420 | |
| fine LSB in the 4 GHz band (ppm) | 136.5 | 223.5 | 78.9 | |
| Kp at strength 0 (ppm) | 76.0 | 136.4 | 41.9 | |
| Kp at strength 1 (ppm) | 124.8 | 224.1 | 68.1 | 120 ± 20 % at tt |
| Kp at strength 2 (ppm) | 778.2 | 1307 | 433.2 | |
| Kp at strength 3 (ppm) | 826.8 | 1396 | 457.8 | 375 or more |
| phase a reference period at strength 3 (ps) | 3.31 | 5.59 | 1.83 | 1.5 or more |
| hold strength (Kp nearest 1.2e-4) and its phase (ps) | 1, 0.50 | 0, 0.55 | 1, 0.27 | |
| spread of the mean frequency over the strengths, drift removed (ppm) | 0.37 | 1.90 | 2.71 | under 5 |
| the same as counted (ppm) | 0.71 | 1.23 | 4.75 | |
| drift, repeated window against the first (ppm) | +0.86 | -2.33 | +7.79 | |
| phase step 511 to 512 (ps) | -1.56 | -5.09 | -0.92 | within 0.5 |
| phase step 512 to 511 (ps) | -1.39 | -5.51 | -0.81 | within 0.5 |
| phase step 255 to 256 (ps) | -1.06 | -2.32 | -0.23 | within 0.5 |
| phase step 256 to 255 (ps) | -0.86 | -2.21 | -0.21 | within 0.5 |
| landing skew of the fine bits (ps) | 3.8 | 3.9 | 4.3 | 5 or less |
| ring power in the 4 GHz band (mW) | 7.37 | 4.36 | 12.71 | |

The range rows hold with the same margins as before (7.3 % at the low end at ff_cold, 32 % at the high end at ss_hot). The bands that run above the 4 GHz band hold at strength 0 and set the worst fine_lsb_steps (band 3 at tt and ss_hot).

The gear reaches 1.5 ps a reference period at all three corners. The hold setting gives 0.50 ps at tt and 0.55 ps at ss_hot, but at ff_cold the nearest setting gives only 0.27 ps, because the relative step of a fixed capacitor falls with the slower band that the fast corner needs. Holding Kp within 20 % at every corner needs the strength chosen per corner from a finer bank, which is not built.

Kp at strength 0 reads lower than in the earlier bench (76.0 against 78.4 ppm at tt, 136.4 against 168 ppm at ss_hot), and the strength spread at ss_hot reads 1.9 ppm against 17.7 ppm. Both come from the first 60 periods that the present bench leaves uncounted (section 6). The lower strength-0 Kp raises fine_lsb_steps in the bands above the 4 GHz band, at ss_hot from 1.43 to 1.73 and at ff_cold from 1.59 to 1.74. At ff_cold the ring still drifts by about 8 ppm over the 100 ns of the windows, and the spread reads 4.75 ppm as counted and 2.71 ppm with the linear drift removed.

The scaling of Kp to the other bands was checked once at tt by counting the 3.0 GHz band (band 8) and the 2.0 GHz band (band 14) exactly as the 4 GHz band, at every strength, in plain ngspice runs of the r2_tt deck (runs kp3g and kp2g). The following table gives the counts beside the values that the bench prints for those bands, in ppm.

| Band | Strength 0 | Strength 1 | Strength 2 | Strength 3 |
|---|---|---|---|---|
| 8, counted at 3.002 GHz | 59.6 | 94.8 | 594.2 | 629.7 |
| 8, scaled by the bench | 58.4 | 95.9 | 597.9 | 635.2 |
| 14, counted at 2.001 GHz | 44.5 | 66.2 | 404.4 | 426.0 |
| 14, scaled by the bench | 39.8 | 65.3 | 407.2 | 432.6 |

The scaled values hold within 2.1 % except at strength 0 in band 14, which the count puts 12 % higher. Strength 0 is the pair step less both strength loads, a small difference of larger steps, and follows the band's frequency less closely than the others. No band at or below 4 GHz uses strength 0, so fine_lsb_steps is not affected.

The phase step at the fine carries is not met at any corner. Section 6 gives its cause and the three cell changes that were tried.

With the wire loads doubled (`--at wire_cap=0.3e-15`) at ff_cold, the corner nearest a range limit, the present bench gave fmin_ghz = 1.853, fmax_ghz = 12.93, overlap_pct = 25.5, fine_lsb_steps = 1.68, a gear of 1.53 ps, a carry step of 0.64 ps and a landing skew of 4.5 ps (run r1_ff_w2). Its strength spread read 5.15 ppm with the drift removed (5.85 ppm as counted, drift +10.9 ppm), which misses the 5 ppm limit (section 6).

#### Stronger acquisition gear

The table above was measured before the strength-1 loads and the down pair were enlarged (section 6, last item). The same bench on the present cell (runs dco2_tt, dco2_ss_hot and dco2_ff_cold, `signoff sim` of the schematic) gives the following figures.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| fmin_ghz | 1.040 | 0.600 | 1.853 | 2.0 or less |
| fmax_ghz | 8.339 | 5.278 | 12.997 | 4.0 or more |
| overlap_pct | 25.58 | 25.27 | 25.99 | 15 or more |
| fine_lsb_steps | 1.60 | 1.50 | 1.77 | 2 or less |
| Kp at strengths 0 to 3 (ppm) | 84.4, 132.5, 1165, 1214 | 160.6, 248.0, 1966, 2055 | 41.1, 70.5, 649.3, 673.1 | |
| phase a reference period at strength 3 (ps) | 4.86 | 8.22 | 2.69 | 1.5 or more |
| spread of the mean over the strengths (ppm) | 1.40 | 1.59 | 2.45 | under 5 |
| carry phase step, worst (ps) | 1.85 | 4.93 | 0.88 | within 0.5 |

## 4. Supply sensitivity

At tt, band 5 (the 4 GHz band at 0.70 V) ran at 4.167 GHz with fine code 0 and at 3.623 GHz with code 1023 in run r2_tt of the previous cell, whose band and fine banks and header are those of the present one. The band table of the same bench at 0.665 V (run r1_tt_v665, `--at vdd=0.665`) put it 8.29 % and 8.33 % lower, and at 0.735 V (run r1_tt_v735) 8.00 % and 8.04 % higher. The ring therefore moves by 1.6 % for each percent of supply, and a 5 % supply step moves it by about 0.6 of the band's fine range (13.9 %). At 0.665 V the 4 GHz band is band 4. The bias cell sets the header gate at 0 V, so nothing in the ring rejects the supply. These runs were not repeated with the header legs, which add at most 0.4 % to the first stage's header (code 7 with the twins on).

## 5. Simulation cost

The bench's cost is given as ngspice's analysis time, added up over its transients (analysis_cpu_s), and as the accepted time points (time_points). The analysis time moves with the load on the machine, and the time points do not. The bench of commit 393e15c took 568 s at tt in the sign-off run of that commit and 698 s in run base_tt, a `signoff sim` run beside the runs of section 3, with the same 110,351 points. The runs of section 3 ran at a load of 6 to 12 on the eight cores.

The following table gives the time points of each part, before (the sign-off run of commit 393e15c) and after (runs dcocpu_CORNER).

| Part | tt, before | tt, after | ss_hot, before | ss_hot, after | ff_cold, before | ff_cold, after |
|---|---|---|---|---|---|---|
| band table, 32 operating points | 23,868 | 19,839 | 35,297 | 25,563 | 19,624 | 19,084 |
| 4 GHz band run, 2.0 ps step | 56,882 | 36,647 | 56,882 | 36,643 | 57,214 | 36,862 |
| 2.0 GHz band run, 5 ps step | 29,601 | 14,236 | 29,221 | 14,035 | 30,433 | 14,638 |
| whole bench | 110,351 | 70,722 | 121,400 | 76,241 | 107,271 | 70,584 |

The following table gives the analysis time of the same parts in seconds, before in run base_tt at tt and in the sign-off run of commit 393e15c at the other corners.

| Part | tt, before | tt, after | ss_hot, before | ss_hot, after | ff_cold, before | ff_cold, after |
|---|---|---|---|---|---|---|
| band table | 169 | 140 | 237 | 174 | 163 | 128 |
| 4 GHz band run | 359 | 171 | 255 | 203 | 291 | 173 |
| 2.0 GHz band run | 170 | 61 | 118 | 80 | 134 | 77 |
| whole bench | 698 | 372 | 610 | 457 | 587 | 379 |

The bench now takes 34 to 37 % fewer points, and 372 to 457 s at the load of these runs, which still misses the plan's 240 s. Three parts set what is left. The 4 GHz band run holds 92 periods of settling, which the plates need at ss_hot, and six 16-period carry segments, whose fits define the carry steps, all at the 2.0 ps step that the strength centre needs. These are 188 of its 278 periods, and the eight windows and the repeat are the other 90. The band table starts 32 transients from their operating points, and each operating point takes 0.7 to 1 s of dynamic gmin stepping, because the first matrix is singular at internal nodes of the legs. Its points also cost 1.2 to 1.5 times those of the 4 GHz band run, because the longer steps need more iterations. The 2.0 GHz band run needs its 5 ps step (section 2). The budget of 240 s would need 40,000 to 46,000 points at the per-point cost of these runs.

## 6. Design failures

The following failures were met in the redesign of the proportional path. Every run named here is a plain ngspice run of a scratch deck at one corner: the stage netlist with trial legs, three stages, ideal code levels, the loop's options and a 2.5 ps step, counting 40 periods a state after 60 periods of settling.

**Kp of the capacitive pair followed the band.** The fixed proportional loads gave 36 to 252 ppm at strength 1 over the bands in use (7:1), because a fixed capacitor is a smaller share of a slower band's load. A 16-fin pmos leg at l = 40 nm from vdd to vr, switched by prop_dn, gave 1488, 1490 and 1493 ppm in bands 5, 8 and 14 at tt (runs e1_b5, e1_b8, e1_b14, 4.00, 2.99 and 2.04 GHz), 1509 ppm in band 1 at ss_hot and 1452 and 1472 ppm in bands 12 and 29 at ff_cold (runs e2_ss_b1, e2_ff_b12, e2_ff_b29). The header legs replaced the capacitive pair.

**Resistor legs followed the band.** A 1-fin switch in series with a 100 kΩ resistor gave 5.1 ppm in band 5 and 7.1 ppm in band 14 at tt, and 8.2 and 10.5 ppm in bands 1 and 8 at ss_hot (runs r_tt5_100k to r_ss8_100k). A resistor's current follows the header drop linearly, while the header follows it as a transistor, so the share of the pull-up current changes with the edge rate. Every leg is a pmos like the header.

**Long devices on vr act as decoupling capacitors.** One fin of leg at l = 40 nm gives about 93 ppm when all three stages carry it, and longer legs fell only to 15.6 ppm at 600 nm (runs e4_s20n to e4_s600n). Three 600 nm devices in series, with the middle one held off, still moved the ring by 17 ppm when the gates of the outer two were switched, and a single 2 µm device by 19 ppm (runs t3off and t2u). The inverted channel of a long device hangs its gate capacitance on vr, which steadies the header drop during the rising edge. Twins sized from conduction alone therefore moved the mean by up to 67 ppm over the codes (run v1), and twins trimmed to within 4 ppm at tt in the 4 GHz band moved it by up to 20 ppm at ss_hot, 22 ppm at ff_cold and 12 ppm in the 2.0 GHz band at tt (runs v5g and c_tt14 to c_ff29). Every twin is now an exact half-fin copy of its leg, which scales conduction and capacitance alike.

**Idle legs leaked through the decision.** With the gear's select device off, its 22-fin decision device still switched the leakage of the select, and the weakest hold level read 108 ppm against 56 ppm designed (run v1). The gear leg is now driven by a NAND of gear and prop_up, so its gate stays high in both decision states while the gear is off.

**Half-fin twins too large for the smallest step.** With legs in all three stages the smallest leg that can be halved in whole fins gave about 31 ppm, against the 14 ppm of the first strength step. The legs moved into the first stage only, where one fin gives a third as much.

**Equal legs on both sides of the decision.** A trial with an up leg and an equal down leg for each term (run v4) held the mean of bit 2 within 1.1 ppm, but the product legs behind bit 2 moved the mean with bits 0 and 1 by 18 and 15 ppm, and code 4 gave less Kp than code 3 (127.7 against 148.6 ppm). The twins of section 1.1 replaced it.

**Twin of the bit 2 group followed bits 0 and 1.** The first half-fin twin of the bit 2 group kept the selects of bits 0 and 1, which moved the mean by 10.5 and 19.1 ppm with those bits (run v6a). While bit 2 is 0 its twin must stand for the whole group, so every leg of the twin group is held on, and the products get twins of their own behind the group switch for bit 2 at 1 with bit 0 or 1 at 0 (run v6b). The 12-fin group switch then compressed the legs behind it by different amounts in the two cases and left 7.2 ppm, and a 64-fin switch brought every code within 2.2 ppm of code 0 (run v6c).

**First proportional change at ff_cold moved the ring.** The first runs of the present cell (folders dco_first_tt, dco_first_ss_hot and dco_first_ff_cold, made as the runs of section 3 but without the gear pulse in the settling) read the repeated window at ff_cold 9.55 ppm above the first, so the linear drift removal gave mean_shift_ppm = 10.34 against 5.39 as counted. In plain ngspice runs at ff_cold in band 12 that alternated code 0 with the gear, or with codes 4 and 7 (runs f_gear and f_code, ideal code levels), code 0 gave 41.1 ppm in the first window pair and 60.2 to 62.3 ppm in every later one, and its mean rose by 8.5 to 10.5 ppm at the first change and then held within 1.6 ppm. The ring therefore keeps a state from its operating point until the first proportional change, which the bench read as drift. The previous cell showed the same reading at ff_cold (+7.8 ppm in run r1_ff_cold). The node that keeps the state was not found. The bench now switches the gear on and off once while the plates settle, as the loop's acquisition does before it holds, and counts only after that. That raised Kp at code 0 at ff_cold from 55.0 to 59.2 ppm in the 4 GHz band and brought the spread as counted from 5.39 to 2.95 ppm, but the repeated window still reads 6.39 ppm above the first, so mean_shift_ppm reads 6.26 ppm and the row stays missed at ff_cold. Two plain ngspice runs of the ring deck of run dco_w24_ff_cold settled it (runs memexp and memexp2, band 12, fine 435, the bench's windows followed by code 0 up, down, up and down once more). Code 0's up state read 5.7 to 7.3 ppm faster after the windows at codes 4 and 7 and the gear than before them, and its down state within 1.2 ppm of before, so Kp at code 0 rose from 56 to 63 ppm. The two later pairs agreed within 0.9 ppm, so the reading is a step left by the strength windows, not a drift in time, and the linear drift removal turns it into the 6.3 ppm spread. Over codes 0, 4, 7 and the gear the spread read 3.1 ppm (memexp) and 3.0 ppm (memexp2) with code 0 from the first pair, and 2.3 to 3.0 ppm with code 0 from either later pair. Toggling the decision while the gear is on during the settling (memexp2) did not set the state early, so it comes from the hold codes' legs, whose node that keeps it was not found. The next paragraph traces the step to the time step of the count.

**Strength memory at ff_cold was the 2.5 ps step.** The ring deck of run memexp was run again in plain ngspice, saving every node of the first stage's legs, its band and fine plates, vr of all three stages and vbp_ring (runs find1 and find2). Averaged over whole periods, no node in code 0's up state moved by more than 0.03 mV between the first window and the windows after codes 4 and 7, while the ring ran 5.7 and 6.5 ppm faster. The nodes between the select and decision devices (a0, a1, a02 and a12) float only in the down state. There they sat 23 to 39 mV higher after the strength windows, yet the down state moved by only 0.3 ppm. With no held node to force, the same deck was run with other time steps.

The following table gives those runs. The last column applies the bench's drift removal to windows 0 to 8 of the deck.

| Run | Largest step (ps) | reltol | Code 0 up after the windows, two pairs (ppm) | Kp at code 0, first pair and two later pairs (ppm) | mean_shift_ppm (ppm) |
|---|---|---|---|---|---|
| find1 | 2.5 | 1e-4 | +5.66, +6.46 | 56.9, 62.8, 63.5 | 5.78 |
| num4 | 2.49 | 1e-4 | +15.0, +13.6 | 48.4, 63.2, 61.6 | 10.62 |
| num2 | 2.5 | 1e-5 | +13.2, +13.1 | 51.9, 63.5, 63.9 | 11.86 |
| num5 | 2.0 | 1e-4 | +0.45, +0.41 | 62.8, 63.2, 63.3 | 3.07 |
| num3 | 1.25 | 1e-4 | 0.00, -0.01 | 63.3, 63.4, 63.4 | 2.71 |
| num1 | 1.25 | 1e-5 | +0.11, +0.15 | 63.3, 63.2, 63.3 | 2.80 |

With a 1.25 ps step the strength windows leave no step at either tolerance, and code 0 gives the same Kp in every pair, so the ring keeps no state of the strengths before. The step is an error of the integration. At 2.5 ps the ring runs about 220 ppm slow at ff_cold (3.99831 GHz in the first window against 3.99920 GHz at 1.25 ps, runs find1 and num3), and ngspice's step control cuts 7.2 % of the steps below the cap in the first window of run dco_w24_ff_cold and 12.3 to 12.7 % in every later one. The counts before and after the first proportional change therefore carry different parts of that error. At tt the share stays at 4.4 to 4.6 % in every window, and at ss_hot no step is cut. The earlier readings at ff_cold (runs r1_ff_cold, dco_first_ff_cold, f_gear and f_code) were counted with the same 2.5 ps step and are likely the same effect, but they were not rerun. The cell is unchanged.

The dco bench was then copied with only the 4 GHz band's step changed to 1.25 ps and run in plain ngspice at each corner (runs bench_tt_1p25, bench_ss_hot_1p25 and bench_ff_cold_1p25), and its output was read by the bench's own post script. The band table and the 2.0 GHz band are the same transients as in the bench, and every figure of theirs came out equal to the runs dco_w24_CORNER. The following table gives the figures that changed, beside those runs.

| Figure | tt, 1.25 ps | tt, dco_w24 | ss_hot, 1.25 ps | ss_hot, dco_w24 | ff_cold, 1.25 ps | ff_cold, dco_w24 | Limit |
|---|---|---|---|---|---|---|---|
| mean_shift_ppm, drift removed | 2.17 | 2.57 | 3.47 | 4.27 | 2.61 | 6.32 | 5 or less |
| the same as counted (ppm) | 2.09 | 2.75 | 3.70 | 4.60 | 2.71 | 3.07 | |
| drift, repeated window against the first (ppm) | +0.15 | -0.34 | -0.46 | -0.66 | -0.13 | +6.63 | |
| Kp at codes 0, 4 and 7, 4 GHz band (ppm) | 63.9, 145.7, 263.3 | 64.4, 146.5, 263.4 | 68.4, 145.6, 261.3 | 68.1, 145.2, 261.3 | 63.3, 149.2, 268.1 | 56.9, 149.5, 268.6 | |
| Kp with the gear, 4 GHz band (ppm) | 1171.5 | 1170.3 | 1192.3 | 1191.6 | 1149.4 | 1149.7 | 750 or more |
| kp_spread | 1.032 | 1.038 | 1.035 | 1.032 | 1.048 | 1.050 | 1.35 or less |
| fine_lsb_steps | 0.94 | 0.93 | 1.54 | 1.54 | 0.53 | 0.53 | 2 or less |
| phase step 511 to 512, 512 to 511 (ps) | -1.99, -2.08 | -2.41, -2.20 | -4.96, -5.53 | -4.49, -4.56 | -1.03, -0.84 | -0.90, -1.05 | within 0.5 |
| phase step 255 to 256, 256 to 255 (ps) | -0.97, -0.92 | -0.90, -0.77 | -2.83, -2.54 | -3.00, -3.01 | -0.22, -0.30 | -0.25, -0.18 | within 0.5 |
| landing skew of the fine bits (ps) | 3.8 | 4.0 | 3.95 | 3.94 | 4.3 | 4.1 | 5 or less |

With the 1.25 ps step, mean_shift_ppm meets its row at every corner, and Kp at code 0 at ff_cold reads 63.3 ppm instead of 56.9 ppm. The carry steps and the landing skew, which come from the same transient, also move with the step, the carry steps by up to 1 ps at ss_hot, so they too carry an error of the integration at 2.5 ps. The 4 GHz band's transient took 261 s at 1.25 ps against 154 to 171 s at 2.5 ps in the plain runs of the memexp deck at a similar load (runs num3, find1 and find2). The same copies with a 2.0 ps step (runs bench_tt_2p0, bench_ss_hot_2p0 and bench_ff_cold_2p0) took 147 to 171 s for the 4 GHz band's transient, and the memexp deck took 158 s at 2.0 ps against 154 to 171 s at 2.5 ps (runs num5, find1 and find2), so the 2.0 ps step costs about as much as the present one. The following table gives their figures that differ from the runs dco_w24_CORNER.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| mean_shift_ppm, drift removed | 2.55 | 3.77 | 2.86 | 5 or less |
| the same as counted (ppm) | 2.08 | 4.06 | 2.83 | |
| drift, repeated window against the first (ppm) | +0.62 | -0.56 | +0.07 | |
| Kp at codes 0, 4 and 7, 4 GHz band (ppm) | 63.7, 145.5, 263.3 | 67.9, 145.5, 261.7 | 62.8, 148.8, 268.4 | |
| Kp with the gear, 4 GHz band (ppm) | 1171.1 | 1191.5 | 1149.7 | 750 or more |
| kp_spread | 1.030 | 1.034 | 1.045 | 1.35 or less |
| fine_lsb_steps | 0.94 | 1.54 | 0.53 | 2 or less |
| worst carry phase step (ps) | 2.29 | 4.78 | 1.09 | 0.5 or less |
| landing skew of the fine bits (ps) | 3.9 | 4.02 | 4.3 | 5 or less |

A `signoff sim` run of the bench at 2.5 ps on the unchanged cell at ff_cold (run centre_dco_ff_cold) gave every figure of run dco_w24_ff_cold again, with mean_shift_ppm at 6.32 ppm. The bench's 4 GHz band now runs at a 2.0 ps largest step, and at ff_cold it reads 2.86 ppm (run dco_s2_ff_cold), and 3.46 ppm with the wire loads doubled (run dco_s2_ff_cold_w2, against 5.15 ppm at 2.5 ps in run r1_ff_w2). The lock and model benches still count the ring with the loop decks' options and 2.5 ps step, so their presets match the loops they serve, but their counts at ff_cold carry the same error.

**Bench over its time-out on a 2-core machine.** The CI run of commit 19bcf41 on a 2-core machine stopped the dco deck at ss_hot and at one more corner after its 20 minutes (the bench's minutes), so every dco row gave no value there, while the same deck had taken 1048 to 1109 s of analysis time in the local CI run on eight cores. The deck was cut as section 5 gives, to 622 to 765 s at a heavier local load and 669 to 682 s in the local CI run of commit ddaa496. Against the runs dco_new_CORNER, Kp moved by up to 2.7 ppm at codes 0 and 7, by 9.6 ppm (6 %) at code 4 in the 2.0 GHz band at ff_cold and by at most 1.4 ppm at code 4 elsewhere, mean_shift_ppm by at most 0.8 ppm, and the carry steps by up to 1.3 ps at ss_hot, where the carries now fall at other points of the ring's cycle.

**Bench over its CPU.** The first runs took 847 to 872 s of analysis time and the runs dco_new_CORNER 754 to 796 s, against 435 to 500 s for the previous cell. Each window was first made to settle for four periods instead of eight, the 2.0 GHz band runs with a 5 ps step, and its settling takes half the periods; section 5 gives the later savings.

**Bench still over its CPU after the shorter counts.** The sign-off run of commit 393e15c took 568 to 610 s a corner against the plan's 240. Most of it was counting time that the figures did not need. The windows counted 23 edges and settled for four periods because the straight-line placing of the edges scattered them by up to 1.2 fs, and the cubic placing of section 2 cut that to 0.4 fs, so two plus eight periods serve. The slowest bands of the band table ran at up to 200 points a period under the 8 ps cap, and 12 ps brings them to 140. The following cuts were tried and not kept. A 10 ps step in the 2.0 GHz band gave wrong Kp (section 2). A 16 ps cap in the band table ran two slow bands at tt and at ss_hot in 20 to 45 % fewer iterations than 8 ps and moved their periods by up to 2e-3 (plain ngspice runs A, B, sA and sB), but a thirtieth of the period had aborted the slow bands before, so the cap stays at 12 ps. Nodesets on the floating nodes of the legs (a0 to r12 and m2) moved the singular matrix to internal nodes of the devices and left the gmin stepping of every operating point (runs op_a and op_b). Shorter settling in the 4 GHz band leaves at ss_hot a start-up drift that the linear removal does not take out. By the settling curve of that run at ss_hot (45 ppm at period 30, a time constant of 15 periods) it adds 0.15 ppm to mean_shift_ppm at the present 80 periods and 0.6 ppm at 60. Fitting the carry steps over 6 instead of 8.8 periods moved them by up to 0.1 ps in the records of that run, so the carry segments stay at 16 periods. Section 5 gives what is left.

**Carry steps move with the point of the ring's cycle.** The shorter windows moved every carry switch to another point of the ring's cycle, and the four crossings moved by up to 0.3 ps. At ss_hot they went from -0.39, -0.45, -0.41 and +0.01 ps (run dco_h2_ss_hot) to -0.35, -0.16, -0.41 and -0.31 ps (run dcocpu_ss_hot), and at tt from +0.38, +0.34, +0.08 and +0.20 ps to +0.45, +0.47, -0.05 and +0.13 ps. The worst of the four in one run is therefore one draw over the switch instants, and the row's margins (0.03, 0.09 and 0.02 ps at tt, ss_hot and ff_cold) are smaller than the spread between draws. To measure the effect, the 4 GHz part of each deck was run in plain ngspice with every carry switch half a ring period (125 ps) later and every other instant unchanged (runs ph_tt and ph_ss, band 5 at preset 303 and band 1 at preset 392, at a 2.0 ps step). At tt it gave +0.37, +0.35, +0.08 and +0.22 ps, within 0.02 ps of run dco_h2_tt, so half a period moves a crossing there by up to 0.13 ps. At ff_cold (run ph_ff, band 12 at preset 435) it gave +0.41, +0.21, +0.17 and +0.29 ps, within 0.08 ps of run dcocpu_ff_cold. At ss_hot it gave -1.21, -1.07, +0.04 and +0.10 ps, so the 511/512 crossings miss the row by more than twice its limit at that point of the cycle, while the landing skew stayed at 4.41 ps. With the switches a quarter and three quarters of a period later (runs ph_ss_q1 and ph_ss_q3) it gave -0.66, -0.45, -0.02 and -0.20 ps and -0.52, -0.78, -0.29 and +0.10 ps. Of the four switch instants tried at ss_hot, only the bench's own meets the row, and the worst crossing over them is -1.21 ps. The loop switches the fine code at the reference edge, which falls at every point of the ring's cycle, so the row as the bench counts it does not bound the carry step that the loop meets. Counting each crossing at several switch instants would cost about 96 periods at 2.0 ps for every instant.

The following were met on the previous cell. Those about the band and fine banks, the bench and the carries still apply, and those about the strength loads concern the capacitive pair that the header legs replaced.

**Lowest frequency above 2.0 GHz at ff_cold.** With the bias cell in place of the resistive bias, vbp_ring sits at 0 V instead of 0.20 V, the headers drop less, and the ring runs about 10 % faster in its slowest band. The first bench run through the sign-off tool at ff_cold gave fmin_ghz = 2.048 and missed its limit; tt and ss_hot kept their margins (fmin 1.151 and 0.664 GHz, fmax 8.30 and 5.21 GHz). The band capacitors were scaled by 1.12 and the fine capacitors to 1.12 times their effective step, with their switches scaled alike, so the overlap stays and the fine LSB in proportional steps grows by 12 %. The rescaled ring, through `signoff sim` with the bias cell, gives the figures in the following table.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fmin_ghz | 1.040 | 0.599 | 1.853 |
| fmax_ghz | 8.209 | 5.156 | 12.86 |
| overlap_pct | 25.3 | 24.9 | 26.0 |
| fine_lsb_steps | 1.49 | 1.40 | 1.52 |
| 4 GHz band | 5 | 1 | 12 |
| proportional step at prop_str 1, 4 GHz band (ppm) | 133 | 232 | 68 |
| ring power, 4 GHz band (mW) | 7.01 | 4.20 | 11.81 |

The same run failed to find its operating point at ff_cold until the ring nodes were given a mid-rail guess (.nodeset in the bench).

**Slow frequency drift after start-up.** The first ring, started from en, fell by 1.2 % in frequency over its first 20 ns in band 0. Its open band plates floated, and their mean level moved slowly after start-up, which changes the off-state capacitance of the large switches. Bleed resistors from every plate to vdd (2 MΩ for the small loads, 30 ns over C for the large ones) defined the plate level but did not shorten the settling, whose time constant is set by the large band capacitors. The bench now enables the ring at its operating point, where every node sits near mid-rail and every plate near its running level, and starts the ring with a short low pulse on en. That left a drift of 0.3 %.

**Bias node drift.** The remaining 0.3 % came from vbp_ring, whose mean moved by about 10 mV after start-up as the header coupled the virtual supply ripple into it and then relaxed through the bias impedance. A 1 pF capacitor from vbp_ring to vdd in each stage brought the drift down to about 0.03 % over 20 ns.

**Proportional steps biased by the remaining drift.** In the slower bands the step at prop_str 0 fell faster than 1/C and the step at prop_str 3 fell slower, by amounts of opposite sign that fit a drift of about 5e-5 a segment. The drift entered the two steps with opposite signs, because one was taken as a later segment minus an earlier one and the other the other way round. The bench then repeated the first state as a later segment and removed the linear drift from both steps. The present bench keeps the repeat but takes Kp from the counts as they are, and removes the drift only from the mean frequency (section 2).

**Small loads that do not fully switch.** An AC probe at 4 GHz of a 0.1 fF capacitor behind a 1-fin switch, with the 0.15 fF plate wire load, gave 0.100 fF closed and 0.062 fF open, a step of only 0.038 fF. The small capacitors are now sized for their effective step, which makes their steps depend on the wire load. By the same formula, doubling the plate wire load takes up to about a third off the steps of the smallest fine bits and of the proportional loads, which could open missing codes at the carries of the low fine bits. The run with the doubled wire load at ff_cold (section 3) kept fine_lsb_steps at 1.46 and the gear at 1.52 ps. Missing codes at the low carries were not looked for.

**Wire capacitors read as switches.** The first netlist named the wire capacitors W10 and so on, which ngspice reads as current-controlled switches. Every capacitor name now starts with C.

**Last segment out of time.** The next band is one band step slower than the period estimate taken from the previous band, so the fine-1023 segment ran out of periods. Segments have 20 % spare time.

**Mean frequency moved with the strength.** The strength loads sat on the prop_dn side only, so the mean of the two decision states moved with the strength, by 52 ppm from strength 3 to 1 in band 5 at tt. Every strength load now has an up-side twin behind the bit's complement (section 1.1). The first run of the new loads, with 2 MΩ plate bleeds and four periods of settling a window, still gave 5.4 ppm, lowest at strengths 0 and 3. The strength plates settle with a time constant of about 2 ns, so the window after each strength change counted a plate that had not settled. The strength plates now bleed through 500 kΩ and every window settles for eight periods, which gave 0.8 to 1.0 ppm at tt (runs tt4 and tt6).

**Acquisition gear too weak.** Strength 3 gave 0.88 ps a reference period in band 5 at tt. The strength loads were made much larger than the pair step (section 1.1), so that strength 3 gives 3.35 ps at tt and 1.84 ps at ff_cold, with strength 1 kept at 0.51 ps.

**Slow bands aborted with the loop's trtol.** With trtol 100 and a largest step of a thirtieth of the period (10 to 30 ps in the slow bands), ngspice stopped the transients of bands 15 to 31 with "timestep too small" at node xdrv_bias_en.n_m0_d, and the deck still measured the short records. The largest step of the band table is now at most 8 ps, which ran band 31 at tt without a stop, and the deck fails a run whose transient ends before its stop time.

**First band out of time at ss_hot.** The first band has no period estimate, and a guess of 130 ps left its fine-1023 segment at ss_hot (200 ps periods) without enough edges. The measurement failed and left a zero frequency, which also passed the test for the 4 GHz band. The first guess is now 250 ps, and a band with no frequency cannot be chosen.

**Phase step at the fine carries.** Every fine bit was driven by an INVx1, so the heaviest bits landed tens of picoseconds after the lightest (R21 of doc/design_review.rst). With the drivers of section 1.2 the code still steps the phase by up to 1.6 ps at tt and 5.5 ps at ss_hot. With the ten bits driven by ideal simultaneous 10 ps ramps, the four crossings gave -1.2 to -2.1 ps (plain ngspice, tt, band 5), so the drivers are not the cause. Closing fine9 alone (code 0 to 512) gave -1.95 ps and opening it +0.13 ps, and closing fine8 alone gave -1.16 ps. The step also depends on where in the ring's cycle the crossing falls, so the worst of the four crossings moves by up to 0.7 ps between runs that differ only in the preset.

Three changes to fine bits 4 to 9 of the cell were tried in plain ngspice runs of a copy of the bench at tt in band 5, with the code stepped from 511 through 512, 511, 255, 256 and 255, 16 periods apart (runs carry_base and carry_1 to carry_3). The following table gives their phase steps in picoseconds.

| Run | Change to fine bits 4 to 9 | 511 to 512 | 512 to 511 | 255 to 256 | 256 to 255 |
|---|---|---|---|---|---|
| carry_base | none | -1.74 | -1.88 | -0.99 | -0.76 |
| carry_1 | coupling capacitor doubled, an equal capacitor from the plate to vss, plate bled to vss through a quarter of its resistor, fixed load cut by 176 fF to keep the band plan | -3.25 | -3.60 | -1.28 | -1.44 |
| carry_2 | as carry_1, with the switch fins doubled | -2.93 | -2.68 | -1.16 | -1.16 |
| carry_3 | switch fins doubled | -1.29 | -0.04 | -0.66 | -0.40 |

The first change held every open plate within 15 mV of 0 V with a swing of ±0.16 V, so no switch conducted, yet the steps grew. The periods counted across each crossing show where the step comes from. Most of it falls in the one period that holds the crossing (2.2 ps short at 512 to 511 in carry_base, 2.9 ps in carry_1), and the periods after it reach their new length within a few cycles. An opening switch leaves its capacitor at once, while a closing switch must first discharge its plate, so for some tens of picoseconds the bank holds less capacitance than either code. The time constant of a closing switch (its on-resistance times the capacitance on its plate) was four times that of carry_base in carry_1, twice in carry_2 and half in carry_3, and the steps followed it. A fix must therefore open the leaving bits only after the arriving ones have closed (make-before-break edges from fine_drivers, matched to the closing time at every corner), or make the unit that switches at a carry smaller (thermometer-coded upper bits, which changes the cell's ports, the logic and the loop decks). None of the three changes met the limit at tt, so none was run at the other corners, the cell is unchanged and the row stays pending.

Later attempts worked on make-before-break edges from the fine drivers, in plain ngspice runs of a shorter copy of the carry case. It holds the preset for 72 periods at band 5 and steps the code through 511, 512, 511, 255, 256 and 255 as the bench does, with the bench's fits. On the previous kit drivers at tt it gives -1.96, -1.44, -0.80 and -0.86 ps (run carry_b0), against -2.41, -2.20, -0.90 and -0.77 ps in the bench. Moving every switch instant by a third or two thirds of a period changed no step by more than 0.05 ps (runs carry_k3_o85 and carry_k3_o170), so in this copy the steps do not depend on where the crossing falls in the ring's cycle.

The fourth attempt drove the switch gates with ideal 10 ps ramps and delayed the opening ramps by a fixed time, to find the overlap that the carries need. The following table gives the phase steps at tt in picoseconds.

| Run | Opening ramps | 511 to 512 | 512 to 511 | 255 to 256 | 256 to 255 |
|---|---|---|---|---|---|
| carry_i0 | with the closing ramps | -1.69 | -1.29 | -0.77 | -0.81 |
| carry_i_d10 | 10 ps later | -1.14 | -0.66 | -0.45 | -0.49 |
| carry_i_d20 | 20 ps later | -0.59 | -0.08 | -0.16 | -0.15 |
| carry_i_d40 | 40 ps later | +0.75 | +1.27 | +0.45 | +0.50 |

The steps at 511/512 move by about 0.06 ps and those at 255/256 by about 0.03 ps for each picosecond of overlap, and all four cross zero between 21 and 29 ps. The landing skew of such edges would be the overlap itself, so the overlap must come from the shape of the edges rather than from their delay.

The fifth attempt kept the closing ramps at 10 ps and slowed the opening ramps to 40, 80 and 120 ps, with every ramp crossing mid-rail at the same instant (runs carry_i_s40, carry_i_s80 and carry_i_s120). The worst step fell only from 1.76 to 1.37 ps. An AC probe of fine9's capacitor behind its switch at 4 GHz explains it. With the gate at 0.20, 0.25, 0.30 and 0.35 V the load holds 2, 44, 86 and 95 % of its value at tt, and the half-value point lies at 0.25 V at ss_hot and 0.26 V at ff_cold. A switch therefore leaves its capacitor a little below mid-rail, and a linear opening edge moves that instant by only about an eighth of its fall time. An ideal opening edge that fell to 0.30 V in 6 ps, to 0.20 V over the next 60 ps and then to 0 V gave -0.22, +0.27, -0.34 and -0.43 ps with a landing skew of 0.3 ps (run carry_i_h60). The drivers of the later attempts hold the opening edge in that way.

The sixth attempt held the falling edge with a pmos keeper on a delayed copy of the input, against a plain nmos pull-down, so that the gate sat at the ratio of the two until the keeper turned off. The best setting at tt gave +0.08, +0.03, +0.14 and -0.29 ps with a landing skew of 4.6 ps (run carry_m5). At ss_hot it gave -2.42, -2.40, -0.51 and -0.77 ps (run carry_m5_ss), and at ff_cold +0.74, +0.08, +0.43 and +0.17 ps with a landing skew of 10.7 ps (run carry_m5_ff). The ratio of a pmos to an nmos moves with the corner, so the held level fell to 0.20 to 0.25 V at ss_hot, below the switch threshold, and rose to near mid-rail at ff_cold.

The seventh attempt stopped the fall with a diode-connected nmos in series with the pull-down and kept the pmos keeper (runs carry_d1, carry_d1_ss and carry_d1_ff). Through `signoff sim`, with the wire loads on the driver's own nodes, it gave +0.62, +0.11, +0.57 and -0.31 ps with a landing skew of 4.7 ps at tt, and -0.90, -0.98, -0.02 and -1.00 ps with a landing skew of 6.24 ps at ss_hot, which misses the skew row. The held level at ss_hot was 0.25 to 0.27 V, at the switch threshold, and the custom rising edges landed 6 ps before those of the kit inverters on bits 0 to 3.

The eighth attempt, the present drivers of section 1.4, replaced the pmos keeper with an nmos keeper from vdd. The held level then reads 0.33, 0.31 and 0.35 V at tt, ss_hot and ff_cold, and the pull-ups were made weaker to land with the kit inverters at ss_hot. Each bit's hold was set in plain ngspice runs of the shorter copy at tt and ss_hot together (runs carry_e7, carry_e7_ss and carry_e7_ff), which gave the following steps in picoseconds.

| Corner | 511 to 512 | 512 to 511 | 255 to 256 | 256 to 255 | Landing skew |
|---|---|---|---|---|---|
| tt | +0.71 | +0.52 | -0.06 | +0.25 | 3.6 |
| ss_hot | -0.68 | -0.46 | +0.02 | +0.20 | 4.6 |
| ff_cold | +0.63 | +0.18 | +0.20 | +0.40 | 2.9 |

The crossings of 255/256 meet the limit at every corner, while those of 511/512 differ by about 1.4 ps between tt and ss_hot, and their holds were set to centre them. Ideal gate ramps show why (runs carry_i_d20_ss and carry_i_d40_ss). At ss_hot the 511/512 crossings need 37 to 42 ps of overlap against 21 to 29 ps at tt, 1.45 to 1.75 times as much, while the 255/256 crossings need about 1.15 times as much and the timer slows by 1.3 times. A stronger pull-up on fine9 narrowed the spread to 1.34 ps but raised the landing skew at ss_hot to 5.7 ps (runs carry_e4 and carry_e4_ss), and a second, delayed pull-up on fine9 narrowed it to 1.26 ps with a landing skew of 6.6 ps (runs carry_e5 and carry_e5_ss). One timer setting in the same family (run carry_e3_ff) failed the operating point at ff_cold with a singular matrix at the driver outputs, and the 10 MΩ stack bleeds of section 1.4 removed it. With them the operating points of all 32 bands at fine code 0, and of bands 1, 5 and 12 at eight codes from 255 to 1023, converged at the three corners.

Through `signoff sim` the same drivers gave +0.50, +0.40, +0.09 and +0.28 ps at tt, -0.08, -0.10, -0.40 and +0.02 ps at ss_hot and +0.60, +0.18, +0.23 and +0.38 ps at ff_cold (runs mbb_e7_tt, mbb_e7_ss_hot and mbb_e7_ff_cold), so the bench and the shorter copy differ by 0.2 to 0.6 ps. The holds of fine9 and fine8 were then cut from ld = 292 and 410 nm to 285 and 370 nm, which moved the copy by -0.20 ps at tt and -0.30 ps at ss_hot on the 511 to 512 crossing (runs carry_e8 and carry_e8_ss). Section 3 gives the bench figures of that setting. It meets the row at the three corners, with 0.33, 0.45 and 0.48 ps at tt, ss_hot and ff_cold, so the margins at ss_hot and ff_cold are smaller than the 0.2 to 0.6 ps by which the bench and the shorter copy differ. A hold that tracks the switches of the 511/512 carries over the corners, or thermometer-coded upper bits, would widen them.

**Ring slowing in the loop run.** The first whole-transistor lock runs drifted away from the reference with every decision asking for a faster ring. Counts of one held state repeated over 90 ns (plain ngspice from the loop bench's operating point, band 5, fine 186, strength 1) showed the ring slowing by about 100 ppm with a time constant of about 34 ns, the R·C of the band bleeds and of the upper fine bleeds (30 ns over C, as above). The presets were counted in the first 60 ns and the loop ran for 280 ns, so the loop met a ring about 100 ppm slower than its preset, more than half of the acquisition step. Every bleed whose R·C exceeded 3.4 ns was cut to 3.4 ns over C (the band bleeds and fine bits 4 to 9); the same counts then moved by 85 ppm in the first 16 ns and by under 6 ppm after it, and the closed-loop bench counts from 16 ns on. The open plates still float at the ring frequency (ωRC above 80), and the static shift that the lower bleeds bring (band 5 at tt moved from 3.994 to 4.060 GHz at fine 186) is taken up by the fine preset. The rows of the dco bench were rerun with the new bleeds (section 3).

**Landing skew of the first drivers.** The first sizing, with INVx6 and INVx3 on fine9 and fine8, left a landing skew of 5.9 ps at tt (run tt5), because a falling output of a heavy bit trails the rising outputs of the light bits by 4 to 6 ps. INVx8 and INVx4 brought it to 3.9 ps.

**Strength spread at ss_hot read from start-up settling.** With the faster plate bleeds the bench read a spread of 17.7 ppm at ss_hot and a drift of -34 ppm. A plain ngspice run of the same deck holding one state for 150 ns at ss_hot in band 1 (run drift_ss) found no slow drift. The ring fell by 158 ppm with a time constant of about 4.7 ns and then held within 0.2 ppm from 25 ns to 150 ns, while the open band and fine plates rose from about 0.647 V just after the start to their running level of 0.653 V. The windows started at 5 ns, so the first ones counted the settling, and the linear removal spread its exponential over every window. The measured curve alone gives a spread of 17.6 ppm in the bench's windows, so the reading was not a shift of the mean with the strength. The bench now leaves the first 60 periods uncounted, which the same curve puts at about 1 ppm, and reads 1.9 ppm at ss_hot (run r2_ss_hot). The settling had also raised Kp at strength 0, which is counted first, by 3 % at tt and 23 % at ss_hot.

**Strength spread at ff_cold.** At ff_cold the repeated window reads 7.8 ppm above the first (run r1_ff_cold), and 10.9 ppm with the wire loads doubled, where the spread then reads 5.15 ppm and misses its limit (run r1_ff_w2). A held state over 110 ns at ff_cold (plain ngspice, runs drift_ff_n and drift_ff_w2) fell by 21 ppm in its first 35 ns and then held within 0.5 ppm, so at ff_cold the first windows still count part of the start-up settling, but that settling has the opposite sign to the reading. The node between the select and decision switches of a stacked strength load floats when both are open and can hold its last level through the run at -40 °C, so the ring may remember the strength windows before the repeat. Bleeding each such node to vdd through 500 kΩ (runs r3_tt and r3_ss_hot) left the drift at tt and ss_hot where it was and moved Kp at strength 0 from 76.0 to 65.4 ppm at tt and from 136.4 to 109.9 ppm at ss_hot, which raised fine_lsb_steps to 2.00 and 2.10. The bleeds were removed, and the cause of the reading at ff_cold is not found. A later first window would cost about 40 CPU-s a corner.

**Bench cost.** The bench takes 435 to 500 CPU-s a corner (section 5) against the plan's 240, and no arrangement of the present rows meets that aim. It was 13 CPU-minutes before, with six short segments in every band. The present bench counts each band once for its range and only the 4 GHz band for Kp.

**Acquisition gear too weak at ff_cold.** A loop that always decides one way moves its phase by half of Kp times the reference period, since each held state is Kp/2 from the mean. At ff_cold strength 3 gave 457 ppm, 0.91 ps a period, and the settling run of the lock bench (behavioural DCO and divider fitted at ff_cold, run split_ff_cold) came down from 29.9 ps only to 12.5 ps by the start of its hold window, with every decision one way. The strength-1 loads (C43, C45) were raised from 0.55 to 0.80 fF and the down pair (C41) from 0.759 to 1.00 fF, each with 3 fins in place of 2, so that the step at strength 3 grows by about 1.45 times while strengths 0 and 1 stay near their values. Strength 3 now gives 673 ppm (1.35 ps a period) at ff_cold, 1214 ppm at tt and 2055 ppm at ss_hot (section 3.1). The first trial with the down pair at 0.96 fF left strength 1 at 100 ppm at tt and the fine LSB at 2.42 steps, so the pair was raised again.

**Stopped ring low with the bias off.** With only the first stage gated, the stopped ring held out of stage 1 high and out of stage 2 low, and stage 3 could pull dco_clk up only through its header, which the bias holds off while bias_en is low. In the sequencer's first state, which holds bias_en and ring_en low, dco_clk then settled where the off header and the off pull-down's leakage meet: 0.315, 0.299 and 0.332 V at tt, ss at 0.665 V with +15 % passives and ff_cold, all at -40 °C, 24 ns after a power-up from 0 V (switch_power_up bench on commit 34054ee, run folder old_rows4), below the buffer's threshold. A clock switch that powered up with its DCO-side latches set then never cleared them, so ref_selected never rose and the sequencer never left its first state; the row switch_power_up failed at all five of its six runs that finished, those at 125 °C with dco_clk still at 0.31 to 0.33 V at the end of the run, and the sixth (ff at 125 °C) stopped with a time step too small. The fix gates the existing 4-fin pull-up of stage 3 with en (the new port stop_n of dco_stage_plain), so the stopped ring drives dco_clk high without the bias, while stage 3's foot stays on and the running ring is unchanged (section 1; clock switch notes, section 3.6).
