v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=ref_dly}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=div_dly}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=clk_retime}
C {opin.sym} -400 -100 0 0 {name=p6 lab=early}
C {opin.sym} -400 -80 0 0 {name=p7 lab=prop_up}
C {opin.sym} -400 -60 0 0 {name=p8 lab=prop_dn}
C {pmos_lvt.sym} 0 0 0 0 {name=N48 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=fire_p}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ref_dly}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nor2: either edge fires the sampler} 90 -10 0 0 0.2 0.2 {}
T {First-arrival clock} -40 -90 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 400 0 0 0 {name=N49 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=fire_b}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=fire_p}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=div_dly}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {sized with N48} 490 -10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 0 0 0 {name=N50 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=fire_b}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=ref_dly}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {parallel pull-downs keep the two inputs alike} 890 -10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 0 0 0 {name=N51 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=fire_b}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=div_dly}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {sized with N50} 1290 -10 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 0 0 0 {name=N52 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=fire}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=fire_b}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {sampler clock buffer} 1690 -10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 0 0 0 {name=N53 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=fire}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=fire_b}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {sized with N52} 2090 -10 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 200 0 0 {name=N54 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=div_n}
C {lab_pin.sym} 20 170 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=div_dly}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {input delay matched to the fire path, so the sampler fires mid-edge} 90 190 0 0 0.2 0.2 {}
T {Matched input delays} -40 110 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 400 200 0 0 {name=N55 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=div_n}
C {lab_pin.sym} 420 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l31 lab=div_dly}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
T {sized with N54} 490 190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 200 0 0 {name=N56 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 820 230 0 1 {name=l33 lab=div_s}
C {lab_pin.sym} 820 170 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l35 lab=div_n}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vdd}
T {sized with N54} 890 190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 200 0 0 {name=N57 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=div_s}
C {lab_pin.sym} 1220 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l39 lab=div_n}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
T {sized with N54} 1290 190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 200 0 0 {name=N58 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1620 230 0 1 {name=l41 lab=ref_n}
C {lab_pin.sym} 1620 170 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l43 lab=ref_dly}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=vdd}
T {mirror of N54 to N57} 1690 190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 200 0 0 {name=N59 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 170 0 1 {name=l45 lab=ref_n}
C {lab_pin.sym} 2020 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l47 lab=ref_dly}
C {lab_pin.sym} 2020 200 0 1 {name=l48 lab=vss}
T {sized with N58} 2090 190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 400 0 0 {name=N60 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=ref_s}
C {lab_pin.sym} 20 370 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l51 lab=ref_n}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {sized with N58} 90 390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 400 0 0 {name=N61 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=ref_s}
C {lab_pin.sym} 420 430 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l55 lab=ref_n}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=vss}
T {sized with N58} 490 390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 400 0 0 {name=N1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 820 370 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 820 430 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l59 lab=fire}
C {lab_pin.sym} 820 400 0 1 {name=l60 lab=vss}
T {tail: speed sets the decision window} 890 390 0 0 0.2 0.2 {}
T {StrongARM sampler} 760 310 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 1200 400 0 0 {name=N2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1220 370 0 1 {name=l61 lab=left}
C {lab_pin.sym} 1220 430 0 1 {name=l62 lab=tail}
C {lab_pin.sym} 1180 400 0 0 {name=l63 lab=div_s}
C {lab_pin.sym} 1220 400 0 1 {name=l64 lab=vss}
T {input pair} 1290 390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 400 0 0 {name=N3 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1620 370 0 1 {name=l65 lab=right}
C {lab_pin.sym} 1620 430 0 1 {name=l66 lab=tail}
C {lab_pin.sym} 1580 400 0 0 {name=l67 lab=ref_s}
C {lab_pin.sym} 1620 400 0 1 {name=l68 lab=vss}
T {matched to N2} 1690 390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 400 0 0 {name=N4 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 370 0 1 {name=l69 lab=out_l}
C {lab_pin.sym} 2020 430 0 1 {name=l70 lab=left}
C {lab_pin.sym} 1980 400 0 0 {name=l71 lab=out_r}
C {lab_pin.sym} 2020 400 0 1 {name=l72 lab=vss}
T {latch nmos} 2090 390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 600 0 0 {name=N5 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=out_r}
C {lab_pin.sym} 20 630 0 1 {name=l74 lab=right}
C {lab_pin.sym} -20 600 0 0 {name=l75 lab=out_l}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
T {latch nmos} 90 590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 600 0 0 {name=N6 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 630 0 1 {name=l77 lab=out_l}
C {lab_pin.sym} 420 570 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l79 lab=out_r}
C {lab_pin.sym} 420 600 0 1 {name=l80 lab=vdd}
T {latch pmos} 490 590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 600 0 0 {name=N7 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 630 0 1 {name=l81 lab=out_r}
C {lab_pin.sym} 820 570 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l83 lab=out_l}
C {lab_pin.sym} 820 600 0 1 {name=l84 lab=vdd}
T {latch pmos} 890 590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 600 0 0 {name=N8 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 630 0 1 {name=l85 lab=out_l}
C {lab_pin.sym} 1220 570 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l87 lab=fire}
C {lab_pin.sym} 1220 600 0 1 {name=l88 lab=vdd}
T {precharge} 1290 590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 600 0 0 {name=N9 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1620 630 0 1 {name=l89 lab=out_r}
C {lab_pin.sym} 1620 570 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l91 lab=fire}
C {lab_pin.sym} 1620 600 0 1 {name=l92 lab=vdd}
T {precharge} 1690 590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 600 0 0 {name=N10 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 630 0 1 {name=l93 lab=left}
C {lab_pin.sym} 2020 570 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l95 lab=fire}
C {lab_pin.sym} 2020 600 0 1 {name=l96 lab=vdd}
T {precharge: clears the pair memory} 2090 590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 800 0 0 {name=N11 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 830 0 1 {name=l97 lab=right}
C {lab_pin.sym} 20 770 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l99 lab=fire}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vdd}
T {precharge} 90 790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 800 0 0 {name=N14 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 830 0 1 {name=l101 lab=set}
C {lab_pin.sym} 420 770 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l103 lab=out_l}
C {lab_pin.sym} 420 800 0 1 {name=l104 lab=vdd}
T {buffers keep the unequal latch load off the sampler, whose kickback gave 0.9 ps of offset} 490 790 0 0 0.2 0.2 {}
T {Sampler output buffers} 360 710 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 800 800 0 0 {name=N15 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 770 0 1 {name=l105 lab=set}
C {lab_pin.sym} 820 830 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l107 lab=out_l}
C {lab_pin.sym} 820 800 0 1 {name=l108 lab=vss}
T {sized with N14} 890 790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 800 0 0 {name=N16 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 830 0 1 {name=l109 lab=reset}
C {lab_pin.sym} 1220 770 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l111 lab=out_r}
C {lab_pin.sym} 1220 800 0 1 {name=l112 lab=vdd}
T {mirror of N14, N15} 1290 790 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 800 0 0 {name=N17 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1620 770 0 1 {name=l113 lab=reset}
C {lab_pin.sym} 1620 830 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l115 lab=out_r}
C {lab_pin.sym} 1620 800 0 1 {name=l116 lab=vss}
T {sized with N16} 1690 790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 800 0 0 {name=N18 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 2020 830 0 1 {name=l117 lab=hold_p}
C {lab_pin.sym} 2020 770 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1980 800 0 0 {name=l119 lab=reset}
C {lab_pin.sym} 2020 800 0 1 {name=l120 lab=vdd}
T {nor2 on hold} 2090 790 0 0 0.2 0.2 {}
T {Set-reset latch} 1960 710 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 0 1000 0 0 {name=N19 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 20 1030 0 1 {name=l121 lab=hold}
C {lab_pin.sym} 20 970 0 1 {name=l122 lab=hold_p}
C {lab_pin.sym} -20 1000 0 0 {name=l123 lab=hold_b}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vdd}
T {sized with N18} 90 990 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 1000 0 0 {name=N20 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 420 970 0 1 {name=l125 lab=hold}
C {lab_pin.sym} 420 1030 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l127 lab=reset}
C {lab_pin.sym} 420 1000 0 1 {name=l128 lab=vss}
T {sized with N18} 490 990 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 1000 0 0 {name=N21 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 820 970 0 1 {name=l129 lab=hold}
C {lab_pin.sym} 820 1030 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l131 lab=hold_b}
C {lab_pin.sym} 820 1000 0 1 {name=l132 lab=vss}
T {sized with N18} 890 990 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 1000 0 0 {name=N62 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1220 1030 0 1 {name=l133 lab=hold_b_p}
C {lab_pin.sym} 1220 970 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l135 lab=set}
C {lab_pin.sym} 1220 1000 0 1 {name=l136 lab=vdd}
T {nor2 on hold_b} 1290 990 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 1000 0 0 {name=N63 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1620 1030 0 1 {name=l137 lab=hold_b}
C {lab_pin.sym} 1620 970 0 1 {name=l138 lab=hold_b_p}
C {lab_pin.sym} 1580 1000 0 0 {name=l139 lab=hold}
C {lab_pin.sym} 1620 1000 0 1 {name=l140 lab=vdd}
T {sized with N62} 1690 990 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 1000 0 0 {name=N64 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 2020 970 0 1 {name=l141 lab=hold_b}
C {lab_pin.sym} 2020 1030 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1980 1000 0 0 {name=l143 lab=set}
C {lab_pin.sym} 2020 1000 0 1 {name=l144 lab=vss}
T {sized with N62} 2090 990 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 1200 0 0 {name=N65 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=hold_b}
C {lab_pin.sym} 20 1230 0 1 {name=l146 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l147 lab=hold}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=vss}
T {sized with N62} 90 1190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 1200 0 0 {name=N22 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 420 1230 0 1 {name=l149 lab=ck_b}
C {lab_pin.sym} 420 1170 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l151 lab=clk_retime}
C {lab_pin.sym} 420 1200 0 1 {name=l152 lab=vdd}
T {local clock buffers} 490 1190 0 0 0.2 0.2 {}
T {Retiming clock} 360 1110 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 800 1200 0 0 {name=N23 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 820 1170 0 1 {name=l153 lab=ck_b}
C {lab_pin.sym} 820 1230 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 780 1200 0 0 {name=l155 lab=clk_retime}
C {lab_pin.sym} 820 1200 0 1 {name=l156 lab=vss}
T {sized with N22} 890 1190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 1200 0 0 {name=N24 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1220 1230 0 1 {name=l157 lab=ck}
C {lab_pin.sym} 1220 1170 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l159 lab=ck_b}
C {lab_pin.sym} 1220 1200 0 1 {name=l160 lab=vdd}
T {sized with N22} 1290 1190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 1200 0 0 {name=N25 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1620 1170 0 1 {name=l161 lab=ck}
C {lab_pin.sym} 1620 1230 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l163 lab=ck_b}
C {lab_pin.sym} 1620 1200 0 1 {name=l164 lab=vss}
T {sized with N22} 1690 1190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 1200 0 0 {name=N26 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2020 1170 0 1 {name=l165 lab=hold}
C {lab_pin.sym} 2020 1230 0 1 {name=l166 lab=master}
C {lab_pin.sym} 1980 1200 0 0 {name=l167 lab=ck_b}
C {lab_pin.sym} 2020 1200 0 1 {name=l168 lab=vss}
T {transmission gate} 2090 1190 0 0 0.2 0.2 {}
T {Master latch} 1960 1110 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 0 1400 0 0 {name=N27 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 1430 0 1 {name=l169 lab=hold}
C {lab_pin.sym} 20 1370 0 1 {name=l170 lab=master}
C {lab_pin.sym} -20 1400 0 0 {name=l171 lab=ck}
C {lab_pin.sym} 20 1400 0 1 {name=l172 lab=vdd}
T {sized with N26} 90 1390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 1400 0 0 {name=N28 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 420 1430 0 1 {name=l173 lab=master_b}
C {lab_pin.sym} 420 1370 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l175 lab=master}
C {lab_pin.sym} 420 1400 0 1 {name=l176 lab=vdd}
T {sized with N26} 490 1390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 1400 0 0 {name=N29 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 820 1370 0 1 {name=l177 lab=master_b}
C {lab_pin.sym} 820 1430 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 780 1400 0 0 {name=l179 lab=master}
C {lab_pin.sym} 820 1400 0 1 {name=l180 lab=vss}
T {sized with N26} 890 1390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 1400 0 0 {name=N30 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 1430 0 1 {name=l181 lab=master_fb}
C {lab_pin.sym} 1220 1370 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l183 lab=master_b}
C {lab_pin.sym} 1220 1400 0 1 {name=l184 lab=vdd}
T {weak keeper} 1290 1390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 1400 0 0 {name=N31 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1620 1370 0 1 {name=l185 lab=master_fb}
C {lab_pin.sym} 1620 1430 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1580 1400 0 0 {name=l187 lab=master_b}
C {lab_pin.sym} 1620 1400 0 1 {name=l188 lab=vss}
T {sized with N30} 1690 1390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 1400 0 0 {name=N32 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2020 1370 0 1 {name=l189 lab=master_fb}
C {lab_pin.sym} 2020 1430 0 1 {name=l190 lab=master}
C {lab_pin.sym} 1980 1400 0 0 {name=l191 lab=ck}
C {lab_pin.sym} 2020 1400 0 1 {name=l192 lab=vss}
T {sized with N30} 2090 1390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 1600 0 0 {name=N33 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 1630 0 1 {name=l193 lab=master_fb}
C {lab_pin.sym} 20 1570 0 1 {name=l194 lab=master}
C {lab_pin.sym} -20 1600 0 0 {name=l195 lab=ck_b}
C {lab_pin.sym} 20 1600 0 1 {name=l196 lab=vdd}
T {sized with N30} 90 1590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 1600 0 0 {name=N34 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 420 1570 0 1 {name=l197 lab=master_b}
C {lab_pin.sym} 420 1630 0 1 {name=l198 lab=slave}
C {lab_pin.sym} 380 1600 0 0 {name=l199 lab=ck}
C {lab_pin.sym} 420 1600 0 1 {name=l200 lab=vss}
T {transmission gate} 490 1590 0 0 0.2 0.2 {}
T {Slave latch} 360 1510 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 800 1600 0 0 {name=N35 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 820 1630 0 1 {name=l201 lab=master_b}
C {lab_pin.sym} 820 1570 0 1 {name=l202 lab=slave}
C {lab_pin.sym} 780 1600 0 0 {name=l203 lab=ck_b}
C {lab_pin.sym} 820 1600 0 1 {name=l204 lab=vdd}
T {sized with N34} 890 1590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 1600 0 0 {name=N36 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1220 1630 0 1 {name=l205 lab=slave_b}
C {lab_pin.sym} 1220 1570 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 1180 1600 0 0 {name=l207 lab=slave}
C {lab_pin.sym} 1220 1600 0 1 {name=l208 lab=vdd}
T {sized with N34} 1290 1590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 1600 0 0 {name=N37 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1620 1570 0 1 {name=l209 lab=slave_b}
C {lab_pin.sym} 1620 1630 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1580 1600 0 0 {name=l211 lab=slave}
C {lab_pin.sym} 1620 1600 0 1 {name=l212 lab=vss}
T {sized with N34} 1690 1590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 1600 0 0 {name=N38 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2020 1630 0 1 {name=l213 lab=slave_fb}
C {lab_pin.sym} 2020 1570 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 1980 1600 0 0 {name=l215 lab=slave_b}
C {lab_pin.sym} 2020 1600 0 1 {name=l216 lab=vdd}
T {weak keeper} 2090 1590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 1800 0 0 {name=N39 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 1770 0 1 {name=l217 lab=slave_fb}
C {lab_pin.sym} 20 1830 0 1 {name=l218 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l219 lab=slave_b}
C {lab_pin.sym} 20 1800 0 1 {name=l220 lab=vss}
T {sized with N38} 90 1790 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 1800 0 0 {name=N40 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 420 1770 0 1 {name=l221 lab=slave_fb}
C {lab_pin.sym} 420 1830 0 1 {name=l222 lab=slave}
C {lab_pin.sym} 380 1800 0 0 {name=l223 lab=ck_b}
C {lab_pin.sym} 420 1800 0 1 {name=l224 lab=vss}
T {sized with N38} 490 1790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 1800 0 0 {name=N41 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 820 1830 0 1 {name=l225 lab=slave_fb}
C {lab_pin.sym} 820 1770 0 1 {name=l226 lab=slave}
C {lab_pin.sym} 780 1800 0 0 {name=l227 lab=ck}
C {lab_pin.sym} 820 1800 0 1 {name=l228 lab=vdd}
T {sized with N38} 890 1790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 1800 0 0 {name=N42 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1220 1830 0 1 {name=l229 lab=prop_dn}
C {lab_pin.sym} 1220 1770 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l231 lab=slave}
C {lab_pin.sym} 1220 1800 0 1 {name=l232 lab=vdd}
T {4 fins: three switch gates of the DCO} 1290 1790 0 0 0.2 0.2 {}
T {Outputs} 1160 1710 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 1600 1800 0 0 {name=N43 model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1620 1770 0 1 {name=l233 lab=prop_dn}
C {lab_pin.sym} 1620 1830 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l235 lab=slave}
C {lab_pin.sym} 1620 1800 0 1 {name=l236 lab=vss}
T {sized with N42} 1690 1790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 1800 0 0 {name=N44 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 2020 1830 0 1 {name=l237 lab=prop_up}
C {lab_pin.sym} 2020 1770 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 1980 1800 0 0 {name=l239 lab=slave_b}
C {lab_pin.sym} 2020 1800 0 1 {name=l240 lab=vdd}
T {mirror of N42, N43} 2090 1790 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 2000 0 0 {name=N45 model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 20 1970 0 1 {name=l241 lab=prop_up}
C {lab_pin.sym} 20 2030 0 1 {name=l242 lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l243 lab=slave_b}
C {lab_pin.sym} 20 2000 0 1 {name=l244 lab=vss}
T {sized with N44} 90 1990 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 2000 0 0 {name=N46 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 420 2030 0 1 {name=l245 lab=early}
C {lab_pin.sym} 420 1970 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 380 2000 0 0 {name=l247 lab=slave}
C {lab_pin.sym} 420 2000 0 1 {name=l248 lab=vdd}
T {logic input only} 490 1990 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 2000 0 0 {name=N47 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 820 1970 0 1 {name=l249 lab=early}
C {lab_pin.sym} 820 2030 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 780 2000 0 0 {name=l251 lab=slave}
C {lab_pin.sym} 820 2000 0 1 {name=l252 lab=vss}
T {sized with N46} 890 1990 0 0 0.2 0.2 {}
C {capa.sym} 0 2400 0 0 {name=CW1 m=1 value="'wire_cap'"}
C {lab_pin.sym} 0 2370 0 0 {name=l253 lab=div_n}
C {lab_pin.sym} 0 2430 0 0 {name=l254 lab=vss}
C {capa.sym} 200 2400 0 0 {name=CW2 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 2370 0 0 {name=l255 lab=div_s}
C {lab_pin.sym} 200 2430 0 0 {name=l256 lab=vss}
C {capa.sym} 400 2400 0 0 {name=CW3 m=1 value="'wire_cap'"}
C {lab_pin.sym} 400 2370 0 0 {name=l257 lab=ref_n}
C {lab_pin.sym} 400 2430 0 0 {name=l258 lab=vss}
C {capa.sym} 600 2400 0 0 {name=CW4 m=1 value="'wire_cap'"}
C {lab_pin.sym} 600 2370 0 0 {name=l259 lab=ref_s}
C {lab_pin.sym} 600 2430 0 0 {name=l260 lab=vss}
C {capa.sym} 800 2400 0 0 {name=CW5 m=1 value="'wire_cap'"}
C {lab_pin.sym} 800 2370 0 0 {name=l261 lab=fire_p}
C {lab_pin.sym} 800 2430 0 0 {name=l262 lab=vss}
C {capa.sym} 1000 2400 0 0 {name=CW6 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1000 2370 0 0 {name=l263 lab=fire_b}
C {lab_pin.sym} 1000 2430 0 0 {name=l264 lab=vss}
C {capa.sym} 1200 2400 0 0 {name=CW7 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1200 2370 0 0 {name=l265 lab=fire}
C {lab_pin.sym} 1200 2430 0 0 {name=l266 lab=vss}
C {capa.sym} 1400 2400 0 0 {name=CW8 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1400 2370 0 0 {name=l267 lab=tail}
C {lab_pin.sym} 1400 2430 0 0 {name=l268 lab=vss}
C {capa.sym} 1600 2400 0 0 {name=CW9 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1600 2370 0 0 {name=l269 lab=left}
C {lab_pin.sym} 1600 2430 0 0 {name=l270 lab=vss}
C {capa.sym} 1800 2400 0 0 {name=CW10 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1800 2370 0 0 {name=l271 lab=right}
C {lab_pin.sym} 1800 2430 0 0 {name=l272 lab=vss}
C {capa.sym} 2000 2400 0 0 {name=CW11 m=1 value="'wire_cap'"}
C {lab_pin.sym} 2000 2370 0 0 {name=l273 lab=out_l}
C {lab_pin.sym} 2000 2430 0 0 {name=l274 lab=vss}
C {capa.sym} 2200 2400 0 0 {name=CW12 m=1 value="'wire_cap'"}
C {lab_pin.sym} 2200 2370 0 0 {name=l275 lab=out_r}
C {lab_pin.sym} 2200 2430 0 0 {name=l276 lab=vss}
C {capa.sym} 0 2600 0 0 {name=CW13 m=1 value="'wire_cap'"}
C {lab_pin.sym} 0 2570 0 0 {name=l277 lab=set}
C {lab_pin.sym} 0 2630 0 0 {name=l278 lab=vss}
C {capa.sym} 200 2600 0 0 {name=CW14 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 2570 0 0 {name=l279 lab=reset}
C {lab_pin.sym} 200 2630 0 0 {name=l280 lab=vss}
C {capa.sym} 400 2600 0 0 {name=CW15 m=1 value="'wire_cap'"}
C {lab_pin.sym} 400 2570 0 0 {name=l281 lab=hold}
C {lab_pin.sym} 400 2630 0 0 {name=l282 lab=vss}
C {capa.sym} 600 2600 0 0 {name=CW16 m=1 value="'wire_cap'"}
C {lab_pin.sym} 600 2570 0 0 {name=l283 lab=hold_b}
C {lab_pin.sym} 600 2630 0 0 {name=l284 lab=vss}
C {capa.sym} 800 2600 0 0 {name=CW17 m=1 value="'wire_cap'"}
C {lab_pin.sym} 800 2570 0 0 {name=l285 lab=hold_p}
C {lab_pin.sym} 800 2630 0 0 {name=l286 lab=vss}
C {capa.sym} 1000 2600 0 0 {name=CW18 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1000 2570 0 0 {name=l287 lab=hold_b_p}
C {lab_pin.sym} 1000 2630 0 0 {name=l288 lab=vss}
C {capa.sym} 1200 2600 0 0 {name=CW19 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1200 2570 0 0 {name=l289 lab=ck_b}
C {lab_pin.sym} 1200 2630 0 0 {name=l290 lab=vss}
C {capa.sym} 1400 2600 0 0 {name=CW20 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1400 2570 0 0 {name=l291 lab=ck}
C {lab_pin.sym} 1400 2630 0 0 {name=l292 lab=vss}
C {capa.sym} 1600 2600 0 0 {name=CW21 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1600 2570 0 0 {name=l293 lab=master}
C {lab_pin.sym} 1600 2630 0 0 {name=l294 lab=vss}
C {capa.sym} 1800 2600 0 0 {name=CW22 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1800 2570 0 0 {name=l295 lab=master_b}
C {lab_pin.sym} 1800 2630 0 0 {name=l296 lab=vss}
C {capa.sym} 2000 2600 0 0 {name=CW23 m=1 value="'wire_cap'"}
C {lab_pin.sym} 2000 2570 0 0 {name=l297 lab=master_fb}
C {lab_pin.sym} 2000 2630 0 0 {name=l298 lab=vss}
C {capa.sym} 2200 2600 0 0 {name=CW24 m=1 value="'wire_cap'"}
C {lab_pin.sym} 2200 2570 0 0 {name=l299 lab=slave}
C {lab_pin.sym} 2200 2630 0 0 {name=l300 lab=vss}
C {capa.sym} 0 2800 0 0 {name=CW25 m=1 value="'wire_cap'"}
C {lab_pin.sym} 0 2770 0 0 {name=l301 lab=slave_b}
C {lab_pin.sym} 0 2830 0 0 {name=l302 lab=vss}
C {capa.sym} 200 2800 0 0 {name=CW26 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 2770 0 0 {name=l303 lab=slave_fb}
C {lab_pin.sym} 200 2830 0 0 {name=l304 lab=vss}
C {capa.sym} 400 2800 0 0 {name=CW27 m=1 value="'wire_cap'"}
C {lab_pin.sym} 400 2770 0 0 {name=l305 lab=prop_dn}
C {lab_pin.sym} 400 2830 0 0 {name=l306 lab=vss}
C {capa.sym} 600 2800 0 0 {name=CW28 m=1 value="'wire_cap'"}
C {lab_pin.sym} 600 2770 0 0 {name=l307 lab=prop_up}
C {lab_pin.sym} 600 2830 0 0 {name=l308 lab=vss}
C {capa.sym} 800 2800 0 0 {name=CW29 m=1 value="'wire_cap'"}
C {lab_pin.sym} 800 2770 0 0 {name=l309 lab=early}
C {lab_pin.sym} 800 2830 0 0 {name=l310 lab=vss}
T {bbpd.sch - bang-bang phase detector with retiming} -400 -320 0 0 0.4 0.4 {}
