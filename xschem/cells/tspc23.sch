v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc23.sch  -  TSPC 2/3 divider cell, loaded program bits} 0 -120 0 0 0.4 0.4 {}
C {pmos_lvt.sym} 200 100 0 0 {name=N1 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=p}
C {lab_pin.sym} 220 130 0 1 {name=l2 lab=pa}
C {lab_pin.sym} 220 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {register, slow clock} 240 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 460 100 0 0 {name=N2 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 440 100 0 0 {name=l5 lab=load}
C {lab_pin.sym} 480 130 0 1 {name=l6 lab=px}
C {lab_pin.sym} 480 70 0 1 {name=l7 lab=pa}
C {lab_pin.sym} 480 100 0 1 {name=l8 lab=vdd}
T {register, slow clock} 500 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 720 100 0 0 {name=N3 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 700 100 0 0 {name=l9 lab=p}
C {lab_pin.sym} 740 70 0 1 {name=l10 lab=px}
C {lab_pin.sym} 740 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l12 lab=vss}
T {register, slow clock} 760 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 980 100 0 0 {name=N4 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 960 100 0 0 {name=l13 lab=load}
C {lab_pin.sym} 1000 130 0 1 {name=l14 lab=py}
C {lab_pin.sym} 1000 70 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1000 100 0 1 {name=l16 lab=vdd}
T {precharge} 1020 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1240 100 0 0 {name=N5 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 100 0 0 {name=l17 lab=px}
C {lab_pin.sym} 1260 70 0 1 {name=l18 lab=py}
C {lab_pin.sym} 1260 130 0 1 {name=l19 lab=pb}
C {lab_pin.sym} 1260 100 0 1 {name=l20 lab=vss}
T {evaluate} 1280 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 100 0 0 {name=N6 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1480 100 0 0 {name=l21 lab=load}
C {lab_pin.sym} 1520 70 0 1 {name=l22 lab=pb}
C {lab_pin.sym} 1520 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l24 lab=vss}
T {evaluate foot} 1540 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1760 100 0 0 {name=N7 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1740 100 0 0 {name=l25 lab=py}
C {lab_pin.sym} 1780 130 0 1 {name=l26 lab=prog_n}
C {lab_pin.sym} 1780 70 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1780 100 0 1 {name=l28 lab=vdd}
T {register output} 1800 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2020 100 0 0 {name=N8 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2000 100 0 0 {name=l29 lab=load}
C {lab_pin.sym} 2040 70 0 1 {name=l30 lab=prog_n}
C {lab_pin.sym} 2040 130 0 1 {name=l31 lab=pc}
C {lab_pin.sym} 2040 100 0 1 {name=l32 lab=vss}
T {register output} 2060 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 320 0 0 {name=N9 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 180 320 0 0 {name=l33 lab=py}
C {lab_pin.sym} 220 290 0 1 {name=l34 lab=pc}
C {lab_pin.sym} 220 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l36 lab=vss}
T {register output} 240 360 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 460 320 0 0 {name=N10 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 440 320 0 0 {name=l37 lab=prog_n}
C {lab_pin.sym} 480 350 0 1 {name=l38 lab=prog}
C {lab_pin.sym} 480 290 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 480 320 0 1 {name=l40 lab=vdd}
T {restores polarity} 500 360 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 720 320 0 0 {name=N11 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 700 320 0 0 {name=l41 lab=prog_n}
C {lab_pin.sym} 740 290 0 1 {name=l42 lab=prog}
C {lab_pin.sym} 740 350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 740 320 0 1 {name=l44 lab=vss}
T {restores polarity} 760 360 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 980 320 0 0 {name=N12 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 960 320 0 0 {name=l45 lab=mod_en}
C {lab_pin.sym} 1000 350 0 1 {name=l46 lab=ea}
C {lab_pin.sym} 1000 290 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1000 320 0 1 {name=l48 lab=vdd}
T {register, slow clock} 1020 360 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1240 320 0 0 {name=N13 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 320 0 0 {name=l49 lab=load}
C {lab_pin.sym} 1260 350 0 1 {name=l50 lab=ex}
C {lab_pin.sym} 1260 290 0 1 {name=l51 lab=ea}
C {lab_pin.sym} 1260 320 0 1 {name=l52 lab=vdd}
T {register, slow clock} 1280 360 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 320 0 0 {name=N14 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1480 320 0 0 {name=l53 lab=mod_en}
C {lab_pin.sym} 1520 290 0 1 {name=l54 lab=ex}
C {lab_pin.sym} 1520 350 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 320 0 1 {name=l56 lab=vss}
T {register, slow clock} 1540 360 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1760 320 0 0 {name=N15 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1740 320 0 0 {name=l57 lab=load}
C {lab_pin.sym} 1780 350 0 1 {name=l58 lab=ey}
C {lab_pin.sym} 1780 290 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1780 320 0 1 {name=l60 lab=vdd}
T {precharge} 1800 360 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2020 320 0 0 {name=N16 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2000 320 0 0 {name=l61 lab=ex}
C {lab_pin.sym} 2040 290 0 1 {name=l62 lab=ey}
C {lab_pin.sym} 2040 350 0 1 {name=l63 lab=eb}
C {lab_pin.sym} 2040 320 0 1 {name=l64 lab=vss}
T {evaluate} 2060 360 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 540 0 0 {name=N17 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 180 540 0 0 {name=l65 lab=load}
C {lab_pin.sym} 220 510 0 1 {name=l66 lab=eb}
C {lab_pin.sym} 220 570 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 220 540 0 1 {name=l68 lab=vss}
T {evaluate foot} 240 580 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 460 540 0 0 {name=N18 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 440 540 0 0 {name=l69 lab=ey}
C {lab_pin.sym} 480 570 0 1 {name=l70 lab=force}
C {lab_pin.sym} 480 510 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 480 540 0 1 {name=l72 lab=vdd}
T {register output} 500 580 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 720 540 0 0 {name=N19 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 700 540 0 0 {name=l73 lab=load}
C {lab_pin.sym} 740 510 0 1 {name=l74 lab=force}
C {lab_pin.sym} 740 570 0 1 {name=l75 lab=ec}
C {lab_pin.sym} 740 540 0 1 {name=l76 lab=vss}
T {register output} 760 580 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 980 540 0 0 {name=N20 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 960 540 0 0 {name=l77 lab=ey}
C {lab_pin.sym} 1000 510 0 1 {name=l78 lab=ec}
C {lab_pin.sym} 1000 570 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1000 540 0 1 {name=l80 lab=vss}
T {register output} 1020 580 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1240 540 0 0 {name=N21 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 540 0 0 {name=l81 lab=a}
C {lab_pin.sym} 1260 570 0 1 {name=l82 lab=aa}
C {lab_pin.sym} 1260 510 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1260 540 0 1 {name=l84 lab=vdd}
T {3-high stack, 6 GHz} 1280 580 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1500 540 0 0 {name=N22 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1480 540 0 0 {name=l85 lab=mod_out}
C {lab_pin.sym} 1520 570 0 1 {name=l86 lab=ab}
C {lab_pin.sym} 1520 510 0 1 {name=l87 lab=aa}
C {lab_pin.sym} 1520 540 0 1 {name=l88 lab=vdd}
T {3-high stack, 6 GHz} 1540 580 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1760 540 0 0 {name=N23 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1740 540 0 0 {name=l89 lab=prog}
C {lab_pin.sym} 1780 570 0 1 {name=l90 lab=ab}
C {lab_pin.sym} 1780 510 0 1 {name=l91 lab=aa}
C {lab_pin.sym} 1780 540 0 1 {name=l92 lab=vdd}
T {3-high stack, 6 GHz} 1800 580 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2020 540 0 0 {name=N24 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 2000 540 0 0 {name=l93 lab=clk_in}
C {lab_pin.sym} 2040 570 0 1 {name=l94 lab=ax}
C {lab_pin.sym} 2040 510 0 1 {name=l95 lab=ab}
C {lab_pin.sym} 2040 540 0 1 {name=l96 lab=vdd}
T {clock last in stack} 2060 580 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 760 0 0 {name=N25 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 180 760 0 0 {name=l97 lab=a}
C {lab_pin.sym} 220 730 0 1 {name=l98 lab=ax}
C {lab_pin.sym} 220 790 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 220 760 0 1 {name=l100 lab=vss}
T {6 GHz} 240 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 460 760 0 0 {name=N26 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 760 0 0 {name=l101 lab=prog}
C {lab_pin.sym} 480 730 0 1 {name=l102 lab=ax}
C {lab_pin.sym} 480 790 0 1 {name=l103 lab=ac}
C {lab_pin.sym} 480 760 0 1 {name=l104 lab=vss}
T {static input on the dynamic node} 500 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 720 760 0 0 {name=N27 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 700 760 0 0 {name=l105 lab=mod_out}
C {lab_pin.sym} 740 730 0 1 {name=l106 lab=ac}
C {lab_pin.sym} 740 790 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 740 760 0 1 {name=l108 lab=vss}
T {6 GHz} 760 800 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 980 760 0 0 {name=N28 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 960 760 0 0 {name=l109 lab=clk_in}
C {lab_pin.sym} 1000 790 0 1 {name=l110 lab=ay}
C {lab_pin.sym} 1000 730 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1000 760 0 1 {name=l112 lab=vdd}
T {precharge, 6 GHz} 1020 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1240 760 0 0 {name=N29 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 760 0 0 {name=l113 lab=ax}
C {lab_pin.sym} 1260 730 0 1 {name=l114 lab=ay}
C {lab_pin.sym} 1260 790 0 1 {name=l115 lab=ad}
C {lab_pin.sym} 1260 760 0 1 {name=l116 lab=vss}
T {evaluate, 6 GHz} 1280 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 760 0 0 {name=N30 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1480 760 0 0 {name=l117 lab=clk_in}
C {lab_pin.sym} 1520 730 0 1 {name=l118 lab=ad}
C {lab_pin.sym} 1520 790 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1520 760 0 1 {name=l120 lab=vss}
T {evaluate foot} 1540 800 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1760 760 0 0 {name=N31 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1740 760 0 0 {name=l121 lab=ay}
C {lab_pin.sym} 1780 790 0 1 {name=l122 lab=a}
C {lab_pin.sym} 1780 730 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1780 760 0 1 {name=l124 lab=vdd}
T {output stage, 6 GHz} 1800 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2020 760 0 0 {name=N32 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 2000 760 0 0 {name=l125 lab=clk_in}
C {lab_pin.sym} 2040 730 0 1 {name=l126 lab=a}
C {lab_pin.sym} 2040 790 0 1 {name=l127 lab=ae}
C {lab_pin.sym} 2040 760 0 1 {name=l128 lab=vss}
T {output stage, 6 GHz} 2060 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 980 0 0 {name=N33 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 180 980 0 0 {name=l129 lab=ay}
C {lab_pin.sym} 220 950 0 1 {name=l130 lab=ae}
C {lab_pin.sym} 220 1010 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 220 980 0 1 {name=l132 lab=vss}
T {output stage, 6 GHz} 240 1020 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 460 980 0 0 {name=N34 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 440 980 0 0 {name=l133 lab=a}
C {lab_pin.sym} 480 1010 0 1 {name=l134 lab=clk_out}
C {lab_pin.sym} 480 950 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 480 980 0 1 {name=l136 lab=vdd}
T {drives next cell clock} 500 1020 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 720 980 0 0 {name=N35 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 700 980 0 0 {name=l137 lab=a}
C {lab_pin.sym} 740 950 0 1 {name=l138 lab=clk_out}
C {lab_pin.sym} 740 1010 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 740 980 0 1 {name=l140 lab=vss}
T {drives next cell clock} 760 1020 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 980 980 0 0 {name=N36 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 960 980 0 0 {name=l141 lab=a}
C {lab_pin.sym} 1000 1010 0 1 {name=l142 lab=qa}
C {lab_pin.sym} 1000 950 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1000 980 0 1 {name=l144 lab=vdd}
T {3-high stack, 6 GHz} 1020 1020 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1240 980 0 0 {name=N37 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 980 0 0 {name=l145 lab=mod_in}
C {lab_pin.sym} 1260 1010 0 1 {name=l146 lab=qa}
C {lab_pin.sym} 1260 950 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1260 980 0 1 {name=l148 lab=vdd}
T {3-high stack, 6 GHz} 1280 1020 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1500 980 0 0 {name=N38 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1480 980 0 0 {name=l149 lab=force}
C {lab_pin.sym} 1520 1010 0 1 {name=l150 lab=qb}
C {lab_pin.sym} 1520 950 0 1 {name=l151 lab=qa}
C {lab_pin.sym} 1520 980 0 1 {name=l152 lab=vdd}
T {3-high stack, 6 GHz} 1540 1020 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1760 980 0 0 {name=N39 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1740 980 0 0 {name=l153 lab=mod_out}
C {lab_pin.sym} 1780 1010 0 1 {name=l154 lab=qb}
C {lab_pin.sym} 1780 950 0 1 {name=l155 lab=qa}
C {lab_pin.sym} 1780 980 0 1 {name=l156 lab=vdd}
T {3-high stack, 6 GHz} 1800 1020 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2020 980 0 0 {name=N57 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2000 980 0 0 {name=l157 lab=last}
C {lab_pin.sym} 2040 1010 0 1 {name=l158 lab=qb}
C {lab_pin.sym} 2040 950 0 1 {name=l159 lab=qa}
C {lab_pin.sym} 2040 980 0 1 {name=l160 lab=vdd}
T {hold path, static} 2060 1020 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 1200 0 0 {name=N40 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 180 1200 0 0 {name=l161 lab=clk_in}
C {lab_pin.sym} 220 1230 0 1 {name=l162 lab=qx}
C {lab_pin.sym} 220 1170 0 1 {name=l163 lab=qb}
C {lab_pin.sym} 220 1200 0 1 {name=l164 lab=vdd}
T {clock last in stack} 240 1240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 460 1200 0 0 {name=N41 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 1200 0 0 {name=l165 lab=mod_in}
C {lab_pin.sym} 480 1170 0 1 {name=l166 lab=qx}
C {lab_pin.sym} 480 1230 0 1 {name=l167 lab=qc}
C {lab_pin.sym} 480 1200 0 1 {name=l168 lab=vss}
T {6 GHz} 500 1240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 720 1200 0 0 {name=N42 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 700 1200 0 0 {name=l169 lab=a}
C {lab_pin.sym} 740 1170 0 1 {name=l170 lab=qc}
C {lab_pin.sym} 740 1230 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 740 1200 0 1 {name=l172 lab=vss}
T {6 GHz} 760 1240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 980 1200 0 0 {name=N43 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 960 1200 0 0 {name=l173 lab=last}
C {lab_pin.sym} 1000 1170 0 1 {name=l174 lab=qx}
C {lab_pin.sym} 1000 1230 0 1 {name=l175 lab=qd}
C {lab_pin.sym} 1000 1200 0 1 {name=l176 lab=vss}
T {hold path, slow, last cell only} 1020 1240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1240 1200 0 0 {name=N44 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 1200 0 0 {name=l177 lab=force}
C {lab_pin.sym} 1260 1170 0 1 {name=l178 lab=qd}
C {lab_pin.sym} 1260 1230 0 1 {name=l179 lab=qg}
C {lab_pin.sym} 1260 1200 0 1 {name=l180 lab=vss}
T {hold path, slow, last cell only} 1280 1240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 1200 0 0 {name=N58 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1480 1200 0 0 {name=l181 lab=mod_out}
C {lab_pin.sym} 1520 1170 0 1 {name=l182 lab=qg}
C {lab_pin.sym} 1520 1230 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l184 lab=vss}
T {hold path, slow, last cell only} 1540 1240 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1760 1200 0 0 {name=N45 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1740 1200 0 0 {name=l185 lab=clk_in}
C {lab_pin.sym} 1780 1230 0 1 {name=l186 lab=qy}
C {lab_pin.sym} 1780 1170 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1780 1200 0 1 {name=l188 lab=vdd}
T {precharge, 6 GHz} 1800 1240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2020 1200 0 0 {name=N46 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 2000 1200 0 0 {name=l189 lab=qx}
C {lab_pin.sym} 2040 1170 0 1 {name=l190 lab=qy}
C {lab_pin.sym} 2040 1230 0 1 {name=l191 lab=qe}
C {lab_pin.sym} 2040 1200 0 1 {name=l192 lab=vss}
T {evaluate, 6 GHz} 2060 1240 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 1420 0 0 {name=N47 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 180 1420 0 0 {name=l193 lab=clk_in}
C {lab_pin.sym} 220 1390 0 1 {name=l194 lab=qe}
C {lab_pin.sym} 220 1450 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 220 1420 0 1 {name=l196 lab=vss}
T {evaluate foot} 240 1460 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 460 1420 0 0 {name=N48 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 440 1420 0 0 {name=l197 lab=qy}
C {lab_pin.sym} 480 1450 0 1 {name=l198 lab=mod_n}
C {lab_pin.sym} 480 1390 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 480 1420 0 1 {name=l200 lab=vdd}
T {output stage, 6 GHz} 500 1460 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 720 1420 0 0 {name=N49 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 700 1420 0 0 {name=l201 lab=clk_in}
C {lab_pin.sym} 740 1390 0 1 {name=l202 lab=mod_n}
C {lab_pin.sym} 740 1450 0 1 {name=l203 lab=qf}
C {lab_pin.sym} 740 1420 0 1 {name=l204 lab=vss}
T {output stage, 6 GHz} 760 1460 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 980 1420 0 0 {name=N50 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 960 1420 0 0 {name=l205 lab=qy}
C {lab_pin.sym} 1000 1390 0 1 {name=l206 lab=qf}
C {lab_pin.sym} 1000 1450 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1000 1420 0 1 {name=l208 lab=vss}
T {output stage, 6 GHz} 1020 1460 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1240 1420 0 0 {name=N51 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 1420 0 0 {name=l209 lab=mod_n}
C {lab_pin.sym} 1260 1450 0 1 {name=l210 lab=mod_out}
C {lab_pin.sym} 1260 1390 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1260 1420 0 1 {name=l212 lab=vdd}
T {fans out to four gates} 1280 1460 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 1420 0 0 {name=N52 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1480 1420 0 0 {name=l213 lab=mod_n}
C {lab_pin.sym} 1520 1390 0 1 {name=l214 lab=mod_out}
C {lab_pin.sym} 1520 1450 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1520 1420 0 1 {name=l216 lab=vss}
T {fans out to four gates} 1540 1460 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1760 1420 0 0 {name=N53 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1740 1420 0 0 {name=l217 lab=mod_in}
C {lab_pin.sym} 1780 1450 0 1 {name=l218 lab=da}
C {lab_pin.sym} 1780 1390 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1780 1420 0 1 {name=l220 lab=vdd}
T {series pair, drives eight clocks} 1800 1460 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2020 1420 0 0 {name=N54 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 2000 1420 0 0 {name=l221 lab=mod_out}
C {lab_pin.sym} 2040 1450 0 1 {name=l222 lab=div}
C {lab_pin.sym} 2040 1390 0 1 {name=l223 lab=da}
C {lab_pin.sym} 2040 1420 0 1 {name=l224 lab=vdd}
T {active edge, input nearest output} 2060 1460 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 1640 0 0 {name=N55 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 180 1640 0 0 {name=l225 lab=mod_in}
C {lab_pin.sym} 220 1610 0 1 {name=l226 lab=div}
C {lab_pin.sym} 220 1670 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 220 1640 0 1 {name=l228 lab=vss}
T {falling edge not timed} 240 1680 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 460 1640 0 0 {name=N56 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 440 1640 0 0 {name=l229 lab=mod_out}
C {lab_pin.sym} 480 1610 0 1 {name=l230 lab=div}
C {lab_pin.sym} 480 1670 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 480 1640 0 1 {name=l232 lab=vss}
T {falling edge not timed} 500 1680 0 0 0.15 0.15 {}
C {capa.sym} 200 1800 0 0 {name=C1 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 1770 0 0 {name=l233 lab=pa}
C {lab_pin.sym} 200 1830 0 0 {name=l234 lab=vss}
C {capa.sym} 360 1800 0 0 {name=C2 m=1 value="'wire_cap'"}
C {lab_pin.sym} 360 1770 0 0 {name=l235 lab=px}
C {lab_pin.sym} 360 1830 0 0 {name=l236 lab=vss}
C {capa.sym} 520 1800 0 0 {name=C3 m=1 value="'wire_cap'"}
C {lab_pin.sym} 520 1770 0 0 {name=l237 lab=py}
C {lab_pin.sym} 520 1830 0 0 {name=l238 lab=vss}
C {capa.sym} 680 1800 0 0 {name=C4 m=1 value="'wire_cap'"}
C {lab_pin.sym} 680 1770 0 0 {name=l239 lab=pb}
C {lab_pin.sym} 680 1830 0 0 {name=l240 lab=vss}
C {capa.sym} 840 1800 0 0 {name=C5 m=1 value="'wire_cap'"}
C {lab_pin.sym} 840 1770 0 0 {name=l241 lab=prog_n}
C {lab_pin.sym} 840 1830 0 0 {name=l242 lab=vss}
C {capa.sym} 1000 1800 0 0 {name=C6 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1000 1770 0 0 {name=l243 lab=pc}
C {lab_pin.sym} 1000 1830 0 0 {name=l244 lab=vss}
C {capa.sym} 1160 1800 0 0 {name=C7 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1160 1770 0 0 {name=l245 lab=prog}
C {lab_pin.sym} 1160 1830 0 0 {name=l246 lab=vss}
C {capa.sym} 1320 1800 0 0 {name=C8 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1320 1770 0 0 {name=l247 lab=ea}
C {lab_pin.sym} 1320 1830 0 0 {name=l248 lab=vss}
C {capa.sym} 1480 1800 0 0 {name=C9 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1480 1770 0 0 {name=l249 lab=ex}
C {lab_pin.sym} 1480 1830 0 0 {name=l250 lab=vss}
C {capa.sym} 1640 1800 0 0 {name=C10 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1640 1770 0 0 {name=l251 lab=ey}
C {lab_pin.sym} 1640 1830 0 0 {name=l252 lab=vss}
C {capa.sym} 1800 1800 0 0 {name=C11 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1800 1770 0 0 {name=l253 lab=eb}
C {lab_pin.sym} 1800 1830 0 0 {name=l254 lab=vss}
C {capa.sym} 1960 1800 0 0 {name=C12 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1960 1770 0 0 {name=l255 lab=force}
C {lab_pin.sym} 1960 1830 0 0 {name=l256 lab=vss}
C {capa.sym} 200 1960 0 0 {name=C13 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 1930 0 0 {name=l257 lab=ec}
C {lab_pin.sym} 200 1990 0 0 {name=l258 lab=vss}
C {capa.sym} 360 1960 0 0 {name=C14 m=1 value="'wire_cap'"}
C {lab_pin.sym} 360 1930 0 0 {name=l259 lab=aa}
C {lab_pin.sym} 360 1990 0 0 {name=l260 lab=vss}
C {capa.sym} 520 1960 0 0 {name=C15 m=1 value="'wire_cap'"}
C {lab_pin.sym} 520 1930 0 0 {name=l261 lab=ab}
C {lab_pin.sym} 520 1990 0 0 {name=l262 lab=vss}
C {capa.sym} 680 1960 0 0 {name=C16 m=1 value="'wire_cap'"}
C {lab_pin.sym} 680 1930 0 0 {name=l263 lab=ax}
C {lab_pin.sym} 680 1990 0 0 {name=l264 lab=vss}
C {capa.sym} 840 1960 0 0 {name=C17 m=1 value="'wire_cap'"}
C {lab_pin.sym} 840 1930 0 0 {name=l265 lab=ac}
C {lab_pin.sym} 840 1990 0 0 {name=l266 lab=vss}
C {capa.sym} 1000 1960 0 0 {name=C18 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1000 1930 0 0 {name=l267 lab=ay}
C {lab_pin.sym} 1000 1990 0 0 {name=l268 lab=vss}
C {capa.sym} 1160 1960 0 0 {name=C19 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1160 1930 0 0 {name=l269 lab=ad}
C {lab_pin.sym} 1160 1990 0 0 {name=l270 lab=vss}
C {capa.sym} 1320 1960 0 0 {name=C20 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1320 1930 0 0 {name=l271 lab=a}
C {lab_pin.sym} 1320 1990 0 0 {name=l272 lab=vss}
C {capa.sym} 1480 1960 0 0 {name=C21 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1480 1930 0 0 {name=l273 lab=ae}
C {lab_pin.sym} 1480 1990 0 0 {name=l274 lab=vss}
C {capa.sym} 1640 1960 0 0 {name=C22 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1640 1930 0 0 {name=l275 lab=clk_out}
C {lab_pin.sym} 1640 1990 0 0 {name=l276 lab=vss}
C {capa.sym} 1800 1960 0 0 {name=C23 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1800 1930 0 0 {name=l277 lab=qa}
C {lab_pin.sym} 1800 1990 0 0 {name=l278 lab=vss}
C {capa.sym} 1960 1960 0 0 {name=C24 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1960 1930 0 0 {name=l279 lab=qb}
C {lab_pin.sym} 1960 1990 0 0 {name=l280 lab=vss}
C {capa.sym} 200 2120 0 0 {name=C25 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 2090 0 0 {name=l281 lab=qx}
C {lab_pin.sym} 200 2150 0 0 {name=l282 lab=vss}
C {capa.sym} 360 2120 0 0 {name=C26 m=1 value="'wire_cap'"}
C {lab_pin.sym} 360 2090 0 0 {name=l283 lab=qc}
C {lab_pin.sym} 360 2150 0 0 {name=l284 lab=vss}
C {capa.sym} 520 2120 0 0 {name=C27 m=1 value="'wire_cap'"}
C {lab_pin.sym} 520 2090 0 0 {name=l285 lab=qd}
C {lab_pin.sym} 520 2150 0 0 {name=l286 lab=vss}
C {capa.sym} 680 2120 0 0 {name=C28 m=1 value="'wire_cap'"}
C {lab_pin.sym} 680 2090 0 0 {name=l287 lab=qy}
C {lab_pin.sym} 680 2150 0 0 {name=l288 lab=vss}
C {capa.sym} 840 2120 0 0 {name=C29 m=1 value="'wire_cap'"}
C {lab_pin.sym} 840 2090 0 0 {name=l289 lab=qe}
C {lab_pin.sym} 840 2150 0 0 {name=l290 lab=vss}
C {capa.sym} 1000 2120 0 0 {name=C30 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1000 2090 0 0 {name=l291 lab=mod_n}
C {lab_pin.sym} 1000 2150 0 0 {name=l292 lab=vss}
C {capa.sym} 1160 2120 0 0 {name=C31 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1160 2090 0 0 {name=l293 lab=qf}
C {lab_pin.sym} 1160 2150 0 0 {name=l294 lab=vss}
C {capa.sym} 1320 2120 0 0 {name=C32 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1320 2090 0 0 {name=l295 lab=mod_out}
C {lab_pin.sym} 1320 2150 0 0 {name=l296 lab=vss}
C {capa.sym} 1480 2120 0 0 {name=C33 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1480 2090 0 0 {name=l297 lab=da}
C {lab_pin.sym} 1480 2150 0 0 {name=l298 lab=vss}
C {capa.sym} 1640 2120 0 0 {name=C34 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1640 2090 0 0 {name=l299 lab=div}
C {lab_pin.sym} 1640 2150 0 0 {name=l300 lab=vss}
C {capa.sym} 1800 2120 0 0 {name=C35 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1800 2090 0 0 {name=l301 lab=qg}
C {lab_pin.sym} 1800 2150 0 0 {name=l302 lab=vss}
C {iopin.sym} 0 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 140 0 0 {name=p3 lab=clk_in}
C {ipin.sym} 0 160 0 0 {name=p4 lab=mod_in}
C {ipin.sym} 0 180 0 0 {name=p5 lab=p}
C {ipin.sym} 0 200 0 0 {name=p6 lab=mod_en}
C {ipin.sym} 0 220 0 0 {name=p7 lab=last}
C {ipin.sym} 0 240 0 0 {name=p8 lab=load}
C {opin.sym} 0 260 0 0 {name=p9 lab=clk_out}
C {opin.sym} 0 280 0 0 {name=p10 lab=mod_out}
C {opin.sym} 0 300 0 0 {name=p11 lab=div}
