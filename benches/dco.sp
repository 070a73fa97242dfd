parterre ring DCO band table
* ============================================================================
* dco.sp  -  ring DCO band, fine and proportional table
* ============================================================================

.include spice/dco.sp
.include build/kit_cells.sp

* ----------------------------------------------------------------------------
* Code schedule
* ----------------------------------------------------------------------------
* Each band runs six segments of length tseg after start-up:
*   A  fine 0     prop_dn  prop_str 0
*   B  fine 0     prop_up  prop_str 0
*   C  fine 0     prop_up  prop_str 3
*   D  fine 0     prop_dn  prop_str 3
*   E  fine 0     prop_dn  prop_str 0
*   F  fine 1023  prop_dn  prop_str 0
* A and E repeat one state, so their difference gives the slow drift left
* over from start-up, which is removed from the two proportional steps.
.param band   = 0
.param tstart = 1n
.param tseg   = 3n
.param tedge  = 10p
.param tb     = 'tstart + tseg'
.param tc     = 'tstart + 2*tseg'
.param td     = 'tstart + 3*tseg'
.param te     = 'tstart + 4*tseg'
.param tf     = 'tstart + 5*tseg'

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}
vss vss 0 0
vbias_en_b bias_en_b 0 0
xdrv_bias_en vss vdd bias_en_b bias_en INVx1_ASAP7_75t_L
xbias vdd vss bias_en vbp_ring vbn_dtc dtc_wide bias

* ----------------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------------
* The driver inputs are the complements of the code bits. The ring is
* enabled at the operating point, so every node and open capacitor plate
* starts near its running mean, and a short low pulse on en starts it.
* Started from a stopped state, the open plates would take tens of
* nanoseconds to settle through their bleed resistors.
ven_b    en_b    0 pwl(0 0 10p 0 {10p+tedge} {vdd} 30p {vdd} {30p+tedge} 0)
vband4_b band4_b 0 {vdd*(1 - floor(band/16) + 2*floor(band/32))}
vband3_b band3_b 0 {vdd*(1 - floor(band/8)  + 2*floor(band/16))}
vband2_b band2_b 0 {vdd*(1 - floor(band/4)  + 2*floor(band/8))}
vband1_b band1_b 0 {vdd*(1 - floor(band/2)  + 2*floor(band/4))}
vband0_b band0_b 0 {vdd*(1 - band           + 2*floor(band/2))}
vfine_b  fine_b  0 pwl(0 {vdd} {tf} {vdd} {tf+tedge} 0)
vdn_b    dn_b    0 pwl(0 0 {tb} 0 {tb+tedge} {vdd} {td} {vdd} {td+tedge} 0)
vup_b    up_b    0 pwl(0 {vdd} {tb} {vdd} {tb+tedge} 0 {td} 0 {td+tedge} {vdd})
vstr_b   str_b   0 pwl(0 {vdd} {tc} {vdd} {tc+tedge} 0 {te} 0 {te+tedge} {vdd})

xdrv_en    vss vdd en_b    en        INVx1_ASAP7_75t_L
xdrv_band4 vss vdd band4_b band4     INVx2_ASAP7_75t_L
xdrv_band3 vss vdd band3_b band3     INVx2_ASAP7_75t_L
xdrv_band2 vss vdd band2_b band2     INVx1_ASAP7_75t_L
xdrv_band1 vss vdd band1_b band1     INVx1_ASAP7_75t_L
xdrv_band0 vss vdd band0_b band0     INVx1_ASAP7_75t_L
xdrv_fine9 vss vdd fine_b  fine9     INVx1_ASAP7_75t_L
xdrv_fine8 vss vdd fine_b  fine8     INVx1_ASAP7_75t_L
xdrv_fine7 vss vdd fine_b  fine7     INVx1_ASAP7_75t_L
xdrv_fine6 vss vdd fine_b  fine6     INVx1_ASAP7_75t_L
xdrv_fine5 vss vdd fine_b  fine5     INVx1_ASAP7_75t_L
xdrv_fine4 vss vdd fine_b  fine4     INVx1_ASAP7_75t_L
xdrv_fine3 vss vdd fine_b  fine3     INVx1_ASAP7_75t_L
xdrv_fine2 vss vdd fine_b  fine2     INVx1_ASAP7_75t_L
xdrv_fine1 vss vdd fine_b  fine1     INVx1_ASAP7_75t_L
xdrv_fine0 vss vdd fine_b  fine0     INVx1_ASAP7_75t_L
xdrv_up    vss vdd up_b    prop_up   INVx1_ASAP7_75t_L
xdrv_dn    vss vdd dn_b    prop_dn   INVx1_ASAP7_75t_L
xdrv_str1  vss vdd str_b   prop_str1 INVx1_ASAP7_75t_L
xdrv_str0  vss vdd str_b   prop_str0 INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Ring and its buffer
* ----------------------------------------------------------------------------
xdco vdd vss vbp_ring band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ prop_up prop_dn prop_str1 prop_str0 en dco_clk dco
xbuf vdd vss dco_clk to_mmd to_switch dco_buf
cmmd    to_mmd    vss 3f
cswitch to_switch vss 4f

