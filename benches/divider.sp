divider bench: moduli 8 to 31 at 6.0 GHz, modulus launched mid-cycle
* ============================================================================
* divider.sp  -  MMD period count at 6.0 GHz over every modulus
* ============================================================================

.include spice/mmd.sp
.include build/kit_cells.sp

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
* Times count from a div_out edge found by a first short run (tshift). Each
* modulus is launched 0.6 ns after a div_out edge, the middle of the shortest
* cycle, and is captured at the next edge.
vmod4   mod4_bar 0 pwl(
+ 0 {vdd}  44.2667n {vdd}  44.2767n 0  226.9333n 0
+ 226.9433n {vdd}  232.1000n {vdd}  232.1100n 0  237.2667n 0
+ 237.2767n {vdd}  238.6000n {vdd}  238.6100n 0  241.2667n 0
+ 241.2767n {vdd}  243.7667n {vdd}  243.7767n 0  246.4333n 0
+ 246.4433n {vdd}  248.9333n {vdd}  248.9433n 0  251.6000n 0
+ 251.6100n {vdd}
+ ) td={tshift}
vmod3   mod3_bar 0 pwl(
+ 0 0  44.2667n 0  44.2767n {vdd}  119.6000n {vdd}
+ 119.6100n 0  232.1000n 0  232.1100n {vdd}  237.2667n {vdd}
+ 237.2767n 0  238.6000n 0  238.6100n {vdd}  241.2667n {vdd}
+ 241.2767n 0  243.7667n 0  243.7767n {vdd}  246.4333n {vdd}
+ 246.4433n 0  248.9333n 0  248.9433n {vdd}  251.6000n {vdd}
+ 251.6100n 0
+ ) td={tshift}
vmod2   mod2_bar 0 pwl(
+ 0 {vdd}  18.6000n {vdd}  18.6100n 0  44.2667n 0
+ 44.2767n {vdd}  77.9333n {vdd}  77.9433n 0  119.6000n 0
+ 119.6100n {vdd}  169.2667n {vdd}  169.2767n 0  226.9333n 0
+ 226.9433n {vdd}  237.2667n {vdd}  237.2767n 0  238.6000n 0
+ 238.6100n {vdd}  241.2667n {vdd}  241.2767n 0  243.7667n 0
+ 243.7767n {vdd}  246.4333n {vdd}  246.4433n 0  248.9333n 0
+ 248.9433n {vdd}  251.6000n {vdd}  251.6100n 0
+ ) td={tshift}
vmod1   mod1_bar 0 pwl(
+ 0 {vdd}  8.7667n {vdd}  8.7767n 0  18.6000n 0
+ 18.6100n {vdd}  30.4333n {vdd}  30.4433n 0  44.2667n 0
+ 44.2767n {vdd}  60.1000n {vdd}  60.1100n 0  77.9333n 0
+ 77.9433n {vdd}  97.7667n {vdd}  97.7767n 0  119.6000n 0
+ 119.6100n {vdd}  143.4333n {vdd}  143.4433n 0  169.2667n 0
+ 169.2767n {vdd}  197.1000n {vdd}  197.1100n 0  226.9333n 0
+ 226.9433n {vdd}  237.2667n {vdd}  237.2767n 0  238.6000n 0
+ 238.6100n {vdd}  241.2667n {vdd}  241.2767n 0  243.7667n 0
+ 243.7767n {vdd}  246.4333n {vdd}  246.4433n 0  248.9333n 0
+ 248.9433n {vdd}  251.6000n {vdd}  251.6100n 0
+ ) td={tshift}
vmod0   mod0_bar 0 pwl(
+ 0 {vdd}  4.6000n {vdd}  4.6100n 0  8.7667n 0
+ 8.7767n {vdd}  13.4333n {vdd}  13.4433n 0  18.6000n 0
+ 18.6100n {vdd}  24.2667n {vdd}  24.2767n 0  30.4333n 0
+ 30.4433n {vdd}  37.1000n {vdd}  37.1100n 0  44.2667n 0
+ 44.2767n {vdd}  51.9333n {vdd}  51.9433n 0  60.1000n 0
+ 60.1100n {vdd}  68.7667n {vdd}  68.7767n 0  77.9333n 0
+ 77.9433n {vdd}  87.6000n {vdd}  87.6100n 0  97.7667n 0
+ 97.7767n {vdd}  108.4333n {vdd}  108.4433n 0  119.6000n 0
+ 119.6100n {vdd}  131.2667n {vdd}  131.2767n 0  143.4333n 0
+ 143.4433n {vdd}  156.1000n {vdd}  156.1100n 0  169.2667n 0
+ 169.2767n {vdd}  182.9333n {vdd}  182.9433n 0  197.1000n 0
+ 197.1100n {vdd}  211.7667n {vdd}  211.7767n 0  226.9333n 0
+ 226.9433n {vdd}  237.2667n {vdd}  237.2767n 0  238.6000n 0
+ 238.6100n {vdd}  241.2667n {vdd}  241.2767n 0  243.7667n 0
+ 243.7767n {vdd}  246.4333n {vdd}  246.4433n 0  248.9333n 0
+ 248.9433n {vdd}  251.6000n {vdd}  251.6100n 0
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

.options method=trap

.control
set num_threads=1

* first run finds a div_out edge to align the schedule
tran 2p 3n uic
let half = 0.5 * v(vdd)[length(time) - 1]
let t_align = 0
meas tran t_align when v(div_out)=$&half rise=2
if t_align = 0
  echo divider: alignment run failed
  quit 1
end
let align = t_align
alterparam tshift = $&align
reset

* counted run
* A 2 ps step is 83 points an input period, above the 50 a cycle that period
* counting needs. It halves the CPU time of a 1 ps step with the same counts.
let t_stop = align + 262.667e-9
set stop_time = $&t_stop
tran 2p $stop_time uic
if time[length(time) - 1] < $stop_time - 1e-12
  echo divider: transient stopped early
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(clk) v(div_out) v(mod4) v(mod3) v(mod2) v(mod1) v(mod0)
.endc

.end
