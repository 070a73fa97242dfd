v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc23_end.sch  -  last 2/3 cell with range hold} 0 -120 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 200 100 0 0 {name=N1 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=clk_out}
C {lab_pin.sym} 220 130 0 1 {name=l2 lab=xa}
C {lab_pin.sym} 220 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {feedback, slow clock} 240 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 460 100 0 0 {name=N2 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 440 100 0 0 {name=l5 lab=p_n}
C {lab_pin.sym} 480 130 0 1 {name=l6 lab=xb}
C {lab_pin.sym} 480 70 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 480 100 0 1 {name=l8 lab=vdd}
T {static input at the rail, slow clock} 500 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 720 100 0 0 {name=N3 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 700 100 0 0 {name=l9 lab=mod_n}
C {lab_pin.sym} 740 130 0 1 {name=l10 lab=xa}
C {lab_pin.sym} 740 70 0 1 {name=l11 lab=xb}
C {lab_pin.sym} 740 100 0 1 {name=l12 lab=vdd}
T {series pair, slow clock} 760 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 980 100 0 0 {name=N4 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 960 100 0 0 {name=l13 lab=clk_in}
C {lab_pin.sym} 1000 130 0 1 {name=l14 lab=x}
C {lab_pin.sym} 1000 70 0 1 {name=l15 lab=xa}
C {lab_pin.sym} 1000 100 0 1 {name=l16 lab=vdd}
T {clock last in stack, slow clock} 1020 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1240 100 0 0 {name=N5 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 100 0 0 {name=l17 lab=clk_out}
C {lab_pin.sym} 1260 70 0 1 {name=l18 lab=x}
C {lab_pin.sym} 1260 130 0 1 {name=l19 lab=xc}
C {lab_pin.sym} 1260 100 0 1 {name=l20 lab=vss}
T {feedback, slow clock} 1280 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 100 0 0 {name=N6 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1480 100 0 0 {name=l21 lab=mod_n}
C {lab_pin.sym} 1520 70 0 1 {name=l22 lab=xc}
C {lab_pin.sym} 1520 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l24 lab=vss}
T {parallel pair, slow clock} 1540 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1760 100 0 0 {name=N7 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1740 100 0 0 {name=l25 lab=p_n}
C {lab_pin.sym} 1780 70 0 1 {name=l26 lab=xc}
C {lab_pin.sym} 1780 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1780 100 0 1 {name=l28 lab=vss}
T {parallel pair, slow clock} 1800 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2020 100 0 0 {name=N8 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2000 100 0 0 {name=l29 lab=clk_in}
C {lab_pin.sym} 2040 130 0 1 {name=l30 lab=xy}
C {lab_pin.sym} 2040 70 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2040 100 0 1 {name=l32 lab=vdd}
T {precharge, slow clock} 2060 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 320 0 0 {name=N9 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 180 320 0 0 {name=l33 lab=x}
C {lab_pin.sym} 220 290 0 1 {name=l34 lab=xy}
C {lab_pin.sym} 220 350 0 1 {name=l35 lab=xd}
C {lab_pin.sym} 220 320 0 1 {name=l36 lab=vss}
T {2 fins, discharges before the pulldown} 240 360 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 460 320 0 0 {name=N10 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 440 320 0 0 {name=l37 lab=clk_in}
C {lab_pin.sym} 480 290 0 1 {name=l38 lab=xd}
C {lab_pin.sym} 480 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 480 320 0 1 {name=l40 lab=vss}
T {2 fins, discharges before the pulldown} 500 360 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 720 320 0 0 {name=N11 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 700 320 0 0 {name=l41 lab=xy}
C {lab_pin.sym} 740 350 0 1 {name=l42 lab=clk_out}
C {lab_pin.sym} 740 290 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 740 320 0 1 {name=l44 lab=vdd}
T {output stage, slow clock} 760 360 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 980 320 0 0 {name=N12 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 960 320 0 0 {name=l45 lab=clk_in}
C {lab_pin.sym} 1000 290 0 1 {name=l46 lab=clk_out}
C {lab_pin.sym} 1000 350 0 1 {name=l47 lab=xe}
C {lab_pin.sym} 1000 320 0 1 {name=l48 lab=vss}
T {1 fin, no dip on a held high} 1020 360 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1240 320 0 0 {name=N13 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 320 0 0 {name=l49 lab=xy}
C {lab_pin.sym} 1260 290 0 1 {name=l50 lab=xe}
C {lab_pin.sym} 1260 350 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1260 320 0 1 {name=l52 lab=vss}
T {1 fin, no dip on a held high} 1280 360 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1500 320 0 0 {name=N14 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1480 320 0 0 {name=l53 lab=clk_out}
C {lab_pin.sym} 1520 350 0 1 {name=l54 lab=qa}
C {lab_pin.sym} 1520 290 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 320 0 1 {name=l56 lab=vdd}
T {feedback, hold path} 1540 360 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1760 320 0 0 {name=N15 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1740 320 0 0 {name=l57 lab=mode}
C {lab_pin.sym} 1780 350 0 1 {name=l58 lab=qb}
C {lab_pin.sym} 1780 290 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1780 320 0 1 {name=l60 lab=vdd}
T {static input at the rail, hold path} 1800 360 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2020 320 0 0 {name=N16 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2000 320 0 0 {name=l61 lab=mod_n}
C {lab_pin.sym} 2040 350 0 1 {name=l62 lab=qa}
C {lab_pin.sym} 2040 290 0 1 {name=l63 lab=qb}
C {lab_pin.sym} 2040 320 0 1 {name=l64 lab=vdd}
T {series pair, hold path} 2060 360 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 540 0 0 {name=N17 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 180 540 0 0 {name=l65 lab=clk_in}
C {lab_pin.sym} 220 570 0 1 {name=l66 lab=qx}
C {lab_pin.sym} 220 510 0 1 {name=l67 lab=qa}
C {lab_pin.sym} 220 540 0 1 {name=l68 lab=vdd}
T {clock last in stack, hold path} 240 580 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 460 540 0 0 {name=N18 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 440 540 0 0 {name=l69 lab=clk_out}
C {lab_pin.sym} 480 510 0 1 {name=l70 lab=qx}
C {lab_pin.sym} 480 570 0 1 {name=l71 lab=qc}
C {lab_pin.sym} 480 540 0 1 {name=l72 lab=vss}
T {feedback, hold path} 500 580 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 720 540 0 0 {name=N19 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 700 540 0 0 {name=l73 lab=mod_n}
C {lab_pin.sym} 740 510 0 1 {name=l74 lab=qc}
C {lab_pin.sym} 740 570 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 740 540 0 1 {name=l76 lab=vss}
T {parallel pair, hold path} 760 580 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 980 540 0 0 {name=N20 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 960 540 0 0 {name=l77 lab=mode}
C {lab_pin.sym} 1000 510 0 1 {name=l78 lab=qc}
C {lab_pin.sym} 1000 570 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1000 540 0 1 {name=l80 lab=vss}
T {parallel pair, hold path} 1020 580 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1240 540 0 0 {name=N21 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 540 0 0 {name=l81 lab=clk_in}
C {lab_pin.sym} 1260 570 0 1 {name=l82 lab=qy}
C {lab_pin.sym} 1260 510 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1260 540 0 1 {name=l84 lab=vdd}
T {precharge, slow clock} 1280 580 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 540 0 0 {name=N22 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1480 540 0 0 {name=l85 lab=qx}
C {lab_pin.sym} 1520 510 0 1 {name=l86 lab=qy}
C {lab_pin.sym} 1520 570 0 1 {name=l87 lab=qd}
C {lab_pin.sym} 1520 540 0 1 {name=l88 lab=vss}
T {2 fins, discharges before the pulldown} 1540 580 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1760 540 0 0 {name=N23 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1740 540 0 0 {name=l89 lab=clk_in}
C {lab_pin.sym} 1780 510 0 1 {name=l90 lab=qd}
C {lab_pin.sym} 1780 570 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1780 540 0 1 {name=l92 lab=vss}
T {2 fins, discharges before the pulldown} 1800 580 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2020 540 0 0 {name=N24 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 2000 540 0 0 {name=l93 lab=qy}
C {lab_pin.sym} 2040 570 0 1 {name=l94 lab=mod_out}
C {lab_pin.sym} 2040 510 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2040 540 0 1 {name=l96 lab=vdd}
T {output stage, drives cell 2} 2060 580 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 760 0 0 {name=N25 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 180 760 0 0 {name=l97 lab=clk_in}
C {lab_pin.sym} 220 730 0 1 {name=l98 lab=mod_out}
C {lab_pin.sym} 220 790 0 1 {name=l99 lab=qe}
C {lab_pin.sym} 220 760 0 1 {name=l100 lab=vss}
T {1 fin, no dip on a held high} 240 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 460 760 0 0 {name=N26 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 440 760 0 0 {name=l101 lab=qy}
C {lab_pin.sym} 480 730 0 1 {name=l102 lab=qe}
C {lab_pin.sym} 480 790 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 480 760 0 1 {name=l104 lab=vss}
T {1 fin, no dip on a held high} 500 800 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 720 760 0 0 {name=N27 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 700 760 0 0 {name=l105 lab=mod_out}
C {lab_pin.sym} 740 790 0 1 {name=l106 lab=mod_n}
C {lab_pin.sym} 740 730 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 740 760 0 1 {name=l108 lab=vdd}
T {slow clock} 760 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 980 760 0 0 {name=N28 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 960 760 0 0 {name=l109 lab=mod_out}
C {lab_pin.sym} 1000 730 0 1 {name=l110 lab=mod_n}
C {lab_pin.sym} 1000 790 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1000 760 0 1 {name=l112 lab=vss}
T {slow clock} 1020 800 0 0 0.15 0.15 {}
C {capa.sym} 200 1100 0 0 {name=C1 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 1070 0 0 {name=l113 lab=xa}
C {lab_pin.sym} 200 1130 0 0 {name=l114 lab=vss}
C {capa.sym} 360 1100 0 0 {name=C2 m=1 value="'wire_cap'"}
C {lab_pin.sym} 360 1070 0 0 {name=l115 lab=xb}
C {lab_pin.sym} 360 1130 0 0 {name=l116 lab=vss}
C {capa.sym} 520 1100 0 0 {name=C3 m=1 value="'wire_cap'"}
C {lab_pin.sym} 520 1070 0 0 {name=l117 lab=xc}
C {lab_pin.sym} 520 1130 0 0 {name=l118 lab=vss}
C {capa.sym} 680 1100 0 0 {name=C4 m=1 value="'wire_cap'"}
C {lab_pin.sym} 680 1070 0 0 {name=l119 lab=x}
C {lab_pin.sym} 680 1130 0 0 {name=l120 lab=vss}
C {capa.sym} 840 1100 0 0 {name=C5 m=1 value="'wire_cap'"}
C {lab_pin.sym} 840 1070 0 0 {name=l121 lab=xy}
C {lab_pin.sym} 840 1130 0 0 {name=l122 lab=vss}
C {capa.sym} 1000 1100 0 0 {name=C6 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1000 1070 0 0 {name=l123 lab=xd}
C {lab_pin.sym} 1000 1130 0 0 {name=l124 lab=vss}
C {capa.sym} 1160 1100 0 0 {name=C7 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1160 1070 0 0 {name=l125 lab=xe}
C {lab_pin.sym} 1160 1130 0 0 {name=l126 lab=vss}
C {capa.sym} 1320 1100 0 0 {name=C8 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1320 1070 0 0 {name=l127 lab=clk_out}
C {lab_pin.sym} 1320 1130 0 0 {name=l128 lab=vss}
C {capa.sym} 1480 1100 0 0 {name=C9 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1480 1070 0 0 {name=l129 lab=qa}
C {lab_pin.sym} 1480 1130 0 0 {name=l130 lab=vss}
C {capa.sym} 1640 1100 0 0 {name=C10 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1640 1070 0 0 {name=l131 lab=qb}
C {lab_pin.sym} 1640 1130 0 0 {name=l132 lab=vss}
C {capa.sym} 1800 1100 0 0 {name=C11 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1800 1070 0 0 {name=l133 lab=qc}
C {lab_pin.sym} 1800 1130 0 0 {name=l134 lab=vss}
C {capa.sym} 1960 1100 0 0 {name=C12 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1960 1070 0 0 {name=l135 lab=qx}
C {lab_pin.sym} 1960 1130 0 0 {name=l136 lab=vss}
C {capa.sym} 200 1260 0 0 {name=C13 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 1230 0 0 {name=l137 lab=qy}
C {lab_pin.sym} 200 1290 0 0 {name=l138 lab=vss}
C {capa.sym} 360 1260 0 0 {name=C14 m=1 value="'wire_cap'"}
C {lab_pin.sym} 360 1230 0 0 {name=l139 lab=qd}
C {lab_pin.sym} 360 1290 0 0 {name=l140 lab=vss}
C {capa.sym} 520 1260 0 0 {name=C15 m=1 value="'wire_cap'"}
C {lab_pin.sym} 520 1230 0 0 {name=l141 lab=qe}
C {lab_pin.sym} 520 1290 0 0 {name=l142 lab=vss}
C {capa.sym} 680 1260 0 0 {name=C16 m=1 value="'wire_cap'"}
C {lab_pin.sym} 680 1230 0 0 {name=l143 lab=mod_out}
C {lab_pin.sym} 680 1290 0 0 {name=l144 lab=vss}
C {capa.sym} 840 1260 0 0 {name=C17 m=1 value="'wire_cap'"}
C {lab_pin.sym} 840 1230 0 0 {name=l145 lab=mod_n}
C {lab_pin.sym} 840 1290 0 0 {name=l146 lab=vss}
C {iopin.sym} 0 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 140 0 0 {name=p3 lab=clk_in}
C {ipin.sym} 0 160 0 0 {name=p4 lab=p_n}
C {ipin.sym} 0 180 0 0 {name=p5 lab=mode}
C {opin.sym} 0 200 0 0 {name=p6 lab=mod_out}
C {opin.sym} 0 220 0 0 {name=p7 lab=mod_n}
