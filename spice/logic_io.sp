* ============================================================================
* logic_io.sp  -  loop logic in Icarus, with real drivers
* ============================================================================

.subckt logic_io vdd vss clk_ref rst_n early band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 fine_dither
+ prop_str2 prop_str1 prop_str0 gear code_r8 code_r7 code_r6 code_r5 code_r4 code_r3 code_r2 code_r1
+ code_r0 code_d8 code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1
+ code_d0 mod4 mod3 mod2 mod1 mod0

* Input bridges
* Thresholds are taken against ground, so vss must be the ground node.
aclk_ref [clk_ref rst_n early] [d_clk_ref d_rst_n d_early] logic_io_in
.model logic_io_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1e-12 fall_delay=1e-12

* Logic
* The model parterre_logic_cosim is defined by the file that
* parterre/cosim.py writes beside the compiled design.
alogic [d_clk_ref d_rst_n d_early] [ d_band4 d_band3 d_band2 d_band1 d_band0
+ d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1
+ d_fine0 d_fine_dither d_prop_str2 d_prop_str1 d_prop_str0 d_gear d_code_r8 d_code_r7 d_code_r6 d_code_r5
+ d_code_r4 d_code_r3 d_code_r2 d_code_r1 d_code_r0 d_code_d8 d_code_d7
+ d_code_d6 d_code_d5 d_code_d4 d_code_d3 d_code_d2 d_code_d1 d_code_d0 d_mod4
+ d_mod3 d_mod2 d_mod1 d_mod0 ] parterre_logic_cosim

* Output bridges, inverted
* Each bridge drives a logic 1 as 0 V, so that the kit inverter after it
* restores the polarity and the port sees a real gate edge.
.model logic_io_out dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2}
+ input_load=1e-15 t_rise=10e-12 t_fall=10e-12

ab_band4      [d_band4     ] [band4_n     ] logic_io_out
ab_band3      [d_band3     ] [band3_n     ] logic_io_out
ab_band2      [d_band2     ] [band2_n     ] logic_io_out
ab_band1      [d_band1     ] [band1_n     ] logic_io_out
ab_band0      [d_band0     ] [band0_n     ] logic_io_out
ab_fine9      [d_fine9     ] [fine9_n     ] logic_io_out
ab_fine8      [d_fine8     ] [fine8_n     ] logic_io_out
ab_fine7      [d_fine7     ] [fine7_n     ] logic_io_out
ab_fine6      [d_fine6     ] [fine6_n     ] logic_io_out
ab_fine5      [d_fine5     ] [fine5_n     ] logic_io_out
ab_fine4      [d_fine4     ] [fine4_n     ] logic_io_out
ab_fine3      [d_fine3     ] [fine3_n     ] logic_io_out
ab_fine2      [d_fine2     ] [fine2_n     ] logic_io_out
ab_fine1      [d_fine1     ] [fine1_n     ] logic_io_out
ab_fine0      [d_fine0     ] [fine0_n     ] logic_io_out
ab_fine_dither [d_fine_dither] [fine_dither_n] logic_io_out
ab_prop_str2  [d_prop_str2 ] [prop_str2_n ] logic_io_out
ab_prop_str1  [d_prop_str1 ] [prop_str1_n ] logic_io_out
ab_prop_str0  [d_prop_str0 ] [prop_str0_n ] logic_io_out
ab_gear       [d_gear      ] [gear_n      ] logic_io_out
ab_code_r8    [d_code_r8   ] [code_r8_n   ] logic_io_out
ab_code_r7    [d_code_r7   ] [code_r7_n   ] logic_io_out
ab_code_r6    [d_code_r6   ] [code_r6_n   ] logic_io_out
ab_code_r5    [d_code_r5   ] [code_r5_n   ] logic_io_out
ab_code_r4    [d_code_r4   ] [code_r4_n   ] logic_io_out
ab_code_r3    [d_code_r3   ] [code_r3_n   ] logic_io_out
ab_code_r2    [d_code_r2   ] [code_r2_n   ] logic_io_out
ab_code_r1    [d_code_r1   ] [code_r1_n   ] logic_io_out
ab_code_r0    [d_code_r0   ] [code_r0_n   ] logic_io_out
ab_code_d8    [d_code_d8   ] [code_d8_n   ] logic_io_out
ab_code_d7    [d_code_d7   ] [code_d7_n   ] logic_io_out
ab_code_d6    [d_code_d6   ] [code_d6_n   ] logic_io_out
ab_code_d5    [d_code_d5   ] [code_d5_n   ] logic_io_out
ab_code_d4    [d_code_d4   ] [code_d4_n   ] logic_io_out
ab_code_d3    [d_code_d3   ] [code_d3_n   ] logic_io_out
ab_code_d2    [d_code_d2   ] [code_d2_n   ] logic_io_out
ab_code_d1    [d_code_d1   ] [code_d1_n   ] logic_io_out
ab_code_d0    [d_code_d0   ] [code_d0_n   ] logic_io_out
ab_mod4       [d_mod4      ] [mod4_n      ] logic_io_out
ab_mod3       [d_mod3      ] [mod3_n      ] logic_io_out
ab_mod2       [d_mod2      ] [mod2_n      ] logic_io_out
ab_mod1       [d_mod1      ] [mod1_n      ] logic_io_out
ab_mod0       [d_mod0      ] [mod0_n      ] logic_io_out

