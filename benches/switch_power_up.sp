switch_power_up: the clock switch powering up in the sequencer's first state
* ============================================================================
* switch_power_up.sp - clock switch power-up with the ring stopped, bias off
* ============================================================================

.include spice/dco.sp
.include spice/mmd.sp
.include build/kit_cells.sp

* Gear's rule at the default trtol. With the trapezoidal rule (trtol 20 or
* 100) or Gear's at trtol 20 or 100 the transient stopped with a time step
* too small at some corners, during the supply ramp or as dco_clk rose
* through the buffer's threshold (clock switch notes, section 4).
.options klu
.options method=gear rshunt=1e9 abstol=1e-10 chgtol=1e-16

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
* Every node but the switch's latches starts at 0 V (uic), and the supply
* ramps in 0.5 ns. The 250 MHz reference runs from the start through an INVx2
* kit inverter, with 50 ps edges cut into 10 ps pieces and breakpoints for
* 40 ps after each edge, as in the clock switch bench.
vdd  vdd       0 pwl(0 0 0.5n {vdd})
vref ref_src_b 0 pwl(
+ 0      {vdd}     0.30n  {vdd}     0.31n  {0.8*vdd} 0.32n  {0.6*vdd} 0.33n {0.4*vdd}
+ 0.34n  {0.2*vdd} 0.35n  0         0.36n  0         0.37n  0         0.39n 0
+ 2.30n  0         2.31n  {0.2*vdd} 2.32n  {0.4*vdd} 2.33n  {0.6*vdd} 2.34n {0.8*vdd}
+ 2.35n  {vdd}     2.36n  {vdd}     2.37n  {vdd}     2.39n  {vdd}     4n    {vdd}) r=0

* ----------------------------------------------------------------------------
* The output path of the top, held by the sequencer's first state (SWITCH)
* ----------------------------------------------------------------------------
* The blocks and nets are those of parterre_pll from the bias to clk_out:
* bias, reference buffer and retiming gate, ring, its buffer, divider and
* divider clock buffer, and clock switch. The DTC pair and the detector do
* not touch this path and are left out, and the detector's held decision
* stands on the ring's proportional inputs.
* The logic's outputs in SWITCH are static: bias_en, ring_en, rst_n and sel
* low, prop_freeze high, dtc_wide low, and the reset codes band 16, fine 512,
* dither 0, prop_str 3, gear 0 and mod 8. Each comes from a rail through
* 1 kOhm, about the on-resistance of the kit cell that drives it on the chip.
.subckt power_up vdd ref_src_b clk_out ref_selected div_clk
xref_a 0 vdd ref_src_b ref_in INVx2_ASAP7_75t_L

rbias_en    bias_en     0   1k
rring_en    ring_en     0   1k
rrst_n      rst_n       0   1k
rsel        sel         0   1k
rwide       dtc_wide    0   1k
rfreeze     prop_freeze vdd 1k
rband4      band4       vdd 1k
rband3      band3       0   1k
rband2      band2       0   1k
rband1      band1       0   1k
rband0      band0       0   1k
rfine9      fine9       vdd 1k
rfine8      fine8       0   1k
rfine7      fine7       0   1k
rfine6      fine6       0   1k
rfine5      fine5       0   1k
rfine4      fine4       0   1k
rfine3      fine3       0   1k
rfine2      fine2       0   1k
rfine1      fine1       0   1k
rfine0      fine0       0   1k
rdither     fine_dither 0   1k
rstr2       prop_str2   0   1k
rstr1       prop_str1   vdd 1k
rstr0       prop_str0   vdd 1k
rgear       gear        0   1k
rup         prop_up     vdd 1k
rdn         prop_dn     0   1k
rmod4       mod4        0   1k
rmod3       mod3        vdd 1k
rmod2       mod2        0   1k
rmod1       mod1        0   1k
rmod0       mod0        0   1k

