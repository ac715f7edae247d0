v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=qp}
C {ipin.sym} -200 30 0 0 {name=p2 lab=qpb}
C {ipin.sym} -200 60 0 0 {name=p3 lab=qm}
C {ipin.sym} -200 90 0 0 {name=p4 lab=qmb}
C {ipin.sym} -200 120 0 0 {name=p5 lab=sel}
C {ipin.sym} -200 150 0 0 {name=p6 lab=selb}
C {ipin.sym} -200 180 0 0 {name=p7 lab=force}
C {ipin.sym} -200 210 0 0 {name=p8 lab=value}
C {ipin.sym} -200 240 0 0 {name=p9 lab=ck}
C {opin.sym} -200 270 0 0 {name=p10 lab=d}
C {opin.sym} -200 300 0 0 {name=p11 lab=db}
C {iopin.sym} -200 330 0 0 {name=p12 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p13 lab=vss}
T {STATIC CALIBRATION INPUTS} -40 390 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 480 0 0 {name=ufbp model=pmos_lvt nfin=1}
C {lab_pin.sym} -20 480 0 0 {name=l1 lab=force}
C {lab_pin.sym} 20 450 0 1 {name=l2 lab=forceb}
C {lab_pin.sym} 20 480 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l4 lab=vdd}
T {1 fin: force is static, set by a register} -40 525 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 480 0 0 {name=ufbn model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 480 0 0 {name=l5 lab=force}
C {lab_pin.sym} 320 450 0 1 {name=l6 lab=forceb}
C {lab_pin.sym} 320 480 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 510 0 1 {name=l8 lab=vss}
T {1 fin: force is static, set by a register} 260 525 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 480 0 0 {name=uvbp model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 480 0 0 {name=l9 lab=value}
C {lab_pin.sym} 620 450 0 1 {name=l10 lab=valueb}
C {lab_pin.sym} 620 480 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 510 0 1 {name=l12 lab=vdd}
T {1 fin: value is static, set by a register} 560 525 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 480 0 0 {name=uvbn model=nmos_lvt nfin=1}
C {lab_pin.sym} 880 480 0 0 {name=l13 lab=value}
C {lab_pin.sym} 920 450 0 1 {name=l14 lab=valueb}
C {lab_pin.sym} 920 480 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 510 0 1 {name=l16 lab=vss}
T {1 fin: value is static, set by a register} 860 525 0 0 0.2 0.2 {}
T {ENABLES, ONE GATE FROM THE SELECT} -40 910 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 1000 0 0 {name=uasn model=nmos_slvt nfin=3}
C {lab_pin.sym} -20 1000 0 0 {name=l17 lab=sel}
C {lab_pin.sym} 20 970 0 1 {name=l18 lab=a}
C {lab_pin.sym} 20 1000 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 1030 0 1 {name=l20 lab=a_n}
T {3 fins: a settles before q even for a select at the clock edge} -40 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 1000 0 0 {name=uafn model=nmos_lvt nfin=4}
C {lab_pin.sym} 280 1000 0 0 {name=l21 lab=forceb}
C {lab_pin.sym} 320 970 0 1 {name=l22 lab=a_n}
C {lab_pin.sym} 320 1000 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 1030 0 1 {name=l24 lab=vss}
T {4 fins: always on in mission mode, wide to add little to the sel device} 260 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 1000 0 0 {name=uavn model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 1000 0 0 {name=l25 lab=value}
C {lab_pin.sym} 620 970 0 1 {name=l26 lab=a}
C {lab_pin.sym} 620 1000 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 1030 0 1 {name=l28 lab=a_f}
T {1 fin: forced path, static} 560 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 1000 0 0 {name=uaff model=nmos_lvt nfin=1}
C {lab_pin.sym} 880 1000 0 0 {name=l29 lab=force}
C {lab_pin.sym} 920 970 0 1 {name=l30 lab=a_f}
C {lab_pin.sym} 920 1000 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 1030 0 1 {name=l32 lab=vss}
T {1 fin: forced path, static} 860 1045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 1000 0 0 {name=uasp model=pmos_slvt nfin=3}
C {lab_pin.sym} 1180 1000 0 0 {name=l33 lab=sel}
C {lab_pin.sym} 1220 970 0 1 {name=l34 lab=a}
C {lab_pin.sym} 1220 1000 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 1030 0 1 {name=l36 lab=a_p}
T {3 fins: as uasn, for the other edge} 1160 1045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 1000 0 0 {name=uafbp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 1000 0 0 {name=l37 lab=forceb}
C {lab_pin.sym} 1520 970 0 1 {name=l38 lab=a}
C {lab_pin.sym} 1520 1000 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1520 1030 0 1 {name=l40 lab=a_p}
T {1 fin: forced path, static} 1460 1045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 1000 0 0 {name=uafp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1780 1000 0 0 {name=l41 lab=force}
C {lab_pin.sym} 1820 970 0 1 {name=l42 lab=a_p}
C {lab_pin.sym} 1820 1000 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 1030 0 1 {name=l44 lab=vdd}
T {4 fins: always on in mission mode, wide to add little to the sel device} 1760 1045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2100 1000 0 0 {name=uavp model=pmos_lvt nfin=1}
C {lab_pin.sym} 2080 1000 0 0 {name=l45 lab=value}
C {lab_pin.sym} 2120 970 0 1 {name=l46 lab=a_p}
C {lab_pin.sym} 2120 1000 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2120 1030 0 1 {name=l48 lab=vdd}
T {1 fin: forced path, static} 2060 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1240 0 0 {name=ubsn model=nmos_slvt nfin=3}
C {lab_pin.sym} -20 1240 0 0 {name=l49 lab=selb}
C {lab_pin.sym} 20 1210 0 1 {name=l50 lab=b}
C {lab_pin.sym} 20 1240 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 1270 0 1 {name=l52 lab=b_n}
T {3 fins: as uasn, from the select's complement} -40 1285 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 1240 0 0 {name=ubfn model=nmos_lvt nfin=4}
C {lab_pin.sym} 280 1240 0 0 {name=l53 lab=forceb}
C {lab_pin.sym} 320 1210 0 1 {name=l54 lab=b_n}
C {lab_pin.sym} 320 1240 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 1270 0 1 {name=l56 lab=vss}
T {4 fins: as uafn} 260 1285 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 1240 0 0 {name=ubvn model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 1240 0 0 {name=l57 lab=valueb}
C {lab_pin.sym} 620 1210 0 1 {name=l58 lab=b}
C {lab_pin.sym} 620 1240 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 620 1270 0 1 {name=l60 lab=b_f}
T {1 fin: forced path, static} 560 1285 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 1240 0 0 {name=ubff model=nmos_lvt nfin=1}
C {lab_pin.sym} 880 1240 0 0 {name=l61 lab=force}
C {lab_pin.sym} 920 1210 0 1 {name=l62 lab=b_f}
C {lab_pin.sym} 920 1240 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 1270 0 1 {name=l64 lab=vss}
T {1 fin: forced path, static} 860 1285 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 1240 0 0 {name=ubsp model=pmos_slvt nfin=3}
C {lab_pin.sym} 1180 1240 0 0 {name=l65 lab=selb}
C {lab_pin.sym} 1220 1210 0 1 {name=l66 lab=b}
C {lab_pin.sym} 1220 1240 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 1270 0 1 {name=l68 lab=b_p}
T {3 fins: as uasp, from the select's complement} 1160 1285 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 1240 0 0 {name=ubfbp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 1240 0 0 {name=l69 lab=forceb}
C {lab_pin.sym} 1520 1210 0 1 {name=l70 lab=b}
C {lab_pin.sym} 1520 1240 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1520 1270 0 1 {name=l72 lab=b_p}
T {1 fin: forced path, static} 1460 1285 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 1240 0 0 {name=ubfp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1780 1240 0 0 {name=l73 lab=force}
C {lab_pin.sym} 1820 1210 0 1 {name=l74 lab=b_p}
C {lab_pin.sym} 1820 1240 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1820 1270 0 1 {name=l76 lab=vdd}
T {4 fins: as uafp} 1760 1285 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2100 1240 0 0 {name=ubvp model=pmos_lvt nfin=1}
C {lab_pin.sym} 2080 1240 0 0 {name=l77 lab=valueb}
C {lab_pin.sym} 2120 1210 0 1 {name=l78 lab=b_p}
C {lab_pin.sym} 2120 1240 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2120 1270 0 1 {name=l80 lab=vdd}
T {1 fin: forced path, static} 2060 1285 0 0 0.2 0.2 {}
T {CLOCK COMPLEMENT} -40 1670 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 1760 0 0 {name=uckp model=pmos_slvt nfin=4}
C {lab_pin.sym} -20 1760 0 0 {name=l81 lab=ck}
C {lab_pin.sym} 20 1730 0 1 {name=l82 lab=ckb}
C {lab_pin.sym} 20 1760 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1790 0 1 {name=l84 lab=vdd}
T {4 fins: opens the header as ck rises, well before q arrives} -40 1805 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 1760 0 0 {name=uckn model=nmos_slvt nfin=4}
C {lab_pin.sym} 280 1760 0 0 {name=l85 lab=ck}
C {lab_pin.sym} 320 1730 0 1 {name=l86 lab=ckb}
C {lab_pin.sym} 320 1760 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 320 1790 0 1 {name=l88 lab=vss}
T {4 fins: closes the header and opens the keepers as ck falls} 260 1805 0 0 0.2 0.2 {}
T {BRANCHES: Q NEXT TO THE OUTPUT, ENABLE, THEN THE SHARED CLOCKED FOOTER AND HEADER} -40 2190 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 2280 0 0 {name=udpn model=nmos_slvt nfin=3}
C {lab_pin.sym} -20 2280 0 0 {name=l89 lab=qp}
C {lab_pin.sym} 20 2250 0 1 {name=l90 lab=db}
C {lab_pin.sym} 20 2280 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 2310 0 1 {name=l92 lab=np}
T {3 fins: qp pulls db low; more fins slow the slicer's q, which also drives this gate} -40 2325 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 2280 0 0 {name=udpnb model=nmos_slvt nfin=3}
C {lab_pin.sym} 280 2280 0 0 {name=l93 lab=qpb}
C {lab_pin.sym} 320 2250 0 1 {name=l94 lab=d}
C {lab_pin.sym} 320 2280 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 320 2310 0 1 {name=l96 lab=np}
T {3 fins: qpb pulls d low, as udpn} 260 2325 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 2280 0 0 {name=udmn model=nmos_slvt nfin=3}
C {lab_pin.sym} 580 2280 0 0 {name=l97 lab=qm}
C {lab_pin.sym} 620 2250 0 1 {name=l98 lab=db}
C {lab_pin.sym} 620 2280 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 620 2310 0 1 {name=l100 lab=nm}
T {3 fins: qm pulls db low, as udpn} 560 2325 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 2280 0 0 {name=udmnb model=nmos_slvt nfin=3}
C {lab_pin.sym} 880 2280 0 0 {name=l101 lab=qmb}
C {lab_pin.sym} 920 2250 0 1 {name=l102 lab=d}
C {lab_pin.sym} 920 2280 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 920 2310 0 1 {name=l104 lab=nm}
T {3 fins: qmb pulls d low, as udpn} 860 2325 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 2280 0 0 {name=udpp model=pmos_slvt nfin=4}
C {lab_pin.sym} 1180 2280 0 0 {name=l105 lab=qp}
C {lab_pin.sym} 1220 2250 0 1 {name=l106 lab=db}
C {lab_pin.sym} 1220 2280 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1220 2310 0 1 {name=l108 lab=pp}
T {4 fins: qp pulls db high; 6 fins gave 2 ps less decision to d but 0.4 ps more slicer clock to q} 1160 2325 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 2280 0 0 {name=udppb model=pmos_slvt nfin=4}
C {lab_pin.sym} 1480 2280 0 0 {name=l109 lab=qpb}
C {lab_pin.sym} 1520 2250 0 1 {name=l110 lab=d}
C {lab_pin.sym} 1520 2280 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1520 2310 0 1 {name=l112 lab=pp}
T {4 fins: qpb pulls d high, as udpp} 1460 2325 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 2280 0 0 {name=udmp model=pmos_slvt nfin=4}
C {lab_pin.sym} 1780 2280 0 0 {name=l113 lab=qm}
C {lab_pin.sym} 1820 2250 0 1 {name=l114 lab=db}
C {lab_pin.sym} 1820 2280 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1820 2310 0 1 {name=l116 lab=pm}
T {4 fins: qm pulls db high, as udpp} 1760 2325 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2100 2280 0 0 {name=udmpb model=pmos_slvt nfin=4}
C {lab_pin.sym} 2080 2280 0 0 {name=l117 lab=qmb}
C {lab_pin.sym} 2120 2250 0 1 {name=l118 lab=d}
C {lab_pin.sym} 2120 2280 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2120 2310 0 1 {name=l120 lab=pm}
T {4 fins: qmb pulls d high, as udpp} 2060 2325 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 2520 0 0 {name=uenp model=nmos_slvt nfin=6}
C {lab_pin.sym} -20 2520 0 0 {name=l121 lab=b}
C {lab_pin.sym} 20 2490 0 1 {name=l122 lab=np}
C {lab_pin.sym} 20 2520 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 2550 0 1 {name=l124 lab=f}
T {6 fins: +h1 branch enable, shared by d and db} -40 2565 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 2520 0 0 {name=uenm model=nmos_slvt nfin=6}
C {lab_pin.sym} 280 2520 0 0 {name=l125 lab=a}
C {lab_pin.sym} 320 2490 0 1 {name=l126 lab=nm}
C {lab_pin.sym} 320 2520 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 320 2550 0 1 {name=l128 lab=f}
T {6 fins: -h1 branch enable, shared by d and db} 260 2565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 2520 0 0 {name=uepp model=pmos_slvt nfin=8}
C {lab_pin.sym} 580 2520 0 0 {name=l129 lab=a}
C {lab_pin.sym} 620 2490 0 1 {name=l130 lab=pp}
C {lab_pin.sym} 620 2520 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 620 2550 0 1 {name=l132 lab=h}
T {8 fins: +h1 branch enable, wider than the nmos for the pmos's lower drive} 560 2565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 2520 0 0 {name=uepm model=pmos_slvt nfin=8}
C {lab_pin.sym} 880 2520 0 0 {name=l133 lab=b}
C {lab_pin.sym} 920 2490 0 1 {name=l134 lab=pm}
C {lab_pin.sym} 920 2520 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 920 2550 0 1 {name=l136 lab=h}
T {8 fins: -h1 branch enable, as uepp} 860 2565 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 2520 0 0 {name=uft model=nmos_slvt nfin=8}
C {lab_pin.sym} 1180 2520 0 0 {name=l137 lab=ck}
C {lab_pin.sym} 1220 2490 0 1 {name=l138 lab=f}
C {lab_pin.sym} 1220 2520 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1220 2550 0 1 {name=l140 lab=vss}
T {8 fins: one branch conducts at a time, so one footer serves all four} 1160 2565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 2520 0 0 {name=uhd model=pmos_slvt nfin=10}
C {lab_pin.sym} 1480 2520 0 0 {name=l141 lab=ckb}
C {lab_pin.sym} 1520 2490 0 1 {name=l142 lab=h}
C {lab_pin.sym} 1520 2520 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1520 2550 0 1 {name=l144 lab=vdd}
T {10 fins: one header for all four, wider for the pmos} 1460 2565 0 0 0.2 0.2 {}
T {KEEPERS WHILE CK IS LOW} -40 2950 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 3040 0 0 {name=ukdp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} -20 3040 0 0 {name=l145 lab=db}
C {lab_pin.sym} 20 3010 0 1 {name=l146 lab=kd_p}
C {lab_pin.sym} 20 3040 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 3070 0 1 {name=l148 lab=vdd}
T {1 fin: holds d from db, weak against the branches} -40 3085 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 3040 0 0 {name=ukdp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 280 3040 0 0 {name=l149 lab=ck}
C {lab_pin.sym} 320 3010 0 1 {name=l150 lab=d}
C {lab_pin.sym} 320 3040 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 320 3070 0 1 {name=l152 lab=kd_p}
T {1 fin: off while ck is high} 260 3085 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 3040 0 0 {name=ukdn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 3040 0 0 {name=l153 lab=ckb}
C {lab_pin.sym} 620 3010 0 1 {name=l154 lab=d}
C {lab_pin.sym} 620 3040 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 620 3070 0 1 {name=l156 lab=kd_n}
T {1 fin: off while ck is high} 560 3085 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 3040 0 0 {name=ukdn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 880 3040 0 0 {name=l157 lab=db}
C {lab_pin.sym} 920 3010 0 1 {name=l158 lab=kd_n}
C {lab_pin.sym} 920 3040 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 920 3070 0 1 {name=l160 lab=vss}
T {1 fin: holds d from db, weak against the branches} 860 3085 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 3040 0 0 {name=ukbp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 3040 0 0 {name=l161 lab=d}
C {lab_pin.sym} 1220 3010 0 1 {name=l162 lab=kb_p}
C {lab_pin.sym} 1220 3040 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1220 3070 0 1 {name=l164 lab=vdd}
T {1 fin: holds db from d, weak against the branches} 1160 3085 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 3040 0 0 {name=ukbp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 3040 0 0 {name=l165 lab=ck}
C {lab_pin.sym} 1520 3010 0 1 {name=l166 lab=db}
C {lab_pin.sym} 1520 3040 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1520 3070 0 1 {name=l168 lab=kb_p}
T {1 fin: off while ck is high} 1460 3085 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 3040 0 0 {name=ukbn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 3040 0 0 {name=l169 lab=ckb}
C {lab_pin.sym} 1820 3010 0 1 {name=l170 lab=db}
C {lab_pin.sym} 1820 3040 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1820 3070 0 1 {name=l172 lab=kb_n}
T {1 fin: off while ck is high} 1760 3085 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 3040 0 0 {name=ukbn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2080 3040 0 0 {name=l173 lab=d}
C {lab_pin.sym} 2120 3010 0 1 {name=l174 lab=kb_n}
C {lab_pin.sym} 2120 3040 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2120 3070 0 1 {name=l176 lab=vss}
T {1 fin: holds db from d, weak against the branches} 2060 3085 0 0 0.2 0.2 {}
T {WIRE LOADS: 0.15 fF times wire on every internal net} -40 3470 0 0 0.4 0.4 {}
C {capa.sym} 0 3560 0 0 {name=C1 value="\{0.15f*wire\}"}
C {lab_pin.sym} 0 3530 0 1 {name=l177 lab=forceb}
C {lab_pin.sym} 0 3590 0 1 {name=l178 lab=vss}
C {capa.sym} 120 3560 0 0 {name=C2 value="\{0.15f*wire\}"}
C {lab_pin.sym} 120 3530 0 1 {name=l179 lab=valueb}
C {lab_pin.sym} 120 3590 0 1 {name=l180 lab=vss}
C {capa.sym} 240 3560 0 0 {name=C3 value="\{0.15f*wire\}"}
C {lab_pin.sym} 240 3530 0 1 {name=l181 lab=a}
C {lab_pin.sym} 240 3590 0 1 {name=l182 lab=vss}
C {capa.sym} 360 3560 0 0 {name=C4 value="\{0.15f*wire\}"}
C {lab_pin.sym} 360 3530 0 1 {name=l183 lab=a_n}
C {lab_pin.sym} 360 3590 0 1 {name=l184 lab=vss}
C {capa.sym} 480 3560 0 0 {name=C5 value="\{0.15f*wire\}"}
C {lab_pin.sym} 480 3530 0 1 {name=l185 lab=a_f}
C {lab_pin.sym} 480 3590 0 1 {name=l186 lab=vss}
C {capa.sym} 600 3560 0 0 {name=C6 value="\{0.15f*wire\}"}
C {lab_pin.sym} 600 3530 0 1 {name=l187 lab=a_p}
C {lab_pin.sym} 600 3590 0 1 {name=l188 lab=vss}
C {capa.sym} 720 3560 0 0 {name=C7 value="\{0.15f*wire\}"}
C {lab_pin.sym} 720 3530 0 1 {name=l189 lab=b}
C {lab_pin.sym} 720 3590 0 1 {name=l190 lab=vss}
C {capa.sym} 840 3560 0 0 {name=C8 value="\{0.15f*wire\}"}
C {lab_pin.sym} 840 3530 0 1 {name=l191 lab=b_n}
C {lab_pin.sym} 840 3590 0 1 {name=l192 lab=vss}
C {capa.sym} 960 3560 0 0 {name=C9 value="\{0.15f*wire\}"}
C {lab_pin.sym} 960 3530 0 1 {name=l193 lab=b_f}
C {lab_pin.sym} 960 3590 0 1 {name=l194 lab=vss}
C {capa.sym} 1080 3560 0 0 {name=C10 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1080 3530 0 1 {name=l195 lab=b_p}
C {lab_pin.sym} 1080 3590 0 1 {name=l196 lab=vss}
C {capa.sym} 1200 3560 0 0 {name=C11 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1200 3530 0 1 {name=l197 lab=ckb}
C {lab_pin.sym} 1200 3590 0 1 {name=l198 lab=vss}
C {capa.sym} 1320 3560 0 0 {name=C12 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1320 3530 0 1 {name=l199 lab=np}
C {lab_pin.sym} 1320 3590 0 1 {name=l200 lab=vss}
C {capa.sym} 0 3700 0 0 {name=C13 value="\{0.15f*wire\}"}
C {lab_pin.sym} 0 3670 0 1 {name=l201 lab=nm}
C {lab_pin.sym} 0 3730 0 1 {name=l202 lab=vss}
C {capa.sym} 120 3700 0 0 {name=C14 value="\{0.15f*wire\}"}
C {lab_pin.sym} 120 3670 0 1 {name=l203 lab=pp}
C {lab_pin.sym} 120 3730 0 1 {name=l204 lab=vss}
C {capa.sym} 240 3700 0 0 {name=C15 value="\{0.15f*wire\}"}
C {lab_pin.sym} 240 3670 0 1 {name=l205 lab=pm}
C {lab_pin.sym} 240 3730 0 1 {name=l206 lab=vss}
C {capa.sym} 360 3700 0 0 {name=C16 value="\{0.15f*wire\}"}
C {lab_pin.sym} 360 3670 0 1 {name=l207 lab=f}
C {lab_pin.sym} 360 3730 0 1 {name=l208 lab=vss}
C {capa.sym} 480 3700 0 0 {name=C17 value="\{0.15f*wire\}"}
C {lab_pin.sym} 480 3670 0 1 {name=l209 lab=h}
C {lab_pin.sym} 480 3730 0 1 {name=l210 lab=vss}
C {capa.sym} 600 3700 0 0 {name=C18 value="\{0.15f*wire\}"}
C {lab_pin.sym} 600 3670 0 1 {name=l211 lab=kd_p}
C {lab_pin.sym} 600 3730 0 1 {name=l212 lab=vss}
C {capa.sym} 720 3700 0 0 {name=C19 value="\{0.15f*wire\}"}
C {lab_pin.sym} 720 3670 0 1 {name=l213 lab=kd_n}
C {lab_pin.sym} 720 3730 0 1 {name=l214 lab=vss}
C {capa.sym} 840 3700 0 0 {name=C20 value="\{0.15f*wire\}"}
C {lab_pin.sym} 840 3670 0 1 {name=l215 lab=kb_p}
C {lab_pin.sym} 840 3730 0 1 {name=l216 lab=vss}
C {capa.sym} 960 3700 0 0 {name=C21 value="\{0.15f*wire\}"}
C {lab_pin.sym} 960 3670 0 1 {name=l217 lab=kb_n}
C {lab_pin.sym} 960 3730 0 1 {name=l218 lab=vss}
