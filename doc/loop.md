# Closed loop: integration notes

## 1. Design

The top level `spice/parterre_pll.sp` connects the bias, reference buffer, ring DCO and its buffer, divider, DTC pair, detector and clock switch as the plan draws them. The retiming clock of the detector is the reference clock inverted by an INVx2 kit cell, so decisions reach the proportional loads half a reference period after the reference edge. The logic (`rtl/`) runs in Icarus through d_cosim inside the same ngspice deck (`spice/logic_io.sp`). Every code port is driven by a kit inverter, and the fine bits by the scaled drivers of `spice/fine_drivers.sp`.

The loop logic as it runs in the lock bench has the following parts.

| Part | Function |
|---|---|
| fcw_accumulator | first-order accumulator of the 21-bit frequency word; the residue is held back two cycles so that it reaches the DTCs with the modulus that produced its edge |
| dtc_control | centred map x = (511 - g)/2 + g·e, code_d = x and code_r = 511 - x, reset to x = 255 |
| loop_integrator | decisions into a 10.10 fixed-point level at 2^-SHIFT LSB a decision; a first-order delta-sigma modulator turns the level's 10 fraction bits into the carry of the fine code |
| parterre_logic | presets, the acquisition gear (ACQ_STR and ACQ_SHIFT for ACQ_PERIODS reference periods after reset, then PROP_STR and SHIFT), and the launch of every code and the modulus on the falling edge of clk_ref |

The closed-loop bench script `benches/loop_bench.py` runs every deck with the options of `spice/loop_options.sp`: trap integration, trtol 100 with a 2.5 ps largest step, and xtrtol 100 in the run folder's `.spiceinit`, so that the decks with XSPICE instances and the counts without them take the same steps. Each loop deck checks its log for "Override trtol to 100". A lock run goes through the following steps.

1. Band and fine preset from counts on transistors. The ring with its buffer, the divider and the clock switch as loads is counted in band 5 at fine codes 0 and 1023 (7 ns segments), and then at the fine estimate with prop_up and prop_dn held at the lock strength and at the acquisition strength (14 ns segments, 48 periods each after 1.5 ns of settling, cut to whole divider cycles). The proportional step Kp is the difference of the two mean frequencies over their mean, computed by `parterre.measure.proportional_step`, the function that the dco bench uses too. The fine preset is the fractional code that puts the mean of the two proportional states on 3.996 GHz, with the ring's period taken as linear in the fine code; the fraction goes to the integrator's fraction bits.
2. DTC gain. The bias, reference buffer, DTC pair and detector run from the loop's operating point with the codes of x stepped once a period over 150 to 360 on the falling edge. The slope of div_dly - ref_dly against x gives the pair's step s, and the gain word is 128·T_DCO/s. The first four periods hold the reset codes and show how far the pair moves from its initial conditions.
3. Operating point. Every transient starts with uic from the operating point of the bias, ring, buffer, reference buffer, retiming inverter, DTC pair and detector, with the DTC inputs low and the logic's reset codes on the DTCs, so every node that holds charge, the DTC mirror nodes included, starts where it runs. The divider and the clock switch start at 0 V, because their dynamic nodes leave the whole PLL without an operating point.
4. Alignment. Short passes of six reference periods set the reference delay so that the detector error on the fifth reference edge, after the divider's start-up, is 30 ps.
5. The lock run: 59 reference periods from that edge. The loop closes in the acquisition gear (strength 3) and drops to strength 1 on the 28th reference edge after reset. The bench prints the start error, the peak error over the last 40 periods, the periods to settle within 10 ps, the correction per period over the hold window, the divider's miscounts, the supply power over the hold window, the devices in the deck, and the cost.

The correction per period is the least-squares slope of the per-period change of the detector error against the decisions that act on it (plan finding R3). A decision reaches the ring half a period after its edge, so the change from edge k to k+1 is fitted on the decisions of edges k and k-1, with an intercept that takes out the ring's static offset. An early decision must delay div_dly, so a sound loop gives a positive correction.

The following table lists the modes of the bench.

| Mode | Run | Where it runs |
|---|---|---|
| lock | every analog block as transistors, from the presets above | `make lock`, CI at tt |
| lock_lsb | the same with the fine preset one LSB up, for the agreement of the two corrections | `make lock-lsb` |
| swap_model | the behavioural DCO and divider of `model/dco_divider.sv` in Icarus, fitted to the counts, with the transistor bias, reference buffer, DTC pair and detector | `make lock-swaps` |
| swap_divider | the behavioural DCO driving the transistor buffer, divider and clock switch | `make lock-swaps` |
