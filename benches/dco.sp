parterre ring DCO band table, proportional steps and fine carries
* ============================================================================
* dco.sp  -  ring DCO band table, Kp and fine carry steps
* ============================================================================

.include spice/dco.sp
.include spice/fine_drivers.sp
.include spice/loop_options.sp
.include build/kit_cells.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Proportional windows, from tw0 = tstart, each twin long, as hold code (or
* gear on code 0) and decision:
*   0 code 0 up   1 code 0 dn   2 code 4 dn   3 code 4 up   4 code 7 up
*   5 code 7 dn   6 gear dn     7 gear up     8 code 0 up (repeat of 0)
* The fine code is code0 until tf1, then code1 to code6 at tf1 to tf6. The
* gear is also on from tg0 to tg1, inside the settling before tw0.
.param band   = 0
.param tstart = 1n
.param twin   = 1
.param tedge  = 10p
.param code0  = 0
.param code1  = 1023
.param code2  = 1023
.param code3  = 1023
.param code4  = 1023
.param code5  = 1023
.param code6  = 1023
.param tf1    = 1n
.param tf2    = 2
.param tf3    = 3
.param tf4    = 4
.param tf5    = 5
.param tf6    = 6
.param tg0    = 0.1
.param tg1    = 0.2

.param tw1 = 'tstart + 1*twin'
.param tw2 = 'tstart + 2*twin'
.param tw3 = 'tstart + 3*twin'
.param tw4 = 'tstart + 4*twin'
.param tw5 = 'tstart + 5*twin'
.param tw6 = 'tstart + 6*twin'
.param tw7 = 'tstart + 7*twin'
.param tw8 = 'tstart + 8*twin'

* driver input level of a code bit of weight w (the complement of the bit)
.func nbit(code, w) {vdd*(1 - floor(code/w) + 2*floor(code/(2*w)))}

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
* The sources are the complements of the code bits and feed real drivers.
* The ring is enabled at the operating point, so every node and open plate
* starts near its running mean, and a short low pulse on en starts it.
ven_b    en_b    0 pwl(0 0 10p 0 {10p+tedge} {vdd} 30p {vdd} {30p+tedge} 0)
vband4_b band4_b 0 {nbit(band, 16)}
vband3_b band3_b 0 {nbit(band, 8)}
vband2_b band2_b 0 {nbit(band, 4)}
vband1_b band1_b 0 {nbit(band, 2)}
vband0_b band0_b 0 {nbit(band, 1)}

vup_b   up_b   0 pwl(0 0 {tw1} 0 {tw1+tedge} {vdd} {tw3} {vdd} {tw3+tedge} 0
+ {tw5} 0 {tw5+tedge} {vdd} {tw7} {vdd} {tw7+tedge} 0)
vdn_b   dn_b   0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} 0 {tw3} 0 {tw3+tedge} {vdd}
+ {tw5} {vdd} {tw5+tedge} 0 {tw7} 0 {tw7+tedge} {vdd})
vstr2_b str2_b 0 pwl(0 {vdd} {tw2} {vdd} {tw2+tedge} 0 {tw6} 0 {tw6+tedge} {vdd})
vstr1_b str1_b 0 pwl(0 {vdd} {tw4} {vdd} {tw4+tedge} 0 {tw6} 0 {tw6+tedge} {vdd})
vstr0_b str0_b 0 pwl(0 {vdd} {tw4} {vdd} {tw4+tedge} 0 {tw6} 0 {tw6+tedge} {vdd})
vgear_b gear_b 0 pwl(0 {vdd} {tg0} {vdd} {tg0+tedge} 0 {tg1} 0 {tg1+tedge} {vdd}
+ {tw6} {vdd} {tw6+tedge} 0 {tw8} 0 {tw8+tedge} {vdd})
vdither_b dither_b 0 {vdd}

.subckt fine_code bit vss w=1
vbit bit vss pwl(0 {nbit(code0, w)} {tf1} {nbit(code0, w)} {tf1+tedge} {nbit(code1, w)}
+ {tf2} {nbit(code1, w)} {tf2+tedge} {nbit(code2, w)} {tf3} {nbit(code2, w)}
+ {tf3+tedge} {nbit(code3, w)} {tf4} {nbit(code3, w)} {tf4+tedge} {nbit(code4, w)}
+ {tf5} {nbit(code4, w)} {tf5+tedge} {nbit(code5, w)} {tf6} {nbit(code5, w)}
+ {tf6+tedge} {nbit(code6, w)})
.ends fine_code
xcode9 fine9_b vss fine_code w=512
xcode8 fine8_b vss fine_code w=256
xcode7 fine7_b vss fine_code w=128
xcode6 fine6_b vss fine_code w=64
xcode5 fine5_b vss fine_code w=32
xcode4 fine4_b vss fine_code w=16
xcode3 fine3_b vss fine_code w=8
xcode2 fine2_b vss fine_code w=4
xcode1 fine1_b vss fine_code w=2
xcode0 fine0_b vss fine_code w=1

