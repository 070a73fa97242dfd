v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vbn_dtc}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=in}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=code8}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=code7}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=code6}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=code5}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=code4}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=code3}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=code2}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=code1}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=code0}
C {opin.sym} -400 -140 0 0 {name=p14 lab=out}
C {pmos_lvt.sym} 0 -300 0 0 {name=N1 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=in_b}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {6 fins: sharp in_b into the N7 and N8 gates} 70 -310 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 -160 0 0 {name=N2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 -190 0 1 {name=l5 lab=in_b}
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 -160 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 -160 0 1 {name=l8 lab=vss}
T {4 fins: sharp in_b into the N7 and N8 gates} 70 -170 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 300 -160 0 0 {name=N3 model=nmos_lvt nfin=512 l=160n}
C {lab_pin.sym} 320 -190 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 320 -130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 280 -160 0 0 {name=l11 lab=vbn_dtc}
C {lab_pin.sym} 320 -160 0 1 {name=l12 lab=vss}
T {512 fins, 160n: copies the bias diode 1:1, wide for matching} 370 -170 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 300 -300 0 0 {name=N4 model=pmos_lvt nfin=64 l=40n}
C {lab_pin.sym} 320 -270 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 320 -330 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 320 -300 0 1 {name=l16 lab=vdd}
T {64 fins: mirror diode, wide for matching, N5 copies it 3 times} 370 -310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 600 -440 0 0 {name=N5 model=pmos_lvt nfin=192 l=40n}
C {lab_pin.sym} 620 -410 0 1 {name=l17 lab=src}
C {lab_pin.sym} 620 -470 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 580 -440 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 620 -440 0 1 {name=l20 lab=vdd}
T {192 fins, 40n: ramp current, saturated up to the trip} 670 -450 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 600 -300 0 0 {name=N6 model=pmos_lvt nfin=128 l=20n}
C {lab_pin.sym} 620 -270 0 1 {name=l21 lab=stop}
C {lab_pin.sym} 620 -330 0 1 {name=l22 lab=src}
C {lab_pin.sym} 580 -300 0 0 {name=l23 lab=out}
C {lab_pin.sym} 620 -300 0 1 {name=l24 lab=vdd}
T {128 fins: ends the ramp once out is set} 670 -310 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 600 -160 0 0 {name=N7 model=pmos_lvt nfin=128 l=20n}
C {lab_pin.sym} 620 -130 0 1 {name=l25 lab=x}
C {lab_pin.sym} 620 -190 0 1 {name=l26 lab=stop}
C {lab_pin.sym} 580 -160 0 0 {name=l27 lab=in_b}
C {lab_pin.sym} 620 -160 0 1 {name=l28 lab=vdd}
T {128 fins: series drop under 40 mV at full current} 670 -170 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 600 0 0 0 {name=N8 model=nmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=x}
C {lab_pin.sym} 620 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l31 lab=in_b}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=vss}
T {24 fins: clears the full bank well within half a period} 670 -10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 0 0 0 {name=N9 model=nmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=x}
C {lab_pin.sym} 820 30 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l35 lab=out}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=vss}
T {24 fins: clears x after the trip, before the codes move} 870 -10 0 0 0.2 0.2 {}
C {capa.sym} 150 -230 0 0 {name=C1 m=1 value="'1p*cap_scale'"}
C {lab_pin.sym} 150 -260 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 150 -200 0 0 {name=l38 lab=vss}
T {holds vbp against the Cgd kick of N5} 170 -240 0 0 0.2 0.2 {}
T {x is cleared as soon as out is set, so a code launched while in is still high cannot disturb out} 600 80 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 900 -300 0 0 {name=N10 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 920 -270 0 1 {name=l39 lab=thr}
C {lab_pin.sym} 920 -330 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l41 lab=x}
C {lab_pin.sym} 920 -300 0 1 {name=l42 lab=vdd}
T {2 fins: small load on x} 970 -310 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 900 -160 0 0 {name=N11 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 920 -190 0 1 {name=l43 lab=thr}
C {lab_pin.sym} 920 -130 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 880 -160 0 0 {name=l45 lab=x}
C {lab_pin.sym} 920 -160 0 1 {name=l46 lab=vss}
T {2 fins: small load on x} 970 -170 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1100 -300 0 0 {name=N12 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1120 -270 0 1 {name=l47 lab=trip}
C {lab_pin.sym} 1120 -330 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1080 -300 0 0 {name=l49 lab=thr}
C {lab_pin.sym} 1120 -300 0 1 {name=l50 lab=vdd}
T {2 fins: sharp set edge} 1170 -310 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1100 -160 0 0 {name=N13 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1120 -190 0 1 {name=l51 lab=trip}
C {lab_pin.sym} 1120 -130 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1080 -160 0 0 {name=l53 lab=thr}
C {lab_pin.sym} 1120 -160 0 1 {name=l54 lab=vss}
T {2 fins: sharp set edge} 1170 -170 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1300 -300 0 0 {name=N14 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1320 -270 0 1 {name=l55 lab=done_b}
C {lab_pin.sym} 1320 -330 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1280 -300 0 0 {name=l57 lab=in}
C {lab_pin.sym} 1320 -300 0 1 {name=l58 lab=vdd}
T {4 fins: clears the latch, beats N17} 1370 -310 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1300 -160 0 0 {name=N15 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1320 -190 0 1 {name=l59 lab=done_b}
C {lab_pin.sym} 1320 -130 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1280 -160 0 0 {name=l61 lab=trip}
C {lab_pin.sym} 1320 -160 0 1 {name=l62 lab=vss}
T {4 fins: sets the latch, beats N16} 1370 -170 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1500 -300 0 0 {name=N16 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1520 -270 0 1 {name=l63 lab=done_b}
C {lab_pin.sym} 1520 -330 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l65 lab=out}
C {lab_pin.sym} 1520 -300 0 1 {name=l66 lab=vdd}
T {1 fin, 40n: weak keeper} 1570 -310 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1500 -160 0 0 {name=N17 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1520 -190 0 1 {name=l67 lab=done_b}
C {lab_pin.sym} 1520 -130 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1480 -160 0 0 {name=l69 lab=out}
C {lab_pin.sym} 1520 -160 0 1 {name=l70 lab=vss}
T {1 fin, 40n: weak keeper} 1570 -170 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1700 -300 0 0 {name=N18 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1720 -270 0 1 {name=l71 lab=out}
C {lab_pin.sym} 1720 -330 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1680 -300 0 0 {name=l73 lab=done_b}
C {lab_pin.sym} 1720 -300 0 1 {name=l74 lab=vdd}
T {6 fins: drives the detector input} 1770 -310 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1700 -160 0 0 {name=N19 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1720 -190 0 1 {name=l75 lab=out}
C {lab_pin.sym} 1720 -130 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1680 -160 0 0 {name=l77 lab=done_b}
C {lab_pin.sym} 1720 -160 0 1 {name=l78 lab=vss}
T {4 fins: drives the detector input} 1770 -170 0 0 0.2 0.2 {}
C {capa.sym} 0 250 0 0 {name=C10 m=1 value="'1.5f*cap_scale'"}
C {lab_pin.sym} 0 220 0 0 {name=l79 lab=x}
C {lab_pin.sym} 0 280 0 0 {name=l80 lab=bot0}
C {nmos_lvt.sym} 0 400 0 0 {name=N20 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 370 0 1 {name=l81 lab=bot0}
C {lab_pin.sym} 20 430 0 1 {name=l82 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l83 lab=code0}
C {lab_pin.sym} 20 400 0 1 {name=l84 lab=vss}
T {2 fins: RC under 5 ps} 70 390 0 0 0.2 0.2 {}
T {1.5 fF LSB: the range holds 500 ps at 125 C with passives at -15 %, and 4.0 GHz above GAIN_MIN at -40 C with +15 %} 0 170 0 0 0.2 0.2 {}
C {capa.sym} 200 250 0 0 {name=C11 m=1 value="'3f*cap_scale'"}
C {lab_pin.sym} 200 220 0 0 {name=l85 lab=x}
C {lab_pin.sym} 200 280 0 0 {name=l86 lab=bot1}
C {nmos_lvt.sym} 200 400 0 0 {name=N21 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 220 370 0 1 {name=l87 lab=bot1}
C {lab_pin.sym} 220 430 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l89 lab=code1}
C {lab_pin.sym} 220 400 0 1 {name=l90 lab=vss}
T {4 fins: scaled with the bit} 270 390 0 0 0.2 0.2 {}
C {capa.sym} 400 250 0 0 {name=C12 m=1 value="'6f*cap_scale'"}
C {lab_pin.sym} 400 220 0 0 {name=l91 lab=x}
C {lab_pin.sym} 400 280 0 0 {name=l92 lab=bot2}
C {nmos_lvt.sym} 400 400 0 0 {name=N22 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 420 370 0 1 {name=l93 lab=bot2}
C {lab_pin.sym} 420 430 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l95 lab=code2}
C {lab_pin.sym} 420 400 0 1 {name=l96 lab=vss}
T {8 fins: scaled with the bit} 470 390 0 0 0.2 0.2 {}
C {capa.sym} 600 250 0 0 {name=C13 m=1 value="'12f*cap_scale'"}
C {lab_pin.sym} 600 220 0 0 {name=l97 lab=x}
C {lab_pin.sym} 600 280 0 0 {name=l98 lab=bot3}
C {nmos_lvt.sym} 600 400 0 0 {name=N23 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 620 370 0 1 {name=l99 lab=bot3}
C {lab_pin.sym} 620 430 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l101 lab=code3}
C {lab_pin.sym} 620 400 0 1 {name=l102 lab=vss}
T {16 fins: scaled with the bit} 670 390 0 0 0.2 0.2 {}
C {capa.sym} 800 250 0 0 {name=C14 m=1 value="'24f*cap_scale'"}
C {lab_pin.sym} 800 220 0 0 {name=l103 lab=x}
C {lab_pin.sym} 800 280 0 0 {name=l104 lab=bot4}
C {nmos_lvt.sym} 800 400 0 0 {name=N24 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 820 370 0 1 {name=l105 lab=bot4}
C {lab_pin.sym} 820 430 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l107 lab=code4}
C {lab_pin.sym} 820 400 0 1 {name=l108 lab=vss}
T {32 fins: scaled with the bit} 870 390 0 0 0.2 0.2 {}
C {capa.sym} 1000 250 0 0 {name=C15 m=1 value="'48f*cap_scale'"}
C {lab_pin.sym} 1000 220 0 0 {name=l109 lab=x}
C {lab_pin.sym} 1000 280 0 0 {name=l110 lab=bot5}
C {nmos_lvt.sym} 1000 400 0 0 {name=N25 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 1020 370 0 1 {name=l111 lab=bot5}
C {lab_pin.sym} 1020 430 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l113 lab=code5}
C {lab_pin.sym} 1020 400 0 1 {name=l114 lab=vss}
T {64 fins: scaled with the bit} 1070 390 0 0 0.2 0.2 {}
C {capa.sym} 1200 250 0 0 {name=C16 m=1 value="'96f*cap_scale'"}
C {lab_pin.sym} 1200 220 0 0 {name=l115 lab=x}
C {lab_pin.sym} 1200 280 0 0 {name=l116 lab=bot6}
C {nmos_lvt.sym} 1200 400 0 0 {name=N26 model=nmos_lvt nfin=128 l=20n}
C {lab_pin.sym} 1220 370 0 1 {name=l117 lab=bot6}
C {lab_pin.sym} 1220 430 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l119 lab=code6}
C {lab_pin.sym} 1220 400 0 1 {name=l120 lab=vss}
T {128 fins: scaled with the bit} 1270 390 0 0 0.2 0.2 {}
C {capa.sym} 1400 250 0 0 {name=C17 m=1 value="'192f*cap_scale'"}
C {lab_pin.sym} 1400 220 0 0 {name=l121 lab=x}
C {lab_pin.sym} 1400 280 0 0 {name=l122 lab=bot7}
C {nmos_lvt.sym} 1400 400 0 0 {name=N27 model=nmos_lvt nfin=256 l=20n}
C {lab_pin.sym} 1420 370 0 1 {name=l123 lab=bot7}
C {lab_pin.sym} 1420 430 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1380 400 0 0 {name=l125 lab=code7}
C {lab_pin.sym} 1420 400 0 1 {name=l126 lab=vss}
T {256 fins: scaled with the bit} 1470 390 0 0 0.2 0.2 {}
C {capa.sym} 1600 250 0 0 {name=C18 m=1 value="'384f*cap_scale'"}
C {lab_pin.sym} 1600 220 0 0 {name=l127 lab=x}
C {lab_pin.sym} 1600 280 0 0 {name=l128 lab=bot8}
C {nmos_lvt.sym} 1600 400 0 0 {name=N28 model=nmos_lvt nfin=512 l=20n}
C {lab_pin.sym} 1620 370 0 1 {name=l129 lab=bot8}
C {lab_pin.sym} 1620 430 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l131 lab=code8}
C {lab_pin.sym} 1620 400 0 1 {name=l132 lab=vss}
T {512 fins: scaled with the bit} 1670 390 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=C30 m=1 value="'wire_cap'"}
C {lab_pin.sym} 0 570 0 0 {name=l133 lab=in_b}
C {lab_pin.sym} 0 630 0 0 {name=l134 lab=vss}
C {capa.sym} 100 600 0 0 {name=C31 m=1 value="'wire_cap'"}
C {lab_pin.sym} 100 570 0 0 {name=l135 lab=vbp}
C {lab_pin.sym} 100 630 0 0 {name=l136 lab=vss}
C {capa.sym} 200 600 0 0 {name=C32 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 570 0 0 {name=l137 lab=src}
C {lab_pin.sym} 200 630 0 0 {name=l138 lab=vss}
C {capa.sym} 300 600 0 0 {name=C33 m=1 value="'wire_cap'"}
C {lab_pin.sym} 300 570 0 0 {name=l139 lab=stop}
C {lab_pin.sym} 300 630 0 0 {name=l140 lab=vss}
C {capa.sym} 400 600 0 0 {name=C34 m=1 value="'wire_cap'"}
C {lab_pin.sym} 400 570 0 0 {name=l141 lab=x}
C {lab_pin.sym} 400 630 0 0 {name=l142 lab=vss}
C {capa.sym} 500 600 0 0 {name=C35 m=1 value="'wire_cap'"}
C {lab_pin.sym} 500 570 0 0 {name=l143 lab=thr}
C {lab_pin.sym} 500 630 0 0 {name=l144 lab=vss}
C {capa.sym} 600 600 0 0 {name=C36 m=1 value="'wire_cap'"}
C {lab_pin.sym} 600 570 0 0 {name=l145 lab=trip}
C {lab_pin.sym} 600 630 0 0 {name=l146 lab=vss}
C {capa.sym} 700 600 0 0 {name=C37 m=1 value="'wire_cap'"}
C {lab_pin.sym} 700 570 0 0 {name=l147 lab=done_b}
C {lab_pin.sym} 700 630 0 0 {name=l148 lab=vss}
C {capa.sym} 800 600 0 0 {name=C38 m=1 value="'wire_cap'"}
C {lab_pin.sym} 800 570 0 0 {name=l149 lab=out}
C {lab_pin.sym} 800 630 0 0 {name=l150 lab=vss}
C {capa.sym} 900 600 0 0 {name=C39 m=1 value="'wire_cap'"}
C {lab_pin.sym} 900 570 0 0 {name=l151 lab=bot0}
C {lab_pin.sym} 900 630 0 0 {name=l152 lab=vss}
C {capa.sym} 1000 600 0 0 {name=C40 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1000 570 0 0 {name=l153 lab=bot1}
C {lab_pin.sym} 1000 630 0 0 {name=l154 lab=vss}
C {capa.sym} 1100 600 0 0 {name=C41 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1100 570 0 0 {name=l155 lab=bot2}
C {lab_pin.sym} 1100 630 0 0 {name=l156 lab=vss}
C {capa.sym} 1200 600 0 0 {name=C42 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1200 570 0 0 {name=l157 lab=bot3}
C {lab_pin.sym} 1200 630 0 0 {name=l158 lab=vss}
C {capa.sym} 1300 600 0 0 {name=C43 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1300 570 0 0 {name=l159 lab=bot4}
C {lab_pin.sym} 1300 630 0 0 {name=l160 lab=vss}
C {capa.sym} 1400 600 0 0 {name=C44 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1400 570 0 0 {name=l161 lab=bot5}
C {lab_pin.sym} 1400 630 0 0 {name=l162 lab=vss}
C {capa.sym} 1500 600 0 0 {name=C45 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1500 570 0 0 {name=l163 lab=bot6}
C {lab_pin.sym} 1500 630 0 0 {name=l164 lab=vss}
C {capa.sym} 1600 600 0 0 {name=C46 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1600 570 0 0 {name=l165 lab=bot7}
C {lab_pin.sym} 1600 630 0 0 {name=l166 lab=vss}
C {capa.sym} 1700 600 0 0 {name=C47 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1700 570 0 0 {name=l167 lab=bot8}
C {lab_pin.sym} 1700 630 0 0 {name=l168 lab=vss}
