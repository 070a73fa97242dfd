# DTC pair and bias notes

## 1. Design

### 1.1 Variable-slope DTC branch

`vsdtc` delays the rising edge of `in` by a time set by a 9-bit code. An input inverter (`in_b`) releases the reset of node `x` and opens a pmos switch to a mirrored current source, so `x` ramps up from vss. The load on `x` is a binary bank of ideal capacitors (1 fF to 256 fF), each with its bottom plate switched to vss by an nmos whose fins scale with the capacitor (2 fins per fF, Ron·C near 3 ps). A code bit at 1 closes its switch, so a larger code gives a slower ramp and a longer delay. An inverter senses `x` crossing its threshold, and a second inverter sets a latch whose output inverter drives `out`.

Once `out` is set, the ramp source is cut and `x` is cleared while `in` is still high. The latch holds `out` high until `in` falls, which precharges it again and resets `x` through the input inverter. Because `x` sits at vss both before a conversion and after it, the bottom plates of the open switches sit at about vss when the codes move, and a code launched on the falling reference edge cannot pull `x` through the bank or disturb `out`, even if the divider input is still high at that instant.

The ramp current comes from `vbn_dtc` through a local mirror. An nmos of 4 fins matched to the bias diode feeds a pmos diode of 4 fins, and the 192-fin source copies it 48 times. The local `vbp` node is decoupled by 1 pF, so the gate-drain kick of the source during the ramp is small and follows the voltage of `x`, which makes it the same for every code.

The cell has 28 devices. The following table lists its ports in netlist order.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | |
| `vbn_dtc` | input | bias from the `bias` cell |
| `in` | input | edge to delay, active on the rising edge |
| `code8` .. `code0` | input | delay code, MSB first, larger code means longer delay |
| `out` | output | `in` delayed, rises once per rising edge of `in`, falls with `in` |

Note that `in` must stay high until `out` has risen, that is for the fixed delay plus the tuning span (about 0.5 ns at ss_hot). A divider output pulse shorter than that cuts the conversion.

### 1.2 Pair

`spice/pddtc.sp` holds two identical `vsdtc` branches sharing `vbn_dtc`. In operation `code_r = 511 - code_d`, so the differential delay `div_dly - ref_dly` moves by two branch steps per code and the even-order part of each branch curve cancels.

The logic maps the residue e (0 to 1 DCO period) to the differential code x = code_d through x = (511 - g)/2 + g·e, where g is the gain in codes per DCO period. The map is centred, so both branches stay clear of the bowed ends of their curves. In integers, with the 16-bit gain word G (7 fraction bits) and the 16-bit residue R, the logic computes the following, and `parterre/dtc_map.py` holds the same arithmetic for the benches.

    x = clamp(((511·128 - G)·2^15 + G·R + 2^22) >> 23, 0, 511)

The gain word at a corner is round(128 · T_dco / s), where s is the differential step per code of x over the window that the map drives. The window at 2.0 GHz spans 500 ps of differential delay, and the window at 3.996 GHz lies inside it.

### 1.3 Bias

The DTC current is taken from a beta-multiplier in weak inversion (4 and 32 fins, 65 kΩ), whose current is proportional to absolute temperature over the resistor. The hot corner has the largest capacitors and the slowest devices, and the cold corner the smallest, so a current that rises with temperature and falls with res_scale holds the branch span within the 300 to 450 ps window at every corner. Six copies of the core current (12 fins) feed the `vbn_dtc` diode, and a further four copies (8 fins) are added through a pmos switch while `dtc_wide` is low. Setting `dtc_wide` therefore lowers the DTC current to 0.6 of its normal value, and one branch then spans more than 500 ps.

A resistor of 2 MΩ from `en` and an 8-fin sense device form the start-up circuit, which injects current into the core only while the core is off. With `en` low, the core gates are pulled to vdd and vss and `vbn_dtc` is grounded. The current drawn by the bias and two branches is then leakage alone (29 nA at tt, 0.9 uA at ss_hot, from an operating point with `en` low). `vbp_ring` is the inverse of `en`, so the ring headers are fully on when enabled and off otherwise.

