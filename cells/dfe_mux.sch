v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=qp}
C {ipin.sym} -200 30 0 0 {name=p2 lab=qm}
C {ipin.sym} -200 60 0 0 {name=p3 lab=sel}
C {ipin.sym} -200 90 0 0 {name=p4 lab=force}
C {ipin.sym} -200 120 0 0 {name=p5 lab=value}
C {ipin.sym} -200 150 0 0 {name=p6 lab=ck}
C {opin.sym} -200 180 0 0 {name=p7 lab=d}
C {iopin.sym} -200 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p9 lab=vss}
T {SELECT} -40 240 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 330 0 0 {name=ufp model=pmos_lvt nfin=1}
C {lab_pin.sym} -20 330 0 0 {name=l1 lab=force}
C {lab_pin.sym} 20 300 0 1 {name=l2 lab=forceb}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 360 0 1 {name=l4 lab=vdd}
T {1 fin: static calibration input} -40 375 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 330 0 0 {name=ufn model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 330 0 0 {name=l5 lab=force}
C {lab_pin.sym} 320 300 0 1 {name=l6 lab=forceb}
C {lab_pin.sym} 320 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 360 0 1 {name=l8 lab=vss}
T {1 fin: static calibration input} 260 375 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 330 0 0 {name=usp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 330 0 0 {name=l9 lab=value}
C {lab_pin.sym} 620 300 0 1 {name=l10 lab=s_pa}
C {lab_pin.sym} 620 330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 360 0 1 {name=l12 lab=vdd}
T {1 fin: select path has a whole UI} 560 375 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 330 0 0 {name=usp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 880 330 0 0 {name=l13 lab=force}
C {lab_pin.sym} 920 300 0 1 {name=l14 lab=s_pa}
C {lab_pin.sym} 920 330 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 360 0 1 {name=l16 lab=vdd}
T {1 fin: select path has a whole UI} 860 375 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 330 0 0 {name=usp3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 330 0 0 {name=l17 lab=sel}
C {lab_pin.sym} 1220 300 0 1 {name=l18 lab=sb}
C {lab_pin.sym} 1220 330 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 360 0 1 {name=l20 lab=s_pa}
T {1 fin: light load on the other phase's d} 1160 375 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 330 0 0 {name=usp4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 330 0 0 {name=l21 lab=forceb}
C {lab_pin.sym} 1520 300 0 1 {name=l22 lab=sb}
C {lab_pin.sym} 1520 330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 360 0 1 {name=l24 lab=s_pa}
T {1 fin: select path has a whole UI} 1460 375 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 330 0 0 {name=usn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 330 0 0 {name=l25 lab=value}
C {lab_pin.sym} 1820 300 0 1 {name=l26 lab=sb}
C {lab_pin.sym} 1820 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1820 360 0 1 {name=l28 lab=s_na}
T {1 fin: select path has a whole UI} 1760 375 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 330 0 0 {name=usn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2080 330 0 0 {name=l29 lab=force}
C {lab_pin.sym} 2120 300 0 1 {name=l30 lab=s_na}
C {lab_pin.sym} 2120 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2120 360 0 1 {name=l32 lab=vss}
T {1 fin: select path has a whole UI} 2060 375 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 570 0 0 {name=usn3 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 570 0 0 {name=l33 lab=sel}
C {lab_pin.sym} 20 540 0 1 {name=l34 lab=sb}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=s_nb}
T {1 fin: light load on the other phase's d} -40 615 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 570 0 0 {name=usn4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 570 0 0 {name=l37 lab=forceb}
C {lab_pin.sym} 320 540 0 1 {name=l38 lab=s_nb}
C {lab_pin.sym} 320 570 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l40 lab=vss}
T {1 fin: select path has a whole UI} 260 615 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 570 0 0 {name=usp model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 570 0 0 {name=l41 lab=sb}
C {lab_pin.sym} 620 540 0 1 {name=l42 lab=s}
C {lab_pin.sym} 620 570 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 600 0 1 {name=l44 lab=vdd}
T {1 fin: select path has a whole UI} 560 615 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 570 0 0 {name=usn model=nmos_lvt nfin=1}
C {lab_pin.sym} 880 570 0 0 {name=l45 lab=sb}
C {lab_pin.sym} 920 540 0 1 {name=l46 lab=s}
C {lab_pin.sym} 920 570 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l48 lab=vss}
T {1 fin: select path has a whole UI} 860 615 0 0 0.2 0.2 {}
T {BRANCH ENABLES} -40 760 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 850 0 0 {name=ueppa model=pmos_slvt nfin=2}
C {lab_pin.sym} -20 850 0 0 {name=l49 lab=s}
C {lab_pin.sym} 20 820 0 1 {name=l50 lab=epb}
C {lab_pin.sym} 20 850 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l52 lab=vdd}
T {2 fins: opens the +h1 branch before q arrives} -40 895 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 850 0 0 {name=ueppb model=pmos_slvt nfin=2}
C {lab_pin.sym} 280 850 0 0 {name=l53 lab=ck}
C {lab_pin.sym} 320 820 0 1 {name=l54 lab=epb}
C {lab_pin.sym} 320 850 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 320 880 0 1 {name=l56 lab=vdd}
T {2 fins: opens the +h1 branch before q arrives} 260 895 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 850 0 0 {name=uepna model=nmos_slvt nfin=2}
C {lab_pin.sym} 580 850 0 0 {name=l57 lab=s}
C {lab_pin.sym} 620 820 0 1 {name=l58 lab=epb}
C {lab_pin.sym} 620 850 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 620 880 0 1 {name=l60 lab=uep_m}
T {2 fins: opens the +h1 branch before q arrives} 560 895 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 850 0 0 {name=uepnb model=nmos_slvt nfin=2}
C {lab_pin.sym} 880 850 0 0 {name=l61 lab=ck}
C {lab_pin.sym} 920 820 0 1 {name=l62 lab=uep_m}
C {lab_pin.sym} 920 850 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 880 0 1 {name=l64 lab=vss}
T {2 fins: opens the +h1 branch before q arrives} 860 895 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 850 0 0 {name=uepip model=pmos_slvt nfin=2}
C {lab_pin.sym} 1180 850 0 0 {name=l65 lab=epb}
C {lab_pin.sym} 1220 820 0 1 {name=l66 lab=ep}
C {lab_pin.sym} 1220 850 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 880 0 1 {name=l68 lab=vdd}
T {2 fins: opens the +h1 branch before q arrives} 1160 895 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 850 0 0 {name=uepin model=nmos_slvt nfin=2}
C {lab_pin.sym} 1480 850 0 0 {name=l69 lab=epb}
C {lab_pin.sym} 1520 820 0 1 {name=l70 lab=ep}
C {lab_pin.sym} 1520 850 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1520 880 0 1 {name=l72 lab=vss}
T {2 fins: opens the +h1 branch before q arrives} 1460 895 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 850 0 0 {name=uempa model=pmos_slvt nfin=2}
C {lab_pin.sym} 1780 850 0 0 {name=l73 lab=sb}
C {lab_pin.sym} 1820 820 0 1 {name=l74 lab=emb}
C {lab_pin.sym} 1820 850 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1820 880 0 1 {name=l76 lab=vdd}
T {2 fins: opens the -h1 branch before q arrives} 1760 895 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2100 850 0 0 {name=uempb model=pmos_slvt nfin=2}
C {lab_pin.sym} 2080 850 0 0 {name=l77 lab=ck}
C {lab_pin.sym} 2120 820 0 1 {name=l78 lab=emb}
C {lab_pin.sym} 2120 850 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2120 880 0 1 {name=l80 lab=vdd}
T {2 fins: opens the -h1 branch before q arrives} 2060 895 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1090 0 0 {name=uemna model=nmos_slvt nfin=2}
C {lab_pin.sym} -20 1090 0 0 {name=l81 lab=sb}
C {lab_pin.sym} 20 1060 0 1 {name=l82 lab=emb}
C {lab_pin.sym} 20 1090 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l84 lab=uem_m}
T {2 fins: opens the -h1 branch before q arrives} -40 1135 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 1090 0 0 {name=uemnb model=nmos_slvt nfin=2}
C {lab_pin.sym} 280 1090 0 0 {name=l85 lab=ck}
C {lab_pin.sym} 320 1060 0 1 {name=l86 lab=uem_m}
C {lab_pin.sym} 320 1090 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 320 1120 0 1 {name=l88 lab=vss}
T {2 fins: opens the -h1 branch before q arrives} 260 1135 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 1090 0 0 {name=uemip model=pmos_slvt nfin=2}
C {lab_pin.sym} 580 1090 0 0 {name=l89 lab=emb}
C {lab_pin.sym} 620 1060 0 1 {name=l90 lab=em}
C {lab_pin.sym} 620 1090 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 620 1120 0 1 {name=l92 lab=vdd}
T {2 fins: opens the -h1 branch before q arrives} 560 1135 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 1090 0 0 {name=uemin model=nmos_slvt nfin=2}
C {lab_pin.sym} 880 1090 0 0 {name=l93 lab=emb}
C {lab_pin.sym} 920 1060 0 1 {name=l94 lab=em}
C {lab_pin.sym} 920 1090 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 1120 0 1 {name=l96 lab=vss}
T {2 fins: opens the -h1 branch before q arrives} 860 1135 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 1090 0 0 {name=uckp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 1090 0 0 {name=l97 lab=ck}
C {lab_pin.sym} 1220 1060 0 1 {name=l98 lab=ckb}
C {lab_pin.sym} 1220 1090 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1220 1120 0 1 {name=l100 lab=vdd}
T {1 fin: keeper enable, not timing critical} 1160 1135 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 1090 0 0 {name=uckn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1480 1090 0 0 {name=l101 lab=ck}
C {lab_pin.sym} 1520 1060 0 1 {name=l102 lab=ckb}
C {lab_pin.sym} 1520 1090 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1520 1120 0 1 {name=l104 lab=vss}
T {1 fin: keeper enable, not timing critical} 1460 1135 0 0 0.2 0.2 {}
T {MUX AND RETIMING LATCH} -40 1280 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 1370 0 0 {name=ubppe model=pmos_slvt nfin=4}
C {lab_pin.sym} -20 1370 0 0 {name=l105 lab=epb}
C {lab_pin.sym} 20 1340 0 1 {name=l106 lab=ubp_pm}
C {lab_pin.sym} 20 1370 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l108 lab=vdd}
T {4 fins: qp to d within 20 ps at ss} -40 1415 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 1370 0 0 {name=ubppd model=pmos_slvt nfin=4}
C {lab_pin.sym} 280 1370 0 0 {name=l109 lab=qp}
C {lab_pin.sym} 320 1340 0 1 {name=l110 lab=x}
C {lab_pin.sym} 320 1370 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 320 1400 0 1 {name=l112 lab=ubp_pm}
T {4 fins: qp to d within 20 ps at ss} 260 1415 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 1370 0 0 {name=ubpnd model=nmos_slvt nfin=4}
C {lab_pin.sym} 580 1370 0 0 {name=l113 lab=qp}
C {lab_pin.sym} 620 1340 0 1 {name=l114 lab=x}
C {lab_pin.sym} 620 1370 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 620 1400 0 1 {name=l116 lab=ubp_nm}
T {4 fins: qp to d within 20 ps at ss} 560 1415 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 1370 0 0 {name=ubpne model=nmos_slvt nfin=4}
C {lab_pin.sym} 880 1370 0 0 {name=l117 lab=ep}
C {lab_pin.sym} 920 1340 0 1 {name=l118 lab=ubp_nm}
C {lab_pin.sym} 920 1370 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 920 1400 0 1 {name=l120 lab=vss}
T {4 fins: qp to d within 20 ps at ss} 860 1415 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 1370 0 0 {name=ubmpe model=pmos_slvt nfin=4}
C {lab_pin.sym} 1180 1370 0 0 {name=l121 lab=emb}
C {lab_pin.sym} 1220 1340 0 1 {name=l122 lab=ubm_pm}
C {lab_pin.sym} 1220 1370 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1220 1400 0 1 {name=l124 lab=vdd}
T {4 fins: qm to d within 20 ps at ss} 1160 1415 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 1370 0 0 {name=ubmpd model=pmos_slvt nfin=4}
C {lab_pin.sym} 1480 1370 0 0 {name=l125 lab=qm}
C {lab_pin.sym} 1520 1340 0 1 {name=l126 lab=x}
C {lab_pin.sym} 1520 1370 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1520 1400 0 1 {name=l128 lab=ubm_pm}
T {4 fins: qm to d within 20 ps at ss} 1460 1415 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 1370 0 0 {name=ubmnd model=nmos_slvt nfin=4}
C {lab_pin.sym} 1780 1370 0 0 {name=l129 lab=qm}
C {lab_pin.sym} 1820 1340 0 1 {name=l130 lab=x}
C {lab_pin.sym} 1820 1370 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1820 1400 0 1 {name=l132 lab=ubm_nm}
T {4 fins: qm to d within 20 ps at ss} 1760 1415 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 1370 0 0 {name=ubmne model=nmos_slvt nfin=4}
C {lab_pin.sym} 2080 1370 0 0 {name=l133 lab=em}
C {lab_pin.sym} 2120 1340 0 1 {name=l134 lab=ubm_nm}
C {lab_pin.sym} 2120 1370 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2120 1400 0 1 {name=l136 lab=vss}
T {4 fins: qm to d within 20 ps at ss} 2060 1415 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1610 0 0 {name=ukppe model=pmos_lvt nfin=1}
C {lab_pin.sym} -20 1610 0 0 {name=l137 lab=ck}
C {lab_pin.sym} 20 1580 0 1 {name=l138 lab=ukp_pm}
C {lab_pin.sym} 20 1610 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 1640 0 1 {name=l140 lab=vdd}
T {1 fin: holds x while ck is low} -40 1655 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 1610 0 0 {name=ukppd model=pmos_lvt nfin=1}
C {lab_pin.sym} 280 1610 0 0 {name=l141 lab=d}
C {lab_pin.sym} 320 1580 0 1 {name=l142 lab=x}
C {lab_pin.sym} 320 1610 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 320 1640 0 1 {name=l144 lab=ukp_pm}
T {1 fin: holds x while ck is low} 260 1655 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 1610 0 0 {name=ukpnd model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 1610 0 0 {name=l145 lab=d}
C {lab_pin.sym} 620 1580 0 1 {name=l146 lab=x}
C {lab_pin.sym} 620 1610 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 620 1640 0 1 {name=l148 lab=ukp_nm}
T {1 fin: holds x while ck is low} 560 1655 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 1610 0 0 {name=ukpne model=nmos_lvt nfin=1}
C {lab_pin.sym} 880 1610 0 0 {name=l149 lab=ckb}
C {lab_pin.sym} 920 1580 0 1 {name=l150 lab=ukp_nm}
C {lab_pin.sym} 920 1610 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 920 1640 0 1 {name=l152 lab=vss}
T {1 fin: holds x while ck is low} 860 1655 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 1610 0 0 {name=uop model=pmos_slvt nfin=5}
C {lab_pin.sym} 1180 1610 0 0 {name=l153 lab=x}
C {lab_pin.sym} 1220 1580 0 1 {name=l154 lab=d}
C {lab_pin.sym} 1220 1610 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1220 1640 0 1 {name=l156 lab=vdd}
T {5 fins: drives the other phase's select and the deserialiser} 1160 1655 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 1610 0 0 {name=uon model=nmos_slvt nfin=5}
C {lab_pin.sym} 1480 1610 0 0 {name=l157 lab=x}
C {lab_pin.sym} 1520 1580 0 1 {name=l158 lab=d}
C {lab_pin.sym} 1520 1610 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1520 1640 0 1 {name=l160 lab=vss}
T {5 fins: drives the other phase's select and the deserialiser} 1460 1655 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 1800 0 0 0.4 0.4 {}
C {capa.sym} 0 1890 0 0 {name=C1 value="\{0.15f*wire\}"}
C {lab_pin.sym} 0 1860 0 1 {name=l161 lab=ckb}
C {lab_pin.sym} 0 1920 0 1 {name=l162 lab=vss}
C {capa.sym} 120 1890 0 0 {name=C2 value="\{0.15f*wire\}"}
C {lab_pin.sym} 120 1860 0 1 {name=l163 lab=em}
C {lab_pin.sym} 120 1920 0 1 {name=l164 lab=vss}
C {capa.sym} 240 1890 0 0 {name=C3 value="\{0.15f*wire\}"}
C {lab_pin.sym} 240 1860 0 1 {name=l165 lab=emb}
C {lab_pin.sym} 240 1920 0 1 {name=l166 lab=vss}
C {capa.sym} 360 1890 0 0 {name=C4 value="\{0.15f*wire\}"}
C {lab_pin.sym} 360 1860 0 1 {name=l167 lab=ep}
C {lab_pin.sym} 360 1920 0 1 {name=l168 lab=vss}
C {capa.sym} 480 1890 0 0 {name=C5 value="\{0.15f*wire\}"}
C {lab_pin.sym} 480 1860 0 1 {name=l169 lab=epb}
C {lab_pin.sym} 480 1920 0 1 {name=l170 lab=vss}
C {capa.sym} 600 1890 0 0 {name=C6 value="\{0.15f*wire\}"}
C {lab_pin.sym} 600 1860 0 1 {name=l171 lab=forceb}
C {lab_pin.sym} 600 1920 0 1 {name=l172 lab=vss}
C {capa.sym} 720 1890 0 0 {name=C7 value="\{0.15f*wire\}"}
C {lab_pin.sym} 720 1860 0 1 {name=l173 lab=s}
C {lab_pin.sym} 720 1920 0 1 {name=l174 lab=vss}
C {capa.sym} 840 1890 0 0 {name=C8 value="\{0.15f*wire\}"}
C {lab_pin.sym} 840 1860 0 1 {name=l175 lab=s_na}
C {lab_pin.sym} 840 1920 0 1 {name=l176 lab=vss}
C {capa.sym} 960 1890 0 0 {name=C9 value="\{0.15f*wire\}"}
C {lab_pin.sym} 960 1860 0 1 {name=l177 lab=s_nb}
C {lab_pin.sym} 960 1920 0 1 {name=l178 lab=vss}
C {capa.sym} 1080 1890 0 0 {name=C10 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1080 1860 0 1 {name=l179 lab=s_pa}
C {lab_pin.sym} 1080 1920 0 1 {name=l180 lab=vss}
C {capa.sym} 1200 1890 0 0 {name=C11 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1200 1860 0 1 {name=l181 lab=sb}
C {lab_pin.sym} 1200 1920 0 1 {name=l182 lab=vss}
C {capa.sym} 1320 1890 0 0 {name=C12 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1320 1860 0 1 {name=l183 lab=ubm_nm}
C {lab_pin.sym} 1320 1920 0 1 {name=l184 lab=vss}
C {capa.sym} 0 2030 0 0 {name=C13 value="\{0.15f*wire\}"}
C {lab_pin.sym} 0 2000 0 1 {name=l185 lab=ubm_pm}
C {lab_pin.sym} 0 2060 0 1 {name=l186 lab=vss}
C {capa.sym} 120 2030 0 0 {name=C14 value="\{0.15f*wire\}"}
C {lab_pin.sym} 120 2000 0 1 {name=l187 lab=ubp_nm}
C {lab_pin.sym} 120 2060 0 1 {name=l188 lab=vss}
C {capa.sym} 240 2030 0 0 {name=C15 value="\{0.15f*wire\}"}
C {lab_pin.sym} 240 2000 0 1 {name=l189 lab=ubp_pm}
C {lab_pin.sym} 240 2060 0 1 {name=l190 lab=vss}
C {capa.sym} 360 2030 0 0 {name=C16 value="\{0.15f*wire\}"}
C {lab_pin.sym} 360 2000 0 1 {name=l191 lab=uem_m}
C {lab_pin.sym} 360 2060 0 1 {name=l192 lab=vss}
C {capa.sym} 480 2030 0 0 {name=C17 value="\{0.15f*wire\}"}
C {lab_pin.sym} 480 2000 0 1 {name=l193 lab=uep_m}
C {lab_pin.sym} 480 2060 0 1 {name=l194 lab=vss}
C {capa.sym} 600 2030 0 0 {name=C18 value="\{0.15f*wire\}"}
C {lab_pin.sym} 600 2000 0 1 {name=l195 lab=ukp_nm}
C {lab_pin.sym} 600 2060 0 1 {name=l196 lab=vss}
C {capa.sym} 720 2030 0 0 {name=C19 value="\{0.15f*wire\}"}
C {lab_pin.sym} 720 2000 0 1 {name=l197 lab=ukp_pm}
C {lab_pin.sym} 720 2060 0 1 {name=l198 lab=vss}
C {capa.sym} 840 2030 0 0 {name=C20 value="\{0.15f*wire\}"}
C {lab_pin.sym} 840 2000 0 1 {name=l199 lab=x}
C {lab_pin.sym} 840 2060 0 1 {name=l200 lab=vss}
