# Closed loop: integration notes

## 1. Design

The top level `spice/parterre_pll.sp` connects the bias, reference buffer, ring DCO and its buffer, divider, DTC pair, detector and clock switch as the plan draws them. The retiming clock of the detector is the reference clock inverted by an INVx2 kit cell, so decisions reach the proportional loads half a reference period after the reference edge. The logic (`rtl/`) runs in Icarus through d_cosim inside the same ngspice deck (`spice/logic_io.sp`), and every code port is driven by its own INVx1 kit inverter.

The closed-loop bench script `benches/loop_bench.py` runs the loop at the typical corner in three steps.

1. Presets from counts on transistors. The DCO, its buffer, the divider and the clock switch run with their real loads and static codes through kit inverters. A count of band 5 (the preset) at fine codes 0 and 1023 checks that the band holds 3.996 GHz, and stepping the band follows if it does not. The fine code is then found by a secant on the mean of the two proportional states, so that the loop starts with the decisions balanced.
2. Logic. `parterre/cosim.py` compiles the logic with the band, fine, gain, strength and frequency-word presets.
3. The whole loop. Every transient starts with uic from the operating point of the bias, ring and buffer alone (section 3). The ring is released by a short low pulse on its enable, and the reference comes through two INVx2 kit inverters.

The following table lists the modes of the bench.

| Mode | Run | Where it runs |
|---|---|---|
| lock | presets, then the whole loop for six reference periods from an unaligned start; prints the presets, Kp, the cost and the divider periods after the first three that are neither N nor N+1 DCO periods | `make lock`, CI |
| lock_periods | presets, an alignment pass that places a 32 ps error at the detector on the fifth edge, after the divider's start-up, then the whole loop for seven more periods; prints the start error, the correction per period, the divider counts and the power | `make lock-periods` |
| lock_periods_lsb | the same with the fine code one LSB up, for the agreement of the two corrections | `signoff sim signoff/parterre.toml lock_periods_lsb --corner tt` |

The correction per period is the least-squares slope of the per-period change of the detector error against the decisions that act on it (plan finding R3). A decision reaches the ring half a period after its edge, so the change from edge k to k+1 is fitted on the decisions of edges k and k-1, with an intercept that takes out the ring's static offset. An early decision must delay div_dly, so a sound loop gives a positive correction.

## 2. Results

All figures in this section come from the schematic netlists at the typical corner, with the ring before the band-bank rescale of the ring notes (the runs were made while the rescale was being checked). They are from `signoff sim signoff/parterre.toml lock --corner tt` and its `lock_periods` counterpart.

The following table gives the presets from the counts on transistors.

| Figure | Value |
|---|---|
| band holding 3.996 GHz | 5 (4.376 GHz at fine 0, 3.833 GHz at fine 1023) |
| fine preset | 685, giving 3.9962 GHz as the mean of the two proportional states |
| fine LSB | 0.53 MHz (133 ppm) |
| proportional step, prop_up against prop_dn, prop_str 3 | 90 to 160 ppm over three counts of 2 ns windows, which resolve about 30 ppm |
| count runs | five, about 1.5 CPU minutes each |

A three-period run of the lock mode, with the reset working, took 54 CPU seconds per simulated nanosecond (CI now runs six periods). It starts unaligned, so its detector error is hundreds of picoseconds and is not a figure of the loop. In the three-period run the divider's first two periods were 16 and 31 DCO periods: its mode registers start from the uic state, and the first launched word applies only to the third period, which that run did not reach. The six-period run counts the periods from the fourth reference period on. In the CI run with the rescaled ring (preset band 5, fine 187, 58 CPU s a nanosecond) every divider period from there on was 15 or 16 DCO periods. Its detector error, unaligned and far outside the detector's range, went from -739 to -827 ps over the last four periods, away from zero by 5 to 75 ps a period; whether that is the DTC codes, the pipeline or the loop's sign on transistors has not been analysed, so the whole-transistor loop is not yet shown to correct its phase.

A first pair of lock_periods runs, at the fine preset and one LSB above it, aligned the start error on the third edge. The divider's second period was 31 DCO periods, from its start-up state, and moved the phase by 3.9 ns right after the aligned edge, so both runs were stopped and give no figure. The bench now aligns on the fifth edge; it has not been run to completion since, so the correction per period on transistors and the agreement of the two corrections (plan finding R3) are not measured yet.

## 3. Design failures

**No operating point with the divider.** The whole PLL had no operating point. With the ring at its metastable point the divider's clock sits at mid-rail, and the TSPC cells' dynamic nodes have no unique solution, so gmin and source stepping failed, and a shunt of 1 GΩ on every node did not help. Every transient now starts with uic from the operating point of the bias, ring and buffer alone, computed under the same instance names as in parterre_pll, and the other nodes start at 0 V.

