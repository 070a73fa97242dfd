# Multi-modulus divider

## 1. Design

The divider (mmd) divides the DCO clock by the unsigned modulus on mod4..mod0, from 8 to 31. It is a chain of four TSPC 2/3 cells in the modular form of Vaucher [1], a bank of word latches, and a retimed output, in 130 transistors. Cell 0 runs at the input clock and each later cell runs at the clock output of the one before it. A cell divides its clock by two, or by three once in each output cycle when its program bit is set, and hands the end-of-cycle pulse (mod_out) back to the cell before it. With all four cells active the output period is 16 + 8·mod3 + 4·mod2 + 2·mod1 + mod0 input periods.

Each cell holds two TSPC flops. In terms of a = NOT clk_out, the prescaler flop computes a+ = NOT(a OR mod_out·p) and the end-of-cycle flop computes mod_out+ = a·mod_in. Both are built with the inverted signals, so that the third stage of each flop drives the next cell's clock or the end-of-cycle pulse directly, without an output inverter. The prescaler flop computes clk_out+ = NAND(clk_out, mod_n OR p_n) and the end-of-cycle flop computes mod_out+ = NOR(clk_out, mod_in_n). The program bits therefore enter each cell inverted (p_n), which is the polarity that a clocked-inverter latch gives.

Moduli 8 to 15 (mod4 = 0) take cell 3 out of the chain. The last cell (tspc23_end) computes mod_out+ = a OR NOT(mode)·mod_out, so with mode = 0 it holds a high mod_out high, and its program bit (mod3, always 1 in this range) stops its prescaler. Cell 2 then sees a permanent end-of-cycle request and acts as the last cell. The hold never raises mod_out, so cell 3 enters and leaves the chain at a cycle boundary, and the 15/16 crossing that the accumulator makes near 4 GHz gives no wrong cycle.

The output is div_out = NOR(mod_out0, mod_out1). Its rising edge is the falling edge of mod_out0, the output of a flop clocked by clk, so it follows one rising edge of clk by a fixed delay and carries none of the delay accumulated along the chain. div_out is low for three input periods and high for M - 3, which leaves the DTC at least five input periods of high input after each active edge. Cells 0 and 1 take div_out in place of NOT mod_out1, which saves an inverter: cell 0 as its inverted end-of-cycle request and cell 1 for its prescaler. At the clock edges of cell 1, mod_out1 is high or mod_out0 is low, so div_out equals NOT mod_out1 there. The two differ at one clock edge of cell 0, the one that ends mod_out0, and there cell 0's clk_out is high and masks the request.

## 2. Word latches

The word must be taken at one instant near each rising edge of div_out, because the chain reads its bits at different times. Counting in input periods before the div_out edge that ends a cycle, cell 3 reads mod3 seven periods before it, cell 2 reads mod2 three before, cell 1 reads mod1 one before, and cell 0 reads mod0 at the edge itself. The latches open on mod_out0, which is high for the input period just before each div_out edge, so a latch on it captures the word that stands within 100 ps of that edge. Bits 2 to 4 are read only while that latch is closed.

The following table gives the storage of each bit.

| Bit | Storage | Open while | Read by |
|---|---|---|---|
| mod0 | pass-gate latch, then clocked-inverter latch | mod_out0, then mod_out2 | cell 0 prescaler, at the div_out edge |
| mod1 | pass-gate latch, then clocked-inverter latch | mod_out0, then mod_out2 | cell 1 prescaler, one period before it |
| mod2 | clocked-inverter latch | mod_out0 | cell 2 prescaler |
| mod3 | clocked-inverter latch | mod_out0 | cell 3 prescaler |
| mod4 | pass-gate latch (mode) | mod_out0 | cell 3 hold |

Bits 0 and 1 are read too close to the mod_out0 window to use one latch, because cell 0 reads mod0 at the same clock edge that closes the window and cell 1 reads mod1 at the edge that opens it. Their second latch opens while mod_out2 is high, seven to three input periods before the next div_out edge, well clear of both the capture and their reads. The first latch drives only the gates of the second, so the transfer shares no charge.

