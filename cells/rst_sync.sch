v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -200 30 0 0 {name=p2 lab=arst}
C {opin.sym} -200 60 0 0 {name=p3 lab=rst}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vss}
T {CLOCK AND SET} -40 120 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 210 0 0 {name=uc1p model=pmos_lvt nfin=1}
C {lab_pin.sym} -20 210 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 20 180 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 20 210 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l4 lab=vdd}
T {1 fin: light load on the even clock} -40 255 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 210 0 0 {name=uc1n model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 210 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 320 180 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} 320 210 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 240 0 1 {name=l8 lab=vss}
T {1 fin: light load on the even clock} 260 255 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 210 0 0 {name=uc2p model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 210 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 620 180 0 1 {name=l10 lab=ckd}
C {lab_pin.sym} 620 210 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 240 0 1 {name=l12 lab=vdd}
T {2 fins: drives the latch gates of both flops} 560 255 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 210 0 0 {name=uc2n model=nmos_lvt nfin=2}
C {lab_pin.sym} 880 210 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 920 180 0 1 {name=l14 lab=ckd}
C {lab_pin.sym} 920 210 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 240 0 1 {name=l16 lab=vss}
T {2 fins: drives the latch gates of both flops} 860 255 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 210 0 0 {name=uap model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 210 0 0 {name=l17 lab=arst}
C {lab_pin.sym} 1220 180 0 1 {name=l18 lab=arstb}
C {lab_pin.sym} 1220 210 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 240 0 1 {name=l20 lab=vdd}
T {1 fin: reset input is static} 1160 255 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 210 0 0 {name=uan model=nmos_lvt nfin=1}
C {lab_pin.sym} 1480 210 0 0 {name=l21 lab=arst}
C {lab_pin.sym} 1520 180 0 1 {name=l22 lab=arstb}
C {lab_pin.sym} 1520 210 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 240 0 1 {name=l24 lab=vss}
T {1 fin: reset input is static} 1460 255 0 0 0.2 0.2 {}
T {FLOP 1} -40 400 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 490 0 0 {name=umt1n model=nmos_lvt nfin=2}
C {lab_pin.sym} -20 490 0 0 {name=l25 lab=ckb}
C {lab_pin.sym} 20 460 0 1 {name=l26 lab=m1a}
C {lab_pin.sym} 20 490 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l28 lab=vss}
T {2 fins: no timing pressure at 8 GHz} -40 535 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 490 0 0 {name=umt1p model=pmos_lvt nfin=2}
C {lab_pin.sym} 280 490 0 0 {name=l29 lab=ckd}
C {lab_pin.sym} 320 460 0 1 {name=l30 lab=m1a}
C {lab_pin.sym} 320 490 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 320 520 0 1 {name=l32 lab=vss}
T {2 fins: no timing pressure at 8 GHz} 260 535 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 490 0 0 {name=umg1pb model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 490 0 0 {name=l33 lab=arst}
C {lab_pin.sym} 620 460 0 1 {name=l34 lab=umg1_m}
C {lab_pin.sym} 620 490 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 620 520 0 1 {name=l36 lab=vdd}
T {2 fins: set forces the master low} 560 535 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 490 0 0 {name=umg1pa model=pmos_lvt nfin=2}
C {lab_pin.sym} 880 490 0 0 {name=l37 lab=m1a}
C {lab_pin.sym} 920 460 0 1 {name=l38 lab=m1b}
C {lab_pin.sym} 920 490 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 920 520 0 1 {name=l40 lab=umg1_m}
T {2 fins: set forces the master low} 860 535 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 490 0 0 {name=umg1na model=nmos_lvt nfin=2}
C {lab_pin.sym} 1180 490 0 0 {name=l41 lab=m1a}
C {lab_pin.sym} 1220 460 0 1 {name=l42 lab=m1b}
C {lab_pin.sym} 1220 490 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l44 lab=vss}
T {2 fins: set forces the master low} 1160 535 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 490 0 0 {name=umg1nb model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 490 0 0 {name=l45 lab=arst}
C {lab_pin.sym} 1520 460 0 1 {name=l46 lab=m1b}
C {lab_pin.sym} 1520 490 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 520 0 1 {name=l48 lab=vss}
T {2 fins: set forces the master low} 1460 535 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 490 0 0 {name=umk1pe model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 490 0 0 {name=l49 lab=ckb}
C {lab_pin.sym} 1820 460 0 1 {name=l50 lab=umk1_pm}
C {lab_pin.sym} 1820 490 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1820 520 0 1 {name=l52 lab=vdd}
T {1 fin: master keeper} 1760 535 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2100 490 0 0 {name=umk1pd model=pmos_lvt nfin=1}
C {lab_pin.sym} 2080 490 0 0 {name=l53 lab=m1b}
C {lab_pin.sym} 2120 460 0 1 {name=l54 lab=m1a}
C {lab_pin.sym} 2120 490 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2120 520 0 1 {name=l56 lab=umk1_pm}
T {1 fin: master keeper} 2060 535 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 730 0 0 {name=umk1nd model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 730 0 0 {name=l57 lab=m1b}
C {lab_pin.sym} 20 700 0 1 {name=l58 lab=m1a}
C {lab_pin.sym} 20 730 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 760 0 1 {name=l60 lab=umk1_nm}
T {1 fin: master keeper} -40 775 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 730 0 0 {name=umk1ne model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 730 0 0 {name=l61 lab=ckd}
C {lab_pin.sym} 320 700 0 1 {name=l62 lab=umk1_nm}
C {lab_pin.sym} 320 730 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 760 0 1 {name=l64 lab=vss}
T {1 fin: master keeper} 260 775 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 730 0 0 {name=ust1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 730 0 0 {name=l65 lab=ckd}
C {lab_pin.sym} 620 700 0 1 {name=l66 lab=s1a}
C {lab_pin.sym} 620 730 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 620 760 0 1 {name=l68 lab=m1b}
T {2 fins: no timing pressure at 8 GHz} 560 775 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 730 0 0 {name=ust1p model=pmos_lvt nfin=2}
C {lab_pin.sym} 880 730 0 0 {name=l69 lab=ckb}
C {lab_pin.sym} 920 700 0 1 {name=l70 lab=s1a}
C {lab_pin.sym} 920 730 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 920 760 0 1 {name=l72 lab=m1b}
T {2 fins: no timing pressure at 8 GHz} 860 775 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 730 0 0 {name=usg1pa model=pmos_lvt nfin=2}
C {lab_pin.sym} 1180 730 0 0 {name=l73 lab=s1a}
C {lab_pin.sym} 1220 700 0 1 {name=l74 lab=q1}
C {lab_pin.sym} 1220 730 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1220 760 0 1 {name=l76 lab=vdd}
T {2 fins: set forces q high at once} 1160 775 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 730 0 0 {name=usg1pb model=pmos_lvt nfin=2}
C {lab_pin.sym} 1480 730 0 0 {name=l77 lab=arstb}
C {lab_pin.sym} 1520 700 0 1 {name=l78 lab=q1}
C {lab_pin.sym} 1520 730 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1520 760 0 1 {name=l80 lab=vdd}
T {2 fins: set forces q high at once} 1460 775 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 730 0 0 {name=usg1na model=nmos_lvt nfin=2}
C {lab_pin.sym} 1780 730 0 0 {name=l81 lab=s1a}
C {lab_pin.sym} 1820 700 0 1 {name=l82 lab=q1}
C {lab_pin.sym} 1820 730 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1820 760 0 1 {name=l84 lab=usg1_m}
T {2 fins: set forces q high at once} 1760 775 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 730 0 0 {name=usg1nb model=nmos_lvt nfin=2}
C {lab_pin.sym} 2080 730 0 0 {name=l85 lab=arstb}
C {lab_pin.sym} 2120 700 0 1 {name=l86 lab=usg1_m}
C {lab_pin.sym} 2120 730 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2120 760 0 1 {name=l88 lab=vss}
T {2 fins: set forces q high at once} 2060 775 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 970 0 0 {name=usk1pe model=pmos_lvt nfin=1}
C {lab_pin.sym} -20 970 0 0 {name=l89 lab=ckd}
C {lab_pin.sym} 20 940 0 1 {name=l90 lab=usk1_pm}
C {lab_pin.sym} 20 970 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l92 lab=vdd}
T {1 fin: slave keeper} -40 1015 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 970 0 0 {name=usk1pd model=pmos_lvt nfin=1}
C {lab_pin.sym} 280 970 0 0 {name=l93 lab=q1}
C {lab_pin.sym} 320 940 0 1 {name=l94 lab=s1a}
C {lab_pin.sym} 320 970 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 320 1000 0 1 {name=l96 lab=usk1_pm}
T {1 fin: slave keeper} 260 1015 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 970 0 0 {name=usk1nd model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 970 0 0 {name=l97 lab=q1}
C {lab_pin.sym} 620 940 0 1 {name=l98 lab=s1a}
C {lab_pin.sym} 620 970 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l100 lab=usk1_nm}
T {1 fin: slave keeper} 560 1015 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 970 0 0 {name=usk1ne model=nmos_lvt nfin=1}
C {lab_pin.sym} 880 970 0 0 {name=l101 lab=ckb}
C {lab_pin.sym} 920 940 0 1 {name=l102 lab=usk1_nm}
C {lab_pin.sym} 920 970 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l104 lab=vss}
T {1 fin: slave keeper} 860 1015 0 0 0.2 0.2 {}
T {FLOP 2} -40 1160 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 1250 0 0 {name=umt2n model=nmos_lvt nfin=2}
C {lab_pin.sym} -20 1250 0 0 {name=l105 lab=ckb}
C {lab_pin.sym} 20 1220 0 1 {name=l106 lab=m2a}
C {lab_pin.sym} 20 1250 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 20 1280 0 1 {name=l108 lab=q1}
T {2 fins: no timing pressure at 8 GHz} -40 1295 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 1250 0 0 {name=umt2p model=pmos_lvt nfin=2}
C {lab_pin.sym} 280 1250 0 0 {name=l109 lab=ckd}
C {lab_pin.sym} 320 1220 0 1 {name=l110 lab=m2a}
C {lab_pin.sym} 320 1250 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 320 1280 0 1 {name=l112 lab=q1}
T {2 fins: no timing pressure at 8 GHz} 260 1295 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 1250 0 0 {name=umg2pb model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 1250 0 0 {name=l113 lab=arst}
C {lab_pin.sym} 620 1220 0 1 {name=l114 lab=umg2_m}
C {lab_pin.sym} 620 1250 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 620 1280 0 1 {name=l116 lab=vdd}
T {2 fins: set forces the master low} 560 1295 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 1250 0 0 {name=umg2pa model=pmos_lvt nfin=2}
C {lab_pin.sym} 880 1250 0 0 {name=l117 lab=m2a}
C {lab_pin.sym} 920 1220 0 1 {name=l118 lab=m2b}
C {lab_pin.sym} 920 1250 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 920 1280 0 1 {name=l120 lab=umg2_m}
T {2 fins: set forces the master low} 860 1295 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 1250 0 0 {name=umg2na model=nmos_lvt nfin=2}
C {lab_pin.sym} 1180 1250 0 0 {name=l121 lab=m2a}
C {lab_pin.sym} 1220 1220 0 1 {name=l122 lab=m2b}
C {lab_pin.sym} 1220 1250 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1220 1280 0 1 {name=l124 lab=vss}
T {2 fins: set forces the master low} 1160 1295 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 1250 0 0 {name=umg2nb model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 1250 0 0 {name=l125 lab=arst}
C {lab_pin.sym} 1520 1220 0 1 {name=l126 lab=m2b}
C {lab_pin.sym} 1520 1250 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1520 1280 0 1 {name=l128 lab=vss}
T {2 fins: set forces the master low} 1460 1295 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 1250 0 0 {name=umk2pe model=pmos_lvt nfin=1}
C {lab_pin.sym} 1780 1250 0 0 {name=l129 lab=ckb}
C {lab_pin.sym} 1820 1220 0 1 {name=l130 lab=umk2_pm}
C {lab_pin.sym} 1820 1250 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1820 1280 0 1 {name=l132 lab=vdd}
T {1 fin: master keeper} 1760 1295 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2100 1250 0 0 {name=umk2pd model=pmos_lvt nfin=1}
C {lab_pin.sym} 2080 1250 0 0 {name=l133 lab=m2b}
C {lab_pin.sym} 2120 1220 0 1 {name=l134 lab=m2a}
C {lab_pin.sym} 2120 1250 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2120 1280 0 1 {name=l136 lab=umk2_pm}
T {1 fin: master keeper} 2060 1295 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1490 0 0 {name=umk2nd model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 1490 0 0 {name=l137 lab=m2b}
C {lab_pin.sym} 20 1460 0 1 {name=l138 lab=m2a}
C {lab_pin.sym} 20 1490 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 20 1520 0 1 {name=l140 lab=umk2_nm}
T {1 fin: master keeper} -40 1535 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 1490 0 0 {name=umk2ne model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 1490 0 0 {name=l141 lab=ckd}
C {lab_pin.sym} 320 1460 0 1 {name=l142 lab=umk2_nm}
C {lab_pin.sym} 320 1490 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 320 1520 0 1 {name=l144 lab=vss}
T {1 fin: master keeper} 260 1535 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 1490 0 0 {name=ust2n model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 1490 0 0 {name=l145 lab=ckd}
C {lab_pin.sym} 620 1460 0 1 {name=l146 lab=s2a}
C {lab_pin.sym} 620 1490 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 620 1520 0 1 {name=l148 lab=m2b}
T {2 fins: no timing pressure at 8 GHz} 560 1535 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 1490 0 0 {name=ust2p model=pmos_lvt nfin=2}
C {lab_pin.sym} 880 1490 0 0 {name=l149 lab=ckb}
C {lab_pin.sym} 920 1460 0 1 {name=l150 lab=s2a}
C {lab_pin.sym} 920 1490 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 920 1520 0 1 {name=l152 lab=m2b}
T {2 fins: no timing pressure at 8 GHz} 860 1535 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 1490 0 0 {name=usg2pa model=pmos_lvt nfin=2}
C {lab_pin.sym} 1180 1490 0 0 {name=l153 lab=s2a}
C {lab_pin.sym} 1220 1460 0 1 {name=l154 lab=q2}
C {lab_pin.sym} 1220 1490 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1220 1520 0 1 {name=l156 lab=vdd}
T {2 fins: set forces q high at once} 1160 1535 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 1490 0 0 {name=usg2pb model=pmos_lvt nfin=2}
C {lab_pin.sym} 1480 1490 0 0 {name=l157 lab=arstb}
C {lab_pin.sym} 1520 1460 0 1 {name=l158 lab=q2}
C {lab_pin.sym} 1520 1490 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1520 1520 0 1 {name=l160 lab=vdd}
T {2 fins: set forces q high at once} 1460 1535 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 1490 0 0 {name=usg2na model=nmos_lvt nfin=2}
C {lab_pin.sym} 1780 1490 0 0 {name=l161 lab=s2a}
C {lab_pin.sym} 1820 1460 0 1 {name=l162 lab=q2}
C {lab_pin.sym} 1820 1490 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1820 1520 0 1 {name=l164 lab=usg2_m}
T {2 fins: set forces q high at once} 1760 1535 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 1490 0 0 {name=usg2nb model=nmos_lvt nfin=2}
C {lab_pin.sym} 2080 1490 0 0 {name=l165 lab=arstb}
C {lab_pin.sym} 2120 1460 0 1 {name=l166 lab=usg2_m}
C {lab_pin.sym} 2120 1490 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2120 1520 0 1 {name=l168 lab=vss}
T {2 fins: set forces q high at once} 2060 1535 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1730 0 0 {name=usk2pe model=pmos_lvt nfin=1}
C {lab_pin.sym} -20 1730 0 0 {name=l169 lab=ckd}
C {lab_pin.sym} 20 1700 0 1 {name=l170 lab=usk2_pm}
C {lab_pin.sym} 20 1730 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 20 1760 0 1 {name=l172 lab=vdd}
T {1 fin: slave keeper} -40 1775 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 1730 0 0 {name=usk2pd model=pmos_lvt nfin=1}
C {lab_pin.sym} 280 1730 0 0 {name=l173 lab=q2}
C {lab_pin.sym} 320 1700 0 1 {name=l174 lab=s2a}
C {lab_pin.sym} 320 1730 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 320 1760 0 1 {name=l176 lab=usk2_pm}
T {1 fin: slave keeper} 260 1775 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 1730 0 0 {name=usk2nd model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 1730 0 0 {name=l177 lab=q2}
C {lab_pin.sym} 620 1700 0 1 {name=l178 lab=s2a}
C {lab_pin.sym} 620 1730 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 620 1760 0 1 {name=l180 lab=usk2_nm}
T {1 fin: slave keeper} 560 1775 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 1730 0 0 {name=usk2ne model=nmos_lvt nfin=1}
C {lab_pin.sym} 880 1730 0 0 {name=l181 lab=ckb}
C {lab_pin.sym} 920 1700 0 1 {name=l182 lab=usk2_nm}
C {lab_pin.sym} 920 1730 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 920 1760 0 1 {name=l184 lab=vss}
T {1 fin: slave keeper} 860 1775 0 0 0.2 0.2 {}
T {OUTPUT} -40 1920 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 2010 0 0 {name=uop model=pmos_lvt nfin=3}
C {lab_pin.sym} -20 2010 0 0 {name=l185 lab=s2a}
C {lab_pin.sym} 20 1980 0 1 {name=l186 lab=rst}
C {lab_pin.sym} 20 2010 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 20 2040 0 1 {name=l188 lab=vdd}
T {3 fins: resets three dividers} -40 2055 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 2010 0 0 {name=uon model=nmos_lvt nfin=3}
C {lab_pin.sym} 280 2010 0 0 {name=l189 lab=s2a}
C {lab_pin.sym} 320 1980 0 1 {name=l190 lab=rst}
C {lab_pin.sym} 320 2010 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 320 2040 0 1 {name=l192 lab=vss}
T {3 fins: resets three dividers} 260 2055 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 2200 0 0 0.4 0.4 {}
C {capa.sym} 0 2290 0 0 {name=C1 value="\{0.15f*wire\}"}
C {lab_pin.sym} 0 2260 0 1 {name=l193 lab=arstb}
C {lab_pin.sym} 0 2320 0 1 {name=l194 lab=vss}
C {capa.sym} 120 2290 0 0 {name=C2 value="\{0.15f*wire\}"}
C {lab_pin.sym} 120 2260 0 1 {name=l195 lab=ckb}
C {lab_pin.sym} 120 2320 0 1 {name=l196 lab=vss}
C {capa.sym} 240 2290 0 0 {name=C3 value="\{0.15f*wire\}"}
C {lab_pin.sym} 240 2260 0 1 {name=l197 lab=ckd}
C {lab_pin.sym} 240 2320 0 1 {name=l198 lab=vss}
C {capa.sym} 360 2290 0 0 {name=C4 value="\{0.15f*wire\}"}
C {lab_pin.sym} 360 2260 0 1 {name=l199 lab=m1a}
C {lab_pin.sym} 360 2320 0 1 {name=l200 lab=vss}
C {capa.sym} 480 2290 0 0 {name=C5 value="\{0.15f*wire\}"}
C {lab_pin.sym} 480 2260 0 1 {name=l201 lab=m1b}
C {lab_pin.sym} 480 2320 0 1 {name=l202 lab=vss}
C {capa.sym} 600 2290 0 0 {name=C6 value="\{0.15f*wire\}"}
C {lab_pin.sym} 600 2260 0 1 {name=l203 lab=m2a}
C {lab_pin.sym} 600 2320 0 1 {name=l204 lab=vss}
C {capa.sym} 720 2290 0 0 {name=C7 value="\{0.15f*wire\}"}
C {lab_pin.sym} 720 2260 0 1 {name=l205 lab=m2b}
C {lab_pin.sym} 720 2320 0 1 {name=l206 lab=vss}
C {capa.sym} 840 2290 0 0 {name=C8 value="\{0.15f*wire\}"}
C {lab_pin.sym} 840 2260 0 1 {name=l207 lab=q1}
C {lab_pin.sym} 840 2320 0 1 {name=l208 lab=vss}
C {capa.sym} 960 2290 0 0 {name=C9 value="\{0.15f*wire\}"}
C {lab_pin.sym} 960 2260 0 1 {name=l209 lab=q2}
C {lab_pin.sym} 960 2320 0 1 {name=l210 lab=vss}
C {capa.sym} 1080 2290 0 0 {name=C10 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1080 2260 0 1 {name=l211 lab=s1a}
C {lab_pin.sym} 1080 2320 0 1 {name=l212 lab=vss}
C {capa.sym} 1200 2290 0 0 {name=C11 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1200 2260 0 1 {name=l213 lab=s2a}
C {lab_pin.sym} 1200 2320 0 1 {name=l214 lab=vss}
C {capa.sym} 1320 2290 0 0 {name=C12 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1320 2260 0 1 {name=l215 lab=umg1_m}
C {lab_pin.sym} 1320 2320 0 1 {name=l216 lab=vss}
C {capa.sym} 0 2430 0 0 {name=C13 value="\{0.15f*wire\}"}
C {lab_pin.sym} 0 2400 0 1 {name=l217 lab=umg2_m}
C {lab_pin.sym} 0 2460 0 1 {name=l218 lab=vss}
C {capa.sym} 120 2430 0 0 {name=C14 value="\{0.15f*wire\}"}
C {lab_pin.sym} 120 2400 0 1 {name=l219 lab=umk1_nm}
C {lab_pin.sym} 120 2460 0 1 {name=l220 lab=vss}
C {capa.sym} 240 2430 0 0 {name=C15 value="\{0.15f*wire\}"}
C {lab_pin.sym} 240 2400 0 1 {name=l221 lab=umk1_pm}
C {lab_pin.sym} 240 2460 0 1 {name=l222 lab=vss}
C {capa.sym} 360 2430 0 0 {name=C16 value="\{0.15f*wire\}"}
C {lab_pin.sym} 360 2400 0 1 {name=l223 lab=umk2_nm}
C {lab_pin.sym} 360 2460 0 1 {name=l224 lab=vss}
C {capa.sym} 480 2430 0 0 {name=C17 value="\{0.15f*wire\}"}
C {lab_pin.sym} 480 2400 0 1 {name=l225 lab=umk2_pm}
C {lab_pin.sym} 480 2460 0 1 {name=l226 lab=vss}
C {capa.sym} 600 2430 0 0 {name=C18 value="\{0.15f*wire\}"}
C {lab_pin.sym} 600 2400 0 1 {name=l227 lab=usg1_m}
C {lab_pin.sym} 600 2460 0 1 {name=l228 lab=vss}
C {capa.sym} 720 2430 0 0 {name=C19 value="\{0.15f*wire\}"}
C {lab_pin.sym} 720 2400 0 1 {name=l229 lab=usg2_m}
C {lab_pin.sym} 720 2460 0 1 {name=l230 lab=vss}
C {capa.sym} 840 2430 0 0 {name=C20 value="\{0.15f*wire\}"}
C {lab_pin.sym} 840 2400 0 1 {name=l231 lab=usk1_nm}
C {lab_pin.sym} 840 2460 0 1 {name=l232 lab=vss}
C {capa.sym} 960 2430 0 0 {name=C21 value="\{0.15f*wire\}"}
C {lab_pin.sym} 960 2400 0 1 {name=l233 lab=usk1_pm}
C {lab_pin.sym} 960 2460 0 1 {name=l234 lab=vss}
C {capa.sym} 1080 2430 0 0 {name=C22 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1080 2400 0 1 {name=l235 lab=usk2_nm}
C {lab_pin.sym} 1080 2460 0 1 {name=l236 lab=vss}
C {capa.sym} 1200 2430 0 0 {name=C23 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1200 2400 0 1 {name=l237 lab=usk2_pm}
C {lab_pin.sym} 1200 2460 0 1 {name=l238 lab=vss}
