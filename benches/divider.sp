divider bench: every modulus from 8 to 31 at 6.0 GHz, counted once each
* ============================================================================
* divider.sp  -  MMD period count at 6.0 GHz over every modulus
* ============================================================================

.include spice/mmd.sp
.include build/kit_cells.sp
.include spice/loop_options.sp

.param tclk    = 166.6667p
.param tlaunch = 20n

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
* The dynamic TSPC nodes leave the operating point without a unique solution,
* so the run starts from zero (uic) with the supply up and the word latches
* set to 8. The chain then divides by 8 from its second cycle. From all nodes
* at zero the latches read 15, and the chain took about 5 ns to settle.
* A kit INVx4 driven by a sine gives the clock. Its edges at clk are a little
* slower than those of dco_buf, the divider's driver in the loop (14.5 and
* 12.7 ps against 12.1 and 11.5 ps at ss_hot). dco_buf itself in this place
* rejected 703 time points of the ff_cold run, where the INVx4 rejects one.
* The sine posts no breakpoints, so the step cap alone sets the step.
vdd     vdd 0 {vdd}
vclk    clk_src 0 sin({vdd/2} {vdd/2} {1/tclk} 200p 0 -90)
xclk    0 vdd clk_src clk INVx4_ASAP7_75t_L

* word latch outputs: mod3 set, the others clear
* This ngspice rejects an expression on a .ic line that names a node inside
* a subcircuit, so the high outputs start at 0.665 V, a high level at every
* corner, and the latches restore them.
.ic v(xmmd.p0_n)=0.665 v(xmmd.p1_n)=0.665 v(xmmd.p2_n)=0.665
+ v(xmmd.p3_n)=0 v(xmmd.mode)=0

* ----------------------------------------------------------------------------
* Word schedule
* ----------------------------------------------------------------------------
* Times count from the div_out edge that takes the first word (8). The run
* finds that edge and sets it as each source's delay, and until then tlaunch
* holds the words still. Each word is taken once, and each count has its
* reason:
*   8                 the word held over a capture
*   9 to 31 rising    every modulus of the row, each after a change
*   15 to 16          every bit changes, and cell 3 joins the chain
*   16 to 15          cell 3 leaves the chain, as near 4 GHz in the loop
* Every other word is launched 120 ps after a div_out edge and the others
* 120 ps before the edge that takes them, so both sides of the 100 ps
* hold-off are exercised. The sources drive the word pins with 10 ps edges,
* like the logic's bridges. The loop puts a kit INVx1 between them, which
* moves each change by about 10 ps of the 120 ps margin, and without it the
* deck evaluates ten devices fewer at every iteration.
vmod4   mod4     0 pwl(
+ 0 0 14.0467n 0 14.0567n {vdd} 14.2867n {vdd} 14.2967n 0 19.2133n 0 19.2233n
+ {vdd}
+ ) td={tlaunch}
vmod3   mod3     0 pwl(
+ 0 {vdd} 14.0467n {vdd} 14.0567n 0 14.2867n 0 14.2967n {vdd} 19.2133n {vdd}
+ 19.2233n 0 37.7867n 0 37.7967n {vdd}
+ ) td={tlaunch}
vmod2   mod2     0 pwl(
+ 0 0 5.7133n 0 5.7233n {vdd} 14.0467n {vdd} 14.0567n 0 14.2867n 0 14.2967n
+ {vdd} 19.2133n {vdd} 19.2233n 0 24.7867n 0 24.7967n {vdd} 37.7867n {vdd}
+ 37.7967n 0 53.4533n 0 53.4633n {vdd}
+ ) td={tlaunch}
vmod1   mod1     0 pwl(
+ 0 0 2.5467n 0 2.5567n {vdd} 5.7133n {vdd} 5.7233n 0 9.5467n 0 9.5567n {vdd}
+ 14.0467n {vdd} 14.0567n 0 14.2867n 0 14.2967n {vdd} 19.2133n {vdd} 19.2233n
+ 0 19.4533n 0 19.4633n {vdd} 24.7867n {vdd} 24.7967n 0 30.9533n 0 30.9633n
+ {vdd} 37.7867n {vdd} 37.7967n 0 45.2867n 0 45.2967n {vdd} 53.4533n {vdd}
+ 53.4633n 0 62.2867n 0 62.2967n {vdd}
+ ) td={tlaunch}
vmod0   mod0     0 pwl(
+ 0 0 0.1200n 0 0.1300n {vdd} 2.5467n {vdd} 2.5567n 0 2.7867n 0 2.7967n {vdd}
+ 5.7133n {vdd} 5.7233n 0 5.9533n 0 5.9633n {vdd} 9.5467n {vdd} 9.5567n 0
+ 9.7867n 0 9.7967n {vdd} 14.0467n {vdd} 14.0567n 0 14.2867n 0 14.2967n {vdd}
+ 19.4533n {vdd} 19.4633n 0 24.5467n 0 24.5567n {vdd} 24.7867n {vdd} 24.7967n
+ 0 30.7133n 0 30.7233n {vdd} 30.9533n {vdd} 30.9633n 0 37.5467n 0 37.5567n
+ {vdd} 37.7867n {vdd} 37.7967n 0 45.0467n 0 45.0567n {vdd} 45.2867n {vdd}
+ 45.2967n 0 53.2133n 0 53.2233n {vdd} 53.4533n {vdd} 53.4633n 0 62.0467n 0
+ 62.0567n {vdd} 62.2867n {vdd} 62.2967n 0 71.5467n 0 71.5567n {vdd}
+ ) td={tlaunch}

