# Reference buffer, BBPD, retiming gate and clock switch notes

## 1. Design

The four cells are xschem schematics in `xschem/cells`. Every device is an LVT FinFET at l = 40 nm, except where an edge or a decision window needs l = 20 nm, and every local net carries a `wire_cap` capacitor. All figures below come from the schematic netlists (pre-layout) and name the run that produced them.

### 1.1 Reference buffer

`ref_buf` is two inverters (8/6 fins, then 24/18 fins) that square up the 250 MHz reference and drive the logic, DTC_R, the clock switch and the retiming inverter, about 20 fF in all. It is non-inverting, so `ref_clk` rises with `ref_in`.

### 1.2 Bang-bang phase detector

The sampler is a StrongARM comparator with `div_dly` on one input device and `ref_dly` on the other. A NOR2 of the two inputs, followed by an inverter, clocks the tail, so the first edge to arrive fires the sampler. Each input reaches its device through two inverters matched to that clock path, so the sampler fires while both delayed inputs are still mid-edge and the larger of the two wins. Because neither input doubles as the clock, the circuit is symmetric between `ref_dly` and `div_dly`, and the offset is set by the matching of the two halves.

The sampler outputs go through two equal inverters into a NOR set-reset latch, which holds the decision while the sampler precharges with both inputs low. Its output `hold` is high when `div_dly` rose first. A static master-slave flop clocked by the rising edge of `clk_retime` retimes `hold`. Three inverters on the slave nodes drive the outputs.

The output polarities are listed in the following table.

| Output | Value after the rising edge of `clk_retime` | Drive |
|---|---|---|
| `early` | 1 when `div_dly` rose before `ref_dly` | 2/2 fins |
| `prop_dn` | equal to `early` | 4/4 fins |
| `prop_up` | complement of `early` | 4/4 fins |

`prop_dn` and `prop_up` come from the two slave nodes, so they move within one inverter delay of each other. The decision made at the reference edge reaches the DCO half a reference period later, plus the flop delay.

### 1.3 Retiming clock and its gate

On the analog top, `clk_retime` is `ref_clk` inverted by an INVx2 kit cell and passed through `retime_gate`, a clock gate of 12 transistors. A latch (a 2-fin transmission gate, a 1-fin inverter and a keeper of one fin at l = 80 nm) holds `prop_freeze` while `ref_clk` is low, and a NAND of the clock and the latched run level drives `clk_retime` through a 4/4-fin inverter. While `prop_freeze` is high the retiming clock stays low, so `early`, `prop_up` and `prop_dn` hold their last state. The logic launches `prop_freeze` just after a falling reference edge, so the change is taken at the next rising edge and acts from the falling edge after it, and no retiming pulse is ever cut. The watchdog's flag raises `prop_freeze` at any instant, but only once the reference has stopped, when the gate has no pulse left to cut. A reference that stops stops the retiming clock as well, so the pair also holds before the watchdog's flag arrives. The logic reads `early` only while the loop is closed, and the decision held in the open states is never used.

### 1.4 Clock switch

`clock_switch` is a glitch-free multiplexer of 71 transistors, output driver and status included. An OAI22 gates both clocks and three inverters (3/3, 12/10 and 48/40 fins at l = 20 nm) drive 100 fF, so that

`clk_out = (ref + not en_ref) and (dco + not en_dco)`

`clk_out` follows `ref` while `en_ref` is high and `dco` while `en_dco` is high, and it rests high while neither is. Each enable must therefore move only while its own clock is high. The DCO side takes `dco` as it comes, because the stopped ring holds its output high with the bias on or off: `en` low stops the first stage and turns on the pull-up of the third, which drives the ring's output (ring notes, section 1). A stopped DCO then gates to the resting level whatever `en_dco` holds.

The ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 0.7 V and ground |
| `rst_n` | input | low selects the reference and clears the DCO side |
| `ref` | input | 250 MHz reference from `ref_buf` |
| `dco` | input | DCO clock from `dco_buf`, high while the ring is stopped, with the bias on or off; after a power-up from 0 V with both off, high from 2.3 to 5.4 ns after the supply (section 3.6) |
| `sel` | input | high selects the DCO |
| `clk_out` | output | selected clock into 100 fF |
| `ref_selected` | output | high while the reference is selected (`en_ref`), to the logic |

