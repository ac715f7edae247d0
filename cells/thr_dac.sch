v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -900 0 0 {name=p1 lab=c0}
C {lab_pin.sym} -700 -900 0 0 {name=l1 sig_type=std_logic lab=c0}
C {ipin.sym} -700 -860 0 0 {name=p2 lab=c1}
C {lab_pin.sym} -700 -860 0 0 {name=l2 sig_type=std_logic lab=c1}
C {ipin.sym} -700 -820 0 0 {name=p3 lab=c2}
C {lab_pin.sym} -700 -820 0 0 {name=l3 sig_type=std_logic lab=c2}
C {ipin.sym} -700 -780 0 0 {name=p4 lab=c3}
C {lab_pin.sym} -700 -780 0 0 {name=l4 sig_type=std_logic lab=c3}
C {ipin.sym} -700 -740 0 0 {name=p5 lab=c4}
C {lab_pin.sym} -700 -740 0 0 {name=l5 sig_type=std_logic lab=c4}
C {ipin.sym} -700 -700 0 0 {name=p6 lab=c5}
C {lab_pin.sym} -700 -700 0 0 {name=l6 sig_type=std_logic lab=c5}
C {ipin.sym} -700 -660 0 0 {name=p7 lab=c6}
C {lab_pin.sym} -700 -660 0 0 {name=l7 sig_type=std_logic lab=c6}
C {ipin.sym} -700 -620 0 0 {name=p8 lab=c7}
C {lab_pin.sym} -700 -620 0 0 {name=l8 sig_type=std_logic lab=c7}
C {ipin.sym} -700 -580 0 0 {name=p9 lab=c8}
C {lab_pin.sym} -700 -580 0 0 {name=l9 sig_type=std_logic lab=c8}
C {opin.sym} -700 -540 0 0 {name=p10 lab=thp}
C {lab_pin.sym} -700 -540 0 1 {name=l10 sig_type=std_logic lab=thp}
C {opin.sym} -700 -500 0 0 {name=p11 lab=thn}
C {lab_pin.sym} -700 -500 0 1 {name=l11 sig_type=std_logic lab=thn}
C {iopin.sym} -700 -460 0 0 {name=p12 lab=vdd}
C {lab_pin.sym} -700 -460 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {iopin.sym} -700 -420 0 0 {name=p13 lab=vss}
C {lab_pin.sym} -700 -420 0 1 {name=l13 sig_type=std_logic lab=vss}
T {BIT DRIVERS} -300 -960 0 0 0.3 0.3 {}
T {Each bit is buffered twice: the first inverter drives the thn ladder with the complement,} -300 -930 0 0 0.25 0.25 {}
T {the second drives the thp ladder with the true level.} -300 -905 0 0 0.25 0.25 {}
C {sym/pfet.sym} -300 -800 0 0 {name=1 model=pmos_lvt nfin=8}
C {lab_pin.sym} -280 -830 0 1 {name=l14 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} -320 -800 0 0 {name=l15 sig_type=std_logic lab=c0}
C {lab_pin.sym} -280 -770 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -800 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {nfin=8 lvt: 0.7 kohm against a 150
kohm leg} -230 -825 0 0 0.2 0.2 {}
C {sym/nfet.sym} -300 -660 0 0 {name=2 model=nmos_lvt nfin=8}
C {lab_pin.sym} -280 -690 0 1 {name=l18 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} -320 -660 0 0 {name=l19 sig_type=std_logic lab=c0}
C {lab_pin.sym} -280 -630 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -660 0 1 {name=l21 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} -230 -685 0 0 0.2 0.2 {}
C {sym/pfet.sym} -300 -500 0 0 {name=3 model=pmos_lvt nfin=8}
C {lab_pin.sym} -280 -530 0 1 {name=l22 sig_type=std_logic lab=bit0_p}
C {lab_pin.sym} -320 -500 0 0 {name=l23 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} -280 -470 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -500 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} -230 -525 0 0 0.2 0.2 {}
C {sym/nfet.sym} -300 -360 0 0 {name=4 model=nmos_lvt nfin=8}
C {lab_pin.sym} -280 -390 0 1 {name=l26 sig_type=std_logic lab=bit0_p}
C {lab_pin.sym} -320 -360 0 0 {name=l27 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} -280 -330 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -360 0 1 {name=l29 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} -230 -385 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -800 0 0 {name=5 model=pmos_lvt nfin=8}
C {lab_pin.sym} 20 -830 0 1 {name=l30 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} -20 -800 0 0 {name=l31 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 -770 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -800 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {nfin=8: as bit 0} 70 -825 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 -660 0 0 {name=6 model=nmos_lvt nfin=8}
C {lab_pin.sym} 20 -690 0 1 {name=l34 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} -20 -660 0 0 {name=l35 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 -630 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -660 0 1 {name=l37 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} 70 -685 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -500 0 0 {name=7 model=pmos_lvt nfin=8}
C {lab_pin.sym} 20 -530 0 1 {name=l38 sig_type=std_logic lab=bit1_p}
C {lab_pin.sym} -20 -500 0 0 {name=l39 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 20 -470 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} 70 -525 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 -360 0 0 {name=8 model=nmos_lvt nfin=8}
C {lab_pin.sym} 20 -390 0 1 {name=l42 sig_type=std_logic lab=bit1_p}
C {lab_pin.sym} -20 -360 0 0 {name=l43 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 20 -330 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -360 0 1 {name=l45 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} 70 -385 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 -800 0 0 {name=9 model=pmos_lvt nfin=8}
C {lab_pin.sym} 320 -830 0 1 {name=l46 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 280 -800 0 0 {name=l47 sig_type=std_logic lab=c2}
C {lab_pin.sym} 320 -770 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -800 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {nfin=8: as bit 0} 370 -825 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 -660 0 0 {name=10 model=nmos_lvt nfin=8}
C {lab_pin.sym} 320 -690 0 1 {name=l50 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 280 -660 0 0 {name=l51 sig_type=std_logic lab=c2}
C {lab_pin.sym} 320 -630 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -660 0 1 {name=l53 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} 370 -685 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 -500 0 0 {name=11 model=pmos_lvt nfin=8}
C {lab_pin.sym} 320 -530 0 1 {name=l54 sig_type=std_logic lab=bit2_p}
C {lab_pin.sym} 280 -500 0 0 {name=l55 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 320 -470 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -500 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} 370 -525 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 -360 0 0 {name=12 model=nmos_lvt nfin=8}
C {lab_pin.sym} 320 -390 0 1 {name=l58 sig_type=std_logic lab=bit2_p}
C {lab_pin.sym} 280 -360 0 0 {name=l59 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 320 -330 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -360 0 1 {name=l61 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} 370 -385 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 -800 0 0 {name=13 model=pmos_lvt nfin=8}
C {lab_pin.sym} 620 -830 0 1 {name=l62 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 580 -800 0 0 {name=l63 sig_type=std_logic lab=c3}
C {lab_pin.sym} 620 -770 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -800 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {nfin=8: as bit 0} 670 -825 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 -660 0 0 {name=14 model=nmos_lvt nfin=8}
C {lab_pin.sym} 620 -690 0 1 {name=l66 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 580 -660 0 0 {name=l67 sig_type=std_logic lab=c3}
C {lab_pin.sym} 620 -630 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -660 0 1 {name=l69 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} 670 -685 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 -500 0 0 {name=15 model=pmos_lvt nfin=8}
C {lab_pin.sym} 620 -530 0 1 {name=l70 sig_type=std_logic lab=bit3_p}
C {lab_pin.sym} 580 -500 0 0 {name=l71 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 620 -470 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -500 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} 670 -525 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 -360 0 0 {name=16 model=nmos_lvt nfin=8}
C {lab_pin.sym} 620 -390 0 1 {name=l74 sig_type=std_logic lab=bit3_p}
C {lab_pin.sym} 580 -360 0 0 {name=l75 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 620 -330 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -360 0 1 {name=l77 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} 670 -385 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 -800 0 0 {name=17 model=pmos_lvt nfin=8}
C {lab_pin.sym} 920 -830 0 1 {name=l78 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 880 -800 0 0 {name=l79 sig_type=std_logic lab=c4}
C {lab_pin.sym} 920 -770 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -800 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {nfin=8: as bit 0} 970 -825 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 -660 0 0 {name=18 model=nmos_lvt nfin=8}
C {lab_pin.sym} 920 -690 0 1 {name=l82 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 880 -660 0 0 {name=l83 sig_type=std_logic lab=c4}
C {lab_pin.sym} 920 -630 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -660 0 1 {name=l85 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} 970 -685 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 -500 0 0 {name=19 model=pmos_lvt nfin=8}
C {lab_pin.sym} 920 -530 0 1 {name=l86 sig_type=std_logic lab=bit4_p}
C {lab_pin.sym} 880 -500 0 0 {name=l87 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 920 -470 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -500 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} 970 -525 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 -360 0 0 {name=20 model=nmos_lvt nfin=8}
C {lab_pin.sym} 920 -390 0 1 {name=l90 sig_type=std_logic lab=bit4_p}
C {lab_pin.sym} 880 -360 0 0 {name=l91 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 920 -330 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -360 0 1 {name=l93 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} 970 -385 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 -800 0 0 {name=21 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1220 -830 0 1 {name=l94 sig_type=std_logic lab=bit5_n}
C {lab_pin.sym} 1180 -800 0 0 {name=l95 sig_type=std_logic lab=c5}
C {lab_pin.sym} 1220 -770 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -800 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {nfin=8: as bit 0} 1270 -825 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 -660 0 0 {name=22 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1220 -690 0 1 {name=l98 sig_type=std_logic lab=bit5_n}
C {lab_pin.sym} 1180 -660 0 0 {name=l99 sig_type=std_logic lab=c5}
C {lab_pin.sym} 1220 -630 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -660 0 1 {name=l101 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} 1270 -685 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 -500 0 0 {name=23 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1220 -530 0 1 {name=l102 sig_type=std_logic lab=bit5_p}
C {lab_pin.sym} 1180 -500 0 0 {name=l103 sig_type=std_logic lab=bit5_n}
C {lab_pin.sym} 1220 -470 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -500 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} 1270 -525 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 -360 0 0 {name=24 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1220 -390 0 1 {name=l106 sig_type=std_logic lab=bit5_p}
C {lab_pin.sym} 1180 -360 0 0 {name=l107 sig_type=std_logic lab=bit5_n}
C {lab_pin.sym} 1220 -330 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -360 0 1 {name=l109 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} 1270 -385 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 -800 0 0 {name=25 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1520 -830 0 1 {name=l110 sig_type=std_logic lab=bit6_n}
C {lab_pin.sym} 1480 -800 0 0 {name=l111 sig_type=std_logic lab=c6}
C {lab_pin.sym} 1520 -770 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -800 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {nfin=8: as bit 0} 1570 -825 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 -660 0 0 {name=26 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1520 -690 0 1 {name=l114 sig_type=std_logic lab=bit6_n}
C {lab_pin.sym} 1480 -660 0 0 {name=l115 sig_type=std_logic lab=c6}
C {lab_pin.sym} 1520 -630 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -660 0 1 {name=l117 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} 1570 -685 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 -500 0 0 {name=27 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1520 -530 0 1 {name=l118 sig_type=std_logic lab=bit6_p}
C {lab_pin.sym} 1480 -500 0 0 {name=l119 sig_type=std_logic lab=bit6_n}
C {lab_pin.sym} 1520 -470 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -500 0 1 {name=l121 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} 1570 -525 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 -360 0 0 {name=28 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1520 -390 0 1 {name=l122 sig_type=std_logic lab=bit6_p}
C {lab_pin.sym} 1480 -360 0 0 {name=l123 sig_type=std_logic lab=bit6_n}
C {lab_pin.sym} 1520 -330 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -360 0 1 {name=l125 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} 1570 -385 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 -800 0 0 {name=29 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1820 -830 0 1 {name=l126 sig_type=std_logic lab=bit7_n}
C {lab_pin.sym} 1780 -800 0 0 {name=l127 sig_type=std_logic lab=c7}
C {lab_pin.sym} 1820 -770 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -800 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {nfin=8: as bit 0} 1870 -825 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 -660 0 0 {name=30 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1820 -690 0 1 {name=l130 sig_type=std_logic lab=bit7_n}
C {lab_pin.sym} 1780 -660 0 0 {name=l131 sig_type=std_logic lab=c7}
C {lab_pin.sym} 1820 -630 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -660 0 1 {name=l133 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} 1870 -685 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 -500 0 0 {name=31 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1820 -530 0 1 {name=l134 sig_type=std_logic lab=bit7_p}
C {lab_pin.sym} 1780 -500 0 0 {name=l135 sig_type=std_logic lab=bit7_n}
C {lab_pin.sym} 1820 -470 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -500 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} 1870 -525 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 -360 0 0 {name=32 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1820 -390 0 1 {name=l138 sig_type=std_logic lab=bit7_p}
C {lab_pin.sym} 1780 -360 0 0 {name=l139 sig_type=std_logic lab=bit7_n}
C {lab_pin.sym} 1820 -330 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -360 0 1 {name=l141 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} 1870 -385 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2100 -800 0 0 {name=33 model=pmos_lvt nfin=8}
C {lab_pin.sym} 2120 -830 0 1 {name=l142 sig_type=std_logic lab=bit8_n}
C {lab_pin.sym} 2080 -800 0 0 {name=l143 sig_type=std_logic lab=c8}
C {lab_pin.sym} 2120 -770 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -800 0 1 {name=l145 sig_type=std_logic lab=vdd}
T {nfin=8: as bit 0} 2170 -825 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 -660 0 0 {name=34 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2120 -690 0 1 {name=l146 sig_type=std_logic lab=bit8_n}
C {lab_pin.sym} 2080 -660 0 0 {name=l147 sig_type=std_logic lab=c8}
C {lab_pin.sym} 2120 -630 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -660 0 1 {name=l149 sig_type=std_logic lab=vss}
T {nfin=8: as the pmos above} 2170 -685 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2100 -500 0 0 {name=35 model=pmos_lvt nfin=8}
C {lab_pin.sym} 2120 -530 0 1 {name=l150 sig_type=std_logic lab=bit8_p}
C {lab_pin.sym} 2080 -500 0 0 {name=l151 sig_type=std_logic lab=bit8_n}
C {lab_pin.sym} 2120 -470 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -500 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {nfin=8: as the first stage} 2170 -525 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 -360 0 0 {name=36 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2120 -390 0 1 {name=l154 sig_type=std_logic lab=bit8_p}
C {lab_pin.sym} 2080 -360 0 0 {name=l155 sig_type=std_logic lab=bit8_n}
C {lab_pin.sym} 2120 -330 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -360 0 1 {name=l157 sig_type=std_logic lab=vss}
T {nfin=8: as the first stage} 2170 -385 0 0 0.2 0.2 {}
T {THP LADDER} -300 -250 0 0 0.3 0.3 {}
T {Legs are 2R less the driver on-resistance, so that code 256 gives thp = thn.} -300 -225 0 0 0.25 0.25 {}
C {res.sym} -300 -150 0 0 {name=R1 value="\{149280*rscale\}"}
C {lab_pin.sym} -300 -180 0 1 {name=l158 sig_type=std_logic lab=bit0_p}
C {lab_pin.sym} -300 -120 0 1 {name=l159 sig_type=std_logic lab=ladder_p0}
T {2R - Ron: with its
driver, 2R} -260 -160 0 0 0.2 0.2 {}
C {res.sym} -150 -60 0 0 {name=R2 value="\{75000*rscale\}"}
C {lab_pin.sym} -150 -90 0 1 {name=l160 sig_type=std_logic lab=ladder_p0}
C {lab_pin.sym} -150 -30 0 1 {name=l161 sig_type=std_logic lab=ladder_p1}
T {R = 75 k: settling
against power} -110 -70 0 0 0.2 0.2 {}
C {res.sym} 0 -150 0 0 {name=R3 value="\{149280*rscale\}"}
C {lab_pin.sym} 0 -180 0 1 {name=l162 sig_type=std_logic lab=bit1_p}
C {lab_pin.sym} 0 -120 0 1 {name=l163 sig_type=std_logic lab=ladder_p1}
T {2R - Ron: with its
driver, 2R} 40 -160 0 0 0.2 0.2 {}
C {res.sym} 150 -60 0 0 {name=R4 value="\{75000*rscale\}"}
C {lab_pin.sym} 150 -90 0 1 {name=l164 sig_type=std_logic lab=ladder_p1}
C {lab_pin.sym} 150 -30 0 1 {name=l165 sig_type=std_logic lab=ladder_p2}
T {R = 75 k: settling
against power} 190 -70 0 0 0.2 0.2 {}
C {res.sym} 300 -150 0 0 {name=R5 value="\{149280*rscale\}"}
C {lab_pin.sym} 300 -180 0 1 {name=l166 sig_type=std_logic lab=bit2_p}
C {lab_pin.sym} 300 -120 0 1 {name=l167 sig_type=std_logic lab=ladder_p2}
T {2R - Ron: with its
driver, 2R} 340 -160 0 0 0.2 0.2 {}
C {res.sym} 450 -60 0 0 {name=R6 value="\{75000*rscale\}"}
C {lab_pin.sym} 450 -90 0 1 {name=l168 sig_type=std_logic lab=ladder_p2}
C {lab_pin.sym} 450 -30 0 1 {name=l169 sig_type=std_logic lab=ladder_p3}
T {R = 75 k: settling
against power} 490 -70 0 0 0.2 0.2 {}
C {res.sym} 600 -150 0 0 {name=R7 value="\{149280*rscale\}"}
C {lab_pin.sym} 600 -180 0 1 {name=l170 sig_type=std_logic lab=bit3_p}
C {lab_pin.sym} 600 -120 0 1 {name=l171 sig_type=std_logic lab=ladder_p3}
T {2R - Ron: with its
driver, 2R} 640 -160 0 0 0.2 0.2 {}
C {res.sym} 750 -60 0 0 {name=R8 value="\{75000*rscale\}"}
C {lab_pin.sym} 750 -90 0 1 {name=l172 sig_type=std_logic lab=ladder_p3}
C {lab_pin.sym} 750 -30 0 1 {name=l173 sig_type=std_logic lab=ladder_p4}
T {R = 75 k: settling
against power} 790 -70 0 0 0.2 0.2 {}
C {res.sym} 900 -150 0 0 {name=R9 value="\{149280*rscale\}"}
C {lab_pin.sym} 900 -180 0 1 {name=l174 sig_type=std_logic lab=bit4_p}
C {lab_pin.sym} 900 -120 0 1 {name=l175 sig_type=std_logic lab=ladder_p4}
T {2R - Ron: with its
driver, 2R} 940 -160 0 0 0.2 0.2 {}
C {res.sym} 1050 -60 0 0 {name=R10 value="\{75000*rscale\}"}
C {lab_pin.sym} 1050 -90 0 1 {name=l176 sig_type=std_logic lab=ladder_p4}
C {lab_pin.sym} 1050 -30 0 1 {name=l177 sig_type=std_logic lab=ladder_p5}
T {R = 75 k: settling
against power} 1090 -70 0 0 0.2 0.2 {}
C {res.sym} 1200 -150 0 0 {name=R11 value="\{149280*rscale\}"}
C {lab_pin.sym} 1200 -180 0 1 {name=l178 sig_type=std_logic lab=bit5_p}
C {lab_pin.sym} 1200 -120 0 1 {name=l179 sig_type=std_logic lab=ladder_p5}
T {2R - Ron: with its
driver, 2R} 1240 -160 0 0 0.2 0.2 {}
C {res.sym} 1350 -60 0 0 {name=R12 value="\{75000*rscale\}"}
C {lab_pin.sym} 1350 -90 0 1 {name=l180 sig_type=std_logic lab=ladder_p5}
C {lab_pin.sym} 1350 -30 0 1 {name=l181 sig_type=std_logic lab=ladder_p6}
T {R = 75 k: settling
against power} 1390 -70 0 0 0.2 0.2 {}
C {res.sym} 1500 -150 0 0 {name=R13 value="\{149280*rscale\}"}
C {lab_pin.sym} 1500 -180 0 1 {name=l182 sig_type=std_logic lab=bit6_p}
C {lab_pin.sym} 1500 -120 0 1 {name=l183 sig_type=std_logic lab=ladder_p6}
T {2R - Ron: with its
driver, 2R} 1540 -160 0 0 0.2 0.2 {}
C {res.sym} 1650 -60 0 0 {name=R14 value="\{75000*rscale\}"}
C {lab_pin.sym} 1650 -90 0 1 {name=l184 sig_type=std_logic lab=ladder_p6}
C {lab_pin.sym} 1650 -30 0 1 {name=l185 sig_type=std_logic lab=ladder_p7}
T {R = 75 k: settling
against power} 1690 -70 0 0 0.2 0.2 {}
C {res.sym} 1800 -150 0 0 {name=R15 value="\{149280*rscale\}"}
C {lab_pin.sym} 1800 -180 0 1 {name=l186 sig_type=std_logic lab=bit7_p}
C {lab_pin.sym} 1800 -120 0 1 {name=l187 sig_type=std_logic lab=ladder_p7}
T {2R - Ron: with its
driver, 2R} 1840 -160 0 0 0.2 0.2 {}
C {res.sym} 1950 -60 0 0 {name=R16 value="\{75000*rscale\}"}
C {lab_pin.sym} 1950 -90 0 1 {name=l188 sig_type=std_logic lab=ladder_p7}
C {lab_pin.sym} 1950 -30 0 1 {name=l189 sig_type=std_logic lab=thp}
T {R = 75 k: settling
against power} 1990 -70 0 0 0.2 0.2 {}
C {res.sym} 2100 -150 0 0 {name=R17 value="\{149280*rscale\}"}
C {lab_pin.sym} 2100 -180 0 1 {name=l190 sig_type=std_logic lab=bit8_p}
C {lab_pin.sym} 2100 -120 0 1 {name=l191 sig_type=std_logic lab=thp}
T {2R - Ron: with its
driver, 2R} 2140 -160 0 0 0.2 0.2 {}
C {res.sym} -450 -60 0 0 {name=R18 value="\{150000*rscale\}"}
C {lab_pin.sym} -450 -90 0 1 {name=l192 sig_type=std_logic lab=ladder_p0}
C {lab_pin.sym} -450 -30 0 1 {name=l193 sig_type=std_logic lab=vss}
T {2R: termination, no
driver} -410 -70 0 0 0.2 0.2 {}
C {res.sym} 2500 -150 0 0 {name=R19 value="\{170000*rscale\}"}
C {lab_pin.sym} 2500 -180 0 1 {name=l194 sig_type=std_logic lab=thp}
C {lab_pin.sym} 2500 -120 0 1 {name=l195 sig_type=std_logic lab=vdd}
T {170 k: full scale 0.69
vdd, common mode 0.65
vdd} 2540 -160 0 0 0.2 0.2 {}
C {capa.sym} 2500 -30 0 0 {name=C1 value="\{30f*cscale\}"}
C {lab_pin.sym} 2500 -60 0 1 {name=l196 sig_type=std_logic lab=thp}
C {lab_pin.sym} 2500 0 0 1 {name=l197 sig_type=std_logic lab=vss}
T {30 fF: kickback filter,
1.6 ns with 52 kohm} 2540 -40 0 0 0.2 0.2 {}
T {THN LADDER} -300 40 0 0 0.3 0.3 {}
T {The termination goes to vdd, which adds the one LSB that the complement code lacks.} -300 65 0 0 0.25 0.25 {}
C {res.sym} -300 140 0 0 {name=R20 value="\{149280*rscale\}"}
C {lab_pin.sym} -300 110 0 1 {name=l198 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} -300 170 0 1 {name=l199 sig_type=std_logic lab=ladder_n0}
T {2R - Ron: with its
driver, 2R} -260 130 0 0 0.2 0.2 {}
C {res.sym} -150 230 0 0 {name=R21 value="\{75000*rscale\}"}
C {lab_pin.sym} -150 200 0 1 {name=l200 sig_type=std_logic lab=ladder_n0}
C {lab_pin.sym} -150 260 0 1 {name=l201 sig_type=std_logic lab=ladder_n1}
T {R = 75 k} -110 220 0 0 0.2 0.2 {}
C {res.sym} 0 140 0 0 {name=R22 value="\{149280*rscale\}"}
C {lab_pin.sym} 0 110 0 1 {name=l202 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 0 170 0 1 {name=l203 sig_type=std_logic lab=ladder_n1}
T {2R - Ron: with its
driver, 2R} 40 130 0 0 0.2 0.2 {}
C {res.sym} 150 230 0 0 {name=R23 value="\{75000*rscale\}"}
C {lab_pin.sym} 150 200 0 1 {name=l204 sig_type=std_logic lab=ladder_n1}
C {lab_pin.sym} 150 260 0 1 {name=l205 sig_type=std_logic lab=ladder_n2}
T {R = 75 k} 190 220 0 0 0.2 0.2 {}
C {res.sym} 300 140 0 0 {name=R24 value="\{149280*rscale\}"}
C {lab_pin.sym} 300 110 0 1 {name=l206 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 300 170 0 1 {name=l207 sig_type=std_logic lab=ladder_n2}
T {2R - Ron: with its
driver, 2R} 340 130 0 0 0.2 0.2 {}
C {res.sym} 450 230 0 0 {name=R25 value="\{75000*rscale\}"}
C {lab_pin.sym} 450 200 0 1 {name=l208 sig_type=std_logic lab=ladder_n2}
C {lab_pin.sym} 450 260 0 1 {name=l209 sig_type=std_logic lab=ladder_n3}
T {R = 75 k} 490 220 0 0 0.2 0.2 {}
C {res.sym} 600 140 0 0 {name=R26 value="\{149280*rscale\}"}
C {lab_pin.sym} 600 110 0 1 {name=l210 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 600 170 0 1 {name=l211 sig_type=std_logic lab=ladder_n3}
T {2R - Ron: with its
driver, 2R} 640 130 0 0 0.2 0.2 {}
C {res.sym} 750 230 0 0 {name=R27 value="\{75000*rscale\}"}
C {lab_pin.sym} 750 200 0 1 {name=l212 sig_type=std_logic lab=ladder_n3}
C {lab_pin.sym} 750 260 0 1 {name=l213 sig_type=std_logic lab=ladder_n4}
T {R = 75 k} 790 220 0 0 0.2 0.2 {}
C {res.sym} 900 140 0 0 {name=R28 value="\{149280*rscale\}"}
C {lab_pin.sym} 900 110 0 1 {name=l214 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 900 170 0 1 {name=l215 sig_type=std_logic lab=ladder_n4}
T {2R - Ron: with its
driver, 2R} 940 130 0 0 0.2 0.2 {}
C {res.sym} 1050 230 0 0 {name=R29 value="\{75000*rscale\}"}
C {lab_pin.sym} 1050 200 0 1 {name=l216 sig_type=std_logic lab=ladder_n4}
C {lab_pin.sym} 1050 260 0 1 {name=l217 sig_type=std_logic lab=ladder_n5}
T {R = 75 k} 1090 220 0 0 0.2 0.2 {}
C {res.sym} 1200 140 0 0 {name=R30 value="\{149280*rscale\}"}
C {lab_pin.sym} 1200 110 0 1 {name=l218 sig_type=std_logic lab=bit5_n}
C {lab_pin.sym} 1200 170 0 1 {name=l219 sig_type=std_logic lab=ladder_n5}
T {2R - Ron: with its
driver, 2R} 1240 130 0 0 0.2 0.2 {}
C {res.sym} 1350 230 0 0 {name=R31 value="\{75000*rscale\}"}
C {lab_pin.sym} 1350 200 0 1 {name=l220 sig_type=std_logic lab=ladder_n5}
C {lab_pin.sym} 1350 260 0 1 {name=l221 sig_type=std_logic lab=ladder_n6}
T {R = 75 k} 1390 220 0 0 0.2 0.2 {}
C {res.sym} 1500 140 0 0 {name=R32 value="\{149280*rscale\}"}
C {lab_pin.sym} 1500 110 0 1 {name=l222 sig_type=std_logic lab=bit6_n}
C {lab_pin.sym} 1500 170 0 1 {name=l223 sig_type=std_logic lab=ladder_n6}
T {2R - Ron: with its
driver, 2R} 1540 130 0 0 0.2 0.2 {}
C {res.sym} 1650 230 0 0 {name=R33 value="\{75000*rscale\}"}
C {lab_pin.sym} 1650 200 0 1 {name=l224 sig_type=std_logic lab=ladder_n6}
C {lab_pin.sym} 1650 260 0 1 {name=l225 sig_type=std_logic lab=ladder_n7}
T {R = 75 k} 1690 220 0 0 0.2 0.2 {}
C {res.sym} 1800 140 0 0 {name=R34 value="\{149280*rscale\}"}
C {lab_pin.sym} 1800 110 0 1 {name=l226 sig_type=std_logic lab=bit7_n}
C {lab_pin.sym} 1800 170 0 1 {name=l227 sig_type=std_logic lab=ladder_n7}
T {2R - Ron: with its
driver, 2R} 1840 130 0 0 0.2 0.2 {}
C {res.sym} 1950 230 0 0 {name=R35 value="\{75000*rscale\}"}
C {lab_pin.sym} 1950 200 0 1 {name=l228 sig_type=std_logic lab=ladder_n7}
C {lab_pin.sym} 1950 260 0 1 {name=l229 sig_type=std_logic lab=thn}
T {R = 75 k} 1990 220 0 0 0.2 0.2 {}
C {res.sym} 2100 140 0 0 {name=R36 value="\{149280*rscale\}"}
C {lab_pin.sym} 2100 110 0 1 {name=l230 sig_type=std_logic lab=bit8_n}
C {lab_pin.sym} 2100 170 0 1 {name=l231 sig_type=std_logic lab=thn}
T {2R - Ron: with its
driver, 2R} 2140 130 0 0 0.2 0.2 {}
C {res.sym} -450 230 0 0 {name=R37 value="\{150000*rscale\}"}
C {lab_pin.sym} -450 200 0 1 {name=l232 sig_type=std_logic lab=ladder_n0}
C {lab_pin.sym} -450 260 0 1 {name=l233 sig_type=std_logic lab=vdd}
T {2R: termination, no
driver} -410 220 0 0 0.2 0.2 {}
C {res.sym} 2500 140 0 0 {name=R38 value="\{170000*rscale\}"}
C {lab_pin.sym} 2500 110 0 1 {name=l234 sig_type=std_logic lab=thn}
C {lab_pin.sym} 2500 170 0 1 {name=l235 sig_type=std_logic lab=vdd}
T {as the thp pull-up} 2540 130 0 0 0.2 0.2 {}
C {capa.sym} 2500 260 0 0 {name=C2 value="\{30f*cscale\}"}
C {lab_pin.sym} 2500 230 0 1 {name=l236 sig_type=std_logic lab=thn}
C {lab_pin.sym} 2500 290 0 1 {name=l237 sig_type=std_logic lab=vss}
T {as the thp filter} 2540 250 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 340 0 0 0.3 0.3 {}
C {capa.sym} -300 430 0 0 {name=C3 value="\{0.15f*wire\}"}
C {lab_pin.sym} -300 400 0 1 {name=l238 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} -300 460 0 1 {name=l239 sig_type=std_logic lab=vss}
T {wire load} -260 420 0 0 0.2 0.2 {}
C {capa.sym} -140 430 0 0 {name=C4 value="\{0.15f*wire\}"}
C {lab_pin.sym} -140 400 0 1 {name=l240 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} -140 460 0 1 {name=l241 sig_type=std_logic lab=vss}
T {wire load} -100 420 0 0 0.2 0.2 {}
C {capa.sym} 20 430 0 0 {name=C5 value="\{0.15f*wire\}"}
C {lab_pin.sym} 20 400 0 1 {name=l242 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 20 460 0 1 {name=l243 sig_type=std_logic lab=vss}
T {wire load} 60 420 0 0 0.2 0.2 {}
C {capa.sym} 180 430 0 0 {name=C6 value="\{0.15f*wire\}"}
C {lab_pin.sym} 180 400 0 1 {name=l244 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 180 460 0 1 {name=l245 sig_type=std_logic lab=vss}
T {wire load} 220 420 0 0 0.2 0.2 {}
C {capa.sym} 340 430 0 0 {name=C7 value="\{0.15f*wire\}"}
C {lab_pin.sym} 340 400 0 1 {name=l246 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 340 460 0 1 {name=l247 sig_type=std_logic lab=vss}
T {wire load} 380 420 0 0 0.2 0.2 {}
C {capa.sym} 500 430 0 0 {name=C8 value="\{0.15f*wire\}"}
C {lab_pin.sym} 500 400 0 1 {name=l248 sig_type=std_logic lab=bit5_n}
C {lab_pin.sym} 500 460 0 1 {name=l249 sig_type=std_logic lab=vss}
T {wire load} 540 420 0 0 0.2 0.2 {}
C {capa.sym} 660 430 0 0 {name=C9 value="\{0.15f*wire\}"}
C {lab_pin.sym} 660 400 0 1 {name=l250 sig_type=std_logic lab=bit6_n}
C {lab_pin.sym} 660 460 0 1 {name=l251 sig_type=std_logic lab=vss}
T {wire load} 700 420 0 0 0.2 0.2 {}
C {capa.sym} 820 430 0 0 {name=C10 value="\{0.15f*wire\}"}
C {lab_pin.sym} 820 400 0 1 {name=l252 sig_type=std_logic lab=bit7_n}
C {lab_pin.sym} 820 460 0 1 {name=l253 sig_type=std_logic lab=vss}
T {wire load} 860 420 0 0 0.2 0.2 {}
C {capa.sym} 980 430 0 0 {name=C11 value="\{0.15f*wire\}"}
C {lab_pin.sym} 980 400 0 1 {name=l254 sig_type=std_logic lab=bit8_n}
C {lab_pin.sym} 980 460 0 1 {name=l255 sig_type=std_logic lab=vss}
T {wire load} 1020 420 0 0 0.2 0.2 {}
C {capa.sym} 1140 430 0 0 {name=C12 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1140 400 0 1 {name=l256 sig_type=std_logic lab=bit0_p}
C {lab_pin.sym} 1140 460 0 1 {name=l257 sig_type=std_logic lab=vss}
T {wire load} 1180 420 0 0 0.2 0.2 {}
C {capa.sym} 1300 430 0 0 {name=C13 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1300 400 0 1 {name=l258 sig_type=std_logic lab=bit1_p}
C {lab_pin.sym} 1300 460 0 1 {name=l259 sig_type=std_logic lab=vss}
T {wire load} 1340 420 0 0 0.2 0.2 {}
C {capa.sym} 1460 430 0 0 {name=C14 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1460 400 0 1 {name=l260 sig_type=std_logic lab=bit2_p}
C {lab_pin.sym} 1460 460 0 1 {name=l261 sig_type=std_logic lab=vss}
T {wire load} 1500 420 0 0 0.2 0.2 {}
C {capa.sym} 1620 430 0 0 {name=C15 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1620 400 0 1 {name=l262 sig_type=std_logic lab=bit3_p}
C {lab_pin.sym} 1620 460 0 1 {name=l263 sig_type=std_logic lab=vss}
T {wire load} 1660 420 0 0 0.2 0.2 {}
C {capa.sym} 1780 430 0 0 {name=C16 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1780 400 0 1 {name=l264 sig_type=std_logic lab=bit4_p}
C {lab_pin.sym} 1780 460 0 1 {name=l265 sig_type=std_logic lab=vss}
T {wire load} 1820 420 0 0 0.2 0.2 {}
C {capa.sym} 1940 430 0 0 {name=C17 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1940 400 0 1 {name=l266 sig_type=std_logic lab=bit5_p}
C {lab_pin.sym} 1940 460 0 1 {name=l267 sig_type=std_logic lab=vss}
T {wire load} 1980 420 0 0 0.2 0.2 {}
C {capa.sym} 2100 430 0 0 {name=C18 value="\{0.15f*wire\}"}
C {lab_pin.sym} 2100 400 0 1 {name=l268 sig_type=std_logic lab=bit6_p}
C {lab_pin.sym} 2100 460 0 1 {name=l269 sig_type=std_logic lab=vss}
T {wire load} 2140 420 0 0 0.2 0.2 {}
C {capa.sym} 2260 430 0 0 {name=C19 value="\{0.15f*wire\}"}
C {lab_pin.sym} 2260 400 0 1 {name=l270 sig_type=std_logic lab=bit7_p}
C {lab_pin.sym} 2260 460 0 1 {name=l271 sig_type=std_logic lab=vss}
T {wire load} 2300 420 0 0 0.2 0.2 {}
C {capa.sym} -300 570 0 0 {name=C20 value="\{0.15f*wire\}"}
C {lab_pin.sym} -300 540 0 1 {name=l272 sig_type=std_logic lab=bit8_p}
C {lab_pin.sym} -300 600 0 1 {name=l273 sig_type=std_logic lab=vss}
T {wire load} -260 560 0 0 0.2 0.2 {}
C {capa.sym} -140 570 0 0 {name=C21 value="\{0.15f*wire\}"}
C {lab_pin.sym} -140 540 0 1 {name=l274 sig_type=std_logic lab=ladder_p0}
C {lab_pin.sym} -140 600 0 1 {name=l275 sig_type=std_logic lab=vss}
T {wire load} -100 560 0 0 0.2 0.2 {}
C {capa.sym} 20 570 0 0 {name=C22 value="\{0.15f*wire\}"}
C {lab_pin.sym} 20 540 0 1 {name=l276 sig_type=std_logic lab=ladder_p1}
C {lab_pin.sym} 20 600 0 1 {name=l277 sig_type=std_logic lab=vss}
T {wire load} 60 560 0 0 0.2 0.2 {}
C {capa.sym} 180 570 0 0 {name=C23 value="\{0.15f*wire\}"}
C {lab_pin.sym} 180 540 0 1 {name=l278 sig_type=std_logic lab=ladder_p2}
C {lab_pin.sym} 180 600 0 1 {name=l279 sig_type=std_logic lab=vss}
T {wire load} 220 560 0 0 0.2 0.2 {}
C {capa.sym} 340 570 0 0 {name=C24 value="\{0.15f*wire\}"}
C {lab_pin.sym} 340 540 0 1 {name=l280 sig_type=std_logic lab=ladder_p3}
C {lab_pin.sym} 340 600 0 1 {name=l281 sig_type=std_logic lab=vss}
T {wire load} 380 560 0 0 0.2 0.2 {}
C {capa.sym} 500 570 0 0 {name=C25 value="\{0.15f*wire\}"}
C {lab_pin.sym} 500 540 0 1 {name=l282 sig_type=std_logic lab=ladder_p4}
C {lab_pin.sym} 500 600 0 1 {name=l283 sig_type=std_logic lab=vss}
T {wire load} 540 560 0 0 0.2 0.2 {}
C {capa.sym} 660 570 0 0 {name=C26 value="\{0.15f*wire\}"}
C {lab_pin.sym} 660 540 0 1 {name=l284 sig_type=std_logic lab=ladder_p5}
C {lab_pin.sym} 660 600 0 1 {name=l285 sig_type=std_logic lab=vss}
T {wire load} 700 560 0 0 0.2 0.2 {}
C {capa.sym} 820 570 0 0 {name=C27 value="\{0.15f*wire\}"}
C {lab_pin.sym} 820 540 0 1 {name=l286 sig_type=std_logic lab=ladder_p6}
C {lab_pin.sym} 820 600 0 1 {name=l287 sig_type=std_logic lab=vss}
T {wire load} 860 560 0 0 0.2 0.2 {}
C {capa.sym} 980 570 0 0 {name=C28 value="\{0.15f*wire\}"}
C {lab_pin.sym} 980 540 0 1 {name=l288 sig_type=std_logic lab=ladder_p7}
C {lab_pin.sym} 980 600 0 1 {name=l289 sig_type=std_logic lab=vss}
T {wire load} 1020 560 0 0 0.2 0.2 {}
C {capa.sym} 1140 570 0 0 {name=C29 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1140 540 0 1 {name=l290 sig_type=std_logic lab=ladder_n0}
C {lab_pin.sym} 1140 600 0 1 {name=l291 sig_type=std_logic lab=vss}
T {wire load} 1180 560 0 0 0.2 0.2 {}
C {capa.sym} 1300 570 0 0 {name=C30 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1300 540 0 1 {name=l292 sig_type=std_logic lab=ladder_n1}
C {lab_pin.sym} 1300 600 0 1 {name=l293 sig_type=std_logic lab=vss}
T {wire load} 1340 560 0 0 0.2 0.2 {}
C {capa.sym} 1460 570 0 0 {name=C31 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1460 540 0 1 {name=l294 sig_type=std_logic lab=ladder_n2}
C {lab_pin.sym} 1460 600 0 1 {name=l295 sig_type=std_logic lab=vss}
T {wire load} 1500 560 0 0 0.2 0.2 {}
C {capa.sym} 1620 570 0 0 {name=C32 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1620 540 0 1 {name=l296 sig_type=std_logic lab=ladder_n3}
C {lab_pin.sym} 1620 600 0 1 {name=l297 sig_type=std_logic lab=vss}
T {wire load} 1660 560 0 0 0.2 0.2 {}
C {capa.sym} 1780 570 0 0 {name=C33 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1780 540 0 1 {name=l298 sig_type=std_logic lab=ladder_n4}
C {lab_pin.sym} 1780 600 0 1 {name=l299 sig_type=std_logic lab=vss}
T {wire load} 1820 560 0 0 0.2 0.2 {}
C {capa.sym} 1940 570 0 0 {name=C34 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1940 540 0 1 {name=l300 sig_type=std_logic lab=ladder_n5}
C {lab_pin.sym} 1940 600 0 1 {name=l301 sig_type=std_logic lab=vss}
T {wire load} 1980 560 0 0 0.2 0.2 {}
C {capa.sym} 2100 570 0 0 {name=C35 value="\{0.15f*wire\}"}
C {lab_pin.sym} 2100 540 0 1 {name=l302 sig_type=std_logic lab=ladder_n6}
C {lab_pin.sym} 2100 600 0 1 {name=l303 sig_type=std_logic lab=vss}
T {wire load} 2140 560 0 0 0.2 0.2 {}
C {capa.sym} 2260 570 0 0 {name=C36 value="\{0.15f*wire\}"}
C {lab_pin.sym} 2260 540 0 1 {name=l304 sig_type=std_logic lab=ladder_n7}
C {lab_pin.sym} 2260 600 0 1 {name=l305 sig_type=std_logic lab=vss}
T {wire load} 2300 560 0 0 0.2 0.2 {}
