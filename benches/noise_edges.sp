* parterre noise budget, reference path, DTC pair and detector edges
* ============================================================================
* noise_edges.sp  -  one reference edge through the DTC pair and the BBPD
* ============================================================================
* The budget script fills in the placeholders. Both branches take the same
* edge, at codes 255 and 256, so the detector decides near its balance.

$includes

* reference buffer, DTC pair and detector
xbias   vdd vss vdd vbp_ring vbn_dtc vss bias
xrefbuf vdd vss ref_in ref_clk ref_buf
xretime vss vdd ref_clk clk_retime INVx2_ASAP7_75t_L
xref    vdd vss vbn_dtc ref_clk code_r8 code_r7 code_r6 code_r5 code_r4
+       code_r3 code_r2 code_r1 code_r0 ref_dly vsdtc
xdiv    vdd vss vbn_dtc div_out code_d8 code_d7 code_d6 code_d5 code_d4
+       code_d3 code_d2 code_d1 code_d0 div_dly vsdtc
xbbpd   vdd vss ref_dly div_dly clk_retime early prop_up prop_dn bbpd
cup     prop_up vss 2f
cdn     prop_dn vss 2f

* ring buffer and clock switch on a train of ring edges
xdcobuf vdd vss dco_clk to_mmd to_switch dco_buf
xmmd    vdd vss to_mmd mod4 mod3 mod2 mod1 mod0 div_mmd mmd
xswitch vdd vss vdd vss to_switch vdd clk_out ref_selected clock_switch
cout    clk_out vss 100f

* supplies and held codes
vvss    vss   0 0
vdd     vdd   0 {vdd}
vddio   vddio 0 {vdd}
$codes

* edges through kit inverters, as the DTC bench drives the pair
vsrc    src 0 pwl(0 0 $start 0 $rise {vdd})
xsrc1   0 vddio src src_b INVx2_ASAP7_75t_L
xsrc2   0 vddio src_b ref_in INVx2_ASAP7_75t_L
xdiv1   0 vddio src div_b INVx2_ASAP7_75t_L
xdiv2   0 vddio div_b div_out INVx4_ASAP7_75t_L
vring   ring 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
xring   0 vdd ring dco_b INVx4_ASAP7_75t_L
xring2  0 vdd dco_b dco_clk INVx8_ASAP7_75t_L

.control
tran 2p $stop
set wr_singlescale
set wr_vecnames
wrdata $name.txt $vectors
rusage all
echo run_complete
.endc
.end
