* clock_switch: pulse widths over 64 select timings and two reset cases
* ============================================================================
* clock_switch.sp - glitch-free clock switch bench
* ============================================================================

.include build/kit_cells.sp

* reltol=1e-3 in place of the configuration's 1e-4 saves a fifth of the cost.
* A 4 ps largest step stopped the ff_cold run with a time step too small at
* the kit inverter that drives the reference, so the largest step is 3 ps.
.options method=trap reltol=1e-3

vdd vdd    0 {vdd}
vsw vdd_sw 0 {vdd}

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* The reference comes through an INVx2 kit inverter and the reference buffer,
* the DCO clock through two kit inverters. The DCO runs at 3.996 GHz
* (N = 15 + 63/64), so its phase walks against the reference by 4 ps a
* reference period. A stopped DCO rests high, as the ring does with en low.
* dco_run moves only in the high phase of the source, so the source itself
* never makes a short pulse.
vref ref_src_b 0 pulse({vdd} 0 0.3n 50p 50p 1.95n 4n)
xref_a 0 vdd ref_src_b ref_in INVx2_ASAP7_75t_L
xref_b vdd 0 ref_in ref ref_buf

vdco dco_raw 0 pulse(0 {vdd} 0 15p 15p 110.125p 250.25p)
bdco dco_src 0 v = {vdd} - ({vdd} - v(dco_raw)) * v(dco_run) / {vdd}
xdco_a 0 vdd dco_src dco_b INVx2_ASAP7_75t_L
xdco_b 0 vdd dco_b   dco   INVx4_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Power-up: rst_n low, DCO stopped, DCO-side latches preset high.
* Then 64 select toggles 7.1865 ns apart, alternately to the DCO and back.
* This step spreads the toggles over the reference phase and the DCO phase
* with no gap wider than 1.08 of an even spacing. The switch then runs on the
* DCO. Last, sel falls, rst_n is pulsed low and the DCO stops at the same
* instant, just after a falling reference edge.
xsel 0 vdd sel_bar sel   INVx1_ASAP7_75t_L
xrst 0 vdd rst_bar rst_n INVx1_ASAP7_75t_L
vsel_bar sel_bar 0 pwl(
+ 0 {vdd} 20.00000n {vdd} 20.01500n 0 27.18650n 0 27.20150n {vdd} 34.37300n {vdd}
+ 34.38800n 0 41.55950n 0 41.57450n {vdd} 48.74600n {vdd} 48.76100n 0 55.93250n 0
+ 55.94750n {vdd} 63.11900n {vdd} 63.13400n 0 70.30550n 0 70.32050n {vdd} 77.49200n {vdd}
+ 77.50700n 0 84.67850n 0 84.69350n {vdd} 91.86500n {vdd} 91.88000n 0 99.05150n 0
+ 99.06650n {vdd} 106.23800n {vdd} 106.25300n 0 113.42450n 0 113.43950n {vdd} 120.61100n {vdd}
+ 120.62600n 0 127.79750n 0 127.81250n {vdd} 134.98400n {vdd} 134.99900n 0 142.17050n 0
+ 142.18550n {vdd} 149.35700n {vdd} 149.37200n 0 156.54350n 0 156.55850n {vdd} 163.73000n {vdd}
+ 163.74500n 0 170.91650n 0 170.93150n {vdd} 178.10300n {vdd} 178.11800n 0 185.28950n 0
+ 185.30450n {vdd} 192.47600n {vdd} 192.49100n 0 199.66250n 0 199.67750n {vdd} 206.84900n {vdd}
+ 206.86400n 0 214.03550n 0 214.05050n {vdd} 221.22200n {vdd} 221.23700n 0 228.40850n 0
+ 228.42350n {vdd} 235.59500n {vdd} 235.61000n 0 242.78150n 0 242.79650n {vdd} 249.96800n {vdd}
+ 249.98300n 0 257.15450n 0 257.16950n {vdd} 264.34100n {vdd} 264.35600n 0 271.52750n 0
+ 271.54250n {vdd} 278.71400n {vdd} 278.72900n 0 285.90050n 0 285.91550n {vdd} 293.08700n {vdd}
+ 293.10200n 0 300.27350n 0 300.28850n {vdd} 307.46000n {vdd} 307.47500n 0 314.64650n 0
+ 314.66150n {vdd} 321.83300n {vdd} 321.84800n 0 329.01950n 0 329.03450n {vdd} 336.20600n {vdd}
+ 336.22100n 0 343.39250n 0 343.40750n {vdd} 350.57900n {vdd} 350.59400n 0 357.76550n 0
+ 357.78050n {vdd} 364.95200n {vdd} 364.96700n 0 372.13850n 0 372.15350n {vdd} 379.32500n {vdd}
+ 379.34000n 0 386.51150n 0 386.52650n {vdd} 393.69800n {vdd} 393.71300n 0 400.88450n 0
+ 400.89950n {vdd} 408.07100n {vdd} 408.08600n 0 415.25750n 0 415.27250n {vdd} 422.44400n {vdd}
+ 422.45900n 0 429.63050n 0 429.64550n {vdd} 436.81700n {vdd} 436.83200n 0 444.00350n 0
+ 444.01850n {vdd} 451.19000n {vdd} 451.20500n 0 458.37650n 0 458.39150n {vdd} 465.56300n {vdd}
+ 465.57800n 0 472.74950n 0 472.76450n {vdd} 479.93600n {vdd} 479.95100n 0 494.57000n 0
+ 494.58500n {vdd})
vrst_bar rst_bar 0 pwl(
+ 0 {vdd} 13.00000n {vdd} 13.01500n 0 494.57000n 0 494.58500n {vdd} 496.57000n {vdd}
+ 496.58500n 0)
vrun dco_run 0 pwl(
+ 0 0 14.04400n 0 14.05900n {vdd} 494.57000n {vdd} 494.58500n 0)

