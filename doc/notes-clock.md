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

`benches/bbpd.sp` drives `ref_dly` and `div_dly` from pulse sources through INVx1 and INVx2 kit inverters. Each 500 ps cycle gives one decision at a time difference that steps from -5 ps to +5 ps by 0.25 ps and then from -0.5 ps to +0.5 ps by 0.1 ps. `clk_retime` comes from a kit inverter, and each prop line is loaded by the gates of three 8-fin switches and 2 fF. The deck prints `offset_ps` (the lead of `div_dly` at which half the decisions are early, from the fine sweep), `sign_errors` (decisions of the wrong sign beyond 1 ps), `prop_errors` (prop lines that disagree with `early`) and `energy_fj` per decision. The deck is not in the sign-off configuration and was run with a header equal to that of `signoff sim`.

### 2.2 Clock switch

`benches/clock_switch.sp` runs all cases in one transient. The reference comes through a kit inverter and `ref_buf`, the 4 GHz DCO clock through INVx2 and INVx4 kit inverters, and `sel` and `rst_n` through INVx1 kit inverters. `clk_out` drives 100 fF.

1. Power-up (reset case a). `rst_n` is low, the DCO is stopped high and both DCO-side flops are preset high with `.ic`. `rst_n` rises at 13 ns.
2. Select timings. From 20 ns, `sel` toggles 64 times, 9.0145 ns apart, alternately to the DCO and back. This step places the toggles within 0.9 of an even spacing over the phases of both clocks.
3. Reset case b. While running on the DCO, `sel` falls, `rst_n` is pulsed low for 2 ns and the DCO stops high, all at 606.57 ns, just after a falling reference edge.

The DCO source starts and stops only in its high phase, so the source never makes a short pulse itself. The deck writes `clk_out` and the schedule of the cases to the run folder, and `benches/clock_switch_post.py` prints the figures in the following table.

| Figure | Meaning |
|---|---|
| `min_pulse_ratio` | shortest high or low pulse of `clk_out` in the select window, over the 250 ps DCO period |
| `reset_ref_periods` | worse of the two reset cases, reference periods from `rst_n` low to the start of the first full reference pulse |
| `reset_a_ref_periods`, `reset_b_ref_periods` | the same for each case |
| `reset_min_pulse_ratio` | shortest pulse that overlaps either reset window, over the DCO period |
| `power_mw` | switch supply over the select window (half the time on each clock) |

A full reference pulse is a high pulse within 10 % of half a reference period. A reset case with no such pulse reports its whole window (3.5 periods), which fails. `tests/test_clock_switch_post.py` checks the post script on synthetic waveforms in `tests/cases/clock_switch_*`.

The deck sets `reltol=1e-3` and a 5 ps maximum step, because at the configuration's `reltol=1e-4` and 1 ps the 620 ns transient costs about four times as much. On a 34 ns slice at tt the pulse widths moved by at most 0.6 ps between 1 ps and 5 ps steps.

## 3. Results
