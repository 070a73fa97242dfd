# DTC pair and bias notes

## 1. Design

### 1.1 Variable-slope DTC branch

`vsdtc` delays the rising edge of `in` by a time set by a 9-bit code. An input inverter (`in_b`) releases the reset of node `x` and opens a pmos switch to a mirrored current source, so `x` ramps up from vss. The load on `x` is a binary bank of ideal capacitors (1.5 fF to 384 fF), each with its bottom plate switched to vss by an nmos whose fins scale with the capacitor (4 fins per 3 fF, Ron·C near 4.5 ps). A code bit at 1 closes its switch, so a larger code gives a slower ramp and a longer delay. An inverter senses `x` crossing its threshold, and a second inverter sets a latch whose output inverter drives `out`.

Once `out` is set, the ramp source is cut and `x` is cleared while `in` is still high (N9, 24 fins). The latch holds `out` high until `in` falls, which precharges it again and resets `x` through the input inverter. Because `x` sits at vss both before a conversion and after it, the bottom plates of the open switches sit at about vss when the codes move, and a code launched on the falling reference edge cannot pull `x` through the bank or disturb `out`, even if the divider input is still high at that instant.

The ramp current comes from `vbn_dtc` through a local mirror. An nmos of 512 fins and 160 nm, the size of the bias diode, feeds a pmos diode of 64 fins and 40 nm, and the 192-fin source copies it three times. The mirror devices are wide because their threshold offsets set the spread of the ramp current between parts (section 4.3). The diode therefore carries a third of the ramp current at all times, and the pair draws about 0.3 mW more than with a 24:1 mirror. The local `vbp` node is decoupled by 1 pF, so the gate-drain kick of the source during the ramp is small and follows the voltage of `x`, which makes it the same for every code.

The cell has 28 devices. The following table lists its ports in netlist order.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | |
| `vbn_dtc` | input | bias from the `bias` cell |
| `in` | input | edge to delay, active on the rising edge |
| `code8` .. `code0` | input | delay code, MSB first, larger code means longer delay |
| `out` | output | `in` delayed, rises once per rising edge of `in`, falls with `in` |

Note that `in` must stay high until `out` has risen, that is for the fixed delay plus the branch span (about 0.6 ns at ss_hot and up to about 1.1 ns at −40 °C with passives at +15 %). A divider output pulse shorter than that cuts the conversion.

### 1.2 Pair

`spice/pddtc.sp` holds two identical `vsdtc` branches sharing `vbn_dtc`. In operation `code_r = 511 - code_d`, so the differential delay `div_dly - ref_dly` moves by two branch steps per code and the even-order part of each branch curve cancels.

The logic maps the residue e (0 to 1 DCO period) to the differential code x = code_d through x = (511 - g)/2 + g·e, where g is the gain in codes per DCO period. The map is centred, so both branches stay clear of the bowed ends of their curves. In integers, with the 16-bit gain word G (7 fraction bits) and the 16-bit residue R, the logic computes the following, and `parterre/dtc_map.py` holds the same arithmetic for the benches.

    x = clamp(((511·128 - G)·2^15 + G·R + 2^22) >> 23, 0, 511)

The gain word at a corner is round(128 · T_dco / s), where s is the differential step per code of x over the window that the map drives. The window at 2.0 GHz spans 500 ps of differential delay, and the window at 3.996 GHz lies inside it.

### 1.3 Bias

The DTC current is taken from a beta-multiplier in weak inversion (512 and 4096 fins, 1.016 kΩ, about 60 uA), whose current is proportional to absolute temperature over the resistor. Its pmos mirror has 128 fins of 160 nm on each side. The offset between the two pmos devices adds directly to the PTAT drop across the resistor, so they set most of the spread of the DTC current (section 4.3). The bank is made of capacitors, so the range of the pair goes as R·C/T. The sign-off corners pair the largest passives with 125 °C and the smallest with −40 °C, where the two terms cancel, and the crossings of temperature and passives give the extremes. Over the runs of section 4.8 the mismatch-free range lies between 626 ps (ff, 0.665 V, 125 °C, −15 %) and 2116 ps (ss, 0.735 V, −40 °C, +15 %), a ratio of 3.4. The bank is sized to place that spread between 500 ps, the least range for which the gain word at 2.0 GHz stays under GAIN_MAX, and 2555 ps, the greatest for which the word at 4.0 GHz stays above GAIN_MIN. The runs cover the three sign-off corners and each process at 0.665, 0.70 and 0.735 V at the two crossings. res_scale apart from cap_scale was not run. The `vbn_dtc` diode (512 fins, 160 nm) takes 1.5 core currents through a 192-fin pmos of 160 nm, and one further core current (128 fins, 160 nm) is added through a 32-fin pmos switch while `dtc_wide` is low. Setting `dtc_wide` therefore lowers the DTC current to 0.6 of its normal value, and one branch then spans more than 500 ps. The core and the two legs feed nothing but `vbn_dtc`.

A resistor of 2 MΩ from `en` and a 64-fin sense device form the start-up circuit, which injects current into the core only while the core is off. At the core's operating point the sense device sinks far more than the resistor gives. With `en` low, the core gates are pulled to vdd and vss and `vbn_dtc` is grounded, each by a 16-fin device that must overcome the wide core and leg devices (section 6, item 21). `vbp_ring` is the inverse of `en` (N1 and N2, unchanged by the resizing of section 6, item 16), so the ring headers are fully on when enabled and off otherwise.

The following table lists the bias ports in netlist order.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | |
| `en` | input | 1 enables the bias |
| `vbp_ring` | output | gate of the DCO headers, about 0 V when enabled, vdd when disabled |
| `vbn_dtc` | output | gate bias of the DTC mirrors |
| `dtc_wide` | input | 1 lowers the DTC current to 0.6 of its normal value |

## 2. Bias levels

The levels below are the operating points of the mismatch-free pair in the dtc bench (schematic netlists, pre-layout, run folders `build/sim/dtc14_tt`, `dtc14_ss_hot` and `dtc14_ff_cold`, file `spec/dtc/CORNER/nominal/nominal_op.log`). The current is that of the bias and the two branch mirrors with no edges applied. Every device of the present sizing works at the current density of the sizing of section 6, item 16, so the voltages are those of that sizing to 1 mV, and the current is about ten times larger.

