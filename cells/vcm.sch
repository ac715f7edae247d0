v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 -300 0 0 {name=p1 lab=vtt}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=vss}
C {res.sym} 0 0 0 0 {name=Rtop value=\{8.3k*rscale\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vtt}
T {8.3k over 15k: vtt = 0.644 vdd} 140 -10 0 0 0.2 0.2 {}
C {res.sym} 0 200 0 0 {name=Rbottom value=\{15k*rscale\} m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=vtt}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=vss}
T {23.3k in all: 30 uA at 0.7 V} 140 190 0 0 0.2 0.2 {}
