v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -700 0 0 {name=p1 lab=c0}
C {lab_pin.sym} -700 -700 0 0 {name=l1 sig_type=std_logic lab=c0}
C {ipin.sym} -700 -660 0 0 {name=p2 lab=c1}
C {lab_pin.sym} -700 -660 0 0 {name=l2 sig_type=std_logic lab=c1}
C {ipin.sym} -700 -620 0 0 {name=p3 lab=c2}
C {lab_pin.sym} -700 -620 0 0 {name=l3 sig_type=std_logic lab=c2}
C {ipin.sym} -700 -580 0 0 {name=p4 lab=c3}
C {lab_pin.sym} -700 -580 0 0 {name=l4 sig_type=std_logic lab=c3}
C {ipin.sym} -700 -540 0 0 {name=p5 lab=c4}
C {lab_pin.sym} -700 -540 0 0 {name=l5 sig_type=std_logic lab=c4}
C {ipin.sym} -700 -500 0 0 {name=p6 lab=c5}
C {lab_pin.sym} -700 -500 0 0 {name=l6 sig_type=std_logic lab=c5}
C {ipin.sym} -700 -460 0 0 {name=p7 lab=c6}
C {lab_pin.sym} -700 -460 0 0 {name=l7 sig_type=std_logic lab=c6}
C {ipin.sym} -700 -420 0 0 {name=p8 lab=c7}
C {lab_pin.sym} -700 -420 0 0 {name=l8 sig_type=std_logic lab=c7}
C {opin.sym} -700 -380 0 0 {name=p9 lab=thp}
C {lab_pin.sym} -700 -380 0 1 {name=l9 sig_type=std_logic lab=thp}
C {opin.sym} -700 -340 0 0 {name=p10 lab=thn}
C {lab_pin.sym} -700 -340 0 1 {name=l10 sig_type=std_logic lab=thn}
C {iopin.sym} -700 -300 0 0 {name=p11 lab=vdd}
C {lab_pin.sym} -700 -300 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {iopin.sym} -700 -260 0 0 {name=p12 lab=vss}
C {lab_pin.sym} -700 -260 0 1 {name=l12 sig_type=std_logic lab=vss}
T {BIT DRIVERS} -300 -900 0 0 0.3 0.3 {}
C {sym/pfet.sym} -300 -800 0 0 {name=u0n_p model=pmos_lvt nfin=8}
C {lab_pin.sym} -280 -830 0 1 {name=l13 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} -320 -800 0 0 {name=l14 sig_type=std_logic lab=c0}
C {lab_pin.sym} -280 -770 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -800 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {nfin=8 lvt: 0.7 kohm against a 100k leg} -250 -825 0 0 0.2 0.2 {}
C {sym/nfet.sym} 120 -800 0 0 {name=u0n_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 140 -830 0 1 {name=l17 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} 100 -800 0 0 {name=l18 sig_type=std_logic lab=c0}
C {lab_pin.sym} 140 -770 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -800 0 1 {name=l20 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} 170 -825 0 0 0.2 0.2 {}
C {sym/pfet.sym} 540 -800 0 0 {name=u0p_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 560 -830 0 1 {name=l21 sig_type=std_logic lab=bit0_p}
C {lab_pin.sym} 520 -800 0 0 {name=l22 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} 560 -770 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -800 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} 590 -825 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 -800 0 0 {name=u0p_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 980 -830 0 1 {name=l25 sig_type=std_logic lab=bit0_p}
C {lab_pin.sym} 940 -800 0 0 {name=l26 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} 980 -770 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -800 0 1 {name=l28 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} 1010 -825 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1380 -800 0 0 {name=u1n_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 1400 -830 0 1 {name=l29 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 1360 -800 0 0 {name=l30 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1400 -770 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -800 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {nfin=8: as bit 0} 1430 -825 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 -800 0 0 {name=u1n_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 1820 -830 0 1 {name=l33 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 1780 -800 0 0 {name=l34 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1820 -770 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -800 0 1 {name=l36 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} 1850 -825 0 0 0.2 0.2 {}
C {sym/pfet.sym} -300 -600 0 0 {name=u1p_p model=pmos_lvt nfin=8}
C {lab_pin.sym} -280 -630 0 1 {name=l37 sig_type=std_logic lab=bit1_p}
C {lab_pin.sym} -320 -600 0 0 {name=l38 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} -280 -570 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -600 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} -250 -625 0 0 0.2 0.2 {}
C {sym/nfet.sym} 120 -600 0 0 {name=u1p_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 140 -630 0 1 {name=l41 sig_type=std_logic lab=bit1_p}
C {lab_pin.sym} 100 -600 0 0 {name=l42 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 140 -570 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} 170 -625 0 0 0.2 0.2 {}
C {sym/pfet.sym} 540 -600 0 0 {name=u2n_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 560 -630 0 1 {name=l45 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 520 -600 0 0 {name=l46 sig_type=std_logic lab=c2}
C {lab_pin.sym} 560 -570 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -600 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {nfin=8: as bit 0} 590 -625 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 -600 0 0 {name=u2n_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 980 -630 0 1 {name=l49 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 940 -600 0 0 {name=l50 sig_type=std_logic lab=c2}
C {lab_pin.sym} 980 -570 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} 1010 -625 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1380 -600 0 0 {name=u2p_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 1400 -630 0 1 {name=l53 sig_type=std_logic lab=bit2_p}
C {lab_pin.sym} 1360 -600 0 0 {name=l54 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 1400 -570 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} 1430 -625 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 -600 0 0 {name=u2p_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 1820 -630 0 1 {name=l57 sig_type=std_logic lab=bit2_p}
C {lab_pin.sym} 1780 -600 0 0 {name=l58 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 1820 -570 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} 1850 -625 0 0 0.2 0.2 {}
C {sym/pfet.sym} -300 -400 0 0 {name=u3n_p model=pmos_lvt nfin=8}
C {lab_pin.sym} -280 -430 0 1 {name=l61 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} -320 -400 0 0 {name=l62 sig_type=std_logic lab=c3}
C {lab_pin.sym} -280 -370 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -400 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {nfin=8: as bit 0} -250 -425 0 0 0.2 0.2 {}
C {sym/nfet.sym} 120 -400 0 0 {name=u3n_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 140 -430 0 1 {name=l65 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 100 -400 0 0 {name=l66 sig_type=std_logic lab=c3}
C {lab_pin.sym} 140 -370 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} 170 -425 0 0 0.2 0.2 {}
C {sym/pfet.sym} 540 -400 0 0 {name=u3p_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 560 -430 0 1 {name=l69 sig_type=std_logic lab=bit3_p}
C {lab_pin.sym} 520 -400 0 0 {name=l70 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 560 -370 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -400 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} 590 -425 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 -400 0 0 {name=u3p_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 980 -430 0 1 {name=l73 sig_type=std_logic lab=bit3_p}
C {lab_pin.sym} 940 -400 0 0 {name=l74 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 980 -370 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -400 0 1 {name=l76 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} 1010 -425 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1380 -400 0 0 {name=u4n_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 1400 -430 0 1 {name=l77 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 1360 -400 0 0 {name=l78 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1400 -370 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -400 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {nfin=8: as bit 0} 1430 -425 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 -400 0 0 {name=u4n_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 1820 -430 0 1 {name=l81 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 1780 -400 0 0 {name=l82 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1820 -370 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -400 0 1 {name=l84 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} 1850 -425 0 0 0.2 0.2 {}
C {sym/pfet.sym} -300 -200 0 0 {name=u4p_p model=pmos_lvt nfin=8}
C {lab_pin.sym} -280 -230 0 1 {name=l85 sig_type=std_logic lab=bit4_p}
C {lab_pin.sym} -320 -200 0 0 {name=l86 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} -280 -170 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -200 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} -250 -225 0 0 0.2 0.2 {}
C {sym/nfet.sym} 120 -200 0 0 {name=u4p_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 140 -230 0 1 {name=l89 sig_type=std_logic lab=bit4_p}
C {lab_pin.sym} 100 -200 0 0 {name=l90 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 140 -170 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -200 0 1 {name=l92 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} 170 -225 0 0 0.2 0.2 {}
C {sym/pfet.sym} 540 -200 0 0 {name=u5n_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 560 -230 0 1 {name=l93 sig_type=std_logic lab=bit5_n}
C {lab_pin.sym} 520 -200 0 0 {name=l94 sig_type=std_logic lab=c5}
C {lab_pin.sym} 560 -170 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -200 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {nfin=8: as bit 0} 590 -225 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 -200 0 0 {name=u5n_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 980 -230 0 1 {name=l97 sig_type=std_logic lab=bit5_n}
C {lab_pin.sym} 940 -200 0 0 {name=l98 sig_type=std_logic lab=c5}
C {lab_pin.sym} 980 -170 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} 1010 -225 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1380 -200 0 0 {name=u5p_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 1400 -230 0 1 {name=l101 sig_type=std_logic lab=bit5_p}
C {lab_pin.sym} 1360 -200 0 0 {name=l102 sig_type=std_logic lab=bit5_n}
C {lab_pin.sym} 1400 -170 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -200 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} 1430 -225 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 -200 0 0 {name=u5p_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 1820 -230 0 1 {name=l105 sig_type=std_logic lab=bit5_p}
C {lab_pin.sym} 1780 -200 0 0 {name=l106 sig_type=std_logic lab=bit5_n}
C {lab_pin.sym} 1820 -170 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} 1850 -225 0 0 0.2 0.2 {}
C {sym/pfet.sym} -300 0 0 0 {name=u6n_p model=pmos_lvt nfin=8}
C {lab_pin.sym} -280 -30 0 1 {name=l109 sig_type=std_logic lab=bit6_n}
C {lab_pin.sym} -320 0 0 0 {name=l110 sig_type=std_logic lab=c6}
C {lab_pin.sym} -280 30 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 0 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {nfin=8: as bit 0} -250 -25 0 0 0.2 0.2 {}
C {sym/nfet.sym} 120 0 0 0 {name=u6n_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 140 -30 0 1 {name=l113 sig_type=std_logic lab=bit6_n}
C {lab_pin.sym} 100 0 0 0 {name=l114 sig_type=std_logic lab=c6}
C {lab_pin.sym} 140 30 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 0 0 1 {name=l116 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} 170 -25 0 0 0.2 0.2 {}
C {sym/pfet.sym} 540 0 0 0 {name=u6p_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 560 -30 0 1 {name=l117 sig_type=std_logic lab=bit6_p}
C {lab_pin.sym} 520 0 0 0 {name=l118 sig_type=std_logic lab=bit6_n}
C {lab_pin.sym} 560 30 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 0 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} 590 -25 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 0 0 0 {name=u6p_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 980 -30 0 1 {name=l121 sig_type=std_logic lab=bit6_p}
C {lab_pin.sym} 940 0 0 0 {name=l122 sig_type=std_logic lab=bit6_n}
C {lab_pin.sym} 980 30 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l124 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} 1010 -25 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1380 0 0 0 {name=u7n_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 1400 -30 0 1 {name=l125 sig_type=std_logic lab=bit7_n}
C {lab_pin.sym} 1360 0 0 0 {name=l126 sig_type=std_logic lab=c7}
C {lab_pin.sym} 1400 30 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 0 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {nfin=8: as bit 0} 1430 -25 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 0 0 0 {name=u7n_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 1820 -30 0 1 {name=l129 sig_type=std_logic lab=bit7_n}
C {lab_pin.sym} 1780 0 0 0 {name=l130 sig_type=std_logic lab=c7}
C {lab_pin.sym} 1820 30 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l132 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} 1850 -25 0 0 0.2 0.2 {}
C {sym/pfet.sym} -300 200 0 0 {name=u7p_p model=pmos_lvt nfin=8}
C {lab_pin.sym} -280 170 0 1 {name=l133 sig_type=std_logic lab=bit7_p}
C {lab_pin.sym} -320 200 0 0 {name=l134 sig_type=std_logic lab=bit7_n}
C {lab_pin.sym} -280 230 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 200 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} -250 175 0 0 0.2 0.2 {}
C {sym/nfet.sym} 120 200 0 0 {name=u7p_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 140 170 0 1 {name=l137 sig_type=std_logic lab=bit7_p}
C {lab_pin.sym} 100 200 0 0 {name=l138 sig_type=std_logic lab=bit7_n}
C {lab_pin.sym} 140 230 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 200 0 1 {name=l140 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} 170 175 0 0 0.2 0.2 {}
T {THP LADDER} -300 500 0 0 0.3 0.3 {}
C {res.sym} -300 600 0 0 {name=Rpleg0 value="\{99280*rscale\}" m=1}
C {lab_pin.sym} -300 570 0 1 {name=l141 sig_type=std_logic lab=bit0_p}
C {lab_pin.sym} -300 630 0 1 {name=l142 sig_type=std_logic lab=ladder_p0}
T {2R less the driver: with its driver, 2R} -250 575 0 0 0.2 0.2 {}
C {res.sym} 120 600 0 0 {name=Rpser0 value="\{50000*rscale\}" m=1}
C {lab_pin.sym} 120 570 0 1 {name=l143 sig_type=std_logic lab=ladder_p0}
C {lab_pin.sym} 120 630 0 1 {name=l144 sig_type=std_logic lab=ladder_p1}
T {R = 50k: settling against power} 170 575 0 0 0.2 0.2 {}
C {res.sym} 540 600 0 0 {name=Rpleg1 value="\{99280*rscale\}" m=1}
C {lab_pin.sym} 540 570 0 1 {name=l145 sig_type=std_logic lab=bit1_p}
C {lab_pin.sym} 540 630 0 1 {name=l146 sig_type=std_logic lab=ladder_p1}
T {as the first leg} 590 575 0 0 0.2 0.2 {}
C {res.sym} 960 600 0 0 {name=Rpser1 value="\{50000*rscale\}" m=1}
C {lab_pin.sym} 960 570 0 1 {name=l147 sig_type=std_logic lab=ladder_p1}
C {lab_pin.sym} 960 630 0 1 {name=l148 sig_type=std_logic lab=ladder_p2}
T {R = 50k} 1010 575 0 0 0.2 0.2 {}
C {res.sym} 1380 600 0 0 {name=Rpleg2 value="\{99280*rscale\}" m=1}
C {lab_pin.sym} 1380 570 0 1 {name=l149 sig_type=std_logic lab=bit2_p}
C {lab_pin.sym} 1380 630 0 1 {name=l150 sig_type=std_logic lab=ladder_p2}
T {as the first leg} 1430 575 0 0 0.2 0.2 {}
C {res.sym} 1800 600 0 0 {name=Rpser2 value="\{50000*rscale\}" m=1}
C {lab_pin.sym} 1800 570 0 1 {name=l151 sig_type=std_logic lab=ladder_p2}
C {lab_pin.sym} 1800 630 0 1 {name=l152 sig_type=std_logic lab=ladder_p3}
T {R = 50k} 1850 575 0 0 0.2 0.2 {}
C {res.sym} -300 800 0 0 {name=Rpleg3 value="\{99280*rscale\}" m=1}
C {lab_pin.sym} -300 770 0 1 {name=l153 sig_type=std_logic lab=bit3_p}
C {lab_pin.sym} -300 830 0 1 {name=l154 sig_type=std_logic lab=ladder_p3}
T {as the first leg} -250 775 0 0 0.2 0.2 {}
C {res.sym} 120 800 0 0 {name=Rpser3 value="\{50000*rscale\}" m=1}
C {lab_pin.sym} 120 770 0 1 {name=l155 sig_type=std_logic lab=ladder_p3}
C {lab_pin.sym} 120 830 0 1 {name=l156 sig_type=std_logic lab=ladder_p4}
T {R = 50k} 170 775 0 0 0.2 0.2 {}
C {res.sym} 540 800 0 0 {name=Rpleg4 value="\{99280*rscale\}" m=1}
C {lab_pin.sym} 540 770 0 1 {name=l157 sig_type=std_logic lab=bit4_p}
C {lab_pin.sym} 540 830 0 1 {name=l158 sig_type=std_logic lab=ladder_p4}
T {as the first leg} 590 775 0 0 0.2 0.2 {}
C {res.sym} 960 800 0 0 {name=Rpser4 value="\{50000*rscale\}" m=1}
C {lab_pin.sym} 960 770 0 1 {name=l159 sig_type=std_logic lab=ladder_p4}
C {lab_pin.sym} 960 830 0 1 {name=l160 sig_type=std_logic lab=ladder_p5}
T {R = 50k} 1010 775 0 0 0.2 0.2 {}
C {res.sym} 1380 800 0 0 {name=Rpleg5 value="\{99280*rscale\}" m=1}
C {lab_pin.sym} 1380 770 0 1 {name=l161 sig_type=std_logic lab=bit5_p}
C {lab_pin.sym} 1380 830 0 1 {name=l162 sig_type=std_logic lab=ladder_p5}
T {as the first leg} 1430 775 0 0 0.2 0.2 {}
C {res.sym} 1800 800 0 0 {name=Rpser5 value="\{50000*rscale\}" m=1}
C {lab_pin.sym} 1800 770 0 1 {name=l163 sig_type=std_logic lab=ladder_p5}
C {lab_pin.sym} 1800 830 0 1 {name=l164 sig_type=std_logic lab=ladder_p6}
T {R = 50k} 1850 775 0 0 0.2 0.2 {}
C {res.sym} -300 1000 0 0 {name=Rpleg6 value="\{99280*rscale\}" m=1}
C {lab_pin.sym} -300 970 0 1 {name=l165 sig_type=std_logic lab=bit6_p}
C {lab_pin.sym} -300 1030 0 1 {name=l166 sig_type=std_logic lab=ladder_p6}
T {as the first leg} -250 975 0 0 0.2 0.2 {}
C {res.sym} 120 1000 0 0 {name=Rpser6 value="\{50000*rscale\}" m=1}
C {lab_pin.sym} 120 970 0 1 {name=l167 sig_type=std_logic lab=ladder_p6}
C {lab_pin.sym} 120 1030 0 1 {name=l168 sig_type=std_logic lab=thp}
T {R = 50k} 170 975 0 0 0.2 0.2 {}
C {res.sym} 540 1000 0 0 {name=Rpleg7 value="\{99280*rscale\}" m=1}
C {lab_pin.sym} 540 970 0 1 {name=l169 sig_type=std_logic lab=bit7_p}
C {lab_pin.sym} 540 1030 0 1 {name=l170 sig_type=std_logic lab=thp}
T {as the first leg} 590 975 0 0 0.2 0.2 {}
C {res.sym} 960 1000 0 0 {name=Rpterm value="\{100000*rscale\}" m=1}
C {lab_pin.sym} 960 970 0 1 {name=l171 sig_type=std_logic lab=ladder_p0}
C {lab_pin.sym} 960 1030 0 1 {name=l172 sig_type=std_logic lab=vss}
T {2R: termination, no driver} 1010 975 0 0 0.2 0.2 {}
C {res.sym} 1380 1000 0 0 {name=Rppull value="\{28864*rscale\}" m=1}
C {lab_pin.sym} 1380 970 0 1 {name=l173 sig_type=std_logic lab=thp}
C {lab_pin.sym} 1380 1030 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {28.8644k: with R, a = 0.3660, so one code is 2 a vdd / 256, and the common mode is vdd (1 - a/2)} 1430 975 0 0 0.2 0.2 {}
C {capa.sym} 1800 1000 0 0 {name=Cphold value="\{120f*cscale\}" m=1}
C {lab_pin.sym} 1800 970 0 1 {name=l175 sig_type=std_logic lab=thp}
C {lab_pin.sym} 1800 1030 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {120f to vdd: holds the threshold against the slicer's kick and lets the common mode follow the supply as the CTLE's does} 1850 975 0 0 0.2 0.2 {}
T {THN LADDER, COMPLEMENT CODE, TERMINATION TO VDD FOR THE MISSING LSB} -300 1500 0 0 0.3 0.3 {}
C {res.sym} -300 1600 0 0 {name=Rnleg0 value="\{99280*rscale\}" m=1}
C {lab_pin.sym} -300 1570 0 1 {name=l177 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} -300 1630 0 1 {name=l178 sig_type=std_logic lab=ladder_n0}
T {2R less the driver: with its driver, 2R} -250 1575 0 0 0.2 0.2 {}
C {res.sym} 120 1600 0 0 {name=Rnser0 value="\{50000*rscale\}" m=1}
C {lab_pin.sym} 120 1570 0 1 {name=l179 sig_type=std_logic lab=ladder_n0}
C {lab_pin.sym} 120 1630 0 1 {name=l180 sig_type=std_logic lab=ladder_n1}
T {R = 50k: settling against power} 170 1575 0 0 0.2 0.2 {}
C {res.sym} 540 1600 0 0 {name=Rnleg1 value="\{99280*rscale\}" m=1}
C {lab_pin.sym} 540 1570 0 1 {name=l181 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 540 1630 0 1 {name=l182 sig_type=std_logic lab=ladder_n1}
T {as the first leg} 590 1575 0 0 0.2 0.2 {}
C {res.sym} 960 1600 0 0 {name=Rnser1 value="\{50000*rscale\}" m=1}
C {lab_pin.sym} 960 1570 0 1 {name=l183 sig_type=std_logic lab=ladder_n1}
C {lab_pin.sym} 960 1630 0 1 {name=l184 sig_type=std_logic lab=ladder_n2}
T {R = 50k} 1010 1575 0 0 0.2 0.2 {}
C {res.sym} 1380 1600 0 0 {name=Rnleg2 value="\{99280*rscale\}" m=1}
C {lab_pin.sym} 1380 1570 0 1 {name=l185 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 1380 1630 0 1 {name=l186 sig_type=std_logic lab=ladder_n2}
T {as the first leg} 1430 1575 0 0 0.2 0.2 {}
C {res.sym} 1800 1600 0 0 {name=Rnser2 value="\{50000*rscale\}" m=1}
C {lab_pin.sym} 1800 1570 0 1 {name=l187 sig_type=std_logic lab=ladder_n2}
C {lab_pin.sym} 1800 1630 0 1 {name=l188 sig_type=std_logic lab=ladder_n3}
T {R = 50k} 1850 1575 0 0 0.2 0.2 {}
C {res.sym} -300 1800 0 0 {name=Rnleg3 value="\{99280*rscale\}" m=1}
C {lab_pin.sym} -300 1770 0 1 {name=l189 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} -300 1830 0 1 {name=l190 sig_type=std_logic lab=ladder_n3}
T {as the first leg} -250 1775 0 0 0.2 0.2 {}
C {res.sym} 120 1800 0 0 {name=Rnser3 value="\{50000*rscale\}" m=1}
C {lab_pin.sym} 120 1770 0 1 {name=l191 sig_type=std_logic lab=ladder_n3}
C {lab_pin.sym} 120 1830 0 1 {name=l192 sig_type=std_logic lab=ladder_n4}
T {R = 50k} 170 1775 0 0 0.2 0.2 {}
C {res.sym} 540 1800 0 0 {name=Rnleg4 value="\{99280*rscale\}" m=1}
C {lab_pin.sym} 540 1770 0 1 {name=l193 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 540 1830 0 1 {name=l194 sig_type=std_logic lab=ladder_n4}
T {as the first leg} 590 1775 0 0 0.2 0.2 {}
C {res.sym} 960 1800 0 0 {name=Rnser4 value="\{50000*rscale\}" m=1}
C {lab_pin.sym} 960 1770 0 1 {name=l195 sig_type=std_logic lab=ladder_n4}
C {lab_pin.sym} 960 1830 0 1 {name=l196 sig_type=std_logic lab=ladder_n5}
T {R = 50k} 1010 1775 0 0 0.2 0.2 {}
C {res.sym} 1380 1800 0 0 {name=Rnleg5 value="\{99280*rscale\}" m=1}
C {lab_pin.sym} 1380 1770 0 1 {name=l197 sig_type=std_logic lab=bit5_n}
C {lab_pin.sym} 1380 1830 0 1 {name=l198 sig_type=std_logic lab=ladder_n5}
T {as the first leg} 1430 1775 0 0 0.2 0.2 {}
C {res.sym} 1800 1800 0 0 {name=Rnser5 value="\{50000*rscale\}" m=1}
C {lab_pin.sym} 1800 1770 0 1 {name=l199 sig_type=std_logic lab=ladder_n5}
C {lab_pin.sym} 1800 1830 0 1 {name=l200 sig_type=std_logic lab=ladder_n6}
T {R = 50k} 1850 1775 0 0 0.2 0.2 {}
C {res.sym} -300 2000 0 0 {name=Rnleg6 value="\{99280*rscale\}" m=1}
C {lab_pin.sym} -300 1970 0 1 {name=l201 sig_type=std_logic lab=bit6_n}
C {lab_pin.sym} -300 2030 0 1 {name=l202 sig_type=std_logic lab=ladder_n6}
T {as the first leg} -250 1975 0 0 0.2 0.2 {}
C {res.sym} 120 2000 0 0 {name=Rnser6 value="\{50000*rscale\}" m=1}
C {lab_pin.sym} 120 1970 0 1 {name=l203 sig_type=std_logic lab=ladder_n6}
C {lab_pin.sym} 120 2030 0 1 {name=l204 sig_type=std_logic lab=thn}
T {R = 50k} 170 1975 0 0 0.2 0.2 {}
C {res.sym} 540 2000 0 0 {name=Rnleg7 value="\{99280*rscale\}" m=1}
C {lab_pin.sym} 540 1970 0 1 {name=l205 sig_type=std_logic lab=bit7_n}
C {lab_pin.sym} 540 2030 0 1 {name=l206 sig_type=std_logic lab=thn}
T {as the first leg} 590 1975 0 0 0.2 0.2 {}
C {res.sym} 960 2000 0 0 {name=Rnterm value="\{100000*rscale\}" m=1}
C {lab_pin.sym} 960 1970 0 1 {name=l207 sig_type=std_logic lab=ladder_n0}
C {lab_pin.sym} 960 2030 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {2R: termination, no driver} 1010 1975 0 0 0.2 0.2 {}
C {res.sym} 1380 2000 0 0 {name=Rnpull value="\{28864*rscale\}" m=1}
C {lab_pin.sym} 1380 1970 0 1 {name=l209 sig_type=std_logic lab=thn}
C {lab_pin.sym} 1380 2030 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {as the thp pull-up} 1430 1975 0 0 0.2 0.2 {}
C {capa.sym} 1800 2000 0 0 {name=Cnhold value="\{120f*cscale\}" m=1}
C {lab_pin.sym} 1800 1970 0 1 {name=l211 sig_type=std_logic lab=thn}
C {lab_pin.sym} 1800 2030 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {as on thp} 1850 1975 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 2500 0 0 0.3 0.3 {}
C {capa.sym} -300 2600 0 0 {name=Cw0 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -300 2570 0 1 {name=l213 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} -300 2630 0 1 {name=l214 sig_type=std_logic lab=vss}
T {wire load} -250 2575 0 0 0.2 0.2 {}
C {capa.sym} 120 2600 0 0 {name=Cw1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 120 2570 0 1 {name=l215 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 120 2630 0 1 {name=l216 sig_type=std_logic lab=vss}
T {wire load} 170 2575 0 0 0.2 0.2 {}
C {capa.sym} 540 2600 0 0 {name=Cw2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 540 2570 0 1 {name=l217 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 540 2630 0 1 {name=l218 sig_type=std_logic lab=vss}
T {wire load} 590 2575 0 0 0.2 0.2 {}
C {capa.sym} 960 2600 0 0 {name=Cw3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 960 2570 0 1 {name=l219 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 960 2630 0 1 {name=l220 sig_type=std_logic lab=vss}
T {wire load} 1010 2575 0 0 0.2 0.2 {}
C {capa.sym} 1380 2600 0 0 {name=Cw4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1380 2570 0 1 {name=l221 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 1380 2630 0 1 {name=l222 sig_type=std_logic lab=vss}
T {wire load} 1430 2575 0 0 0.2 0.2 {}
C {capa.sym} 1800 2600 0 0 {name=Cw5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 2570 0 1 {name=l223 sig_type=std_logic lab=bit5_n}
C {lab_pin.sym} 1800 2630 0 1 {name=l224 sig_type=std_logic lab=vss}
T {wire load} 1850 2575 0 0 0.2 0.2 {}
C {capa.sym} -300 2800 0 0 {name=Cw6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -300 2770 0 1 {name=l225 sig_type=std_logic lab=bit6_n}
C {lab_pin.sym} -300 2830 0 1 {name=l226 sig_type=std_logic lab=vss}
T {wire load} -250 2775 0 0 0.2 0.2 {}
C {capa.sym} 120 2800 0 0 {name=Cw7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 120 2770 0 1 {name=l227 sig_type=std_logic lab=bit7_n}
C {lab_pin.sym} 120 2830 0 1 {name=l228 sig_type=std_logic lab=vss}
T {wire load} 170 2775 0 0 0.2 0.2 {}
C {capa.sym} 540 2800 0 0 {name=Cw8 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 540 2770 0 1 {name=l229 sig_type=std_logic lab=bit0_p}
C {lab_pin.sym} 540 2830 0 1 {name=l230 sig_type=std_logic lab=vss}
T {wire load} 590 2775 0 0 0.2 0.2 {}
C {capa.sym} 960 2800 0 0 {name=Cw9 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 960 2770 0 1 {name=l231 sig_type=std_logic lab=bit1_p}
C {lab_pin.sym} 960 2830 0 1 {name=l232 sig_type=std_logic lab=vss}
T {wire load} 1010 2775 0 0 0.2 0.2 {}
C {capa.sym} 1380 2800 0 0 {name=Cw10 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1380 2770 0 1 {name=l233 sig_type=std_logic lab=bit2_p}
C {lab_pin.sym} 1380 2830 0 1 {name=l234 sig_type=std_logic lab=vss}
T {wire load} 1430 2775 0 0 0.2 0.2 {}
C {capa.sym} 1800 2800 0 0 {name=Cw11 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 2770 0 1 {name=l235 sig_type=std_logic lab=bit3_p}
C {lab_pin.sym} 1800 2830 0 1 {name=l236 sig_type=std_logic lab=vss}
T {wire load} 1850 2775 0 0 0.2 0.2 {}
C {capa.sym} -300 3000 0 0 {name=Cw12 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -300 2970 0 1 {name=l237 sig_type=std_logic lab=bit4_p}
C {lab_pin.sym} -300 3030 0 1 {name=l238 sig_type=std_logic lab=vss}
T {wire load} -250 2975 0 0 0.2 0.2 {}
C {capa.sym} 120 3000 0 0 {name=Cw13 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 120 2970 0 1 {name=l239 sig_type=std_logic lab=bit5_p}
C {lab_pin.sym} 120 3030 0 1 {name=l240 sig_type=std_logic lab=vss}
T {wire load} 170 2975 0 0 0.2 0.2 {}
C {capa.sym} 540 3000 0 0 {name=Cw14 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 540 2970 0 1 {name=l241 sig_type=std_logic lab=bit6_p}
C {lab_pin.sym} 540 3030 0 1 {name=l242 sig_type=std_logic lab=vss}
T {wire load} 590 2975 0 0 0.2 0.2 {}
C {capa.sym} 960 3000 0 0 {name=Cw15 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 960 2970 0 1 {name=l243 sig_type=std_logic lab=bit7_p}
C {lab_pin.sym} 960 3030 0 1 {name=l244 sig_type=std_logic lab=vss}
T {wire load} 1010 2975 0 0 0.2 0.2 {}
C {capa.sym} 1380 3000 0 0 {name=Cw16 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1380 2970 0 1 {name=l245 sig_type=std_logic lab=ladder_p0}
C {lab_pin.sym} 1380 3030 0 1 {name=l246 sig_type=std_logic lab=vss}
T {wire load} 1430 2975 0 0 0.2 0.2 {}
C {capa.sym} 1800 3000 0 0 {name=Cw17 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 2970 0 1 {name=l247 sig_type=std_logic lab=ladder_p1}
C {lab_pin.sym} 1800 3030 0 1 {name=l248 sig_type=std_logic lab=vss}
T {wire load} 1850 2975 0 0 0.2 0.2 {}
C {capa.sym} -300 3200 0 0 {name=Cw18 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -300 3170 0 1 {name=l249 sig_type=std_logic lab=ladder_p2}
C {lab_pin.sym} -300 3230 0 1 {name=l250 sig_type=std_logic lab=vss}
T {wire load} -250 3175 0 0 0.2 0.2 {}
C {capa.sym} 120 3200 0 0 {name=Cw19 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 120 3170 0 1 {name=l251 sig_type=std_logic lab=ladder_p3}
C {lab_pin.sym} 120 3230 0 1 {name=l252 sig_type=std_logic lab=vss}
T {wire load} 170 3175 0 0 0.2 0.2 {}
C {capa.sym} 540 3200 0 0 {name=Cw20 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 540 3170 0 1 {name=l253 sig_type=std_logic lab=ladder_p4}
C {lab_pin.sym} 540 3230 0 1 {name=l254 sig_type=std_logic lab=vss}
T {wire load} 590 3175 0 0 0.2 0.2 {}
C {capa.sym} 960 3200 0 0 {name=Cw21 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 960 3170 0 1 {name=l255 sig_type=std_logic lab=ladder_p5}
C {lab_pin.sym} 960 3230 0 1 {name=l256 sig_type=std_logic lab=vss}
T {wire load} 1010 3175 0 0 0.2 0.2 {}
C {capa.sym} 1380 3200 0 0 {name=Cw22 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1380 3170 0 1 {name=l257 sig_type=std_logic lab=ladder_p6}
C {lab_pin.sym} 1380 3230 0 1 {name=l258 sig_type=std_logic lab=vss}
T {wire load} 1430 3175 0 0 0.2 0.2 {}
C {capa.sym} 1800 3200 0 0 {name=Cw23 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 3170 0 1 {name=l259 sig_type=std_logic lab=ladder_n0}
C {lab_pin.sym} 1800 3230 0 1 {name=l260 sig_type=std_logic lab=vss}
T {wire load} 1850 3175 0 0 0.2 0.2 {}
C {capa.sym} -300 3400 0 0 {name=Cw24 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -300 3370 0 1 {name=l261 sig_type=std_logic lab=ladder_n1}
C {lab_pin.sym} -300 3430 0 1 {name=l262 sig_type=std_logic lab=vss}
T {wire load} -250 3375 0 0 0.2 0.2 {}
C {capa.sym} 120 3400 0 0 {name=Cw25 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 120 3370 0 1 {name=l263 sig_type=std_logic lab=ladder_n2}
C {lab_pin.sym} 120 3430 0 1 {name=l264 sig_type=std_logic lab=vss}
T {wire load} 170 3375 0 0 0.2 0.2 {}
C {capa.sym} 540 3400 0 0 {name=Cw26 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 540 3370 0 1 {name=l265 sig_type=std_logic lab=ladder_n3}
C {lab_pin.sym} 540 3430 0 1 {name=l266 sig_type=std_logic lab=vss}
T {wire load} 590 3375 0 0 0.2 0.2 {}
C {capa.sym} 960 3400 0 0 {name=Cw27 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 960 3370 0 1 {name=l267 sig_type=std_logic lab=ladder_n4}
C {lab_pin.sym} 960 3430 0 1 {name=l268 sig_type=std_logic lab=vss}
T {wire load} 1010 3375 0 0 0.2 0.2 {}
C {capa.sym} 1380 3400 0 0 {name=Cw28 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1380 3370 0 1 {name=l269 sig_type=std_logic lab=ladder_n5}
C {lab_pin.sym} 1380 3430 0 1 {name=l270 sig_type=std_logic lab=vss}
T {wire load} 1430 3375 0 0 0.2 0.2 {}
C {capa.sym} 1800 3400 0 0 {name=Cw29 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 3370 0 1 {name=l271 sig_type=std_logic lab=ladder_n6}
C {lab_pin.sym} 1800 3430 0 1 {name=l272 sig_type=std_logic lab=vss}
T {wire load} 1850 3375 0 0 0.2 0.2 {}
