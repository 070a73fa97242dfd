# Ring DCO and buffer: design notes

## 1. Design

The DCO is a three-stage ring of identical dco_stage cells (spice/dco.sp). Each stage is an inverter of 800 + 800 fins at l = 40 nm, fed from its own pmos header (1600 fins, gate on vbp_ring), and loaded by a fixed 350 fF capacitor, the 5-bit band bank, the 10-bit fine bank and the proportional loads. Every switched load is an ideal capacitor from the stage output to a plate node, with an nmos switch from the plate to vss. A code bit at 1 closes the switch and adds capacitance, so a larger code gives a lower frequency. Every open plate is held at vdd through a bleed resistor, and vbp_ring is decoupled to vdd by 1 pF in each stage. Only the first stage is gated by en, so en = 0 stops the ring with unequal node levels (out of stage 1 held high) and a restart never falls into the symmetric mode.

The band bank is binary in capacitor value (125 fF to 2.0 pF), and its switch fins scale with the capacitor so that Ron·C stays near 4 ps. The switches use l = 20 nm, which halves the fins needed for a given on-resistance. The plate of every fine and proportional capacitor carries its own 0.15 fF wire load, which is comparable to the smallest capacitors, so an open switch removes only part of such a capacitor. Those capacitors are sized for the step they give (C²/(C + C_plate)) rather than for their value, which keeps the fine bank binary in effective capacitance at the nominal wire load.

### 1.1 Proportional loads

prop_up closes a 0.185 fF load and prop_dn a 0.759 fF load, so both switches move on every decision and their gate kicks partly cancel. Each strength bit has a pair of equal stacked loads, one on each side of the decision. The down-side load sits behind a select switch on the strength bit and the decision switch on prop_dn. The up-side load sits behind a select switch on the bit's complement, made by a small inverter inside the stage, and the decision switch on prop_up. A strength bit at 1 therefore adds its load to the down state and removes its twin from the up state. The step grows by twice the load's effective capacitance, and the mean of the two states does not move, because every open and closed configuration of the two stacks appears once at either value of the bit.

With D the net pair step and S0, S1 the effective steps of the two stacked loads, the step at strength (b1, b0) is D − S0 − S1 + 2·(b0·S0 + b1·S1). The steps are unequal by design: strength 1 is the hold setting near 0.5 ps a reference period, strength 0 sits a little below it for the fastest bands, and strengths 2 and 3 are the acquisition gear. Each strength plate bleeds to vdd through 500 kΩ, so a plate that a strength change leaves open settles within about eight ring periods.

The following table lists the proportional loads of one stage.

| Load | Capacitor | Switches (fins, l = 20 nm) | Closed when |
|---|---|---|---|
| up pair (C40) | 0.185 fF | 1 | prop_up |
| down pair (C41) | 0.759 fF | 2 | prop_dn |
| bit 0, down (C42) | 0.081 fF | 1 + 1 | prop_str0 and prop_dn |
| bit 1, down (C43) | 0.550 fF | 2 + 2 | prop_str1 and prop_dn |
| bit 0, up (C44) | 0.081 fF | 1 + 1 | not prop_str0 and prop_up |
| bit 1, up (C45) | 0.550 fF | 2 + 2 | not prop_str1 and prop_up |

### 1.2 Fine code drivers