## 3. Ports and cells

The divider subcircuit is `mmd vdd vss clk mod4 mod3 mod2 mod1 mod0 div_out` in spice/mmd.sp. It uses three leaf cells, listed in the following table.

| Cell | Instances | Devices | Contents |
|---|---|---|---|
| tspc23 | x0, x1, x2 | 24 | prescaler and end-of-cycle flops |
| tspc23_end | x3 | 28 | prescaler and end-of-cycle flop with the range hold, mod_n inverter |
| mmd_word | xw | 30 | word latches, mod_n0 and mod_n2 inverters, output NOR |

The leaf cell tspc23 has the following ports.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| clk_in | in | cell clock, clk for cell 0, clk_out of the cell before for the others |
| mod_in_n | in | inverted end-of-cycle request from the next cell |
| mod_n | in | inverted mod_out of this cell, for the prescaler |
| p_n | in | inverted program bit from mmd_word |
| clk_out | out | divided clock, active on its rising edge |
| mod_out | out | end-of-cycle pulse to the cell before, one clk_in period wide |

The cells are wired as follows.

| Instance | clk_in | mod_in_n | mod_n | p_n | clk_out | mod_out |
|---|---|---|---|---|---|---|
| x0 | clk | div_out | mod_n0 | p0_n | c1 | mo0 |
| x1 | c1 | mod_n2 | div_out | p1_n | c2 | mo1 |
| x2 | c2 | mod_n3 | mod_n2 | p2_n | c3 | mo2 |
| x3 (tspc23_end) | c3 | | | p3_n, mode | | mo3, mod_n3 |

Cell 0 must run at 6.0 GHz at ss_hot, so tspc23 uses l = 20 nm throughout, as do the mod_n0 inverter and the output NOR in mmd_word, which sit in cell 0's loop. The last cell runs at one eighth of the input frequency or less and the latches load once a cycle, so both use l = 40 nm and one or two fins.

## 4. Modulus timing

The modulus present at a rising edge of div_out sets the length of the output period that starts at the next rising edge. Counting the div_out rising edges as k, the word taken at edge k is the length from edge k+1 to edge k+2. The word must not change within 100 ps of a div_out rising edge.

In the loop the logic launches the modulus on the falling edge of clk_ref, about 2 ns after div_out edge k. That word is taken at edge k+1 and takes effect in the period from edge k+1 to edge k+2. Band, fine and gain codes that must change with the modulus belong to the same period.

## 5. Results

All figures are from the schematic (pre-layout). The bench benches/divider.sp drives the divider at 6.0 GHz from a sine source through a kit INVx4, drives the word pins straight from sources with 10 ps edges and loads div_out with a kit INVx2. Each net between these parts and the divider carries a wire_cap capacitor for its route.

