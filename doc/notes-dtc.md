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

`benches/dtc.sp` drives the pair with 250 MHz edges, `ref_in` through a kit inverter and `ref_buf`, and `div_in` through two kit inverters. Every code bit and the static controls come through kit INVx1 drivers, and the codes move on the falling reference edge. The bias is enabled from the start, so the operating point is the settled state.

After one warm-up period, 64 periods sweep `code_d = 8m + (m mod 8)` for m = 0 to 63 with `code_r = 511 - code_d`. This is every eighth code from 0 to 511, and every bit of both branches toggles during the sweep. Eight more periods alternate between a code and its complement, so all nine bits of both branches flip at every launch. A third branch with its own bias at `dtc_wide = 1` runs the same sweep alone.

Each output is loaded by a kit INVx2 (12 fins of gate at 20 nm), close to the 10 fins that `bbpd` puts on each input. The real `bbpd` was used as the load until it was found to break the operating point at ff_cold (section 6).

`benches/dtc_post.py` reads the edges and prints the figures listed in the following table. INL is taken against the end-point line over the window of swept codes centred on the middle of the curve whose delay spans at least 500 ps. The ends of each branch curve, where the ramp is fastest, therefore fall outside it.

| Figure | Meaning |
|---|---|
| `inl_pp_ps` | differential INL of the pair, peak to peak, over the centred 500 ps window |
| `range_ps` | differential range, delay at code_d 511 minus delay at code_d 0 |
| `lsb_ps` | differential step, `range_ps` / 511 |
| `inl_ratio` | `inl_pp_ps` over `inl_branch_ps` |
| `inl_branch_ps` | INL of the wide branch over its own centred 500 ps window |
| `span_ref_ps`, `span_div_ps` | tuning span of each branch of the pair |
| `span_wide_ps` | tuning span of the wide branch |
| `dynamic_error_ps` | largest change of either branch delay in the dynamic periods against the sweep period with the same code |
| `power_mw` | power of the pair and its bias over the sweep |

## 4. Results

The following figures come from the schematic netlists (pre-layout) with no mismatch. The tt row is from `signoff sim signoff/parterre.toml dtc --corner tt`, and the ss_hot and ff_cold rows are from the same deck with the sign-off header, run with ngspice in the run folder and processed by `dtc_post.py`.

| Corner | `inl_pp_ps` | `range_ps` | `lsb_ps` | `inl_ratio` | `inl_branch_ps` | `span_ref_ps` | `span_div_ps` | `span_wide_ps` | `dynamic_error_ps` | `power_mw` |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.03 | 765.6 | 1.498 | 0.400 | 5.07 | 382.7 | 382.8 | 599.3 | 0.21 | 0.064 |
| ss_hot | 2.40 | 801.6 | 1.569 | 0.499 | 4.81 | 401.2 | 400.4 | 585.7 | 0.09 | 0.070 |
| ff_cold | 1.90 | 682.7 | 1.336 | 0.334 | 5.71 | 341.2 | 341.5 | 543.3 | 0.31 | 0.061 |

With the real `bbpd` as the load at tt (same deck otherwise, `signoff sim` at tt), the run gave `inl_pp_ps` = 2.22, `range_ps` = 765.6, `inl_ratio` = 0.437 and `dynamic_error_ps` = 0.21. The kit inverter load therefore lowers `inl_pp_ps` by 0.19 ps and `inl_ratio` by 0.04, and leaves the range unchanged.

Over the full code range the differential INL is 7.5 ps at tt, from the ends of each branch curve. Inside the window (code_d 82 to 429 at tt) the INL is set by steps of up to 1 ps where several bits change at once. The 0.15 fF wire load on each open bottom plate takes a fixed part of a femtofarad from every bit whatever its weight, and this error is odd in the code, so the pair does not cancel it. Sizing each capacitor for its effective step C²/(C + C_plate) is the next change to the bank.

## 5. CPU time

The following times are the user CPU of one ngspice process on this machine, shared with other runs, with the time step held at 2 ps. The slice is the first 20 ns of the same deck, which holds the densest edges, so it costs more per nanosecond than the whole run.

| Corner | Whole deck, 292 ns (s) | 20 ns slice (s) |
|---|---|---|
| tt | 813 | 61 |
| ss_hot | 828 | 64 |
| ff_cold | 735 | 68 |

## 6. Design failures

1. The first bank used a 1 fF LSB with the first-cut resistor bias, and the span at tt was 450 ps, at the top of the window. The step from code 255 to 256 was 1.73 ps against 0.88 ps per code elsewhere, because every bit loses the wire load of its bottom plate. The current was raised through the new bias (item 2), and the residue of the bit error is discussed in section 4.
2. The first-cut bias set its current as (vdd - vgs)/R. The span then follows R·C, and res_scale and cap_scale move together, so a hand estimate put it far outside 300 to 450 ps at the corners. It was replaced by the weak-inversion beta-multiplier before any corner run.
3. A bench that raised `en` at 1 ns measured a span of 5.3 ns at 52 ns, because the 1 pF on `vbp` in each branch was still charging. The bench now starts with the bias enabled at DC, and the settling from `en` is checked separately (section 2).
4. Adding the series pmos that stops the ramp (64 fins) raised the ss_hot span to 518 ps, because the two series switches left the source out of saturation near the trip point. The switches were doubled to 128 fins and the source to 192 fins, which gave 378 ps at ss_hot.
5. The first cut held `x` at vdd while `in` was high, so a code bit closing during that time would have pulled `x` down through its capacitor and could have glitched `out`. The latch that clears `x` once `out` is set removes the hazard, and `dynamic_error_ps` checks it.
6. With the footer-gated bias, the operating point with `en` low failed at ff_cold, because the core nodes floated. The core is now disabled by pulling its gates to the rails, and the start-up resistor hangs from `en`.
7. At ff_cold the operating point of the bench failed with NaN on every node while `bbpd` was the load, with or without nodesets on its latches and with the stepping options changed. The same deck converges with a kit INVx2 in its place, and `bbpd` alone converges. The load stays an INVx2 until the detector converges in this bench.
8. A maximum step of 4 or 5 ps failed with "timestep too small" at the first `bbpd` decision. Without `bbpd`, 5 ps runs but moves the delays by up to 1.3 ps against 2 ps, which is the size of the INL, so the step stays at 2 ps.
9. KLU stalled in the first nanoseconds of this deck, so the deck runs with the default Sparse solver.
10. Without the detector and the wide branch, the operating point at ff_cold still failed until `rshunt = 1e12` gave the open bottom plates a DC path. The leak is 0.7 pA, negligible against the charge of the bank.
11. A 128-code sweep with 16 dynamic periods cost 3.9 s of CPU per ns at tt on a 20 ns slice, so about 38 min per corner for its 580 ns. The sweep was cut to 64 codes and 8 dynamic periods.
