v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {retime_gate.sch  -  gated retiming clock of the detector} -400 -320 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=clk}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=freeze}
C {opin.sym} -400 -100 0 0 {name=p6 lab=gclk}
T {Enable latch, open while ref is high} -40 -90 0 0 0.3 0.3 {}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=freeze}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=held}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {pass while ref is high} 90 -10 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 0 0 0 {name=N2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=freeze}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=held}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {sized with N1} 490 -10 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 0 0 0 {name=N3 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=run}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=held}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {minimum width, drives one NAND input} 890 -10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=run}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=held}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {sized with N3} 1290 -10 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 0 0 0 {name=N5 model=pmos_lvt nfin=1 l=80n}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=held}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=run}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {keeper, long so that the pass gate beats it} 1690 -10 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 0 0 0 {name=N6 model=nmos_lvt nfin=1 l=80n}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=held}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=run}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {sized with N5} 2090 -10 0 0 0.2 0.2 {}
T {Gate and clock driver} -40 310 0 0 0.3 0.3 {}
C {pmos_lvt.sym} 0 400 0 0 {name=N7 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l26 lab=gclk_b}
C {lab_pin.sym} -20 400 0 0 {name=l27 lab=clk}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vdd}
T {NAND of clk and run} 90 390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 400 0 0 {name=N8 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 370 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 420 430 0 1 {name=l30 lab=gclk_b}
C {lab_pin.sym} 380 400 0 0 {name=l31 lab=run}
C {lab_pin.sym} 420 400 0 1 {name=l32 lab=vdd}
T {sized with N7} 490 390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 800 400 0 0 {name=N9 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 820 370 0 1 {name=l33 lab=gclk_b}
C {lab_pin.sym} 820 430 0 1 {name=l34 lab=stack}
C {lab_pin.sym} 780 400 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 820 400 0 1 {name=l36 lab=vss}
T {stack of two, twice N7} 890 390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1200 400 0 0 {name=N10 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1220 370 0 1 {name=l37 lab=stack}
C {lab_pin.sym} 1220 430 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l39 lab=run}
C {lab_pin.sym} 1220 400 0 1 {name=l40 lab=vss}
T {sized with N9} 1290 390 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 400 0 0 {name=N11 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1620 370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1620 430 0 1 {name=l42 lab=gclk}
C {lab_pin.sym} 1580 400 0 0 {name=l43 lab=gclk_b}
C {lab_pin.sym} 1620 400 0 1 {name=l44 lab=vdd}
T {4 fins: the detector's 2-fin clock inverter and its wire} 1690 390 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2000 400 0 0 {name=N12 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 2020 370 0 1 {name=l45 lab=gclk}
C {lab_pin.sym} 2020 430 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l47 lab=gclk_b}
C {lab_pin.sym} 2020 400 0 1 {name=l48 lab=vss}
T {sized with N11} 2090 390 0 0 0.2 0.2 {}
T {Wire load on every local net} -40 710 0 0 0.3 0.3 {}
C {capa.sym} 0 800 0 0 {name=CW1 m=1 value="'wire_cap'"}
C {lab_pin.sym} 0 770 0 0 {name=l49 lab=held}
C {lab_pin.sym} 0 830 0 0 {name=l50 lab=vss}
C {capa.sym} 200 800 0 0 {name=CW2 m=1 value="'wire_cap'"}
C {lab_pin.sym} 200 770 0 0 {name=l51 lab=run}
C {lab_pin.sym} 200 830 0 0 {name=l52 lab=vss}
C {capa.sym} 400 800 0 0 {name=CW3 m=1 value="'wire_cap'"}
C {lab_pin.sym} 400 770 0 0 {name=l53 lab=gclk_b}
C {lab_pin.sym} 400 830 0 0 {name=l54 lab=vss}
C {capa.sym} 600 800 0 0 {name=CW4 m=1 value="'wire_cap'"}
C {lab_pin.sym} 600 770 0 0 {name=l55 lab=stack}
C {lab_pin.sym} 600 830 0 0 {name=l56 lab=vss}
C {capa.sym} 800 800 0 0 {name=CW5 m=1 value="'wire_cap'"}
C {lab_pin.sym} 800 770 0 0 {name=l57 lab=gclk}
C {lab_pin.sym} 800 830 0 0 {name=l58 lab=vss}
