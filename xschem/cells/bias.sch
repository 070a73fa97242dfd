v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {opin.sym} -400 -340 0 0 {name=p4 lab=vbp_ring}
C {opin.sym} -400 -320 0 0 {name=p5 lab=vbn_dtc}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=dtc_wide}
C {pmos_lvt.sym} 0 -200 0 0 {name=N1 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=vbp_ring}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {1 fin: static level} 70 -210 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 -60 0 0 {name=N2 model=nmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=vbp_ring}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 -60 0 0 {name=l7 lab=en}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=vss}
T {32 fins: holds vbp_ring against the 3 pF header decoupling} 70 -70 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 300 -200 0 0 {name=N3 model=pmos_lvt nfin=128 l=160n}
C {lab_pin.sym} 320 -170 0 1 {name=l9 lab=ngate}
C {lab_pin.sym} 320 -230 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l11 lab=pgate}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=vdd}
T {128 fins, 160n: mirror of N4, wide for matching} 370 -210 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 500 -200 0 0 {name=N4 model=pmos_lvt nfin=128 l=160n}
C {lab_pin.sym} 520 -170 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} 520 -230 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l15 lab=pgate}
C {lab_pin.sym} 520 -200 0 1 {name=l16 lab=vdd}
T {128 fins, 160n: core diode, its offset enters the PTAT drop} 570 -210 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 300 -60 0 0 {name=N5 model=nmos_lvt nfin=512 l=40n}
C {lab_pin.sym} 320 -90 0 1 {name=l17 lab=ngate}
C {lab_pin.sym} 320 -30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 280 -60 0 0 {name=l19 lab=ngate}
C {lab_pin.sym} 320 -60 0 1 {name=l20 lab=vss}
T {512 fins: weak inversion at about 60 uA, wide for matching} 370 -70 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 500 -60 0 0 {name=N6 model=nmos_lvt nfin=4096 l=40n}
C {lab_pin.sym} 520 -90 0 1 {name=l21 lab=pgate}
C {lab_pin.sym} 520 -30 0 1 {name=l22 lab=rsrc}
C {lab_pin.sym} 480 -60 0 0 {name=l23 lab=ngate}
C {lab_pin.sym} 520 -60 0 1 {name=l24 lab=vss}
T {4096 fins: 8 times N5, sets the PTAT drop} 570 -70 0 0 0.2 0.2 {}
C {res.sym} 520 40 0 0 {name=R1 m=1 value="'1.015625k*res_scale'"}
C {lab_pin.sym} 520 10 0 0 {name=l25 lab=rsrc}
C {lab_pin.sym} 520 70 0 0 {name=l26 lab=vss}
T {I = n Vt ln8 / R1, about 60 uA} 540 30 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 300 160 0 0 {name=N7 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 320 130 0 1 {name=l27 lab=ngate}
C {lab_pin.sym} 320 190 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 280 160 0 0 {name=l29 lab=vbp_ring}
C {lab_pin.sym} 320 160 0 1 {name=l30 lab=vss}
T {16 fins: grounds ngate when disabled, must beat N3} 370 150 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 700 -200 0 0 {name=N8 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 720 -170 0 1 {name=l31 lab=pgate}
C {lab_pin.sym} 720 -230 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l33 lab=en}
C {lab_pin.sym} 720 -200 0 1 {name=l34 lab=vdd}
T {1 fin: lifts pgate once N7 stops N6; wider fails the ff_cold operating point} 770 -210 0 0 0.2 0.2 {}
C {res.sym} 900 -200 0 0 {name=R2 m=1 value="'2meg*res_scale'"}
C {lab_pin.sym} 900 -230 0 0 {name=l35 lab=en}
C {lab_pin.sym} 900 -170 0 0 {name=l36 lab=start}
T {weak pull-up from en, 0.35 uA} 920 -210 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 900 -60 0 0 {name=N9 model=nmos_lvt nfin=64 l=40n}
C {lab_pin.sym} 920 -90 0 1 {name=l37 lab=start}
C {lab_pin.sym} 920 -30 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 880 -60 0 0 {name=l39 lab=ngate}
C {lab_pin.sym} 920 -60 0 1 {name=l40 lab=vss}
T {64 fins: at the core's ngate it sinks far more than R2 gives} 970 -70 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1100 -60 0 0 {name=N10 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1120 -90 0 1 {name=l41 lab=pgate}
C {lab_pin.sym} 1120 -30 0 1 {name=l42 lab=ngate}
C {lab_pin.sym} 1080 -60 0 0 {name=l43 lab=start}
C {lab_pin.sym} 1120 -60 0 1 {name=l44 lab=vss}
T {1 fin: kicks the core out of its zero state} 1170 -70 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1300 -200 0 0 {name=N11 model=pmos_lvt nfin=192 l=160n}
C {lab_pin.sym} 1320 -170 0 1 {name=l45 lab=vbn_dtc}
C {lab_pin.sym} 1320 -230 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1280 -200 0 0 {name=l47 lab=pgate}
C {lab_pin.sym} 1320 -200 0 1 {name=l48 lab=vdd}
T {192 fins, 160n: 1.5 core currents} 1370 -210 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1500 -200 0 0 {name=N12 model=pmos_lvt nfin=128 l=160n}
C {lab_pin.sym} 1520 -170 0 1 {name=l49 lab=wide}
C {lab_pin.sym} 1520 -230 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l51 lab=pgate}
C {lab_pin.sym} 1520 -200 0 1 {name=l52 lab=vdd}
T {128 fins, 160n: one core current, cut by dtc_wide} 1570 -210 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1500 -60 0 0 {name=N13 model=pmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 1520 -30 0 1 {name=l53 lab=vbn_dtc}
C {lab_pin.sym} 1520 -90 0 1 {name=l54 lab=wide}
C {lab_pin.sym} 1480 -60 0 0 {name=l55 lab=dtc_wide}
C {lab_pin.sym} 1520 -60 0 1 {name=l56 lab=vdd}
T {32 fins: switch of the N12 leg, small drop} 1570 -70 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1300 100 0 0 {name=N14 model=nmos_lvt nfin=512 l=160n}
C {lab_pin.sym} 1320 70 0 1 {name=l57 lab=vbn_dtc}
C {lab_pin.sym} 1320 130 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1280 100 0 0 {name=l59 lab=vbn_dtc}
C {lab_pin.sym} 1320 100 0 1 {name=l60 lab=vss}
T {512 fins, 160n: same as N3 in vsdtc, wide for matching} 1370 90 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1700 100 0 0 {name=N15 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 1720 70 0 1 {name=l61 lab=vbn_dtc}
C {lab_pin.sym} 1720 130 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1680 100 0 0 {name=l63 lab=vbp_ring}
C {lab_pin.sym} 1720 100 0 1 {name=l64 lab=vss}
T {16 fins: grounds vbn_dtc when disabled, must beat N11} 1770 90 0 0 0.2 0.2 {}
C {capa.sym} 1900 100 0 0 {name=C1 m=1 value="'1p*cap_scale'"}
C {lab_pin.sym} 1900 70 0 0 {name=l65 lab=vbn_dtc}
C {lab_pin.sym} 1900 130 0 0 {name=l66 lab=vss}
T {decouples the two vsdtc mirrors} 1920 90 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=C2 m=1 value="'wire_cap'"}
C {lab_pin.sym} 0 370 0 0 {name=l67 lab=vbp_ring}
C {lab_pin.sym} 0 430 0 0 {name=l68 lab=vss}
C {capa.sym} 100 400 0 0 {name=C3 m=1 value="'wire_cap'"}
C {lab_pin.sym} 100 370 0 0 {name=l69 lab=ngate}
C {lab_pin.sym} 100 430 0 0 {name=l70 lab=vss}
C {capa.sym} 200 400 0 0 {name=C4 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 370 0 0 {name=l71 lab=pgate}
C {lab_pin.sym} 200 430 0 0 {name=l72 lab=vss}
C {capa.sym} 300 400 0 0 {name=C5 m=1 value="'wire_cap'"}
C {lab_pin.sym} 300 370 0 0 {name=l73 lab=rsrc}
C {lab_pin.sym} 300 430 0 0 {name=l74 lab=vss}
C {capa.sym} 400 400 0 0 {name=C6 m=1 value="'wire_cap'"}
C {lab_pin.sym} 400 370 0 0 {name=l75 lab=start}
C {lab_pin.sym} 400 430 0 0 {name=l76 lab=vss}
C {capa.sym} 500 400 0 0 {name=C7 m=1 value="'wire_cap'"}
C {lab_pin.sym} 500 370 0 0 {name=l77 lab=wide}
C {lab_pin.sym} 500 430 0 0 {name=l78 lab=vss}
C {capa.sym} 600 400 0 0 {name=C8 m=1 value="'wire_cap'"}
C {lab_pin.sym} 600 370 0 0 {name=l79 lab=vbn_dtc}
C {lab_pin.sym} 600 430 0 0 {name=l80 lab=vss}
