v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {capa.sym} 0 0 0 0 {name=Cdecap value=\{100p*cscale\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {100 pF: 503 MHz with the 1 nH package} 140 -10 0 0 0.2 0.2 {}
