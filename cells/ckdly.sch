v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {opin.sym} -200 30 0 0 {name=p2 lab=y}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vss}
T {DELAY CHAIN} -40 90 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 180 0 0 {name=ud1p model=pmos_lvt nfin=1}
C {lab_pin.sym} -20 180 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 150 0 1 {name=l2 lab=y1}
C {lab_pin.sym} 20 180 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 210 0 1 {name=l4 lab=vdd}
T {1 fin: light load on cko} -40 225 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 180 0 0 {name=ud1n model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 180 0 0 {name=l5 lab=a}
C {lab_pin.sym} 320 150 0 1 {name=l6 lab=y1}
C {lab_pin.sym} 320 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 210 0 1 {name=l8 lab=vss}
T {1 fin: light load on cko} 260 225 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 180 0 0 {name=ud2p model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 180 0 0 {name=l9 lab=y1}
C {lab_pin.sym} 620 150 0 1 {name=l10 lab=y2}
C {lab_pin.sym} 620 180 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 210 0 1 {name=l12 lab=vdd}
T {2 fins: sets the sampling delay} 560 225 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 180 0 0 {name=ud2n model=nmos_lvt nfin=2}
C {lab_pin.sym} 880 180 0 0 {name=l13 lab=y1}
C {lab_pin.sym} 920 150 0 1 {name=l14 lab=y2}
C {lab_pin.sym} 920 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 210 0 1 {name=l16 lab=vss}
T {2 fins: sets the sampling delay} 860 225 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 180 0 0 {name=ud3p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1180 180 0 0 {name=l17 lab=y2}
C {lab_pin.sym} 1220 150 0 1 {name=l18 lab=y3}
C {lab_pin.sym} 1220 180 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 210 0 1 {name=l20 lab=vdd}
T {2 fins: sets the sampling delay} 1160 225 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 180 0 0 {name=ud3n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 180 0 0 {name=l21 lab=y2}
C {lab_pin.sym} 1520 150 0 1 {name=l22 lab=y3}
C {lab_pin.sym} 1520 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 210 0 1 {name=l24 lab=vss}
T {2 fins: sets the sampling delay} 1460 225 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 180 0 0 {name=ud4p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1780 180 0 0 {name=l25 lab=y3}
C {lab_pin.sym} 1820 150 0 1 {name=l26 lab=y}
C {lab_pin.sym} 1820 180 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 210 0 1 {name=l28 lab=vdd}
T {2 fins: drives two flop clocks} 1760 225 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 180 0 0 {name=ud4n model=nmos_lvt nfin=2}
C {lab_pin.sym} 2080 180 0 0 {name=l29 lab=y3}
C {lab_pin.sym} 2120 150 0 1 {name=l30 lab=y}
C {lab_pin.sym} 2120 180 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2120 210 0 1 {name=l32 lab=vss}
T {2 fins: drives two flop clocks} 2060 225 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 370 0 0 0.4 0.4 {}
C {capa.sym} 0 460 0 0 {name=C1 value="\{0.15f*wire\}"}
C {lab_pin.sym} 0 430 0 1 {name=l33 lab=y1}
C {lab_pin.sym} 0 490 0 1 {name=l34 lab=vss}
C {capa.sym} 120 460 0 0 {name=C2 value="\{0.15f*wire\}"}
C {lab_pin.sym} 120 430 0 1 {name=l35 lab=y2}
C {lab_pin.sym} 120 490 0 1 {name=l36 lab=vss}
C {capa.sym} 240 460 0 0 {name=C3 value="\{0.15f*wire\}"}
C {lab_pin.sym} 240 430 0 1 {name=l37 lab=y3}
C {lab_pin.sym} 240 490 0 1 {name=l38 lab=vss}