The following table lists the bias ports in netlist order.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | |
| `en` | input | 1 enables the bias |
| `vbp_ring` | output | gate of the DCO headers, about 0 V when enabled, vdd when disabled |
| `vbn_dtc` | output | gate bias of the DTC mirrors |
| `dtc_wide` | input | 1 lowers the DTC current so that one branch spans 500 ps |

## 2. Bias levels

The levels below come from the schematic netlists (pre-layout) with one bias cell loaded by two `vsdtc` branches, `en` rising at 10 ns and the run ending at 1.2 us (run folder `settle.sp`). The settling time is taken from the rising edge of `en` to the moment the `vbp` node inside `vsdtc` stays within 1 mV of its final value. The current is that of the bias and the two branch mirrors with no edges applied.

| Corner | `vbn_dtc` (V) | `vbp` in `vsdtc` (V) | `vbp_ring` (V) | Current (uA) | Settling (ns) |
|---|---|---|---|---|---|
| tt | 0.321 | 0.351 | 0.000 | 31.3 | 94 |
| ss_hot | 0.333 | 0.311 | 0.000 | 38.2 | 113 |
| ff_cold | 0.314 | 0.385 | 0.000 | 29.5 | 73 |

## 3. Bench

`benches/dtc_bench.py` is a command bench. At each corner it runs the pair once without mismatch and then once for each of four fixed mismatch seeds, and signs off the worst seed. Every run drives the pair with 250 MHz edges, `ref_in` through a kit inverter and `ref_buf`, and `div_in` through two kit inverters. Every code bit and the static controls come through kit INVx1 drivers, and the codes move on the falling reference edge. The pair is loaded by `bbpd`, whose `clk_retime` comes from the reference through a kit INVx2 as in `parterre_pll`.

Mismatch is drawn on every device of both branches and of the bias. Each device gets `delvtrand` = vt_sigma/sqrt(nfin) times a Gaussian draw, with vt_sigma taken from the corner parameters and the draws made in netlist order from the seed. The sign-off seeds are 1, 2, 3 and 4. The detector, the drivers and the wide branch carry no mismatch.

With the detector in the deck the operating point fails at ff_cold (section 6, item 12). Every run therefore starts from two operating points computed apart, one of the pair, its bias and its drivers, and one of the detector alone at the input levels of the first, and the transient starts with uic from both. The operating point of a seed starts from the node voltages of the mismatch-free pair (item 15). The mirror nodes then take about ten periods to reach their periodic level (item 13), so every run holds code_d = 256 for ten warm-up periods before it measures.

The mismatch-free run sweeps code_d over the codes in the table below. Its differential step s is the least-squares slope of `div_dly - ref_dly` against x over the swept codes inside the 2.0 GHz window, iterated until the window holds still. The gain words and windows at 2.0 and 3.996 GHz follow from s through the logic's map (section 1.2). A third branch with its own bias at `dtc_wide = 1`, loaded by a second detector, runs the same sweep, and its INL over its own centred 500 ps window is the reference of `inl_ratio`.

Each seed run sweeps its static codes in ascending order and then changes the codes every period by eight or nine bits and by the wrap jump of the 2.0 GHz window. The INL is taken against the end-point line through the two ends of each window, over the swept codes between them. Both codes of each large carry are swept, because the steps where the INL turns lie there.

The following table lists the codes of each run.

| Run | code_d, after ten periods at 256 |
|---|---|
| mismatch-free | 0, 64, 127, 128, 192, 255, 256, 320, 383, 384, 448, 511 |
| seed, static | 0, both ends of both windows, 127, 128, 192, 255, 256, 320, 383, 384, 511 |
| seed, dynamic | 256, 255, upper end, lower end of the 2.0 GHz window |

The bench prints the figures in the following table, each seed's own figures with the prefix `seedN_`, and the worst seed's under the names below.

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

The dynamic error is taken on the differential delay, because the detector sees only that. Both branches drift together after the start, and this common drift would otherwise be counted as a code error.

