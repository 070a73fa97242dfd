parterre DTC pair code sweep, dynamic codes and wide branch
* ============================================================================
* dtc.sp  -  DTC pair linearity, range and code settling
* ============================================================================

.include spice/pddtc.sp
.include build/kit_cells.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Period 0 warms up at code 0. Periods 1 to 64 sweep code_d = 8m + (m mod 8)
* for m = 0 to 63, every eighth code with all nine bits exercised, ending at
* 511. Periods 65 to 72 alternate between a code and its complement, so every
* bit of both branches flips at every launch. Codes move on the falling
* reference edge.
.param tper   = 4n
.param tfirst = 2n
.param tedge  = 20p
.param tlaunch = 'tfirst + tper/2'

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The pair and its bias run from their own source, so their power is
* measured alone.
vdd  vdd  0 {vdd}
vdtc vdtc 0 {vdd}
vss  vss  0 0

ven_b     en_b     0 0
vnarrow_b narrow_b 0 {vdd}
vwide_b   wide_b   0 0
xdrv_en     vss vdd en_b     en     INVx1_ASAP7_75t_L
xdrv_narrow vss vdd narrow_b narrow INVx1_ASAP7_75t_L
xdrv_wide   vss vdd wide_b   wide   INVx1_ASAP7_75t_L
xbias      vdtc vss en vbp_ring      vbn_dtc  narrow bias
xbias_wide vdd  vss en vbp_ring_wide vbn_wide wide   bias

