v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=de}
C {ipin.sym} -200 30 0 0 {name=p2 lab=deb}
C {ipin.sym} -200 60 0 0 {name=p3 lab=do}
C {ipin.sym} -200 90 0 0 {name=p4 lab=dob}
C {ipin.sym} -200 120 0 0 {name=p5 lab=cke}
C {ipin.sym} -200 150 0 0 {name=p6 lab=cko}
C {ipin.sym} -200 180 0 0 {name=p7 lab=m0}
C {ipin.sym} -200 210 0 0 {name=p8 lab=m1}
C {ipin.sym} -200 240 0 0 {name=p9 lab=m2}
C {ipin.sym} -200 270 0 0 {name=p10 lab=m3}
C {ipin.sym} -200 300 0 0 {name=p11 lab=m4}
C {ipin.sym} -200 330 0 0 {name=p12 lab=m5}
C {ipin.sym} -200 360 0 0 {name=p13 lab=sign}
C {ipin.sym} -200 390 0 0 {name=p14 lab=vbn}
C {iopin.sym} -200 420 0 0 {name=p15 lab=outp}
C {iopin.sym} -200 450 0 0 {name=p16 lab=outn}
C {iopin.sym} -200 480 0 0 {name=p17 lab=vdd}
C {iopin.sym} -200 510 0 0 {name=p18 lab=vss}
T {SIGN} -40 590 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 680 0 0 {name=usgp model=pmos_lvt nfin=1}
C {lab_pin.sym} -20 680 0 0 {name=l1 lab=sign}
C {lab_pin.sym} 20 650 0 1 {name=l2 lab=signb}
C {lab_pin.sym} 20 680 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 710 0 1 {name=l4 lab=vdd}
T {1 fin: sign is static, set by a register} -40 725 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 680 0 0 {name=usgn model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 680 0 0 {name=l5 lab=sign}
C {lab_pin.sym} 320 650 0 1 {name=l6 lab=signb}
C {lab_pin.sym} 320 680 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 710 0 1 {name=l8 lab=vss}
T {1 fin: sign is static, set by a register} 260 725 0 0 0.2 0.2 {}
T {INPUT INVERTER ON EACH RETIMED DECISION} -40 1110 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 1200 0 0 {name=uiep model=pmos_slvt nfin=2}
C {lab_pin.sym} -20 1200 0 0 {name=l9 lab=de}
C {lab_pin.sym} 20 1170 0 1 {name=l10 lab=de_n}
C {lab_pin.sym} 20 1200 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l12 lab=vdd}
T {2 fins: for a decision that comes 6 ps before its selection opens; two minimum gates on de} -40 1245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 1200 0 0 {name=uien model=nmos_slvt nfin=2}
C {lab_pin.sym} 280 1200 0 0 {name=l13 lab=de}
C {lab_pin.sym} 320 1170 0 1 {name=l14 lab=de_n}
C {lab_pin.sym} 320 1200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 1230 0 1 {name=l16 lab=vss}
T {2 fins: as uiep} 260 1245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 1200 0 0 {name=uibp model=pmos_slvt nfin=2}
C {lab_pin.sym} 580 1200 0 0 {name=l17 lab=deb}
C {lab_pin.sym} 620 1170 0 1 {name=l18 lab=deb_n}
C {lab_pin.sym} 620 1200 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 620 1230 0 1 {name=l20 lab=vdd}
T {2 fins: as uiep, on deb} 560 1245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 1200 0 0 {name=uibn model=nmos_slvt nfin=2}
C {lab_pin.sym} 880 1200 0 0 {name=l21 lab=deb}
C {lab_pin.sym} 920 1170 0 1 {name=l22 lab=deb_n}
C {lab_pin.sym} 920 1200 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 1230 0 1 {name=l24 lab=vss}
T {2 fins: as uiep, on deb} 860 1245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 1200 0 0 {name=uiop model=pmos_slvt nfin=2}
C {lab_pin.sym} 1180 1200 0 0 {name=l25 lab=do}
C {lab_pin.sym} 1220 1170 0 1 {name=l26 lab=do_n}
C {lab_pin.sym} 1220 1200 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 1230 0 1 {name=l28 lab=vdd}
T {2 fins: as uiep, on do} 1160 1245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 1200 0 0 {name=uion model=nmos_slvt nfin=2}
C {lab_pin.sym} 1480 1200 0 0 {name=l29 lab=do}
C {lab_pin.sym} 1520 1170 0 1 {name=l30 lab=do_n}
C {lab_pin.sym} 1520 1200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1520 1230 0 1 {name=l32 lab=vss}
T {2 fins: as uiep, on do} 1460 1245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 1200 0 0 {name=uiobp model=pmos_slvt nfin=2}
C {lab_pin.sym} 1780 1200 0 0 {name=l33 lab=dob}
C {lab_pin.sym} 1820 1170 0 1 {name=l34 lab=dob_n}
C {lab_pin.sym} 1820 1200 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1820 1230 0 1 {name=l36 lab=vdd}
T {2 fins: as uiep, on dob} 1760 1245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 1200 0 0 {name=uiobn model=nmos_slvt nfin=2}
C {lab_pin.sym} 2080 1200 0 0 {name=l37 lab=dob}
C {lab_pin.sym} 2120 1170 0 1 {name=l38 lab=dob_n}
C {lab_pin.sym} 2120 1200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2120 1230 0 1 {name=l40 lab=vss}
T {2 fins: as uiep, on dob} 2060 1245 0 0 0.2 0.2 {}
T {SIGN SWAP, STATIC TRANSMISSION GATES AWAY FROM THE CLOCK PATH} -40 1630 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 1720 0 0 {name=utan model=nmos_slvt nfin=2}
C {lab_pin.sym} -20 1720 0 0 {name=l41 lab=signb}
C {lab_pin.sym} 20 1690 0 1 {name=l42 lab=ea}
C {lab_pin.sym} 20 1720 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 1750 0 1 {name=l44 lab=de_n}
T {2 fins: hands a late decision to the buffer in a few ps} -40 1765 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 1720 0 0 {name=utap model=pmos_slvt nfin=2}
C {lab_pin.sym} 280 1720 0 0 {name=l45 lab=sign}
C {lab_pin.sym} 320 1690 0 1 {name=l46 lab=ea}
C {lab_pin.sym} 320 1720 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 320 1750 0 1 {name=l48 lab=de_n}
T {2 fins: as utan} 260 1765 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 1720 0 0 {name=utbn model=nmos_slvt nfin=2}
C {lab_pin.sym} 580 1720 0 0 {name=l49 lab=signb}
C {lab_pin.sym} 620 1690 0 1 {name=l50 lab=eb}
C {lab_pin.sym} 620 1720 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 1750 0 1 {name=l52 lab=deb_n}
T {2 fins: as utan} 560 1765 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 1720 0 0 {name=utbp model=pmos_slvt nfin=2}
C {lab_pin.sym} 880 1720 0 0 {name=l53 lab=sign}
C {lab_pin.sym} 920 1690 0 1 {name=l54 lab=eb}
C {lab_pin.sym} 920 1720 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 920 1750 0 1 {name=l56 lab=deb_n}
T {2 fins: as utan} 860 1765 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 1720 0 0 {name=utcn model=nmos_slvt nfin=2}
C {lab_pin.sym} 1180 1720 0 0 {name=l57 lab=sign}
C {lab_pin.sym} 1220 1690 0 1 {name=l58 lab=ea}
C {lab_pin.sym} 1220 1720 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1220 1750 0 1 {name=l60 lab=deb_n}
T {2 fins: as utan, for the negative sign} 1160 1765 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 1720 0 0 {name=utcp model=pmos_slvt nfin=2}
C {lab_pin.sym} 1480 1720 0 0 {name=l61 lab=signb}
C {lab_pin.sym} 1520 1690 0 1 {name=l62 lab=ea}
C {lab_pin.sym} 1520 1720 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1520 1750 0 1 {name=l64 lab=deb_n}
T {2 fins: as utcn} 1460 1765 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 1720 0 0 {name=utdn model=nmos_slvt nfin=2}
C {lab_pin.sym} 1780 1720 0 0 {name=l65 lab=sign}
C {lab_pin.sym} 1820 1690 0 1 {name=l66 lab=eb}
C {lab_pin.sym} 1820 1720 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1820 1750 0 1 {name=l68 lab=de_n}
T {2 fins: as utcn} 1760 1765 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2100 1720 0 0 {name=utdp model=pmos_slvt nfin=2}
C {lab_pin.sym} 2080 1720 0 0 {name=l69 lab=signb}
C {lab_pin.sym} 2120 1690 0 1 {name=l70 lab=eb}
C {lab_pin.sym} 2120 1720 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2120 1750 0 1 {name=l72 lab=de_n}
T {2 fins: as utcn} 2060 1765 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1960 0 0 {name=uten model=nmos_slvt nfin=2}
C {lab_pin.sym} -20 1960 0 0 {name=l73 lab=signb}
C {lab_pin.sym} 20 1930 0 1 {name=l74 lab=oa}
C {lab_pin.sym} 20 1960 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 1990 0 1 {name=l76 lab=do_n}
T {2 fins: as utan, odd phase} -40 2005 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 1960 0 0 {name=utep model=pmos_slvt nfin=2}
C {lab_pin.sym} 280 1960 0 0 {name=l77 lab=sign}
C {lab_pin.sym} 320 1930 0 1 {name=l78 lab=oa}
C {lab_pin.sym} 320 1960 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 320 1990 0 1 {name=l80 lab=do_n}
T {2 fins: as uten} 260 2005 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 1960 0 0 {name=utfn model=nmos_slvt nfin=2}
C {lab_pin.sym} 580 1960 0 0 {name=l81 lab=signb}
C {lab_pin.sym} 620 1930 0 1 {name=l82 lab=ob}
C {lab_pin.sym} 620 1960 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 620 1990 0 1 {name=l84 lab=dob_n}
T {2 fins: as uten} 560 2005 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 1960 0 0 {name=utfp model=pmos_slvt nfin=2}
C {lab_pin.sym} 880 1960 0 0 {name=l85 lab=sign}
C {lab_pin.sym} 920 1930 0 1 {name=l86 lab=ob}
C {lab_pin.sym} 920 1960 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 920 1990 0 1 {name=l88 lab=dob_n}
T {2 fins: as uten} 860 2005 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 1960 0 0 {name=utgn model=nmos_slvt nfin=2}
C {lab_pin.sym} 1180 1960 0 0 {name=l89 lab=sign}
C {lab_pin.sym} 1220 1930 0 1 {name=l90 lab=oa}
C {lab_pin.sym} 1220 1960 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1220 1990 0 1 {name=l92 lab=dob_n}
T {2 fins: as uten, for the negative sign} 1160 2005 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 1960 0 0 {name=utgp model=pmos_slvt nfin=2}
C {lab_pin.sym} 1480 1960 0 0 {name=l93 lab=signb}
C {lab_pin.sym} 1520 1930 0 1 {name=l94 lab=oa}
C {lab_pin.sym} 1520 1960 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1520 1990 0 1 {name=l96 lab=dob_n}
T {2 fins: as utgn} 1460 2005 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 1960 0 0 {name=uthn model=nmos_slvt nfin=2}
C {lab_pin.sym} 1780 1960 0 0 {name=l97 lab=sign}
C {lab_pin.sym} 1820 1930 0 1 {name=l98 lab=ob}
C {lab_pin.sym} 1820 1960 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1820 1990 0 1 {name=l100 lab=do_n}
T {2 fins: as utgn} 1760 2005 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2100 1960 0 0 {name=uthp model=pmos_slvt nfin=2}
C {lab_pin.sym} 2080 1960 0 0 {name=l101 lab=signb}
C {lab_pin.sym} 2120 1930 0 1 {name=l102 lab=ob}
C {lab_pin.sym} 2120 1960 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2120 1990 0 1 {name=l104 lab=do_n}
T {2 fins: as utgn} 2060 2005 0 0 0.2 0.2 {}
T {DATA BUFFERS AFTER THE SWAP} -40 2390 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 2480 0 0 {name=ubuf_eap model=pmos_slvt nfin=4}
C {lab_pin.sym} -20 2480 0 0 {name=l105 lab=ea}
C {lab_pin.sym} 20 2450 0 1 {name=l106 lab=ea_b}
C {lab_pin.sym} 20 2480 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 2510 0 1 {name=l108 lab=vdd}
T {4 fins: drives the selection node and the pair drivers behind it when a decision comes after the clock edge; with 5, the pulse runs at code 0 needed 20 Newton iterations a step} -40 2525 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 2480 0 0 {name=ubuf_ean model=nmos_slvt nfin=4}
C {lab_pin.sym} 280 2480 0 0 {name=l109 lab=ea}
C {lab_pin.sym} 320 2450 0 1 {name=l110 lab=ea_b}
C {lab_pin.sym} 320 2480 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 320 2510 0 1 {name=l112 lab=vss}
T {4 fins: as ubuf_eap} 260 2525 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 2480 0 0 {name=ubuf_ebp model=pmos_slvt nfin=4}
C {lab_pin.sym} 580 2480 0 0 {name=l113 lab=eb}
C {lab_pin.sym} 620 2450 0 1 {name=l114 lab=eb_b}
C {lab_pin.sym} 620 2480 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 620 2510 0 1 {name=l116 lab=vdd}
T {4 fins: as ubuf_eap} 560 2525 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 2480 0 0 {name=ubuf_ebn model=nmos_slvt nfin=4}
C {lab_pin.sym} 880 2480 0 0 {name=l117 lab=eb}
C {lab_pin.sym} 920 2450 0 1 {name=l118 lab=eb_b}
C {lab_pin.sym} 920 2480 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 920 2510 0 1 {name=l120 lab=vss}
T {4 fins: as ubuf_eap} 860 2525 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 2480 0 0 {name=ubuf_oap model=pmos_slvt nfin=4}
C {lab_pin.sym} 1180 2480 0 0 {name=l121 lab=oa}
C {lab_pin.sym} 1220 2450 0 1 {name=l122 lab=oa_b}
C {lab_pin.sym} 1220 2480 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1220 2510 0 1 {name=l124 lab=vdd}
T {4 fins: as ubuf_eap} 1160 2525 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 2480 0 0 {name=ubuf_oan model=nmos_slvt nfin=4}
C {lab_pin.sym} 1480 2480 0 0 {name=l125 lab=oa}
C {lab_pin.sym} 1520 2450 0 1 {name=l126 lab=oa_b}
C {lab_pin.sym} 1520 2480 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1520 2510 0 1 {name=l128 lab=vss}
T {4 fins: as ubuf_eap} 1460 2525 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 2480 0 0 {name=ubuf_obp model=pmos_slvt nfin=4}
C {lab_pin.sym} 1780 2480 0 0 {name=l129 lab=ob}
C {lab_pin.sym} 1820 2450 0 1 {name=l130 lab=ob_b}
C {lab_pin.sym} 1820 2480 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1820 2510 0 1 {name=l132 lab=vdd}
T {4 fins: as ubuf_eap} 1760 2525 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 2480 0 0 {name=ubuf_obn model=nmos_slvt nfin=4}
C {lab_pin.sym} 2080 2480 0 0 {name=l133 lab=ob}
C {lab_pin.sym} 2120 2450 0 1 {name=l134 lab=ob_b}
C {lab_pin.sym} 2120 2480 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2120 2510 0 1 {name=l136 lab=vss}
T {4 fins: as ubuf_eap} 2060 2525 0 0 0.2 0.2 {}
T {FULL-RATE SELECTION: EVEN DECISION WHILE CKO IS HIGH, ODD WHILE CKE IS HIGH} -40 2910 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 3000 0 0 {name=useen model=nmos_slvt nfin=3}
C {lab_pin.sym} -20 3000 0 0 {name=l137 lab=cko}
C {lab_pin.sym} 20 2970 0 1 {name=l138 lab=ma}
C {lab_pin.sym} 20 3000 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 20 3030 0 1 {name=l140 lab=ea_b}
T {3 fins: transmission gate, so that rise and fall follow the same clock edge} -40 3045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 3000 0 0 {name=useep model=pmos_slvt nfin=3}
C {lab_pin.sym} 280 3000 0 0 {name=l141 lab=cke}
C {lab_pin.sym} 320 2970 0 1 {name=l142 lab=ma}
C {lab_pin.sym} 320 3000 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 320 3030 0 1 {name=l144 lab=ea_b}
T {3 fins: as useen} 260 3045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 3000 0 0 {name=useon model=nmos_slvt nfin=3}
C {lab_pin.sym} 580 3000 0 0 {name=l145 lab=cke}
C {lab_pin.sym} 620 2970 0 1 {name=l146 lab=ma}
C {lab_pin.sym} 620 3000 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 620 3030 0 1 {name=l148 lab=oa_b}
T {3 fins: as useen} 560 3045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 3000 0 0 {name=useop model=pmos_slvt nfin=3}
C {lab_pin.sym} 880 3000 0 0 {name=l149 lab=cko}
C {lab_pin.sym} 920 2970 0 1 {name=l150 lab=ma}
C {lab_pin.sym} 920 3000 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 920 3030 0 1 {name=l152 lab=oa_b}
T {3 fins: as useen} 860 3045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 3000 0 0 {name=usebn model=nmos_slvt nfin=3}
C {lab_pin.sym} 1180 3000 0 0 {name=l153 lab=cko}
C {lab_pin.sym} 1220 2970 0 1 {name=l154 lab=mb}
C {lab_pin.sym} 1220 3000 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1220 3030 0 1 {name=l156 lab=eb_b}
T {3 fins: as useen, from the complements} 1160 3045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 3000 0 0 {name=usebp model=pmos_slvt nfin=3}
C {lab_pin.sym} 1480 3000 0 0 {name=l157 lab=cke}
C {lab_pin.sym} 1520 2970 0 1 {name=l158 lab=mb}
C {lab_pin.sym} 1520 3000 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1520 3030 0 1 {name=l160 lab=eb_b}
T {3 fins: as useen} 1460 3045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 3000 0 0 {name=usobn model=nmos_slvt nfin=3}
C {lab_pin.sym} 1780 3000 0 0 {name=l161 lab=cke}
C {lab_pin.sym} 1820 2970 0 1 {name=l162 lab=mb}
C {lab_pin.sym} 1820 3000 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1820 3030 0 1 {name=l164 lab=ob_b}
T {3 fins: as useen} 1760 3045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2100 3000 0 0 {name=usobp model=pmos_slvt nfin=3}
C {lab_pin.sym} 2080 3000 0 0 {name=l165 lab=cko}
C {lab_pin.sym} 2120 2970 0 1 {name=l166 lab=mb}
C {lab_pin.sym} 2120 3000 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 2120 3030 0 1 {name=l168 lab=ob_b}
T {3 fins: as useen} 2060 3045 0 0 0.2 0.2 {}
T {PAIR GATE DRIVERS} -40 3430 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 3520 0 0 {name=udap model=pmos_slvt nfin=5}
C {lab_pin.sym} -20 3520 0 0 {name=l169 lab=ma}
C {lab_pin.sym} 20 3490 0 1 {name=l170 lab=gn}
C {lab_pin.sym} 20 3520 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 20 3550 0 1 {name=l172 lab=vdd}
T {5 fins: turns its pair device on within a few ps; 8 loaded the selection node; a weaker pull-up lets the CTLE output see more than 1.98 fF at ff} -40 3565 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 3520 0 0 {name=udan model=nmos_slvt nfin=3}
C {lab_pin.sym} 280 3520 0 0 {name=l173 lab=ma}
C {lab_pin.sym} 320 3490 0 1 {name=l174 lab=gn}
C {lab_pin.sym} 320 3520 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 320 3550 0 1 {name=l176 lab=vss}
T {3 fins: turns off slower than on, so the tail never loses both devices} 260 3565 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 3520 0 0 {name=udbp model=pmos_slvt nfin=5}
C {lab_pin.sym} 580 3520 0 0 {name=l177 lab=mb}
C {lab_pin.sym} 620 3490 0 1 {name=l178 lab=gp}
C {lab_pin.sym} 620 3520 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 620 3550 0 1 {name=l180 lab=vdd}
T {5 fins: as udap} 560 3565 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 3520 0 0 {name=udbn model=nmos_slvt nfin=3}
C {lab_pin.sym} 880 3520 0 0 {name=l181 lab=mb}
C {lab_pin.sym} 920 3490 0 1 {name=l182 lab=gp}
C {lab_pin.sym} 920 3520 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 920 3550 0 1 {name=l184 lab=vss}
T {3 fins: as udan} 860 3565 0 0 0.2 0.2 {}
T {PAIR ON THE CTLE OUTPUT} -40 3950 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 4040 0 0 {name=upp model=nmos_slvt nfin=14}
C {lab_pin.sym} -20 4040 0 0 {name=l185 lab=gp}
C {lab_pin.sym} 20 4010 0 1 {name=l186 lab=outp}
C {lab_pin.sym} 20 4040 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 20 4070 0 1 {name=l188 lab=tail}
T {14 fins: keeps the DAC in saturation at code 63 for 1.6 fF on the CTLE output; 8 fins lost 30 % of the range} -40 4085 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 4040 0 0 {name=upn model=nmos_slvt nfin=14}
C {lab_pin.sym} 280 4040 0 0 {name=l189 lab=gn}
C {lab_pin.sym} 320 4010 0 1 {name=l190 lab=outn}
C {lab_pin.sym} 320 4040 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 320 4070 0 1 {name=l192 lab=tail}
T {14 fins: as upp} 260 4085 0 0 0.2 0.2 {}
T {TAIL CURRENT DAC FROM THE SHARED REFERENCE} -40 4470 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 4560 0 0 {name=us0 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 4560 0 0 {name=l193 lab=m0}
C {lab_pin.sym} 20 4530 0 1 {name=l194 lab=tail}
C {lab_pin.sym} 20 4560 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 20 4590 0 1 {name=l196 lab=s0_0}
T {1 fin: switch for bit 0, small drop at its current} -40 4605 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 4560 0 0 {name=uc0_0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 4560 0 0 {name=l197 lab=vbn}
C {lab_pin.sym} 320 4530 0 1 {name=l198 lab=s0_0}
C {lab_pin.sym} 320 4560 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 320 4590 0 1 {name=l200 lab=s0_1}
T {1 fin: 3 in series from vbn give about a third of the bias diode's current a fin} 260 4605 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 4560 0 0 {name=uc0_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 4560 0 0 {name=l201 lab=vbn}
C {lab_pin.sym} 620 4530 0 1 {name=l202 lab=s0_1}
C {lab_pin.sym} 620 4560 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 620 4590 0 1 {name=l204 lab=s0_2}
T {1 fin: bit 0, weight 1} 560 4605 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 4560 0 0 {name=uc0_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 880 4560 0 0 {name=l205 lab=vbn}
C {lab_pin.sym} 920 4530 0 1 {name=l206 lab=s0_2}
C {lab_pin.sym} 920 4560 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 920 4590 0 1 {name=l208 lab=vss}
T {1 fin: bit 0, weight 1} 860 4605 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 4560 0 0 {name=us1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1180 4560 0 0 {name=l209 lab=m1}
C {lab_pin.sym} 1220 4530 0 1 {name=l210 lab=tail}
C {lab_pin.sym} 1220 4560 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1220 4590 0 1 {name=l212 lab=s1_0}
T {1 fin: switch for bit 1, small drop at its current} 1160 4605 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 4560 0 0 {name=uc1_0 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 4560 0 0 {name=l213 lab=vbn}
C {lab_pin.sym} 1520 4530 0 1 {name=l214 lab=s1_0}
C {lab_pin.sym} 1520 4560 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1520 4590 0 1 {name=l216 lab=s1_1}
T {2 fins: bit 1, weight 2} 1460 4605 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 4560 0 0 {name=uc1_1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1780 4560 0 0 {name=l217 lab=vbn}
C {lab_pin.sym} 1820 4530 0 1 {name=l218 lab=s1_1}
C {lab_pin.sym} 1820 4560 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1820 4590 0 1 {name=l220 lab=s1_2}
T {2 fins: bit 1, weight 2} 1760 4605 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 4560 0 0 {name=uc1_2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2080 4560 0 0 {name=l221 lab=vbn}
C {lab_pin.sym} 2120 4530 0 1 {name=l222 lab=s1_2}
C {lab_pin.sym} 2120 4560 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2120 4590 0 1 {name=l224 lab=vss}
T {2 fins: bit 1, weight 2} 2060 4605 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 4800 0 0 {name=us2 model=nmos_lvt nfin=2}
C {lab_pin.sym} -20 4800 0 0 {name=l225 lab=m2}
C {lab_pin.sym} 20 4770 0 1 {name=l226 lab=tail}
C {lab_pin.sym} 20 4800 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 20 4830 0 1 {name=l228 lab=s2_0}
T {2 fins: switch for bit 2, small drop at its current} -40 4845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 4800 0 0 {name=uc2_0 model=nmos_lvt nfin=4}
C {lab_pin.sym} 280 4800 0 0 {name=l229 lab=vbn}
C {lab_pin.sym} 320 4770 0 1 {name=l230 lab=s2_0}
C {lab_pin.sym} 320 4800 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 320 4830 0 1 {name=l232 lab=s2_1}
T {4 fins: bit 2, weight 4} 260 4845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 4800 0 0 {name=uc2_1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 580 4800 0 0 {name=l233 lab=vbn}
C {lab_pin.sym} 620 4770 0 1 {name=l234 lab=s2_1}
C {lab_pin.sym} 620 4800 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 620 4830 0 1 {name=l236 lab=s2_2}
T {4 fins: bit 2, weight 4} 560 4845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 4800 0 0 {name=uc2_2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 880 4800 0 0 {name=l237 lab=vbn}
C {lab_pin.sym} 920 4770 0 1 {name=l238 lab=s2_2}
C {lab_pin.sym} 920 4800 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 920 4830 0 1 {name=l240 lab=vss}
T {4 fins: bit 2, weight 4} 860 4845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 4800 0 0 {name=us3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1180 4800 0 0 {name=l241 lab=m3}
C {lab_pin.sym} 1220 4770 0 1 {name=l242 lab=tail}
C {lab_pin.sym} 1220 4800 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1220 4830 0 1 {name=l244 lab=s3_0}
T {4 fins: switch for bit 3, small drop at its current} 1160 4845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 4800 0 0 {name=uc3_0 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1480 4800 0 0 {name=l245 lab=vbn}
C {lab_pin.sym} 1520 4770 0 1 {name=l246 lab=s3_0}
C {lab_pin.sym} 1520 4800 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1520 4830 0 1 {name=l248 lab=s3_1}
T {8 fins: bit 3, weight 8} 1460 4845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 4800 0 0 {name=uc3_1 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1780 4800 0 0 {name=l249 lab=vbn}
C {lab_pin.sym} 1820 4770 0 1 {name=l250 lab=s3_1}
C {lab_pin.sym} 1820 4800 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1820 4830 0 1 {name=l252 lab=s3_2}
T {8 fins: bit 3, weight 8} 1760 4845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 4800 0 0 {name=uc3_2 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2080 4800 0 0 {name=l253 lab=vbn}
C {lab_pin.sym} 2120 4770 0 1 {name=l254 lab=s3_2}
C {lab_pin.sym} 2120 4800 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 2120 4830 0 1 {name=l256 lab=vss}
T {8 fins: bit 3, weight 8} 2060 4845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 5040 0 0 {name=us4 model=nmos_lvt nfin=8}
C {lab_pin.sym} -20 5040 0 0 {name=l257 lab=m4}
C {lab_pin.sym} 20 5010 0 1 {name=l258 lab=tail}
C {lab_pin.sym} 20 5040 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 20 5070 0 1 {name=l260 lab=s4_0}
T {8 fins: switch for bit 4, small drop at its current} -40 5085 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 5040 0 0 {name=uc4_0 model=nmos_lvt nfin=16}
C {lab_pin.sym} 280 5040 0 0 {name=l261 lab=vbn}
C {lab_pin.sym} 320 5010 0 1 {name=l262 lab=s4_0}
C {lab_pin.sym} 320 5040 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 320 5070 0 1 {name=l264 lab=s4_1}
T {16 fins: bit 4, weight 16} 260 5085 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 5040 0 0 {name=uc4_1 model=nmos_lvt nfin=16}
C {lab_pin.sym} 580 5040 0 0 {name=l265 lab=vbn}
C {lab_pin.sym} 620 5010 0 1 {name=l266 lab=s4_1}
C {lab_pin.sym} 620 5040 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 620 5070 0 1 {name=l268 lab=s4_2}
T {16 fins: bit 4, weight 16} 560 5085 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 5040 0 0 {name=uc4_2 model=nmos_lvt nfin=16}
C {lab_pin.sym} 880 5040 0 0 {name=l269 lab=vbn}
C {lab_pin.sym} 920 5010 0 1 {name=l270 lab=s4_2}
C {lab_pin.sym} 920 5040 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 920 5070 0 1 {name=l272 lab=vss}
T {16 fins: bit 4, weight 16} 860 5085 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 5040 0 0 {name=us5 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1180 5040 0 0 {name=l273 lab=m5}
C {lab_pin.sym} 1220 5010 0 1 {name=l274 lab=tail}
C {lab_pin.sym} 1220 5040 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1220 5070 0 1 {name=l276 lab=s5_0}
T {16 fins: switch for bit 5, small drop at its current} 1160 5085 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 5040 0 0 {name=uc5_0 model=nmos_lvt nfin=32}
C {lab_pin.sym} 1480 5040 0 0 {name=l277 lab=vbn}
C {lab_pin.sym} 1520 5010 0 1 {name=l278 lab=s5_0}
C {lab_pin.sym} 1520 5040 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1520 5070 0 1 {name=l280 lab=s5_1}
T {32 fins: bit 5, weight 32} 1460 5085 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 5040 0 0 {name=uc5_1 model=nmos_lvt nfin=32}
C {lab_pin.sym} 1780 5040 0 0 {name=l281 lab=vbn}
C {lab_pin.sym} 1820 5010 0 1 {name=l282 lab=s5_1}
C {lab_pin.sym} 1820 5040 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1820 5070 0 1 {name=l284 lab=s5_2}
T {32 fins: bit 5, weight 32} 1760 5085 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 5040 0 0 {name=uc5_2 model=nmos_lvt nfin=32}
C {lab_pin.sym} 2080 5040 0 0 {name=l285 lab=vbn}
C {lab_pin.sym} 2120 5010 0 1 {name=l286 lab=s5_2}
C {lab_pin.sym} 2120 5040 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 2120 5070 0 1 {name=l288 lab=vss}
T {32 fins: bit 5, weight 32} 2060 5085 0 0 0.2 0.2 {}
T {WIRE LOADS: 0.15 fF TIMES WIRE ON EVERY INTERNAL NET} -40 5470 0 0 0.4 0.4 {}
C {capa.sym} 0 5560 0 0 {name=C1 value="\{0.15f*wire\}"}
C {lab_pin.sym} 0 5530 0 1 {name=l289 lab=signb}
C {lab_pin.sym} 0 5590 0 1 {name=l290 lab=vss}
C {capa.sym} 120 5560 0 0 {name=C2 value="\{0.15f*wire\}"}
C {lab_pin.sym} 120 5530 0 1 {name=l291 lab=de_n}
C {lab_pin.sym} 120 5590 0 1 {name=l292 lab=vss}
C {capa.sym} 240 5560 0 0 {name=C3 value="\{0.15f*wire\}"}
C {lab_pin.sym} 240 5530 0 1 {name=l293 lab=deb_n}
C {lab_pin.sym} 240 5590 0 1 {name=l294 lab=vss}
C {capa.sym} 360 5560 0 0 {name=C4 value="\{0.15f*wire\}"}
C {lab_pin.sym} 360 5530 0 1 {name=l295 lab=do_n}
C {lab_pin.sym} 360 5590 0 1 {name=l296 lab=vss}
C {capa.sym} 480 5560 0 0 {name=C5 value="\{0.15f*wire\}"}
C {lab_pin.sym} 480 5530 0 1 {name=l297 lab=dob_n}
C {lab_pin.sym} 480 5590 0 1 {name=l298 lab=vss}
C {capa.sym} 600 5560 0 0 {name=C6 value="\{0.15f*wire\}"}
C {lab_pin.sym} 600 5530 0 1 {name=l299 lab=ea}
C {lab_pin.sym} 600 5590 0 1 {name=l300 lab=vss}
C {capa.sym} 720 5560 0 0 {name=C7 value="\{0.15f*wire\}"}
C {lab_pin.sym} 720 5530 0 1 {name=l301 lab=eb}
C {lab_pin.sym} 720 5590 0 1 {name=l302 lab=vss}
C {capa.sym} 840 5560 0 0 {name=C8 value="\{0.15f*wire\}"}
C {lab_pin.sym} 840 5530 0 1 {name=l303 lab=oa}
C {lab_pin.sym} 840 5590 0 1 {name=l304 lab=vss}
C {capa.sym} 960 5560 0 0 {name=C9 value="\{0.15f*wire\}"}
C {lab_pin.sym} 960 5530 0 1 {name=l305 lab=ob}
C {lab_pin.sym} 960 5590 0 1 {name=l306 lab=vss}
C {capa.sym} 1080 5560 0 0 {name=C10 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1080 5530 0 1 {name=l307 lab=ea_b}
C {lab_pin.sym} 1080 5590 0 1 {name=l308 lab=vss}
C {capa.sym} 1200 5560 0 0 {name=C11 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1200 5530 0 1 {name=l309 lab=eb_b}
C {lab_pin.sym} 1200 5590 0 1 {name=l310 lab=vss}
C {capa.sym} 1320 5560 0 0 {name=C12 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1320 5530 0 1 {name=l311 lab=oa_b}
C {lab_pin.sym} 1320 5590 0 1 {name=l312 lab=vss}
C {capa.sym} 0 5700 0 0 {name=C13 value="\{0.15f*wire\}"}
C {lab_pin.sym} 0 5670 0 1 {name=l313 lab=ob_b}
C {lab_pin.sym} 0 5730 0 1 {name=l314 lab=vss}
C {capa.sym} 120 5700 0 0 {name=C14 value="\{0.15f*wire\}"}
C {lab_pin.sym} 120 5670 0 1 {name=l315 lab=ma}
C {lab_pin.sym} 120 5730 0 1 {name=l316 lab=vss}
C {capa.sym} 240 5700 0 0 {name=C15 value="\{0.15f*wire\}"}
C {lab_pin.sym} 240 5670 0 1 {name=l317 lab=mb}
C {lab_pin.sym} 240 5730 0 1 {name=l318 lab=vss}
C {capa.sym} 360 5700 0 0 {name=C16 value="\{0.15f*wire\}"}
C {lab_pin.sym} 360 5670 0 1 {name=l319 lab=gp}
C {lab_pin.sym} 360 5730 0 1 {name=l320 lab=vss}
C {capa.sym} 480 5700 0 0 {name=C17 value="\{0.15f*wire\}"}
C {lab_pin.sym} 480 5670 0 1 {name=l321 lab=gn}
C {lab_pin.sym} 480 5730 0 1 {name=l322 lab=vss}
C {capa.sym} 600 5700 0 0 {name=C18 value="\{0.15f*wire\}"}
C {lab_pin.sym} 600 5670 0 1 {name=l323 lab=tail}
C {lab_pin.sym} 600 5730 0 1 {name=l324 lab=vss}
T {TAIL RESERVOIR} -40 5960 0 0 0.4 0.4 {}
C {capa.sym} 0 6060 0 0 {name=Ctail value="\{7f*cscale\}"}
C {lab_pin.sym} 0 6030 0 1 {name=lt1 lab=tail}
C {lab_pin.sym} 0 6090 0 1 {name=lt2 lab=vss}
T {7 fF: holds the tail still while the pair turns over} -40 6105 0 0 0.2 0.2 {}