In the loop, dco_buf drives the divider's clock and kit INVx1 cells drive the word pins. The bench clock is a little slower than the loop's. The following table gives the rise and fall times at clk between 0.07 and 0.6 V (plain ngspice runs of the deck's first 4 ns).

| Driver | ss_hot rise (ps) | ss_hot fall (ps) | ff_cold rise (ps) | ff_cold fall (ps) |
|---|---|---|---|---|
| kit INVx4 from the sine (this bench) | 14.5 | 12.7 | 8.9 | 7.5 |
| dco_buf from the sine | 12.1 | 11.5 | 5.8 | 5.2 |

dco_buf in place of the INVx4 rejected 703 time points of the ff_cold run (item 10 of section 7). The word pins change at least 118 ps from the nearest div_out edge, and an INVx1 would move each change by about 10 ps, so the ideal sources leave the capture test unchanged and take ten devices out of every Newton iteration.

The bench is one transient from zero (uic) with the supply up and the word latch outputs set to 8. It pauses on the first rising edge of div_out after 1 ns, which takes the word 8, places the word schedule on that edge and runs 82.1 ns past it. Each word is taken once. The following table gives the words in their order and the reason for each.

| Words | Reason |
|---|---|
| 8 | the word held over a capture, since the edge before the alignment edge also takes 8 |
| 9 to 31, rising | every modulus of the row, each after a change |
| 15, 16, 15, 17 | 15 to 16 changes every bit and brings cell 3 into the chain, and 16 to 15 takes it out, the crossing the accumulator makes near 4 GHz |

Every counted period except the first follows a change of word, and a change is what shows a cell clocked on the wrong phase (section 6). A second period of the same word repeats the same cycle of the chain. The previous bench took each word twice and found no miscount at any corner. Every other word is launched 120 ps after a div_out edge and the others 120 ps before the edge that takes them, so both sides of the 100 ps hold-off are exercised.

The post script checks each period against the word taken two edges before it, within 0.05 input periods, from the second rising edge of div_out on. The first edge comes within 0.2 ns of the start and ends no real cycle. It counts as an error a word that moves within 50 ps of its capture edge, a modulus not checked, a missing 15-to-16 or 16-to-15 crossing, and a div_out edge that follows a falling clk edge more closely than a rising one.

The deck runs with the loop's simulator options (spice/loop_options.sp) and a 3 ps step cap, where the loop uses 2.5 ps. A 3.33 ps cap aborts at ff_cold (section 7, items 7 and 11), and the abort moves with any change of the deck or the cells, so every corner and the doubled wire load must run through again after such a change. After the count it writes its accepted and rejected time points and Newton iterations (rusage) and a copy of the kernel's account of its own ngspice process. The post script prints them as time_points_accepted, time_points_rejected, newton_iterations and cpu_s (user plus system time). A missing or unreadable statistics file draws a warning from the post script and leaves the count standing.

The following table compares the `signoff sim` runs of this bench (run folders build/sim/divcpu_CORNER) with the sign-off run of commit 393e15c, which ran the previous bench (each word twice, INVx2 and INVx4 clock drivers, INVx1 word drivers, supply ramp and alignment after 4.5 ns).

| Corner | Bench | count_errors | Periods checked | Moduli checked | clk to div_out (ps) | Shortest high (ps) | Simulated (ns) | Time points | Newton iterations | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt      | previous | 0 | 49 | 24 | 20.8 | 850 | 164.08 | 65782 | 234254 | 224 |
| tt      | this     | 0 | 25 | 24 | 21.4 | 851 | 84.45 | 28260 | 101803 | 82 |
| ss_hot  | previous | 0 | 50 | 24 | 27.1 | 856 | 164.76 | 66054 | 228545 | 221 |
| ss_hot  | this     | 0 | 25 | 24 | 27.6 | 857 | 84.13 | 28151 | 100601 | 82 |
| ff_cold | previous | 0 | 49 | 24 | 16.9 | 846 | 164.07 | 65786 | 236131 | 229 |
| ff_cold | this     | 0 | 25 | 24 | 17.5 | 846 | 83.78 | 28054 | 102063 | 115 |

The count stays at zero at every corner. The runs rejected one time point at tt and ss_hot and six at ff_cold. The clock now reaches div_out 0.5 to 0.6 ps later, because the INVx4 alone gives a slower clock edge than the INVx2 and INVx4 did.

A corner now costs 82 to 115 CPU s against the budget of 120 s (2 minutes), from 221 to 229 s. The CPU of a Newton iteration moved from 0.81 ms (tt and ss_hot) to 1.13 ms (ff_cold) with the load that other simulations put on the eight cores, and an earlier set of runs of the same deck with the same counts took 103, 106 and 107 s. At the 0.96 to 0.97 ms of the sign-off run of commit 393e15c a corner would take 97 to 99 s, but a load that raises the cost of an iteration by a fifth over that run's takes a corner past 120 s. The iterations fell to 43 % because the simulated time fell from 164 to 84 ns, the devices from 156 to 142 (130 in the divider, 8 in the INVx4 and 4 in the load) and the time points a simulated nanosecond from 401 to 335 with the 3 ps cap. The run still takes 3.6 Newton iterations a point. The step cap (section 7, item 7) and the 468 input periods of one period of each modulus (78 ns) set the rest.

With the wire load doubled (`--at wire_cap=0.3e-15`, run folders build/sim/divcpu_ss_hot_w2 and build/sim/divcpu_ff_cold_w2) the count stays at zero. ss_hot gives 31.3 ps from clk to div_out, a shortest high of 866 ps, 10 rejected time points, 100490 Newton iterations and 84 CPU s, against 30.8 ps and 865 ps with the previous bench. ff_cold gives 19.3 ps and 850 ps with 100873 iterations and 84 CPU s, but it rejected 187 time points (153 with a 2.5 ps cap), so that case runs close to the abort of section 7, item 7. The previous bench was not run there.

The power of this version was not measured.

## 6. Limits

The word latches are dynamic. The hold was measured on mmd_word alone at ss_hot with its outputs loaded by kit INVx1 gates: the word was loaded, then every input bit was inverted and the enables held low for 95 ns. The latch outputs that drive the cells stayed within a quarter of the supply of their rail for at least 56 ns. The first latches of bits 0 and 1, which drive only the second latches, moved by a quarter of the supply after 20.5 ns and crossed mid-rail after 42 ns. The divider therefore holds a word for at least 20 ns at ss_hot, and a slow band-search cycle (13 ns at modulus 8 from 0.6 GHz) is well inside it.

Moduli 0 to 7 divide as 8 to 15, because mod4 = 0 takes cell 3 out of the chain whatever mod3 is.

A cell whose clock phase is inverted still divides a fixed modulus correctly, so the bench relies on the following to catch it. With cell 0 inverted, div_out follows falling clk edges. With cell 1, 2 or 3 inverted, a cycle model of the chain with these latches miscounts the periods after a modulus change, in every one of the three cases. With cell 1 or cell 2 clocked through an ideal inverter, this bench counted 30 and 22 errors at tt (plain ngspice runs of the deck, not the planted fault of the plan, section 6, which is not built yet).

## 7. Design failures

1. The operating point does not converge because the dynamic TSPC nodes have no DC path. The bench starts the transient with uic, with the word latch outputs preset to 8 (item 9).
2. In the first version a floating stage-1 node was lifted to 0.23 V by a device whose gate rose at the clock edge beside it, and the next stage discharged halfway. The stage-1 stacks are ordered against it: where a gate that moves after the clock edge sits next to the dynamic node, its move either turns its own device on or comes only while the node is high.
3. A cycle model of the chain showed that the usual range extension, which forces cell 2's request high while cell 3 runs free, gives a wrong first cycle on a crossing between 15 and 16, because cell 3's phase is arbitrary when it rejoins. Cell 3 now holds its mod_out high and its prescaler stopped while out of the chain.
4. A bare Vaucher chain reads its bits from seven input periods before the end of the cycle to the end, and at 4 GHz the logic's launch lands inside that span. The word latches fix it.
5. With one-fin evaluate devices in the last cell, its held mod_out dipped to 0.17 V at each clock edge, because the third stage pulled down before the second had discharged. The evaluate pair now has two fins and the third-stage pulldown one.
6. The first bench run assumed that the chain divides by 8 from the second div_out edge, but the first cycles run with the values the latches wake up with (12 input periods for the second one at tt). The launches drifted by about half a nanosecond and one word moved at its capture edge. The bench then aligned to the first edge after 4.5 ns, at 5.11 to 5.79 ns with the sine, so the run length follows the edge (item 9 gives the present start).
7. Every step cap above 2.5 ps aborted with "timestep too small" inside the first clock driver at some corner, in plain ngspice runs of the deck's first 10 to 40 ns: 3.33 ps at ff_cold after 17 ns with a pulse source and after 19 ns with the sine, 4 to 8 ps at ff_cold within the first 1.3 ns, and 5 ps at tt with the sine. The trouble node lies in whichever kit cell the source drives (INVx1, INVx2, INVx3, INVxp67 and BUFx2 were tried), and a 1 or 10 kΩ source resistance moves it to that cell's input. Newton fails there at every step down to 1e-23 s. Larger abstol, vntol, chgtol or reltol, KLU, itl4, gmin, xmu, a wire capacitor on clk_b and 5 ps source edges did not remove it. With a 5 ps cap, trtol 30 and trtol 7 (with xtrtol) ran 20 ns at ff_cold only by cutting the step as far as the 2.5 ps cap does, and trtol 20 with the sine aborted after 5 ns. A breakpoint 10 ps after each clock edge let a 5 ps cap through 20 ns at ff_cold but not a 6 ps cap. Gear integration ran 20 ns at a 10 ps cap, but it rejected one point in six and needed about as many Newton iterations as the 2.5 ps run with the sine. The cause is not found, so the deck kept the loop's 2.5 ps cap.

   Later probes, each at ff_cold with a 6 ps cap unless stated, show that the trouble follows the source and not the kit's extracted cells. With the sine on dco_buf the trouble node was dco_buf's mid node (0.35 ns), with the sine on the divider's clock pin it was node xa of cell 0, and with the word pins behind kit INVx1 cells it was the INVx1 on mod4, whose input was still. A 1 fF capacitor on mid or on clk moved the abort from 0.35 to 0.60 and 0.69 ns. Sparse in place of KLU, rshunt 0, gmin 1e-9 and itl4 of 200 aborted at the same instant. With dco_buf as the clock driver, a 3 ps cap ran the first 20 ns at every corner but rejected 110 and 118 time points at ff_cold and tt and saved 11 % of the Newton iterations. With the kit INVx4 it rejected 1 to 5 points there and saved 14 %, and a 3.33 ps cap aborted at ff_cold after 0.86 ns in the INVx4 (xclk.n_m0_d). Over the first 10 ns at tt, Gear needed 9 % more iterations than trap with a 2.5 ps cap, and 5 % fewer with a 4 ps cap but 535 rejected points. Over the first 15 ns at tt, reltol 1e-3, vntol 1e-4 and abstol 1e-8 together saved 6 % of the iterations, and the device evaluation takes about 80 % of the CPU (perf), so the cost follows devices times iterations.
8. In this ngspice (45) `rusage time` ("Total analysis time") is wall time: a run that shared its core with a busy process reported 12.9 s against 6.3 s of user CPU. The deck copies /proc/PID/stat of its own ngspice process instead, and the post script adds its utime and stime. The shell finds the process as its parent (PPID), and the dollar sign reaches it through a variable because ngspice expands $PPID itself.
9. Starting from all nodes at zero, the latches read 15 and the chain took about 5 ns to divide by 8. The deck now presets the latch outputs to 8 with .ic and aligns to the first edge after 1 ns (2 ns in the first runs of this start). With the doubled wire load at ff_cold that edge came at 1.018 ns, so the deck measures the edge from the instant div_out was low, and an edge already under way at the pause cannot be taken for the next one. This ngspice rejects an expression on a .ic line that names a node inside a subcircuit, so the high outputs start at 0.665 V, a high level at every corner. The first run of this start aligned at ss_hot on the second rising edge of div_out, and the post script, which then skipped two start-up edges, left the capture of 8 out (missing_checks 1). With the latches preset, only the first edge ends no real cycle, and the script now skips one.
10. With dco_buf as the clock driver, the loop's own, the ff_cold run rejected 703 time points against one with kit drivers, and the first 20 ns rejected 77 points, 47 to 238 with a kit INVx2 in front of dco_buf, and 171 with 30 Ω between dco_buf and the divider. A kit INVx4 straight from the sine rejected one point there, with edges slightly slower than dco_buf's, and the bench uses it.
11. With a 2.5 ps cap and the alignment after 2 ns the bench took about 119 000 Newton iterations a corner. One set of runs took 92 to 99 CPU s, and a second with the same counts took 101, 102 and 125 s, at 0.84 to 1.04 ms an iteration with the load on the machine, so ff_cold missed the budget. The cap went to 3 ps, which cuts the iterations by 14 %, and the run aligns after 1 ns, which saves eight input periods at ff_cold, where the first cycle ends before 2 ns.

## 8. References

1. C. S. Vaucher et al., "A family of low-power truly modular programmable dividers in standard 0.35-µm CMOS technology," IEEE Journal of Solid-State Circuits, vol. 35, no. 7, pp. 1039-1045, July 2000.