* ----------------------------------------------------------------------------
* Divider and its load
* ----------------------------------------------------------------------------
xmmd    vdd 0 clk mod4 mod3 mod2 mod1 mod0 div_out mmd
xload   0 vdd div_out div_load INVx2_ASAP7_75t_L

* wires between the drivers, the divider and its load
cwclk   clk      0 {wire_cap}
cwmod4  mod4     0 {wire_cap}
cwmod3  mod3     0 {wire_cap}
cwmod2  mod2     0 {wire_cap}
cwmod1  mod1     0 {wire_cap}
cwmod0  mod0     0 {wire_cap}
cwdiv   div_out  0 {wire_cap}
cwload  div_load 0 {wire_cap}

.control
set num_threads=1

* pause on the first div_out rising edge after 1 ns
* Every capture takes 8, from the preset latches or from the pins, so any
* edge after the one at the start follows a capture of 8. The edge at the
* start comes within 0.2 ns and ends no real cycle. The run waits for
* div_out to be low, then stops at the next rising edge, which is well
* before the first word is launched 120 ps later. The tran line's stop time
* is only a bound, because the schedule ends a fixed time after that edge.
* A 3.33 ps step cap aborts at ff_cold with a time step too small in the
* INVx4 that the clock source drives, and larger caps aborted at tt and ff_cold
* (divider notes, section 7). The instant moves with any change of the deck
* or the cells, so the 3 ps cap holds only as long as every corner and the
* doubled wire load run through.
stop when time = 1n
tran 3p 100n 0 3p uic
delete all
stop when v(div_out) < 0.2
resume
let t_low = time[length(time) - 1]
delete all
stop when v(div_out) > 0.5
resume
delete all

* The edge is measured from the instant div_out was low, so an edge already
* under way at 1 ns is not taken for the one the run stopped on.
let half = 0.5 * v(vdd)[length(time) - 1]
let t_align = 0
meas tran t_align when v(div_out)=$&half rise=1 td=$&t_low
if t_align = 0
  echo divider: no div_out edge to align the schedule to
  quit 1
end
if t_align > 7e-9
  echo divider: alignment edge too late for the run length
  quit 1
end

* place the schedule and run to the end
let align = t_align
alter vmod4 td = $&align
alter vmod3 td = $&align
alter vmod2 td = $&align
alter vmod1 td = $&align
alter vmod0 td = $&align
let t_end = align + 82.1e-9
stop when time = $&t_end
resume
if time[length(time) - 1] < t_end - 1e-12
  echo divider: transient stopped early
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(clk) v(div_out) v(mod4) v(mod3) v(mod2) v(mod1) v(mod0)

* run statistics for the post script
* rusage reports wall-clock times in this ngspice, so the CPU time is taken
* from the kernel's account of the ngspice process. The dollar sign reaches
* the shell through a variable because ngspice would expand $PPID itself.
rusage accept rejected traniter > divider_points.txt
set dollar = $
shell cp /proc/{$dollar}PPID/stat divider_cpu.txt
.endc

.end
