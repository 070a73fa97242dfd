v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=ref_in}
C {opin.sym} -400 -140 0 0 {name=p4 lab=ref_clk}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ref_mid}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ref_in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {8 fins: drives the 42-fin output stage} 90 -10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=6 l=40n}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ref_mid}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=ref_in}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {6 fins: rise matched to fall at l=40n} 490 -10 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 0 0 0 {name=N3 model=pmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=ref_clk}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=ref_mid}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {24 fins: 25 ps edges into 20 fF} 890 -10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=18 l=40n}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=ref_clk}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=ref_mid}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {18 fins: balanced against N3} 1290 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=CW1 m=1 value="'wire_cap'"}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=ref_mid}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=vss}
C {capa.sym} 200 400 0 0 {name=CW2 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 370 0 0 {name=l19 lab=ref_clk}
C {lab_pin.sym} 200 430 0 0 {name=l20 lab=vss}
T {ref_buf.sch - reference clock buffer} -400 -320 0 0 0.4 0.4 {}
