# Multi-modulus divider

## 1. Design

The divider (mmd) divides the DCO clock by the unsigned modulus on mod4..mod0, from 8 to 31. It is a chain of four identical TSPC 2/3 cells (tspc23) in the modular form of Vaucher. Cell 0 runs at the input clock and each later cell runs at the output of the one before it. A cell divides its clock by two, or by three once in each output cycle when its program bit is set, and hands the end-of-cycle pulse (mod_out) back to the cell before it. With all four cells active the output period is 16 + 8·mod3 + 4·mod2 + 2·mod1 + mod0 input periods.

Moduli 8 to 15 (mod4 = 0) take cell 3 out of the chain. Its force register then holds its mod_out high, and its program bit (mod3, always 1 in this range) stops its prescaler, so cell 2 sees a permanent end-of-cycle request and acts as the last cell. The hold only keeps a high mod_out high and never raises it, so cell 3 enters and leaves the hold at a cycle boundary and the 15/16 crossing, which the accumulator makes in every other cycle near 4 GHz, gives no wrong cycle.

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

The modulus present at a rising edge of div_out sets the length of the output period that starts at the next rising edge. Counting the div_out rising edges as k, the word captured at edge k is the length from edge k+1 to edge k+2. The word must be stable from 100 ps before to 100 ps after the capture edge.

In the loop the logic launches the modulus on the falling edge of clk_ref, about 2 ns after div_out edge k. That word is captured at edge k+1 and takes effect in the period from edge k+1 to edge k+2. Band, fine and gain codes that must change with the modulus belong to the same period.

The bench launches each word 0.6 ns after a div_out edge (the middle of the shortest cycle, eight periods of 6.0 GHz) and checks every period against the word captured two edges before.

## 4. Results

## 5. Design failures

1. The operating point did not converge (gmin and source stepping both failed) because the dynamic TSPC nodes have no DC path. The bench ramps the supply from zero and starts the transient with uic.
2. The first transistor run at tt divided by 8 and 4 alternately for M = 8. In the prescaler flop the NMOS driven by mod_out sat next to the dynamic stage-1 node, and mod_out rising at the clock edge lifted that floating node to 0.23 V. The evaluate stage then discharged halfway and cell 2's clock output toggled between its input edges. The program-bit NMOS, which does not move during a cycle, now sits next to the node and the mod_out NMOS next to ground, and the hold branch is ordered the same way.
3. A cycle model of the chain showed that the usual range extension, which forces cell 2's request high while cell 3 runs free, gives a wrong first cycle on a crossing between 15 and 16 (23 in place of 16), because cell 3's phase is arbitrary when it rejoins. Cell 3 now holds its mod_out high and its prescaler stopped while out of the chain, and the hold never raises mod_out, only keeps it.
4. The same model showed that the bits of a bare chain are read from seven input periods before the end of the cycle to the end, and mod4 acts at any clock edge of cell 3. A word launched 2 ns after the div_out edge at 4 GHz lands inside that span. The program registers on div_out fix both.
5. The first run with the registers never produced a div_out edge. Every mode register woke up with its hold set, so cells 0 and 1 held mod_out high, div_out stayed low and the registers were never loaded. The last input now disables the hold path statically in cells 0 to 2.