| Corner | `vbn_dtc` (V) | `vbp` in `vsdtc` (V) | `vbp_ring` (V) | Current (uA) |
|---|---|---|---|---|
| tt | 0.278 | 0.355 | 0.000 | 552.8 |
| ss_hot | 0.272 | 0.316 | 0.000 | 644.5 |
| ff_cold | 0.281 | 0.388 | 0.000 | 513.4 |

The settling from `en` and the current with `en` low come from `tools/bias_start.py`, a plain ngspice deck with one bias cell loaded by two `vsdtc` branches at code 0 with `in` low, `en` rising through a kit INVx1 at 10 ns and the run ending at 1.2 us (schematic netlists, pre-layout). The settling time is taken from the rising edge of `en` to the moment the `vbp` node inside `vsdtc` stays within 1 mV of its final value, and the final levels agree with the table above to 1 mV. The current with `en` low includes the kit driver of `en`.

| Corner | Settling (ns) | Current with `en` low |
|---|---|---|
| tt | 10.1 | 0.25 uA |
| ss_hot | 11.1 | 5.55 uA |
| ff_cold | 7.8 | 0.05 uA |

The release sizing settled in 94, 113 and 73 ns and drew 29 nA at tt and 0.9 uA at ss_hot with `en` low, and the sizing of item 16 settled in 64, 74 and 52 ns and drew 50 nA, 1.25 uA and 5.6 nA. The settling is faster now because the mirror devices are 8 to 16 times wider while the 1 pF on `vbn_dtc` and on each `vbp` stays. Whether the operating point with `en` low at ff_cold still needs ngspice's transient operating point (section 6, item 19) was not checked on the present sizing.

## 3. Bench

