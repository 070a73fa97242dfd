# Multi-modulus divider

## 1. Design

The divider (mmd) divides the DCO clock by the unsigned modulus on mod4..mod0, from 8 to 31. It is a chain of four identical TSPC 2/3 cells (tspc23) in the modular form of Vaucher [1]. Cell 0 runs at the input clock and each later cell runs at the output of the one before it. A cell divides its clock by two, or by three once in each output cycle when its program bit is set, and hands the end-of-cycle pulse (mod_out) back to the cell before it. The prescaler flop computes a+ = NOT(a OR mod_out·p), the end-of-cycle flop computes mod_out+ = a·mod_in OR force·last·mod_out, and clk_out = NOT a. With all four cells active the output period is 16 + 8·mod3 + 4·mod2 + 2·mod1 + mod0 input periods.

Moduli 8 to 15 (mod4 = 0) take cell 3 out of the chain. Its mode register then sets force, which holds its mod_out high, and its program bit (mod3, always 1 in this range) stops its prescaler, so cell 2 sees a permanent end-of-cycle request and acts as the last cell. The hold only keeps a high mod_out high and never raises it, so cell 3 enters and leaves the hold at a cycle boundary and the 15/16 crossing, which the accumulator makes in every other cycle near 4 GHz, gives no wrong cycle.

Every cell loads its program bit and its mode bit into two TSPC registers on the rising edge of div_out. A bare Vaucher chain reads mod3 seven input periods before the end of the cycle and mod0 at the end, and at 4 GHz the logic's launch, 2 ns after the div_out edge, lands inside that span. With the registers the whole word is taken at one instant, 2 ns away from the launch on either side.

The output is taken from cell 0 as div_out = NOR(mod_out0, mod_out1). Its rising edge is the falling edge of mod_out0, the output of a flop clocked by clk, so it follows one rising edge of clk by a fixed delay and carries none of the delay accumulated along the chain. div_out is low for three input periods and high for M - 3, which leaves the DTC at least five input periods of high input after each active edge.

The prescaler and end-of-cycle flops use l = 20 nm because cell 0 must work at 6.0 GHz at ss_hot. The registers, the hold path and the inputs that never change during a cycle use l = 40 nm.

## 2. Ports

The leaf cell tspc23 has the following ports.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| clk_in | in | cell clock, clk for cell 0, clk_out of the cell before for the others |
| mod_in | in | end-of-cycle request from the next cell (tie to vdd in the last cell) |
| p | in | program bit, loaded on the rising edge of load |
| mod_en | in | 0 holds mod_out high (range extension), loaded on the rising edge of load |
| last | in | 1 only in the last cell; 0 disables the hold path statically |
| load | in | register clock, div_out of the divider |
| clk_out | out | divided clock, active on its rising edge |
| mod_out | out | end-of-cycle pulse to the cell before, one clk_in period wide |
| div | out | NOR(mod_out, mod_in), the divider output when taken from cell 0 |

The divider subcircuit is `mmd vdd vss clk mod4 mod3 mod2 mod1 mod0 div_out`, wired as follows.

| Instance | clk_in | mod_in | p | mod_en | last | div |
|---|---|---|---|---|---|---|
| x0 | clk | m1 | mod0 | vdd | vss | div_out |
| x1 | c1 | m2 | mod1 | vdd | vss | unused |
| x2 | c2 | m3 | mod2 | vdd | vss | unused |
| x3 | c3 | vdd | mod3 | mod4 | vdd | unused |

## 3. Modulus timing

The modulus present at a rising edge of div_out sets the length of the output period that starts at the next rising edge. Counting the div_out rising edges as k, the word captured at edge k is the length from edge k+1 to edge k+2. The word must not change within 100 ps of a capture edge. Runs at 6.0 GHz with the launch moved to 100 ps after the capture edge, and to 100 ps before it at the end of an eight-period cycle, counted every period right at ss_hot and at ff_cold.

In the loop the logic launches the modulus on the falling edge of clk_ref, about 2 ns after div_out edge k. That word is captured at edge k+1 and takes effect in the period from edge k+1 to edge k+2. Band, fine and gain codes that must change with the modulus belong to the same period.

The bench launches each word 0.6 ns after a div_out edge (the middle of the shortest cycle, eight periods of 6.0 GHz) and checks every period against the word captured two edges before.

## 4. Results

