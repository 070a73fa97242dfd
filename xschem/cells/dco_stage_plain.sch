v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_stage_plain.sch  -  one starved stage of the ring DCO without the proportional legs, for stages 2 and 3} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=vbp_ring}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -530 0 0 {name=p23 lab=stop_n}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=in}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=band4}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=band3}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=band2}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=band1}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=band0}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=fine9}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=fine8}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=fine7}
C {ipin.sym} -400 -340 0 0 {name=p14 lab=fine6}
C {ipin.sym} -400 -320 0 0 {name=p15 lab=fine5}
C {ipin.sym} -400 -300 0 0 {name=p16 lab=fine4}
C {ipin.sym} -400 -280 0 0 {name=p17 lab=fine3}
C {ipin.sym} -400 -260 0 0 {name=p18 lab=fine2}
C {ipin.sym} -400 -240 0 0 {name=p19 lab=fine1}
C {ipin.sym} -400 -220 0 0 {name=p20 lab=fine0}
C {ipin.sym} -400 -200 0 0 {name=p21 lab=fine_dither}
C {opin.sym} -400 -60 0 0 {name=p22 lab=out}
T {Inverter, header and enable} 0 -700 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 0 -600 0 0 {name=N1 model=pmos_lvt nfin=1600 l=40n}
C {lab_pin.sym} 20 -570 0 1 {name=l26 lab=vr}
C {lab_pin.sym} -20 -600 0 0 {name=l27 lab=vbp_ring}
C {lab_pin.sym} 20 -630 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l29 lab=vdd}
T {header, drop under 100 mV at tt} 60 -610 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 -450 0 0 {name=N2 model=pmos_lvt nfin=800 l=40n}
C {lab_pin.sym} 20 -420 0 1 {name=l30 lab=out}
C {lab_pin.sym} -20 -450 0 0 {name=l31 lab=in}
C {lab_pin.sym} 20 -480 0 1 {name=l32 lab=vr}
C {lab_pin.sym} 20 -450 0 1 {name=l33 lab=vdd}
T {sets ring current, 2x length for flicker} 60 -460 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 -300 0 0 {name=N3 model=nmos_lvt nfin=800 l=40n}
C {lab_pin.sym} 20 -330 0 1 {name=l34 lab=out}
C {lab_pin.sym} -20 -300 0 0 {name=l35 lab=in}
C {lab_pin.sym} 20 -270 0 1 {name=l36 lab=foot}
C {lab_pin.sym} 20 -300 0 1 {name=l37 lab=vss}
T {matched to N2 for a symmetric edge} 60 -310 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 -150 0 0 {name=N4 model=nmos_lvt nfin=1600 l=40n}
C {lab_pin.sym} 20 -180 0 1 {name=l38 lab=foot}
C {lab_pin.sym} -20 -150 0 0 {name=l39 lab=en}
C {lab_pin.sym} 20 -120 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l41 lab=vss}
T {enable foot, twice N3 to keep its drop small} 60 -160 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 300 -450 0 0 {name=N5 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 320 -420 0 1 {name=l42 lab=out}
C {lab_pin.sym} 280 -450 0 0 {name=l43 lab=stop_n}
C {lab_pin.sym} 320 -480 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 320 -450 0 1 {name=l45 lab=vdd}
T {holds out high while stop_n is low, with the header off too} 360 -460 0 0 0.2 0.2 {}
C {capa.sym} 600 -600 0 0 {name=C1 m=1 value="'wire_cap'"}
C {lab_pin.sym} 600 -630 0 0 {name=l46 lab=vr}
C {lab_pin.sym} 600 -570 0 0 {name=l47 lab=vss}
C {capa.sym} 700 -600 0 0 {name=C2 m=1 value="'wire_cap'"}
C {lab_pin.sym} 700 -630 0 0 {name=l48 lab=foot}
C {lab_pin.sym} 700 -570 0 0 {name=l49 lab=vss}
C {capa.sym} 800 -600 0 0 {name=C3 m=1 value="'wire_cap'"}
C {lab_pin.sym} 800 -630 0 0 {name=l50 lab=out}
C {lab_pin.sym} 800 -570 0 0 {name=l51 lab=vss}
C {capa.sym} 1000 -600 0 0 {name=C5 m=1 value="'1p*cap_scale'"}
C {lab_pin.sym} 1000 -630 0 0 {name=l52 lab=vbp_ring}
C {lab_pin.sym} 1000 -570 0 0 {name=l53 lab=vdd}
T {header gate decoupling} 1020 -610 0 0 0.2 0.2 {}
C {capa.sym} 900 -600 0 0 {name=C4 m=1 value="'350f*cap_scale'"}
C {lab_pin.sym} 900 -630 0 0 {name=l54 lab=out}
C {lab_pin.sym} 900 -570 0 0 {name=l55 lab=vss}
T {fixed load, sets the top band} 920 -610 0 0 0.2 0.2 {}
T {Band bank, binary. Every open plate bleeds to vdd through R = 3.4 ns / C, so it settles within a few ns of start-up} 0 100 0 0 0.3 0.3 {}
C {capa.sym} 0 200 0 0 {name=C10 m=1 value="'125.4f*cap_scale'"}
C {lab_pin.sym} 0 170 0 0 {name=l56 lab=out}
C {lab_pin.sym} 0 230 0 0 {name=l57 lab=xb0}
T {band 1 units} 20 190 0 0 0.2 0.2 {}
C {capa.sym} 60 230 0 0 {name=C10w m=1 value="'wire_cap'"}
C {lab_pin.sym} 60 200 0 0 {name=l58 lab=xb0}
C {lab_pin.sym} 60 260 0 0 {name=l59 lab=vss}
C {res.sym} 100 140 0 0 {name=R10 m=1 value="'26.8k*res_scale'"}
C {lab_pin.sym} 100 110 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 100 170 0 0 {name=l61 lab=xb0}
C {nmos_lvt.sym} 160 260 0 0 {name=N10 model=nmos_lvt nfin=165 l=20n}
C {lab_pin.sym} 180 230 0 1 {name=l62 lab=xb0}
C {lab_pin.sym} 140 260 0 0 {name=l63 lab=band0}
C {lab_pin.sym} 180 290 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 180 260 0 1 {name=l65 lab=vss}
T {165 fins: ron*C near 4 ps} 220 250 0 0 0.2 0.2 {}
C {capa.sym} 500 200 0 0 {name=C11 m=1 value="'250.9f*cap_scale'"}
C {lab_pin.sym} 500 170 0 0 {name=l66 lab=out}
C {lab_pin.sym} 500 230 0 0 {name=l67 lab=xb1}
T {band 2 units} 520 190 0 0 0.2 0.2 {}
C {capa.sym} 560 230 0 0 {name=C11w m=1 value="'wire_cap'"}
C {lab_pin.sym} 560 200 0 0 {name=l68 lab=xb1}
C {lab_pin.sym} 560 260 0 0 {name=l69 lab=vss}
C {res.sym} 600 140 0 0 {name=R11 m=1 value="'13.4k*res_scale'"}
C {lab_pin.sym} 600 110 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 600 170 0 0 {name=l71 lab=xb1}
C {nmos_lvt.sym} 660 260 0 0 {name=N11 model=nmos_lvt nfin=328 l=20n}
C {lab_pin.sym} 680 230 0 1 {name=l72 lab=xb1}
C {lab_pin.sym} 640 260 0 0 {name=l73 lab=band1}
C {lab_pin.sym} 680 290 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 680 260 0 1 {name=l75 lab=vss}
T {328 fins: ron*C near 4 ps} 720 250 0 0 0.2 0.2 {}
C {capa.sym} 1000 200 0 0 {name=C12 m=1 value="'501.8f*cap_scale'"}
C {lab_pin.sym} 1000 170 0 0 {name=l76 lab=out}
C {lab_pin.sym} 1000 230 0 0 {name=l77 lab=xb2}
T {band 4 units} 1020 190 0 0 0.2 0.2 {}
C {capa.sym} 1060 230 0 0 {name=C12w m=1 value="'wire_cap'"}
C {lab_pin.sym} 1060 200 0 0 {name=l78 lab=xb2}
C {lab_pin.sym} 1060 260 0 0 {name=l79 lab=vss}
C {res.sym} 1100 140 0 0 {name=R12 m=1 value="'6.7k*res_scale'"}
C {lab_pin.sym} 1100 110 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1100 170 0 0 {name=l81 lab=xb2}
C {nmos_lvt.sym} 1160 260 0 0 {name=N12 model=nmos_lvt nfin=657 l=20n}
C {lab_pin.sym} 1180 230 0 1 {name=l82 lab=xb2}
C {lab_pin.sym} 1140 260 0 0 {name=l83 lab=band2}
C {lab_pin.sym} 1180 290 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1180 260 0 1 {name=l85 lab=vss}
T {657 fins: ron*C near 4 ps} 1220 250 0 0 0.2 0.2 {}
C {capa.sym} 1500 200 0 0 {name=C13 m=1 value="'1004f*cap_scale'"}
C {lab_pin.sym} 1500 170 0 0 {name=l86 lab=out}
C {lab_pin.sym} 1500 230 0 0 {name=l87 lab=xb3}
T {band 8 units} 1520 190 0 0 0.2 0.2 {}
C {capa.sym} 1560 230 0 0 {name=C13w m=1 value="'wire_cap'"}
C {lab_pin.sym} 1560 200 0 0 {name=l88 lab=xb3}
C {lab_pin.sym} 1560 260 0 0 {name=l89 lab=vss}
C {res.sym} 1600 140 0 0 {name=R13 m=1 value="'3.35k*res_scale'"}
C {lab_pin.sym} 1600 110 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1600 170 0 0 {name=l91 lab=xb3}
C {nmos_lvt.sym} 1660 260 0 0 {name=N13 model=nmos_lvt nfin=1315 l=20n}
C {lab_pin.sym} 1680 230 0 1 {name=l92 lab=xb3}
C {lab_pin.sym} 1640 260 0 0 {name=l93 lab=band3}
C {lab_pin.sym} 1680 290 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1680 260 0 1 {name=l95 lab=vss}
T {1315 fins: ron*C near 4 ps} 1720 250 0 0 0.2 0.2 {}
C {capa.sym} 2000 200 0 0 {name=C14 m=1 value="'2007f*cap_scale'"}
C {lab_pin.sym} 2000 170 0 0 {name=l96 lab=out}
C {lab_pin.sym} 2000 230 0 0 {name=l97 lab=xb4}
T {band 16 units} 2020 190 0 0 0.2 0.2 {}
C {capa.sym} 2060 230 0 0 {name=C14w m=1 value="'wire_cap'"}
C {lab_pin.sym} 2060 200 0 0 {name=l98 lab=xb4}
C {lab_pin.sym} 2060 260 0 0 {name=l99 lab=vss}
C {res.sym} 2100 140 0 0 {name=R14 m=1 value="'1.67k*res_scale'"}
C {lab_pin.sym} 2100 110 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 2100 170 0 0 {name=l101 lab=xb4}
C {nmos_lvt.sym} 2160 260 0 0 {name=N14 model=nmos_lvt nfin=2630 l=20n}
C {lab_pin.sym} 2180 230 0 1 {name=l102 lab=xb4}
C {lab_pin.sym} 2140 260 0 0 {name=l103 lab=band4}
C {lab_pin.sym} 2180 290 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 2180 260 0 1 {name=l105 lab=vss}
T {2630 fins: ron*C near 4 ps} 2220 250 0 0 0.2 0.2 {}
T {Fine bank, binary in effective capacitance. Bleeds of 2 MOhm, or 3.4 ns / C where that is less} 0 500 0 0 0.3 0.3 {}
C {capa.sym} 0 600 0 0 {name=C20 m=1 value="'0.2727f*cap_scale'"}
C {lab_pin.sym} 0 570 0 0 {name=l106 lab=out}
C {lab_pin.sym} 0 630 0 0 {name=l107 lab=xf0}
T {sized for the step, not the value, against the plate load} 20 590 0 0 0.2 0.2 {}
C {capa.sym} 60 630 0 0 {name=C20w m=1 value="'wire_cap'"}
C {lab_pin.sym} 60 600 0 0 {name=l108 lab=xf0}
C {lab_pin.sym} 60 660 0 0 {name=l109 lab=vss}
C {res.sym} 100 540 0 0 {name=R20 m=1 value="'2000k*res_scale'"}
C {lab_pin.sym} 100 510 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 100 570 0 0 {name=l111 lab=xf0}
C {nmos_lvt.sym} 160 660 0 0 {name=N15 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 180 630 0 1 {name=l112 lab=xf0}
C {lab_pin.sym} 140 660 0 0 {name=l113 lab=fine0}
C {lab_pin.sym} 180 690 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 180 660 0 1 {name=l115 lab=vss}
T {1 fins: ron*C near 4 ps} 220 650 0 0 0.2 0.2 {}
C {capa.sym} 500 600 0 0 {name=C21 m=1 value="'0.4624f*cap_scale'"}
C {lab_pin.sym} 500 570 0 0 {name=l116 lab=out}
C {lab_pin.sym} 500 630 0 0 {name=l117 lab=xf1}
T {sized for the step, not the value, against the plate load} 520 590 0 0 0.2 0.2 {}
C {capa.sym} 560 630 0 0 {name=C21w m=1 value="'wire_cap'"}
C {lab_pin.sym} 560 600 0 0 {name=l118 lab=xf1}
C {lab_pin.sym} 560 660 0 0 {name=l119 lab=vss}
C {res.sym} 600 540 0 0 {name=R21 m=1 value="'2000k*res_scale'"}
C {lab_pin.sym} 600 510 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 600 570 0 0 {name=l121 lab=xf1}
C {nmos_lvt.sym} 660 660 0 0 {name=N16 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 680 630 0 1 {name=l122 lab=xf1}
C {lab_pin.sym} 640 660 0 0 {name=l123 lab=fine1}
C {lab_pin.sym} 680 690 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 680 660 0 1 {name=l125 lab=vss}
T {1 fins: ron*C near 4 ps} 720 650 0 0 0.2 0.2 {}
C {capa.sym} 1000 600 0 0 {name=C22 m=1 value="'0.8204f*cap_scale'"}
C {lab_pin.sym} 1000 570 0 0 {name=l126 lab=out}
C {lab_pin.sym} 1000 630 0 0 {name=l127 lab=xf2}
T {sized for the step, not the value, against the plate load} 1020 590 0 0 0.2 0.2 {}
C {capa.sym} 1060 630 0 0 {name=C22w m=1 value="'wire_cap'"}
C {lab_pin.sym} 1060 600 0 0 {name=l128 lab=xf2}
C {lab_pin.sym} 1060 660 0 0 {name=l129 lab=vss}
C {res.sym} 1100 540 0 0 {name=R22 m=1 value="'2000k*res_scale'"}
C {lab_pin.sym} 1100 510 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1100 570 0 0 {name=l131 lab=xf2}
C {nmos_lvt.sym} 1160 660 0 0 {name=N17 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1180 630 0 1 {name=l132 lab=xf2}
C {lab_pin.sym} 1140 660 0 0 {name=l133 lab=fine2}
C {lab_pin.sym} 1180 690 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1180 660 0 1 {name=l135 lab=vss}
T {1 fins: ron*C near 4 ps} 1220 650 0 0 0.2 0.2 {}
C {capa.sym} 1500 600 0 0 {name=C23 m=1 value="'1.527f*cap_scale'"}
C {lab_pin.sym} 1500 570 0 0 {name=l136 lab=out}
C {lab_pin.sym} 1500 630 0 0 {name=l137 lab=xf3}
T {sized for the step, not the value, against the plate load} 1520 590 0 0 0.2 0.2 {}
C {capa.sym} 1560 630 0 0 {name=C23w m=1 value="'wire_cap'"}
C {lab_pin.sym} 1560 600 0 0 {name=l138 lab=xf3}
C {lab_pin.sym} 1560 660 0 0 {name=l139 lab=vss}
C {res.sym} 1600 540 0 0 {name=R23 m=1 value="'2000k*res_scale'"}
C {lab_pin.sym} 1600 510 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 1600 570 0 0 {name=l141 lab=xf3}
C {nmos_lvt.sym} 1660 660 0 0 {name=N18 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 630 0 1 {name=l142 lab=xf3}
C {lab_pin.sym} 1640 660 0 0 {name=l143 lab=fine3}
C {lab_pin.sym} 1680 690 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1680 660 0 1 {name=l145 lab=vss}
T {2 fins: ron*C near 4 ps} 1720 650 0 0 0.2 0.2 {}
C {capa.sym} 2000 600 0 0 {name=C24 m=1 value="'2.917f*cap_scale'"}
C {lab_pin.sym} 2000 570 0 0 {name=l146 lab=out}
C {lab_pin.sym} 2000 630 0 0 {name=l147 lab=xf4}
T {sized for the step, not the value, against the plate load} 2020 590 0 0 0.2 0.2 {}
C {capa.sym} 2060 630 0 0 {name=C24w m=1 value="'wire_cap'"}
C {lab_pin.sym} 2060 600 0 0 {name=l148 lab=xf4}
C {lab_pin.sym} 2060 660 0 0 {name=l149 lab=vss}
C {res.sym} 2100 540 0 0 {name=R24 m=1 value="'1150k*res_scale'"}
C {lab_pin.sym} 2100 510 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 2100 570 0 0 {name=l151 lab=xf4}
C {nmos_lvt.sym} 2160 660 0 0 {name=N19 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 2180 630 0 1 {name=l152 lab=xf4}
C {lab_pin.sym} 2140 660 0 0 {name=l153 lab=fine4}
C {lab_pin.sym} 2180 690 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 2180 660 0 1 {name=l155 lab=vss}
T {3 fins: ron*C near 4 ps} 2220 650 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=C25 m=1 value="'5.709f*cap_scale'"}
C {lab_pin.sym} 0 970 0 0 {name=l156 lab=out}
C {lab_pin.sym} 0 1030 0 0 {name=l157 lab=xf5}
T {fine 32 units} 20 990 0 0 0.2 0.2 {}
C {capa.sym} 60 1030 0 0 {name=C25w m=1 value="'wire_cap'"}
C {lab_pin.sym} 60 1000 0 0 {name=l158 lab=xf5}
C {lab_pin.sym} 60 1060 0 0 {name=l159 lab=vss}
C {res.sym} 100 940 0 0 {name=R25 m=1 value="'589k*res_scale'"}
C {lab_pin.sym} 100 910 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 100 970 0 0 {name=l161 lab=xf5}
C {nmos_lvt.sym} 160 1060 0 0 {name=N20 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 180 1030 0 1 {name=l162 lab=xf5}
C {lab_pin.sym} 140 1060 0 0 {name=l163 lab=fine5}
C {lab_pin.sym} 180 1090 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 180 1060 0 1 {name=l165 lab=vss}
T {8 fins: ron*C near 4 ps} 220 1050 0 0 0.2 0.2 {}
C {capa.sym} 500 1000 0 0 {name=C26 m=1 value="'11.27f*cap_scale'"}
C {lab_pin.sym} 500 970 0 0 {name=l166 lab=out}
C {lab_pin.sym} 500 1030 0 0 {name=l167 lab=xf6}
T {fine 64 units} 520 990 0 0 0.2 0.2 {}
C {capa.sym} 560 1030 0 0 {name=C26w m=1 value="'wire_cap'"}
C {lab_pin.sym} 560 1000 0 0 {name=l168 lab=xf6}
C {lab_pin.sym} 560 1060 0 0 {name=l169 lab=vss}
C {res.sym} 600 940 0 0 {name=R26 m=1 value="'298k*res_scale'"}
C {lab_pin.sym} 600 910 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 600 970 0 0 {name=l171 lab=xf6}
C {nmos_lvt.sym} 660 1060 0 0 {name=N21 model=nmos_lvt nfin=15 l=20n}
C {lab_pin.sym} 680 1030 0 1 {name=l172 lab=xf6}
C {lab_pin.sym} 640 1060 0 0 {name=l173 lab=fine6}
C {lab_pin.sym} 680 1090 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 680 1060 0 1 {name=l175 lab=vss}
T {15 fins: ron*C near 4 ps} 720 1050 0 0 0.2 0.2 {}
C {capa.sym} 1000 1000 0 0 {name=C27 m=1 value="'22.39f*cap_scale'"}
C {lab_pin.sym} 1000 970 0 0 {name=l176 lab=out}
C {lab_pin.sym} 1000 1030 0 0 {name=l177 lab=xf7}
T {fine 128 units} 1020 990 0 0 0.2 0.2 {}
C {capa.sym} 1060 1030 0 0 {name=C27w m=1 value="'wire_cap'"}
C {lab_pin.sym} 1060 1000 0 0 {name=l178 lab=xf7}
C {lab_pin.sym} 1060 1060 0 0 {name=l179 lab=vss}
C {res.sym} 1100 940 0 0 {name=R27 m=1 value="'150k*res_scale'"}
C {lab_pin.sym} 1100 910 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 1100 970 0 0 {name=l181 lab=xf7}
C {nmos_lvt.sym} 1160 1060 0 0 {name=N22 model=nmos_lvt nfin=29 l=20n}
C {lab_pin.sym} 1180 1030 0 1 {name=l182 lab=xf7}
C {lab_pin.sym} 1140 1060 0 0 {name=l183 lab=fine7}
C {lab_pin.sym} 1180 1090 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1180 1060 0 1 {name=l185 lab=vss}
T {29 fins: ron*C near 4 ps} 1220 1050 0 0 0.2 0.2 {}
C {capa.sym} 1500 1000 0 0 {name=C28 m=1 value="'44.65f*cap_scale'"}
C {lab_pin.sym} 1500 970 0 0 {name=l186 lab=out}
C {lab_pin.sym} 1500 1030 0 0 {name=l187 lab=xf8}
T {fine 256 units} 1520 990 0 0 0.2 0.2 {}
C {capa.sym} 1560 1030 0 0 {name=C28w m=1 value="'wire_cap'"}
C {lab_pin.sym} 1560 1000 0 0 {name=l188 lab=xf8}
C {lab_pin.sym} 1560 1060 0 0 {name=l189 lab=vss}
C {res.sym} 1600 940 0 0 {name=R28 m=1 value="'75.2k*res_scale'"}
C {lab_pin.sym} 1600 910 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 1600 970 0 0 {name=l191 lab=xf8}
C {nmos_lvt.sym} 1660 1060 0 0 {name=N23 model=nmos_lvt nfin=58 l=20n}
C {lab_pin.sym} 1680 1030 0 1 {name=l192 lab=xf8}
C {lab_pin.sym} 1640 1060 0 0 {name=l193 lab=fine8}
C {lab_pin.sym} 1680 1090 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 1680 1060 0 1 {name=l195 lab=vss}
T {58 fins: ron*C near 4 ps} 1720 1050 0 0 0.2 0.2 {}
C {capa.sym} 2000 1000 0 0 {name=C29 m=1 value="'89.14f*cap_scale'"}
C {lab_pin.sym} 2000 970 0 0 {name=l196 lab=out}
C {lab_pin.sym} 2000 1030 0 0 {name=l197 lab=xf9}
T {fine 512 units} 2020 990 0 0 0.2 0.2 {}
C {capa.sym} 2060 1030 0 0 {name=C29w m=1 value="'wire_cap'"}
C {lab_pin.sym} 2060 1000 0 0 {name=l198 lab=xf9}
C {lab_pin.sym} 2060 1060 0 0 {name=l199 lab=vss}
C {res.sym} 2100 940 0 0 {name=R29 m=1 value="'37.7k*res_scale'"}
C {lab_pin.sym} 2100 910 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 2100 970 0 0 {name=l201 lab=xf9}
C {nmos_lvt.sym} 2160 1060 0 0 {name=N24 model=nmos_lvt nfin=116 l=20n}
C {lab_pin.sym} 2180 1030 0 1 {name=l202 lab=xf9}
C {lab_pin.sym} 2140 1060 0 0 {name=l203 lab=fine9}
C {lab_pin.sym} 2180 1090 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 2180 1060 0 1 {name=l205 lab=vss}
T {116 fins: ron*C near 4 ps} 2220 1050 0 0 0.2 0.2 {}
T {Dither cell} 0 1400 0 0 0.3 0.3 {}
C {capa.sym} 0 1500 0 0 {name=C30 m=1 value="'0.2727f*cap_scale'"}
C {lab_pin.sym} 0 1470 0 0 {name=l206 lab=out}
C {lab_pin.sym} 0 1530 0 0 {name=l207 lab=xd}
T {one fine LSB, a copy of C20} 20 1490 0 0 0.2 0.2 {}
C {capa.sym} 60 1530 0 0 {name=C30w m=1 value="'wire_cap'"}
C {lab_pin.sym} 60 1500 0 0 {name=l208 lab=xd}
C {lab_pin.sym} 60 1560 0 0 {name=l209 lab=vss}
C {res.sym} 100 1440 0 0 {name=R30 m=1 value="'2000k*res_scale'"}
C {lab_pin.sym} 100 1410 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 100 1470 0 0 {name=l211 lab=xd}
C {nmos_lvt.sym} 160 1560 0 0 {name=N25 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 180 1530 0 1 {name=l212 lab=xd}
C {lab_pin.sym} 140 1560 0 0 {name=l213 lab=fine_dither}
C {lab_pin.sym} 180 1590 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 180 1560 0 1 {name=l215 lab=vss}
T {1 fins, as N15} 220 1550 0 0 0.2 0.2 {}