`make dtc-seeds` runs the same bench over seeds 1 to 64 at tt.

## 4. Results

### 4.1 Sign-off seeds

The following figures come from the schematic netlists (pre-layout), run through `signoff sim` with the bench above at one corner at a time (run folders `build/sim/dtc/tt`, `build/sim/dtc/ss_hot` and `build/sim/dtc/ff_cold`).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| `step_ps` | 1.505 | 1.572 | 1.347 | |
| `gain_word_2000` | 42533 | 40703 | 47509 | |
| 2.0 GHz window (x) | 89 to 422 | 97 to 414 | 70 to 441 | |
| `gain_word_3996` | 21288 | 20372 | 23778 | |
| 3.996 GHz window (x) | 172 to 339 | 176 to 335 | 163 to 348 | |
| `inl_pp_ps` | 2.25 | 2.28 | 2.40 | 4.0 or less, met |
| `inl_high_ps` | 1.79 | 1.35 | 1.94 | |
| `range_ps` | 574.1 | 680.7 | 458.6 | 500 or more, missed at ff_cold |
| `inl_branch_ps` | 4.31 | 3.90 | 3.25 | |
| `inl_ratio` | 0.521 | 0.585 | 0.740 | 0.5 or less (stretch), missed |
| `dynamic_error_ps` | 0.19 | 0.21 | 0.25 | 1.0 or less, met |
| `power_mw` | 0.073 | 0.076 | 0.072 | |

The following table gives the figures of each seed. The step is the seed's own slope over the corner's 2.0 GHz window.

| Corner | Seed | `inl_pp_ps` | `inl_high_ps` | `range_ps` | step (ps) | `dynamic_error_ps` |
|---|---|---|---|---|---|---|
| tt | 1 | 1.74 | 1.40 | 574.1 | 1.133 | 0.15 |
| tt | 2 | 2.25 | 1.57 | 681.1 | 1.341 | 0.19 |
| tt | 3 | 2.22 | 1.49 | 607.3 | 1.197 | 0.10 |
| tt | 4 | 2.25 | 1.79 | 775.5 | 1.523 | 0.19 |
| ss_hot | 1 | 1.55 | 1.32 | 680.7 | 1.334 | 0.19 |
| ss_hot | 2 | 2.08 | 1.29 | 759.8 | 1.489 | 0.21 |
| ss_hot | 3 | 1.70 | 1.20 | 723.3 | 1.416 | 0.07 |
| ss_hot | 4 | 2.28 | 1.35 | 805.6 | 1.578 | 0.11 |
| ff_cold | 1 | 1.45 | 1.48 | 458.6 | 0.913 | 0.15 |
| ff_cold | 2 | 2.03 | 1.65 | 571.3 | 1.132 | 0.17 |
| ff_cold | 3 | 1.79 | 1.41 | 492.2 | 0.978 | 0.10 |
| ff_cold | 4 | 2.40 | 1.94 | 698.5 | 1.378 | 0.25 |

The INL and the dynamic error hold at the three corners. The range is missed at ff_cold, where seeds 1 and 3 give 458.6 and 492.2 ps (section 6, item 16). `inl_ratio` is a stretch row and is missed at every corner. Its reference, the wide branch, is now taken after the warm-up, which lowered it from 6.3 to 4.3 ps at tt, and the pair INL is that of the worst of four seeds.

### 4.2 Mismatch and the gain

Mismatch moves the current of the pair far more than its linearity. At tt the steps of the four sign-off seeds lie 25 % below to 1 % above the mismatch-free step, and over ten seeds 38 % below to 94 % above it. The windows above are those of the corner's mismatch-free step, which is the gain that the loop is given at each corner. A part whose gain is set from its own step, as the LMS will do, drives a wider window when its current is high (code_d 35 to 476 at 2.0 GHz for seed 1 at tt), and the bowed ends of the branch curves then enter the window. That case is not judged here. A part whose step is below 0.98 ps cannot cover a 2.0 GHz period at all, because the gain word would exceed 65535 (seed 7 at tt needs 68596).

