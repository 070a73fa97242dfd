* parterre noise budget, ring with charge kicks
* ============================================================================
* noise_ring.sp  -  ring DCO kicked at spread phases of its cycle
* ============================================================================
* The budget script fills in the placeholders.
* The ring and its bias run from vring alone, so i(vring) is the ring's power.

$includes

* ring, bias, buffer and the buffer's loads
xbias    vring vss vring vbp_ring vbn_dtc vss bias
xdco     vring vss vbp_ring band4 band3 band2 band1 band0
+        fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+        dither up dn str2 str1 str0 gear en dco_clk dco
xdcobuf  vdd vss dco_clk to_mmd to_switch dco_buf
xmmd     vdd vss to_mmd mod4 mod3 mod2 mod1 mod0 div_out mmd
xdivload vss vdd div_out div_load INVx1_ASAP7_75t_L
xswitch  vdd vss vdd vss to_switch vdd clk_out ref_selected clock_switch
cout     clk_out vss 100f

* supplies and held codes
vvss  vss   0 0
vring vring 0 {vdd}
vdd   vdd   0 {vdd}
$codes

* the ring starts from its metastable point on a short low pulse of en
ven   en 0 pwl(0 {vdd} 45p {vdd} 55p 0 85p 0 95p {vdd})

* charge kicks into the output of the first stage
ikick 0 xdco.ring1 pwl($kicks)

$ic

.control
save v(to_mmd) v(xdco.ring1) v(dco_clk) i(vring)
tran 2.5p $stop uic
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(to_mmd) v(xdco.ring1) v(dco_clk) i(vring)
rusage all
echo run_complete
.endc
.end
