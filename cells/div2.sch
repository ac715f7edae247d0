v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -200 30 0 0 {name=p2 lab=rst}
C {opin.sym} -200 60 0 0 {name=p3 lab=q}
C {opin.sym} -200 90 0 0 {name=p4 lab=qb}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vss}
T {CLOCK AND RESET} -40 150 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 240 0 0 {name=uc1p model=pmos_lvt nfin=2}
C {lab_pin.sym} -20 240 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 20 210 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 20 240 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 270 0 1 {name=l4 lab=vdd}
T {2 fins: light load on the clock net} -40 285 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 240 0 0 {name=uc1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 240 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 320 210 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} 320 240 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 270 0 1 {name=l8 lab=vss}
T {2 fins: light load on the clock net} 260 285 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 240 0 0 {name=uc2p model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 240 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 620 210 0 1 {name=l10 lab=ckd}
C {lab_pin.sym} 620 240 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 270 0 1 {name=l12 lab=vdd}
T {2 fins: drives four gates of the latches} 560 285 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 240 0 0 {name=uc2n model=nmos_lvt nfin=2}
C {lab_pin.sym} 880 240 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 920 210 0 1 {name=l14 lab=ckd}
C {lab_pin.sym} 920 240 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 270 0 1 {name=l16 lab=vss}
T {2 fins: drives four gates of the latches} 860 285 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 240 0 0 {name=urp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 240 0 0 {name=l17 lab=rst}
C {lab_pin.sym} 1220 210 0 1 {name=l18 lab=rstb}
C {lab_pin.sym} 1220 240 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 270 0 1 {name=l20 lab=vdd}
T {1 fin: reset is static} 1160 285 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 240 0 0 {name=urn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1480 240 0 0 {name=l21 lab=rst}
C {lab_pin.sym} 1520 210 0 1 {name=l22 lab=rstb}
C {lab_pin.sym} 1520 240 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 270 0 1 {name=l24 lab=vss}
T {1 fin: reset is static} 1460 285 0 0 0.2 0.2 {}
T {MASTER} -40 430 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 520 0 0 {name=umtn model=nmos_lvt nfin=2}
C {lab_pin.sym} -20 520 0 0 {name=l25 lab=ckb}
C {lab_pin.sym} 20 490 0 1 {name=l26 lab=ma}
C {lab_pin.sym} 20 520 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l28 lab=sa}
T {2 fins: toggle loop well inside 62.5 ps} -40 565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 520 0 0 {name=umtp model=pmos_lvt nfin=2}
C {lab_pin.sym} 280 520 0 0 {name=l29 lab=ckd}
C {lab_pin.sym} 320 490 0 1 {name=l30 lab=ma}
C {lab_pin.sym} 320 520 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 320 550 0 1 {name=l32 lab=sa}
T {2 fins: toggle loop well inside 62.5 ps} 260 565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 520 0 0 {name=umgpa model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 520 0 0 {name=l33 lab=ma}
C {lab_pin.sym} 620 490 0 1 {name=l34 lab=mb}
C {lab_pin.sym} 620 520 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 620 550 0 1 {name=l36 lab=vdd}
T {2 fins: master forced to q=0 by reset} 560 565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 520 0 0 {name=umgpb model=pmos_lvt nfin=2}
C {lab_pin.sym} 880 520 0 0 {name=l37 lab=rstb}
C {lab_pin.sym} 920 490 0 1 {name=l38 lab=mb}
C {lab_pin.sym} 920 520 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 920 550 0 1 {name=l40 lab=vdd}
T {2 fins: master forced to q=0 by reset} 860 565 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 520 0 0 {name=umgna model=nmos_lvt nfin=2}
C {lab_pin.sym} 1180 520 0 0 {name=l41 lab=ma}
C {lab_pin.sym} 1220 490 0 1 {name=l42 lab=mb}
C {lab_pin.sym} 1220 520 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 550 0 1 {name=l44 lab=umg_m}
T {2 fins: master forced to q=0 by reset} 1160 565 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 520 0 0 {name=umgnb model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 520 0 0 {name=l45 lab=rstb}
C {lab_pin.sym} 1520 490 0 1 {name=l46 lab=umg_m}
C {lab_pin.sym} 1520 520 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 550 0 1 {name=l48 lab=vss}
T {2 fins: master forced to q=0 by reset} 1460 565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 520 0 0 {name=umkpe model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 520 0 0 {name=l49 lab=ckb}
C {lab_pin.sym} 1820 490 0 1 {name=l50 lab=umk_pm}
C {lab_pin.sym} 1820 520 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1820 550 0 1 {name=l52 lab=vdd}
T {1 fin: master keeper} 1760 565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2100 520 0 0 {name=umkpd model=pmos_lvt nfin=1}
C {lab_pin.sym} 2080 520 0 0 {name=l53 lab=mb}
C {lab_pin.sym} 2120 490 0 1 {name=l54 lab=ma}
C {lab_pin.sym} 2120 520 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2120 550 0 1 {name=l56 lab=umk_pm}
T {1 fin: master keeper} 2060 565 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 760 0 0 {name=umknd model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 760 0 0 {name=l57 lab=mb}
C {lab_pin.sym} 20 730 0 1 {name=l58 lab=ma}
C {lab_pin.sym} 20 760 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 790 0 1 {name=l60 lab=umk_nm}
T {1 fin: master keeper} -40 805 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 760 0 0 {name=umkne model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 760 0 0 {name=l61 lab=ckd}
C {lab_pin.sym} 320 730 0 1 {name=l62 lab=umk_nm}
C {lab_pin.sym} 320 760 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 790 0 1 {name=l64 lab=vss}
T {1 fin: master keeper} 260 805 0 0 0.2 0.2 {}
T {SLAVE} -40 950 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 1040 0 0 {name=ustn model=nmos_lvt nfin=2}
C {lab_pin.sym} -20 1040 0 0 {name=l65 lab=ckd}
C {lab_pin.sym} 20 1010 0 1 {name=l66 lab=sa}
C {lab_pin.sym} 20 1040 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 1070 0 1 {name=l68 lab=mb}
T {2 fins: toggle loop well inside 62.5 ps} -40 1085 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 1040 0 0 {name=ustp model=pmos_lvt nfin=2}
C {lab_pin.sym} 280 1040 0 0 {name=l69 lab=ckb}
C {lab_pin.sym} 320 1010 0 1 {name=l70 lab=sa}
C {lab_pin.sym} 320 1040 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 320 1070 0 1 {name=l72 lab=mb}
T {2 fins: toggle loop well inside 62.5 ps} 260 1085 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 1040 0 0 {name=usgpb model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 1040 0 0 {name=l73 lab=rst}
C {lab_pin.sym} 620 1010 0 1 {name=l74 lab=usg_m}
C {lab_pin.sym} 620 1040 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 620 1070 0 1 {name=l76 lab=vdd}
T {2 fins: slave forced to q=0 by reset} 560 1085 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 1040 0 0 {name=usgpa model=pmos_lvt nfin=2}
C {lab_pin.sym} 880 1040 0 0 {name=l77 lab=sa}
C {lab_pin.sym} 920 1010 0 1 {name=l78 lab=sb}
C {lab_pin.sym} 920 1040 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 920 1070 0 1 {name=l80 lab=usg_m}
T {2 fins: slave forced to q=0 by reset} 860 1085 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 1040 0 0 {name=usgna model=nmos_lvt nfin=2}
C {lab_pin.sym} 1180 1040 0 0 {name=l81 lab=sa}
C {lab_pin.sym} 1220 1010 0 1 {name=l82 lab=sb}
C {lab_pin.sym} 1220 1040 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1220 1070 0 1 {name=l84 lab=vss}
T {2 fins: slave forced to q=0 by reset} 1160 1085 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 1040 0 0 {name=usgnb model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 1040 0 0 {name=l85 lab=rst}
C {lab_pin.sym} 1520 1010 0 1 {name=l86 lab=sb}
C {lab_pin.sym} 1520 1040 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1520 1070 0 1 {name=l88 lab=vss}
T {2 fins: slave forced to q=0 by reset} 1460 1085 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 1040 0 0 {name=uskpe model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 1040 0 0 {name=l89 lab=ckd}
C {lab_pin.sym} 1820 1010 0 1 {name=l90 lab=usk_pm}
C {lab_pin.sym} 1820 1040 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1820 1070 0 1 {name=l92 lab=vdd}
T {1 fin: slave keeper} 1760 1085 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2100 1040 0 0 {name=uskpd model=pmos_lvt nfin=1}
C {lab_pin.sym} 2080 1040 0 0 {name=l93 lab=sb}
C {lab_pin.sym} 2120 1010 0 1 {name=l94 lab=sa}
C {lab_pin.sym} 2120 1040 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2120 1070 0 1 {name=l96 lab=usk_pm}
T {1 fin: slave keeper} 2060 1085 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1280 0 0 {name=usknd model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 1280 0 0 {name=l97 lab=sb}
C {lab_pin.sym} 20 1250 0 1 {name=l98 lab=sa}
C {lab_pin.sym} 20 1280 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 1310 0 1 {name=l100 lab=usk_nm}
T {1 fin: slave keeper} -40 1325 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 1280 0 0 {name=uskne model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 1280 0 0 {name=l101 lab=ckb}
C {lab_pin.sym} 320 1250 0 1 {name=l102 lab=usk_nm}
C {lab_pin.sym} 320 1280 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 320 1310 0 1 {name=l104 lab=vss}
T {1 fin: slave keeper} 260 1325 0 0 0.2 0.2 {}
T {OUTPUTS} -40 1470 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 1560 0 0 {name=uqp model=pmos_lvt nfin=4}
C {lab_pin.sym} -20 1560 0 0 {name=l105 lab=sa}
C {lab_pin.sym} 20 1530 0 1 {name=l106 lab=q}
C {lab_pin.sym} 20 1560 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1590 0 1 {name=l108 lab=vdd}
T {4 fins: drives the next stage and the demux clocks} -40 1605 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 1560 0 0 {name=uqn model=nmos_lvt nfin=4}
C {lab_pin.sym} 280 1560 0 0 {name=l109 lab=sa}
C {lab_pin.sym} 320 1530 0 1 {name=l110 lab=q}
C {lab_pin.sym} 320 1560 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 320 1590 0 1 {name=l112 lab=vss}
T {4 fins: drives the next stage and the demux clocks} 260 1605 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 1560 0 0 {name=uqbp model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 1560 0 0 {name=l113 lab=sb}
C {lab_pin.sym} 620 1530 0 1 {name=l114 lab=qb}
C {lab_pin.sym} 620 1560 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 620 1590 0 1 {name=l116 lab=vdd}
T {1 fin: complement output, light load} 560 1605 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 1560 0 0 {name=uqbn model=nmos_lvt nfin=1}
C {lab_pin.sym} 880 1560 0 0 {name=l117 lab=sb}
C {lab_pin.sym} 920 1530 0 1 {name=l118 lab=qb}
C {lab_pin.sym} 920 1560 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 920 1590 0 1 {name=l120 lab=vss}
T {1 fin: complement output, light load} 860 1605 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 1750 0 0 0.4 0.4 {}
C {capa.sym} 0 1840 0 0 {name=C1 value="\{0.15f*wire\}"}
C {lab_pin.sym} 0 1810 0 1 {name=l121 lab=ckb}
C {lab_pin.sym} 0 1870 0 1 {name=l122 lab=vss}
C {capa.sym} 120 1840 0 0 {name=C2 value="\{0.15f*wire\}"}
C {lab_pin.sym} 120 1810 0 1 {name=l123 lab=ckd}
C {lab_pin.sym} 120 1870 0 1 {name=l124 lab=vss}
C {capa.sym} 240 1840 0 0 {name=C3 value="\{0.15f*wire\}"}
C {lab_pin.sym} 240 1810 0 1 {name=l125 lab=ma}
C {lab_pin.sym} 240 1870 0 1 {name=l126 lab=vss}
C {capa.sym} 360 1840 0 0 {name=C4 value="\{0.15f*wire\}"}
C {lab_pin.sym} 360 1810 0 1 {name=l127 lab=mb}
C {lab_pin.sym} 360 1870 0 1 {name=l128 lab=vss}
C {capa.sym} 480 1840 0 0 {name=C5 value="\{0.15f*wire\}"}
C {lab_pin.sym} 480 1810 0 1 {name=l129 lab=rstb}
C {lab_pin.sym} 480 1870 0 1 {name=l130 lab=vss}
C {capa.sym} 600 1840 0 0 {name=C6 value="\{0.15f*wire\}"}
C {lab_pin.sym} 600 1810 0 1 {name=l131 lab=sa}
C {lab_pin.sym} 600 1870 0 1 {name=l132 lab=vss}
C {capa.sym} 720 1840 0 0 {name=C7 value="\{0.15f*wire\}"}
C {lab_pin.sym} 720 1810 0 1 {name=l133 lab=sb}
C {lab_pin.sym} 720 1870 0 1 {name=l134 lab=vss}
C {capa.sym} 840 1840 0 0 {name=C8 value="\{0.15f*wire\}"}
C {lab_pin.sym} 840 1810 0 1 {name=l135 lab=umg_m}
C {lab_pin.sym} 840 1870 0 1 {name=l136 lab=vss}
C {capa.sym} 960 1840 0 0 {name=C9 value="\{0.15f*wire\}"}
C {lab_pin.sym} 960 1810 0 1 {name=l137 lab=umk_nm}
C {lab_pin.sym} 960 1870 0 1 {name=l138 lab=vss}
C {capa.sym} 1080 1840 0 0 {name=C10 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1080 1810 0 1 {name=l139 lab=umk_pm}
C {lab_pin.sym} 1080 1870 0 1 {name=l140 lab=vss}
C {capa.sym} 1200 1840 0 0 {name=C11 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1200 1810 0 1 {name=l141 lab=usg_m}
C {lab_pin.sym} 1200 1870 0 1 {name=l142 lab=vss}
C {capa.sym} 1320 1840 0 0 {name=C12 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1320 1810 0 1 {name=l143 lab=usk_nm}
C {lab_pin.sym} 1320 1870 0 1 {name=l144 lab=vss}
C {capa.sym} 0 1980 0 0 {name=C13 value="\{0.15f*wire\}"}
C {lab_pin.sym} 0 1950 0 1 {name=l145 lab=usk_pm}
C {lab_pin.sym} 0 2010 0 1 {name=l146 lab=vss}