xdrv_en    vss vdd en_b    en        INVx1_ASAP7_75t_L
xdrv_band4 vss vdd band4_b band4     INVx2_ASAP7_75t_L
xdrv_band3 vss vdd band3_b band3     INVx2_ASAP7_75t_L
xdrv_band2 vss vdd band2_b band2     INVx1_ASAP7_75t_L
xdrv_band1 vss vdd band1_b band1     INVx1_ASAP7_75t_L
xdrv_band0 vss vdd band0_b band0     INVx1_ASAP7_75t_L
xdrv_up    vss vdd up_b    prop_up   INVx1_ASAP7_75t_L
xdrv_dn    vss vdd dn_b    prop_dn   INVx1_ASAP7_75t_L
xdrv_str2  vss vdd str2_b  prop_str2 INVx1_ASAP7_75t_L
xdrv_str1  vss vdd str1_b  prop_str1 INVx1_ASAP7_75t_L
xdrv_str0  vss vdd str0_b  prop_str0 INVx1_ASAP7_75t_L
xdrv_gear  vss vdd gear_b  gear      INVx1_ASAP7_75t_L
xdrv_fine vdd vss fine9_b fine8_b fine7_b fine6_b fine5_b fine4_b fine3_b
+ fine2_b fine1_b fine0_b fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2
+ fine1 fine0 fine_drivers

* dither bit, driven and balanced as fine0
xdrv_dither vss vdd dither_b fine_dither INVxp33_ASAP7_75t_L
xpad_dither vss vdd fine_dither pad_dither INVxp67_ASAP7_75t_L
cw_dither   fine_dither vss 'wire_cap'

* ----------------------------------------------------------------------------
* Ring and its buffer
* ----------------------------------------------------------------------------
xdco vdd vss vbp_ring band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 fine_dither
+ prop_up prop_dn prop_str2 prop_str1 prop_str0 gear en dco_clk dco
xbuf vdd vss dco_clk to_mmd to_switch dco_buf
cmmd    to_mmd    vss 3f
cswitch to_switch vss 4f

* The ring starts at its metastable point, which the operating point at
* ff_cold finds only from a mid-rail guess.
.nodeset v(dco_clk)={vdd/2} v(xdco.ring1)={vdd/2} v(xdco.ring2)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* ----------------------------------------------------------------------------
* Band table
* ----------------------------------------------------------------------------
* Each band starts at its operating point with fine code 0 and steps to 1023
* half way. The rows need the band frequencies to about 1e-3, and one period
* after one period of settling gives a part in 1e4, so the largest step is a
* fiftieth of the period from 2.5 ps up to 12 ps. 12 ps moved the slow bands
* by at most 5e-4 against 8 ps and took a quarter of the table's points at
* ss_hot. A thirtieth of the period (10 to 30 ps) aborted the slow bands
* with "timestep too small" under the loop's trtol of 100.
let target = 3.996e9
let target2 = 2.0e9
let nsettle = 1
let nmeas = 1
let nmeas1 = nmeas + 1
set tper = 250p
set band = 0
set failed = 0
set pick = -1
set pickerr = 1e12
set pickf0 = 0
set pickf1 = 0
set pick2 = -1
set pick2err = 1e12
set pick2f0 = 0
set pick2f1 = 0
echo schedule > dco_schedule.txt

