# Ring DCO and buffer: design notes

## 1. Design

The DCO is a three-stage ring of identical dco_stage cells (spice/dco.sp). Each stage is an inverter of 800 + 800 fins at l = 40 nm, fed from its own pmos header (1600 fins, gate on vbp_ring), and loaded by a fixed 350 fF capacitor, the 5-bit band bank, the 10-bit fine bank and the proportional pair. Every switched load is an ideal capacitor from the stage output to a plate node, with an nmos switch from the plate to vss. A code bit at 1 closes the switch and adds capacitance, so a larger code gives a lower frequency. Every open plate is held at vdd through a bleed resistor, and vbp_ring is decoupled to vdd by 1 pF in each stage.

The band bank is binary in capacitor value (112 fF to 1.79 pF), and its switch fins scale with the capacitor so that Ron·C stays near 4 ps. The switches use l = 20 nm, which halves the fins needed for a given on-resistance. The plate of every fine and proportional capacitor carries its own 0.15 fF wire load, which is comparable to the smallest capacitors (0.12 to 0.75 fF), so an open switch removes only part of such a capacitor. Those capacitors are sized for the step they give (C²/(C + C_plate)) rather than for their value, which keeps the fine bank binary in effective capacitance at the nominal wire load.

The proportional pair has one load removed by prop_up and a larger one added by prop_dn, so both switches move on every decision and their gate kicks into the ring partly cancel. Two further loads, stacked behind the prop_str0 and prop_str1 switches, add one and two units to the step. Only the first stage is gated by en, so en = 0 stops the ring with unequal node levels (out of stage 1 held high) and a restart never falls into the symmetric mode.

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
| prop_up | in | 1 removes the pair's up load |
| prop_dn | in | 1 adds the pair's down load and the selected strength loads |
| prop_str1, prop_str0 | in | proportional strength, 0 is the weakest |
| out | out | ring output |

The ring was sized for vbp_ring at 0.20 V. The bias cell now drives vbp_ring to 0 V when enabled, so the header is further on than it was sized for and the ring runs a little faster (section 2).

## 2. Results

Every figure in this section comes from the schematic (pre-layout). The table below was made with the netlists of xschem/cells and the bench benches/dco.sp, run by plain ngspice with a header that sets the model card, temperature and parameters of each corner, with a resistive bias in place of the bias cell (vbp_ring at 0.20 V) and the default reltol of ngspice.

The figures of the ring as it now stands, through the sign-off tool with the bias cell, are in section 5 under the lowest-frequency failure.

The bench steps every band through fine code 0 and 1023 and through prop_up and prop_dn at prop_str 0 and 3. The steps at prop_str 1 and 2 are interpolated between the two, because the strength loads add linearly. The 4 GHz band is the one whose fine range holds 3.996 GHz nearest its middle.

The following table gives the figures of the bench at each corner.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| fmax_ghz (band 0, fine 0) | 7.441 | 4.700 | 11.83 | 4.0 or more |
| fmin_ghz (band 31, fine 1023) | 1.026 | 0.597 | 1.849 | 2.0 or less |
| overlap_pct, least over adjacent bands | 25.6 | 25.2 | 26.2 | 15 or more |
| fine_lsb_steps, at each band's strength | 1.29 | 1.29 | 1.26 | 2 or less |
| 4 GHz band | 4 | 0 | 11 | |
| fine LSB in the 4 GHz band (ppm) | 132 | 207 | 77 | |
| proportional step, prop_str 0 (ppm) | 102 | 181 | 47 | |
| proportional step, prop_str 1 (ppm) | 155 | 271 | 75 | about 120 at tt |
| fine LSB over the prop_str 0 step, 4 GHz band | 1.29 | 1.14 | 1.65 | |
| bands with no resolved prop_str 0 step | 8 | 1 | 3 | |
| ring power in the 4 GHz band (mW) | 6.26 | 3.74 | 10.70 | about 8 at tt |

The range is set by the low end at ff_cold (7.6 % below 2.0 GHz) and by the high end at ss_hot (17.5 % above 4.0 GHz). The doubled wire load has not been run. It adds little to the ring nodes, which carry about 1 pF, but it shrinks the steps of the small fine and proportional loads.

At tt the step at prop_str 1 is 155 ppm, about 30 % above the 120 ppm target. Scaling the net pair load and both strength loads by 0.78 would bring it to the target and raise the worst fine LSB to about 1.65 steps, but that change has not been run. In the slowest bands the prop_str 0 step is within the measurement noise (about 2e-5 of the frequency) of zero, so those bands must use a higher strength, which they do in the table of the bench.

The ring draws the same power in every band, because its frequency scales as the inverse of its load. The header drop at the 4 GHz band is 32 mV at tt, 33 mV at ss_hot and 31 mV at ff_cold. The buffer draws 28 µW at tt and gives 20 to 80 % edges of 9.4 ps (to_mmd, rising) and 9.7 ps (to_switch, falling) into 3 fF and 4 fF, and 13.3 ps at ss_hot.

