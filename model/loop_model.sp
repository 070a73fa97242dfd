* ============================================================================
* loop_model.sp  -  behavioural loop around the logic
* ============================================================================

.subckt loop_model clk_src rst_src wander detector_noise ref_phase x error up

* Digital inputs
ain [clk_src rst_src] [d_clk d_rst] model_input
.model model_input adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12

* Logic and edge evaluation
* model_loop_cosim is defined by the file that parterre/loop_model.py writes
* beside the compiled design.
alogic [d_clk d_rst d_early] [ d_band4 d_band3 d_band2 d_band1 d_band0
+ d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1
+ d_fine0 d_str1 d_str0 d_word23 d_word22 d_word21 d_word20 d_word19 d_word18
+ d_word17 d_word16 d_word15 d_word14 d_word13 d_word12 d_word11 d_word10
+ d_word9 d_word8 d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1
+ d_word0 ] model_loop_cosim

* Codes as 0/1 V levels
.model model_level dac_bridge out_low=0 out_high=1 out_undef=0.5
+ input_load=1e-15 t_rise=1e-12 t_fall=1e-12
ab_band4  [d_band4] [band4] model_level
ab_band3  [d_band3] [band3] model_level
ab_band2  [d_band2] [band2] model_level
ab_band1  [d_band1] [band1] model_level
ab_band0  [d_band0] [band0] model_level
ab_fine9  [d_fine9] [fine9] model_level
ab_fine8  [d_fine8] [fine8] model_level
ab_fine7  [d_fine7] [fine7] model_level
ab_fine6  [d_fine6] [fine6] model_level
ab_fine5  [d_fine5] [fine5] model_level
ab_fine4  [d_fine4] [fine4] model_level
ab_fine3  [d_fine3] [fine3] model_level
ab_fine2  [d_fine2] [fine2] model_level
ab_fine1  [d_fine1] [fine1] model_level
ab_fine0  [d_fine0] [fine0] model_level
ab_str1  [d_str1] [str1] model_level
ab_str0  [d_str0] [str0] model_level
ab_word23 [d_word23] [word23] model_level
ab_word22 [d_word22] [word22] model_level
ab_word21 [d_word21] [word21] model_level
ab_word20 [d_word20] [word20] model_level
ab_word19 [d_word19] [word19] model_level
ab_word18 [d_word18] [word18] model_level
ab_word17 [d_word17] [word17] model_level
ab_word16 [d_word16] [word16] model_level
ab_word15 [d_word15] [word15] model_level
ab_word14 [d_word14] [word14] model_level
ab_word13 [d_word13] [word13] model_level
ab_word12 [d_word12] [word12] model_level
ab_word11 [d_word11] [word11] model_level
ab_word10 [d_word10] [word10] model_level
ab_word9  [d_word9] [word9] model_level
ab_word8  [d_word8] [word8] model_level
ab_word7  [d_word7] [word7] model_level
ab_word6  [d_word6] [word6] model_level
ab_word5  [d_word5] [word5] model_level
ab_word4  [d_word4] [word4] model_level
ab_word3  [d_word3] [word3] model_level
ab_word2  [d_word2] [word2] model_level
ab_word1  [d_word1] [word1] model_level
ab_word0  [d_word0] [word0] model_level

* DCO
ndco fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 band4 band3
+ band2 band1 band0 str1 str0 up wander x parterre_dco_fit

* Detector input in ps, div_dly minus ref_dly
berror error 0 v = 0.00390625*v(word0) + 0.0078125*v(word1) +
+ 0.015625*v(word2) + 0.03125*v(word3) + 0.0625*v(word4) + 0.125*v(word5) +
+ 0.25*v(word6) + 0.5*v(word7) + 1*v(word8) + 2*v(word9) + 4*v(word10) +
+ 8*v(word11) + 16*v(word12) + 32*v(word13) + 64*v(word14) + 128*v(word15) +
+ 256*v(word16) + 512*v(word17) + 1024*v(word18) + 2048*v(word19) +
+ 4096*v(word20) + 8192*v(word21) + 16384*v(word22) - 32768*v(word23) - v(x) +
+ v(detector_noise) - v(ref_phase)

* Detector
* The compare is sampled on the logic's own clk_ref edge and retimed on the
* falling edge, as the transistor detector's retiming flop does.
acompare [error] [d_late] model_compare
.model model_compare adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
aclock_b d_clk d_clk_b model_invert
.model model_invert d_inverter rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15
asample d_late d_clk NULL NULL d_late_s d_early_s model_sample
aretime d_early_s d_clk_b NULL NULL d_early d_up model_retime
ab_up [d_up] [up] model_level
.ends
