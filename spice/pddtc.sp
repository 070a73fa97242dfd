* ============================================================================
* pddtc.sp  -  pseudo-differential DTC pair
* ============================================================================

.subckt pddtc vdd vss vbn_dtc ref_in div_in
+ code_r8 code_r7 code_r6 code_r5 code_r4 code_r3 code_r2 code_r1 code_r0
+ code_d8 code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0
+ ref_dly div_dly

* reference branch
xref  vdd vss vbn_dtc ref_in
+     code_r8 code_r7 code_r6 code_r5 code_r4 code_r3 code_r2 code_r1 code_r0
+     ref_dly vsdtc

* divider branch
xdiv  vdd vss vbn_dtc div_in
+     code_d8 code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0
+     div_dly vsdtc

.ends pddtc