## 3. Supply sensitivity

At tt, band 13 with fine code 1023 runs at 1.997 GHz with vdd = 0.70 V and at 2.183 GHz with vdd = 0.735 V, a rise of 9.3 %. The fine range of band 13 is 8.0 % of its frequency, so a 5 % supply step moves the frequency by 1.16 fine ranges and cannot be followed by the fine bank alone. The stand-in bias moved vbp_ring from 0.200 to 0.210 V with the supply, and a bias cell that holds vdd - vbp_ring constant would give a larger shift. These runs were single 20 ns transients (fine code driven by one kit inverter) in the private run folder.

## 4. Simulation cost

The following table gives the CPU time of each run. The machine was shared with five other simulation jobs, so the times are high by an unknown factor.

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| dco bench, 32 bands (s) | 764 | 720 | 777 |
| free-running DCO with buffer, drivers and bias, 20 ns at the 4 GHz band (s) | 23.5 | 22.2 | 20.8 |

The 20 ns slice takes steps of a sixtieth of a period and contains 78 ring devices, 6 buffer devices and 12 kit inverters.

## 5. Design failures

**Lowest frequency above 2.0 GHz at ff_cold.** With the bias cell in place of the resistive bias, vbp_ring sits at 0 V instead of 0.20 V, the headers drop less, and the ring runs about 10 % faster in its slowest band. The first bench run through the sign-off tool at ff_cold gave fmin_ghz = 2.048 and missed its limit; tt and ss_hot kept their margins (fmin 1.151 and 0.664 GHz, fmax 8.30 and 5.21 GHz). The band capacitors were scaled by 1.12 and the fine capacitors to 1.12 times their effective step, with their switches scaled alike, so the overlap stays and the fine LSB in proportional steps grows by 12 %. The rescaled ring, through `signoff sim` with the bias cell, gives the figures in the following table.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fmin_ghz | 1.040 | 0.599 | 1.853 |
| fmax_ghz | 8.209 | 5.156 | 12.86 |
| overlap_pct | 25.3 | 24.9 | 26.0 |
| fine_lsb_steps | 1.49 | 1.40 | 1.52 |
| 4 GHz band | 5 | 1 | 12 |
| proportional step at prop_str 1, 4 GHz band (ppm) | 133 | 232 | 68 |
| ring power, 4 GHz band (mW) | 7.01 | 4.20 | 11.81 | The same run failed to find its operating point at ff_cold until the ring nodes were given a mid-rail guess (.nodeset in the bench).

**Slow frequency drift after start-up.** The first ring, started from en, fell by 1.2 % in frequency over its first 20 ns in band 0. Its open band plates floated, and their mean level moved slowly after start-up, which changes the off-state capacitance of the large switches. Bleed resistors from every plate to vdd (2 MΩ for the small loads, 30 ns over C for the large ones) defined the plate level but did not shorten the settling, whose time constant is set by the large band capacitors. The bench now enables the ring at its operating point, where every node sits near mid-rail and every plate near its running level, and starts the ring with a short low pulse on en. That left a drift of 0.3 %.

**Bias node drift.** The remaining 0.3 % came from vbp_ring, whose mean moved by about 10 mV after start-up as the header coupled the virtual supply ripple into it and then relaxed through the bias impedance. A 1 pF capacitor from vbp_ring to vdd in each stage brought the drift down to about 0.03 % over 20 ns.

**Proportional steps biased by the remaining drift.** In the slower bands the step at prop_str 0 fell faster than 1/C and the step at prop_str 3 fell slower, by amounts of opposite sign that fit a drift of about 5e-5 a segment. The drift entered the two steps with opposite signs, because one was taken as a later segment minus an earlier one and the other the other way round. The bench now repeats the first state as a later segment and removes the linear drift from both steps.

**Small loads that do not fully switch.** An AC probe at 4 GHz of a 0.1 fF capacitor behind a 1-fin switch, with the 0.15 fF plate wire load, gave 0.100 fF closed and 0.062 fF open, a step of only 0.038 fF. The small capacitors are now sized for their effective step, which makes their steps depend on the wire load. By the same formula, doubling the plate wire load takes up to about a third off the steps of the smallest fine bits and of the proportional loads, which would open missing codes at the carries of the low fine bits. This has not been run.

**Wire capacitors read as switches.** The first netlist named the wire capacitors W10 and so on, which ngspice reads as current-controlled switches. Every capacitor name now starts with C.

**Last segment out of time.** The next band is one band step slower than the period estimate taken from the previous band, so the fine-1023 segment ran out of periods. Segments now have 25 % spare time.

**Bench cost.** The bench is well over its aim of five CPU minutes a corner. Each band needs about 90 ring periods at 60 steps a period, and the ring has 78 BSIM-CMG devices (mostly static switches) that are evaluated at every step. The step noise of the proportional measurement (about 2e-5 of the frequency) sets the period count, so a cheaper bench needs a better edge interpolation than the linear one of the measure command.
