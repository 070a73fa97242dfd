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

All figures are from the schematic (pre-layout). The bench benches/divider.sp drives the divider at 6.0 GHz through two kit inverters, drives the modulus through kit INVx1 inverters and loads div_out with an INVx2. Each of these nets and the clock carries a wire_cap capacitor for its route. The bench runs every modulus from 8 to 31 for two periods in rising order, with 16, 15, 16, 15 in place of the pairs of 15 and 16 as in the loop, and then jumps from 31 to 8. Every other word is launched 120 ps after a div_out edge and the others 120 ps before the edge that takes them, so the word pins change between 118 and 128 ps from the nearest div_out edge at every corner. The post script checks each period against the word taken two edges before it, within 0.05 input periods. It counts as an error a word that moves within 50 ps of its capture edge, a modulus checked fewer than two times, and a div_out edge that follows a falling clk edge more closely than a rising one.

The deck simulates 167.6 ns (a 6 ns alignment run and 161.6 ns counted) with the loop's simulator options (spice/loop_options.sp) and a 2.5 ps step cap. The following table gives the `signoff sim` runs of the divider bench at each corner, with tspc23_end and mmd_word in the library cells, and one run at ss_hot with the wire load doubled (`--at wire_cap=0.3e-15`). The run time is the wall time of one ngspice thread, taken from the run folder's file dates.

| Corner | count_errors | Periods checked | Moduli checked | clk to div_out (ps) | Shortest high (ps) | Run time (s) |
|---|---|---|---|---|---|---|
| tt                  | 0 | 51 | 24 | 21.1 | 849 | 307 |
| ss_hot              | 0 | 51 | 24 | 27.5 | 855 | 301 |
| ff_cold             | 0 | 51 | 24 | 17.2 | 845 | 328 |
| ss_hot, 2 wire_cap  | 0 | 52 | 24 | 31.5 | 863 | 285 |

The same deck run by plain ngspice at tt took 304 CPU s (/usr/bin/time, one thread). Without the seven bench wire capacitors it took 291 s at tt, 382 s at ss_hot and 343 s at ff_cold. A corner therefore costs five to six and a half CPU minutes, four times less than the previous version's deck but above the budget of 2 minutes a corner. The step cap sets it (section 7, item 7): the run takes about 430 time points a simulated nanosecond, 3.4 Newton iterations a point and about 1.2 ms an iteration.

The power of this version was not measured.

## 6. Limits

The word latches are dynamic. The hold was measured on mmd_word alone at ss_hot with its outputs loaded by kit INVx1 gates: the word was loaded, then every input bit was inverted and the enables held low for 95 ns. The latch outputs that drive the cells stayed within a quarter of the supply of their rail for at least 56 ns. The first latches of bits 0 and 1, which drive only the second latches, moved by a quarter of the supply after 20.5 ns and crossed mid-rail after 42 ns. The divider therefore holds a word for at least 20 ns at ss_hot, and a slow band-search cycle (13 ns at modulus 8 from 0.6 GHz) is well inside it.

Moduli 0 to 7 divide as 8 to 15, because mod4 = 0 takes cell 3 out of the chain whatever mod3 is.

A cell whose clock phase is inverted still divides a fixed modulus correctly, so the bench relies on the following to catch it. With cell 0 inverted, div_out follows falling clk edges. With cell 1, 2 or 3 inverted, a cycle model of the chain with these latches miscounts the periods after a modulus change, in every one of the three cases.

## 7. Design failures

1. The operating point does not converge because the dynamic TSPC nodes have no DC path. The bench ramps the supply from zero and starts the transient with uic.
2. In the first version a floating stage-1 node was lifted to 0.23 V by a device whose gate rose at the clock edge beside it, and the next stage discharged halfway. The stage-1 stacks are ordered against it: where a gate that moves after the clock edge sits next to the dynamic node, its move either turns its own device on or comes only while the node is high.
3. A cycle model of the chain showed that the usual range extension, which forces cell 2's request high while cell 3 runs free, gives a wrong first cycle on a crossing between 15 and 16, because cell 3's phase is arbitrary when it rejoins. Cell 3 now holds its mod_out high and its prescaler stopped while out of the chain.
4. A bare Vaucher chain reads its bits from seven input periods before the end of the cycle to the end, and at 4 GHz the logic's launch lands inside that span. The word latches fix it.
5. With one-fin evaluate devices in the last cell, its held mod_out dipped to 0.17 V at each clock edge, because the third stage pulled down before the second had discharged. The evaluate pair now has two fins and the third-stage pulldown one.
6. The first bench run assumed that the chain divides by 8 from the second div_out edge, but the first cycles run with the values the latches wake up with (12 input periods for the second one at tt). The launches drifted by about half a nanosecond and one word moved at its capture edge. The bench now aligns to the first edge after 4.5 ns.
7. A 5 ps step cap with the default trtol cut the CPU time by a third at tt and by half at ss_hot with the same counts, but at ff_cold it aborted with "timestep too small" inside the first clock driver, and so did a 4 ps cap. Gear integration, rshunt, 25 ps source edges, a sine source and an INVx1 first driver did not help at 5 ps. The bench keeps the loop's 2.5 ps cap.

## 8. References

1. C. S. Vaucher et al., "A family of low-power truly modular programmable dividers in standard 0.35-µm CMOS technology," IEEE Journal of Solid-State Circuits, vol. 35, no. 7, pp. 1039-1045, July 2000.
