divider bench: every modulus from 8 to 31 at 6.0 GHz, two periods each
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
* The supply ramps from zero and the run starts from zero (uic) because the
* dynamic TSPC nodes leave the operating point without a unique solution.
* The clock source is a sine, so it posts no breakpoints and the 2.5 ps cap
* alone sets the step. The two kit inverters square it up.
vdd     vdd 0 pwl(0 0 100p {vdd})
vclk    clk_src 0 sin({vdd/2} {vdd/2} {1/tclk} 200p 0 -90)
xclk1   0 vdd clk_src clk_b INVx2_ASAP7_75t_L
xclk2   0 vdd clk_b clk INVx4_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Modulus drivers
* ----------------------------------------------------------------------------
* Times count from the div_out edge that takes the first word. The run finds
* that edge and sets it as each source's delay, and until then tlaunch holds
* the words still. The words rise from 9 to 31, two periods each, with 16, 15,
* 16, 15 in the middle as in the loop, and jump from 31 to 8. Every other word
* is launched 120 ps after a div_out edge and the others 120 ps before the
* edge that captures them, so both sides of the 100 ps hold-off are exercised.
vmod4   mod4_bar 0 pwl(
+ 0 {vdd} 21.1200n {vdd} 21.1300n 0 25.5366n 0 25.5466n {vdd} 25.7866n {vdd}
+ 25.7966n 0 30.7033n 0 30.7133n {vdd} 30.9533n {vdd} 30.9633n 0 145.7866n 0
+ 145.7966n {vdd}
+ ) td={tlaunch}
vmod3   mod3_bar 0 pwl(
+ 0 0 21.1200n 0 21.1300n {vdd} 25.5366n {vdd} 25.5466n 0 25.7866n 0
+ 25.7966n {vdd} 30.7033n {vdd} 30.7133n 0 30.9533n 0 30.9633n {vdd}
+ 75.1200n {vdd} 75.1300n 0
+ ) td={tlaunch}
vmod2   mod2_bar 0 pwl(
+ 0 {vdd} 9.1200n {vdd} 9.1300n 0 21.1200n 0 21.1300n {vdd} 25.5366n {vdd}
+ 25.5466n 0 25.7866n 0 25.7966n {vdd} 30.7033n {vdd} 30.7133n 0 30.9533n 0
+ 30.9633n {vdd} 47.7866n {vdd} 47.7966n 0 75.1200n 0 75.1300n {vdd}
+ 107.7866n {vdd} 107.7966n 0 145.7866n 0 145.7966n {vdd}
+ ) td={tlaunch}
vmod1   mod1_bar 0 pwl(
+ 0 {vdd} 2.7866n {vdd} 2.7966n 0 9.1200n 0 9.1300n {vdd} 16.7866n {vdd}
+ 16.7966n 0 21.1200n 0 21.1300n {vdd} 25.5366n {vdd} 25.5466n 0 25.7866n 0
+ 25.7966n {vdd} 30.7033n {vdd} 30.7133n 0 30.9533n 0 30.9633n {vdd}
+ 36.1200n {vdd} 36.1300n 0 47.7866n 0 47.7966n {vdd} 60.7866n {vdd}
+ 60.7966n 0 75.1200n 0 75.1300n {vdd} 90.7866n {vdd} 90.7966n 0 107.7866n 0
+ 107.7966n {vdd} 126.1200n {vdd} 126.1300n 0 145.7866n 0 145.7966n {vdd}
+ ) td={tlaunch}
vmod0   mod0_bar 0 pwl(
+ 0 {vdd} 0.1200n {vdd} 0.1300n 0 2.7866n 0 2.7966n {vdd} 5.7866n {vdd}
+ 5.7966n 0 9.1200n 0 9.1300n {vdd} 12.7866n {vdd} 12.7966n 0 16.7866n 0
+ 16.7966n {vdd} 25.5366n {vdd} 25.5466n 0 25.7866n 0 25.7966n {vdd}
+ 30.7033n {vdd} 30.7133n 0 36.1200n 0 36.1300n {vdd} 41.7866n {vdd}
+ 41.7966n 0 47.7866n 0 47.7966n {vdd} 54.1200n {vdd} 54.1300n 0 60.7866n 0
+ 60.7966n {vdd} 67.7866n {vdd} 67.7966n 0 75.1200n 0 75.1300n {vdd}
+ 82.7866n {vdd} 82.7966n 0 90.7866n 0 90.7966n {vdd} 99.1200n {vdd}
+ 99.1300n 0 107.7866n 0 107.7966n {vdd} 116.7866n {vdd} 116.7966n 0
+ 126.1200n 0 126.1300n {vdd} 135.7866n {vdd} 135.7966n 0 145.7866n 0
+ 145.7966n {vdd}
+ ) td={tlaunch}
xdrv4   0 vdd mod4_bar mod4 INVx1_ASAP7_75t_L
xdrv3   0 vdd mod3_bar mod3 INVx1_ASAP7_75t_L
xdrv2   0 vdd mod2_bar mod2 INVx1_ASAP7_75t_L
xdrv1   0 vdd mod1_bar mod1 INVx1_ASAP7_75t_L
xdrv0   0 vdd mod0_bar mod0 INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Divider and its load
* ----------------------------------------------------------------------------
xmmd    vdd 0 clk mod4 mod3 mod2 mod1 mod0 div_out mmd
xload   0 vdd div_out div_load INVx2_ASAP7_75t_L

* wires between the drivers, the divider and its load
cwclkb  clk_b    0 {wire_cap}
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

* pause on the first div_out rising edge after 4.5 ns
* The first cycles after the supply ramp run with whatever the word latches
* woke up with, and by 4.5 ns the chain divides by 8. The run waits for
* div_out to be low, then stops at the next rising edge, which is well
* before the first word is launched 120 ps later. The tran line's stop time
* is only a bound, because the schedule ends a fixed time after that edge.
* Every step cap above 2.5 ps aborts inside the first clock driver at some
* corner ("timestep too small"), so the loop's cap stays.
stop when time = 4.5n
tran 2.5p 166n 0 2.5p uic
delete all
stop when v(div_out) < 0.2
resume
delete all
stop when v(div_out) > 0.5
resume
delete all
let half = 0.5 * v(vdd)[length(time) - 1]
let t_align = 0
meas tran t_align when v(div_out)=$&half rise=1 td=4.5n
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
let t_end = align + 158.967e-9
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