xbias   vdd 0 bias_en vbp_ring vbn_dtc dtc_wide bias
xrefbuf vdd 0 ref_in ref_clk ref_buf
xretime 0 vdd ref_clk clk_ungated INVx2_ASAP7_75t_L
xgate   vdd 0 ref_clk clk_ungated prop_freeze clk_retime retime_gate
xdco    vdd 0 vbp_ring band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ fine_dither prop_up prop_dn prop_str2 prop_str1 prop_str0 gear ring_en dco_clk dco
xdcobuf vdd 0 dco_clk to_mmd to_switch dco_buf
xmmd    vdd 0 to_mmd mod4 mod3 mod2 mod1 mod0 div_out mmd
xdivclk 0 vdd div_out div_clk BUFx2_ASAP7_75t_L
xswitch vdd 0 rst_n ref_clk to_switch sel clk_out ref_selected clock_switch

* the tile's clock load, and the logic's synchronisers on the status and on
* the divider clock
cload clk_out 0 100f
xselected_load 0 vdd ref_selected ref_selected_b INVx1_ASAP7_75t_L
xdivclk_load   0 vdd div_clk      div_clk_b      INVx1_ASAP7_75t_L
.ends power_up

* The switch's latches power up in a state set by mismatch. Top "set" starts
* with the DCO-side latches high and top "clear" with them low; the
* reference-side latches start low in both.
xset   vdd ref_src_b clk_out_set   ref_selected_set   div_clk_set   power_up
xclear vdd ref_src_b clk_out_clear ref_selected_clear div_clk_clear power_up

.ic v(xset.xswitch.dco_s1)={vdd} v(xset.xswitch.dco_s1_b)=0
+   v(xset.xswitch.dco_s2)={vdd} v(xset.xswitch.dco_s2_b)=0
+   v(xset.xswitch.en_dco)={vdd} v(xset.xswitch.en_dco_b)=0
.ic v(xclear.xswitch.dco_s1)=0 v(xclear.xswitch.dco_s1_b)={vdd}
+   v(xclear.xswitch.dco_s2)=0 v(xclear.xswitch.dco_s2_b)={vdd}
+   v(xclear.xswitch.en_dco)=0 v(xclear.xswitch.en_dco_b)={vdd}
.ic v(xset.xswitch.ref_s1)=0 v(xset.xswitch.ref_s1_b)={vdd}
+   v(xset.xswitch.ref_s2)=0 v(xset.xswitch.ref_s2_b)={vdd}
+   v(xset.xswitch.en_ref)=0 v(xset.xswitch.en_ref_b)={vdd}
.ic v(xclear.xswitch.ref_s1)=0 v(xclear.xswitch.ref_s1_b)={vdd}
+   v(xclear.xswitch.ref_s2)=0 v(xclear.xswitch.ref_s2_b)={vdd}
+   v(xclear.xswitch.en_ref)=0 v(xclear.xswitch.en_ref_b)={vdd}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 24n 0 50p uic

* cost of the run, read by the post script (as in the clock switch bench)
rusage accept rejected
shell getconf CLK_TCK | sed "s/^/cpu_ticks_per_s /"
shell cut -d" " -f4 /proc/self/stat | xargs -I% cut -d" " -f4 /proc/%/stat | xargs -I% cut -d" " -f2-15 /proc/%/stat | sed "s/^/cpu_stat /"

* schedule for the post script, in seconds
let vdd_level = v(vdd)[length(time) - 1]
echo "vdd $&vdd_level" > switch_power_up_schedule.txt
echo "t_ref 4e-9" >> switch_power_up_schedule.txt
echo "ramp_end 0.5e-9" >> switch_power_up_schedule.txt
echo "stop 24e-9" >> switch_power_up_schedule.txt

* waveforms at the simulator's own time points
wrdata switch_power_up.txt v(clk_out_set) v(ref_selected_set) v(xset.xswitch.en_dco) v(xset.dco_clk) v(clk_out_clear) v(ref_selected_clear) v(xclear.xswitch.en_dco) v(xclear.dco_clk)
.endc
.end