`benches/dtc_bench.py` is a command bench. At each corner it runs the pair once without mismatch and then once for each of four fixed mismatch seeds, and signs off the worst seed. Every run drives the pair with 250 MHz edges, `ref_in` through a kit inverter and `ref_buf`, and `div_in` through two kit inverters. Every code bit and the static controls come through kit INVx1 drivers, and the codes move on the falling reference edge. The pair is loaded by `bbpd`, whose `clk_retime` comes from the reference through a kit INVx2, the load that `parterre_pll` puts on the reference (the top's clock gate after the INVx2 is left out).

Mismatch is drawn on every device of both branches and of the bias. Each device gets `delvtrand` = vt_sigma/sqrt(nfin) times a Gaussian draw, with vt_sigma taken from the corner parameters and the draws made in netlist order from the seed. The sign-off seeds are 1, 2, 3 and 4. The detector, the drivers and the wide branch carry no mismatch.

From the default start the operating point of the whole deck fails at ff_cold (section 6, item 12). Every run therefore computes two operating points apart, one of the pair, its bias and its drivers, and one of the detector alone at the input levels of the first, and the transient computes its own operating point from both as `.nodeset`. The operating point of a seed's pair starts from the node voltages of the mismatch-free pair (item 15). Every run holds code_d = 256 for one period, so that the first conversion and the detector's first decision stay out of the sweep.

The transient runs with trapezoidal integration, a largest step of 20 ps, abstol 1e-10 and chgtol 1e-16 (item 17). A run that aborts is run again with a 10 ps step, and the CPU time of both counts.

The mismatch-free run sweeps code_d over the codes in the table below. Its differential step s is the least-squares slope of `div_dly - ref_dly` against x over the swept codes inside the 2.0 GHz window, iterated until the window holds still. The gain words and windows at 2.0 and 3.996 GHz follow from s through the logic's map (section 1.2). A third branch with its own bias at `dtc_wide = 1`, loaded by a second detector, runs the same sweep, and its INL over its own centred 500 ps window is the reference of `inl_ratio`.

Each seed run sweeps its static codes in ascending order and then changes the codes every period by eight or nine bits and by the wrap jump of the 2.0 GHz window. The INL is taken against the end-point line through the two ends of each window, over the swept codes between them. Both codes of each large carry are swept, because the steps where the INL turns lie there.

The following table lists the codes of each run.

| Run | code_d, after one period at 256 |
|---|---|
| mismatch-free | 0, 64, 127, 128, 192, 255, 256, 320, 383, 384, 448, 511 |
| seed, static | 0, both ends of both windows, 127, 128, 192, 255, 256, 320, 383, 384, 511 |
| seed, dynamic | 256, 255, upper end, lower end of the 2.0 GHz window |

The bench prints the figures in the following table, each seed's own figures with the prefix `seedN_`, and the worst seed's under the names below. Its log also gives the CPU time of each run and of the whole bench at the corner.

| Figure | Meaning |
|---|---|
| `step_ps` | s, differential step per code of the mismatch-free pair over the 2.0 GHz window |
| `gain_word_2000`, `gain_word_3996` | gain words at 2.0 and 3.996 GHz |
| `window_low_2000` .. `window_high_3996` | lowest and highest x that the map drives at each frequency |
| `inl_pp_ps` | differential INL over the 2.0 GHz window, peak to peak, worst seed |
| `inl_high_ps` | the same over the 3.996 GHz window |
| `range_ps` | delay at code_d 511 minus delay at code_d 0, least seed |
| `inl_ratio` | `inl_pp_ps` over `inl_branch_ps` |
| `inl_branch_ps` | INL of the mismatch-free wide branch over its centred 500 ps window |
| `dynamic_error_ps` | largest change of the differential delay in the dynamic periods against the static period with the same code, worst seed |
| `power_mw` | power of the pair and its bias over the sweep, greatest seed |
| `cpu_s` | CPU seconds of every ngspice run of the bench |

The dynamic error is taken on the differential delay, because the detector sees only that.

The span mode (`--span`, bench `dtc_span` of the project's configuration) runs only codes 0 and 511 after the warm-up period, for the mismatch-free pair and for each sign-off seed, without the wide branch. It prints each seed's range (`seedN_range_ps`), the mismatch-free range (`nominal_range_ps`), the least and greatest range over the seeds (`range_ps`, `range_max_ps`) and two gain words of the mean step over the full range, that at 2.0 GHz from the least range (`range_gain_2000`) and that at 4.0 GHz from the greatest (`range_gain_4000`). These words are not bounded to 16 bits. The logic's gain word must lie between GAIN_MIN (6400) and GAIN_MAX (65408), so a pair needs a range of at least 500 ps for 2.0 GHz and at most 2555 ps for 4.0 GHz. The rows `dtc_span_hot` and `dtc_span_cold` run the mode at each corner's process and supply, at 125 °C with passives at −15 % and at −40 °C with passives at +15 %, the two crossings that give the shortest and the longest range (sections 1.3 and 4.8). A corner takes about 30 CPU-s.

`make dtc-seeds` runs the same bench over seeds 1 to 64 at one corner (`make dtc-seeds CORNER=ff_cold`, tt by default), into `build/sim/dtc_seeds64_CORNER`. `tools/dtc_spread.py` reads the log of such a run and prints the spread table of section 4.6 and the worst four seeds by INL and by range.

`make dtc-window CORNER=ff_cold SEEDS=5,17` runs the listed seeds with `--full-window`. After the usual sweep of a seed, the bench takes the part's own step over its own 2.0 GHz window, iterated as for the corner's step, and from it the gain word and window that the LMS gives that part. A second run of the same seed sweeps every code of that window in ascending order after the warm-up period, and its INL is taken against the end-point line over all of them. The following table lists the figures that this mode adds for each seed. A part whose step needs a gain word above 65535 fails the run.

| Figure | Meaning |
|---|---|
| `seedN_own_step_ps` | the part's differential step over its own 2.0 GHz window |
| `seedN_own_gain_word` | gain word at 2.0 GHz from that step |
| `seedN_own_window_low`, `seedN_own_window_high` | lowest and highest x that this gain word drives |
| `seedN_window_inl_ps` | INL over every code of that window, peak to peak |

## 4. Results

### 4.1 Sign-off seeds

The following figures come from the schematic netlists (pre-layout), run through `signoff sim` with the bench above at one corner at a time (run folders `build/sim/dtc25b_tt`, `build/sim/dtc25b_ss_hot` and `build/sim/dtc25b_ff_cold`).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| `step_ps` | 2.3667 | 2.4371 | 2.1728 |  |
| `gain_word_2000` | 27042 | 26261 | 29455 |  |
| 2.0 GHz window (x) | 150 to 361 | 153 to 358 | 140 to 371 | |
| `gain_word_3996` | 13534 | 13144 | 14742 |  |
| 3.996 GHz window (x) | 203 to 308 | 204 to 307 | 198 to 313 | |
| `inl_pp_ps` | 1.91 | 1.49 | 2.09 | 4.0 or less, met |
| `inl_high_ps` | 1.90 | 1.43 | 2.09 |  |
| `range_ps` | 1110.6 | 1178.9 | 987.6 | 500 or more, met |
| `inl_branch_ps` | 2.41 | 3.47 | 1.91 |  |
| `inl_ratio` | 0.791 | 0.429 | 1.094 | 0.5 or less (stretch), met at ss_hot only |
| `dynamic_error_ps` | 0.14 | 0.17 | 0.02 | 1.0 or less, met |
| `power_mw` | 0.462 | 0.503 | 0.453 |  |
| `cpu_s` | 167 | 144 | 189 | 900 or less over the three corners, met |

The following table gives the figures of each seed. The step is the seed's own slope over the corner's 2.0 GHz window.

| Corner | Seed | `inl_pp_ps` | `inl_high_ps` | `range_ps` | step (ps) | `dynamic_error_ps` |
|---|---|---|---|---|---|---|
| tt | 1 | 1.62 | 1.61 | 1110.6 | 2.175 | 0.03 |
| tt | 2 | 1.60 | 1.60 | 1171.9 | 2.294 | 0.04 |
| tt | 3 | 1.84 | 1.84 | 1200.5 | 2.349 | 0.14 |
| tt | 4 | 1.91 | 1.90 | 1239.7 | 2.425 | 0.11 |
| ss_hot | 1 | 1.27 | 1.21 | 1178.9 | 2.305 | 0.08 |
| ss_hot | 2 | 1.49 | 1.43 | 1227.9 | 2.401 | 0.12 |
| ss_hot | 3 | 1.30 | 1.31 | 1270.5 | 2.483 | 0.17 |
| ss_hot | 4 | 1.38 | 1.38 | 1262.5 | 2.468 | 0.14 |
| ff_cold | 1 | 1.73 | 1.73 | 987.6 | 1.939 | 0.02 |
| ff_cold | 2 | 1.80 | 1.80 | 1056.0 | 2.071 | 0.01 |
| ff_cold | 3 | 1.87 | 1.87 | 1075.5 | 2.108 | 0.01 |
| ff_cold | 4 | 2.09 | 2.09 | 1149.8 | 2.253 | 0.01 |

Every row holds at the three corners. The stretch row `inl_ratio` is met at ss_hot and missed at tt and ff_cold (section 4.5). The 2.0 GHz window now holds about 210 to 230 codes around the middle of the range, and the 3.996 GHz window about 105 to 115 codes. Both hold the carry at 255/256, which sets the INL of both, so `inl_pp_ps` and `inl_high_ps` agree within 0.06 ps. Against the 1 fF bank of section 6, item 20 (run folders `build/sim/dtc14_CORNER`), the mismatch-free step rose from 1.5818, 1.6331 and 1.4455 ps to 2.3667, 2.4371 and 2.1728 ps at tt, ss_hot and ff_cold, 1.50 times at every corner, the worst INL fell from 2.26, 2.44 and 2.40 ps, and the least range rose from 740.2, 788.8 and 654.2 ps. The branch span at ss_hot is 623 ps. The bias and the two branch mirrors are unchanged, and the bench's power of the pair and its bias is 0.45 to 0.50 mW, within 0.02 mW of the 1 fF bank, inside the 0.5 mW and 2 mW that the plan gives the bias and the pair.

### 4.2 Mismatch and the gain

The windows above are those of the corner's mismatch-free step, which is the gain that the loop is given at each corner. A part whose gain is set from its own step, as the LMS will do, drives a wider window when its current is high, and the bowed ends of the branch curves then enter the window. The sign-off rows do not judge that case, and section 4.7 gives the INL over every code of the own window of the worst parts of the 1 fF bank. A part whose step is below 0.978 ps cannot cover a 2.0 GHz period at all, because the gain word would exceed GAIN_MAX (65408).

### 4.3 Ramp current over seeds

The spread of the range over seeds is the spread of the ramp current, because the range of a part is close to the mismatch-free range times the mean of 1/I over its two branches. An operating point of the bias and the three mirror devices of each branch, with each seed's offsets and the source held at 0.2 V, gives the ramp current in about a second (`tools/dtc_ramp_op.py`, which also takes the trip level of the inverter that senses `x` and can change device sizes and keep the offsets of chosen devices only). Over seeds 1 to 4 at ff_cold it predicts ranges of 0.67, 0.82, 0.67 and 1.03 times 511 mismatch-free steps for the release sizing, against 0.67, 0.83, 0.72 and 1.02 from the bench, 0.77, 0.97, 0.76 and 1.02 for the sizing of section 6, item 16, against 0.76, 0.98, 0.80 and 1.01, and 0.89, 0.95, 0.97 and 1.04 for the present sizing, against 0.89, 0.95, 0.97 and 1.04 (section 4.1). It was used to size the mirrors before each transient run.

The following table gives the standard deviation of ln(I) of one branch at ff_cold from these operating points, with offsets on every device or on one group only (seeds 1 to 100 for the release sizing, 1 to 64 for the others). Vt is small at the cold corner and the mirrors work near weak inversion, so ff_cold has the widest spread.

| Offsets on | Release sizing | Sizing of item 16 | Present sizing |
|---|---|---|---|
| every device | 0.75 | 0.33 | 0.091 |
| bias core pmos (N3, N4) | | 0.23 | |
| bias core (N3 to N6) | 0.64 | 0.23 | |
| bias legs (N11 to N14) | 0.28 | 0.17 | |
| `vbn_dtc` diode N14 | | 0.12 | |
| branch nmos N3 | 0.25 | 0.09 | |
| branch pmos N4 | not run | 0.13 | |
| ramp source N5 | | 0.03 | |

The groups were not run apart on the present sizing. It has the devices of the item-16 sizing at the same current density with 16 times the fins in the bias and 8 times in the branch mirror, so each group's part falls by 4 or by 2.8, except that of the ramp source.

The following table gives the least range factor over seeds 1 to 64 and the factor below which 5 % of the seeds fall. The bank does not move these factors. The least factor that gives 550 ps is 0.50 at ff_cold, 0.45 at tt and 0.44 at ss_hot with the 1.5 fF bank, against 0.74, 0.68 and 0.66 with the 1 fF bank.

| Corner | Item 16: least | Item 16: 5 % | Present: least | Present: 5 % |
|---|---|---|---|---|
| tt | 0.62 | 0.72 | 0.87 | 0.92 |
| ss_hot | 0.72 | 0.81 | 0.91 | 0.94 |
| ff_cold | 0.53 | 0.64 | 0.83 | 0.89 |

Seed 56 gives the least factor at every corner on both sizings. Section 4.6 gives the bench over the 64 seeds.

### 4.4 Bit steps

The mismatch-free sweep of every eighth code that an earlier version of this bench made (kit inverter loads, one warm-up period) gave 7.5 ps of differential INL over the full code range at tt, from the ends of each branch curve. Inside the window the INL is set by steps of up to 1 ps where several bits change at once. The 0.15 fF wire load on each open bottom plate takes a fixed part of a femtofarad from every bit whatever its weight, and this error is odd in the code, so the pair does not cancel it. Sizing each capacitor for its effective step C²/(C + C_plate) is the next change to the bank.

### 4.5 INL ratio

`inl_ratio` compares the pair, worst of four seeds, with one mismatch-free branch at 0.6 of the current, each over 500 ps. The pair cancels only the even-order part of its branch curves, and only as far as its two branches have the same gain. The odd-order part, which inside the window is mostly the bit steps of section 4.4, does not cancel. With opposite codes a bit error e(c) common to both branches enters the differential delay twice, while the wide branch, at 0.6 of the current, carries it once, scaled by 1/0.6 in time. If the bit steps dominated both curves the ratio would be near 2/1.67 = 1.2, so a ratio under 0.5 needs the wide branch INL to be mostly its bow and the pair's to be mostly what is left of the bit steps.

On the sizing of section 6, item 16, the ratio was 0.53, 0.67 and 0.72 at tt, ss_hot and ff_cold. Inside the 2.0 GHz window the pair cancels little. Each branch of a seed, taken alone against its end-point line over the same codes, has an INL of 1.6 to 2.7 ps, and the pair's INL is within 0.2 ps of the larger of its two branches for every seed at tt and ss_hot. The seed with the worst pair INL also has the largest gain mismatch between its branches (seed 2 at ss_hot, 17 % of the span, and seed 2 at tt, 25 %), so mismatch adds to it. The ratio would need a pair INL under 2.3, 2.0 and 1.8 ps for the worst of four seeds at tt, ss_hot and ff_cold, while the best seed gives 1.55, 1.52 and 1.67 ps.

On the sizing of section 6, item 20, with the 1 fF bank, the ratio was 0.54, 0.64 and 0.90. The pair's INL changed little against item 16, but the wide branch's fell from 4.61, 3.94 and 3.53 ps to 4.17, 3.84 and 2.65 ps, most at ff_cold, because its pmos diode is eight times wider and `vbp` holds better against the gate-drain kick of the ramp source. With the 1.5 fF bank the ratio is 0.79, 0.43 and 1.09 at tt, ss_hot and ff_cold. The pair's INL fell to 1.91, 1.49 and 2.09 ps, and the wide branch's to 2.41, 3.47 and 1.91 ps. Its centred 500 ps window now takes a smaller part of its curve, and so less of its bow, most at tt and ff_cold.

The stretch row can be met by the bank change of section 4.4, which removes the odd-order error that the pair cannot cancel, and not by the bias. Tighter mirrors help only through the gain match of the two branches, which sets how much of the bow is left in the pair.

### 4.6 Seeds 1 to 64

`make dtc-seeds` ran seeds 1 to 64 at ff_cold on the sizing of section 6, item 20, with the 1 fF bank (`signoff sim` of the schematic, run folder `build/sim/dtc_seeds64_ff_cold`, 4560 CPU-s with two jobs). Ten of the 64 seed runs aborted at the 20 ps step and ran again at 10 ps (section 6, item 17). Every seed meets the rows. The following table gives the spread over the 64 seeds, with the sample standard deviation. The worst seed is the one with the greatest INL or dynamic error, or the least range.

| Figure | Least | Greatest | Mean | Standard deviation | Worst seed | Limit |
|---|---|---|---|---|---|---|
| INL over the 2.0 GHz window (ps p-p) | 2.04 | 2.73 | 2.39 | 0.15 | 59 | 4.0 or less |
| range (ps) | 614.2 | 870.3 | 733.2 | 56.7 | 56 | 500 or more |
| dynamic error (ps) | 0.01 | 0.11 | 0.03 | 0.02 | 21 | 1.0 or less |
| differential step a code of x (ps) | 1.22 | 1.71 | 1.45 | 0.11 | | |

The least range, 614.2 ps (seed 56), is 23 % above the limit and 12 % above 550 ps, and the operating-point estimate of section 4.3 gives 616 ps for the same seed. The greatest power over the seeds is 0.48 mW.

`make dtc-seeds CORNER=ss_hot` ran seeds 1 to 64 at ss_hot on the same sizing (run folder `build/sim/dtc_seeds64_ss_hot`, 2585 CPU-s with two jobs, no rerun at 10 ps). Every seed meets the rows, and the following table gives the spread.

| Figure | Least | Greatest | Mean | Standard deviation | Worst seed | Limit |
|---|---|---|---|---|---|---|
| INL over the 2.0 GHz window (ps p-p) | 1.60 | 2.57 | 1.92 | 0.19 | 14 | 4.0 or less |
| range (ps) | 774.9 | 910.6 | 833.0 | 28.3 | 56 | 500 or more |
| dynamic error (ps) | 0.02 | 0.15 | 0.07 | 0.03 | 23 | 1.0 or less |
| differential step a code of x (ps) | 1.52 | 1.78 | 1.63 | 0.05 | | |

The greatest power over the seeds is 0.51 mW.

On the sizing of section 6, item 16, the same target ran seeds 1 to 64 at tt only (run dtc_seeds64, 3412 CPU-s with two jobs), and the following table gives that spread. The 64 seeds were not run at tt on the sizing of item 20, and at no corner with the 1.5 fF bank.

| Figure | Least | Greatest | Mean | Standard deviation | Worst seed | Limit |
|---|---|---|---|---|---|---|
| INL over the 2.0 GHz window (ps p-p) | 1.32 | 2.84 | 2.04 | 0.38 | 51 | 4.0 or less |
| range (ps) | 521.2 | 1288.0 | 823.0 | 167.8 | 56 | 500 or more |
| dynamic error (ps) | 0.07 | 0.60 | 0.23 | 0.12 | 51 | 1.0 or less |
| differential step a code of x (ps) | 1.03 | 2.51 | 1.62 | 0.33 | | |

Before that sizing, ten seeds at tt (run folder `build/sim/dtc/seeds12`) gave a range of 471.6 ps for seed 7 and an INL of 4.29 ps with 3.95 ps of dynamic error for seed 6.

### 4.7 Every code of a part's own window

`make dtc-window CORNER=ff_cold SEEDS=59,51` swept every code of the own 2.0 GHz window of the two seeds with the greatest INL of the 64 at ff_cold (section 4.6), on the 1 fF bank, by the bench's 14-code figure (`signoff sim` of the schematic, run folder `build/sim/dtc_window_ff_cold`, 1596 CPU-s with two jobs). The following table gives the bench's figure over the corner's window beside the INL over every code of the part's own window.

| Seed | Bench INL, 14 codes of the corner's window (ps) | Own step (ps) | Own gain word | Own window (x) | INL over every code of the own window (ps) |
|---|---|---|---|---|---|
| 51 | 2.66 | 1.7087 | 37456 | 109 to 402 | 2.65 |
| 59 | 2.73 | 1.5810 | 40482 | 97 to 414 | 2.38 |

Both parts stay well within 4.0 ps over every code of their own window. Seed 51 reads the same over both sets of codes. Seed 59 reads 0.35 ps lower over its own window, because its own step is 9 % above the corner's step and its window leaves out the outer 14 codes at each end of the corner's window, which hold part of its INL over that window. The sparse codes therefore did not read these two parts low. Seeds 60 and 36, the next two by INL at ff_cold, and the worst seeds at tt were not swept, because the sweep of one part costs about 760 CPU-s. The sweep of seeds 14 and 2 at ss_hot (run folder `build/sim/dtc_window_ss_hot`) was stopped unfinished and gave no figure.

### 4.8 Range at the crossings

The span mode of section 3 ran at each process and at 0.665, 0.70 and 0.735 V at the two crossings of temperature and passives that the sign-off corners leave out, 125 °C with res_scale and cap_scale at 0.85 and −40 °C with both at 1.15 (schematic netlists, run folders `build/sim/span2_*` and `build/sim/span3_*`, tt at 0.70 V and ss and ff at their own corner's supply in span2). The rows `dtc_span_hot` and `dtc_span_cold` take the runs at 0.665 and 0.735 V. The following table gives the ranges and the gain words of the mean step over the full range.

| Process and supply | Temperature, passives | Mismatch-free range (ps) | Least seed (ps) | Greatest seed (ps) | `range_gain_2000` | `range_gain_4000` |
|---|---|---|---|---|---|---|
| tt, 0.665 V | 125 °C, −15 % | 680.8 | 645.2 | 696.1 | 50691 | 23492 |
| tt, 0.70 V | 125 °C, −15 % | 674.9 | 638.9 | 687.8 | 51192 | 23775 |
| tt, 0.735 V | 125 °C, −15 % | 673.2 | 636.7 | 683.7 | 51369 | 23916 |
| ss, 0.665 V | 125 °C, −15 % | 760.8 | 727.2 | 781.9 | 44972 | 20913 |
| ss, 0.735 V | 125 °C, −15 % | 735.1 | 700.9 | 750.0 | 46663 | 21803 |
| ff, 0.665 V | 125 °C, −15 % | 626.5 | 588.1 | 637.3 | 55606 | 25660 |
| ff, 0.735 V | 125 °C, −15 % | 630.8 | 591.3 | 641.1 | 55305 | 25508 |
| tt, 0.665 V | −40 °C, +15 % | 2006.9 | 1789.5 | 2087.5 | 18275 | 7833 |
| tt, 0.70 V | −40 °C, +15 % | 2027.1 | 1807.3 | 2106.8 | 18095 | 7762 |
| tt, 0.735 V | −40 °C, +15 % | 2051.8 | 1829.5 | 2130.7 | 17876 | 7675 |
| ss, 0.665 V | −40 °C, +15 % | 2081.2 | 1876.2 | 2155.7 | 17431 | 7585 |
| ss, 0.735 V | −40 °C, +15 % | 2116.3 | 1906.6 | 2188.7 | 17153 | 7471 |
| ff, 0.665 V | −40 °C, +15 % | 1943.9 | 1714.2 | 2031.5 | 19078 | 8049 |
| ff, 0.735 V | −40 °C, +15 % | 1993.6 | 1758.7 | 2079.6 | 18595 | 7863 |

Every run meets both rows. The least range over the seeds is 588.1 ps, 18 % above 500 ps, at ff, 0.665 V and 125 °C, and the least word at 4.0 GHz is 7471, 17 % above GAIN_MIN, at ss, 0.735 V and −40 °C. Over seeds 1 to 64 on the 1 fF bank the range spread further, from 0.83 to 1.18 times the mismatch-free range at ff_cold and down to 0.93 at ss_hot (section 4.6). The widest of these factors applied to the table give 520 ps at ff, 0.665 V and 125 °C, and 2497 ps at ss, 0.735 V and −40 °C, whose word of about 6550 still meets GAIN_MIN. The 64 seeds were not run at the crossings or on the present bank. On the 1 fF bank the same runs gave a least range of 425.7, 486.8 and 391.8 ps at 125 °C with −15 % (gain words at 2.0 GHz of 76825, 67177 and 83464, above GAIN_MAX) and a greatest range of 1440.9 and 1380.6 ps at −40 °C with +15 % at ss and ff (runs span0_CORNER_hot, span0_ss_cold and span0_ff_coldbig). The mode was not run with res_scale and cap_scale apart, whose product R·C lies between those of the two crossings. At tt, 0.735 V and −40 °C the pair's operating point failed through every stepping and was found from one at a vntol of 10 uV (section 6, item 24).

## 5. CPU time

The following times are the CPU of the ngspice runs of the bench (`cpu_s`) in the runs of section 4.1, on this machine shared with other runs. The same seed deck took 58 s in one run and 85 s in another, with the same number of time points, so the times vary by about 30 % with the load of the machine. Each corner took 3 to 4 minutes of wall time with two jobs.

| Corner | Bench (s) | Mismatch-free run (s) | Four seeds (s) | Reruns at 10 ps |
|---|---|---|---|---|
| tt | 167 | 40 | 126 | 0 |
| ss_hot | 144 | 34 | 110 | 0 |
| ff_cold | 189 | 47 | 142 | 0 |

The three corners took 500 CPU-s with the 1.5 fF bank (runs dtc25b_CORNER, three corners at once beside the lock bench), against 826 CPU-s for the 1 fF bank of section 6, item 20, and 835 s for the sizing of item 16 (253, 267 and 315 s). The span mode takes 25 to 33 CPU-s a run. The widening of item 20 did not change the cost of the deck. The bench of that sizing at ff_cold, run again on the same day as the runs above, took 427 s (run folder `build/sim/dtc14_base_ff_cold`, with the same figures as before), so the load of the machine moves these times by more than the design does. The 64 seeds at ff_cold took 4560 CPU-s with two jobs.

The following table gives the cost and the accuracy of each change to the bench. Each change was measured on seed 1 at tt of the release sizing (largest step and options) or on the whole bench at tt of the release sizing (start and warm-up), against the release bench (2 ps largest step, default abstol, uic start, ten warm-up periods).

| Change | Run | CPU (s) | `inl_pp_ps` | `range_ps` |
|---|---|---|---|---|
| release bench | seed 1 | 196 | 1.742 | 574.133 |
| abstol 1e-10, chgtol 1e-16, 2 ps step | seed 1 | 204 | 1.754 | 574.329 |
| the same, 10 ps step | seed 1 | 97 | 1.714 | 574.180 |
| the same, 25 ps step | seed 1 | 75 | 1.764 | 574.011 |
| the same, 50 ps step | seed 1 | 72 | 1.774 | 574.125 |
| release bench | whole bench | 1143 | 2.249 | 574.133 |
| final bench (20 ps, `.nodeset` start, one warm-up period) | whole bench | 298 | 2.434 | 573.823 |

The steps were run by hand on the seed 1 deck of the release run, and the final bench on the release netlists of `bias` and `vsdtc` through a private configuration (run folder `build/sim/dtc/old_tt`). With the final bench the step, gain words and windows at tt agree with the release bench to 0.00003 ps and one count, the INL of seeds 1 to 3 within 0.04 ps and that of seed 4 by 0.19 ps, and `inl_branch_ps` by 0.04 ps. The range of every seed is 0.3 to 0.4 ps lower. The release sweep ran from code 0 up to 511 over twelve periods while its delays still drifted by up to 0.05 ps a period after the uic start (section 6, item 13), and that drift added to its range. A step above 20 ps saves little, because most of the time points lie in the edges, where the truncation error sets the step near 1 ps.

Sweeping several codes in one transient and sweeping both windows in one run were already part of the release bench, so they give nothing further. The seed runs cannot start before the mismatch-free run, because their window ends come from its step.

## 6. Design failures

1. The first bank used a 1 fF LSB with the first-cut resistor bias, and the span at tt was 450 ps, at the top of the window. The step from code 255 to 256 was 1.73 ps against 0.88 ps per code elsewhere, because every bit loses the wire load of its bottom plate. The current was raised through the new bias (item 2), and the residue of the bit error is discussed in section 4.4.
2. The first-cut bias set its current as (vdd - vgs)/R. The span then follows R·C, and res_scale and cap_scale move together, so a hand estimate put it far outside 300 to 450 ps at the corners. It was replaced by the weak-inversion beta-multiplier before any corner run.
3. A bench that raised `en` at 1 ns measured a span of 5.3 ns at 52 ns, because the 1 pF on `vbp` in each branch was still charging. The bench now starts with the bias enabled at DC, and the settling from `en` is checked separately (section 2).
4. Adding the series pmos that stops the ramp (64 fins) raised the ss_hot span to 518 ps, because the two series switches left the source out of saturation near the trip point. The switches were doubled to 128 fins and the source to 192 fins, which gave 378 ps at ss_hot.
5. The first cut held `x` at vdd while `in` was high, so a code bit closing during that time would have pulled `x` down through its capacitor and could have glitched `out`. The latch that clears `x` once `out` is set removes the hazard, and `dynamic_error_ps` checks it.
6. With the footer-gated bias, the operating point with `en` low failed at ff_cold, because the core nodes floated. The core is now disabled by pulling its gates to the rails, and the start-up resistor hangs from `en`.
7. At ff_cold the operating point of the bench failed with NaN on every node while `bbpd` was the load, with or without nodesets on its latches and with the stepping options changed. The same deck converges with a kit INVx2 in its place, and `bbpd` alone converges. The bench now computes the two operating points apart (item 12).
8. A largest step of 4 or 5 ps failed with "timestep too small" at the first `bbpd` decision with the default abstol. Without `bbpd`, 5 ps ran but moved the delays by up to 1.3 ps against 2 ps. The cause was the current tolerance (item 17).
9. KLU stalled in the first nanoseconds of this deck, so the deck runs with the default Sparse solver.
10. Without the detector and the wide branch, the operating point at ff_cold still failed until `rshunt = 1e12` gave the open bottom plates a DC path. The leak is 0.7 pA, negligible against the charge of the bank.
11. A 128-code sweep with 16 dynamic periods cost 3.9 s of CPU per ns at tt on a 20 ns slice, so about 38 min per corner for its 580 ns. The sweep was cut to 64 codes and 8 dynamic periods.
12. With `bbpd` as the load, the operating point at ff_cold still failed when every node outside the detector was held by `.ic`, and when the detector's latches were held in their reset state, with gmin and source stepping both failing. The pair converges without the detector and the detector converges alone with its inputs low. Given both results as `.nodeset`, the whole deck converges at every corner.
13. The release bench started the transient with uic from the two operating points and held ten warm-up periods, because the delays moved by up to 3 ps a period after the start. The drift was not in the bias. On the final sizing at ff_cold, read just before the eighth rising edge, every node of the pair, its bias and its drivers was within 0.05 mV of its operating point, yet the delay at the same code had moved by 2.5 ps since the first period. uic leaves the internal drain and source nodes of every BSIM-CMG device at 0 V, and the first steps then kick the mirror nodes. Started from a transient operating point with the two results as `.nodeset`, the delays of the mismatch-free pair at ff_cold hold within 0.1 ps from the first period, and the warm-up is one period.
14. Mismatch moves the span of each branch a great deal. At tt on the release sizing the branch spans of the four sign-off seeds lay between 254 and 439 ps against 383 ps without mismatch, and the two branches of seed 4 differed by 103 ps. The sizing of item 16 narrows this.
15. At ff_cold the operating point of the pair without the detector failed for seed 2, with gmin and source stepping both failing, while the mismatch-free pair converged. Started from the node voltages of the mismatch-free pair (`.nodeset`), the same deck converges at once, so every seed now starts from them.
16. On the release sizing the ramp current of a part moved by a factor of about two with mismatch. At ff_cold seeds 1 and 3 gave a range of 458.6 and 492.2 ps against 500 ps, with steps 32 % and 27 % below the mismatch-free step, and at tt seed 7 gave 471.6 ps and seed 6 gave 4.29 ps of INL. The current was set by 2-fin and 4-fin devices near weak inversion, where a threshold offset of 10 to 14 mV moves the current by tens of percent, and the bias core alone gave 0.64 of the 0.75 spread of ln(I) at ff_cold (section 4.3). A 168-fin ramp source had shifted the spread rather than narrowing it (run folder `build/sim/dtc/ff_cold_n5`). Three sizings were run at ff_cold with the four sign-off seeds, each chosen first from the operating points of section 4.3, and the following table gives their figures.

| Attempt | Sizing | `range_ps` | `inl_pp_ps` | `dynamic_error_ps` | Run folder |
|---|---|---|---|---|---|
| 1 | core pmos 32 fins and nmos 32 and 256 fins, legs 192 and 128 fins, `vbn_dtc` diode 32 fins, branch N3 64 fins, all mirror devices at 160 nm, branch N4 8 fins | 844.2 | 111.5 | 148.4 | `build/sim/dtc/att1_ff_cold` |
| 2 | attempt 1 with 1 pF from `pgate` to vdd | 592.9 | 14.10 | 28.41 | `build/sim/dtc/att2_ff_cold` |
| 3 | core pmos 8 fins, nmos 32 and 256 fins, R1 16.25 kΩ, legs 12 and 8 fins, `vbn_dtc` diode 32 fins, branch N3 64 fins, all mirror devices at 160 nm, branch N4 8 fins, start-up sense device 64 fins | 551.1 | 2.15 | 0.99 | `build/sim/dtc/att3_ff_cold` |

Attempt 3 became the sizing of sections 4.1 to 4.6 until item 20 replaced it. It was run with the uic start and eight warm-up periods, and its dynamic error of 0.99 ps came from the drift after that start (item 13). From the `.nodeset` start the same netlists give 554.7 ps, 2.55 ps and 0.27 ps (section 4.1). The devices changed are N3 and N4 of `vsdtc`, and N3, N4, N5, N6, N9, N11, N12, N14 and R1 of `bias`. N1, N2, N7, N8, N10, N13 and N15, and so `vbp_ring`, are as released (item 18).
17. With the default abstol (1 pA), Newton failed to converge through the detector's first decision at any largest step above 2 ps. With abstol 1e-10 and chgtol 1e-16, as in the loop deck, no run with a 10 ps step has aborted. A 25 ps step still aborted in 9 of 10 runs at ff_cold, at the first edges or at the trip of a branch after a slow ramp, with "timestep too small" reported on an internal node of a static kit driver. A 20 ps step aborted once in 20 runs (seed 3 at ff_cold, at the first edge), and the 10 ps rerun covers such a run.
18. Attempts 1 and 2 of item 16 ran with the uic start of item 13. The legs of attempt 1, at 192 and 128 fins, hung a large gate-drain capacitance between `vbn_dtc` and the core gate `pgate`, and after the start the delays moved by up to 170 ps over the first periods, so the sweep was taken on a moving curve (111 ps of INL). A 1 pF capacitor on `pgate` (attempt 2) cut the excursion to 8 ps but made `pgate` a pole of about 30 ns, and the INL was still 14 ps. Attempt 3 keeps the legs at 12 and 8 fins and raises the core current four times through R1 instead, which keeps the capacitance on `pgate` close to its release value. Whether attempt 1 would hold from the `.nodeset` start was not checked.
19. With `en` low at ff_cold, the operating point of the sizing of item 16 (bias and two branches) fails dynamic gmin, true gmin and source stepping, and ngspice reaches it only through its transient operating point (5.6 nA). The release sizing converged there with dynamic gmin stepping (2.2 nA). With `en` high it converges at every corner. This has not been fixed, and a deck that computes an operating point with `en` low at ff_cold must check that ngspice reached it.
20. On the sizing of item 16 about one part in twenty could not span 500 ps at ff_cold. The operating-point estimate of section 4.3 over seeds 1 to 64 gave a spread of ln(I) of 0.33 at ff_cold and a least range factor of 0.53 (seed 56), where 0.68 gives 500 ps and 0.75 gives 550 ps. Offsets on one group at a time showed that the pmos pair of the bias core set most of it (0.23), then the branch pmos diode (0.13), the `vbn_dtc` diode (0.12), the legs (0.10) and the branch nmos (0.09). The core pmos pair works near weak inversion, so its offset adds directly to the PTAT drop of about 55 mV across R1 at ff_cold. Each attempt below was sized first with the estimate, and the table gives the estimate at ff_cold over seeds 1 to 64 and the bench figures where a transient was run.

| Attempt | Sizing | Spread of ln(I) | Least factor | Bench at ff_cold | Run folder |
|---|---|---|---|---|---|
| 1 | item 16 with the core pmos pair and both legs at 320, 640 and 1280 nm | 0.29, 0.26, 0.24 | 0.57, 0.60, 0.63 | not run, the ss_hot current fell by 3, 8 and 22 % from lost headroom | |
| 2 | item 16 with the core current four times higher (R1 4.06 kΩ, core nmos 128 and 1024 fins), branch pmos diode 32 fins for the same ramp current | 0.19 | 0.66 | not run | |
| 3 | every bias device and R1 scaled by 16 and the branch nmos and pmos diode by 8 at the same current density, ramp source unchanged | 0.091 | 0.83 | four seeds: range 654.2 ps, INL 2.40 ps, dynamic error 0.05 ps | `build/sim/dtc14_att1_ff_cold` |

Attempt 3 is the present sizing. Because every device keeps its current density, every node voltage and the mismatch-free current at each corner are the same as on the sizing of item 16 (430, 458 and 531 uA of ramp current at ff_cold, tt and ss_hot), and only the offsets shrink. The bias and pair draw about 0.5 mW in place of 0.04 mW, inside the 0.5 mW and 2 mW that the plan gives the bias and the pair. Attempt 3 was run before the change of item 21, and its four seeds at ff_cold match those of section 4.1 within 0.01 ps of range and 0.02 ps of INL and dynamic error.
21. With the core and legs 16 times wider, the 1-fin devices that disable the bias no longer held it off. At ss_hot with `en` low the core ran at its normal current (`pgate` at 0.41 V, 320 uA from the supply), because N7 could not hold `ngate` against N3 and N8 could not lift `pgate` against N6. N7 and N15 now have 16 fins, which stops the core and grounds `vbn_dtc`. With N8 also at 16 fins, the operating point of the dtc bench at ff_cold failed with NaN after gmin stepping, source stepping and the transient operating point, and it fails at 4 and 8 fins as well. N8 therefore keeps its single fin, which is enough to lift `pgate` once N7 has stopped N6. The current with `en` low is then 0.25 uA at tt, 5.55 uA at ss_hot and 0.05 uA at ff_cold, and the settling from `en` takes 10, 11 and 8 ns (`tools/bias_start.py`, section 2).
22. The 1 fF bank could not span a 2.0 GHz period at 125 °C with passives at −15 %. The span mode gave mismatch-free ranges of 418.0, 449.5 and 508.9 ps at ff (0.735 V), tt and ss (0.665 V), and least seeds of 391.8, 425.7 and 486.8 ps (runs span0_CORNER_hot). The gain words at 2.0 GHz would be 83464, 76825 and 67177, above GAIN_MAX. The model bench's cold start at 8 + 1/64 at ff and 125 °C stored the word at 65408, raised cal_fail after 25.8 us and never reached RUN in 12500 periods (run cold0_ff_hot, on the 1 fF bank). The bias current goes as T/R and the bank as C, so the range goes as R·C/T, and the sign-off corners pair the passives with the temperature that cancels them. At −40 °C with +15 % the same pair spanned 1390.9 ps at ss and 1323.4 ps at ff (runs span0_ss_cold and span0_ff_coldbig), so the mismatch-free range moved by 3.3 times over the crossings, inside the 5.1 times between 500 ps (GAIN_MAX at 2.0 GHz) and 2555 ps (GAIN_MIN at 4.0 GHz). Every bank capacitor was made 1.5 times larger with the switches kept, which raised every range 1.50 times (section 4.8). A lower ramp current would have given the same ranges, but was not taken, because the current noise of a ramp DTC gives a jitter that goes as 1/I and only as the square root of C, and because the switches' own plate load stays fixed in ps only with the larger bank. That choice rests on this argument alone, and the lower current was not run. `dtc_wide` was not used, because it is tied low and no logic drives it.
23. With the 1.5 fF bank and the 16-fin clearing devices N8 and N9 of item 16, the dynamic error at ss_hot rose to 1.46 ps against 1.0 (run dtc25_ss_hot), while tt and ff_cold stayed at 0.09 and 0.06 ps. The worst period in every seed was the first dynamic one, code 256 after the static period at 511, where the divider branch came 1.4 ps early. At ss_hot the cleared bank is now 880 fF, and N9, which clears `x` after the trip, and N8, which holds it while `in` is low, were sized for the 1 fF bank. The likely cause is that `x` had not reached vss when the next conversion began after a full-scale one, which was not probed. With N8 and N9 at 24 fins the dynamic error is 0.17, 0.14 and 0.02 ps at ss_hot, tt and ff_cold (runs dtc25b_CORNER).
24. Two operating points of the bench failed at the crossings on the 1.5 fF bank. At ss, 0.665 V and −40 °C with +15 % the detector's operating point failed for seed 3 through every stepping, with its two inputs at 53.3 and 54.2 nV, while the same deck with both inputs at 0 V converged. The detector's inputs are now taken at the rails. At tt, 0.735 V and −40 °C with +15 % the mismatch-free pair's operating point failed through every stepping, while the pair with ideal edge inputs and the kit edge drivers alone each converged. reltol 1e-3 or vntol 1e-5 made it converge, and from the voltages at vntol 1e-5 the point at the deck's own tolerances converged too. A failed point of the pair is now found that way (run span3_tt_cold_high), and the bench's log says so.