repeat 32
  let tper = $tper
  let tst = 2 * tper
  let tseg = (nsettle + nmeas + 1) * tper * 1.2
  let tf1 = tst + tseg
  let tstop = tst + 2 * tseg
  let tstep = tper / 50
  if tstep < 2.5p
    let tstep = 2.5p
  end
  if tstep > 12p
    let tstep = 12p
  end
  alterparam band = $band
  alterparam tstart = $&tst
  alterparam tf1 = $&tf1
  reset
  save dco_clk vdd
  tran $&tstep $&tstop 0 $&tstep
  rusage time

  * an aborted transient stops short of tstop and leaves no error code
  let tend = time[length(time) - 1]
  if tend < tstop * 0.999
    echo dco: band $band stopped at $&tend s
    let failed = $failed + 1
    set failed = "$&failed"
  end

  let vh = v(vdd)[0] / 2
  let fa = 0
  let fb = 0
  let k = 0
  while k < 2
    let t0 = tst + k * tseg + nsettle * tper
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(dco_clk)=$&vh rise=1 from=$&t0
    meas tran t2 when v(dco_clk)=$&vh rise=$&nmeas1 from=$&t0
    if t1 > 0 & t2 > t1
      if k = 0
        let fa = nmeas / (t2 - t1)
      else
        let fb = nmeas / (t2 - t1)
      end
    end
    let k = k + 1
  end
  if fa = 0 | fb = 0
    let failed = $failed + 1
    set failed = "$&failed"
  end

  let w0 = tst + nsettle * tper
  let w1 = tst + tseg
  let w2 = tf1 + nsettle * tper
  let w3 = tstop
  echo segment dco_band_$band fine0 $&w0 $&w1 >> dco_schedule.txt
  echo segment dco_band_$band fine1023 $&w2 $&w3 >> dco_schedule.txt
  wrdata dco_band_$band v(dco_clk)

  if fb > 0 & fb <= target & target <= fa
    let err = abs((fa + fb) / 2 - target)
    if err < $pickerr
      set pick = $band
      set pickerr = "$&err"
      set pickf0 = "$&fa"
      set pickf1 = "$&fb"
    end
  end
  if fb > 0 & fb <= target2 & target2 <= fa
    let err = abs((fa + fb) / 2 - target2)
    if err < $pick2err
      set pick2 = $band
      set pick2err = "$&err"
      set pick2f0 = "$&fa"
      set pick2f1 = "$&fb"
    end
  end
  if fb > 0
    let tnext = 1 / fb
    set tper = "$&tnext"
  end
  let next = $band + 1
  set band = "$&next"
  destroy all
end

* ----------------------------------------------------------------------------
* Proportional windows and fine carries in the 4 GHz band
* ----------------------------------------------------------------------------
* Fine code preset for 3.996 GHz, with the loop's options. The open plates
* start a few mV off their running level and settle with the bleed time
* constant (about 4 ns and 150 ppm at ss_hot), so the first 80 periods, 5
* time constants at ss_hot, are not counted. The gear is switched on and off
* once during those periods, as the loop's acquisition does before it holds.
* The largest step is 2.0 ps: at the loop's 2.5 ps, ngspice's step control
* at ff_cold cut a share of the steps that changed with the proportional
* state, so each window's count carried an error of 5 to 15 ppm that
* depended on the windows before it.
*
* The proportional legs have no plates and a window's first period holds the
* switch, so each window settles for two periods. The post script places
* each edge by cubic interpolation and fits a line to the edges, which lie
* within 0.4 fs of it at every corner, so 8 periods give the frequency to
* about 0.2 ppm. The last window repeats the first state, so its difference
* shows what drift is left. The carry case then steps the code through 511,
* 512, 511, 255, 256 and 255, 16 periods apart, because the carry fits skip
* the first 45 % of a segment, where the opened plates still settle.
let nwset = 2
let nwin = 8
let nwarm = 80
if $pick >= 0
  echo band4ghz $pick >> dco_schedule.txt
  * preset for 3.996 GHz, taken as linear in capacitance across the band
  let preset = 1023 * (1 / target - 1 / $pickf0) / (1 / $pickf1 - 1 / $pickf0)
  let preset = floor(preset + 0.5)
  echo preset $&preset >> dco_schedule.txt
  let tp = 1 / target * 1.05
  let tst = (12 + nwarm) * tp
  let twin = (nwset + nwin) * tp
  let tg0 = 12 * tp
  let tg1 = 28 * tp
  let tc = 16 * tp
  let tf1 = tst + 9 * twin
  let tf2 = tf1 + tc
  let tf3 = tf2 + tc
  let tf4 = tf3 + tc
  let tf5 = tf4 + tc
  let tf6 = tf5 + tc
  let tstop = tf6 + tc
  alterparam band = $pick
  alterparam tstart = $&tst
  alterparam twin = $&twin
  alterparam code0 = $&preset
  alterparam code1 = 511
  alterparam code2 = 512
  alterparam code3 = 511
  alterparam code4 = 255
  alterparam code5 = 256
  alterparam code6 = 255
  alterparam tf1 = $&tf1
  alterparam tf2 = $&tf2
  alterparam tf3 = $&tf3
  alterparam tf4 = $&tf4
  alterparam tf5 = $&tf5
  alterparam tf6 = $&tf6
  alterparam tg0 = $&tg0
  alterparam tg1 = $&tg1
  reset
  save dco_clk vdd vdd#branch fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
  tran 2.0p $&tstop 0 2.0p
  rusage time
  let tend = time[length(time) - 1]
  if tend < tstop * 0.999
    echo dco: band $pick stopped at $&tend s
    let failed = $failed + 1
    set failed = "$&failed"
  end

  let k = 0
  while k < 9
    let w0 = tst + k * twin + nwset * tp
    let w1 = tst + (k + 1) * twin
    echo segment dco_kp.txt window$&k $&w0 $&w1 >> dco_schedule.txt
    let k = k + 1
  end
  let k = 1
  while k < 7
    let ts = tf1 + (k - 1) * tc + 5p
    echo switch dco_kp.txt carry$&k $&ts >> dco_schedule.txt
    let k = k + 1
  end
  echo stop dco_kp.txt $&tstop >> dco_schedule.txt

  * delay to the landing of every bit that moves at a judged carry, from
  * the start of the input edge (fine9 stays low across 255 and 256)
  let vh = v(vdd)[0] / 2
  foreach k 2 3 5 6
    let ts = tf1 + ($k - 1) * tc
    let te = ts + tc / 2
    foreach b 8 7 6 5 4 3 2 1 0
      let tb = -1
      meas tran tb when v(fine$b)=$&vh cross=1 from=$&ts to=$&te
      let tb = tb - ts
      echo land carry$k fine$b $&tb >> dco_schedule.txt
    end
    if $k < 4
      let tb = -1
      meas tran tb when v(fine9)=$&vh cross=1 from=$&ts to=$&te
      let tb = tb - ts
      echo land carry$k fine9 $&tb >> dco_schedule.txt
    end
  end

  let p0 = tst + nwset * tp
  let p1 = tst + twin
  let iavg = 0
  meas tran iavg avg vdd#branch from=$&p0 to=$&p1
  let pw = -iavg * v(vdd)[0]
  echo power $&pw >> dco_schedule.txt
  wrdata dco_kp.txt v(dco_clk)
  destroy all
