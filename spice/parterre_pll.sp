* ============================================================================
* parterre_pll.sp  -  top level of the parterre clock generator
* ============================================================================
* The codes, the modulus and the enables come from the logic, which drives
* every code port through its own kit inverter. ref_clk, div_clk, early and
* ref_selected go to the logic, and prop_freeze comes from it.

.subckt parterre_pll vdd vss ref_in bias_en ring_en rst_n sel dtc_wide prop_freeze
+ band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ fine_dither prop_str2 prop_str1 prop_str0 gear
+ code_r8 code_r7 code_r6 code_r5 code_r4 code_r3 code_r2 code_r1 code_r0
+ code_d8 code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0
+ mod4 mod3 mod2 mod1 mod0
+ ref_clk early div_clk ref_selected clk_out

* ----------------------------------------------------------------------------
* Bias and reference
* ----------------------------------------------------------------------------
xbias   vdd vss bias_en vbp_ring vbn_dtc dtc_wide bias
xrefbuf vdd vss ref_in ref_clk ref_buf

* Retiming clock half a reference period after the reference edge. The gate
* stops it while prop_freeze is high, so the decision and the proportional
* pair hold. Its latch is open while ref_clk is high, so a freeze launched on
* the falling edge acts from the next falling edge and never cuts a pulse.
xretime vss vdd ref_clk clk_ungated INVx2_ASAP7_75t_L
xgate   vdd vss ref_clk clk_ungated prop_freeze clk_retime retime_gate

* ----------------------------------------------------------------------------
* Oscillator and divider
* ----------------------------------------------------------------------------
xdco vdd vss vbp_ring band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ fine_dither prop_up prop_dn prop_str2 prop_str1 prop_str0 gear ring_en dco_clk dco
xdcobuf vdd vss dco_clk to_mmd to_switch dco_buf
xmmd    vdd vss to_mmd mod4 mod3 mod2 mod1 mod0 div_out mmd

* divider clock of the logic's count and watchdog, apart from the DTC input
xdivclk vss vdd div_out div_clk BUFx2_ASAP7_75t_L

* ----------------------------------------------------------------------------
* DTC pair and detector
* ----------------------------------------------------------------------------
xdtc vdd vss vbn_dtc ref_clk div_out
+ code_r8 code_r7 code_r6 code_r5 code_r4 code_r3 code_r2 code_r1 code_r0
+ code_d8 code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0
+ ref_dly div_dly pddtc
xbbpd vdd vss ref_dly div_dly clk_retime early prop_up prop_dn bbpd

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
xswitch vdd vss rst_n ref_clk to_switch sel clk_out ref_selected clock_switch
.ends parterre_pll