**Ring starved at the start.** The first uic runs never oscillated. With uic ngspice sets each capacitor's initial voltage from the `.ic` values of both its nodes, and vdd had none, so the 1 pF decoupling capacitors from vbp_ring to vdd started discharged and held the headers off. The bench now sets `.ic` on vdd, the logic supply and the ring enable as well.

**Ring frequency drifting after the start.** The first counts read the proportional step as -2400 ppm, with prop_up slower than prop_dn. The two states were counted one after the other in one run, and the ring was still speeding up: vbp_ring was held low by a single-fin nmos in the bias cell against the 3 pF of header decoupling, the header's kick at the ring's start lifted it to 60 mV, and it relaxed over tens of nanoseconds, so the ring ran 1.4 % faster after 28 ns than after 1 ns. The pull-down now has 32 fins. vbp_ring then stays within 2 mV of 0 V, the ring settles within 4 ns and drifts by 2.5e-4 over the next 25 ns, and each count starts 4 ns after the ring.

**Time step too small.** Runs with the divider stopped at about 1.7 ns with "timestep too small" at an internal node of a kit inverter. Gear integration failed the same way. Raising abstol to 1e-10 A and lowering chgtol to 1e-16 C let every run finish; the currents at the ring and divider nodes are microamperes, so 0.1 nA of tolerance does not move an edge by a measurable amount.

**Logic never reset.** The first whole-loop runs came up with band 5 but fine code 0, modulus 8 and unknown DTC codes. Icarus starts its inputs at 0 without an event, and with uic the reset driver's output also starts at 0 V and only rose, so the logic never saw rst_n fall. The reset now rises, falls and rises again in the first 110 ps.

**Cost of the event-driven simulation.** With any XSPICE event-driven instance in the deck, ngspice takes about three times as many time points in the whole loop (about 1500 accepted points a nanosecond against 505 with static codes from kit inverters). A single d_buffer with nothing connected to it has the same effect, and d_cosim adds under 2 % on top of it, whether it runs Icarus or a Verilator build of the same logic, which gives identical codes. A run limited to first-order integration takes even more points, so a drop of the integration order is not the cause. The mechanism inside ngspice has not been found.

## 4. Cost of the whole loop

The following table gives the cost of the whole loop at the typical corner, from 3 ns to 9 ns runs of the lock deck (plain ngspice, one thread, trap integration, a 5 ps largest step, reltol 1e-4 from the corner header unless stated). The machine was shared, so the times vary by about 15 %.

| Deck | Options | CPU per simulated ns |
|---|---|---|
| logic through d_cosim (Icarus), reset working | trtol 20 | 52 s |
| logic through d_cosim (Verilator build), reset working | trtol 20 | 52 s |
| static codes plus one unconnected d_buffer | trtol 20 | 52 s |
| static codes from kit inverters, no event-driven instance | trtol 20 | 20 s |
| static codes, reltol 1e-3 | trtol 7 | 30 s |
| static codes, reltol 1e-3 | trtol 20 | 22 s |
| static codes, reltol 1e-3, kit inverters without parasitics | trtol 20 | 17.5 s |
| static codes, reltol 2e-3 or 3e-3 | | does not converge past the first nanosecond |
| static codes, reltol 1e-3, gear integration | trtol 7 | 38 s |

The whole loop holds about 656 BSIM-CMG devices: the divider 232, the clock switch 120, the ring with its bias and buffer 99, the detector 63, the DTC pair 56, the kit inverters at the code ports 80 and the reference path 6. A run that starts 25 ps off and holds 40 periods after settling needs about 95 reference periods (380 ns) at the 0.5 ps a period of the proportional path, which at 52 s a nanosecond is about five and a half hours of CPU, and two hours even with static codes. That is far over the 30 minutes at which the specification allows the settling run to move to the behavioural model, but the typical-corner row demands the whole-transistor run, so lock_typical stays pending.

The attempts to bring the cost down are recorded here.

1. Integration options (trtol, reltol, largest step, gear): trtol = 20 saves about 25 %, and the ring frequency moves by 1.8e-4 between trtol 7 and 20, which the presets absorb because the counts use the same options. Coarser tolerances do not converge.
2. Co-simulation settings and simulator: the output delay of d_cosim (5 ps or 50 ps), its irreversible setting and a Verilator build in place of Icarus leave the number of time points unchanged, because the penalty comes with any event-driven instance.
3. Kit inverters without their extracted parasitics: about 18 % saved, not taken, because the drivers are meant to be the kit's own cells.

The next steps are smaller divider, clock switch and detector cells (together 415 devices, of which a lean design needs about half), and a stronger proportional path in the settling run's band, which shortens the settling.