else
  echo dco: no band holds 3.996 GHz
  let failed = $failed + 1
  set failed = "$&failed"
end

* ----------------------------------------------------------------------------
* Proportional windows in the 2.0 GHz band
* ----------------------------------------------------------------------------
* The same eight windows as in the 4 GHz band, without the repeat and the
* carries, after the same settling time and gear pulse. The largest step is
* a hundredth of the period, because a 2.0 ps step here would more than
* double the bench's CPU.
if $pick2 >= 0
  echo band2ghz $pick2 >> dco_schedule.txt
  let preset = 1023 * (1 / target2 - 1 / $pick2f0) / (1 / $pick2f1 - 1 / $pick2f0)
  let preset = floor(preset + 0.5)
  echo preset2 $&preset >> dco_schedule.txt
  let tp = 1 / target2 * 1.05
  let tst = (12 + nwarm / 2) * tp
  let twin = (nwset + nwin) * tp
  let tg0 = 6 * tp
  let tg1 = 14 * tp
  let tstop = tst + 8 * twin
  let tstep = 1 / target2 / 100
  alterparam band = $pick2
  alterparam tstart = $&tst
  alterparam twin = $&twin
  alterparam code0 = $&preset
  alterparam code1 = $&preset
  alterparam code2 = $&preset
  alterparam code3 = $&preset
  alterparam code4 = $&preset
  alterparam code5 = $&preset
  alterparam code6 = $&preset
  alterparam tg0 = $&tg0
  alterparam tg1 = $&tg1
  reset
  save dco_clk
  tran $&tstep $&tstop 0 $&tstep
  rusage time
  let tend = time[length(time) - 1]
  if tend < tstop * 0.999
    echo dco: band $pick2 stopped at $&tend s
    let failed = $failed + 1
    set failed = "$&failed"
  end
  let k = 0
  while k < 8
    let w0 = tst + k * twin + nwset * tp
    let w1 = tst + (k + 1) * twin
    echo segment dco_kp2.txt window$&k $&w0 $&w1 >> dco_schedule.txt
    let k = k + 1
  end
  wrdata dco_kp2.txt v(dco_clk)
else
  echo dco: no band holds 2.0 GHz
  let failed = $failed + 1
  set failed = "$&failed"
end

if $failed > 0
  echo dco: $failed runs gave no frequency
  shell rm -f dco_schedule.txt
else
  echo end >> dco_schedule.txt
  echo bands_measured = $band
end
.endc
.end
