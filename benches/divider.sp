divider bench: every modulus from 8 to 31 at 6.0 GHz, two periods each
* ============================================================================
* divider.sp  -  MMD period count at 6.0 GHz over every modulus
* ============================================================================

.include spice/mmd.sp
.include build/kit_cells.sp
.include spice/loop_options.sp

.param tclk   = 166.6667p
.param tshift = 0

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
* The supply ramps from zero and the run starts from zero (uic) because the
* dynamic TSPC nodes leave the operating point without a unique solution.
vdd     vdd 0 pwl(0 0 100p {vdd})
vclk    clk_src 0 pulse(0 {vdd} 200p 15p 15p {tclk/2-15p} {tclk})
xclk1   0 vdd clk_src clk_b INVx2_ASAP7_75t_L
xclk2   0 vdd clk_b clk INVx4_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Modulus drivers
* ----------------------------------------------------------------------------
* Times count from a div_out edge found by a first short run (tshift). The
* words rise from 8 to 31, two periods each, with 16, 15, 16, 15 in the middle
* as in the loop, and jump from 31 to 8. Every other word is launched 120 ps
* after a div_out edge and the others 120 ps before the edge that captures
* them, so both sides of the 100 ps hold-off are exercised.
vmod4   mod4_bar 0 pwl(
+ 0 {vdd} 23.7867n {vdd} 23.7967n 0 28.2033n 0 28.2133n {vdd} 28.4533n {vdd}
+ 28.4633n 0 33.3700n 0 33.3800n {vdd} 33.6200n {vdd} 33.6300n 0 148.4533n 0
+ 148.4633n {vdd}
+ ) td={tshift}
vmod3   mod3_bar 0 pwl(
+ 0 0 23.7867n 0 23.7967n {vdd} 28.2033n {vdd} 28.2133n 0 28.4533n 0
+ 28.4633n {vdd} 33.3700n {vdd} 33.3800n 0 33.6200n 0 33.6300n {vdd}
+ 77.7867n {vdd} 77.7967n 0
+ ) td={tshift}
vmod2   mod2_bar 0 pwl(
+ 0 {vdd} 11.7867n {vdd} 11.7967n 0 23.7867n 0 23.7967n {vdd} 28.2033n {vdd}
+ 28.2133n 0 28.4533n 0 28.4633n {vdd} 33.3700n {vdd} 33.3800n 0 33.6200n 0
+ 33.6300n {vdd} 50.4533n {vdd} 50.4633n 0 77.7867n 0 77.7967n {vdd}
+ 110.4533n {vdd} 110.4633n 0 148.4533n 0 148.4633n {vdd}
+ ) td={tshift}
vmod1   mod1_bar 0 pwl(
+ 0 {vdd} 5.4533n {vdd} 5.4633n 0 11.7867n 0 11.7967n {vdd} 19.4533n {vdd}
+ 19.4633n 0 23.7867n 0 23.7967n {vdd} 28.2033n {vdd} 28.2133n 0 28.4533n 0
+ 28.4633n {vdd} 33.3700n {vdd} 33.3800n 0 33.6200n 0 33.6300n {vdd}
+ 38.7867n {vdd} 38.7967n 0 50.4533n 0 50.4633n {vdd} 63.4533n {vdd}
+ 63.4633n 0 77.7867n 0 77.7967n {vdd} 93.4533n {vdd} 93.4633n 0 110.4533n 0
+ 110.4633n {vdd} 128.7867n {vdd} 128.7967n 0 148.4533n 0 148.4633n {vdd}
+ ) td={tshift}
vmod0   mod0_bar 0 pwl(
+ 0 {vdd} 2.7867n {vdd} 2.7967n 0 5.4533n 0 5.4633n {vdd} 8.4533n {vdd}
+ 8.4633n 0 11.7867n 0 11.7967n {vdd} 15.4533n {vdd} 15.4633n 0 19.4533n 0
+ 19.4633n {vdd} 28.2033n {vdd} 28.2133n 0 28.4533n 0 28.4633n {vdd}
+ 33.3700n {vdd} 33.3800n 0 38.7867n 0 38.7967n {vdd} 44.4533n {vdd}
+ 44.4633n 0 50.4533n 0 50.4633n {vdd} 56.7867n {vdd} 56.7967n 0 63.4533n 0
+ 63.4633n {vdd} 70.4533n {vdd} 70.4633n 0 77.7867n 0 77.7967n {vdd}
+ 85.4533n {vdd} 85.4633n 0 93.4533n 0 93.4633n {vdd} 101.7867n {vdd}
+ 101.7967n 0 110.4533n 0 110.4633n {vdd} 119.4533n {vdd} 119.4633n 0
+ 128.7867n 0 128.7967n {vdd} 138.4533n {vdd} 138.4633n 0 148.4533n 0
+ 148.4633n {vdd}
+ ) td={tshift}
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

* wires from the drivers and to the load
cwclk   clk     0 {wire_cap}
cwmod4  mod4    0 {wire_cap}
cwmod3  mod3    0 {wire_cap}
cwmod2  mod2    0 {wire_cap}
cwmod1  mod1    0 {wire_cap}
cwmod0  mod0    0 {wire_cap}
cwdiv   div_out 0 {wire_cap}

.control
set num_threads=1

* first run finds a div_out edge to align the schedule
* The first cycles after the supply ramp run with whatever the word latches
* woke up with, so the schedule starts from the first edge after 4.5 ns, by
* which time the chain divides by 8.
tran 2.5p 6n 0 2.5p uic
let half = 0.5 * v(vdd)[length(time) - 1]
let t_align = 0
meas tran t_align when v(div_out)=$&half rise=1 td=4.5n
if t_align = 0
  echo divider: alignment run failed
  quit 1
end
let align = t_align
alterparam tshift = $&align
reset

* counted run, with the loop's options and step cap
* A 5 ps cap with the default trtol is faster at tt and ss_hot but aborts at
* ff_cold inside the first clock driver ("timestep too small").
let t_stop = align + 161.633e-9
set stop_time = $&t_stop
tran 2.5p $stop_time 0 2.5p uic
if time[length(time) - 1] < $stop_time - 1e-12
  echo divider: transient stopped early
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(clk) v(div_out) v(mod4) v(mod3) v(mod2) v(mod1) v(mod0)
.endc

.end
