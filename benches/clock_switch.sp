* clock_switch: pulse widths over 64 select timings and two reset cases
* ============================================================================
* clock_switch.sp - glitch-free clock switch bench
* ============================================================================

.include build/kit_cells.sp

* reltol=1e-3 in place of the configuration's 1e-4 halves the cost. Pulse
* widths moved by less than 1 ps on a 34 ns slice at tt. A 5 ps maximum step
* stopped the ff_cold run with a time step too small, so the step is 2 ps.
.options method=trap reltol=1e-3

vdd vdd    0 {vdd}
vsw vdd_sw 0 {vdd}

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* The reference comes through an INVx2 kit inverter and the reference buffer,
* the 4 GHz DCO clock through two kit inverters. A stopped DCO rests high, as
* the ring does with en low. dco_run moves only in the high phase of the
* source, so the source itself never makes a short pulse.
vref ref_src_b 0 pulse({vdd} 0 0.3n 50p 50p 1.95n 4n)
xref_a 0 vdd ref_src_b ref_in INVx2_ASAP7_75t_L
xref_b vdd 0 ref_in ref ref_buf

vdco dco_raw 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
bdco dco_src 0 v = {vdd} - ({vdd} - v(dco_raw)) * v(dco_run) / {vdd}
xdco_a 0 vdd dco_src dco_b INVx2_ASAP7_75t_L
xdco_b 0 vdd dco_b   dco   INVx4_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Power-up: rst_n low, DCO stopped, both DCO-side flops preset high.
* Then 64 select toggles 9.0145 ns apart, alternately to the DCO and back.
* This step spreads the select instants evenly over the phases of both clocks.
* The switch then runs on the DCO for 6 ns. Last, sel falls, rst_n is pulsed
* low and the DCO stops at the same instant, just after a falling reference edge.
xsel 0 vdd sel_bar sel   INVx1_ASAP7_75t_L
xrst 0 vdd rst_bar rst_n INVx1_ASAP7_75t_L
vsel_bar sel_bar 0 pwl(
+ 0 {vdd} 20.00000n {vdd} 20.01500n 0 29.01450n 0 29.02950n {vdd} 38.02900n {vdd}
+ 38.04400n 0 47.04350n 0 47.05850n {vdd} 56.05800n {vdd} 56.07300n 0 65.07250n 0
+ 65.08750n {vdd} 74.08700n {vdd} 74.10200n 0 83.10150n 0 83.11650n {vdd} 92.11600n {vdd}
+ 92.13100n 0 101.13050n 0 101.14550n {vdd} 110.14500n {vdd} 110.16000n 0 119.15950n 0
+ 119.17450n {vdd} 128.17400n {vdd} 128.18900n 0 137.18850n 0 137.20350n {vdd} 146.20300n {vdd}
+ 146.21800n 0 155.21750n 0 155.23250n {vdd} 164.23200n {vdd} 164.24700n 0 173.24650n 0
+ 173.26150n {vdd} 182.26100n {vdd} 182.27600n 0 191.27550n 0 191.29050n {vdd} 200.29000n {vdd}
+ 200.30500n 0 209.30450n 0 209.31950n {vdd} 218.31900n {vdd} 218.33400n 0 227.33350n 0
+ 227.34850n {vdd} 236.34800n {vdd} 236.36300n 0 245.36250n 0 245.37750n {vdd} 254.37700n {vdd}
+ 254.39200n 0 263.39150n 0 263.40650n {vdd} 272.40600n {vdd} 272.42100n 0 281.42050n 0
+ 281.43550n {vdd} 290.43500n {vdd} 290.45000n 0 299.44950n 0 299.46450n {vdd} 308.46400n {vdd}
+ 308.47900n 0 317.47850n 0 317.49350n {vdd} 326.49300n {vdd} 326.50800n 0 335.50750n 0
+ 335.52250n {vdd} 344.52200n {vdd} 344.53700n 0 353.53650n 0 353.55150n {vdd} 362.55100n {vdd}
+ 362.56600n 0 371.56550n 0 371.58050n {vdd} 380.58000n {vdd} 380.59500n 0 389.59450n 0
+ 389.60950n {vdd} 398.60900n {vdd} 398.62400n 0 407.62350n 0 407.63850n {vdd} 416.63800n {vdd}
+ 416.65300n 0 425.65250n 0 425.66750n {vdd} 434.66700n {vdd} 434.68200n 0 443.68150n 0
+ 443.69650n {vdd} 452.69600n {vdd} 452.71100n 0 461.71050n 0 461.72550n {vdd} 470.72500n {vdd}
+ 470.74000n 0 479.73950n 0 479.75450n {vdd} 488.75400n {vdd} 488.76900n 0 497.76850n 0
+ 497.78350n {vdd} 506.78300n {vdd} 506.79800n 0 515.79750n 0 515.81250n {vdd} 524.81200n {vdd}
+ 524.82700n 0 533.82650n 0 533.84150n {vdd} 542.84100n {vdd} 542.85600n 0 551.85550n 0
+ 551.87050n {vdd} 560.87000n {vdd} 560.88500n 0 569.88450n 0 569.89950n {vdd} 578.89900n {vdd}
+ 578.91400n 0 587.91350n 0 587.92850n {vdd} 596.92800n {vdd} 596.94300n 0 610.57000n 0
+ 610.58500n {vdd})
vrst_bar rst_bar 0 pwl(
+ 0 {vdd} 13.00000n {vdd} 13.01500n 0 610.57000n 0 610.58500n {vdd} 612.57000n {vdd}
+ 612.58500n 0)
vrun dco_run 0 pwl(
+ 0 0 14.07000n 0 14.08500n {vdd} 610.57000n {vdd} 610.58500n 0)

* ----------------------------------------------------------------------------
* Switch and load
* ----------------------------------------------------------------------------
xdut vdd_sw 0 rst_n ref dco sel clk_out clock_switch
cload clk_out 0 100f

.ic v(xdut.sync_dco)={vdd} v(xdut.dco1_s)=0 v(xdut.dco1_sf)=0
.ic v(xdut.en_dco)={vdd}   v(xdut.dco2_s)=0 v(xdut.dco2_sf)=0
.ic v(xdut.sync_ref)=0     v(xdut.ref1_s)={vdd} v(xdut.ref1_sf)={vdd}
.ic v(xdut.en_ref)=0       v(xdut.ref2_s)={vdd} v(xdut.ref2_sf)={vdd}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let ok = 0
tran 1p 624.57n 0 2p
let ok = time[length(time) - 1] gt 624.56e-9
if ok = 0
  echo "clock_switch: transient aborted, no figures"
  quit
end

* switch power while it passes the 4 GHz DCO clock
meas tran supply avg i(vsw) from=604n to=610n
let power_mw = -supply * v(vdd)[0] * 1e3
echo "power_mw = $&power_mw"

* schedule for the post script, in seconds
let vdd_level = v(vdd)[0]
echo "vdd $&vdd_level" > clock_switch_schedule.txt
echo "t_ref 4e-9" >> clock_switch_schedule.txt
echo "t_dco 250e-12" >> clock_switch_schedule.txt
echo "toggle_start 20e-9" >> clock_switch_schedule.txt
echo "toggle_end 610e-9" >> clock_switch_schedule.txt
echo "reset_a 0" >> clock_switch_schedule.txt
echo "reset_a_end 13e-9" >> clock_switch_schedule.txt
echo "reset_b 610.57e-9" >> clock_switch_schedule.txt
echo "reset_b_end 624.57e-9" >> clock_switch_schedule.txt

linearize v(clk_out)
wrdata clock_switch.txt v(clk_out)
.endc
.end
