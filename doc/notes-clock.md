# Reference buffer, BBPD and clock switch notes

## 1. Design

The three cells are xschem schematics in `xschem/cells`. Every device is an LVT FinFET at l = 40 nm, except where an edge or a decision window needs l = 20 nm, and every local net carries a `wire_cap` capacitor. All figures below come from the schematic netlists (pre-layout) and name the run that produced them.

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

### 1.3 Clock switch

`clock_switch` is the usual glitch-free multiplexer. Each side has a two-flop synchroniser clocked on the falling edge of its own clock. The request to each side is gated by the other side's enable, and each enable gates its clock through a NAND2. A NAND2 combines the two gated clocks, and two inverters (12/10 and 48/40 fins at l = 20 nm) drive 100 fF.

The DCO side runs on the inverted DCO input. The ring rests with `dco` high when `en` is low (`dco_stage` pulls its output high), so the inverted clock rests low and a stopped DCO gates to nothing. The clock switch relies on this resting level.

Reset works as follows.

| Signal | Action while `rst_n` is low |
|---|---|
| select | forced to the reference |
| first DCO-side flop | cleared at once |
| DCO-side enable `en_dco` | cleared while the inverted DCO is low, which is at once when the ring is stopped |
| reference-side flops | not reset, they set `en_ref` on the next two falling reference edges |

The DCO-side enable is cleared only in the low phase of its gated clock, so a running DCO pulse is never cut. The reference side is left to its own synchroniser because the reference runs through reset, and clearing its enable at an arbitrary instant would cut a reference pulse. `clock_switch` has no status output, so the sequencer must allow three reference periods after `rst_n` falls before it stops the ring.

## 2. Benches

### 2.1 BBPD characterisation

`benches/bbpd.sp` drives `ref_dly` and `div_dly` from pulse sources through INVx1 and INVx2 kit inverters. Each 500 ps cycle gives one decision at a time difference that steps from -5 ps to +5 ps by 0.25 ps and then from -0.5 ps to +0.5 ps by 0.1 ps. `clk_retime` comes from a kit inverter, and each prop line is loaded by the gates of three 8-fin switches and 2 fF. The deck prints `offset_ps` (the time by which `div_dly` leads when half the decisions are early, from the fine sweep), `sign_errors` (decisions of the wrong sign beyond 1 ps), `prop_errors` (prop lines that disagree with `early`) and `energy_fj` per decision. The deck is not in the sign-off configuration and was run with a header equal to that of `signoff sim`.

### 2.2 Clock switch

`benches/clock_switch.sp` runs all cases in one transient. The reference comes through a kit inverter and `ref_buf`, the 4 GHz DCO clock through INVx2 and INVx4 kit inverters, and `sel` and `rst_n` through INVx1 kit inverters. `clk_out` drives 100 fF.

1. Power-up (reset case a). `rst_n` is low, the DCO is stopped high and both DCO-side flops are preset high with `.ic`. `rst_n` rises at 13 ns.
2. Select timings. From 20 ns, `sel` toggles 64 times, 9.0145 ns apart, alternately to the DCO and back. With this step the smallest gap between toggle phases is 0.9 of an even spacing, against both clocks.
3. Reset case b. After 6 ns on the DCO, `sel` falls, `rst_n` is pulsed low for 2 ns and the DCO stops high, all at 610.57 ns, just after a falling reference edge.

The DCO source starts and stops only in its high phase, so the source never makes a short pulse itself. The deck writes `clk_out` and the schedule of the cases to the run folder, and `benches/clock_switch_post.py` prints the figures in the following table.

| Figure | Meaning |
|---|---|
| `min_pulse_ratio` | shortest high or low pulse of `clk_out` in the select window, over the 250 ps DCO period |
| `reset_ref_periods` | worse of the two reset cases, reference periods from `rst_n` low to the start of the first full reference pulse |
| `reset_a_ref_periods`, `reset_b_ref_periods` | the same for each case |
| `reset_min_pulse_ratio` | shortest pulse that overlaps either reset window, over the DCO period |
| `power_mw` | switch supply while it passes the 4 GHz DCO clock (604 to 610 ns) |

A full reference pulse is a high pulse within 10 % of half a reference period. A reset case with no such pulse reports its whole window (3.5 periods), which fails. `tests/test_clock_switch_post.py` checks the post script on synthetic waveforms in `tests/cases/clock_switch_*`.

