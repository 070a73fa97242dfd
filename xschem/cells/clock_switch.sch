v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=rst_n}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=ref}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=dco}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=sel}
C {opin.sym} -400 -80 0 0 {name=p7 lab=clk_out}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=want_ref}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=sel}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {want_ref = not (sel and rst_n)} 90 -10 0 0 0.2 0.2 {}
T {Select request} -40 -90 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 400 0 0 0 {name=N2 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=want_ref}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=rst_n}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {sized with N1} 490 -10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 0 0 0 {name=N3 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=want_ref}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=want_ref_n}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=sel}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {sized with N1} 890 -10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=want_ref_n}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=rst_n}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {sized with N1} 1290 -10 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 0 0 0 {name=N5 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=want_dco}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=want_ref}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {sized with N1} 1690 -10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 0 0 0 {name=N6 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=want_dco}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=want_ref}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {sized with N1} 2090 -10 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 200 0 0 {name=N7 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=d_ref_p}
C {lab_pin.sym} 20 170 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=want_dco}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {reference side waits for en_dco low} 90 190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 200 0 0 {name=N8 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 420 230 0 1 {name=l29 lab=d_ref}
C {lab_pin.sym} 420 170 0 1 {name=l30 lab=d_ref_p}
C {lab_pin.sym} 380 200 0 0 {name=l31 lab=en_dco}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vdd}
T {sized with N7} 490 190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 200 0 0 {name=N9 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=d_ref}
C {lab_pin.sym} 820 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l35 lab=want_dco}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vss}
T {sized with N7} 890 190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 200 0 0 {name=N10 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=d_ref}
C {lab_pin.sym} 1220 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l39 lab=en_dco}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
T {sized with N7} 1290 190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 200 0 0 {name=N11 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1620 230 0 1 {name=l41 lab=d_dco_p}
C {lab_pin.sym} 1620 170 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l43 lab=want_ref}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=vdd}
T {DCO side waits for en_ref low} 1690 190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 200 0 0 {name=N12 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 2020 230 0 1 {name=l45 lab=d_dco}
C {lab_pin.sym} 2020 170 0 1 {name=l46 lab=d_dco_p}
C {lab_pin.sym} 1980 200 0 0 {name=l47 lab=en_ref}
C {lab_pin.sym} 2020 200 0 1 {name=l48 lab=vdd}
T {sized with N11} 2090 190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 400 0 0 {name=N13 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=d_dco}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l51 lab=want_ref}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {sized with N11} 90 390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 400 0 0 {name=N14 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=d_dco}
C {lab_pin.sym} 420 430 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l55 lab=en_ref}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=vss}
T {sized with N11} 490 390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 400 0 0 {name=N15 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 820 430 0 1 {name=l57 lab=ref_ck_b}
C {lab_pin.sym} 820 370 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l59 lab=ref}
C {lab_pin.sym} 820 400 0 1 {name=l60 lab=vdd}
T {reference side clock} 890 390 0 0 0.2 0.2 {}
T {Local clocks} 760 310 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 1200 400 0 0 {name=N16 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1220 370 0 1 {name=l61 lab=ref_ck_b}
C {lab_pin.sym} 1220 430 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l63 lab=ref}
C {lab_pin.sym} 1220 400 0 1 {name=l64 lab=vss}
T {sized with N15} 1290 390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 400 0 0 {name=N17 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1620 430 0 1 {name=l65 lab=ref_ck}
C {lab_pin.sym} 1620 370 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l67 lab=ref_ck_b}
C {lab_pin.sym} 1620 400 0 1 {name=l68 lab=vdd}
T {sized with N15} 1690 390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 400 0 0 {name=N18 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 2020 370 0 1 {name=l69 lab=ref_ck}
C {lab_pin.sym} 2020 430 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l71 lab=ref_ck_b}
C {lab_pin.sym} 2020 400 0 1 {name=l72 lab=vss}
T {sized with N15} 2090 390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 600 0 0 {name=N19 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=dco_ck}
C {lab_pin.sym} 20 570 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l75 lab=dco}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
T {DCO side runs on the inverted DCO, because the stopped ring rests high} 90 590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 600 0 0 {name=N20 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 570 0 1 {name=l77 lab=dco_ck}
C {lab_pin.sym} 420 630 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l79 lab=dco}
C {lab_pin.sym} 420 600 0 1 {name=l80 lab=vss}
T {sized with N19} 490 590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 600 0 0 {name=N21 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 630 0 1 {name=l81 lab=dco_ck_b}
C {lab_pin.sym} 820 570 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l83 lab=dco_ck}
C {lab_pin.sym} 820 600 0 1 {name=l84 lab=vdd}
T {sized with N19} 890 590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 600 0 0 {name=N22 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 570 0 1 {name=l85 lab=dco_ck_b}
C {lab_pin.sym} 1220 630 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l87 lab=dco_ck}
C {lab_pin.sym} 1220 600 0 1 {name=l88 lab=vss}
T {sized with N19} 1290 590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 600 0 0 {name=N23 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1620 630 0 1 {name=l89 lab=dco_b}
C {lab_pin.sym} 1620 570 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l91 lab=dco}
C {lab_pin.sym} 1620 600 0 1 {name=l92 lab=vdd}
T {gate input, apart from the flop clocks} 1690 590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 600 0 0 {name=N24 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 570 0 1 {name=l93 lab=dco_b}
C {lab_pin.sym} 2020 630 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1980 600 0 0 {name=l95 lab=dco}
C {lab_pin.sym} 2020 600 0 1 {name=l96 lab=vss}
T {sized with N23} 2090 590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 800 0 0 {name=N25 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 20 830 0 1 {name=l97 lab=rst}
C {lab_pin.sym} 20 770 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l99 lab=rst_n}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vdd}
T {sized with N23} 90 790 0 0 0.2 0.2 {}
T {DCO-side reset} -40 710 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 400 800 0 0 {name=N26 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 420 770 0 1 {name=l101 lab=rst}
C {lab_pin.sym} 420 830 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l103 lab=rst_n}
C {lab_pin.sym} 420 800 0 1 {name=l104 lab=vss}
T {sized with N23} 490 790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 800 0 0 {name=N27 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 820 830 0 1 {name=l105 lab=clear_out_p}
C {lab_pin.sym} 820 770 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l107 lab=rst_n}
C {lab_pin.sym} 820 800 0 1 {name=l108 lab=vdd}
T {clears en_dco only while dco_b is low, so a running DCO pulse is never cut} 890 790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 800 0 0 {name=N28 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1220 830 0 1 {name=l109 lab=clear_out}
C {lab_pin.sym} 1220 770 0 1 {name=l110 lab=clear_out_p}
C {lab_pin.sym} 1180 800 0 0 {name=l111 lab=dco_b}
C {lab_pin.sym} 1220 800 0 1 {name=l112 lab=vdd}
T {sized with N27} 1290 790 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 800 0 0 {name=N29 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1620 770 0 1 {name=l113 lab=clear_out}
C {lab_pin.sym} 1620 830 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l115 lab=rst_n}
C {lab_pin.sym} 1620 800 0 1 {name=l116 lab=vss}
T {sized with N27} 1690 790 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 800 0 0 {name=N30 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 2020 770 0 1 {name=l117 lab=clear_out}
C {lab_pin.sym} 2020 830 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1980 800 0 0 {name=l119 lab=dco_b}
C {lab_pin.sym} 2020 800 0 1 {name=l120 lab=vss}
T {sized with N27} 2090 790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 1000 0 0 {name=N31 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 20 1030 0 1 {name=l121 lab=clear_out_b}
C {lab_pin.sym} 20 970 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l123 lab=clear_out}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vdd}
T {sized with N27} 90 990 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 1000 0 0 {name=N32 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 420 970 0 1 {name=l125 lab=clear_out_b}
C {lab_pin.sym} 420 1030 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l127 lab=clear_out}
C {lab_pin.sym} 420 1000 0 1 {name=l128 lab=vss}
T {sized with N27} 490 990 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 1000 0 0 {name=N33 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 820 970 0 1 {name=l129 lab=d_ref}
C {lab_pin.sym} 820 1030 0 1 {name=l130 lab=ref1_m}
C {lab_pin.sym} 780 1000 0 0 {name=l131 lab=ref_ck}
C {lab_pin.sym} 820 1000 0 1 {name=l132 lab=vss}
T {master gate} 890 990 0 0 0.2 0.2 {}
T {Synchronisers, falling edge} 760 910 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 1200 1000 0 0 {name=N34 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 1030 0 1 {name=l133 lab=d_ref}
C {lab_pin.sym} 1220 970 0 1 {name=l134 lab=ref1_m}
C {lab_pin.sym} 1180 1000 0 0 {name=l135 lab=ref_ck_b}
C {lab_pin.sym} 1220 1000 0 1 {name=l136 lab=vdd}
T {sized with N33} 1290 990 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 1000 0 0 {name=N35 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1620 1030 0 1 {name=l137 lab=ref1_mb}
C {lab_pin.sym} 1620 970 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l139 lab=ref1_m}
C {lab_pin.sym} 1620 1000 0 1 {name=l140 lab=vdd}
T {sized with N33} 1690 990 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 1000 0 0 {name=N36 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 2020 970 0 1 {name=l141 lab=ref1_mb}
C {lab_pin.sym} 2020 1030 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1980 1000 0 0 {name=l143 lab=ref1_m}
C {lab_pin.sym} 2020 1000 0 1 {name=l144 lab=vss}
T {sized with N33} 2090 990 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 1200 0 0 {name=N37 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 1230 0 1 {name=l145 lab=ref1_mf}
C {lab_pin.sym} 20 1170 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l147 lab=ref1_mb}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=vdd}
T {keeper} 90 1190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 1200 0 0 {name=N38 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 420 1170 0 1 {name=l149 lab=ref1_mf}
C {lab_pin.sym} 420 1230 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l151 lab=ref1_mb}
C {lab_pin.sym} 420 1200 0 1 {name=l152 lab=vss}
T {sized with N37} 490 1190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 1200 0 0 {name=N39 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 820 1170 0 1 {name=l153 lab=ref1_mf}
C {lab_pin.sym} 820 1230 0 1 {name=l154 lab=ref1_m}
C {lab_pin.sym} 780 1200 0 0 {name=l155 lab=ref_ck_b}
C {lab_pin.sym} 820 1200 0 1 {name=l156 lab=vss}
T {sized with N37} 890 1190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 1200 0 0 {name=N40 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 1230 0 1 {name=l157 lab=ref1_mf}
C {lab_pin.sym} 1220 1170 0 1 {name=l158 lab=ref1_m}
C {lab_pin.sym} 1180 1200 0 0 {name=l159 lab=ref_ck}
C {lab_pin.sym} 1220 1200 0 1 {name=l160 lab=vdd}
T {sized with N37} 1290 1190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 1200 0 0 {name=N41 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1620 1170 0 1 {name=l161 lab=ref1_mb}
C {lab_pin.sym} 1620 1230 0 1 {name=l162 lab=ref1_s}
C {lab_pin.sym} 1580 1200 0 0 {name=l163 lab=ref_ck_b}
C {lab_pin.sym} 1620 1200 0 1 {name=l164 lab=vss}
T {slave gate} 1690 1190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 1200 0 0 {name=N42 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2020 1230 0 1 {name=l165 lab=ref1_mb}
C {lab_pin.sym} 2020 1170 0 1 {name=l166 lab=ref1_s}
C {lab_pin.sym} 1980 1200 0 0 {name=l167 lab=ref_ck}
C {lab_pin.sym} 2020 1200 0 1 {name=l168 lab=vdd}
T {sized with N41} 2090 1190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 1400 0 0 {name=N43 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 20 1430 0 1 {name=l169 lab=sync_ref}
C {lab_pin.sym} 20 1370 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l171 lab=ref1_s}
C {lab_pin.sym} 20 1400 0 1 {name=l172 lab=vdd}
T {sized with N41} 90 1390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 1400 0 0 {name=N44 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 420 1370 0 1 {name=l173 lab=sync_ref}
C {lab_pin.sym} 420 1430 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 380 1400 0 0 {name=l175 lab=ref1_s}
C {lab_pin.sym} 420 1400 0 1 {name=l176 lab=vss}
T {sized with N41} 490 1390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 1400 0 0 {name=N45 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 820 1430 0 1 {name=l177 lab=ref1_sf}
C {lab_pin.sym} 820 1370 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 780 1400 0 0 {name=l179 lab=sync_ref}
C {lab_pin.sym} 820 1400 0 1 {name=l180 lab=vdd}
T {keeper} 890 1390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 1400 0 0 {name=N46 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 1370 0 1 {name=l181 lab=ref1_sf}
C {lab_pin.sym} 1220 1430 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l183 lab=sync_ref}
C {lab_pin.sym} 1220 1400 0 1 {name=l184 lab=vss}
T {sized with N45} 1290 1390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 1400 0 0 {name=N47 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1620 1370 0 1 {name=l185 lab=ref1_sf}
C {lab_pin.sym} 1620 1430 0 1 {name=l186 lab=ref1_s}
C {lab_pin.sym} 1580 1400 0 0 {name=l187 lab=ref_ck}
C {lab_pin.sym} 1620 1400 0 1 {name=l188 lab=vss}
T {sized with N45} 1690 1390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 1400 0 0 {name=N48 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2020 1430 0 1 {name=l189 lab=ref1_sf}
C {lab_pin.sym} 2020 1370 0 1 {name=l190 lab=ref1_s}
C {lab_pin.sym} 1980 1400 0 0 {name=l191 lab=ref_ck_b}
C {lab_pin.sym} 2020 1400 0 1 {name=l192 lab=vdd}
T {sized with N45} 2090 1390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 1600 0 0 {name=N49 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 1570 0 1 {name=l193 lab=sync_ref}
C {lab_pin.sym} 20 1630 0 1 {name=l194 lab=ref2_m}
C {lab_pin.sym} -20 1600 0 0 {name=l195 lab=ref_ck}
C {lab_pin.sym} 20 1600 0 1 {name=l196 lab=vss}
T {master gate} 90 1590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 1600 0 0 {name=N50 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 420 1630 0 1 {name=l197 lab=sync_ref}
C {lab_pin.sym} 420 1570 0 1 {name=l198 lab=ref2_m}
C {lab_pin.sym} 380 1600 0 0 {name=l199 lab=ref_ck_b}
C {lab_pin.sym} 420 1600 0 1 {name=l200 lab=vdd}
T {sized with N49} 490 1590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 1600 0 0 {name=N51 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 820 1630 0 1 {name=l201 lab=ref2_mb}
C {lab_pin.sym} 820 1570 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 780 1600 0 0 {name=l203 lab=ref2_m}
C {lab_pin.sym} 820 1600 0 1 {name=l204 lab=vdd}
T {sized with N49} 890 1590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 1600 0 0 {name=N52 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1220 1570 0 1 {name=l205 lab=ref2_mb}
C {lab_pin.sym} 1220 1630 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l207 lab=ref2_m}
C {lab_pin.sym} 1220 1600 0 1 {name=l208 lab=vss}
T {sized with N49} 1290 1590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 1600 0 0 {name=N53 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1620 1630 0 1 {name=l209 lab=ref2_mf}
C {lab_pin.sym} 1620 1570 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 1580 1600 0 0 {name=l211 lab=ref2_mb}
C {lab_pin.sym} 1620 1600 0 1 {name=l212 lab=vdd}
T {keeper} 1690 1590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 1600 0 0 {name=N54 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2020 1570 0 1 {name=l213 lab=ref2_mf}
C {lab_pin.sym} 2020 1630 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1980 1600 0 0 {name=l215 lab=ref2_mb}
C {lab_pin.sym} 2020 1600 0 1 {name=l216 lab=vss}
T {sized with N53} 2090 1590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 1800 0 0 {name=N55 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 1770 0 1 {name=l217 lab=ref2_mf}
C {lab_pin.sym} 20 1830 0 1 {name=l218 lab=ref2_m}
C {lab_pin.sym} -20 1800 0 0 {name=l219 lab=ref_ck_b}
C {lab_pin.sym} 20 1800 0 1 {name=l220 lab=vss}
T {sized with N53} 90 1790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 1800 0 0 {name=N56 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 420 1830 0 1 {name=l221 lab=ref2_mf}
C {lab_pin.sym} 420 1770 0 1 {name=l222 lab=ref2_m}
C {lab_pin.sym} 380 1800 0 0 {name=l223 lab=ref_ck}
C {lab_pin.sym} 420 1800 0 1 {name=l224 lab=vdd}
T {sized with N53} 490 1790 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 1800 0 0 {name=N57 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 820 1770 0 1 {name=l225 lab=ref2_mb}
C {lab_pin.sym} 820 1830 0 1 {name=l226 lab=ref2_s}
C {lab_pin.sym} 780 1800 0 0 {name=l227 lab=ref_ck_b}
C {lab_pin.sym} 820 1800 0 1 {name=l228 lab=vss}
T {slave gate} 890 1790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 1800 0 0 {name=N58 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 1830 0 1 {name=l229 lab=ref2_mb}
C {lab_pin.sym} 1220 1770 0 1 {name=l230 lab=ref2_s}
C {lab_pin.sym} 1180 1800 0 0 {name=l231 lab=ref_ck}
C {lab_pin.sym} 1220 1800 0 1 {name=l232 lab=vdd}
T {sized with N57} 1290 1790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 1800 0 0 {name=N59 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1620 1830 0 1 {name=l233 lab=en_ref}
C {lab_pin.sym} 1620 1770 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 1580 1800 0 0 {name=l235 lab=ref2_s}
C {lab_pin.sym} 1620 1800 0 1 {name=l236 lab=vdd}
T {sized with N57} 1690 1790 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 1800 0 0 {name=N60 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 2020 1770 0 1 {name=l237 lab=en_ref}
C {lab_pin.sym} 2020 1830 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 1980 1800 0 0 {name=l239 lab=ref2_s}
C {lab_pin.sym} 2020 1800 0 1 {name=l240 lab=vss}
T {sized with N57} 2090 1790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 2000 0 0 {name=N61 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 2030 0 1 {name=l241 lab=ref2_sf}
C {lab_pin.sym} 20 1970 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l243 lab=en_ref}
C {lab_pin.sym} 20 2000 0 1 {name=l244 lab=vdd}
T {keeper} 90 1990 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 2000 0 0 {name=N62 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 420 1970 0 1 {name=l245 lab=ref2_sf}
C {lab_pin.sym} 420 2030 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 380 2000 0 0 {name=l247 lab=en_ref}
C {lab_pin.sym} 420 2000 0 1 {name=l248 lab=vss}
T {sized with N61} 490 1990 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 2000 0 0 {name=N63 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 820 1970 0 1 {name=l249 lab=ref2_sf}
C {lab_pin.sym} 820 2030 0 1 {name=l250 lab=ref2_s}
C {lab_pin.sym} 780 2000 0 0 {name=l251 lab=ref_ck}
C {lab_pin.sym} 820 2000 0 1 {name=l252 lab=vss}
T {sized with N61} 890 1990 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 2000 0 0 {name=N64 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 2030 0 1 {name=l253 lab=ref2_sf}
C {lab_pin.sym} 1220 1970 0 1 {name=l254 lab=ref2_s}
C {lab_pin.sym} 1180 2000 0 0 {name=l255 lab=ref_ck_b}
C {lab_pin.sym} 1220 2000 0 1 {name=l256 lab=vdd}
T {sized with N61} 1290 1990 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 2000 0 0 {name=N65 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1620 1970 0 1 {name=l257 lab=d_dco}
C {lab_pin.sym} 1620 2030 0 1 {name=l258 lab=dco1_m}
C {lab_pin.sym} 1580 2000 0 0 {name=l259 lab=dco_ck}
C {lab_pin.sym} 1620 2000 0 1 {name=l260 lab=vss}
T {master gate} 1690 1990 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 2000 0 0 {name=N66 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2020 2030 0 1 {name=l261 lab=d_dco}
C {lab_pin.sym} 2020 1970 0 1 {name=l262 lab=dco1_m}
C {lab_pin.sym} 1980 2000 0 0 {name=l263 lab=dco_ck_b}
C {lab_pin.sym} 2020 2000 0 1 {name=l264 lab=vdd}
T {sized with N65} 2090 1990 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 2200 0 0 {name=N67 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 20 2230 0 1 {name=l265 lab=dco1_mb}
C {lab_pin.sym} 20 2170 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l267 lab=dco1_m}
C {lab_pin.sym} 20 2200 0 1 {name=l268 lab=vdd}
T {clear holds the master at d = 0} 90 2190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 2200 0 0 {name=N68 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 420 2230 0 1 {name=l269 lab=dco1_mb}
C {lab_pin.sym} 420 2170 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 380 2200 0 0 {name=l271 lab=rst_n}
C {lab_pin.sym} 420 2200 0 1 {name=l272 lab=vdd}
T {sized with N67} 490 2190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 2200 0 0 {name=N69 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 820 2170 0 1 {name=l273 lab=dco1_mb}
C {lab_pin.sym} 820 2230 0 1 {name=l274 lab=dco1_mb_n}
C {lab_pin.sym} 780 2200 0 0 {name=l275 lab=dco1_m}
C {lab_pin.sym} 820 2200 0 1 {name=l276 lab=vss}
T {sized with N67} 890 2190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 2200 0 0 {name=N70 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1220 2170 0 1 {name=l277 lab=dco1_mb_n}
C {lab_pin.sym} 1220 2230 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 1180 2200 0 0 {name=l279 lab=rst_n}
C {lab_pin.sym} 1220 2200 0 1 {name=l280 lab=vss}
T {sized with N67} 1290 2190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 2200 0 0 {name=N71 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1620 2230 0 1 {name=l281 lab=dco1_mf}
C {lab_pin.sym} 1620 2170 0 1 {name=l282 lab=vdd}
C {lab_pin.sym} 1580 2200 0 0 {name=l283 lab=dco1_mb}
C {lab_pin.sym} 1620 2200 0 1 {name=l284 lab=vdd}
T {keeper} 1690 2190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 2200 0 0 {name=N72 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2020 2170 0 1 {name=l285 lab=dco1_mf}
C {lab_pin.sym} 2020 2230 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 1980 2200 0 0 {name=l287 lab=dco1_mb}
C {lab_pin.sym} 2020 2200 0 1 {name=l288 lab=vss}
T {sized with N71} 2090 2190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 2400 0 0 {name=N73 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 2370 0 1 {name=l289 lab=dco1_mf}
C {lab_pin.sym} 20 2430 0 1 {name=l290 lab=dco1_m}
C {lab_pin.sym} -20 2400 0 0 {name=l291 lab=dco_ck_b}
C {lab_pin.sym} 20 2400 0 1 {name=l292 lab=vss}
T {sized with N71} 90 2390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 2400 0 0 {name=N74 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 420 2430 0 1 {name=l293 lab=dco1_mf}
C {lab_pin.sym} 420 2370 0 1 {name=l294 lab=dco1_m}
C {lab_pin.sym} 380 2400 0 0 {name=l295 lab=dco_ck}
C {lab_pin.sym} 420 2400 0 1 {name=l296 lab=vdd}
T {sized with N71} 490 2390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 2400 0 0 {name=N75 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 820 2370 0 1 {name=l297 lab=dco1_mb}
C {lab_pin.sym} 820 2430 0 1 {name=l298 lab=dco1_s}
C {lab_pin.sym} 780 2400 0 0 {name=l299 lab=dco_ck_b}
C {lab_pin.sym} 820 2400 0 1 {name=l300 lab=vss}
T {slave gate} 890 2390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 2400 0 0 {name=N76 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 2430 0 1 {name=l301 lab=dco1_mb}
C {lab_pin.sym} 1220 2370 0 1 {name=l302 lab=dco1_s}
C {lab_pin.sym} 1180 2400 0 0 {name=l303 lab=dco_ck}
C {lab_pin.sym} 1220 2400 0 1 {name=l304 lab=vdd}
T {sized with N75} 1290 2390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 2400 0 0 {name=N77 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1620 2430 0 1 {name=l305 lab=sync_dco_p}
C {lab_pin.sym} 1620 2370 0 1 {name=l306 lab=vdd}
C {lab_pin.sym} 1580 2400 0 0 {name=l307 lab=dco1_s}
C {lab_pin.sym} 1620 2400 0 1 {name=l308 lab=vdd}
T {clear forces q low at once} 1690 2390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 2400 0 0 {name=N78 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 2020 2430 0 1 {name=l309 lab=sync_dco}
C {lab_pin.sym} 2020 2370 0 1 {name=l310 lab=sync_dco_p}
C {lab_pin.sym} 1980 2400 0 0 {name=l311 lab=rst}
C {lab_pin.sym} 2020 2400 0 1 {name=l312 lab=vdd}
T {sized with N77} 2090 2390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 2600 0 0 {name=N79 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 20 2570 0 1 {name=l313 lab=sync_dco}
C {lab_pin.sym} 20 2630 0 1 {name=l314 lab=vss}
C {lab_pin.sym} -20 2600 0 0 {name=l315 lab=dco1_s}
C {lab_pin.sym} 20 2600 0 1 {name=l316 lab=vss}
T {sized with N77} 90 2590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 2600 0 0 {name=N80 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 420 2570 0 1 {name=l317 lab=sync_dco}
C {lab_pin.sym} 420 2630 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 380 2600 0 0 {name=l319 lab=rst}
C {lab_pin.sym} 420 2600 0 1 {name=l320 lab=vss}
T {sized with N77} 490 2590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 2600 0 0 {name=N81 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 820 2630 0 1 {name=l321 lab=dco1_sf}
C {lab_pin.sym} 820 2570 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 780 2600 0 0 {name=l323 lab=sync_dco}
C {lab_pin.sym} 820 2600 0 1 {name=l324 lab=vdd}
T {keeper} 890 2590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 2600 0 0 {name=N82 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 2570 0 1 {name=l325 lab=dco1_sf}
C {lab_pin.sym} 1220 2630 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 1180 2600 0 0 {name=l327 lab=sync_dco}
C {lab_pin.sym} 1220 2600 0 1 {name=l328 lab=vss}
T {sized with N81} 1290 2590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 2600 0 0 {name=N83 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1620 2570 0 1 {name=l329 lab=dco1_sf}
C {lab_pin.sym} 1620 2630 0 1 {name=l330 lab=dco1_s}
C {lab_pin.sym} 1580 2600 0 0 {name=l331 lab=dco_ck}
C {lab_pin.sym} 1620 2600 0 1 {name=l332 lab=vss}
T {sized with N81} 1690 2590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 2600 0 0 {name=N84 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2020 2630 0 1 {name=l333 lab=dco1_sf}
C {lab_pin.sym} 2020 2570 0 1 {name=l334 lab=dco1_s}
C {lab_pin.sym} 1980 2600 0 0 {name=l335 lab=dco_ck_b}
C {lab_pin.sym} 2020 2600 0 1 {name=l336 lab=vdd}
T {sized with N81} 2090 2590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 2800 0 0 {name=N85 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 2770 0 1 {name=l337 lab=sync_dco}
C {lab_pin.sym} 20 2830 0 1 {name=l338 lab=dco2_m}
C {lab_pin.sym} -20 2800 0 0 {name=l339 lab=dco_ck}
C {lab_pin.sym} 20 2800 0 1 {name=l340 lab=vss}
T {master gate} 90 2790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 2800 0 0 {name=N86 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 420 2830 0 1 {name=l341 lab=sync_dco}
C {lab_pin.sym} 420 2770 0 1 {name=l342 lab=dco2_m}
C {lab_pin.sym} 380 2800 0 0 {name=l343 lab=dco_ck_b}
C {lab_pin.sym} 420 2800 0 1 {name=l344 lab=vdd}
T {sized with N85} 490 2790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 2800 0 0 {name=N87 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 820 2830 0 1 {name=l345 lab=dco2_mb}
C {lab_pin.sym} 820 2770 0 1 {name=l346 lab=vdd}
C {lab_pin.sym} 780 2800 0 0 {name=l347 lab=dco2_m}
C {lab_pin.sym} 820 2800 0 1 {name=l348 lab=vdd}
T {clear holds the master at d = 0} 890 2790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 2800 0 0 {name=N88 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1220 2830 0 1 {name=l349 lab=dco2_mb}
C {lab_pin.sym} 1220 2770 0 1 {name=l350 lab=vdd}
C {lab_pin.sym} 1180 2800 0 0 {name=l351 lab=clear_out_b}
C {lab_pin.sym} 1220 2800 0 1 {name=l352 lab=vdd}
T {sized with N87} 1290 2790 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 2800 0 0 {name=N89 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1620 2770 0 1 {name=l353 lab=dco2_mb}
C {lab_pin.sym} 1620 2830 0 1 {name=l354 lab=dco2_mb_n}
C {lab_pin.sym} 1580 2800 0 0 {name=l355 lab=dco2_m}
C {lab_pin.sym} 1620 2800 0 1 {name=l356 lab=vss}
T {sized with N87} 1690 2790 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 2800 0 0 {name=N90 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 2020 2770 0 1 {name=l357 lab=dco2_mb_n}
C {lab_pin.sym} 2020 2830 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 1980 2800 0 0 {name=l359 lab=clear_out_b}
C {lab_pin.sym} 2020 2800 0 1 {name=l360 lab=vss}
T {sized with N87} 2090 2790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 3000 0 0 {name=N91 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 3030 0 1 {name=l361 lab=dco2_mf}
C {lab_pin.sym} 20 2970 0 1 {name=l362 lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l363 lab=dco2_mb}
C {lab_pin.sym} 20 3000 0 1 {name=l364 lab=vdd}
T {keeper} 90 2990 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 3000 0 0 {name=N92 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 420 2970 0 1 {name=l365 lab=dco2_mf}
C {lab_pin.sym} 420 3030 0 1 {name=l366 lab=vss}
C {lab_pin.sym} 380 3000 0 0 {name=l367 lab=dco2_mb}
C {lab_pin.sym} 420 3000 0 1 {name=l368 lab=vss}
T {sized with N91} 490 2990 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 3000 0 0 {name=N93 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 820 2970 0 1 {name=l369 lab=dco2_mf}
C {lab_pin.sym} 820 3030 0 1 {name=l370 lab=dco2_m}
C {lab_pin.sym} 780 3000 0 0 {name=l371 lab=dco_ck_b}
C {lab_pin.sym} 820 3000 0 1 {name=l372 lab=vss}
T {sized with N91} 890 2990 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1200 3000 0 0 {name=N94 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 3030 0 1 {name=l373 lab=dco2_mf}
C {lab_pin.sym} 1220 2970 0 1 {name=l374 lab=dco2_m}
C {lab_pin.sym} 1180 3000 0 0 {name=l375 lab=dco_ck}
C {lab_pin.sym} 1220 3000 0 1 {name=l376 lab=vdd}
T {sized with N91} 1290 2990 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 3000 0 0 {name=N95 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1620 2970 0 1 {name=l377 lab=dco2_mb}
C {lab_pin.sym} 1620 3030 0 1 {name=l378 lab=dco2_s}
C {lab_pin.sym} 1580 3000 0 0 {name=l379 lab=dco_ck_b}
C {lab_pin.sym} 1620 3000 0 1 {name=l380 lab=vss}
T {slave gate} 1690 2990 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 3000 0 0 {name=N96 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2020 3030 0 1 {name=l381 lab=dco2_mb}
C {lab_pin.sym} 2020 2970 0 1 {name=l382 lab=dco2_s}
C {lab_pin.sym} 1980 3000 0 0 {name=l383 lab=dco_ck}
C {lab_pin.sym} 2020 3000 0 1 {name=l384 lab=vdd}
T {sized with N95} 2090 2990 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 3200 0 0 {name=N97 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 20 3230 0 1 {name=l385 lab=en_dco_p}
C {lab_pin.sym} 20 3170 0 1 {name=l386 lab=vdd}
C {lab_pin.sym} -20 3200 0 0 {name=l387 lab=dco2_s}
C {lab_pin.sym} 20 3200 0 1 {name=l388 lab=vdd}
T {clear forces q low at once} 90 3190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 3200 0 0 {name=N98 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 420 3230 0 1 {name=l389 lab=en_dco}
C {lab_pin.sym} 420 3170 0 1 {name=l390 lab=en_dco_p}
C {lab_pin.sym} 380 3200 0 0 {name=l391 lab=clear_out}
C {lab_pin.sym} 420 3200 0 1 {name=l392 lab=vdd}
T {sized with N97} 490 3190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 3200 0 0 {name=N99 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 820 3170 0 1 {name=l393 lab=en_dco}
C {lab_pin.sym} 820 3230 0 1 {name=l394 lab=vss}
C {lab_pin.sym} 780 3200 0 0 {name=l395 lab=dco2_s}
C {lab_pin.sym} 820 3200 0 1 {name=l396 lab=vss}
T {sized with N97} 890 3190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 3200 0 0 {name=N100 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1220 3170 0 1 {name=l397 lab=en_dco}
C {lab_pin.sym} 1220 3230 0 1 {name=l398 lab=vss}
C {lab_pin.sym} 1180 3200 0 0 {name=l399 lab=clear_out}
C {lab_pin.sym} 1220 3200 0 1 {name=l400 lab=vss}
T {sized with N97} 1290 3190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 3200 0 0 {name=N101 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1620 3230 0 1 {name=l401 lab=dco2_sf}
C {lab_pin.sym} 1620 3170 0 1 {name=l402 lab=vdd}
C {lab_pin.sym} 1580 3200 0 0 {name=l403 lab=en_dco}
C {lab_pin.sym} 1620 3200 0 1 {name=l404 lab=vdd}
T {keeper} 1690 3190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 3200 0 0 {name=N102 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 2020 3170 0 1 {name=l405 lab=dco2_sf}
C {lab_pin.sym} 2020 3230 0 1 {name=l406 lab=vss}
C {lab_pin.sym} 1980 3200 0 0 {name=l407 lab=en_dco}
C {lab_pin.sym} 2020 3200 0 1 {name=l408 lab=vss}
T {sized with N101} 2090 3190 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 3400 0 0 {name=N103 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 3370 0 1 {name=l409 lab=dco2_sf}
C {lab_pin.sym} 20 3430 0 1 {name=l410 lab=dco2_s}
C {lab_pin.sym} -20 3400 0 0 {name=l411 lab=dco_ck}
C {lab_pin.sym} 20 3400 0 1 {name=l412 lab=vss}
T {sized with N101} 90 3390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 3400 0 0 {name=N104 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 420 3430 0 1 {name=l413 lab=dco2_sf}
C {lab_pin.sym} 420 3370 0 1 {name=l414 lab=dco2_s}
C {lab_pin.sym} 380 3400 0 0 {name=l415 lab=dco_ck_b}
C {lab_pin.sym} 420 3400 0 1 {name=l416 lab=vdd}
T {sized with N101} 490 3390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 3400 0 0 {name=N105 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 3430 0 1 {name=l417 lab=gate_ref}
C {lab_pin.sym} 820 3370 0 1 {name=l418 lab=vdd}
C {lab_pin.sym} 780 3400 0 0 {name=l419 lab=ref}
C {lab_pin.sym} 820 3400 0 1 {name=l420 lab=vdd}
T {clock gates} 890 3390 0 0 0.2 0.2 {}
T {Gating and output driver} 760 3310 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 1200 3400 0 0 {name=N106 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 3430 0 1 {name=l421 lab=gate_ref}
C {lab_pin.sym} 1220 3370 0 1 {name=l422 lab=vdd}
C {lab_pin.sym} 1180 3400 0 0 {name=l423 lab=en_ref}
C {lab_pin.sym} 1220 3400 0 1 {name=l424 lab=vdd}
T {sized with N105} 1290 3390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1600 3400 0 0 {name=N107 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1620 3370 0 1 {name=l425 lab=gate_ref}
C {lab_pin.sym} 1620 3430 0 1 {name=l426 lab=gate_ref_n}
C {lab_pin.sym} 1580 3400 0 0 {name=l427 lab=ref}
C {lab_pin.sym} 1620 3400 0 1 {name=l428 lab=vss}
T {sized with N105} 1690 3390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 3400 0 0 {name=N108 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 3370 0 1 {name=l429 lab=gate_ref_n}
C {lab_pin.sym} 2020 3430 0 1 {name=l430 lab=vss}
C {lab_pin.sym} 1980 3400 0 0 {name=l431 lab=en_ref}
C {lab_pin.sym} 2020 3400 0 1 {name=l432 lab=vss}
T {sized with N105} 2090 3390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 3600 0 0 {name=N109 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 3630 0 1 {name=l433 lab=gate_dco}
C {lab_pin.sym} 20 3570 0 1 {name=l434 lab=vdd}
C {lab_pin.sym} -20 3600 0 0 {name=l435 lab=dco_b}
C {lab_pin.sym} 20 3600 0 1 {name=l436 lab=vdd}
T {sized with N105} 90 3590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 3600 0 0 {name=N110 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 3630 0 1 {name=l437 lab=gate_dco}
C {lab_pin.sym} 420 3570 0 1 {name=l438 lab=vdd}
C {lab_pin.sym} 380 3600 0 0 {name=l439 lab=en_dco}
C {lab_pin.sym} 420 3600 0 1 {name=l440 lab=vdd}
T {sized with N105} 490 3590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 3600 0 0 {name=N111 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 3570 0 1 {name=l441 lab=gate_dco}
C {lab_pin.sym} 820 3630 0 1 {name=l442 lab=gate_dco_n}
C {lab_pin.sym} 780 3600 0 0 {name=l443 lab=dco_b}
C {lab_pin.sym} 820 3600 0 1 {name=l444 lab=vss}
T {sized with N105} 890 3590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 3600 0 0 {name=N112 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 3570 0 1 {name=l445 lab=gate_dco_n}
C {lab_pin.sym} 1220 3630 0 1 {name=l446 lab=vss}
C {lab_pin.sym} 1180 3600 0 0 {name=l447 lab=en_dco}
C {lab_pin.sym} 1220 3600 0 1 {name=l448 lab=vss}
T {sized with N105} 1290 3590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 3600 0 0 {name=N113 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1620 3630 0 1 {name=l449 lab=mux}
C {lab_pin.sym} 1620 3570 0 1 {name=l450 lab=vdd}
C {lab_pin.sym} 1580 3600 0 0 {name=l451 lab=gate_ref}
C {lab_pin.sym} 1620 3600 0 1 {name=l452 lab=vdd}
T {sized with N105} 1690 3590 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2000 3600 0 0 {name=N114 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 2020 3630 0 1 {name=l453 lab=mux}
C {lab_pin.sym} 2020 3570 0 1 {name=l454 lab=vdd}
C {lab_pin.sym} 1980 3600 0 0 {name=l455 lab=gate_dco}
C {lab_pin.sym} 2020 3600 0 1 {name=l456 lab=vdd}
T {sized with N105} 2090 3590 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 3800 0 0 {name=N115 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 3770 0 1 {name=l457 lab=mux}
C {lab_pin.sym} 20 3830 0 1 {name=l458 lab=mux_n}
C {lab_pin.sym} -20 3800 0 0 {name=l459 lab=gate_ref}
C {lab_pin.sym} 20 3800 0 1 {name=l460 lab=vss}
T {sized with N105} 90 3790 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 3800 0 0 {name=N116 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 420 3770 0 1 {name=l461 lab=mux_n}
C {lab_pin.sym} 420 3830 0 1 {name=l462 lab=vss}
C {lab_pin.sym} 380 3800 0 0 {name=l463 lab=gate_dco}
C {lab_pin.sym} 420 3800 0 1 {name=l464 lab=vss}
T {sized with N105} 490 3790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 3800 0 0 {name=N117 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 820 3830 0 1 {name=l465 lab=mux_b}
C {lab_pin.sym} 820 3770 0 1 {name=l466 lab=vdd}
C {lab_pin.sym} 780 3800 0 0 {name=l467 lab=mux}
C {lab_pin.sym} 820 3800 0 1 {name=l468 lab=vdd}
T {pre-driver, fan-out four} 890 3790 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 3800 0 0 {name=N118 model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1220 3770 0 1 {name=l469 lab=mux_b}
C {lab_pin.sym} 1220 3830 0 1 {name=l470 lab=vss}
C {lab_pin.sym} 1180 3800 0 0 {name=l471 lab=mux}
C {lab_pin.sym} 1220 3800 0 1 {name=l472 lab=vss}
T {sized with N117} 1290 3790 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 3800 0 0 {name=N119 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 1620 3830 0 1 {name=l473 lab=clk_out}
C {lab_pin.sym} 1620 3770 0 1 {name=l474 lab=vdd}
C {lab_pin.sym} 1580 3800 0 0 {name=l475 lab=mux_b}
C {lab_pin.sym} 1620 3800 0 1 {name=l476 lab=vdd}
T {48 and 40 fins: 100 fF at 4 GHz with equal edges} 1690 3790 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 3800 0 0 {name=N120 model=nmos_lvt nfin=40 l=20n}
C {lab_pin.sym} 2020 3770 0 1 {name=l477 lab=clk_out}
C {lab_pin.sym} 2020 3830 0 1 {name=l478 lab=vss}
C {lab_pin.sym} 1980 3800 0 0 {name=l479 lab=mux_b}
C {lab_pin.sym} 2020 3800 0 1 {name=l480 lab=vss}
T {sized with N119} 2090 3790 0 0 0.2 0.2 {}
C {capa.sym} 0 4200 0 0 {name=CW1 m=1 value="'wire_cap'"}
C {lab_pin.sym} 0 4170 0 0 {name=l481 lab=want_ref}
C {lab_pin.sym} 0 4230 0 0 {name=l482 lab=vss}
C {capa.sym} 200 4200 0 0 {name=CW2 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 4170 0 0 {name=l483 lab=want_dco}
C {lab_pin.sym} 200 4230 0 0 {name=l484 lab=vss}
C {capa.sym} 400 4200 0 0 {name=CW3 m=1 value="'wire_cap'"}
C {lab_pin.sym} 400 4170 0 0 {name=l485 lab=d_ref}
C {lab_pin.sym} 400 4230 0 0 {name=l486 lab=vss}
C {capa.sym} 600 4200 0 0 {name=CW4 m=1 value="'wire_cap'"}
C {lab_pin.sym} 600 4170 0 0 {name=l487 lab=d_dco}
C {lab_pin.sym} 600 4230 0 0 {name=l488 lab=vss}
C {capa.sym} 800 4200 0 0 {name=CW5 m=1 value="'wire_cap'"}
C {lab_pin.sym} 800 4170 0 0 {name=l489 lab=en_ref}
C {lab_pin.sym} 800 4230 0 0 {name=l490 lab=vss}
C {capa.sym} 1000 4200 0 0 {name=CW6 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1000 4170 0 0 {name=l491 lab=en_dco}
C {lab_pin.sym} 1000 4230 0 0 {name=l492 lab=vss}
C {capa.sym} 1200 4200 0 0 {name=CW7 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1200 4170 0 0 {name=l493 lab=rst}
C {lab_pin.sym} 1200 4230 0 0 {name=l494 lab=vss}
C {capa.sym} 1400 4200 0 0 {name=CW8 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1400 4170 0 0 {name=l495 lab=clear_out}
C {lab_pin.sym} 1400 4230 0 0 {name=l496 lab=vss}
C {capa.sym} 1600 4200 0 0 {name=CW9 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1600 4170 0 0 {name=l497 lab=clear_out_b}
C {lab_pin.sym} 1600 4230 0 0 {name=l498 lab=vss}
C {capa.sym} 1800 4200 0 0 {name=CW10 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1800 4170 0 0 {name=l499 lab=ref_ck_b}
C {lab_pin.sym} 1800 4230 0 0 {name=l500 lab=vss}
C {capa.sym} 2000 4200 0 0 {name=CW11 m=1 value="'wire_cap'"}
C {lab_pin.sym} 2000 4170 0 0 {name=l501 lab=ref_ck}
C {lab_pin.sym} 2000 4230 0 0 {name=l502 lab=vss}
C {capa.sym} 2200 4200 0 0 {name=CW12 m=1 value="'wire_cap'"}
C {lab_pin.sym} 2200 4170 0 0 {name=l503 lab=dco_ck_b}
C {lab_pin.sym} 2200 4230 0 0 {name=l504 lab=vss}
C {capa.sym} 0 4400 0 0 {name=CW13 m=1 value="'wire_cap'"}
C {lab_pin.sym} 0 4370 0 0 {name=l505 lab=dco_ck}
C {lab_pin.sym} 0 4430 0 0 {name=l506 lab=vss}
C {capa.sym} 200 4400 0 0 {name=CW14 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 4370 0 0 {name=l507 lab=dco_b}
C {lab_pin.sym} 200 4430 0 0 {name=l508 lab=vss}
C {capa.sym} 400 4400 0 0 {name=CW15 m=1 value="'wire_cap'"}
C {lab_pin.sym} 400 4370 0 0 {name=l509 lab=sync_ref}
C {lab_pin.sym} 400 4430 0 0 {name=l510 lab=vss}
C {capa.sym} 600 4400 0 0 {name=CW16 m=1 value="'wire_cap'"}
C {lab_pin.sym} 600 4370 0 0 {name=l511 lab=sync_dco}
C {lab_pin.sym} 600 4430 0 0 {name=l512 lab=vss}
C {capa.sym} 800 4400 0 0 {name=CW17 m=1 value="'wire_cap'"}
C {lab_pin.sym} 800 4370 0 0 {name=l513 lab=gate_ref}
C {lab_pin.sym} 800 4430 0 0 {name=l514 lab=vss}
C {capa.sym} 1000 4400 0 0 {name=CW18 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1000 4370 0 0 {name=l515 lab=gate_dco}
C {lab_pin.sym} 1000 4430 0 0 {name=l516 lab=vss}
C {capa.sym} 1200 4400 0 0 {name=CW19 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1200 4370 0 0 {name=l517 lab=mux}
C {lab_pin.sym} 1200 4430 0 0 {name=l518 lab=vss}
C {capa.sym} 1400 4400 0 0 {name=CW20 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1400 4370 0 0 {name=l519 lab=mux_b}
C {lab_pin.sym} 1400 4430 0 0 {name=l520 lab=vss}
C {capa.sym} 1600 4400 0 0 {name=CW21 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1600 4370 0 0 {name=l521 lab=clk_out}
C {lab_pin.sym} 1600 4430 0 0 {name=l522 lab=vss}
C {capa.sym} 1800 4400 0 0 {name=CW22 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1800 4370 0 0 {name=l523 lab=want_ref_n}
C {lab_pin.sym} 1800 4430 0 0 {name=l524 lab=vss}
C {capa.sym} 2000 4400 0 0 {name=CW23 m=1 value="'wire_cap'"}
C {lab_pin.sym} 2000 4370 0 0 {name=l525 lab=d_ref_p}
C {lab_pin.sym} 2000 4430 0 0 {name=l526 lab=vss}
C {capa.sym} 2200 4400 0 0 {name=CW24 m=1 value="'wire_cap'"}
C {lab_pin.sym} 2200 4370 0 0 {name=l527 lab=d_dco_p}
C {lab_pin.sym} 2200 4430 0 0 {name=l528 lab=vss}
C {capa.sym} 0 4600 0 0 {name=CW25 m=1 value="'wire_cap'"}
C {lab_pin.sym} 0 4570 0 0 {name=l529 lab=clear_out_p}
C {lab_pin.sym} 0 4630 0 0 {name=l530 lab=vss}
C {capa.sym} 200 4600 0 0 {name=CW26 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 4570 0 0 {name=l531 lab=ref1_m}
C {lab_pin.sym} 200 4630 0 0 {name=l532 lab=vss}
C {capa.sym} 400 4600 0 0 {name=CW27 m=1 value="'wire_cap'"}
C {lab_pin.sym} 400 4570 0 0 {name=l533 lab=ref1_mb}
C {lab_pin.sym} 400 4630 0 0 {name=l534 lab=vss}
C {capa.sym} 600 4600 0 0 {name=CW28 m=1 value="'wire_cap'"}
C {lab_pin.sym} 600 4570 0 0 {name=l535 lab=ref1_mf}
C {lab_pin.sym} 600 4630 0 0 {name=l536 lab=vss}
C {capa.sym} 800 4600 0 0 {name=CW29 m=1 value="'wire_cap'"}
C {lab_pin.sym} 800 4570 0 0 {name=l537 lab=ref1_s}
C {lab_pin.sym} 800 4630 0 0 {name=l538 lab=vss}
C {capa.sym} 1000 4600 0 0 {name=CW30 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1000 4570 0 0 {name=l539 lab=ref1_sf}
C {lab_pin.sym} 1000 4630 0 0 {name=l540 lab=vss}
C {capa.sym} 1200 4600 0 0 {name=CW31 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1200 4570 0 0 {name=l541 lab=ref2_m}
C {lab_pin.sym} 1200 4630 0 0 {name=l542 lab=vss}
C {capa.sym} 1400 4600 0 0 {name=CW32 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1400 4570 0 0 {name=l543 lab=ref2_mb}
C {lab_pin.sym} 1400 4630 0 0 {name=l544 lab=vss}
C {capa.sym} 1600 4600 0 0 {name=CW33 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1600 4570 0 0 {name=l545 lab=ref2_mf}
C {lab_pin.sym} 1600 4630 0 0 {name=l546 lab=vss}
C {capa.sym} 1800 4600 0 0 {name=CW34 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1800 4570 0 0 {name=l547 lab=ref2_s}
C {lab_pin.sym} 1800 4630 0 0 {name=l548 lab=vss}
C {capa.sym} 2000 4600 0 0 {name=CW35 m=1 value="'wire_cap'"}
C {lab_pin.sym} 2000 4570 0 0 {name=l549 lab=ref2_sf}
C {lab_pin.sym} 2000 4630 0 0 {name=l550 lab=vss}
C {capa.sym} 2200 4600 0 0 {name=CW36 m=1 value="'wire_cap'"}
C {lab_pin.sym} 2200 4570 0 0 {name=l551 lab=dco1_m}
C {lab_pin.sym} 2200 4630 0 0 {name=l552 lab=vss}
C {capa.sym} 0 4800 0 0 {name=CW37 m=1 value="'wire_cap'"}
C {lab_pin.sym} 0 4770 0 0 {name=l553 lab=dco1_mb}
C {lab_pin.sym} 0 4830 0 0 {name=l554 lab=vss}
C {capa.sym} 200 4800 0 0 {name=CW38 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 4770 0 0 {name=l555 lab=dco1_mf}
C {lab_pin.sym} 200 4830 0 0 {name=l556 lab=vss}
C {capa.sym} 400 4800 0 0 {name=CW39 m=1 value="'wire_cap'"}
C {lab_pin.sym} 400 4770 0 0 {name=l557 lab=dco1_s}
C {lab_pin.sym} 400 4830 0 0 {name=l558 lab=vss}
C {capa.sym} 600 4800 0 0 {name=CW40 m=1 value="'wire_cap'"}
C {lab_pin.sym} 600 4770 0 0 {name=l559 lab=dco1_sf}
C {lab_pin.sym} 600 4830 0 0 {name=l560 lab=vss}
C {capa.sym} 800 4800 0 0 {name=CW41 m=1 value="'wire_cap'"}
C {lab_pin.sym} 800 4770 0 0 {name=l561 lab=dco1_mb_n}
C {lab_pin.sym} 800 4830 0 0 {name=l562 lab=vss}
C {capa.sym} 1000 4800 0 0 {name=CW42 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1000 4770 0 0 {name=l563 lab=sync_dco_p}
C {lab_pin.sym} 1000 4830 0 0 {name=l564 lab=vss}
C {capa.sym} 1200 4800 0 0 {name=CW43 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1200 4770 0 0 {name=l565 lab=dco2_m}
C {lab_pin.sym} 1200 4830 0 0 {name=l566 lab=vss}
C {capa.sym} 1400 4800 0 0 {name=CW44 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1400 4770 0 0 {name=l567 lab=dco2_mb}
C {lab_pin.sym} 1400 4830 0 0 {name=l568 lab=vss}
C {capa.sym} 1600 4800 0 0 {name=CW45 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1600 4770 0 0 {name=l569 lab=dco2_mf}
C {lab_pin.sym} 1600 4830 0 0 {name=l570 lab=vss}
C {capa.sym} 1800 4800 0 0 {name=CW46 m=1 value="'wire_cap'"}
C {lab_pin.sym} 1800 4770 0 0 {name=l571 lab=dco2_s}
C {lab_pin.sym} 1800 4830 0 0 {name=l572 lab=vss}
C {capa.sym} 2000 4800 0 0 {name=CW47 m=1 value="'wire_cap'"}
C {lab_pin.sym} 2000 4770 0 0 {name=l573 lab=dco2_sf}
C {lab_pin.sym} 2000 4830 0 0 {name=l574 lab=vss}
C {capa.sym} 2200 4800 0 0 {name=CW48 m=1 value="'wire_cap'"}
C {lab_pin.sym} 2200 4770 0 0 {name=l575 lab=dco2_mb_n}
C {lab_pin.sym} 2200 4830 0 0 {name=l576 lab=vss}
C {capa.sym} 0 5000 0 0 {name=CW49 m=1 value="'wire_cap'"}
C {lab_pin.sym} 0 4970 0 0 {name=l577 lab=en_dco_p}
C {lab_pin.sym} 0 5030 0 0 {name=l578 lab=vss}
C {capa.sym} 200 5000 0 0 {name=CW50 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 4970 0 0 {name=l579 lab=gate_ref_n}
C {lab_pin.sym} 200 5030 0 0 {name=l580 lab=vss}
C {capa.sym} 400 5000 0 0 {name=CW51 m=1 value="'wire_cap'"}
C {lab_pin.sym} 400 4970 0 0 {name=l581 lab=gate_dco_n}
C {lab_pin.sym} 400 5030 0 0 {name=l582 lab=vss}
C {capa.sym} 600 5000 0 0 {name=CW52 m=1 value="'wire_cap'"}
C {lab_pin.sym} 600 4970 0 0 {name=l583 lab=mux_n}
C {lab_pin.sym} 600 5030 0 0 {name=l584 lab=vss}
T {clock_switch.sch - glitch-free reference and DCO clock switch} -400 -320 0 0 0.4 0.4 {}
