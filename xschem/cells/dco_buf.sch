v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_buf.sch  -  ring node to divider and clock switch} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {opin.sym} -400 -340 0 0 {name=p4 lab=to_mmd}
C {opin.sym} -400 -320 0 0 {name=p5 lab=to_switch}
T {Input stage} 0 -500 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 0 -400 0 0 {name=N1 model=pmos_lvt nfin=6 l=40n}
C {lab_pin.sym} 20 -370 0 1 {name=l6 lab=mid}
C {lab_pin.sym} -20 -400 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 -430 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l9 lab=vdd}
T {small, to keep ring loading and crowbar low} 60 -410 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 -250 0 0 {name=N2 model=nmos_lvt nfin=6 l=40n}
C {lab_pin.sym} 20 -280 0 1 {name=l10 lab=mid}
C {lab_pin.sym} -20 -250 0 0 {name=l11 lab=in}
C {lab_pin.sym} 20 -220 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l13 lab=vss}
T {matched to N1} 60 -260 0 0 0.2 0.2 {}
C {capa.sym} 300 -330 0 0 {name=C1 m=1 value="'wire_cap'"}
C {lab_pin.sym} 300 -360 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 300 -300 0 0 {name=l15 lab=vss}
T {Output stages} 0 -100 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 0 0 0 0 {name=N3 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 20 30 0 1 {name=l16 lab=to_mmd}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 20 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l19 lab=vdd}
T {edge under 20 ps into the divider clock} 60 -10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 150 0 0 {name=N4 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 20 120 0 1 {name=l20 lab=to_mmd}
C {lab_pin.sym} -20 150 0 0 {name=l21 lab=mid}
C {lab_pin.sym} 20 180 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l23 lab=vss}
T {matched to N3} 60 140 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 500 0 0 0 {name=N5 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 520 30 0 1 {name=l24 lab=to_switch}
C {lab_pin.sym} 480 0 0 0 {name=l25 lab=mid}
C {lab_pin.sym} 520 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l27 lab=vdd}
T {edge under 20 ps into the clock switch} 560 -10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 500 150 0 0 {name=N6 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 520 120 0 1 {name=l28 lab=to_switch}
C {lab_pin.sym} 480 150 0 0 {name=l29 lab=mid}
C {lab_pin.sym} 520 180 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 520 150 0 1 {name=l31 lab=vss}
T {matched to N5} 560 140 0 0 0.2 0.2 {}
C {capa.sym} 300 80 0 0 {name=C2 m=1 value="'wire_cap'"}
C {lab_pin.sym} 300 50 0 0 {name=l32 lab=to_mmd}
C {lab_pin.sym} 300 110 0 0 {name=l33 lab=vss}
C {capa.sym} 800 80 0 0 {name=C3 m=1 value="'wire_cap'"}
C {lab_pin.sym} 800 50 0 0 {name=l34 lab=to_switch}
C {lab_pin.sym} 800 110 0 0 {name=l35 lab=vss}
