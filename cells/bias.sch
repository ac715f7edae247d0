v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=iref}
C {opin.sym} -300 -260 0 0 {name=p2 lab=vbn}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=vss}
C {sym/nfet.sym} 0 0 0 0 {name=diode model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {nfin=1: high overdrive, so tail current follows vdd} 140 -10 0 0 0.2 0.2 {}
C {res.sym} 500 0 0 0 {name=Rfilter value=\{20k*rscale\} m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 500 30 0 0 {name=l6 lab=vbn}
T {20k with 1 pF: 8 MHz filter on the tail gates} 640 -10 0 0 0.2 0.2 {}
C {capa.sym} 1000 0 0 0 {name=Cfilter value=\{1p*cscale\} m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 1000 30 0 0 {name=l8 lab=vss}
T {1 pF: holds vbn against tail-node kicks} 1140 -10 0 0 0.2 0.2 {}
