v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {ipin.sym} -200 30 0 0 {name=p2 lab=ck}
C {opin.sym} -200 60 0 0 {name=p3 lab=q}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vss}
T {CLOCK} -40 120 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 210 0 0 {name=uc1p model=pmos_lvt nfin=1}
C {lab_pin.sym} -20 210 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 20 180 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 20 210 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l4 lab=vdd}
T {1 fin: light load on the clock net} -40 255 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 210 0 0 {name=uc1n model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 210 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 320 180 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} 320 210 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 240 0 1 {name=l8 lab=vss}
T {1 fin: light load on the clock net} 260 255 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 210 0 0 {name=uc2p model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 210 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 620 180 0 1 {name=l10 lab=ckd}
C {lab_pin.sym} 620 210 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 240 0 1 {name=l12 lab=vdd}
T {2 fins: drives four gates of the latches} 560 255 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 210 0 0 {name=uc2n model=nmos_lvt nfin=2}
C {lab_pin.sym} 880 210 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 920 180 0 1 {name=l14 lab=ckd}
C {lab_pin.sym} 920 210 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 240 0 1 {name=l16 lab=vss}
T {2 fins: drives four gates of the latches} 860 255 0 0 0.2 0.2 {}
T {MASTER} -40 400 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 490 0 0 {name=umtn model=nmos_lvt nfin=2}
C {lab_pin.sym} -20 490 0 0 {name=l17 lab=ckb}
C {lab_pin.sym} 20 460 0 1 {name=l18 lab=um_s}
C {lab_pin.sym} 20 490 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l20 lab=d}
T {2 fins: settles within half of 125 ps} -40 535 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 490 0 0 {name=umtp model=pmos_lvt nfin=2}
C {lab_pin.sym} 280 490 0 0 {name=l21 lab=ckd}
C {lab_pin.sym} 320 460 0 1 {name=l22 lab=um_s}
C {lab_pin.sym} 320 490 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 320 520 0 1 {name=l24 lab=d}
T {2 fins: settles within half of 125 ps} 260 535 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 490 0 0 {name=umip model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 490 0 0 {name=l25 lab=um_s}
C {lab_pin.sym} 620 460 0 1 {name=l26 lab=mo}
C {lab_pin.sym} 620 490 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 520 0 1 {name=l28 lab=vdd}
T {2 fins: settles within half of 125 ps} 560 535 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 490 0 0 {name=umin model=nmos_lvt nfin=2}
C {lab_pin.sym} 880 490 0 0 {name=l29 lab=um_s}
C {lab_pin.sym} 920 460 0 1 {name=l30 lab=mo}
C {lab_pin.sym} 920 490 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=l32 lab=vss}
T {2 fins: settles within half of 125 ps} 860 535 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 490 0 0 {name=umkpe model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 490 0 0 {name=l33 lab=ckb}
C {lab_pin.sym} 1220 460 0 1 {name=l34 lab=umk_pm}
C {lab_pin.sym} 1220 490 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 520 0 1 {name=l36 lab=vdd}
T {1 fin: master keeper} 1160 535 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 490 0 0 {name=umkpd model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 490 0 0 {name=l37 lab=mo}
C {lab_pin.sym} 1520 460 0 1 {name=l38 lab=um_s}
C {lab_pin.sym} 1520 490 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1520 520 0 1 {name=l40 lab=umk_pm}
T {1 fin: master keeper} 1460 535 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 490 0 0 {name=umknd model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 490 0 0 {name=l41 lab=mo}
C {lab_pin.sym} 1820 460 0 1 {name=l42 lab=um_s}
C {lab_pin.sym} 1820 490 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1820 520 0 1 {name=l44 lab=umk_nm}
T {1 fin: master keeper} 1760 535 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 490 0 0 {name=umkne model=nmos_lvt nfin=1}
C {lab_pin.sym} 2080 490 0 0 {name=l45 lab=ckd}
C {lab_pin.sym} 2120 460 0 1 {name=l46 lab=umk_nm}
C {lab_pin.sym} 2120 490 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2120 520 0 1 {name=l48 lab=vss}
T {1 fin: master keeper} 2060 535 0 0 0.2 0.2 {}
T {SLAVE} -40 680 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 770 0 0 {name=ustn model=nmos_lvt nfin=2}
C {lab_pin.sym} -20 770 0 0 {name=l49 lab=ckd}
C {lab_pin.sym} 20 740 0 1 {name=l50 lab=us_s}
C {lab_pin.sym} 20 770 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=mo}
T {2 fins: settles within half of 125 ps} -40 815 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 770 0 0 {name=ustp model=pmos_lvt nfin=2}
C {lab_pin.sym} 280 770 0 0 {name=l53 lab=ckb}
C {lab_pin.sym} 320 740 0 1 {name=l54 lab=us_s}
C {lab_pin.sym} 320 770 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 320 800 0 1 {name=l56 lab=mo}
T {2 fins: settles within half of 125 ps} 260 815 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 770 0 0 {name=usip model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 770 0 0 {name=l57 lab=us_s}
C {lab_pin.sym} 620 740 0 1 {name=l58 lab=so}
C {lab_pin.sym} 620 770 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 620 800 0 1 {name=l60 lab=vdd}
T {2 fins: settles within half of 125 ps} 560 815 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 770 0 0 {name=usin model=nmos_lvt nfin=2}
C {lab_pin.sym} 880 770 0 0 {name=l61 lab=us_s}
C {lab_pin.sym} 920 740 0 1 {name=l62 lab=so}
C {lab_pin.sym} 920 770 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l64 lab=vss}
T {2 fins: settles within half of 125 ps} 860 815 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 770 0 0 {name=uskpe model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 770 0 0 {name=l65 lab=ckd}
C {lab_pin.sym} 1220 740 0 1 {name=l66 lab=usk_pm}
C {lab_pin.sym} 1220 770 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 800 0 1 {name=l68 lab=vdd}
T {1 fin: slave keeper} 1160 815 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 770 0 0 {name=uskpd model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 770 0 0 {name=l69 lab=so}
C {lab_pin.sym} 1520 740 0 1 {name=l70 lab=us_s}
C {lab_pin.sym} 1520 770 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1520 800 0 1 {name=l72 lab=usk_pm}
T {1 fin: slave keeper} 1460 815 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 770 0 0 {name=usknd model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 770 0 0 {name=l73 lab=so}
C {lab_pin.sym} 1820 740 0 1 {name=l74 lab=us_s}
C {lab_pin.sym} 1820 770 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l76 lab=usk_nm}
T {1 fin: slave keeper} 1760 815 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 770 0 0 {name=uskne model=nmos_lvt nfin=1}
C {lab_pin.sym} 2080 770 0 0 {name=l77 lab=ckb}
C {lab_pin.sym} 2120 740 0 1 {name=l78 lab=usk_nm}
C {lab_pin.sym} 2120 770 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l80 lab=vss}
T {1 fin: slave keeper} 2060 815 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1010 0 0 {name=uqp model=pmos_lvt nfin=2}
C {lab_pin.sym} -20 1010 0 0 {name=l81 lab=us_s}
C {lab_pin.sym} 20 980 0 1 {name=l82 lab=q}
C {lab_pin.sym} 20 1010 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l84 lab=vdd}
T {2 fins: drives one demux input} -40 1055 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 1010 0 0 {name=uqn model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 1010 0 0 {name=l85 lab=us_s}
C {lab_pin.sym} 320 980 0 1 {name=l86 lab=q}
C {lab_pin.sym} 320 1010 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 320 1040 0 1 {name=l88 lab=vss}
T {2 fins: drives one demux input} 260 1055 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 1200 0 0 0.4 0.4 {}
C {capa.sym} 0 1290 0 0 {name=C1 value="\{0.15f*wire\}"}
C {lab_pin.sym} 0 1260 0 1 {name=l89 lab=ckb}
C {lab_pin.sym} 0 1320 0 1 {name=l90 lab=vss}
C {capa.sym} 120 1290 0 0 {name=C2 value="\{0.15f*wire\}"}
C {lab_pin.sym} 120 1260 0 1 {name=l91 lab=ckd}
C {lab_pin.sym} 120 1320 0 1 {name=l92 lab=vss}
C {capa.sym} 240 1290 0 0 {name=C3 value="\{0.15f*wire\}"}
C {lab_pin.sym} 240 1260 0 1 {name=l93 lab=mo}
C {lab_pin.sym} 240 1320 0 1 {name=l94 lab=vss}
C {capa.sym} 360 1290 0 0 {name=C4 value="\{0.15f*wire\}"}
C {lab_pin.sym} 360 1260 0 1 {name=l95 lab=so}
C {lab_pin.sym} 360 1320 0 1 {name=l96 lab=vss}
C {capa.sym} 480 1290 0 0 {name=C5 value="\{0.15f*wire\}"}
C {lab_pin.sym} 480 1260 0 1 {name=l97 lab=um_s}
C {lab_pin.sym} 480 1320 0 1 {name=l98 lab=vss}
C {capa.sym} 600 1290 0 0 {name=C6 value="\{0.15f*wire\}"}
C {lab_pin.sym} 600 1260 0 1 {name=l99 lab=umk_nm}
C {lab_pin.sym} 600 1320 0 1 {name=l100 lab=vss}
C {capa.sym} 720 1290 0 0 {name=C7 value="\{0.15f*wire\}"}
C {lab_pin.sym} 720 1260 0 1 {name=l101 lab=umk_pm}
C {lab_pin.sym} 720 1320 0 1 {name=l102 lab=vss}
C {capa.sym} 840 1290 0 0 {name=C8 value="\{0.15f*wire\}"}
C {lab_pin.sym} 840 1260 0 1 {name=l103 lab=us_s}
C {lab_pin.sym} 840 1320 0 1 {name=l104 lab=vss}
C {capa.sym} 960 1290 0 0 {name=C9 value="\{0.15f*wire\}"}
C {lab_pin.sym} 960 1260 0 1 {name=l105 lab=usk_nm}
C {lab_pin.sym} 960 1320 0 1 {name=l106 lab=vss}
C {capa.sym} 1080 1290 0 0 {name=C10 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1080 1260 0 1 {name=l107 lab=usk_pm}
C {lab_pin.sym} 1080 1320 0 1 {name=l108 lab=vss}
C {ipin.sym} -200 1500 0 0 {name=p9 lab=rst}
T {RESET} -300 1600 0 0 0.3 0.3 {}
C {sym/nfet.sym} -300 1700 0 0 {name=urst0 model=nmos_lvt nfin=1}
C {lab_pin.sym} -280 1670 0 1 {name=lr0d lab=um_s}
C {lab_pin.sym} -320 1700 0 0 {name=lr0g lab=rst}
C {lab_pin.sym} -280 1730 0 1 {name=lr0s lab=vss}
C {lab_pin.sym} -280 1700 0 1 {name=lr0b lab=vss}
T {1 fin: clears the store while the dividers are reset, so no latch starts balanced} -250 1675 0 0 0.2 0.2 {}
C {sym/nfet.sym} 120 1700 0 0 {name=urst1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 140 1670 0 1 {name=lr1d lab=us_s}
C {lab_pin.sym} 100 1700 0 0 {name=lr1g lab=rst}
C {lab_pin.sym} 140 1730 0 1 {name=lr1s lab=vss}
C {lab_pin.sym} 140 1700 0 1 {name=lr1b lab=vss}
T {as urst0} 170 1675 0 0 0.2 0.2 {}