* The ring starts at its metastable point, which the operating point at
* ff_cold finds only from a mid-rail guess.
.nodeset v(dco_clk)={vdd/2} v(xdco.ring1)={vdd/2} v(xdco.ring2)={vdd/2}

.options method=trap

.control
set num_threads=1

* measurement plan
let nsettle = 2
let nmeas   = 8
let nmeas1  = nmeas + 1
set tper    = 250p
set first   = 1
set band    = 0
set failed  = 0
echo band f_fine0 f_fine1023 step_str0 step_str3 power > dco_table.txt

repeat 32
  * segments sized from the previous band period, with room for a slower band
  let tper  = $tper
  let tseg  = (nsettle + nmeas + 1) * tper * 1.25
  let tst   = 6 * tper
  let tstop = tst + 6 * tseg
  * the first band has no period estimate, so it takes fine steps
  let tstep = tper / 60 * (1 - 0.6 * $first)
  alterparam band   = $band
  alterparam tstart = $&tst
  alterparam tseg   = $&tseg
  reset
  save dco_clk vdd vdd#branch
  tran $&tstep $&tstop 0 $&tstep

  let vh = v(vdd)[0] / 2
  let fseg = vector(6)
  let bad = 0
  let k = 0
  while k < 6
    let t0 = tst + k * tseg + nsettle * tper
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let t4 = -1
    meas tran t1 when v(dco_clk)=$&vh rise=1 from=$&t0
    meas tran t2 when v(dco_clk)=$&vh rise=$&nmeas1 from=$&t0
    meas tran t3 when v(dco_clk)=$&vh fall=1 from=$&t0
    meas tran t4 when v(dco_clk)=$&vh fall=$&nmeas1 from=$&t0
    if t1 < 0 | t2 <= t1 | t3 < 0 | t4 <= t3
      let bad = bad + 1
    else
      let fseg[k] = 2 * nmeas / (t2 - t1 + t4 - t3)
    end
    let k = k + 1
  end

  let tp0 = tst + nsettle * tper
  let tp1 = tst + tseg
  let iavg = 0
  meas tran iavg avg vdd#branch from=$&tp0 to=$&tp1
  let pw = -iavg * v(vdd)[0]

  let drift = (fseg[4] - fseg[0]) / 4
  let f0    = fseg[4]
  let f1023 = fseg[5]
  let step0 = fseg[1] - fseg[0] - drift
  let step3 = fseg[2] - fseg[3] + drift
  echo $band $&f0 $&f1023 $&step0 $&step3 $&pw >> dco_table.txt
  let failed = $failed + bad
  set failed = "$&failed"
  if f1023 > 0
    let tnext = 1 / f1023
    set tper = "$&tnext"
  end
  set first = 0
  let next = $band + 1
  set band = "$&next"
  destroy all
end

if $failed > 0
  echo dco: $failed segments gave no frequency
  shell rm -f dco_table.txt
else
  echo end >> dco_table.txt
  echo bands_measured = $band
end
rusage time
.endc
.end
