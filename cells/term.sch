v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=rxp}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=rxn}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=vtt}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=vss}
C {res.sym} 0 0 0 0 {name=Rp value=\{50*rscale\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rxp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vtt}
T {50 ohm: matches the line} 140 -10 0 0 0.2 0.2 {}
C {res.sym} 400 0 0 0 {name=Rn value=\{50*rscale\} m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=rxn}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=vtt}
T {50 ohm: matches the line} 540 -10 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=Ctt value=\{3p*cscale\} m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=vtt}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=vss}
T {3 pF: common-mode return for the line} 940 -10 0 0 0.2 0.2 {}
