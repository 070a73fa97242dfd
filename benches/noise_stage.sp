* parterre noise budget, ring stage held at points of its cycle
* ============================================================================
* noise_stage.sp  -  noise current of one ring stage
* ============================================================================
* The budget script fills in the placeholders.

$includes

* bias and one stage, its output held through a current sense
xbias   vdd vss vdd vbp_ring vbn_dtc vss bias
xstage  vdd vss vbp_ring vdd in band4 band3 band2 band1 band0
+       fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+       dither up dn str2 str1 str0 gear out dco_stage
vin     in 0 dc 0 ac 1
vhold   hold 0 dc 0
vsense  out hold 0
hsense  sense 0 vsense 1

* the other two stages, without legs as in the ring, one driven by an ac
* current for the node capacitance
xprobe  vdd vss vbp_ring vdd vdd pin band4 band3 band2 band1 band0
+       fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+       dither pout dco_stage_plain
xnext   vdd vss vbp_ring vdd vdd pout band4 band3 band2 band1 band0
+       fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+       dither nout dco_stage_plain
vpin    pin 0 dc 0
iprobe  0 pout dc 0 ac 1
vnout   nout 0 dc {vdd/2}

* supplies and held codes
vvss    vss 0 0
vdd     vdd 0 {vdd}
$codes

.control
* KLU gives wrong .noise results in this build
option klu=0
set wr_singlescale
set wr_vecnames
$points
ac lin 1 1e9 1e9
wrdata probe_low.txt v(pout)
alter vpin dc=$vdd
ac lin 1 1e9 1e9
wrdata probe_high.txt v(pout)
rusage all
echo run_complete
.endc
.end