All figures are from the schematic (pre-layout) with the nominal wire load. The bench benches/divider.sp drives the divider at 6.0 GHz through two kit inverters, drives the modulus through kit inverters and loads div_out with an INVx2. It runs every modulus from 8 to 31 for three periods in rising order, jumps from 31 to 8 and then alternates 16 and 15 for eight periods. The post script checks each period against the word captured two edges before it, within 0.05 input periods, and counts a word that moves within 50 ps of its capture edge, or a modulus checked fewer than three times, as an error.

The following table gives the `signoff sim signoff/parterre.toml divider --corner X` runs.

| Corner | count_errors | Periods checked | Moduli checked | clk to div_out (ps) | CPU of the deck |
|---|---|---|---|---|---|
| tt      | 0 | 82 | 24 | 34.9 | 22.0 min wall, one thread |
| ss_hot  | 0 | 82 | 24 | 46.0 | 22.4 min wall, one thread |
| ff_cold | 0 | 82 | 24 | 28.4 | 1400 s (23.3 min) |

The deck simulates 265.7 ns (a 3 ns alignment run and 262.7 ns counted) with a 2 ps step. The tt and ss_hot runs were timed by their file dates only, and the ff_cold run with /usr/bin/time. The default limit of 30 minutes a run leaves little margin, so the bench entry needs `minutes = 60`.

The following table gives the CPU time of the same deck cut to a 19.8 ns counted slice (22.8 ns with the alignment run), at 6.0 GHz.

| Corner | CPU (s) |
|---|---|
| tt      | 120 |
| ss_hot  | 135 |
| ff_cold | 128 |

A 24.2 ns run at tt took 274 s with a 1 ps step and 156 s with a 2 ps step, with the same counts and a div_out delay that differed by 0.01 ps.

The divider draws 14.6 µW from its own supply at tt with a 4.0 GHz input and M = 16 (a 20 ns run, averaged from 4 ns to 20 ns). The charge of the clk input is drawn from the stage that drives it and is not included.

## 5. Limits

The program registers are dynamic. Once a modulus bit has changed after its capture edge, the register holds its old value for 17 ns at ss_hot before leakage flips it (a run of one cell). A word launched 2 ns before its capture edge, as in the loop, is far inside this. A run at ss_hot with a 1.0 GHz input and moduli 31, 8 and 16 gave one wrong period, in the cycle after a word that waited 27 ns for its capture edge, and every other period right. A static register would remove the limit at the cost of about 20 devices a cell.

Moduli 0 to 7 divide as 8 to 15, because mod4 = 0 takes cell 3 out of the chain whatever mod3 is.

## 6. Design failures

1. The operating point did not converge (gmin and source stepping both failed) because the dynamic TSPC nodes have no DC path. The bench ramps the supply from zero and starts the transient with uic.
2. The first run with the registers never produced a div_out edge. Every mode register woke up with its hold set, so cells 0 and 1 held mod_out high, div_out stayed low and the registers were never loaded. The last input now disables the hold path statically in cells 0 to 2.
3. The next run at tt divided by 8 and 4 alternately for M = 8. In the prescaler flop the NMOS driven by mod_out sat next to the dynamic stage-1 node, and mod_out rising at the clock edge lifted that floating node to 0.23 V. The evaluate stage then discharged halfway and cell 2's clock output toggled between its input edges. The program-bit NMOS, which does not move during a cycle, now sits next to the node and the mod_out NMOS next to ground, and the hold branch is ordered the same way.
4. A cycle model of the chain showed that the usual range extension, which forces cell 2's request high while cell 3 runs free, gives a wrong first cycle on a crossing between 15 and 16 (23 in place of 16), because cell 3's phase is arbitrary when it rejoins. Cell 3 now holds its mod_out high and its prescaler stopped while out of the chain, and the hold never raises mod_out, only keeps it.
5. The same model showed that the bits of a bare chain are read from seven input periods before the end of the cycle to the end, and mod4 acts at any clock edge of cell 3. A word launched 2 ns after the div_out edge at 4 GHz lands inside that span. The program registers on div_out fix both.
6. Runs with a 1 ps step cost 11 s of CPU for each simulated ns at tt, about 50 minutes for the full deck. The deck now uses a 2 ps step, which a 24 ns comparison showed to give the same counts.

## 7. References

1. C. S. Vaucher et al., "A family of low-power truly modular programmable dividers in standard 0.35-µm CMOS technology," IEEE Journal of Solid-State Circuits, vol. 35, no. 7, pp. 1039-1045, July 2000.
