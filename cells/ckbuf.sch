v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ckp}
C {ipin.sym} -200 30 0 0 {name=p2 lab=ckn}
C {opin.sym} -200 60 0 0 {name=p3 lab=cke}
C {opin.sym} -200 90 0 0 {name=p4 lab=cko}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vss}
T {EVEN PHASE} -40 150 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 240 0 0 {name=ue1p model=pmos_slvt nfin=4}
C {lab_pin.sym} -20 240 0 0 {name=l1 lab=ckp}
C {lab_pin.sym} 20 210 0 1 {name=l2 lab=ckeb}
C {lab_pin.sym} 20 240 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 270 0 1 {name=l4 lab=vdd}
T {4 fins: small load on the 50 ohm clock input} -40 285 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 240 0 0 {name=ue1n model=nmos_slvt nfin=4}
C {lab_pin.sym} 280 240 0 0 {name=l5 lab=ckp}
C {lab_pin.sym} 320 210 0 1 {name=l6 lab=ckeb}
C {lab_pin.sym} 320 240 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 270 0 1 {name=l8 lab=vss}
T {4 fins: small load on the 50 ohm clock input} 260 285 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 240 0 0 {name=ue2p model=pmos_slvt nfin=8}
C {lab_pin.sym} 580 240 0 0 {name=l9 lab=ckeb}
C {lab_pin.sym} 620 210 0 1 {name=l10 lab=cke}
C {lab_pin.sym} 620 240 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 270 0 1 {name=l12 lab=vdd}
T {8 fins: 3 slicers, 2 muxes and the deserialiser} 560 285 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 240 0 0 {name=ue2n model=nmos_slvt nfin=8}
C {lab_pin.sym} 880 240 0 0 {name=l13 lab=ckeb}
C {lab_pin.sym} 920 210 0 1 {name=l14 lab=cke}
C {lab_pin.sym} 920 240 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 270 0 1 {name=l16 lab=vss}
T {8 fins: 3 slicers, 2 muxes and the deserialiser} 860 285 0 0 0.2 0.2 {}
T {ODD PHASE} -40 430 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 520 0 0 {name=uo1p model=pmos_slvt nfin=4}
C {lab_pin.sym} -20 520 0 0 {name=l17 lab=ckn}
C {lab_pin.sym} 20 490 0 1 {name=l18 lab=ckob}
C {lab_pin.sym} 20 520 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l20 lab=vdd}
T {4 fins: small load on the 50 ohm clock input} -40 565 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 520 0 0 {name=uo1n model=nmos_slvt nfin=4}
C {lab_pin.sym} 280 520 0 0 {name=l21 lab=ckn}
C {lab_pin.sym} 320 490 0 1 {name=l22 lab=ckob}
C {lab_pin.sym} 320 520 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 550 0 1 {name=l24 lab=vss}
T {4 fins: small load on the 50 ohm clock input} 260 565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 520 0 0 {name=uo2p model=pmos_slvt nfin=8}
C {lab_pin.sym} 580 520 0 0 {name=l25 lab=ckob}
C {lab_pin.sym} 620 490 0 1 {name=l26 lab=cko}
C {lab_pin.sym} 620 520 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 550 0 1 {name=l28 lab=vdd}
T {8 fins: same load as cke with the dummy} 560 565 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 520 0 0 {name=uo2n model=nmos_slvt nfin=8}
C {lab_pin.sym} 880 520 0 0 {name=l29 lab=ckob}
C {lab_pin.sym} 920 490 0 1 {name=l30 lab=cko}
C {lab_pin.sym} 920 520 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 550 0 1 {name=l32 lab=vss}
T {8 fins: same load as cke with the dummy} 860 565 0 0 0.2 0.2 {}
T {PHASE LOCK} -40 710 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 800 0 0 {name=ux1p model=pmos_slvt nfin=1}
C {lab_pin.sym} -20 800 0 0 {name=l33 lab=ckeb}
C {lab_pin.sym} 20 770 0 1 {name=l34 lab=ckob}
C {lab_pin.sym} 20 800 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l36 lab=vdd}
T {1 fin: pulls the inner phases into antiphase} -40 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 800 0 0 {name=ux1n model=nmos_slvt nfin=1}
C {lab_pin.sym} 280 800 0 0 {name=l37 lab=ckeb}
C {lab_pin.sym} 320 770 0 1 {name=l38 lab=ckob}
C {lab_pin.sym} 320 800 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 830 0 1 {name=l40 lab=vss}
T {1 fin: pulls the inner phases into antiphase} 260 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 800 0 0 {name=ux2p model=pmos_slvt nfin=1}
C {lab_pin.sym} 580 800 0 0 {name=l41 lab=ckob}
C {lab_pin.sym} 620 770 0 1 {name=l42 lab=ckeb}
C {lab_pin.sym} 620 800 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 830 0 1 {name=l44 lab=vdd}
T {1 fin: pulls the inner phases into antiphase} 560 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 800 0 0 {name=ux2n model=nmos_slvt nfin=1}
C {lab_pin.sym} 880 800 0 0 {name=l45 lab=ckob}
C {lab_pin.sym} 920 770 0 1 {name=l46 lab=ckeb}
C {lab_pin.sym} 920 800 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 830 0 1 {name=l48 lab=vss}
T {1 fin: pulls the inner phases into antiphase} 860 845 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 990 0 0 0.4 0.4 {}
C {capa.sym} 0 1080 0 0 {name=C1 value="\{0.15f*wire\}"}
C {lab_pin.sym} 0 1050 0 1 {name=l49 lab=ckeb}
C {lab_pin.sym} 0 1110 0 1 {name=l50 lab=vss}
C {capa.sym} 120 1080 0 0 {name=C2 value="\{0.15f*wire\}"}
C {lab_pin.sym} 120 1050 0 1 {name=l51 lab=ckob}
C {lab_pin.sym} 120 1110 0 1 {name=l52 lab=vss}
