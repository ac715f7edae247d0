v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nfin=2: static code line, speed is no concern} 40 50 0 0 0.2 0.2 {}
T {nfin=2: matches the pull-down} 40 -70 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -60 0 0 {name=1 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 0 60 0 0 {name=2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=y}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=y}
C {lab_pin.sym} 20 60 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 -60 0 0 {name=l7 lab=a}
C {lab_pin.sym} -20 60 0 0 {name=l8 lab=a}
C {ipin.sym} -140 0 0 0 {name=p1 lab=a}
C {opin.sym} 140 0 0 0 {name=p2 lab=y}
C {iopin.sym} 140 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} 140 100 0 0 {name=p4 lab=vss}