* ----------------------------------------------------------------------------
* Edges
* ----------------------------------------------------------------------------
vref_src ref_src 0 pulse({vdd} 0 {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
xref_drv vss vdd ref_src ref_raw INVx1_ASAP7_75t_L
xref_buf vdd vss ref_raw ref_in ref_buf

vdiv_src div_src 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
xdiv_drv1 vss vdd div_src div_mid INVx1_ASAP7_75t_L
xdiv_drv2 vss vdd div_mid div_in  INVx2_ASAP7_75t_L

vwide_src wide_src 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
xwide_drv1 vss vdd wide_src wide_mid INVx1_ASAP7_75t_L
xwide_drv2 vss vdd wide_mid wide_in  INVx2_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Code counter
* ----------------------------------------------------------------------------
* count0 to count5 hold m in binary, and flip is high in every second period
* of the dynamic run. A bit of code_d is a count bit exclusive-or flip.
vcount0 count0 0 pulse(0 {vdd} {tlaunch+1*tper}  {tedge} {tedge} {1*tper-tedge}  {2*tper})
vcount1 count1 0 pulse(0 {vdd} {tlaunch+2*tper}  {tedge} {tedge} {2*tper-tedge}  {4*tper})
vcount2 count2 0 pulse(0 {vdd} {tlaunch+4*tper}  {tedge} {tedge} {4*tper-tedge}  {8*tper})
vcount3 count3 0 pulse(0 {vdd} {tlaunch+8*tper}  {tedge} {tedge} {8*tper-tedge}  {16*tper})
vcount4 count4 0 pulse(0 {vdd} {tlaunch+16*tper} {tedge} {tedge} {16*tper-tedge} {32*tper})
vcount5 count5 0 pulse(0 {vdd} {tlaunch+32*tper} {tedge} {tedge} {32*tper-tedge} {64*tper})
vflip   flip   0 pulse(0 {vdd} {tlaunch+65*tper} {tedge} {tedge} {1*tper-tedge}  {2*tper})

* driver inputs are complements: code_d bar and code_r bar (= code_d)
bd_b0 d_b0 0 v={vdd}-abs(v(count0)-v(flip))
bd_b1 d_b1 0 v={vdd}-abs(v(count1)-v(flip))
bd_b2 d_b2 0 v={vdd}-abs(v(count2)-v(flip))
bd_b3 d_b3 0 v={vdd}-abs(v(count0)-v(flip))
bd_b4 d_b4 0 v={vdd}-abs(v(count1)-v(flip))
bd_b5 d_b5 0 v={vdd}-abs(v(count2)-v(flip))
bd_b6 d_b6 0 v={vdd}-abs(v(count3)-v(flip))
bd_b7 d_b7 0 v={vdd}-abs(v(count4)-v(flip))
bd_b8 d_b8 0 v={vdd}-abs(v(count5)-v(flip))
br_b0 r_b0 0 v=abs(v(count0)-v(flip))
br_b1 r_b1 0 v=abs(v(count1)-v(flip))
br_b2 r_b2 0 v=abs(v(count2)-v(flip))
br_b3 r_b3 0 v=abs(v(count0)-v(flip))
br_b4 r_b4 0 v=abs(v(count1)-v(flip))
br_b5 r_b5 0 v=abs(v(count2)-v(flip))
br_b6 r_b6 0 v=abs(v(count3)-v(flip))
br_b7 r_b7 0 v=abs(v(count4)-v(flip))
br_b8 r_b8 0 v=abs(v(count5)-v(flip))

* ----------------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------------
xdrv_d0 vss vdd d_b0 code_d0 INVx1_ASAP7_75t_L
xdrv_d1 vss vdd d_b1 code_d1 INVx1_ASAP7_75t_L
xdrv_d2 vss vdd d_b2 code_d2 INVx1_ASAP7_75t_L
xdrv_d3 vss vdd d_b3 code_d3 INVx1_ASAP7_75t_L
xdrv_d4 vss vdd d_b4 code_d4 INVx1_ASAP7_75t_L
xdrv_d5 vss vdd d_b5 code_d5 INVx1_ASAP7_75t_L
xdrv_d6 vss vdd d_b6 code_d6 INVx1_ASAP7_75t_L
xdrv_d7 vss vdd d_b7 code_d7 INVx1_ASAP7_75t_L
xdrv_d8 vss vdd d_b8 code_d8 INVx1_ASAP7_75t_L
xdrv_r0 vss vdd r_b0 code_r0 INVx1_ASAP7_75t_L
xdrv_r1 vss vdd r_b1 code_r1 INVx1_ASAP7_75t_L
xdrv_r2 vss vdd r_b2 code_r2 INVx1_ASAP7_75t_L
xdrv_r3 vss vdd r_b3 code_r3 INVx1_ASAP7_75t_L
xdrv_r4 vss vdd r_b4 code_r4 INVx1_ASAP7_75t_L
xdrv_r5 vss vdd r_b5 code_r5 INVx1_ASAP7_75t_L
xdrv_r6 vss vdd r_b6 code_r6 INVx1_ASAP7_75t_L
xdrv_r7 vss vdd r_b7 code_r7 INVx1_ASAP7_75t_L
xdrv_r8 vss vdd r_b8 code_r8 INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* DTC pair and its load
* ----------------------------------------------------------------------------
* Each output is loaded by a kit INVx2 (12 fins), about the 10 fins of gate
* that the detector puts on each input. With bbpd itself as the load the
* operating point gives NaN at ff_cold, and time steps above 2 ps fail at its
* decision.
xdtc vdtc vss vbn_dtc ref_in div_in
+ code_r8 code_r7 code_r6 code_r5 code_r4 code_r3 code_r2 code_r1 code_r0
+ code_d8 code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0
+ ref_dly div_dly pddtc
xref_load vss vdd ref_dly ref_load INVx2_ASAP7_75t_L
xdiv_load vss vdd div_dly div_load INVx2_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Wide branch
* ----------------------------------------------------------------------------
* One branch with dtc_wide set spans the whole 500 ps alone. It shares the
* code_d drivers and has the same load as the pair.
xwide vdd vss vbn_wide wide_in
+ code_d8 code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0
+ wide_dly vsdtc
xwide_load vss vdd wide_dly wide_load INVx2_ASAP7_75t_L

* rshunt gives the floating bottom plates of the bank a DC path, without which
* the operating point fails at ff_cold
.options method=trap rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the stop time is tfirst + 72 tper + 1.5 ns
tran 1p 291.5n 0 2p
let tend = 291.5e-9
if length(time) < 2
  echo "dtc: transient produced no points"
  quit
end
if time[length(time)-1] < tend - 1e-12
  echo "dtc: transient stopped early"
  quit
end
wrdata dtc_edges.txt v(ref_in) v(ref_dly) v(div_in) v(div_dly) v(wide_in) v(wide_dly) v(vdtc) i(vdtc)
.endc
.end