### 4.3 Bit steps

The mismatch-free sweep of every eighth code that this bench replaced (kit inverter loads, one warm-up period) gave 7.5 ps of differential INL over the full code range at tt, from the ends of each branch curve. Inside the window the INL is set by steps of up to 1 ps where several bits change at once. The 0.15 fF wire load on each open bottom plate takes a fixed part of a femtofarad from every bit whatever its weight, and this error is odd in the code, so the pair does not cancel it. Sizing each capacitor for its effective step C²/(C + C_plate) is the next change to the bank.

### 4.4 Seeds 1 to 64

`make dtc-seeds` needs about 64 × 200 s of CPU at tt (3.6 h) and was not run. The same bench was started over seeds 1 to 12 at tt (run folder `build/sim/dtc/seeds12`) and stopped after seed 10 to free the machine. Seeds 1 to 4 gave the same figures as the sign-off run to the last digit. The following table gives the seeds that the sign-off set does not hold, against the corner's windows (89 to 422 and 172 to 339).

| Seed | `inl_pp_ps` | `inl_high_ps` | `range_ps` | step (ps) | `dynamic_error_ps` |
|---|---|---|---|---|---|
| 5 | 2.69 | 2.03 | 843.2 | 1.655 | 0.25 |
| 6 | 4.29 | 3.33 | 1499.4 | 2.926 | 3.95 |
| 7 | 1.85 | 1.22 | 471.6 | 0.933 | 0.05 |
| 8 | 2.40 | 1.85 | 810.8 | 1.591 | 0.35 |
| 9 | 2.47 | 1.94 | 842.6 | 1.653 | 0.53 |
| 10 | 1.84 | 1.58 | 608.9 | 1.201 | 0.15 |

Over ten seeds at tt, seed 7 misses the range and seed 6 misses the INL and the dynamic error (section 6, item 16). Seed 6 has half the ramp current of the mismatch-free pair, so the corner's 2.0 GHz window spans 975 ps of its differential delay rather than 500 ps.

## 5. CPU time

The following times are the CPU of the ngspice runs of the bench (`cpu_s`) on this machine, shared with other runs. A mismatch-free run costs 237 to 280 s and a seed 163 to 271 s.

| Corner | Bench (s) | Mismatch-free run (s) | Four seeds (s) |
|---|---|---|---|
| tt | 1143 | 237 | 906 |
| ss_hot | 1188 | 245 | 943 |
| ff_cold | 1027 | 280 | 747 |

The bench misses its budget of 6 CPU-minutes a corner by a factor of about three. A period costs about 7.5 s, because the time step must stay at 2 ps through the detector's decision (section 6, item 8), and every run spends ten of its 22 to 28 periods on the warm-up. A step of 2.5 ps with the loop's options (trtol 100) ran at tt but stopped with "timestep too small" at the first decision at ff_cold, as did 4 ps with gear integration.

## 6. Design failures