Each side has a synchroniser of three static latches, open while its clock is high, low and high in turn. The first two latches form a flop on the falling clock edge, the last two a flop on the rising edge, so the enable moves only just after a rising edge. A latch is a transmission gate, an inverter that writes through the next transmission gate (2/2 fins) and a keeper inverter of one fin at l = 80 nm. The request to each side is gated by the enable of the other side (`d_ref = want_ref and not en_dco`, `d_dco = want_dco and not en_ref`), so one enable has fallen before the other can rise. An inverter on each clock (4/4 fins) gives the complement for the transmission gates.

The status output `ref_selected` is `en_ref` through an inverter on `en_ref_b` (one fin at l = 40 nm). It rises only after `en_dco` has fallen and falls before `en_dco` can rise, so while it is high no DCO pulse reaches `clk_out` and the ring may be stopped. Like `en_ref`, it moves just after a rising reference edge, and the logic takes it through two flops. The sequencer leaves its first state only on this status, and the behavioural tops of the model and of the logic bench take it from `model/clock_switch_model.sv`, which follows the same two synchronisers: the reference side on the falling and then the rising reference edge, the DCO side 1.5 DCO periods after its request and cleared at once by the reset, and the status 30 ps after the rising reference edge (sections 3.3 and 3.6).

Reset works as follows.

| Signal | Action while `rst_n` is low |
|---|---|
| select request | forced to the reference |
| middle DCO latch (`dco_s2_b`) | cleared at once by a PMOS on `rst_n` |
| DCO enable `en_dco` | follows the cleared latch while `dco` is high: with the ring stopped, at once, or after a power-up from 0 V as soon as the ring's output has charged past the buffer's threshold, 2.3 to 5.4 ns after the supply (section 3.6) |
| reference latches | not reset, they set `en_ref` on the first or second rising reference edge after `en_dco` falls |

The reference side is left to its own synchroniser because the reference runs through reset. The first full reference pulse then starts at most 2.5 periods after `rst_n` falls, plus the gate delays. The ring may be stopped at any time while `rst_n` is low, or at the instant it falls. Note that the clear acts while `dco` is high, so on a running ring a fall of `rst_n` within a few tens of picoseconds of a falling `dco` edge can cut the low pulse that follows it. A ring that stops while the DCO is selected and `rst_n` is high holds `clk_out` high, and only `rst_n` brings the reference back.

## 2. Benches

### 2.1 BBPD characterisation

`benches/bbpd.sp` drives `ref_dly` and `div_dly` from pulse sources through INVx1 and INVx2 kit inverters. Each 500 ps cycle gives one decision at a time difference that steps from -5 ps to +5 ps by 0.25 ps and then from -0.5 ps to +0.5 ps by 0.1 ps. `clk_retime` comes from a kit inverter, and each prop line is loaded by the gates of three 8-fin switches and 2 fF. The deck prints `offset_ps` (the time by which `div_dly` leads when half the decisions are early, from the fine sweep), `sign_errors` (decisions of the wrong sign beyond 1 ps), `prop_errors` (prop lines that disagree with `early`) and `energy_fj` per decision. The deck is not in the sign-off configuration and was run with a header equal to that of `signoff sim`.

### 2.2 Clock switch

`benches/clock_switch.sp` runs all cases in one transient. The reference comes through an INVx2 kit inverter and `ref_buf`, the DCO clock through INVx2 and INVx4 kit inverters, and `sel` and `rst_n` through INVx1 kit inverters. `clk_out` drives 100 fF, and every net between a driver and the switch carries `wire_cap`. The DCO runs at 3.996 GHz (N = 15 + 63/64), so its phase walks against the reference by 4 ps a reference period.

1. Power-up (reset case a). `rst_n` is low, the DCO is stopped high and the DCO-side latches are preset high with `.ic`. `rst_n` rises at 13 ns and the DCO starts at 14.04 ns.
2. Select timings. From 20 ns, `sel` toggles 64 times, 7.1865 ns apart, alternately to the DCO and back. The widest gap between toggle phases is 1.08 of an even spacing against the reference, for all toggles and for each direction, and 1.34 against the DCO. A switch takes at most 1.5 reference periods and 1.5 DCO periods, 6.4 ns, so each one completes before the next toggle.
3. Reset case b. After about 8 ns on the DCO, `sel` falls, `rst_n` is pulsed low for 2 ns and the DCO stops high, all at 494.57 ns, just after a falling reference edge. This is the latest phase for the reference side, 2.5 periods.