The deck sets `reltol=1e-3` and a 2 ps maximum step. At the configuration's `reltol=1e-4` the same slice costs about 1.2 to 1.4 times as much. On a 34 ns slice of the first switch revision at tt the DCO pulse widths moved by at most 0.6 ps between 1 ps and 5 ps steps, and by less than 0.1 ps between 1 ps and 2 ps.

## 3. Results

All figures are from the schematic netlists (pre-layout) at the nominal `wire_cap` of 0.15 fF. The CPU times were taken while about six other simulations shared the eight cores, so they may read high.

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

The following table lists the runs of the final `benches/clock_switch.sp`. The tt row is from `signoff sim signoff/parterre.toml clock_switch --corner tt`, and the ff_cold row from the same deck with the same header in the run folder `clock_switch_2ps_ff_cold_2ps`.

| Corner | min_pulse_ratio | reset_ref_periods (a / b) | reset_min_pulse_ratio | power_mw | CPU (s) |
|---|---|---|---|---|---|
| tt | 0.496 | 2.46 (2.10 / 2.46) | 7.99 | 0.223 | 1308 |
| ss_hot | 0.480 | 2.46 (2.10 / 2.46) | 0.482 | 0.195 | 629 |
| ff_cold | 0.498 | 2.45 (2.09 / 2.45) | 7.99 | 0.250 | 1403 |

The ss_hot row is from the same deck with a 5 ps step (run folder `clock_switch_ss_hot`), because the 2 ps run at ss_hot was not completed. An earlier 5 ps run at tt, with an INVx1 reference driver and 20 ps source edges, gave 0.493 against 0.496 at 2 ps. The last DCO pulse ends within a few picoseconds of the fall of `rst_n`. At ss_hot it overlaps the reset window, which gives 0.482 there.

The limit on `min_pulse_ratio` is 0.40 and the reset must bring the reference within three periods. At tt and ff_cold the last DCO pulse ends just before `rst_n` falls, so the shortest pulse in either reset window is a full reference pulse (`reset_min_pulse_ratio` near 8).

### 3.4 CPU of a 20 ns slice

Every deck was also run to 20 ns at each corner. The clock switch slice covers the power-up reset, where the DCO starts at 14 ns, and at ff_cold it costs more per nanosecond than the whole run (2.2 s/ns). The results are listed in the following table.

| Deck | tt (s) | ss_hot (s) | ff_cold (s) |
|---|---|---|---|
| bbpd.sp | 46 | 52 | 54 |
| clock_switch.sp | 34 | 45 | 117 |

The clock switch deck costs about 22 minutes a corner, far above the 4 minutes a corner in the plan's CPU budget. Most of it is the 64 toggles of 9 ns each with a 4 GHz clock at a 2 ps step.

## 4. Design failures

1. The first sampler used `ref_dly` both as its clock and as the reference input, with dummy loads on `div_dly`. Its offset was 0.875 ps at tt and 1.125 ps at ss_hot. Removing a dummy or widening the `div_dly` device moved the offset by 0.25 to 0.5 ps, and that trim depended on the input drivers. The sampler was rebuilt to be symmetric, with a first-arrival clock.
2. With the first-arrival clock taken straight from the inputs, the sampler fired after both inputs had reached the rail and returned the same decision at every step. Two inverters on each input, matched to the clock path, now delay the inputs so that the sampler fires mid-edge.
3. The symmetric sampler still showed 0.625 ps of offset at tt. Only one latch output drove the retiming flop, and the unequal load kicked back into the sampler outputs. Two equal inverters now isolate the sampler from the latch, and the offset fell to 0.05 ps.
4. The first clock switch cleared the DCO-side enable while `dco` was low, which assumes a ring that rests low. `dco_stage` pulls its output high with `en` low, so in reset the enable would never clear and the reference would never appear. The DCO side now runs on the inverted DCO input.
5. The first bench at 1 ps steps and `reltol=1e-4` cost 145 s for 34 ns at tt, about 45 minutes for the whole deck. A 10 ps maximum step aborted at tt. A 5 ps step passed at tt and ss_hot but aborted at ff_cold with a time step too small, at a different instant in each variant tried (INVx1 or INVx2 reference driver, 20 ps or 50 ps source edges, a 2 kilohm source, `rshunt`, `xmu=0.4`, gear integration). A 2 ps step passed at ff_cold.
6. Toggles first spaced 9.066 ns apart fell on only 16 distinct reference phases, in groups of four. The step was changed to 9.0145 ns.
7. In the `.control` blocks, `>` in a `let` is taken as an output redirect, so the comparisons use `gt` and `lt`, and `vdd` names the node vector rather than the parameter, so the decks read `v(vdd)[0]`.