1. The first bank used a 1 fF LSB with the first-cut resistor bias, and the span at tt was 450 ps, at the top of the window. The step from code 255 to 256 was 1.73 ps against 0.88 ps per code elsewhere, because every bit loses the wire load of its bottom plate. The current was raised through the new bias (item 2), and the residue of the bit error is discussed in section 4.3.
2. The first-cut bias set its current as (vdd - vgs)/R. The span then follows R·C, and res_scale and cap_scale move together, so a hand estimate put it far outside 300 to 450 ps at the corners. It was replaced by the weak-inversion beta-multiplier before any corner run.
3. A bench that raised `en` at 1 ns measured a span of 5.3 ns at 52 ns, because the 1 pF on `vbp` in each branch was still charging. The bench now starts with the bias enabled at DC, and the settling from `en` is checked separately (section 2).
4. Adding the series pmos that stops the ramp (64 fins) raised the ss_hot span to 518 ps, because the two series switches left the source out of saturation near the trip point. The switches were doubled to 128 fins and the source to 192 fins, which gave 378 ps at ss_hot.
5. The first cut held `x` at vdd while `in` was high, so a code bit closing during that time would have pulled `x` down through its capacitor and could have glitched `out`. The latch that clears `x` once `out` is set removes the hazard, and `dynamic_error_ps` checks it.
6. With the footer-gated bias, the operating point with `en` low failed at ff_cold, because the core nodes floated. The core is now disabled by pulling its gates to the rails, and the start-up resistor hangs from `en`.
7. At ff_cold the operating point of the bench failed with NaN on every node while `bbpd` was the load, with or without nodesets on its latches and with the stepping options changed. The same deck converges with a kit INVx2 in its place, and `bbpd` alone converges. The bench now starts from the two operating points computed apart (item 12).
8. A maximum step of 4 or 5 ps failed with "timestep too small" at the first `bbpd` decision. Without `bbpd`, 5 ps runs but moves the delays by up to 1.3 ps against 2 ps, which is the size of the INL, so the step stays at 2 ps.
9. KLU stalled in the first nanoseconds of this deck, so the deck runs with the default Sparse solver.
10. Without the detector and the wide branch, the operating point at ff_cold still failed until `rshunt = 1e12` gave the open bottom plates a DC path. The leak is 0.7 pA, negligible against the charge of the bank.
11. A 128-code sweep with 16 dynamic periods cost 3.9 s of CPU per ns at tt on a 20 ns slice, so about 38 min per corner for its 580 ns. The sweep was cut to 64 codes and 8 dynamic periods.
12. With `bbpd` as the load, the operating point at ff_cold still failed when every node outside the detector was held by `.ic`, and when the detector's latches were held in their reset state, with gmin and source stepping both failing. The pair converges without the detector and the detector converges alone with its inputs low, so the bench computes the two apart and starts the transient with uic from both.
13. The first mismatch bench held one warm-up period and gave a dynamic error of 4.5 ps and an INL of 3.8 ps at tt. After the start from the operating point, the `vbp` node of each branch falls by 3.7 mV and `vbn_dtc` rises by 1.1 mV over about ten periods, whatever the codes, as the kick of the ramp source averages in. The branch delays move by 3 ps a period at first, and with unequal codes or unequal branches the differential delay moves by up to 0.9 ps a period. The early static periods were therefore measured on a moving curve. Ten warm-up periods bring the differential drift under 0.05 ps a period, and the figures of section 4 are taken after them.
14. Mismatch moves the span of each branch a great deal. At tt the branch spans of the four sign-off seeds lie between 254 and 439 ps against 383 ps without mismatch, and the two branches of seed 4 differ by 103 ps. The rows that fail on this spread are in item 16.
15. At ff_cold the operating point of the pair without the detector failed for seed 2, with gmin and source stepping both failing, while the mismatch-free pair converged. Started from the node voltages of the mismatch-free pair (`.nodeset`), the same deck converges at once, so every seed now starts from them.
16. With mismatch the ramp current of a part moves by a factor of about two, and both tails miss a row. At ff_cold seeds 1 and 3 give a range of 458.6 and 492.2 ps against 500 ps, with steps 32 % and 27 % below the mismatch-free step. At tt seed 7 gives 471.6 ps, and seed 6, with its step at 1.94 times the mismatch-free one, gives 4.29 ps of INL over the corner's window and 3.95 ps of dynamic error. The current of each branch is set by 4-fin devices (N3, N4 in each branch, and the core of the bias), whose threshold offsets of 10 mV sigma move a current near weak inversion by tens of percent. A 168-fin ramp source (N5) was tried at ff_cold (run folder `build/sim/dtc/ff_cold_n5`), where the four seeds then give 522.7 ps of range at least, 2.91 ps of INL and 0.33 ps of dynamic error. It moves the mismatch-free branch span at ss_hot to 450 ps, the top of the planned window, and it shifts the spread rather than narrowing it, so the slow tail (seed 6) would get worse. It was therefore not kept, and the cell is unchanged. The fix is to narrow the spread by sizing the mirror devices for mismatch (N3 and N4 of each branch with N5 and the bias scaled to keep the current), which must then be checked over the 64 seeds at every corner.