* Kit drivers
xdrv_band4      vss vdd band4_n      band4      INVx1_ASAP7_75t_L
xdrv_band3      vss vdd band3_n      band3      INVx1_ASAP7_75t_L
xdrv_band2      vss vdd band2_n      band2      INVx1_ASAP7_75t_L
xdrv_band1      vss vdd band1_n      band1      INVx1_ASAP7_75t_L
xdrv_band0      vss vdd band0_n      band0      INVx1_ASAP7_75t_L
xdrv_fine       vdd vss fine9_n fine8_n fine7_n fine6_n fine5_n fine4_n fine3_n
+ fine2_n fine1_n fine0_n fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1
+ fine0 fine_drivers
xdrv_prop_str2  vss vdd prop_str2_n  prop_str2  INVx1_ASAP7_75t_L
xdrv_prop_str1  vss vdd prop_str1_n  prop_str1  INVx1_ASAP7_75t_L
xdrv_prop_str0  vss vdd prop_str0_n  prop_str0  INVx1_ASAP7_75t_L
xdrv_gear       vss vdd gear_n       gear       INVx1_ASAP7_75t_L

* Dither cell driver
* The dither cell's switch is the size of fine0's, so it gets fine0's
* driver and balance load and lands with the bank's bits.
xdrv_fine_dither vss vdd fine_dither_n fine_dither INVxp33_ASAP7_75t_L
xpad_fine_dither vss vdd fine_dither pad_fine_dither INVxp67_ASAP7_75t_L
cw_fine_dither   fine_dither     vss 'wire_cap'
cw_pad_dither    pad_fine_dither vss 'wire_cap'
xdrv_code_r8    vss vdd code_r8_n    code_r8    INVx1_ASAP7_75t_L
xdrv_code_r7    vss vdd code_r7_n    code_r7    INVx1_ASAP7_75t_L
xdrv_code_r6    vss vdd code_r6_n    code_r6    INVx1_ASAP7_75t_L
xdrv_code_r5    vss vdd code_r5_n    code_r5    INVx1_ASAP7_75t_L
xdrv_code_r4    vss vdd code_r4_n    code_r4    INVx1_ASAP7_75t_L
xdrv_code_r3    vss vdd code_r3_n    code_r3    INVx1_ASAP7_75t_L
xdrv_code_r2    vss vdd code_r2_n    code_r2    INVx1_ASAP7_75t_L
xdrv_code_r1    vss vdd code_r1_n    code_r1    INVx1_ASAP7_75t_L
xdrv_code_r0    vss vdd code_r0_n    code_r0    INVx1_ASAP7_75t_L
xdrv_code_d8    vss vdd code_d8_n    code_d8    INVx1_ASAP7_75t_L
xdrv_code_d7    vss vdd code_d7_n    code_d7    INVx1_ASAP7_75t_L
xdrv_code_d6    vss vdd code_d6_n    code_d6    INVx1_ASAP7_75t_L
xdrv_code_d5    vss vdd code_d5_n    code_d5    INVx1_ASAP7_75t_L
xdrv_code_d4    vss vdd code_d4_n    code_d4    INVx1_ASAP7_75t_L
xdrv_code_d3    vss vdd code_d3_n    code_d3    INVx1_ASAP7_75t_L
xdrv_code_d2    vss vdd code_d2_n    code_d2    INVx1_ASAP7_75t_L
xdrv_code_d1    vss vdd code_d1_n    code_d1    INVx1_ASAP7_75t_L
xdrv_code_d0    vss vdd code_d0_n    code_d0    INVx1_ASAP7_75t_L
xdrv_mod4       vss vdd mod4_n       mod4       INVx1_ASAP7_75t_L
xdrv_mod3       vss vdd mod3_n       mod3       INVx1_ASAP7_75t_L
xdrv_mod2       vss vdd mod2_n       mod2       INVx1_ASAP7_75t_L
xdrv_mod1       vss vdd mod1_n       mod1       INVx1_ASAP7_75t_L
xdrv_mod0       vss vdd mod0_n       mod0       INVx1_ASAP7_75t_L

.ends logic_io
