v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mmd_word.sch  -  divider word latches and output} 0 -120 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 200 100 0 0 {name=N1 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=mod_out0}
C {lab_pin.sym} 220 130 0 1 {name=l2 lab=mod_n0}
C {lab_pin.sym} 220 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {cell 0 swallow loop, 6 GHz} 240 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 460 100 0 0 {name=N2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 100 0 0 {name=l5 lab=mod_out0}
C {lab_pin.sym} 480 70 0 1 {name=l6 lab=mod_n0}
C {lab_pin.sym} 480 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 480 100 0 1 {name=l8 lab=vss}
T {cell 0 swallow loop, 6 GHz} 500 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 720 100 0 0 {name=N3 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 700 100 0 0 {name=l9 lab=mod_out2}
C {lab_pin.sym} 740 130 0 1 {name=l10 lab=mod_n2}
C {lab_pin.sym} 740 70 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 100 0 1 {name=l12 lab=vdd}
T {1.5 GHz} 760 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 980 100 0 0 {name=N4 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 960 100 0 0 {name=l13 lab=mod_out2}
C {lab_pin.sym} 1000 70 0 1 {name=l14 lab=mod_n2}
C {lab_pin.sym} 1000 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1000 100 0 1 {name=l16 lab=vss}
T {1.5 GHz} 1020 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1240 100 0 0 {name=N5 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1220 100 0 0 {name=l17 lab=mod_out1}
C {lab_pin.sym} 1260 130 0 1 {name=l18 lab=da}
C {lab_pin.sym} 1260 70 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1260 100 0 1 {name=l20 lab=vdd}
T {series pair, drives the DTC} 1280 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1500 100 0 0 {name=N6 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1480 100 0 0 {name=l21 lab=mod_out0}
C {lab_pin.sym} 1520 130 0 1 {name=l22 lab=div_out}
C {lab_pin.sym} 1520 70 0 1 {name=l23 lab=da}
C {lab_pin.sym} 1520 100 0 1 {name=l24 lab=vdd}
T {active edge, input nearest output} 1540 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1760 100 0 0 {name=N7 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1740 100 0 0 {name=l25 lab=mod_out0}
C {lab_pin.sym} 1780 70 0 1 {name=l26 lab=div_out}
C {lab_pin.sym} 1780 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1780 100 0 1 {name=l28 lab=vss}
T {falling edge has two periods} 1800 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2020 100 0 0 {name=N8 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 2000 100 0 0 {name=l29 lab=mod_out1}
C {lab_pin.sym} 2040 70 0 1 {name=l30 lab=div_out}
C {lab_pin.sym} 2040 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2040 100 0 1 {name=l32 lab=vss}
T {falling edge has two periods} 2060 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 320 0 0 {name=N9 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 180 320 0 0 {name=l33 lab=mod_out0}
C {lab_pin.sym} 220 290 0 1 {name=l34 lab=m0}
C {lab_pin.sym} 220 350 0 1 {name=l35 lab=mod0}
C {lab_pin.sym} 220 320 0 1 {name=l36 lab=vss}
T {slow, low leakage} 240 360 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 460 320 0 0 {name=N10 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 440 320 0 0 {name=l37 lab=mod_n0}
C {lab_pin.sym} 480 350 0 1 {name=l38 lab=m0}
C {lab_pin.sym} 480 290 0 1 {name=l39 lab=mod0}
C {lab_pin.sym} 480 320 0 1 {name=l40 lab=vdd}
T {slow, low leakage} 500 360 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 720 320 0 0 {name=N11 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 700 320 0 0 {name=l41 lab=m0}
C {lab_pin.sym} 740 350 0 1 {name=l42 lab=s0a}
C {lab_pin.sym} 740 290 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 740 320 0 1 {name=l44 lab=vdd}
T {slow, low leakage} 760 360 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 980 320 0 0 {name=N12 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 960 320 0 0 {name=l45 lab=mod_n2}
C {lab_pin.sym} 1000 350 0 1 {name=l46 lab=p0_n}
C {lab_pin.sym} 1000 290 0 1 {name=l47 lab=s0a}
C {lab_pin.sym} 1000 320 0 1 {name=l48 lab=vdd}
T {slow, low leakage} 1020 360 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1240 320 0 0 {name=N13 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 320 0 0 {name=l49 lab=mod_out2}
C {lab_pin.sym} 1260 290 0 1 {name=l50 lab=p0_n}
C {lab_pin.sym} 1260 350 0 1 {name=l51 lab=s0b}
C {lab_pin.sym} 1260 320 0 1 {name=l52 lab=vss}
T {slow, low leakage} 1280 360 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 320 0 0 {name=N14 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1480 320 0 0 {name=l53 lab=m0}
C {lab_pin.sym} 1520 290 0 1 {name=l54 lab=s0b}
C {lab_pin.sym} 1520 350 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 320 0 1 {name=l56 lab=vss}
T {slow, low leakage} 1540 360 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1760 320 0 0 {name=N15 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1740 320 0 0 {name=l57 lab=mod_out0}
C {lab_pin.sym} 1780 290 0 1 {name=l58 lab=m1}
C {lab_pin.sym} 1780 350 0 1 {name=l59 lab=mod1}
C {lab_pin.sym} 1780 320 0 1 {name=l60 lab=vss}
T {slow, low leakage} 1800 360 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2020 320 0 0 {name=N16 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2000 320 0 0 {name=l61 lab=mod_n0}
C {lab_pin.sym} 2040 350 0 1 {name=l62 lab=m1}
C {lab_pin.sym} 2040 290 0 1 {name=l63 lab=mod1}
C {lab_pin.sym} 2040 320 0 1 {name=l64 lab=vdd}
T {slow, low leakage} 2060 360 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 540 0 0 {name=N17 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 180 540 0 0 {name=l65 lab=m1}
C {lab_pin.sym} 220 570 0 1 {name=l66 lab=s1a}
C {lab_pin.sym} 220 510 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 220 540 0 1 {name=l68 lab=vdd}
T {slow, low leakage} 240 580 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 460 540 0 0 {name=N18 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 440 540 0 0 {name=l69 lab=mod_n2}
C {lab_pin.sym} 480 570 0 1 {name=l70 lab=p1_n}
C {lab_pin.sym} 480 510 0 1 {name=l71 lab=s1a}
C {lab_pin.sym} 480 540 0 1 {name=l72 lab=vdd}
T {slow, low leakage} 500 580 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 720 540 0 0 {name=N19 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 700 540 0 0 {name=l73 lab=mod_out2}
C {lab_pin.sym} 740 510 0 1 {name=l74 lab=p1_n}
C {lab_pin.sym} 740 570 0 1 {name=l75 lab=s1b}
C {lab_pin.sym} 740 540 0 1 {name=l76 lab=vss}
T {slow, low leakage} 760 580 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 980 540 0 0 {name=N20 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 960 540 0 0 {name=l77 lab=m1}
C {lab_pin.sym} 1000 510 0 1 {name=l78 lab=s1b}
C {lab_pin.sym} 1000 570 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1000 540 0 1 {name=l80 lab=vss}
T {slow, low leakage} 1020 580 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1240 540 0 0 {name=N21 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 540 0 0 {name=l81 lab=mod2}
C {lab_pin.sym} 1260 570 0 1 {name=l82 lab=s2a}
C {lab_pin.sym} 1260 510 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1260 540 0 1 {name=l84 lab=vdd}
T {slow, low leakage} 1280 580 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1500 540 0 0 {name=N22 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1480 540 0 0 {name=l85 lab=mod_n0}
C {lab_pin.sym} 1520 570 0 1 {name=l86 lab=p2_n}
C {lab_pin.sym} 1520 510 0 1 {name=l87 lab=s2a}
C {lab_pin.sym} 1520 540 0 1 {name=l88 lab=vdd}
T {slow, low leakage} 1540 580 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1760 540 0 0 {name=N23 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1740 540 0 0 {name=l89 lab=mod_out0}
C {lab_pin.sym} 1780 510 0 1 {name=l90 lab=p2_n}
C {lab_pin.sym} 1780 570 0 1 {name=l91 lab=s2b}
C {lab_pin.sym} 1780 540 0 1 {name=l92 lab=vss}
T {slow, low leakage} 1800 580 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2020 540 0 0 {name=N24 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2000 540 0 0 {name=l93 lab=mod2}
C {lab_pin.sym} 2040 510 0 1 {name=l94 lab=s2b}
C {lab_pin.sym} 2040 570 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2040 540 0 1 {name=l96 lab=vss}
T {slow, low leakage} 2060 580 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 760 0 0 {name=N25 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 180 760 0 0 {name=l97 lab=mod3}
C {lab_pin.sym} 220 790 0 1 {name=l98 lab=s3a}
C {lab_pin.sym} 220 730 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 220 760 0 1 {name=l100 lab=vdd}
T {slow, low leakage} 240 800 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 460 760 0 0 {name=N26 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 440 760 0 0 {name=l101 lab=mod_n0}
C {lab_pin.sym} 480 790 0 1 {name=l102 lab=p3_n}
C {lab_pin.sym} 480 730 0 1 {name=l103 lab=s3a}
C {lab_pin.sym} 480 760 0 1 {name=l104 lab=vdd}
T {slow, low leakage} 500 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 720 760 0 0 {name=N27 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 700 760 0 0 {name=l105 lab=mod_out0}
C {lab_pin.sym} 740 730 0 1 {name=l106 lab=p3_n}
C {lab_pin.sym} 740 790 0 1 {name=l107 lab=s3b}
C {lab_pin.sym} 740 760 0 1 {name=l108 lab=vss}
T {slow, low leakage} 760 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 980 760 0 0 {name=N28 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 960 760 0 0 {name=l109 lab=mod3}
C {lab_pin.sym} 1000 730 0 1 {name=l110 lab=s3b}
C {lab_pin.sym} 1000 790 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1000 760 0 1 {name=l112 lab=vss}
T {slow, low leakage} 1020 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1240 760 0 0 {name=N29 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 760 0 0 {name=l113 lab=mod_out0}
C {lab_pin.sym} 1260 730 0 1 {name=l114 lab=mode}
C {lab_pin.sym} 1260 790 0 1 {name=l115 lab=mod4}
C {lab_pin.sym} 1260 760 0 1 {name=l116 lab=vss}
T {slow, low leakage} 1280 800 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1500 760 0 0 {name=N30 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1480 760 0 0 {name=l117 lab=mod_n0}
C {lab_pin.sym} 1520 790 0 1 {name=l118 lab=mode}
C {lab_pin.sym} 1520 730 0 1 {name=l119 lab=mod4}
C {lab_pin.sym} 1520 760 0 1 {name=l120 lab=vdd}
T {slow, low leakage} 1540 800 0 0 0.15 0.15 {}
C {capa.sym} 200 1100 0 0 {name=C1 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 1070 0 0 {name=l121 lab=mod_n0}
C {lab_pin.sym} 200 1130 0 0 {name=l122 lab=vss}
C {capa.sym} 360 1100 0 0 {name=C2 m=1 value="'wire_cap'"}
C {lab_pin.sym} 360 1070 0 0 {name=l123 lab=mod_n2}
C {lab_pin.sym} 360 1130 0 0 {name=l124 lab=vss}
C {capa.sym} 520 1100 0 0 {name=C3 m=1 value="'wire_cap'"}
C {lab_pin.sym} 520 1070 0 0 {name=l125 lab=da}
C {lab_pin.sym} 520 1130 0 0 {name=l126 lab=vss}
C {capa.sym} 680 1100 0 0 {name=C4 m=1 value="'wire_cap'"}
C {lab_pin.sym} 680 1070 0 0 {name=l127 lab=div_out}
C {lab_pin.sym} 680 1130 0 0 {name=l128 lab=vss}
C {capa.sym} 840 1100 0 0 {name=C5 m=1 value="'wire_cap'"}
C {lab_pin.sym} 840 1070 0 0 {name=l129 lab=m0}
C {lab_pin.sym} 840 1130 0 0 {name=l130 lab=vss}
C {capa.sym} 1000 1100 0 0 {name=C6 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1000 1070 0 0 {name=l131 lab=s0a}
C {lab_pin.sym} 1000 1130 0 0 {name=l132 lab=vss}
C {capa.sym} 1160 1100 0 0 {name=C7 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1160 1070 0 0 {name=l133 lab=s0b}
C {lab_pin.sym} 1160 1130 0 0 {name=l134 lab=vss}
C {capa.sym} 1320 1100 0 0 {name=C8 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1320 1070 0 0 {name=l135 lab=p0_n}
C {lab_pin.sym} 1320 1130 0 0 {name=l136 lab=vss}
C {capa.sym} 1480 1100 0 0 {name=C9 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1480 1070 0 0 {name=l137 lab=m1}
C {lab_pin.sym} 1480 1130 0 0 {name=l138 lab=vss}
C {capa.sym} 1640 1100 0 0 {name=C10 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1640 1070 0 0 {name=l139 lab=s1a}
C {lab_pin.sym} 1640 1130 0 0 {name=l140 lab=vss}
C {capa.sym} 1800 1100 0 0 {name=C11 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1800 1070 0 0 {name=l141 lab=s1b}
C {lab_pin.sym} 1800 1130 0 0 {name=l142 lab=vss}
C {capa.sym} 1960 1100 0 0 {name=C12 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1960 1070 0 0 {name=l143 lab=p1_n}
C {lab_pin.sym} 1960 1130 0 0 {name=l144 lab=vss}
C {capa.sym} 200 1260 0 0 {name=C13 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 1230 0 0 {name=l145 lab=s2a}
C {lab_pin.sym} 200 1290 0 0 {name=l146 lab=vss}
C {capa.sym} 360 1260 0 0 {name=C14 m=1 value="'wire_cap'"}
C {lab_pin.sym} 360 1230 0 0 {name=l147 lab=s2b}
C {lab_pin.sym} 360 1290 0 0 {name=l148 lab=vss}
C {capa.sym} 520 1260 0 0 {name=C15 m=1 value="'wire_cap'"}
C {lab_pin.sym} 520 1230 0 0 {name=l149 lab=p2_n}
C {lab_pin.sym} 520 1290 0 0 {name=l150 lab=vss}
C {capa.sym} 680 1260 0 0 {name=C16 m=1 value="'wire_cap'"}
C {lab_pin.sym} 680 1230 0 0 {name=l151 lab=s3a}
C {lab_pin.sym} 680 1290 0 0 {name=l152 lab=vss}
C {capa.sym} 840 1260 0 0 {name=C17 m=1 value="'wire_cap'"}
C {lab_pin.sym} 840 1230 0 0 {name=l153 lab=s3b}
C {lab_pin.sym} 840 1290 0 0 {name=l154 lab=vss}
C {capa.sym} 1000 1260 0 0 {name=C18 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1000 1230 0 0 {name=l155 lab=p3_n}
C {lab_pin.sym} 1000 1290 0 0 {name=l156 lab=vss}
C {capa.sym} 1160 1260 0 0 {name=C19 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1160 1230 0 0 {name=l157 lab=mode}
C {lab_pin.sym} 1160 1290 0 0 {name=l158 lab=vss}
C {iopin.sym} 0 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 140 0 0 {name=p3 lab=mod4}
C {ipin.sym} 0 160 0 0 {name=p4 lab=mod3}
C {ipin.sym} 0 180 0 0 {name=p5 lab=mod2}
C {ipin.sym} 0 200 0 0 {name=p6 lab=mod1}
C {ipin.sym} 0 220 0 0 {name=p7 lab=mod0}
C {ipin.sym} 0 240 0 0 {name=p8 lab=mod_out0}
C {ipin.sym} 0 260 0 0 {name=p9 lab=mod_out1}
C {ipin.sym} 0 280 0 0 {name=p10 lab=mod_out2}
C {opin.sym} 0 300 0 0 {name=p11 lab=mod_n0}
C {opin.sym} 0 320 0 0 {name=p12 lab=mod_n2}
C {opin.sym} 0 340 0 0 {name=p13 lab=div_out}
C {opin.sym} 0 360 0 0 {name=p14 lab=p0_n}
C {opin.sym} 0 380 0 0 {name=p15 lab=p1_n}
C {opin.sym} 0 400 0 0 {name=p16 lab=p2_n}
C {opin.sym} 0 420 0 0 {name=p17 lab=p3_n}
C {opin.sym} 0 440 0 0 {name=p18 lab=mode}
