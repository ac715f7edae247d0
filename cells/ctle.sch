v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vss}
C {res.sym} 0 -300 0 0 {name=Rloadp value=\{360*rscale\} m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=outp}
T {360 ohm: 0.2 V drop at 0.57 mA, outputs at 0.5 V} 140 -310 0 0 0.2 0.2 {}
C {res.sym} 600 -300 0 0 {name=Rloadn value=\{360*rscale\} m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 600 -270 0 0 {name=l4 lab=outn}
T {360 ohm: 0.2 V drop at 0.57 mA, outputs at 0.5 V} 740 -310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 0 0 0 {name=pair_p model=nmos_slvt nfin=160}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=sp}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {nfin=160: gm/Id 17 at 3.5 uA a fin} 140 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 0 0 0 {name=pair_n model=nmos_slvt nfin=160}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=sn}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {nfin=160: gm/Id 17 at 3.5 uA a fin} 740 -10 0 0 0.2 0.2 {}
C {res.sym} 0 300 0 0 {name=Rdegen value=\{800*rscale\} m=1}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=sn}
T {800 ohm: DC gain -1 dB, 10 dB boost at tt} 140 290 0 0 0.2 0.2 {}
C {capa.sym} 600 300 0 0 {name=Cdegen value=\{300f*cscale\} m=1}
C {lab_pin.sym} 600 270 0 0 {name=l15 lab=sp}
C {lab_pin.sym} 600 330 0 0 {name=l16 lab=sn}
T {300 fF: zero near 0.7 GHz, peak at 11 GHz} 740 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 600 0 0 {name=tail_p model=nmos_lvt nfin=34}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=sp}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=vss}
T {nfin=34: 0.57 mA at Vds 0.2 V, close to triode} 140 590 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 600 0 0 {name=tail_n model=nmos_lvt nfin=34}
C {lab_pin.sym} 620 570 0 1 {name=l21 lab=sn}
C {lab_pin.sym} 580 600 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 620 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l24 lab=vss}
T {nfin=34: 0.57 mA at Vds 0.2 V, close to triode} 740 590 0 0 0.2 0.2 {}
C {capa.sym} 1200 300 0 0 {name=Cwire1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l25 lab=sp}
C {lab_pin.sym} 1200 330 0 0 {name=l26 lab=vss}
T {0.15 fF a net: estimated wire load} 1340 290 0 0 0.2 0.2 {}
C {capa.sym} 1500 300 0 0 {name=Cwire2 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l27 lab=sn}
C {lab_pin.sym} 1500 330 0 0 {name=l28 lab=vss}
T {0.15 fF a net: estimated wire load} 1640 290 0 0 0.2 0.2 {}