The fine bits are driven by spice/fine_drivers.sp, whose inputs are the complements of the bits. Each bit has one kit inverter sized to the gates it drives (the bit's switch in all three stages), so that every bit crosses mid-rail within a few picoseconds of the others and a major carry does not pass through a wrong code. The four lightest bits would still land about 3 ps early, so each also drives the input of one small kit inverter as a balance load. Every output carries its wire load. The loop (spice/logic_io.sp) and the dco testbench use the same subcircuit.

The following table lists the driver of each bit.

| Bit | Switch fins, three stages | Driver | Balance load |
|---|---|---|---|
| fine9 | 348 | INVx8 | |
| fine8 | 174 | INVx4 | |
| fine7 | 87 | INVx2 | |
| fine6 | 45 | INVx1 | |
| fine5 | 24 | INVxp67 | |
| fine4 | 9 | INVxp33 | |
| fine3 | 6 | INVxp33 | INVxp33 |
| fine2 .. fine0 | 3 | INVxp33 | INVxp67 |

### 1.3 Buffer and ports

The buffer (dco_buf) is a 6-fin inverter on the ring node followed by two 12-fin inverters, one for to_mmd and one for to_switch, all at l = 40 nm.

The following table lists the ports of dco_stage in netlist order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| vbp_ring | in | header gate bias from the bias cell |
| en | in | 0 holds out high and stops the ring (stage 1 only, tied to vdd in stages 2 and 3) |
| in | in | ring input |
| band4 .. band0 | in | band code, 1 adds capacitance |
| fine9 .. fine0 | in | fine code, 1 adds capacitance |
| prop_up | in | 1 adds the up pair load and the up loads of the strength bits at 0 |
| prop_dn | in | 1 adds the down pair load and the down loads of the strength bits at 1 |
| prop_str1, prop_str0 | in | proportional strength, 0 is the weakest |
| out | out | ring output |

## 2. Testbench

The testbench benches/dco.sp runs the ring with the bias cell, the buffer with its divider and switch loads, and kit inverters on every code input (the fine bits through fine_drivers). Each transient starts at the operating point with a short low pulse on en, so every node and open plate starts near its running mean. The post script benches/dco_post.py reads the edge records and the schedule that the deck writes.

The band table runs each of the 32 bands from its own operating point, with fine code 0 and then 1023, and counts two periods of each after one period of settling. It uses the loop's options with the largest step at a fiftieth of the period, from 2.5 ps up to 8 ps, since the table needs only a part in 1e3. The 4 GHz band is the one whose fine range holds 3.996 GHz nearest its middle.

The 4 GHz band then runs once more with the loop's options (spice/loop_options.sp) and a 2.5 ps largest step, at the fine code that puts the ring nearest 3.996 GHz (taken as linear in capacitance across the band). Eight windows hold prop_up and prop_dn at each strength, in the order up and down at 0, down and up at 1, up and down at 2, down and up at 3. Each window settles for eight periods and counts at least 41 rising edges. Kp at each strength is parterre.measure.proportional_step of the up and down windows, with 40 periods as its minimum. A ninth, shorter window repeats the first state, and its difference from the first is printed as the drift. The mean of f_up and f_down at each strength is printed as counted and with that drift taken out linearly. Kp of the other bands is scaled from the 4 GHz band by frequency, because the proportional loads are fixed capacitors, and only the band table marks it so.

The carry case follows in the same transient. The driver inputs step the code through 511, 512, 511, 255, 256 and 255, 16 periods apart, each on a 10 ps edge. For each of the four judged crossings a line is fitted to the edge times over the last 55 % of the segment before it and one over the last 55 % of the segment after it. Their difference in cycles at the input edge, times the new period, is the phase step (positive when the edges after the crossing come late). The delay of every moving bit to mid-rail is also printed, and their spread is the landing skew.

## 3. Results

Every figure in this section comes from the schematic (pre-layout), from `signoff sim` runs of the dco bench at one corner each, with the project's cells and the bench as in the sign-off configuration (runs tt6, ss6 and ff6).

The following table gives the figures at each corner.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| fmax_ghz (band 0, fine 0) | 8.173 | 5.143 | 12.80 | 4.0 or more |
| fmin_ghz (band 31, fine 1023) | 1.040 | 0.600 | 1.854 | 2.0 or less |
| overlap_pct, least over adjacent bands | 25.5 | 25.2 | 26.0 | 15 or more |
| fine_lsb_steps, each band at its strength | 1.68 | 1.66 | 1.75 | 2 or less |
| 4 GHz band, preset fine code | 5, 177 | 1, 273 | 12, 305 | |
| fine LSB in the 4 GHz band (ppm) | 135.6 | 222.3 | 78.3 | |
| Kp at strength 0 (ppm) | 78.8 | 142.5 | 41.7 | |
| Kp at strength 1 (ppm) | 126.8 | 230.4 | 71.2 | 120 ± 20 % at tt |
| Kp at strength 2 (ppm) | 788.4 | 1330 | 435.9 | |
| Kp at strength 3 (ppm) | 836.8 | 1421 | 458.9 | 375 or more |
| phase a reference period at strength 3 (ps) | 3.35 | 5.69 | 1.84 | 1.5 or more |
| hold strength (Kp nearest 1.2e-4) and its phase (ps) | 1, 0.51 | 0, 0.57 | 1, 0.28 | |
| spread of the mean frequency over the strengths, drift removed (ppm) | 1.00 | 1.68 | 2.79 | under 5 |
| the same as counted (ppm) | 0.92 | 6.47 | 8.98 | |
| drift, repeated window against the first (ppm) | -1.35 | -8.95 | +10.9 | |
| phase step 511 to 512 (ps) | -1.82 | -4.52 | -0.58 | within 0.5 |
| phase step 512 to 511 (ps) | -0.51 | -4.17 | -0.97 | within 0.5 |
| phase step 255 to 256 (ps) | -1.05 | -2.40 | -0.51 | within 0.5 |
| phase step 256 to 255 (ps) | -1.04 | -2.09 | -0.24 | within 0.5 |
| landing skew of the fine bits (ps) | 3.9 | 3.8 | 3.9 | 5 or less |
| ring power in the 4 GHz band (mW) | 7.03 | 4.23 | 11.85 | |

The range rows hold with the same margins as before the proportional loads changed (7.3 % at the low end at ff_cold, 29 % at the high end at ss_hot). The bands that run above the 4 GHz band hold at strength 0 and set the worst fine_lsb_steps (band 3 at tt).

The gear reaches 1.5 ps a reference period at all three corners. The hold setting gives 0.51 ps at tt. At ss_hot strength 0 gives 0.57 ps, but at ff_cold the nearest setting gives only 0.28 ps, because the relative step of a fixed capacitor falls with the slower band that the fast corner needs. Holding Kp within 20 % at every corner needs the strength chosen per corner from a finer bank, which is not built.

At ss_hot and ff_cold the repeated window differs from the first by 9 and 11 ppm, which is slow settling after start-up in the bands that those corners use. Kp alternates the order of its two windows, so a linear drift moves each strength's Kp by about 1 ppm. The drift is not linear, though. Two runs of the same ring at ff_cold (ff4, with the first fine drivers, and ff6) gave Kp 2 and 6 ppm apart at strengths 0 and 1, and that is the uncertainty of the ff_cold Kp figures. At tt the drift is 1.4 ppm and the two runs agree within 0.2 ppm.

The phase step at the fine carries is not met at any corner. Section 6 gives its cause.

The table above was made before the plate bleeds were made faster (section 6, ring slowing in the loop run). The bench was run again at each corner with the faster bleeds (`signoff sim`, runs dco3, dco3_ss and dco3_ff), and the sign-off run of the release repeats it. The following table gives the rerun.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| fmax_ghz | 8.340 | 5.281 | 12.99 | 4.0 or more |
| fmin_ghz | 1.040 | 0.600 | 1.854 | 2.0 or less |
| overlap_pct | 25.5 | 25.3 | 26.1 | 15 or more |
| fine_lsb_steps | 1.70 | 1.43 | 1.59 | 2 or less |
| 4 GHz band, preset fine code | 5, 291 | 1, 383 | 12, 419 | |
| Kp at strengths 0 to 3 (ppm) | 78.4, 125.0, 778, 827 | 168, 225, 1307, 1396 | 46.0, 67.9, 432, 456 | |
| phase a reference period at strength 3 (ps) | 3.31 | 5.59 | 1.82 | 1.5 or more |
| spread of the mean frequency over the strengths, drift removed (ppm) | 1.08 | 17.7 | 2.92 | under 5 |
| drift, repeated window against the first (ppm) | -1.6 | -34.0 | -2.5 | |
| worst phase step at the carries (ps) | 2.26 | 5.07 | 1.11 | 0.5 or less |
| landing skew of the fine bits (ps) | 4.0 | 4.0 | 4.1 | 5 or less |

The faster bleeds raise the open-plate residue slightly, so every band runs a little faster (band 5 at tt by about 1.6 %), and the fine preset in the 4 GHz band moves up. At ss_hot the ring drifted by -34 ppm over the 140 ns of the 4 GHz run, against -9 ppm before, and the strength spread read 17.7 ppm with the linear drift removed. The cause of that drift at ss_hot was not found, and the spread was not separated from a real shift of the mean, so the row stays pending at ss_hot.

With the wire loads doubled (`--at wire_cap=0.3e-15`) at ff_cold, the corner nearest a range limit, the run ff_w2 gave fmin_ghz = 1.853, fmax_ghz = 12.74, overlap_pct = 25.5 and fine_lsb_steps = 1.46. Strength 3 then gives 1.52 ps a reference period, just above 1.5 ps, and the mean spread is 2.0 ppm with the drift removed. That run, and the supply runs of section 4, used the first fine drivers (INVx6 and INVx3 on fine9 and fine8), which hold static codes outside the carry case.

## 4. Supply sensitivity

At tt, band 5 (the 4 GHz band at 0.70 V) runs at 4.099 GHz with fine code 0 and at 3.568 GHz with code 1023. The band table of the same bench at 0.665 V (run tt_v665, `--at vdd=0.665`) puts it 8.35 % and 8.38 % lower, and at 0.735 V (run tt_v735) 8.06 % and 8.08 % higher. The ring therefore moves by about 1.6 % for each percent of supply, and a 5 % supply step moves it by about 0.6 of the band's fine range (13.9 %). At 0.665 V the 4 GHz band is band 4. The bias cell sets the header gate at 0 V, so nothing in the ring rejects the supply.

## 5. Simulation cost

The bench took about 430 CPU-s at tt, 470 at ss_hot and 390 at ff_cold (runs tt6, ss6 and ff6), read from the process every 5 s while about eight simulations shared the eight cores. About half is the band table (32 operating points and about 12 periods each) and half the 4 GHz band run (140 ns at 2.5 ps). That misses the aim of 240 CPU-s a corner by about a factor of two. The per-step cost is set by the 199 BSIM-CMG instances of the deck (102 in the ring, 50 in the fine drivers), which take about 1.2 ms an iteration.

A count of 40 periods for each band and strength, with the same settling, would need about 6.6 µs of simulated time at the 2.5 ps step, about 3.7 CPU-hours a corner, which misses the aim by about 55 times. The bench therefore measures Kp at every strength in the 4 GHz band only and scales it to the other bands.

## 6. Design failures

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

**Phase step at the fine carries (not met).** Every fine bit was driven by an INVx1, so the heaviest bits landed tens of picoseconds after the lightest (R21 of doc/design_review.rst). With the drivers of section 1.2 the code still steps the phase by up to 1.8 ps at tt and 4.5 ps at ss_hot. Plain ngspice runs of a copy of the bench at tt in band 5 located the cause. With the ten bits driven by ideal simultaneous 10 ps ramps, the four crossings gave -1.2 to -2.1 ps, so the drivers are not the cause. Closing fine9 alone (code 0 to 512) gave -1.95 ps and opening it +0.13 ps, and closing fine8 alone gave -1.16 ps. An open plate sits near 0.66 V (bled to vdd, and swinging with the ring node), and a closing switch pulls it to vss within a few picoseconds, which pushes its charge into the ring nodes. Bleeding the fine plates to vss changed the steps by at most 40 %, because the off switch conducts on the plate's negative swing and pumps the plate up again. A fix must keep the open plates near 0 V without that conduction, or spread the closing over several periods, or make the unit that switches at a carry smaller (thermometer-coded upper bits). None is built, and the row stays pending.

**Ring slowing in the loop run.** The first whole-transistor lock runs drifted away from the reference with every decision asking for a faster ring. Counts of one held state repeated over 90 ns (plain ngspice from the loop bench's operating point, band 5, fine 186, strength 1) showed the ring slowing by about 100 ppm with a time constant of about 34 ns, the R·C of the band bleeds and of the upper fine bleeds (30 ns over C, as above). The presets were counted in the first 60 ns and the loop ran for 280 ns, so the loop met a ring about 100 ppm slower than its preset, more than half of the acquisition step. Every bleed whose R·C exceeded 3.4 ns was cut to 3.4 ns over C (the band bleeds and fine bits 4 to 9); the same counts then moved by 85 ppm in the first 16 ns and by under 6 ppm after it, and the closed-loop bench counts from 16 ns on. The open plates still float at the ring frequency (ωRC above 80), and the static shift that the lower bleeds bring (band 5 at tt moved from 3.994 to 4.060 GHz at fine 186) is taken up by the fine preset. The rows of the dco bench were rerun with the new bleeds (section 3).

**Landing skew of the first drivers.** The first sizing, with INVx6 and INVx3 on fine9 and fine8, left a landing skew of 5.9 ps at tt (run tt5), because a falling output of a heavy bit trails the rising outputs of the light bits by 4 to 6 ps. INVx8 and INVx4 brought it to 3.9 ps.

**Bench cost.** The bench takes 390 to 470 CPU-s a corner (section 5), against an aim of 240. It was 13 CPU-minutes before, with six short segments in every band. The present bench counts each band once for its range and only the 4 GHz band for Kp.