The DCO source starts and stops only in its high phase, so the source never makes a short pulse itself. `ref_selected` drives an INVx1 kit inverter, the input of the logic's synchroniser. The deck writes `clk_out`, the controls and the status and the schedule of the cases to the run folder, and `benches/clock_switch_post.py` prints the figures in the following table.

| Figure | Meaning |
|---|---|
| `min_pulse_ratio` | shortest high or low pulse of `clk_out` in the select window (20 to 494.5 ns), over the DCO period |
| `reset_ref_periods` | worse of the two reset cases, reference periods from `rst_n` low to the start of the first full reference pulse |
| `reset_a_ref_periods`, `reset_b_ref_periods` | the same for each case |
| `reset_min_pulse_ratio` | shortest pulse that overlaps either reset window, over the DCO period |
| `status_ref_periods` | reference periods from a request of the reference (`sel` or `rst_n` falling, and the start of the run) to the rise of `ref_selected`, worst over the 32 requests of the select timings and the two reset cases |
| `status_loop_periods` | reference periods from a request of the loop (`sel` rising while `rst_n` is high) to the fall of `ref_selected`, worst over the 32 requests |
| `status_errors` | requests after which `ref_selected` does not move exactly once the right way before the next request, and `clk_out` pulses shorter than a quarter of the reference period (the DCO's) that start or end while `ref_selected` is high |
| `power_mw` | switch supply while it passes the DCO clock (488 to 494 ns) |
| `cpu_s` | CPU seconds of the ngspice process, from its `/proc` entry at the end of the transient |
| `accepted_points`, `rejected_points` | time points of the transient, from `rusage` |

A full reference pulse is a high pulse within 10 % of half a reference period. A reset case with no such pulse reports its whole window (3.5 periods), which fails. The controls and the status are written at the simulator's own time points, and their edges are taken at half the supply. The three cost figures come from `run.log` and never fail a row. When a line is missing, the post script leaves its figure out and writes a warning to `post.log`. `tests/test_clock_switch_post.py` checks the post script on synthetic waveforms and a run log in `tests/cases/clock_switch_*`.

The deck runs with the loop deck's options (trap, trtol 100 with xtrtol 100, abstol 1e-10, chgtol 1e-16, rshunt 1e9) and the header's reltol of 1e-4, under a 10 ps largest step. The OSDI BSIM-CMG devices stop a transient with a time step too small when a step crosses a fast edge, so the step is also held short where the runs stopped. The reference source is a repeating PWL whose 50 ps edges are cut into 10 ps pieces, and breakpoints follow each reference, `sel` and `rst_n` edge by 10, 20 and 40 ps. The DCO source keeps its own breakpoints at the ends of its 15 ps edges. Looser settings stopped the run (section 4), and the instant of a stop moves with any change of the deck or the corner.

### 2.3 Retiming clock gate

`benches/retime_gate.sp` runs the retiming path of the analog top (section 1.3) with the detector and its loads of section 2.1 for 17 reference periods. The reference comes through two INVx2 kit inverters and `ref_buf`, and `ref_dly` and `div_dly` through INVx1 and INVx2 kit inverters, `div_dly` leading by 20 ps in even periods and lagging by 20 ps in odd ones, so every decision reverses the one before. `prop_freeze` comes through an INVx1 kit inverter 50 ps after falling reference edges, as the logic launches it, in a pattern with freezes and runs of one to four periods. In each period the deck reads `prop_up` and `early` 1 ns after the falling edge against the expected state: the period's decision when the freeze launched one period earlier was low, the state before otherwise. It prints `freeze_errors` (reads that differ), `enabled_edges` and `retime_pulses` (the retiming pulses, one for each enabled edge, with `retime_extra_pulses` for any after the last), `retime_shortest_ps` and `frozen_peak_share` (the highest level of `clk_retime` around each frozen edge, over the supply). The deck is in the sign-off configuration but no row reads it, so it runs only by name (`make retime-gate`).

### 2.4 Power-up in the sequencer's first state

`benches/switch_power_up.sp` powers up the output path of the top as the sequencer's first state (SWITCH) holds it: the ring stopped, the bias off, the switch in reset and the reference requested, with the switch's latches in either power-up state. It holds two copies of the path from the bias to `clk_out`, with the blocks and nets of `parterre_pll`: bias, reference buffer with the retiming inverter and gate, ring, `dco_buf`, divider with its clock buffer, and clock switch. `clk_out` drives 100 fF, and `ref_selected` and `div_clk` each drive an INVx1 kit inverter. The DTC pair and the detector do not touch this path and are left out. The logic's outputs are static in SWITCH and come from the rails through 1 kΩ, about the on-resistance of the kit cells that drive them: `bias_en`, `ring_en`, `rst_n` and `sel` low, `prop_freeze` high, `dtc_wide` low, and the reset codes (band 16, fine 512, dither 0, strength 3, gear 0, modulus 8). Every node starts at 0 V and the supply ramps in 0.5 ns. The switch's latches start from `.ic`: the DCO side set in one copy and clear in the other, the reference side clear in both. The reference is that of the clock switch bench (section 2.2) and runs from the start. The run lasts 24 ns, 5.9 reference periods after the ramp.

`benches/switch_power_up_post.py` prints the figures in the following table. Times are counted from the end of the ramp, and edges are taken at half the supply.

| Figure | Meaning |
|---|---|
| `set_status_periods`, `clear_status_periods` | reference periods to the rise of `ref_selected`, or the whole window when it does not rise |
| `set_ref_periods`, `clear_ref_periods` | reference periods to the start of the first full reference pulse at `clk_out` (section 2.2), or the whole window when there is none |
| `status_periods`, `ref_periods` | the later of the two copies |
| `misses` | copies whose status does not rise and stay high, that pass no full reference pulse, or whose `clk_out` makes a pulse shorter than 40 % of the reference period |
| `dco_clk_end_v` | the ring's output at the end of the run, the lower of the two copies |
| `cpu_s`, `accepted_points`, `rejected_points` | cost of the run, from `run.log` |

The post script fails when a copy's `en_dco` at the end of the ramp is not its preset, or when the waveform ends before the stop. Row `switch_power_up` requires `misses` to be 0 at each corner at -40 and at 125 °C, with the corner's supply and passives. `tests/test_switch_power_up_post.py` checks the post script on synthetic waveforms. The deck runs Gear's rule at the default trtol under a 50 ps largest step (section 4, item 16).

## 3. Results

All figures are from the schematic netlists (pre-layout) at the nominal `wire_cap` of 0.15 fF unless stated otherwise. The CPU times were taken while about six other simulations shared the eight cores, so they may read high.

### 3.1 Reference buffer

The reference buffer was run from two INVx1 kit inverters into 20 fF, with its own supply (run folder `refbuf_CORNER`). Edges are 10 % to 90 % of 0.7 V. The results are listed in the following table.

| Corner | Rise (ps) | Fall (ps) | Delay, rise / fall (ps) | Power at 250 MHz (uW) |
|---|---|---|---|---|
| tt | 28.6 | 26.9 | 27.7 / 27.7 | 3.2 |
| ss_hot | 54.8 | 41.2 | 40.1 / 37.7 | 2.8 |
| ff_cold | 16.5 | 18.5 | 20.1 / 20.9 | 3.7 |

### 3.2 BBPD

The following table lists the runs of `benches/bbpd.sp` on the final schematic (run folders `bbpd_CORNER`). The decision changes only at the two crossings of the sweep, so `energy_fj` leaves out the switching of the prop lines.

| Corner | offset_ps | sign_errors | prop_errors | energy_fj | CPU (s) |
|---|---|---|---|---|---|
| tt | 0.05 | 0 | 0 | 3.9 | 57 |
| ss_hot | 0.15 | 0 | 0 | 3.4 | 72 |
| ff_cold | 0.05 | 0 | 0 | 4.8 | 63 |

The coarse sweep put the 50 % point between 0 and +0.25 ps at every corner. The offset resolution is 0.1 ps.

### 3.3 Clock switch

The following table lists the runs of the final schematic and `benches/clock_switch.sp`, each from `signoff sim signoff/parterre.toml clock_switch --corner CORNER` (runs cs2_CORNER). The CPU time is the deck's own `cpu_s`, taken while four other simulations shared the eight cores, so it may read high.

| Corner | min_pulse_ratio | reset_ref_periods (a / b) | reset_min_pulse_ratio | power_mw | CPU (s) | Time points, accepted / rejected |
|---|---|---|---|---|---|---|
| tt | 0.471 | 2.46 (2.10 / 2.46) | 7.99 | 0.220 | 401 | 105 712 / 12 867 |
| ss_hot | 0.464 | 2.46 (2.10 / 2.46) | 0.483 | 0.193 | 355 | 97 820 / 8 077 |
| ff_cold | 0.477 | 2.45 (2.09 / 2.45) | 7.99 | 0.246 | 433 | 115 841 / 18 309 |

The status figures of the same runs are listed below. The delays after a rising reference edge come from plain runs of the deck's first 100 ns (runs stat_CORNER), which also saved `ref` and the two enables.

| Corner | status_ref_periods | status_loop_periods | status_errors | Status after the rising reference edge, rise / fall (ps) | Status after `en_ref`, rise / fall (ps) |
|---|---|---|---|---|---|
| tt | 1.550 | 1.498 | 0 | 33 / 27 | 25 / 21 |
| ss_hot | 1.554 | 1.501 | 0 | 46 / 36 | 34 / 27 |
| ff_cold | 1.547 | 1.496 | 0 | 25 / 22 | 18 / 17 |

The status follows every one of the 32 requests each way and the two reset cases once, and never reports the reference while a DCO pulse leaves the switch. Its worst delay, 1.55 periods (6.2 ns at tt), is the synchronisers' bound of 1.5 reference periods and 1.5 DCO periods with the gates, against the row's 2 periods. The model puts the status 30 ps after the rising reference edge, within the measured 22 to 46 ps.

All three rows are met. `min_pulse_ratio` is at least 0.06 above its limit of 0.40, and the reference returns after at most 2.46 of the three periods allowed. The shortest pulses in the select window are ordinary DCO low pulses of 116 to 120 ps, spread over the run, so the switch adds no short pulse at any of the 64 timings and the figure is set by the duty cycle of the DCO path. At ss_hot the last DCO low pulse before the stop ends 14 ps after `rst_n` falls, which gives the 0.483 there. At tt and ff_cold it ends just before, so the shortest pulse in either reset window is a full reference pulse (`reset_min_pulse_ratio` near 8).

An earlier deck, with `reltol=1e-3`, the default trtol, plain pulse sources and a 3 ps largest step (run folders `build/sim/clock/CORNER_final`), gave `min_pulse_ratio` 0.472, 0.463 and 0.478, within 0.4 ps of pulse width of the table, and reset figures within 0.001 of it. That deck took 369, 322 and 381 CPU seconds of `signoff sim` under similar load, with about 197 000 time points at tt.

With the wire load doubled (`--at wire_cap=0.3e-15`, run folder `build/sim/clock/ff_cold_wire2_cpu`, the cell before its status output), ff_cold gave `min_pulse_ratio` 0.471, `reset_ref_periods` 2.45 (2.10 / 2.45), `reset_min_pulse_ratio` 7.99 and 0.248 mW, with 118 430 accepted and 18 789 rejected time points in 220 CPU seconds. The previous deck gave 0.447 at ss_hot with the doubled load (run folder `build/sim/clock/ss_hot_wire2`), a margin of 0.047. tt and ss_hot were not run with the doubled load on this deck.

The bench costs 5.9 to 7.2 CPU minutes a corner in these runs, and 3.7 to 4.7 at the same time points in earlier runs under a load of 8 to 9, against 3 in the plan, and is not yet within it. A time point costs 2.0 to 2.4 ms with the 93 devices of the earlier deck under that load, and the DCO edges set most of the steps. The 64 switches need about 420 ns, since the slowest ones wait 1.5 reference periods and 1.5 DCO periods (6.45 ns at every corner), so the budget needs about 40 % fewer time points than the runs above. The schedule gives much less than that. A spacing of 6.867 ns spreads the toggles almost as evenly (widest gap 1.14 of an even spacing against the reference, 1.36 against the DCO) and saves 4 %, and starting the toggles and reset case b one reference period sooner saves 2 %. A larger step or a looser truncation control stops the run (section 4).

### 3.4 Retiming clock gate

The following table lists the runs of `benches/retime_gate.sp` (runs rg4_CORNER, from `signoff sim signoff/parterre.toml retime_gate --corner CORNER`).

| Corner | freeze_errors | retime_pulses / enabled_edges | retime_extra_pulses | retime_shortest_ps | frozen_peak_share |
|---|---|---|---|---|---|
| tt | 0 | 10 / 10 | 0 | 1999.9 | 0.004 |
| ss_hot | 0 | 10 / 10 | 0 | 1999.3 | 0.003 |
| ff_cold | 0 | 10 / 10 | 0 | 2000.3 | 0.004 |

At every corner the pair and `early` took each decision of a running period and held through every frozen one, freezes and runs of a single period included, and the retiming clock gave one full pulse for each enabled edge and stayed below 0.5 % of the supply at the frozen ones.

### 3.5 CPU of a 20 ns slice

Every deck was also run to 20 ns at each corner. The results are listed in the following table.

| Deck | tt (s) | ss_hot (s) | ff_cold (s) |
|---|---|---|---|
| bbpd.sp | 46 | 52 | 54 |

The clock switch deck is listed with its whole runs in section 3.3.

### 3.6 Power-up in the first state

The following table lists the runs of `benches/switch_power_up.sp` on the fixed ring, from `signoff sim signoff/parterre.toml switch_power_up --corner tt,ss_hot,ff_cold --at temp=-40,125` (run folder `build/signoff/new_rows4`). Each corner keeps its supply and passives (tt 0.70 V and nominal, ss 0.665 V and +15 %, ff 0.735 V and -15 %). Periods are counted from the end of the supply ramp, and the time at which `dco_clk` rises through half the supply from the start of the run. The CPU time is the deck's own `cpu_s`, with six runs sharing the eight cores.

| Corner, temperature | `dco_clk` at mid-rail (ns) | Status, set / clear (periods) | First full reference pulse, set / clear (periods) | misses | `dco_clk_end_v` (V) | CPU (s) |
|---|---|---|---|---|---|---|
| tt, -40 °C | 3.32 | 1.970 / 0.970 | 2.972 / 1.972 | 0 | 0.652 | 29 |
| tt, 125 °C | 3.84 | 1.972 / 0.972 | 2.975 / 1.975 | 0 | 0.616 | 53 |
| ss, -40 °C | 4.70 | 1.973 / 0.973 | 2.976 / 1.976 | 0 | 0.564 | 26 |
| ss, 125 °C | 5.41 | 1.975 / 0.975 | 2.979 / 1.979 | 0 | 0.520 | 69 |
| ff, -40 °C | 2.30 | 0.968 / 0.968 | 1.970 / 1.970 | 0 | 0.721 | 29 |
| ff, 125 °C | 2.65 | 1.969 / 0.969 | 2.972 / 1.972 | 0 | 0.703 | 52 |

From either state of its latches the switch raises `ref_selected` and passes the reference at every one of these corners. With the DCO side set, `en_dco` falls within 0.11 ns of `dco_clk` reaching mid-rail. Where that comes after the first falling reference edge, which the source starts at 2.30 ns, the reference side takes the request one period later, so the set copy trails the clear one by a period except at ff and -40 °C. `clk_out` makes no pulse shorter than 40 % of the reference period. `dco_clk` is still charging at the end of the run, through the 4-fin pull-up into the band-16 load.

A sweep of the same deck over tt, ss and ff with each corner's passives, at -40, 25 and 125 °C and at 0.665 and 0.735 V (18 runs, `--at temp=-40,25,125 --at vdd=0.665,0.735`, run folder `build/signoff/grid`), met the row at every run: the status rose within 1.975 periods and the first full reference pulse began within 2.98 periods in both copies, and `dco_clk` was at 0.52 to 0.72 V at the end. The passives were not crossed with the transistors, because `signoff sim` takes `res_scale` and `cap_scale` for this deck only from a corner; no passive lies on a DC path to `dco_clk`, so they move how fast it charges but not the level it rests at.

The same deck on the ring as it was before (commit 34054ee, run folder `old_rows4` of the same command) gave `misses` 1 at every run that finished: the set copy held `clk_out` low and never raised its status, with `dco_clk` at 0.315, 0.299 and 0.332 V at the end of the run at tt, ss and ff at -40 °C, and at 0.329 and 0.309 V at tt and ss at 125 °C. The run at ff and 125 °C stopped at 22.7 ns with a time step too small. The clear copy passed the reference at every corner there as well.

## 4. Design failures

1. The first sampler used `ref_dly` both as its clock and as the reference input, with dummy loads on `div_dly`. Its offset was 0.875 ps at tt and 1.125 ps at ss_hot. Removing a dummy or widening the `div_dly` device moved the offset by 0.25 to 0.5 ps, and that trim depended on the input drivers. The sampler was rebuilt to be symmetric, with a first-arrival clock.
2. With the first-arrival clock taken straight from the inputs, the sampler fired after both inputs had reached the rail and returned the same decision at every step. Two inverters on each input, matched to the clock path, now delay the inputs so that the sampler fires mid-edge.
3. The symmetric sampler still showed 0.625 ps of offset at tt. Only one latch output drove the retiming flop, and the unequal load kicked back into the sampler outputs. Two equal inverters now isolate the sampler from the latch, and the offset fell to 0.05 ps.
4. The first clock switch cleared the DCO-side enable while `dco` was low, which assumes a ring that rests low. `dco_stage` pulls its output high with `en` low, so in reset the enable would never clear and the reference would never appear. That switch then ran its DCO side on the inverted DCO input. The lean switch gates `dco` through an OR term instead, for which the resting high level is neutral.
5. The first bench at 1 ps steps and `reltol=1e-4` cost 145 s for 34 ns at tt, about 45 minutes for the whole deck. A 10 ps maximum step aborted at tt. A 5 ps step passed at tt and ss_hot but aborted at ff_cold with a time step too small, at a different instant in each variant tried (INVx1 or INVx2 reference driver, 20 ps or 50 ps source edges, a 2 kilohm source, `rshunt`, `xmu=0.4`, gear integration). A 2 ps step passed at ff_cold.
6. Toggles first spaced 9.066 ns apart fell on only 16 distinct reference phases, in groups of four. The step was changed to 9.0145 ns.
7. In the `.control` blocks, `>` in a `let` is taken as an output redirect, so the comparisons use `gt` and `lt`, and `vdd` names the node vector rather than the parameter, so the decks read `v(vdd)[0]`.
8. The lean switch first used latches of a single pass transistor (NMOS on the high phase, PMOS on the low phase), which need no clock inverters. An NMOS pass cannot write a 1 against a keeper at 0.7 V: the first reference latch stopped at 0.24 V with its input pulled down to 0.47 V. A longer keeper alone does not help, because an ASAP7 fin carries 43 uA at l = 20 nm, 35 uA at 40 nm and 25 uA at 80 nm (tt, 0.7 V). The latches now use transmission gates with 2-fin passes and writers, and keepers of one fin at 80 nm.
9. Largest steps of 4 ps and more stopped the switch bench with `reltol=1e-3` and a time step too small at some edges, always reported at the kit inverter that drives the reference. A 4 ps step passed tt and ss_hot and stopped ff_cold at 42 ns, a 5 ps step stopped ff_cold at 2.3 ns and a 10 ps step stopped tt. The same stop occurs with two project devices alone (a 6-fin inverter driving the gate of an 8-fin PMOS from a 50 ps pulse), where it came and went with the corner, the step, `rshunt`, gear integration, `gmin`, `itl4`, `trtol` and `reltol`, with no setting that removed it. An inverter driving only a capacitor never stopped.
10. The stop is reported at `xref_a.n_m0_d` whatever starts it, and an INVx1 reference driver stopped at the same instant as the INVx2. With the loop deck's options and a 10 ps step the run stopped on a reference edge at ff_cold (2.3 ns). With trtol 300 it also stopped 20 ps after a `sel` edge (41.6 ns) and, once both were guarded by breakpoints, at a switch-over at 52.58 ns, where the last time points show `en_dco_b` falling by 0.33 V in one 4 ps step while the reference driver was at rest. Once a step fails, ngspice cuts the step down to its minimum and stops. A step that crosses a fast edge must therefore be avoided rather than repaired. With breakpoints on the reference edges at least, trtol 200, a 25 ps step, and trtol 300 with reltol 3e-4 or 1e-3, with `xmu=0.3` or with gear integration each stopped at tt or ff_cold within 55 ns. trtol 300 with reltol 3e-5 passed 60 ns at ff_cold at the same CPU a simulated ns as the deck's settings, and trtol 7 with chgtol 1e-16 passed a 40 ns slice at tt at 2.6 times that CPU. Clock sources shaped by `tanh` of a sine, which have no breakpoints, stopped at the first DCO edges. The deck runs at trtol 100 with the breakpoints of section 2.2, which passed all three corners and the doubled wire load at ff_cold.
11. ngspice's `rusage` in this build reports wall time, under the names "Total elapsed time" and "Total analysis time": a run that shared its core with another process reported 1.96 s for 0.97 s of CPU. The deck therefore reads the CPU ticks of its own ngspice process from `/proc` through `shell`. ngspice substitutes every `$` in a `shell` line, even quoted, and splits words at commas, so the line uses neither.
12. A plain sine in place of the DCO pulse, which posts no breakpoints, stopped the bench at ff_cold with a 10 ps step (14.09 ns) and a 7 ps step (14.72 ns), both at `xref_a.n_m0_d` just after the DCO started. With a 5 ps step it passed the first 40 ns but took 9068 accepted points and 29 755 Newton iterations, against 8226 and 27 092 for the deck as it stands (plain ngspice runs of the deck's first 40 ns), so the DCO breakpoints stay and the bench is unchanged. `xref_a` is the cell that the reference source drives, and the divider bench shows the same pattern, where the stop moves to whichever cell a source drives (divider notes, section 7, item 7).
13. The first status inverter, one fin at l = 20 nm, stopped the tt run of the switch bench at 148.38 ns with a time step too small at `xref_a.n_m0_d`, about 80 ps after a rising reference edge, as the status rose after a request of the reference (run cs_tt). At l = 40 nm, like the slow select logic, the status edge is slower and every corner ran through (runs cs2_CORNER).
14. The first gate on the analog top was the kit's clock gate (ICGx1) behind an INVx1 for the enable. Its extracted netlist adds about 380 nodes, and a 30 ns slice of the whole-loop deck at tt took 378 s of analysis time against 312 s without it, at the same 12 350 time points (plain runs a and b from the deck of run lock_tt). `retime_gate` does the same with 12 transistors.
15. The retiming gate deck found no operating point at ff_cold (a singular matrix at the internal nodes of the prop lines' load devices, then gmin and source stepping failed, run rg2_ff_cold). With `rshunt=1e9`, as in the switch deck, it converges at every corner.
16. The first runs of the power-up deck stopped with a time step too small at some corners. With the loop decks' options (trapezoidal rule, trtol 100) and a 10 ps or 5 ps largest step the transient stopped during the 0.5 ns supply ramp, and with a 2 ns ramp, a 20 ns ramp, ramps cut into 10 ps or 5 ps pieces, an operating point in place of the ramp (which KLU and Sparse both found singular at the preset latches at four of six corners) or kit inverters in place of the 1 kΩ sources, runs still stopped at one corner or another (plain ngspice runs of copies of the deck, on commit 34054ee and on the fixed ring). On the fixed ring, trtol 20 and Gear's rule at trtol 20 stopped at the same instant at tt and -40 °C, 3.32 ns, as `dco_clk` rose through `dco_buf`'s threshold, and so did `itl4=100`, `gmin=1e-10`, `rshunt=1e8` and the Sparse solver. Gear's rule at the default trtol ran all six corners of the row on the fixed ring and five of six on the old one (ff at 125 °C stopped at 22.7 ns), at 26 to 69 CPU-s a run on the fixed ring (run folder `build/signoff/new_rows4`), and the deck keeps it.
