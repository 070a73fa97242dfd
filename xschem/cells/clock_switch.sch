v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_switch.sch  -  glitch-free reference and DCO clock switch} -400 -320 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=rst_n}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=ref}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=dco}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=sel}
C {opin.sym} -400 -80 0 0 {name=p7 lab=clk_out}
C {opin.sym} -400 -60 0 0 {name=p8 lab=ref_selected}
T {Select request} -40 -90 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=want_ref}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=sel}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {slow select logic, minimum width} 90 -10 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 0 0 0 {name=N2 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=want_ref}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=rst_n}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {reset forces the reference} 490 -10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 0 0 0 {name=N3 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=want_ref}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=want_ref_n}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=sel}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {stack of two, so twice N1} 890 -10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=want_ref_n}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=rst_n}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {sized with N3} 1290 -10 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 0 0 0 {name=N5 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=want_dco}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=want_ref}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {static select, minimum width} 1690 -10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 0 0 0 {name=N6 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=want_dco}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=want_ref}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {sized with N5} 2090 -10 0 0 0.2 0.2 {}
T {Break before make} -40 310 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 0 400 0 0 {name=N7 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l26 lab=d_ref_p}
C {lab_pin.sym} -20 400 0 0 {name=l27 lab=want_dco}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vdd}
T {writes through a pass gate against a keeper} 90 390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 400 0 0 {name=N8 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 420 370 0 1 {name=l29 lab=d_ref_p}
C {lab_pin.sym} 420 430 0 1 {name=l30 lab=d_ref}
C {lab_pin.sym} 380 400 0 0 {name=l31 lab=en_dco}
C {lab_pin.sym} 420 400 0 1 {name=l32 lab=vdd}
T {sized with N7} 490 390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 400 0 0 {name=N9 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 370 0 1 {name=l33 lab=d_ref}
C {lab_pin.sym} 820 430 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l35 lab=want_dco}
C {lab_pin.sym} 820 400 0 1 {name=l36 lab=vss}
T {writes a 0 through a pass gate against a keeper} 890 390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 400 0 0 {name=N10 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 370 0 1 {name=l37 lab=d_ref}
C {lab_pin.sym} 1220 430 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l39 lab=en_dco}
C {lab_pin.sym} 1220 400 0 1 {name=l40 lab=vss}
T {sized with N9} 1290 390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 400 0 0 {name=N11 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1620 370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1620 430 0 1 {name=l42 lab=d_dco_p}
C {lab_pin.sym} 1580 400 0 0 {name=l43 lab=want_ref}
C {lab_pin.sym} 1620 400 0 1 {name=l44 lab=vdd}
T {writes through a pass gate against a keeper} 1690 390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 400 0 0 {name=N12 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 2020 370 0 1 {name=l45 lab=d_dco_p}
C {lab_pin.sym} 2020 430 0 1 {name=l46 lab=d_dco}
C {lab_pin.sym} 1980 400 0 0 {name=l47 lab=en_ref}
C {lab_pin.sym} 2020 400 0 1 {name=l48 lab=vdd}
T {sized with N11} 2090 390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 600 0 0 {name=N13 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=d_dco}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=want_ref}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {writes a 0 through a pass gate against a keeper} 90 590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 600 0 0 {name=N14 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=d_dco}
C {lab_pin.sym} 420 630 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l55 lab=en_ref}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vss}
T {sized with N13} 490 590 0 0 0.2 0.2 {}
T {Local clocks} -40 910 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 0 1000 0 0 {name=N15 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 970 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l58 lab=ref_b}
C {lab_pin.sym} -20 1000 0 0 {name=l59 lab=ref}
C {lab_pin.sym} 20 1000 0 1 {name=l60 lab=vdd}
T {drives three pass devices, fast to keep the clock overlap short} 90 990 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 1000 0 0 {name=N16 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 420 970 0 1 {name=l61 lab=ref_b}
C {lab_pin.sym} 420 1030 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l63 lab=ref}
C {lab_pin.sym} 420 1000 0 1 {name=l64 lab=vss}
T {sized with N15} 490 990 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 1000 0 0 {name=N17 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 820 970 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 820 1030 0 1 {name=l66 lab=dco_b}
C {lab_pin.sym} 780 1000 0 0 {name=l67 lab=dco}
C {lab_pin.sym} 820 1000 0 1 {name=l68 lab=vdd}
T {drives three pass devices, fast to keep the clock overlap short} 890 990 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 1000 0 0 {name=N18 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1220 970 0 1 {name=l69 lab=dco_b}
C {lab_pin.sym} 1220 1030 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l71 lab=dco}
C {lab_pin.sym} 1220 1000 0 1 {name=l72 lab=vss}
T {sized with N17} 1290 990 0 0 0.2 0.2 {}
T {Reference synchroniser, en_ref moves while ref is high} -40 1310 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 0 1400 0 0 {name=N19 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1370 0 1 {name=l73 lab=ref_s1}
C {lab_pin.sym} 20 1430 0 1 {name=l74 lab=d_ref}
C {lab_pin.sym} -20 1400 0 0 {name=l75 lab=ref}
C {lab_pin.sym} 20 1400 0 1 {name=l76 lab=vss}
T {open while ref is high} 90 1390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 1400 0 0 {name=N20 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 1370 0 1 {name=l77 lab=d_ref}
C {lab_pin.sym} 420 1430 0 1 {name=l78 lab=ref_s1}
C {lab_pin.sym} 380 1400 0 0 {name=l79 lab=ref_b}
C {lab_pin.sym} 420 1400 0 1 {name=l80 lab=vdd}
T {sized with N19} 490 1390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 1400 0 0 {name=N21 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 1370 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 820 1430 0 1 {name=l82 lab=ref_s1_b}
C {lab_pin.sym} 780 1400 0 0 {name=l83 lab=ref_s1}
C {lab_pin.sym} 820 1400 0 1 {name=l84 lab=vdd}
T {writes through the next pass gate} 890 1390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 1400 0 0 {name=N22 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 1370 0 1 {name=l85 lab=ref_s1_b}
C {lab_pin.sym} 1220 1430 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l87 lab=ref_s1}
C {lab_pin.sym} 1220 1400 0 1 {name=l88 lab=vss}
T {sized with N21} 1290 1390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 1400 0 0 {name=N23 model=pmos_lvt nfin=1 l=80n}
C {lab_pin.sym} 1620 1370 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1620 1430 0 1 {name=l90 lab=ref_s1}
C {lab_pin.sym} 1580 1400 0 0 {name=l91 lab=ref_s1_b}
C {lab_pin.sym} 1620 1400 0 1 {name=l92 lab=vdd}
T {keeper, long so that every writer beats it} 1690 1390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 1400 0 0 {name=N24 model=nmos_lvt nfin=1 l=80n}
C {lab_pin.sym} 2020 1370 0 1 {name=l93 lab=ref_s1}
C {lab_pin.sym} 2020 1430 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1980 1400 0 0 {name=l95 lab=ref_s1_b}
C {lab_pin.sym} 2020 1400 0 1 {name=l96 lab=vss}
T {sized with N23} 2090 1390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 1600 0 0 {name=N25 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1570 0 1 {name=l97 lab=ref_s2_b}
C {lab_pin.sym} 20 1630 0 1 {name=l98 lab=ref_s1_b}
C {lab_pin.sym} -20 1600 0 0 {name=l99 lab=ref_b}
C {lab_pin.sym} 20 1600 0 1 {name=l100 lab=vss}
T {open while ref is low} 90 1590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 1600 0 0 {name=N26 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 1570 0 1 {name=l101 lab=ref_s1_b}
C {lab_pin.sym} 420 1630 0 1 {name=l102 lab=ref_s2_b}
C {lab_pin.sym} 380 1600 0 0 {name=l103 lab=ref}
C {lab_pin.sym} 420 1600 0 1 {name=l104 lab=vdd}
T {sized with N25} 490 1590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 1600 0 0 {name=N27 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 1570 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 820 1630 0 1 {name=l106 lab=ref_s2}
C {lab_pin.sym} 780 1600 0 0 {name=l107 lab=ref_s2_b}
C {lab_pin.sym} 820 1600 0 1 {name=l108 lab=vdd}
T {writes through the next pass gate} 890 1590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 1600 0 0 {name=N28 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 1570 0 1 {name=l109 lab=ref_s2}
C {lab_pin.sym} 1220 1630 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l111 lab=ref_s2_b}
C {lab_pin.sym} 1220 1600 0 1 {name=l112 lab=vss}
T {sized with N27} 1290 1590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 1600 0 0 {name=N29 model=pmos_lvt nfin=1 l=80n}
C {lab_pin.sym} 1620 1570 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1620 1630 0 1 {name=l114 lab=ref_s2_b}
C {lab_pin.sym} 1580 1600 0 0 {name=l115 lab=ref_s2}
C {lab_pin.sym} 1620 1600 0 1 {name=l116 lab=vdd}
T {keeper, long so that every writer beats it} 1690 1590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 1600 0 0 {name=N30 model=nmos_lvt nfin=1 l=80n}
C {lab_pin.sym} 2020 1570 0 1 {name=l117 lab=ref_s2_b}
C {lab_pin.sym} 2020 1630 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1980 1600 0 0 {name=l119 lab=ref_s2}
C {lab_pin.sym} 2020 1600 0 1 {name=l120 lab=vss}
T {sized with N29} 2090 1590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 1800 0 0 {name=N31 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1770 0 1 {name=l121 lab=en_ref}
C {lab_pin.sym} 20 1830 0 1 {name=l122 lab=ref_s2}
C {lab_pin.sym} -20 1800 0 0 {name=l123 lab=ref}
C {lab_pin.sym} 20 1800 0 1 {name=l124 lab=vss}
T {open while ref is high, so en_ref never cuts a pulse} 90 1790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 1800 0 0 {name=N32 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 1770 0 1 {name=l125 lab=ref_s2}
C {lab_pin.sym} 420 1830 0 1 {name=l126 lab=en_ref}
C {lab_pin.sym} 380 1800 0 0 {name=l127 lab=ref_b}
C {lab_pin.sym} 420 1800 0 1 {name=l128 lab=vdd}
T {sized with N31} 490 1790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 1800 0 0 {name=N33 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 1770 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 820 1830 0 1 {name=l130 lab=en_ref_b}
C {lab_pin.sym} 780 1800 0 0 {name=l131 lab=en_ref}
C {lab_pin.sym} 820 1800 0 1 {name=l132 lab=vdd}
T {drives the output gate} 890 1790 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 1800 0 0 {name=N34 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 1770 0 1 {name=l133 lab=en_ref_b}
C {lab_pin.sym} 1220 1830 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1180 1800 0 0 {name=l135 lab=en_ref}
C {lab_pin.sym} 1220 1800 0 1 {name=l136 lab=vss}
T {sized with N33} 1290 1790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 1800 0 0 {name=N35 model=pmos_lvt nfin=1 l=80n}
C {lab_pin.sym} 1620 1770 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1620 1830 0 1 {name=l138 lab=en_ref}
C {lab_pin.sym} 1580 1800 0 0 {name=l139 lab=en_ref_b}
C {lab_pin.sym} 1620 1800 0 1 {name=l140 lab=vdd}
T {keeper, long so that every writer beats it} 1690 1790 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 1800 0 0 {name=N36 model=nmos_lvt nfin=1 l=80n}
C {lab_pin.sym} 2020 1770 0 1 {name=l141 lab=en_ref}
C {lab_pin.sym} 2020 1830 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1980 1800 0 0 {name=l143 lab=en_ref_b}
C {lab_pin.sym} 2020 1800 0 1 {name=l144 lab=vss}
T {sized with N35} 2090 1790 0 0 0.2 0.2 {}
T {DCO synchroniser, en_dco moves while dco is high} -40 2110 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 0 2200 0 0 {name=N37 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 2170 0 1 {name=l145 lab=dco_s1}
C {lab_pin.sym} 20 2230 0 1 {name=l146 lab=d_dco}
C {lab_pin.sym} -20 2200 0 0 {name=l147 lab=dco}
C {lab_pin.sym} 20 2200 0 1 {name=l148 lab=vss}
T {open while dco is high} 90 2190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 2200 0 0 {name=N38 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 2170 0 1 {name=l149 lab=d_dco}
C {lab_pin.sym} 420 2230 0 1 {name=l150 lab=dco_s1}
C {lab_pin.sym} 380 2200 0 0 {name=l151 lab=dco_b}
C {lab_pin.sym} 420 2200 0 1 {name=l152 lab=vdd}
T {sized with N37} 490 2190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 2200 0 0 {name=N39 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 2170 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 820 2230 0 1 {name=l154 lab=dco_s1_b}
C {lab_pin.sym} 780 2200 0 0 {name=l155 lab=dco_s1}
C {lab_pin.sym} 820 2200 0 1 {name=l156 lab=vdd}
T {writes through the next pass gate} 890 2190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 2200 0 0 {name=N40 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 2170 0 1 {name=l157 lab=dco_s1_b}
C {lab_pin.sym} 1220 2230 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1180 2200 0 0 {name=l159 lab=dco_s1}
C {lab_pin.sym} 1220 2200 0 1 {name=l160 lab=vss}
T {sized with N39} 1290 2190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 2200 0 0 {name=N41 model=pmos_lvt nfin=1 l=80n}
C {lab_pin.sym} 1620 2170 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1620 2230 0 1 {name=l162 lab=dco_s1}
C {lab_pin.sym} 1580 2200 0 0 {name=l163 lab=dco_s1_b}
C {lab_pin.sym} 1620 2200 0 1 {name=l164 lab=vdd}
T {keeper, long so that every writer beats it} 1690 2190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 2200 0 0 {name=N42 model=nmos_lvt nfin=1 l=80n}
C {lab_pin.sym} 2020 2170 0 1 {name=l165 lab=dco_s1}
C {lab_pin.sym} 2020 2230 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1980 2200 0 0 {name=l167 lab=dco_s1_b}
C {lab_pin.sym} 2020 2200 0 1 {name=l168 lab=vss}
T {sized with N41} 2090 2190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 2400 0 0 {name=N43 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 2370 0 1 {name=l169 lab=dco_s2_b}
C {lab_pin.sym} 20 2430 0 1 {name=l170 lab=dco_s1_b}
C {lab_pin.sym} -20 2400 0 0 {name=l171 lab=dco_b}
C {lab_pin.sym} 20 2400 0 1 {name=l172 lab=vss}
T {open while dco is low} 90 2390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 2400 0 0 {name=N44 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 2370 0 1 {name=l173 lab=dco_s1_b}
C {lab_pin.sym} 420 2430 0 1 {name=l174 lab=dco_s2_b}
C {lab_pin.sym} 380 2400 0 0 {name=l175 lab=dco}
C {lab_pin.sym} 420 2400 0 1 {name=l176 lab=vdd}
T {sized with N43} 490 2390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 2400 0 0 {name=N45 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 2370 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 820 2430 0 1 {name=l178 lab=dco_s2}
C {lab_pin.sym} 780 2400 0 0 {name=l179 lab=dco_s2_b}
C {lab_pin.sym} 820 2400 0 1 {name=l180 lab=vdd}
T {writes through the next pass gate} 890 2390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 2400 0 0 {name=N46 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 2370 0 1 {name=l181 lab=dco_s2}
C {lab_pin.sym} 1220 2430 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1180 2400 0 0 {name=l183 lab=dco_s2_b}
C {lab_pin.sym} 1220 2400 0 1 {name=l184 lab=vss}
T {sized with N45} 1290 2390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 2400 0 0 {name=N47 model=pmos_lvt nfin=1 l=80n}
C {lab_pin.sym} 1620 2370 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1620 2430 0 1 {name=l186 lab=dco_s2_b}
C {lab_pin.sym} 1580 2400 0 0 {name=l187 lab=dco_s2}
C {lab_pin.sym} 1620 2400 0 1 {name=l188 lab=vdd}
T {keeper, long so that every writer beats it} 1690 2390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 2400 0 0 {name=N48 model=nmos_lvt nfin=1 l=80n}
C {lab_pin.sym} 2020 2370 0 1 {name=l189 lab=dco_s2_b}
C {lab_pin.sym} 2020 2430 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1980 2400 0 0 {name=l191 lab=dco_s2}
C {lab_pin.sym} 2020 2400 0 1 {name=l192 lab=vss}
T {sized with N47} 2090 2390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 2600 0 0 {name=N49 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 2570 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 20 2630 0 1 {name=l194 lab=dco_s2_b}
C {lab_pin.sym} -20 2600 0 0 {name=l195 lab=rst_n}
C {lab_pin.sym} 20 2600 0 1 {name=l196 lab=vdd}
T {clear, beats the keeper N48 while the ring is stopped} 90 2590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 2600 0 0 {name=N50 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 2570 0 1 {name=l197 lab=en_dco}
C {lab_pin.sym} 420 2630 0 1 {name=l198 lab=dco_s2}
C {lab_pin.sym} 380 2600 0 0 {name=l199 lab=dco}
C {lab_pin.sym} 420 2600 0 1 {name=l200 lab=vss}
T {open while dco is high, so en_dco never cuts a pulse} 490 2590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 2600 0 0 {name=N51 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 2570 0 1 {name=l201 lab=dco_s2}
C {lab_pin.sym} 820 2630 0 1 {name=l202 lab=en_dco}
C {lab_pin.sym} 780 2600 0 0 {name=l203 lab=dco_b}
C {lab_pin.sym} 820 2600 0 1 {name=l204 lab=vdd}
T {sized with N50} 890 2590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 2600 0 0 {name=N52 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 2570 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1220 2630 0 1 {name=l206 lab=en_dco_b}
C {lab_pin.sym} 1180 2600 0 0 {name=l207 lab=en_dco}
C {lab_pin.sym} 1220 2600 0 1 {name=l208 lab=vdd}
T {drives the output gate} 1290 2590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 2600 0 0 {name=N53 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1620 2570 0 1 {name=l209 lab=en_dco_b}
C {lab_pin.sym} 1620 2630 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1580 2600 0 0 {name=l211 lab=en_dco}
C {lab_pin.sym} 1620 2600 0 1 {name=l212 lab=vss}
T {sized with N52} 1690 2590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 2600 0 0 {name=N54 model=pmos_lvt nfin=1 l=80n}
C {lab_pin.sym} 2020 2570 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 2020 2630 0 1 {name=l214 lab=en_dco}
C {lab_pin.sym} 1980 2600 0 0 {name=l215 lab=en_dco_b}
C {lab_pin.sym} 2020 2600 0 1 {name=l216 lab=vdd}
T {keeper, long so that every writer beats it} 2090 2590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 2800 0 0 {name=N55 model=nmos_lvt nfin=1 l=80n}
C {lab_pin.sym} 20 2770 0 1 {name=l217 lab=en_dco}
C {lab_pin.sym} 20 2830 0 1 {name=l218 lab=vss}
C {lab_pin.sym} -20 2800 0 0 {name=l219 lab=en_dco_b}
C {lab_pin.sym} 20 2800 0 1 {name=l220 lab=vss}
T {sized with N54} 90 2790 0 0 0.2 0.2 {}
T {Output gate and driver} -40 3110 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 0 3200 0 0 {name=N56 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 3170 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 20 3230 0 1 {name=l222 lab=mux_p_ref}
C {lab_pin.sym} -20 3200 0 0 {name=l223 lab=en_ref_b}
C {lab_pin.sym} 20 3200 0 1 {name=l224 lab=vdd}
T {stack of two, drives N64 at fan-out three} 90 3190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 3200 0 0 {name=N57 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 3170 0 1 {name=l225 lab=mux_p_ref}
C {lab_pin.sym} 420 3230 0 1 {name=l226 lab=mux_b}
C {lab_pin.sym} 380 3200 0 0 {name=l227 lab=ref}
C {lab_pin.sym} 420 3200 0 1 {name=l228 lab=vdd}
T {sized with N56} 490 3190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 3200 0 0 {name=N58 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 3170 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 820 3230 0 1 {name=l230 lab=mux_p_dco}
C {lab_pin.sym} 780 3200 0 0 {name=l231 lab=en_dco_b}
C {lab_pin.sym} 820 3200 0 1 {name=l232 lab=vdd}
T {sized with N56} 890 3190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 3200 0 0 {name=N59 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 3170 0 1 {name=l233 lab=mux_p_dco}
C {lab_pin.sym} 1220 3230 0 1 {name=l234 lab=mux_b}
C {lab_pin.sym} 1180 3200 0 0 {name=l235 lab=dco}
C {lab_pin.sym} 1220 3200 0 1 {name=l236 lab=vdd}
T {sized with N56} 1290 3190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 3200 0 0 {name=N60 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1620 3170 0 1 {name=l237 lab=mux_b}
C {lab_pin.sym} 1620 3230 0 1 {name=l238 lab=mux_n}
C {lab_pin.sym} 1580 3200 0 0 {name=l239 lab=ref}
C {lab_pin.sym} 1620 3200 0 1 {name=l240 lab=vss}
T {sized with N56} 1690 3190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 3200 0 0 {name=N61 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 3170 0 1 {name=l241 lab=mux_b}
C {lab_pin.sym} 2020 3230 0 1 {name=l242 lab=mux_n}
C {lab_pin.sym} 1980 3200 0 0 {name=l243 lab=en_ref_b}
C {lab_pin.sym} 2020 3200 0 1 {name=l244 lab=vss}
T {sized with N56} 2090 3190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 3400 0 0 {name=N62 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 3370 0 1 {name=l245 lab=mux_n}
C {lab_pin.sym} 20 3430 0 1 {name=l246 lab=vss}
C {lab_pin.sym} -20 3400 0 0 {name=l247 lab=dco}
C {lab_pin.sym} 20 3400 0 1 {name=l248 lab=vss}
T {sized with N56} 90 3390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 3400 0 0 {name=N63 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 3370 0 1 {name=l249 lab=mux_n}
C {lab_pin.sym} 420 3430 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 380 3400 0 0 {name=l251 lab=en_dco_b}
C {lab_pin.sym} 420 3400 0 1 {name=l252 lab=vss}
T {sized with N56} 490 3390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 3400 0 0 {name=N64 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 820 3370 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 820 3430 0 1 {name=l254 lab=mux}
C {lab_pin.sym} 780 3400 0 0 {name=l255 lab=mux_b}
C {lab_pin.sym} 820 3400 0 1 {name=l256 lab=vdd}
T {fan-out four} 890 3390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 3400 0 0 {name=N65 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 3370 0 1 {name=l257 lab=mux}
C {lab_pin.sym} 1220 3430 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 1180 3400 0 0 {name=l259 lab=mux_b}
C {lab_pin.sym} 1220 3400 0 1 {name=l260 lab=vss}
T {sized with N64} 1290 3390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 3400 0 0 {name=N66 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1620 3370 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 1620 3430 0 1 {name=l262 lab=drive_b}
C {lab_pin.sym} 1580 3400 0 0 {name=l263 lab=mux}
C {lab_pin.sym} 1620 3400 0 1 {name=l264 lab=vdd}
T {fan-out four} 1690 3390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 3400 0 0 {name=N67 model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 2020 3370 0 1 {name=l265 lab=drive_b}
C {lab_pin.sym} 2020 3430 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 1980 3400 0 0 {name=l267 lab=mux}
C {lab_pin.sym} 2020 3400 0 1 {name=l268 lab=vss}
T {sized with N66, equal edges} 2090 3390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 3600 0 0 {name=N68 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 20 3570 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 20 3630 0 1 {name=l270 lab=clk_out}
C {lab_pin.sym} -20 3600 0 0 {name=l271 lab=drive_b}
C {lab_pin.sym} 20 3600 0 1 {name=l272 lab=vdd}
T {48 and 40 fins: 100 fF at 4 GHz with equal edges} 90 3590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 3600 0 0 {name=N69 model=nmos_lvt nfin=40 l=20n}
C {lab_pin.sym} 420 3570 0 1 {name=l273 lab=clk_out}
C {lab_pin.sym} 420 3630 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 380 3600 0 0 {name=l275 lab=drive_b}
C {lab_pin.sym} 420 3600 0 1 {name=l276 lab=vss}
T {sized with N68} 490 3590 0 0 0.2 0.2 {}
T {Reference-selected status} -40 3710 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 0 3800 0 0 {name=N70 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 3770 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 20 3830 0 1 {name=l334 lab=ref_selected}
C {lab_pin.sym} -20 3800 0 0 {name=l335 lab=en_ref_b}
C {lab_pin.sym} 20 3800 0 1 {name=l336 lab=vdd}
T {slow and minimum width, the logic samples it through two flops} 90 3790 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 3800 0 0 {name=N71 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 420 3770 0 1 {name=l337 lab=ref_selected}
C {lab_pin.sym} 420 3830 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 380 3800 0 0 {name=l339 lab=en_ref_b}
C {lab_pin.sym} 420 3800 0 1 {name=l340 lab=vss}
T {sized with N70} 490 3790 0 0 0.2 0.2 {}
T {Wire load on every local net} -40 3910 0 0 0.3 0.3 {}
C {capa.sym} 0 4000 0 0 {name=CW1 m=1 value="'wire_cap'"}
C {lab_pin.sym} 0 3970 0 0 {name=l277 lab=want_ref}
C {lab_pin.sym} 0 4030 0 0 {name=l278 lab=vss}
C {capa.sym} 200 4000 0 0 {name=CW2 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 3970 0 0 {name=l279 lab=want_ref_n}
C {lab_pin.sym} 200 4030 0 0 {name=l280 lab=vss}
C {capa.sym} 400 4000 0 0 {name=CW3 m=1 value="'wire_cap'"}
C {lab_pin.sym} 400 3970 0 0 {name=l281 lab=want_dco}
C {lab_pin.sym} 400 4030 0 0 {name=l282 lab=vss}
C {capa.sym} 600 4000 0 0 {name=CW4 m=1 value="'wire_cap'"}
C {lab_pin.sym} 600 3970 0 0 {name=l283 lab=d_ref_p}
C {lab_pin.sym} 600 4030 0 0 {name=l284 lab=vss}
C {capa.sym} 800 4000 0 0 {name=CW5 m=1 value="'wire_cap'"}
C {lab_pin.sym} 800 3970 0 0 {name=l285 lab=d_ref}
C {lab_pin.sym} 800 4030 0 0 {name=l286 lab=vss}
C {capa.sym} 1000 4000 0 0 {name=CW6 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1000 3970 0 0 {name=l287 lab=en_dco}
C {lab_pin.sym} 1000 4030 0 0 {name=l288 lab=vss}
C {capa.sym} 1200 4000 0 0 {name=CW7 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1200 3970 0 0 {name=l289 lab=d_dco_p}
C {lab_pin.sym} 1200 4030 0 0 {name=l290 lab=vss}
C {capa.sym} 1400 4000 0 0 {name=CW8 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1400 3970 0 0 {name=l291 lab=d_dco}
C {lab_pin.sym} 1400 4030 0 0 {name=l292 lab=vss}
C {capa.sym} 1600 4000 0 0 {name=CW9 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1600 3970 0 0 {name=l293 lab=en_ref}
C {lab_pin.sym} 1600 4030 0 0 {name=l294 lab=vss}
C {capa.sym} 1800 4000 0 0 {name=CW10 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1800 3970 0 0 {name=l295 lab=ref_b}
C {lab_pin.sym} 1800 4030 0 0 {name=l296 lab=vss}
C {capa.sym} 2000 4000 0 0 {name=CW11 m=1 value="'wire_cap'"}
C {lab_pin.sym} 2000 3970 0 0 {name=l297 lab=dco_b}
C {lab_pin.sym} 2000 4030 0 0 {name=l298 lab=vss}
C {capa.sym} 2200 4000 0 0 {name=CW12 m=1 value="'wire_cap'"}
C {lab_pin.sym} 2200 3970 0 0 {name=l299 lab=ref_s1}
C {lab_pin.sym} 2200 4030 0 0 {name=l300 lab=vss}
C {capa.sym} 0 4200 0 0 {name=CW13 m=1 value="'wire_cap'"}
C {lab_pin.sym} 0 4170 0 0 {name=l301 lab=ref_s1_b}
C {lab_pin.sym} 0 4230 0 0 {name=l302 lab=vss}
C {capa.sym} 200 4200 0 0 {name=CW14 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 4170 0 0 {name=l303 lab=ref_s2_b}
C {lab_pin.sym} 200 4230 0 0 {name=l304 lab=vss}
C {capa.sym} 400 4200 0 0 {name=CW15 m=1 value="'wire_cap'"}
C {lab_pin.sym} 400 4170 0 0 {name=l305 lab=ref_s2}
C {lab_pin.sym} 400 4230 0 0 {name=l306 lab=vss}
C {capa.sym} 600 4200 0 0 {name=CW16 m=1 value="'wire_cap'"}
C {lab_pin.sym} 600 4170 0 0 {name=l307 lab=en_ref_b}
C {lab_pin.sym} 600 4230 0 0 {name=l308 lab=vss}
C {capa.sym} 800 4200 0 0 {name=CW17 m=1 value="'wire_cap'"}
C {lab_pin.sym} 800 4170 0 0 {name=l309 lab=dco_s1}
C {lab_pin.sym} 800 4230 0 0 {name=l310 lab=vss}
C {capa.sym} 1000 4200 0 0 {name=CW18 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1000 4170 0 0 {name=l311 lab=dco_s1_b}
C {lab_pin.sym} 1000 4230 0 0 {name=l312 lab=vss}
C {capa.sym} 1200 4200 0 0 {name=CW19 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1200 4170 0 0 {name=l313 lab=dco_s2_b}
C {lab_pin.sym} 1200 4230 0 0 {name=l314 lab=vss}
C {capa.sym} 1400 4200 0 0 {name=CW20 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1400 4170 0 0 {name=l315 lab=dco_s2}
C {lab_pin.sym} 1400 4230 0 0 {name=l316 lab=vss}
C {capa.sym} 1600 4200 0 0 {name=CW21 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1600 4170 0 0 {name=l317 lab=en_dco_b}
C {lab_pin.sym} 1600 4230 0 0 {name=l318 lab=vss}
C {capa.sym} 1800 4200 0 0 {name=CW22 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1800 4170 0 0 {name=l319 lab=mux_p_ref}
C {lab_pin.sym} 1800 4230 0 0 {name=l320 lab=vss}
C {capa.sym} 2000 4200 0 0 {name=CW23 m=1 value="'wire_cap'"}
C {lab_pin.sym} 2000 4170 0 0 {name=l321 lab=mux_b}
C {lab_pin.sym} 2000 4230 0 0 {name=l322 lab=vss}
C {capa.sym} 2200 4200 0 0 {name=CW24 m=1 value="'wire_cap'"}
C {lab_pin.sym} 2200 4170 0 0 {name=l323 lab=mux_p_dco}
C {lab_pin.sym} 2200 4230 0 0 {name=l324 lab=vss}
C {capa.sym} 0 4400 0 0 {name=CW25 m=1 value="'wire_cap'"}
C {lab_pin.sym} 0 4370 0 0 {name=l325 lab=mux_n}
C {lab_pin.sym} 0 4430 0 0 {name=l326 lab=vss}
C {capa.sym} 200 4400 0 0 {name=CW26 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 4370 0 0 {name=l327 lab=mux}
C {lab_pin.sym} 200 4430 0 0 {name=l328 lab=vss}
C {capa.sym} 400 4400 0 0 {name=CW27 m=1 value="'wire_cap'"}
C {lab_pin.sym} 400 4370 0 0 {name=l329 lab=drive_b}
C {lab_pin.sym} 400 4430 0 0 {name=l330 lab=vss}
C {capa.sym} 600 4400 0 0 {name=CW28 m=1 value="'wire_cap'"}
C {lab_pin.sym} 600 4370 0 0 {name=l331 lab=clk_out}
C {lab_pin.sym} 600 4430 0 0 {name=l332 lab=vss}
C {capa.sym} 800 4400 0 0 {name=CW29 m=1 value="'wire_cap'"}
C {lab_pin.sym} 800 4370 0 0 {name=l341 lab=ref_selected}
C {lab_pin.sym} 800 4430 0 0 {name=l342 lab=vss}