* ----------------------------------------------------------------------------
* Switch and load
* ----------------------------------------------------------------------------
xdut vdd_sw 0 rst_n ref dco sel clk_out clock_switch
cload clk_out 0 100f

cwref_in ref_in 0 {wire_cap}
cwref    ref    0 {wire_cap}
cwdco_b  dco_b  0 {wire_cap}
cwdco    dco    0 {wire_cap}
cwsel    sel    0 {wire_cap}
cwrst    rst_n  0 {wire_cap}

.ic v(xdut.dco_s1)={vdd} v(xdut.dco_s2_b)=0      v(xdut.en_dco)={vdd}
.ic v(xdut.ref_s1)=0       v(xdut.ref_s2_b)={vdd} v(xdut.en_ref)=0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let ok = 0
tran 1p 508.57n 0 3p
let ok = time[length(time) - 1] gt 508.56e-9
if ok = 0
  echo "clock_switch: transient aborted, no figures"
  quit
end

* switch power while it passes the DCO clock
meas tran supply avg i(vsw) from=488n to=494n
let power_mw = -supply * v(vdd)[0] * 1e3
echo "power_mw = $&power_mw"

* schedule for the post script, in seconds
let vdd_level = v(vdd)[0]
echo "vdd $&vdd_level" > clock_switch_schedule.txt
echo "t_ref 4e-9" >> clock_switch_schedule.txt
echo "t_dco 250.25e-12" >> clock_switch_schedule.txt
echo "toggle_start 20e-9" >> clock_switch_schedule.txt
echo "toggle_end 494.5e-9" >> clock_switch_schedule.txt
echo "reset_a 0" >> clock_switch_schedule.txt
echo "reset_a_end 13e-9" >> clock_switch_schedule.txt
echo "reset_b 494.57e-9" >> clock_switch_schedule.txt
echo "reset_b_end 508.57e-9" >> clock_switch_schedule.txt

linearize v(clk_out)
wrdata clock_switch.txt v(clk_out)
.endc
.end
