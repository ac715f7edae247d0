v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=din}
C {ipin.sym} -200 30 0 0 {name=p2 lab=ck}
C {opin.sym} -200 60 0 0 {name=p3 lab=q0}
C {opin.sym} -200 90 0 0 {name=p4 lab=q1}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vss}
T {CLOCK} -40 150 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 240 0 0 {name=uc1p model=pmos_lvt nfin=2}
C {lab_pin.sym} -20 240 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 20 210 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 20 240 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 270 0 1 {name=l4 lab=vdd}
T {2 fins: one gate on the divided clock} -40 285 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 240 0 0 {name=uc1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 240 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 320 210 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} 320 240 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 270 0 1 {name=l8 lab=vss}
T {2 fins: one gate on the divided clock} 260 285 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 240 0 0 {name=uc2p model=pmos_lvt nfin=3}
C {lab_pin.sym} 580 240 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 620 210 0 1 {name=l10 lab=ckd}
C {lab_pin.sym} 620 240 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 270 0 1 {name=l12 lab=vdd}
T {3 fins: drives ten latch gates} 560 285 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 240 0 0 {name=uc2n model=nmos_lvt nfin=3}
C {lab_pin.sym} 880 240 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 920 210 0 1 {name=l14 lab=ckd}
C {lab_pin.sym} 920 240 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 270 0 1 {name=l16 lab=vss}
T {3 fins: drives ten latch gates} 860 285 0 0 0.2 0.2 {}
T {RISING-EDGE FLOP AND ALIGNING LATCH} -40 430 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 520 0 0 {name=uratn model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 520 0 0 {name=l17 lab=ckb}
C {lab_pin.sym} 20 490 0 1 {name=l18 lab=ura_s}
C {lab_pin.sym} 20 520 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l20 lab=din}
T {1 fin: samples din at ck rising} -40 565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 520 0 0 {name=uratp model=pmos_lvt nfin=1}
C {lab_pin.sym} 280 520 0 0 {name=l21 lab=ckd}
C {lab_pin.sym} 320 490 0 1 {name=l22 lab=ura_s}
C {lab_pin.sym} 320 520 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 320 550 0 1 {name=l24 lab=din}
T {1 fin: samples din at ck rising} 260 565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 520 0 0 {name=uraip model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 520 0 0 {name=l25 lab=ura_s}
C {lab_pin.sym} 620 490 0 1 {name=l26 lab=ra}
C {lab_pin.sym} 620 520 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 550 0 1 {name=l28 lab=vdd}
T {1 fin: samples din at ck rising} 560 565 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 520 0 0 {name=urain model=nmos_lvt nfin=1}
C {lab_pin.sym} 880 520 0 0 {name=l29 lab=ura_s}
C {lab_pin.sym} 920 490 0 1 {name=l30 lab=ra}
C {lab_pin.sym} 920 520 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 550 0 1 {name=l32 lab=vss}
T {1 fin: samples din at ck rising} 860 565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 520 0 0 {name=urakpe model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 520 0 0 {name=l33 lab=ckb}
C {lab_pin.sym} 1220 490 0 1 {name=l34 lab=urak_pm}
C {lab_pin.sym} 1220 520 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 550 0 1 {name=l36 lab=vdd}
T {1 fin: weak keeper, the pass gate overrides it} 1160 565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 520 0 0 {name=urakpd model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 520 0 0 {name=l37 lab=ra}
C {lab_pin.sym} 1520 490 0 1 {name=l38 lab=ura_s}
C {lab_pin.sym} 1520 520 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1520 550 0 1 {name=l40 lab=urak_pm}
T {1 fin: weak keeper, the pass gate overrides it} 1460 565 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 520 0 0 {name=uraknd model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 520 0 0 {name=l41 lab=ra}
C {lab_pin.sym} 1820 490 0 1 {name=l42 lab=ura_s}
C {lab_pin.sym} 1820 520 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1820 550 0 1 {name=l44 lab=urak_nm}
T {1 fin: weak keeper, the pass gate overrides it} 1760 565 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 520 0 0 {name=urakne model=nmos_lvt nfin=1}
C {lab_pin.sym} 2080 520 0 0 {name=l45 lab=ckd}
C {lab_pin.sym} 2120 490 0 1 {name=l46 lab=urak_nm}
C {lab_pin.sym} 2120 520 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2120 550 0 1 {name=l48 lab=vss}
T {1 fin: weak keeper, the pass gate overrides it} 2060 565 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 760 0 0 {name=urbtn model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 760 0 0 {name=l49 lab=ckd}
C {lab_pin.sym} 20 730 0 1 {name=l50 lab=urb_s}
C {lab_pin.sym} 20 760 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 790 0 1 {name=l52 lab=ra}
T {1 fin: slave of the rising-edge flop} -40 805 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 760 0 0 {name=urbtp model=pmos_lvt nfin=1}
C {lab_pin.sym} 280 760 0 0 {name=l53 lab=ckb}
C {lab_pin.sym} 320 730 0 1 {name=l54 lab=urb_s}
C {lab_pin.sym} 320 760 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 320 790 0 1 {name=l56 lab=ra}
T {1 fin: slave of the rising-edge flop} 260 805 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 760 0 0 {name=urbip model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 760 0 0 {name=l57 lab=urb_s}
C {lab_pin.sym} 620 730 0 1 {name=l58 lab=rb}
C {lab_pin.sym} 620 760 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 620 790 0 1 {name=l60 lab=vdd}
T {1 fin: slave of the rising-edge flop} 560 805 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 760 0 0 {name=urbin model=nmos_lvt nfin=1}
C {lab_pin.sym} 880 760 0 0 {name=l61 lab=urb_s}
C {lab_pin.sym} 920 730 0 1 {name=l62 lab=rb}
C {lab_pin.sym} 920 760 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 790 0 1 {name=l64 lab=vss}
T {1 fin: slave of the rising-edge flop} 860 805 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 760 0 0 {name=urbkpe model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 760 0 0 {name=l65 lab=ckd}
C {lab_pin.sym} 1220 730 0 1 {name=l66 lab=urbk_pm}
C {lab_pin.sym} 1220 760 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 790 0 1 {name=l68 lab=vdd}
T {1 fin: weak keeper, the pass gate overrides it} 1160 805 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 760 0 0 {name=urbkpd model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 760 0 0 {name=l69 lab=rb}
C {lab_pin.sym} 1520 730 0 1 {name=l70 lab=urb_s}
C {lab_pin.sym} 1520 760 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1520 790 0 1 {name=l72 lab=urbk_pm}
T {1 fin: weak keeper, the pass gate overrides it} 1460 805 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 760 0 0 {name=urbknd model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 760 0 0 {name=l73 lab=rb}
C {lab_pin.sym} 1820 730 0 1 {name=l74 lab=urb_s}
C {lab_pin.sym} 1820 760 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1820 790 0 1 {name=l76 lab=urbk_nm}
T {1 fin: weak keeper, the pass gate overrides it} 1760 805 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 760 0 0 {name=urbkne model=nmos_lvt nfin=1}
C {lab_pin.sym} 2080 760 0 0 {name=l77 lab=ckb}
C {lab_pin.sym} 2120 730 0 1 {name=l78 lab=urbk_nm}
C {lab_pin.sym} 2120 760 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2120 790 0 1 {name=l80 lab=vss}
T {1 fin: weak keeper, the pass gate overrides it} 2060 805 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1000 0 0 {name=urctn model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 1000 0 0 {name=l81 lab=ckb}
C {lab_pin.sym} 20 970 0 1 {name=l82 lab=urc_s}
C {lab_pin.sym} 20 1000 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 1030 0 1 {name=l84 lab=rb}
T {1 fin: holds the early bit until ck falls} -40 1045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 1000 0 0 {name=urctp model=pmos_lvt nfin=1}
C {lab_pin.sym} 280 1000 0 0 {name=l85 lab=ckd}
C {lab_pin.sym} 320 970 0 1 {name=l86 lab=urc_s}
C {lab_pin.sym} 320 1000 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 320 1030 0 1 {name=l88 lab=rb}
T {1 fin: holds the early bit until ck falls} 260 1045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 1000 0 0 {name=urcip model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 1000 0 0 {name=l89 lab=urc_s}
C {lab_pin.sym} 620 970 0 1 {name=l90 lab=rc}
C {lab_pin.sym} 620 1000 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 620 1030 0 1 {name=l92 lab=vdd}
T {1 fin: holds the early bit until ck falls} 560 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 1000 0 0 {name=urcin model=nmos_lvt nfin=1}
C {lab_pin.sym} 880 1000 0 0 {name=l93 lab=urc_s}
C {lab_pin.sym} 920 970 0 1 {name=l94 lab=rc}
C {lab_pin.sym} 920 1000 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 1030 0 1 {name=l96 lab=vss}
T {1 fin: holds the early bit until ck falls} 860 1045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 1000 0 0 {name=urckpe model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 1000 0 0 {name=l97 lab=ckb}
C {lab_pin.sym} 1220 970 0 1 {name=l98 lab=urck_pm}
C {lab_pin.sym} 1220 1000 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1220 1030 0 1 {name=l100 lab=vdd}
T {1 fin: weak keeper, the pass gate overrides it} 1160 1045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 1000 0 0 {name=urckpd model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 1000 0 0 {name=l101 lab=rc}
C {lab_pin.sym} 1520 970 0 1 {name=l102 lab=urc_s}
C {lab_pin.sym} 1520 1000 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1520 1030 0 1 {name=l104 lab=urck_pm}
T {1 fin: weak keeper, the pass gate overrides it} 1460 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 1000 0 0 {name=urcknd model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 1000 0 0 {name=l105 lab=rc}
C {lab_pin.sym} 1820 970 0 1 {name=l106 lab=urc_s}
C {lab_pin.sym} 1820 1000 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1820 1030 0 1 {name=l108 lab=urck_nm}
T {1 fin: weak keeper, the pass gate overrides it} 1760 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 1000 0 0 {name=urckne model=nmos_lvt nfin=1}
C {lab_pin.sym} 2080 1000 0 0 {name=l109 lab=ckd}
C {lab_pin.sym} 2120 970 0 1 {name=l110 lab=urck_nm}
C {lab_pin.sym} 2120 1000 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2120 1030 0 1 {name=l112 lab=vss}
T {1 fin: weak keeper, the pass gate overrides it} 2060 1045 0 0 0.2 0.2 {}
T {FALLING-EDGE FLOP} -40 1190 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 1280 0 0 {name=ufatn model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 1280 0 0 {name=l113 lab=ckd}
C {lab_pin.sym} 20 1250 0 1 {name=l114 lab=ufa_s}
C {lab_pin.sym} 20 1280 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 1310 0 1 {name=l116 lab=din}
T {1 fin: samples din at ck falling} -40 1325 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 1280 0 0 {name=ufatp model=pmos_lvt nfin=1}
C {lab_pin.sym} 280 1280 0 0 {name=l117 lab=ckb}
C {lab_pin.sym} 320 1250 0 1 {name=l118 lab=ufa_s}
C {lab_pin.sym} 320 1280 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 320 1310 0 1 {name=l120 lab=din}
T {1 fin: samples din at ck falling} 260 1325 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 1280 0 0 {name=ufaip model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 1280 0 0 {name=l121 lab=ufa_s}
C {lab_pin.sym} 620 1250 0 1 {name=l122 lab=fa}
C {lab_pin.sym} 620 1280 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 620 1310 0 1 {name=l124 lab=vdd}
T {1 fin: samples din at ck falling} 560 1325 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 1280 0 0 {name=ufain model=nmos_lvt nfin=1}
C {lab_pin.sym} 880 1280 0 0 {name=l125 lab=ufa_s}
C {lab_pin.sym} 920 1250 0 1 {name=l126 lab=fa}
C {lab_pin.sym} 920 1280 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 920 1310 0 1 {name=l128 lab=vss}
T {1 fin: samples din at ck falling} 860 1325 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 1280 0 0 {name=ufakpe model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 1280 0 0 {name=l129 lab=ckd}
C {lab_pin.sym} 1220 1250 0 1 {name=l130 lab=ufak_pm}
C {lab_pin.sym} 1220 1280 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1220 1310 0 1 {name=l132 lab=vdd}
T {1 fin: weak keeper, the pass gate overrides it} 1160 1325 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 1280 0 0 {name=ufakpd model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 1280 0 0 {name=l133 lab=fa}
C {lab_pin.sym} 1520 1250 0 1 {name=l134 lab=ufa_s}
C {lab_pin.sym} 1520 1280 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1520 1310 0 1 {name=l136 lab=ufak_pm}
T {1 fin: weak keeper, the pass gate overrides it} 1460 1325 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 1280 0 0 {name=ufaknd model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 1280 0 0 {name=l137 lab=fa}
C {lab_pin.sym} 1820 1250 0 1 {name=l138 lab=ufa_s}
C {lab_pin.sym} 1820 1280 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1820 1310 0 1 {name=l140 lab=ufak_nm}
T {1 fin: weak keeper, the pass gate overrides it} 1760 1325 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 1280 0 0 {name=ufakne model=nmos_lvt nfin=1}
C {lab_pin.sym} 2080 1280 0 0 {name=l141 lab=ckb}
C {lab_pin.sym} 2120 1250 0 1 {name=l142 lab=ufak_nm}
C {lab_pin.sym} 2120 1280 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2120 1310 0 1 {name=l144 lab=vss}
T {1 fin: weak keeper, the pass gate overrides it} 2060 1325 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1520 0 0 {name=ufbtn model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 1520 0 0 {name=l145 lab=ckb}
C {lab_pin.sym} 20 1490 0 1 {name=l146 lab=ufb_s}
C {lab_pin.sym} 20 1520 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 1550 0 1 {name=l148 lab=fa}
T {1 fin: slave of the falling-edge flop} -40 1565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 1520 0 0 {name=ufbtp model=pmos_lvt nfin=1}
C {lab_pin.sym} 280 1520 0 0 {name=l149 lab=ckd}
C {lab_pin.sym} 320 1490 0 1 {name=l150 lab=ufb_s}
C {lab_pin.sym} 320 1520 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 320 1550 0 1 {name=l152 lab=fa}
T {1 fin: slave of the falling-edge flop} 260 1565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 1520 0 0 {name=ufbip model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 1520 0 0 {name=l153 lab=ufb_s}
C {lab_pin.sym} 620 1490 0 1 {name=l154 lab=fb}
C {lab_pin.sym} 620 1520 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 620 1550 0 1 {name=l156 lab=vdd}
T {1 fin: slave of the falling-edge flop} 560 1565 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 1520 0 0 {name=ufbin model=nmos_lvt nfin=1}
C {lab_pin.sym} 880 1520 0 0 {name=l157 lab=ufb_s}
C {lab_pin.sym} 920 1490 0 1 {name=l158 lab=fb}
C {lab_pin.sym} 920 1520 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 920 1550 0 1 {name=l160 lab=vss}
T {1 fin: slave of the falling-edge flop} 860 1565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 1520 0 0 {name=ufbkpe model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 1520 0 0 {name=l161 lab=ckb}
C {lab_pin.sym} 1220 1490 0 1 {name=l162 lab=ufbk_pm}
C {lab_pin.sym} 1220 1520 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1220 1550 0 1 {name=l164 lab=vdd}
T {1 fin: weak keeper, the pass gate overrides it} 1160 1565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 1520 0 0 {name=ufbkpd model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 1520 0 0 {name=l165 lab=fb}
C {lab_pin.sym} 1520 1490 0 1 {name=l166 lab=ufb_s}
C {lab_pin.sym} 1520 1520 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1520 1550 0 1 {name=l168 lab=ufbk_pm}
T {1 fin: weak keeper, the pass gate overrides it} 1460 1565 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 1520 0 0 {name=ufbknd model=nmos_lvt nfin=1}
C {lab_pin.sym} 1780 1520 0 0 {name=l169 lab=fb}
C {lab_pin.sym} 1820 1490 0 1 {name=l170 lab=ufb_s}
C {lab_pin.sym} 1820 1520 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1820 1550 0 1 {name=l172 lab=ufbk_nm}
T {1 fin: weak keeper, the pass gate overrides it} 1760 1565 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 1520 0 0 {name=ufbkne model=nmos_lvt nfin=1}
C {lab_pin.sym} 2080 1520 0 0 {name=l173 lab=ckd}
C {lab_pin.sym} 2120 1490 0 1 {name=l174 lab=ufbk_nm}
C {lab_pin.sym} 2120 1520 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2120 1550 0 1 {name=l176 lab=vss}
T {1 fin: weak keeper, the pass gate overrides it} 2060 1565 0 0 0.2 0.2 {}
T {OUTPUTS} -40 1710 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 1800 0 0 {name=uq0p model=pmos_lvt nfin=2}
C {lab_pin.sym} -20 1800 0 0 {name=l177 lab=rc}
C {lab_pin.sym} 20 1770 0 1 {name=l178 lab=q0}
C {lab_pin.sym} 20 1800 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l180 lab=vdd}
T {2 fins: next demux stage or 1 fF of logic} -40 1845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 1800 0 0 {name=uq0n model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 1800 0 0 {name=l181 lab=rc}
C {lab_pin.sym} 320 1770 0 1 {name=l182 lab=q0}
C {lab_pin.sym} 320 1800 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 320 1830 0 1 {name=l184 lab=vss}
T {2 fins: next demux stage or 1 fF of logic} 260 1845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 1800 0 0 {name=uq1p model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 1800 0 0 {name=l185 lab=ufb_s}
C {lab_pin.sym} 620 1770 0 1 {name=l186 lab=q1}
C {lab_pin.sym} 620 1800 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 620 1830 0 1 {name=l188 lab=vdd}
T {2 fins: next demux stage or 1 fF of logic} 560 1845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 1800 0 0 {name=uq1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 880 1800 0 0 {name=l189 lab=ufb_s}
C {lab_pin.sym} 920 1770 0 1 {name=l190 lab=q1}
C {lab_pin.sym} 920 1800 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 920 1830 0 1 {name=l192 lab=vss}
T {2 fins: next demux stage or 1 fF of logic} 860 1845 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 1990 0 0 0.4 0.4 {}
C {capa.sym} 0 2080 0 0 {name=C1 value="\{0.15f*wire\}"}
C {lab_pin.sym} 0 2050 0 1 {name=l193 lab=ckb}
C {lab_pin.sym} 0 2110 0 1 {name=l194 lab=vss}
C {capa.sym} 120 2080 0 0 {name=C2 value="\{0.15f*wire\}"}
C {lab_pin.sym} 120 2050 0 1 {name=l195 lab=ckd}
C {lab_pin.sym} 120 2110 0 1 {name=l196 lab=vss}
C {capa.sym} 240 2080 0 0 {name=C3 value="\{0.15f*wire\}"}
C {lab_pin.sym} 240 2050 0 1 {name=l197 lab=fa}
C {lab_pin.sym} 240 2110 0 1 {name=l198 lab=vss}
C {capa.sym} 360 2080 0 0 {name=C4 value="\{0.15f*wire\}"}
C {lab_pin.sym} 360 2050 0 1 {name=l199 lab=fb}
C {lab_pin.sym} 360 2110 0 1 {name=l200 lab=vss}
C {capa.sym} 480 2080 0 0 {name=C5 value="\{0.15f*wire\}"}
C {lab_pin.sym} 480 2050 0 1 {name=l201 lab=ra}
C {lab_pin.sym} 480 2110 0 1 {name=l202 lab=vss}
C {capa.sym} 600 2080 0 0 {name=C6 value="\{0.15f*wire\}"}
C {lab_pin.sym} 600 2050 0 1 {name=l203 lab=rb}
C {lab_pin.sym} 600 2110 0 1 {name=l204 lab=vss}
C {capa.sym} 720 2080 0 0 {name=C7 value="\{0.15f*wire\}"}
C {lab_pin.sym} 720 2050 0 1 {name=l205 lab=rc}
C {lab_pin.sym} 720 2110 0 1 {name=l206 lab=vss}
C {capa.sym} 840 2080 0 0 {name=C8 value="\{0.15f*wire\}"}
C {lab_pin.sym} 840 2050 0 1 {name=l207 lab=ufa_s}
C {lab_pin.sym} 840 2110 0 1 {name=l208 lab=vss}
C {capa.sym} 960 2080 0 0 {name=C9 value="\{0.15f*wire\}"}
C {lab_pin.sym} 960 2050 0 1 {name=l209 lab=ufak_nm}
C {lab_pin.sym} 960 2110 0 1 {name=l210 lab=vss}
C {capa.sym} 1080 2080 0 0 {name=C10 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1080 2050 0 1 {name=l211 lab=ufak_pm}
C {lab_pin.sym} 1080 2110 0 1 {name=l212 lab=vss}
C {capa.sym} 1200 2080 0 0 {name=C11 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1200 2050 0 1 {name=l213 lab=ufb_s}
C {lab_pin.sym} 1200 2110 0 1 {name=l214 lab=vss}
C {capa.sym} 1320 2080 0 0 {name=C12 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1320 2050 0 1 {name=l215 lab=ufbk_nm}
C {lab_pin.sym} 1320 2110 0 1 {name=l216 lab=vss}
C {capa.sym} 0 2220 0 0 {name=C13 value="\{0.15f*wire\}"}
C {lab_pin.sym} 0 2190 0 1 {name=l217 lab=ufbk_pm}
C {lab_pin.sym} 0 2250 0 1 {name=l218 lab=vss}
C {capa.sym} 120 2220 0 0 {name=C14 value="\{0.15f*wire\}"}
C {lab_pin.sym} 120 2190 0 1 {name=l219 lab=ura_s}
C {lab_pin.sym} 120 2250 0 1 {name=l220 lab=vss}
C {capa.sym} 240 2220 0 0 {name=C15 value="\{0.15f*wire\}"}
C {lab_pin.sym} 240 2190 0 1 {name=l221 lab=urak_nm}
C {lab_pin.sym} 240 2250 0 1 {name=l222 lab=vss}
C {capa.sym} 360 2220 0 0 {name=C16 value="\{0.15f*wire\}"}
C {lab_pin.sym} 360 2190 0 1 {name=l223 lab=urak_pm}
C {lab_pin.sym} 360 2250 0 1 {name=l224 lab=vss}
C {capa.sym} 480 2220 0 0 {name=C17 value="\{0.15f*wire\}"}
C {lab_pin.sym} 480 2190 0 1 {name=l225 lab=urb_s}
C {lab_pin.sym} 480 2250 0 1 {name=l226 lab=vss}
C {capa.sym} 600 2220 0 0 {name=C18 value="\{0.15f*wire\}"}
C {lab_pin.sym} 600 2190 0 1 {name=l227 lab=urbk_nm}
C {lab_pin.sym} 600 2250 0 1 {name=l228 lab=vss}
C {capa.sym} 720 2220 0 0 {name=C19 value="\{0.15f*wire\}"}
C {lab_pin.sym} 720 2190 0 1 {name=l229 lab=urbk_pm}
C {lab_pin.sym} 720 2250 0 1 {name=l230 lab=vss}
C {capa.sym} 840 2220 0 0 {name=C20 value="\{0.15f*wire\}"}
C {lab_pin.sym} 840 2190 0 1 {name=l231 lab=urc_s}
C {lab_pin.sym} 840 2250 0 1 {name=l232 lab=vss}
C {capa.sym} 960 2220 0 0 {name=C21 value="\{0.15f*wire\}"}
C {lab_pin.sym} 960 2190 0 1 {name=l233 lab=urck_nm}
C {lab_pin.sym} 960 2250 0 1 {name=l234 lab=vss}
C {capa.sym} 1080 2220 0 0 {name=C22 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1080 2190 0 1 {name=l235 lab=urck_pm}
C {lab_pin.sym} 1080 2250 0 1 {name=l236 lab=vss}
C {ipin.sym} -200 3000 0 0 {name=p9 lab=rst}
T {RESET} -300 3100 0 0 0.3 0.3 {}
C {sym/nfet.sym} -300 3200 0 0 {name=urst0 model=nmos_lvt nfin=1}
C {lab_pin.sym} -280 3170 0 1 {name=lr0d lab=ura_s}
C {lab_pin.sym} -320 3200 0 0 {name=lr0g lab=rst}
C {lab_pin.sym} -280 3230 0 1 {name=lr0s lab=vss}
C {lab_pin.sym} -280 3200 0 1 {name=lr0b lab=vss}
T {1 fin: clears the store while the dividers are reset, so no latch starts balanced} -250 3175 0 0 0.2 0.2 {}
C {sym/nfet.sym} 120 3200 0 0 {name=urst1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 140 3170 0 1 {name=lr1d lab=urb_s}
C {lab_pin.sym} 100 3200 0 0 {name=lr1g lab=rst}
C {lab_pin.sym} 140 3230 0 1 {name=lr1s lab=vss}
C {lab_pin.sym} 140 3200 0 1 {name=lr1b lab=vss}
T {as urst0} 170 3175 0 0 0.2 0.2 {}
C {sym/nfet.sym} 540 3200 0 0 {name=urst2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 3170 0 1 {name=lr2d lab=urc_s}
C {lab_pin.sym} 520 3200 0 0 {name=lr2g lab=rst}
C {lab_pin.sym} 560 3230 0 1 {name=lr2s lab=vss}
C {lab_pin.sym} 560 3200 0 1 {name=lr2b lab=vss}
T {as urst0} 590 3175 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 3200 0 0 {name=urst3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 3170 0 1 {name=lr3d lab=ufa_s}
C {lab_pin.sym} 940 3200 0 0 {name=lr3g lab=rst}
C {lab_pin.sym} 980 3230 0 1 {name=lr3s lab=vss}
C {lab_pin.sym} 980 3200 0 1 {name=lr3b lab=vss}
T {as urst0} 1010 3175 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1380 3200 0 0 {name=urst4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1400 3170 0 1 {name=lr4d lab=ufb_s}
C {lab_pin.sym} 1360 3200 0 0 {name=lr4g lab=rst}
C {lab_pin.sym} 1400 3230 0 1 {name=lr4s lab=vss}
C {lab_pin.sym} 1400 3200 0 1 {name=lr4b lab=vss}
T {as urst0} 1430 3175 0 0 0.2 0.2 {}
