* clock_switch: pulse widths and status over 64 select timings and two reset cases
* ============================================================================
* clock_switch.sp - glitch-free clock switch bench
* ============================================================================

.include build/kit_cells.sp

* The loop deck's options under a 10 ps largest step. Keep the header's reltol
* of 1e-4 and trtol at 100: reltol 3e-4, trtol 200 or a 25 ps step each stopped
* the transient with a time step too small at an edge.
* KLU: the same solution as the default Sparse solver in less time.
.options klu
.options method=trap rshunt=1e9 abstol=1e-10 chgtol=1e-16 trtol=100 xtrtol=100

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
* The 50 ps reference edges are cut into 10 ps pieces, with breakpoints for
* 40 ps after each edge. They hold the step short while the kit inverter
* swings, since a 10 ps step across its output edge stops the transient.
vref ref_src_b 0 pwl(
+ 0      {vdd}     0.30n  {vdd}     0.31n  {0.8*vdd} 0.32n  {0.6*vdd} 0.33n {0.4*vdd}
+ 0.34n  {0.2*vdd} 0.35n  0         0.36n  0         0.37n  0         0.39n 0
+ 2.30n  0         2.31n  {0.2*vdd} 2.32n  {0.4*vdd} 2.33n  {0.6*vdd} 2.34n {0.8*vdd}
+ 2.35n  {vdd}     2.36n  {vdd}     2.37n  {vdd}     2.39n  {vdd}     4n    {vdd}) r=0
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
* Breakpoints 10, 20 and 40 ps after each sel and rst_n edge hold the step
* short while the switch responds, as for the reference edges.
xsel 0 vdd sel_bar sel   INVx1_ASAP7_75t_L
xrst 0 vdd rst_bar rst_n INVx1_ASAP7_75t_L
vsel_bar sel_bar 0 pwl(
+ 0 {vdd} 20.00000n {vdd} 20.01500n 0 20.02500n 0 20.03500n 0
+ 20.05500n 0 27.18650n 0 27.20150n {vdd} 27.21150n {vdd} 27.22150n {vdd}
+ 27.24150n {vdd} 34.37300n {vdd} 34.38800n 0 34.39800n 0 34.40800n 0
+ 34.42800n 0 41.55950n 0 41.57450n {vdd} 41.58450n {vdd} 41.59450n {vdd}
+ 41.61450n {vdd} 48.74600n {vdd} 48.76100n 0 48.77100n 0 48.78100n 0
+ 48.80100n 0 55.93250n 0 55.94750n {vdd} 55.95750n {vdd} 55.96750n {vdd}
+ 55.98750n {vdd} 63.11900n {vdd} 63.13400n 0 63.14400n 0 63.15400n 0
+ 63.17400n 0 70.30550n 0 70.32050n {vdd} 70.33050n {vdd} 70.34050n {vdd}
+ 70.36050n {vdd} 77.49200n {vdd} 77.50700n 0 77.51700n 0 77.52700n 0
+ 77.54700n 0 84.67850n 0 84.69350n {vdd} 84.70350n {vdd} 84.71350n {vdd}
+ 84.73350n {vdd} 91.86500n {vdd} 91.88000n 0 91.89000n 0 91.90000n 0
+ 91.92000n 0 99.05150n 0 99.06650n {vdd} 99.07650n {vdd} 99.08650n {vdd}
+ 99.10650n {vdd} 106.23800n {vdd} 106.25300n 0 106.26300n 0 106.27300n 0
+ 106.29300n 0 113.42450n 0 113.43950n {vdd} 113.44950n {vdd} 113.45950n {vdd}
+ 113.47950n {vdd} 120.61100n {vdd} 120.62600n 0 120.63600n 0 120.64600n 0
+ 120.66600n 0 127.79750n 0 127.81250n {vdd} 127.82250n {vdd} 127.83250n {vdd}
+ 127.85250n {vdd} 134.98400n {vdd} 134.99900n 0 135.00900n 0 135.01900n 0
+ 135.03900n 0 142.17050n 0 142.18550n {vdd} 142.19550n {vdd} 142.20550n {vdd}
+ 142.22550n {vdd} 149.35700n {vdd} 149.37200n 0 149.38200n 0 149.39200n 0
+ 149.41200n 0 156.54350n 0 156.55850n {vdd} 156.56850n {vdd} 156.57850n {vdd}
+ 156.59850n {vdd} 163.73000n {vdd} 163.74500n 0 163.75500n 0 163.76500n 0
+ 163.78500n 0 170.91650n 0 170.93150n {vdd} 170.94150n {vdd} 170.95150n {vdd}
+ 170.97150n {vdd} 178.10300n {vdd} 178.11800n 0 178.12800n 0 178.13800n 0
+ 178.15800n 0 185.28950n 0 185.30450n {vdd} 185.31450n {vdd} 185.32450n {vdd}
+ 185.34450n {vdd} 192.47600n {vdd} 192.49100n 0 192.50100n 0 192.51100n 0
+ 192.53100n 0 199.66250n 0 199.67750n {vdd} 199.68750n {vdd} 199.69750n {vdd}
+ 199.71750n {vdd} 206.84900n {vdd} 206.86400n 0 206.87400n 0 206.88400n 0
+ 206.90400n 0 214.03550n 0 214.05050n {vdd} 214.06050n {vdd} 214.07050n {vdd}
+ 214.09050n {vdd} 221.22200n {vdd} 221.23700n 0 221.24700n 0 221.25700n 0
+ 221.27700n 0 228.40850n 0 228.42350n {vdd} 228.43350n {vdd} 228.44350n {vdd}
+ 228.46350n {vdd} 235.59500n {vdd} 235.61000n 0 235.62000n 0 235.63000n 0
+ 235.65000n 0 242.78150n 0 242.79650n {vdd} 242.80650n {vdd} 242.81650n {vdd}
+ 242.83650n {vdd} 249.96800n {vdd} 249.98300n 0 249.99300n 0 250.00300n 0
+ 250.02300n 0 257.15450n 0 257.16950n {vdd} 257.17950n {vdd} 257.18950n {vdd}
+ 257.20950n {vdd} 264.34100n {vdd} 264.35600n 0 264.36600n 0 264.37600n 0
+ 264.39600n 0 271.52750n 0 271.54250n {vdd} 271.55250n {vdd} 271.56250n {vdd}
+ 271.58250n {vdd} 278.71400n {vdd} 278.72900n 0 278.73900n 0 278.74900n 0
+ 278.76900n 0 285.90050n 0 285.91550n {vdd} 285.92550n {vdd} 285.93550n {vdd}
+ 285.95550n {vdd} 293.08700n {vdd} 293.10200n 0 293.11200n 0 293.12200n 0
+ 293.14200n 0 300.27350n 0 300.28850n {vdd} 300.29850n {vdd} 300.30850n {vdd}
+ 300.32850n {vdd} 307.46000n {vdd} 307.47500n 0 307.48500n 0 307.49500n 0
+ 307.51500n 0 314.64650n 0 314.66150n {vdd} 314.67150n {vdd} 314.68150n {vdd}
+ 314.70150n {vdd} 321.83300n {vdd} 321.84800n 0 321.85800n 0 321.86800n 0
+ 321.88800n 0 329.01950n 0 329.03450n {vdd} 329.04450n {vdd} 329.05450n {vdd}
+ 329.07450n {vdd} 336.20600n {vdd} 336.22100n 0 336.23100n 0 336.24100n 0
+ 336.26100n 0 343.39250n 0 343.40750n {vdd} 343.41750n {vdd} 343.42750n {vdd}
+ 343.44750n {vdd} 350.57900n {vdd} 350.59400n 0 350.60400n 0 350.61400n 0
+ 350.63400n 0 357.76550n 0 357.78050n {vdd} 357.79050n {vdd} 357.80050n {vdd}
+ 357.82050n {vdd} 364.95200n {vdd} 364.96700n 0 364.97700n 0 364.98700n 0
+ 365.00700n 0 372.13850n 0 372.15350n {vdd} 372.16350n {vdd} 372.17350n {vdd}
+ 372.19350n {vdd} 379.32500n {vdd} 379.34000n 0 379.35000n 0 379.36000n 0
+ 379.38000n 0 386.51150n 0 386.52650n {vdd} 386.53650n {vdd} 386.54650n {vdd}
+ 386.56650n {vdd} 393.69800n {vdd} 393.71300n 0 393.72300n 0 393.73300n 0
+ 393.75300n 0 400.88450n 0 400.89950n {vdd} 400.90950n {vdd} 400.91950n {vdd}
+ 400.93950n {vdd} 408.07100n {vdd} 408.08600n 0 408.09600n 0 408.10600n 0
+ 408.12600n 0 415.25750n 0 415.27250n {vdd} 415.28250n {vdd} 415.29250n {vdd}
+ 415.31250n {vdd} 422.44400n {vdd} 422.45900n 0 422.46900n 0 422.47900n 0
+ 422.49900n 0 429.63050n 0 429.64550n {vdd} 429.65550n {vdd} 429.66550n {vdd}
+ 429.68550n {vdd} 436.81700n {vdd} 436.83200n 0 436.84200n 0 436.85200n 0
+ 436.87200n 0 444.00350n 0 444.01850n {vdd} 444.02850n {vdd} 444.03850n {vdd}
+ 444.05850n {vdd} 451.19000n {vdd} 451.20500n 0 451.21500n 0 451.22500n 0
+ 451.24500n 0 458.37650n 0 458.39150n {vdd} 458.40150n {vdd} 458.41150n {vdd}
+ 458.43150n {vdd} 465.56300n {vdd} 465.57800n 0 465.58800n 0 465.59800n 0
+ 465.61800n 0 472.74950n 0 472.76450n {vdd} 472.77450n {vdd} 472.78450n {vdd}
+ 472.80450n {vdd} 479.93600n {vdd} 479.95100n 0 479.96100n 0 479.97100n 0
+ 479.99100n 0 494.57000n 0 494.58500n {vdd} 494.59500n {vdd} 494.60500n {vdd}
+ 494.62500n {vdd})
vrst_bar rst_bar 0 pwl(
+ 0 {vdd} 13.00000n {vdd} 13.01500n 0 13.02500n 0 13.03500n 0
+ 13.05500n 0 494.57000n 0 494.58500n {vdd} 494.59500n {vdd} 494.60500n {vdd}
+ 494.62500n {vdd} 496.57000n {vdd} 496.58500n 0 496.59500n 0 496.60500n 0
+ 496.62500n 0)
vrun dco_run 0 pwl(
+ 0 0 14.04400n 0 14.05900n {vdd} 494.57000n {vdd} 494.58500n 0)

* ----------------------------------------------------------------------------
* Switch and load
* ----------------------------------------------------------------------------
xdut vdd_sw 0 rst_n ref dco sel clk_out ref_selected clock_switch
cload clk_out 0 100f

* the status drives the logic's synchroniser
xstatus 0 vdd ref_selected ref_selected_b INVx1_ASAP7_75t_L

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
tran 1p 508.57n 0 10p

* cost of the run, read by the post script
* rusage gives wall time in this ngspice build, so the CPU ticks of ngspice
* (the parent of the shell) are read from /proc. Commas would split words.
rusage accept rejected
shell getconf CLK_TCK | sed "s/^/cpu_ticks_per_s /"
shell cut -d" " -f4 /proc/self/stat | xargs -I% cut -d" " -f4 /proc/%/stat | xargs -I% cut -d" " -f2-15 /proc/%/stat | sed "s/^/cpu_stat /"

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

* controls and status at the simulator's own time points, before linearize
* makes the clock's plot the current one
wrdata clock_switch_status.txt v(sel) v(rst_n) v(ref_selected)

linearize v(clk_out)
wrdata clock_switch.txt v(clk_out)
.endc
.end
