v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=en}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=vss}
C {sym/pfet.sym} 0 0 0 0 {name=short_p model=pmos_slvt nfin=64}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en_b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nfin=64: 145 ohm with the nfet at ss, 1.4 fF off} 140 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 200 0 0 {name=short_n model=nmos_slvt nfin=64}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=inp}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=inn}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {nfin=64: helps the pfet, Vgs is only 0.25 V} 140 190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 500 0 0 0 {name=invert_p model=pmos_rvt nfin=2}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=en_b}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vdd}
T {nfin=2: static control, low leakage} 640 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 500 200 0 0 {name=invert_n model=nmos_rvt nfin=2}
C {lab_pin.sym} 520 170 0 1 {name=l13 lab=en_b}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=en}
C {lab_pin.sym} 520 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l16 lab=vss}
T {nfin=2: static control, low leakage} 640 190 0 0 0.2 0.2 {}
C {capa.sym} 1000 100 0 0 {name=Cwire1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l17 lab=en_b}
C {lab_pin.sym} 1000 130 0 0 {name=l18 lab=vss}
T {0.15 fF a net: estimated wire load} 1140 90 0 0 0.2 0.2 {}
