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
C {opin.sym} -200 120 0 0 {name=p5 lab=ckd}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 180 0 0 {name=p7 lab=vss}
T {EVEN PHASE} -40 240 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 330 0 0 {name=ue1p model=pmos_slvt nfin=22}
C {lab_pin.sym} -20 330 0 0 {name=l1 lab=ckp}
C {lab_pin.sym} 20 300 0 1 {name=l2 lab=ckeb}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 360 0 1 {name=l4 lab=vdd}
T {22 fins: twice the nmos, for equal rise
and fall delays (duty 49.9 % at ss)} -40 375 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 330 0 0 {name=ue1n model=nmos_slvt nfin=11}
C {lab_pin.sym} 280 330 0 0 {name=l5 lab=ckp}
C {lab_pin.sym} 320 300 0 1 {name=l6 lab=ckeb}
C {lab_pin.sym} 320 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 360 0 1 {name=l8 lab=vss}
T {11 fins: drives the last stage at a
fanout of about 2} 260 375 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 330 0 0 {name=ue2p model=pmos_slvt nfin=40}
C {lab_pin.sym} 580 330 0 0 {name=l9 lab=ckeb}
C {lab_pin.sym} 620 300 0 1 {name=l10 lab=cke}
C {lab_pin.sym} 620 330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 360 0 1 {name=l12 lab=vdd}
T {40 fins: 8.4 ps edge at ss with 64 clock
fins a slicer, room for 20 % more} 560 375 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 330 0 0 {name=ue2n model=nmos_slvt nfin=26}
C {lab_pin.sym} 880 330 0 0 {name=l13 lab=ckeb}
C {lab_pin.sym} 920 300 0 1 {name=l14 lab=cke}
C {lab_pin.sym} 920 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 360 0 1 {name=l16 lab=vss}
T {26 fins: falling edge within 0.6 ps of
the rising one at ss} 860 375 0 0 0.2 0.2 {}
T {ODD PHASE} -40 520 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 610 0 0 {name=uo1p model=pmos_slvt nfin=22}
C {lab_pin.sym} -20 610 0 0 {name=l17 lab=ckn}
C {lab_pin.sym} 20 580 0 1 {name=l18 lab=ckob}
C {lab_pin.sym} 20 610 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
T {22 fins: as ue1p} -40 655 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 610 0 0 {name=uo1n model=nmos_slvt nfin=11}
C {lab_pin.sym} 280 610 0 0 {name=l21 lab=ckn}
C {lab_pin.sym} 320 580 0 1 {name=l22 lab=ckob}
C {lab_pin.sym} 320 610 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 640 0 1 {name=l24 lab=vss}
T {11 fins: as ue1n} 260 655 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 610 0 0 {name=uo2p model=pmos_slvt nfin=40}
C {lab_pin.sym} 580 610 0 0 {name=l25 lab=ckob}
C {lab_pin.sym} 620 580 0 1 {name=l26 lab=cko}
C {lab_pin.sym} 620 610 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 640 0 1 {name=l28 lab=vdd}
T {40 fins: as ue2p, the dummy slicer and
mux give cko the load of cke} 560 655 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 610 0 0 {name=uo2n model=nmos_slvt nfin=26}
C {lab_pin.sym} 880 610 0 0 {name=l29 lab=ckob}
C {lab_pin.sym} 920 580 0 1 {name=l30 lab=cko}
C {lab_pin.sym} 920 610 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 640 0 1 {name=l32 lab=vss}
T {26 fins: as ue2n} 860 655 0 0 0.2 0.2 {}
T {PHASE LOCK} -40 800 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 890 0 0 {name=ux1p model=pmos_slvt nfin=3}
C {lab_pin.sym} -20 890 0 0 {name=l33 lab=ckeb}
C {lab_pin.sym} 20 860 0 1 {name=l34 lab=ckob}
C {lab_pin.sym} 20 890 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 920 0 1 {name=l36 lab=vdd}
T {3 fins: pulls the inner phases into
antiphase, weak against the first stage} -40 935 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 890 0 0 {name=ux1n model=nmos_slvt nfin=3}
C {lab_pin.sym} 280 890 0 0 {name=l37 lab=ckeb}
C {lab_pin.sym} 320 860 0 1 {name=l38 lab=ckob}
C {lab_pin.sym} 320 890 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 920 0 1 {name=l40 lab=vss}
T {3 fins: as ux1p} 260 935 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 890 0 0 {name=ux2p model=pmos_slvt nfin=3}
C {lab_pin.sym} 580 890 0 0 {name=l41 lab=ckob}
C {lab_pin.sym} 620 860 0 1 {name=l42 lab=ckeb}
C {lab_pin.sym} 620 890 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 920 0 1 {name=l44 lab=vdd}
T {3 fins: as ux1p} 560 935 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 890 0 0 {name=ux2n model=nmos_slvt nfin=3}
C {lab_pin.sym} 880 890 0 0 {name=l45 lab=ckob}
C {lab_pin.sym} 920 860 0 1 {name=l46 lab=ckeb}
C {lab_pin.sym} 920 890 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 920 0 1 {name=l48 lab=vss}
T {3 fins: as ux1p} 860 935 0 0 0.2 0.2 {}
T {DIVIDER CLOCK} -40 1080 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 1170 0 0 {name=ud1p model=pmos_slvt nfin=1}
C {lab_pin.sym} -20 1170 0 0 {name=l49 lab=ckp}
C {lab_pin.sym} 20 1140 0 1 {name=l50 lab=ckdb}
C {lab_pin.sym} 20 1170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l52 lab=vdd}
T {1 fin: keeps the divider chain off
the ckp pin} -40 1215 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 1170 0 0 {name=ud1n model=nmos_slvt nfin=1}
C {lab_pin.sym} 280 1170 0 0 {name=l53 lab=ckp}
C {lab_pin.sym} 320 1140 0 1 {name=l54 lab=ckdb}
C {lab_pin.sym} 320 1170 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l56 lab=vss}
T {1 fin: as ud1p} 260 1215 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 1170 0 0 {name=ud2p model=pmos_slvt nfin=2}
C {lab_pin.sym} 580 1170 0 0 {name=l57 lab=ckdb}
C {lab_pin.sym} 620 1140 0 1 {name=l58 lab=ckd}
C {lab_pin.sym} 620 1170 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 620 1200 0 1 {name=l60 lab=vdd}
T {2 fins: div2 and rst_sync, ckd within
2.5 ps of cke at ss} 560 1215 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 1170 0 0 {name=ud2n model=nmos_slvt nfin=2}
C {lab_pin.sym} 880 1170 0 0 {name=l61 lab=ckdb}
C {lab_pin.sym} 920 1140 0 1 {name=l62 lab=ckd}
C {lab_pin.sym} 920 1170 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 1200 0 1 {name=l64 lab=vss}
T {2 fins: as ud2p} 860 1215 0 0 0.2 0.2 {}
T {CKN PIN BALANCE} -40 1360 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 1450 0 0 {name=uy1p model=pmos_slvt nfin=1}
C {lab_pin.sym} -20 1450 0 0 {name=l65 lab=ckn}
C {lab_pin.sym} 20 1420 0 1 {name=l66 lab=ckyb}
C {lab_pin.sym} 20 1450 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1480 0 1 {name=l68 lab=vdd}
T {1 fin: copy of ud1p, so that ckn
sees the load of ckp} -40 1495 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 1450 0 0 {name=uy1n model=nmos_slvt nfin=1}
C {lab_pin.sym} 280 1450 0 0 {name=l69 lab=ckn}
C {lab_pin.sym} 320 1420 0 1 {name=l70 lab=ckyb}
C {lab_pin.sym} 320 1450 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 320 1480 0 1 {name=l72 lab=vss}
T {1 fin: copy of ud1n} 260 1495 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 1640 0 0 0.4 0.4 {}
C {capa.sym} 0 1730 0 0 {name=C1 value="\{0.15f*wire\}"}
C {lab_pin.sym} 0 1700 0 1 {name=l73 lab=ckeb}
C {lab_pin.sym} 0 1760 0 1 {name=l74 lab=vss}
C {capa.sym} 120 1730 0 0 {name=C2 value="\{0.15f*wire\}"}
C {lab_pin.sym} 120 1700 0 1 {name=l75 lab=ckob}
C {lab_pin.sym} 120 1760 0 1 {name=l76 lab=vss}
C {capa.sym} 240 1730 0 0 {name=C3 value="\{0.15f*wire\}"}
C {lab_pin.sym} 240 1700 0 1 {name=l77 lab=ckdb}
C {lab_pin.sym} 240 1760 0 1 {name=l78 lab=vss}
C {capa.sym} 360 1730 0 0 {name=C4 value="\{0.15f*wire\}"}
C {lab_pin.sym} 360 1700 0 1 {name=l79 lab=ckyb}
C {lab_pin.sym} 360 1760 0 1 {name=l80 lab=vss}
