v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -700 0 0 {name=p1 lab=inp}
C {lab_pin.sym} -700 -700 0 0 {name=l1 sig_type=std_logic lab=inp}
C {ipin.sym} -700 -660 0 0 {name=p2 lab=inn}
C {lab_pin.sym} -700 -660 0 0 {name=l2 sig_type=std_logic lab=inn}
C {opin.sym} -700 -620 0 0 {name=p3 lab=outp}
C {lab_pin.sym} -700 -620 0 1 {name=l3 sig_type=std_logic lab=outp}
C {opin.sym} -700 -580 0 0 {name=p4 lab=outn}
C {lab_pin.sym} -700 -580 0 1 {name=l4 sig_type=std_logic lab=outn}
C {ipin.sym} -700 -540 0 0 {name=p5 lab=vbn}
C {lab_pin.sym} -700 -540 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {ipin.sym} -700 -420 0 0 {name=p8 lab=boost0}
C {lab_pin.sym} -700 -420 0 0 {name=l90 sig_type=std_logic lab=boost0}
C {ipin.sym} -700 -380 0 0 {name=p9 lab=boost1}
C {lab_pin.sym} -700 -380 0 0 {name=l91 sig_type=std_logic lab=boost1}
C {iopin.sym} -700 -500 0 0 {name=p6 lab=vdd}
C {lab_pin.sym} -700 -500 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {iopin.sym} -700 -460 0 0 {name=p7 lab=vss}
C {lab_pin.sym} -700 -460 0 1 {name=l7 sig_type=std_logic lab=vss}
T {LOADS} -300 -900 0 0 0.3 0.3 {}
C {res.sym} -300 -800 0 0 {name=Rloadp value="\{180*rscale\}" m=1}
C {lab_pin.sym} -300 -830 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 -770 0 1 {name=l9 sig_type=std_logic lab=outp}
T {180 ohm: sets the gain and, with the tail current, the common-mode drop} -250 -825 0 0 0.2 0.2 {}
C {res.sym} 120 -800 0 0 {name=Rloadn value="\{180*rscale\}" m=1}
C {lab_pin.sym} 120 -830 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -770 0 1 {name=l11 sig_type=std_logic lab=outn}
T {180 ohm: as Rloadp} 170 -825 0 0 0.2 0.2 {}
C {res.sym} 540 -800 0 0 {name=Rmidp value="\{10000*rscale\}" m=1}
C {lab_pin.sym} 540 -830 0 1 {name=l12 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 -770 0 1 {name=l13 sig_type=std_logic lab=vocm}
T {10 k: senses the output common mode at the centre tap; it carries no current at balance} 590 -825 0 0 0.2 0.2 {}
C {res.sym} 960 -800 0 0 {name=Rmidn value="\{10000*rscale\}" m=1}
C {lab_pin.sym} 960 -830 0 1 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 960 -770 0 1 {name=l15 sig_type=std_logic lab=vocm}
T {10 k: as Rmidp; 20 k across the outputs costs about 0.1 dB} 1010 -825 0 0 0.2 0.2 {}
T {INPUT PAIR AND DEGENERATION} -300 -500 0 0 0.3 0.3 {}
C {sym/nfet.sym} -300 -400 0 0 {name=pair_p model=nmos_slvt nfin=160 sshare=0.5 dshare=1}
C {lab_pin.sym} -280 -430 0 1 {name=l16 sig_type=std_logic lab=outn}
C {lab_pin.sym} -320 -400 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} -280 -370 0 1 {name=l18 sig_type=std_logic lab=sp}
C {lab_pin.sym} -280 -400 0 1 {name=l19 sig_type=std_logic lab=vss}
T {nfin=160: gm/Id 17 at 4.4 uA a fin} -250 -425 0 0 0.2 0.2 {}
C {sym/nfet.sym} 120 -400 0 0 {name=pair_n model=nmos_slvt nfin=160 sshare=0.5 dshare=1}
C {lab_pin.sym} 140 -430 0 1 {name=l20 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 -400 0 0 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 140 -370 0 1 {name=l22 sig_type=std_logic lab=sn}
C {lab_pin.sym} 140 -400 0 1 {name=l23 sig_type=std_logic lab=vss}
T {nfin=160: as pair_p} 170 -425 0 0 0.2 0.2 {}
C {res.sym} 540 -400 0 0 {name=Rdegen value="\{2000*rscale\}" m=1}
C {lab_pin.sym} 540 -430 0 1 {name=l24 sig_type=std_logic lab=sp}
C {lab_pin.sym} 540 -370 0 1 {name=l25 sig_type=std_logic lab=sn}
T {2 k: the degeneration at code_boost 3, the most boost and the least DC gain} 590 -425 0 0 0.2 0.2 {}
C {capa.sym} 960 -400 0 0 {name=Cdegen value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 960 -430 0 1 {name=l26 sig_type=std_logic lab=sp}
C {lab_pin.sym} 960 -370 0 1 {name=l27 sig_type=std_logic lab=sn}
T {150 fF: zero near 1.3 GHz, a little under-equalised so that tap 1 takes the first post-cursor} 1010 -425 0 0 0.2 0.2 {}
T {TAILS} -300 -100 0 0 0.3 0.3 {}
C {sym/nfet.sym} -300 0 0 0 {name=tail_p model=nmos_lvt nfin=50 sshare=1 dshare=0.5}
C {lab_pin.sym} -280 -30 0 1 {name=l28 sig_type=std_logic lab=sp}
C {lab_pin.sym} -320 0 0 0 {name=l29 sig_type=std_logic lab=vtail}
C {lab_pin.sym} -280 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l31 sig_type=std_logic lab=vss}
T {nfin=50: 0.7 mA near triode; the loop needs the room at ss} -250 -25 0 0 0.2 0.2 {}
C {sym/nfet.sym} 120 0 0 0 {name=tail_n model=nmos_lvt nfin=50 sshare=1 dshare=0.5}
C {lab_pin.sym} 140 -30 0 1 {name=l32 sig_type=std_logic lab=sn}
C {lab_pin.sym} 100 0 0 0 {name=l33 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 140 30 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 0 0 1 {name=l35 sig_type=std_logic lab=vss}
T {nfin=50: as tail_p} 170 -25 0 0 0.2 0.2 {}
T {COMMON-MODE LOOP} -300 300 0 0 0.3 0.3 {}
C {res.sym} -300 400 0 0 {name=Rrefp value="\{18285*rscale\}" m=1}
C {lab_pin.sym} -300 370 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 430 0 1 {name=l37 sig_type=std_logic lab=vref}
T {18.285 k over 81.715 k: vref = 0.8172 vdd, the thr_dac output common mode} -250 375 0 0 0.2 0.2 {}
C {res.sym} 120 400 0 0 {name=Rrefn value="\{81715*rscale\}" m=1}
C {lab_pin.sym} 120 370 0 1 {name=l38 sig_type=std_logic lab=vref}
C {lab_pin.sym} 120 430 0 1 {name=l39 sig_type=std_logic lab=vss}
T {81.715 k: 7 uA at 0.7 V} 170 375 0 0 0.2 0.2 {}
C {sym/nfet.sym} 540 400 0 0 {name=cm_sense model=nmos_lvt nfin=2 sshare=0.5 dshare=0.5}
C {lab_pin.sym} 560 370 0 1 {name=l40 sig_type=std_logic lab=cm_sense_mid}
C {lab_pin.sym} 520 400 0 0 {name=l41 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 560 430 0 1 {name=l42 sig_type=std_logic lab=cm_tail}
C {lab_pin.sym} 560 400 0 1 {name=l43 sig_type=std_logic lab=vss}
T {nfin=2: senses the output common mode} 590 375 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 400 0 0 {name=cm_sense_top model=nmos_lvt nfin=2 sshare=0.5 dshare=1}
C {lab_pin.sym} 980 370 0 1 {name=l44 sig_type=std_logic lab=cm_mirror}
C {lab_pin.sym} 940 400 0 0 {name=l45 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 980 430 0 1 {name=l46 sig_type=std_logic lab=cm_sense_mid}
C {lab_pin.sym} 980 400 0 1 {name=l47 sig_type=std_logic lab=vss}
T {nfin=2: stacked with cm_sense for a longer channel} 1010 375 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1380 400 0 0 {name=cm_ref model=nmos_lvt nfin=2 sshare=0.5 dshare=0.5}
C {lab_pin.sym} 1400 370 0 1 {name=l48 sig_type=std_logic lab=cm_ref_mid}
C {lab_pin.sym} 1360 400 0 0 {name=l49 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1400 430 0 1 {name=l50 sig_type=std_logic lab=cm_tail}
C {lab_pin.sym} 1400 400 0 1 {name=l51 sig_type=std_logic lab=vss}
T {nfin=2: as cm_sense} 1430 375 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 400 0 0 {name=cm_ref_top model=nmos_lvt nfin=2 sshare=0.5 dshare=1}
C {lab_pin.sym} 1820 370 0 1 {name=l52 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1780 400 0 0 {name=l53 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1820 430 0 1 {name=l54 sig_type=std_logic lab=cm_ref_mid}
C {lab_pin.sym} 1820 400 0 1 {name=l55 sig_type=std_logic lab=vss}
T {nfin=2: as cm_sense_top} 1850 375 0 0 0.2 0.2 {}
C {sym/pfet.sym} -300 600 0 0 {name=cm_diode model=pmos_slvt nfin=6}
C {lab_pin.sym} -280 570 0 1 {name=l56 sig_type=std_logic lab=cm_mirror}
C {lab_pin.sym} -320 600 0 0 {name=l57 sig_type=std_logic lab=cm_mirror}
C {lab_pin.sym} -280 630 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 600 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {nfin=6 slvt: low Vsg puts the balanced output near the vtail that the tails need} -250 575 0 0 0.2 0.2 {}
C {sym/pfet.sym} 120 600 0 0 {name=cm_out model=pmos_slvt nfin=6}
C {lab_pin.sym} 140 570 0 1 {name=l60 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 100 600 0 0 {name=l61 sig_type=std_logic lab=cm_mirror}
C {lab_pin.sym} 140 630 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 600 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {nfin=6 slvt: a higher common mode raises vtail and the tail current} 170 575 0 0 0.2 0.2 {}
C {sym/nfet.sym} 540 600 0 0 {name=cm_bias model=nmos_lvt nfin=1 sshare=1 dshare=0.5}
C {lab_pin.sym} 560 570 0 1 {name=l64 sig_type=std_logic lab=cm_tail}
C {lab_pin.sym} 520 600 0 0 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 560 630 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 600 0 1 {name=l67 sig_type=std_logic lab=vss}
T {nfin=1: 20 uA from the bias mirror} 590 575 0 0 0.2 0.2 {}
C {capa.sym} 960 600 0 0 {name=Ccomp value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 960 570 0 1 {name=l68 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 960 630 0 1 {name=l69 sig_type=std_logic lab=vss}
T {1 pF: dominant pole of the loop, near 2 MHz} 1010 575 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 900 0 0 0.3 0.3 {}
C {capa.sym} -300 1000 0 0 {name=Cwire1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -300 970 0 1 {name=l70 sig_type=std_logic lab=sp}
C {lab_pin.sym} -300 1030 0 1 {name=l71 sig_type=std_logic lab=vss}
T {0.15 fF a net: estimated wire load} -250 975 0 0 0.2 0.2 {}
C {capa.sym} 120 1000 0 0 {name=Cwire2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 120 970 0 1 {name=l72 sig_type=std_logic lab=sn}
C {lab_pin.sym} 120 1030 0 1 {name=l73 sig_type=std_logic lab=vss}
T {0.15 fF a net: estimated wire load} 170 975 0 0 0.2 0.2 {}
C {capa.sym} 540 1000 0 0 {name=Cwire3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 540 970 0 1 {name=l74 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 540 1030 0 1 {name=l75 sig_type=std_logic lab=vss}
T {0.15 fF a net: estimated wire load} 590 975 0 0 0.2 0.2 {}
C {capa.sym} 960 1000 0 0 {name=Cwire4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 960 970 0 1 {name=l76 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 960 1030 0 1 {name=l77 sig_type=std_logic lab=vss}
T {0.15 fF a net: estimated wire load} 1010 975 0 0 0.2 0.2 {}
C {capa.sym} 1380 1000 0 0 {name=Cwire5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1380 970 0 1 {name=l78 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1380 1030 0 1 {name=l79 sig_type=std_logic lab=vss}
T {0.15 fF a net: estimated wire load} 1430 975 0 0 0.2 0.2 {}
C {capa.sym} 1800 1000 0 0 {name=Cwire6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 970 0 1 {name=l80 sig_type=std_logic lab=cm_mirror}
C {lab_pin.sym} 1800 1030 0 1 {name=l81 sig_type=std_logic lab=vss}
T {0.15 fF a net: estimated wire load} 1850 975 0 0 0.2 0.2 {}
C {capa.sym} -300 1200 0 0 {name=Cwire7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -300 1170 0 1 {name=l82 sig_type=std_logic lab=cm_tail}
C {lab_pin.sym} -300 1230 0 1 {name=l83 sig_type=std_logic lab=vss}
T {0.15 fF a net: estimated wire load} -250 1175 0 0 0.2 0.2 {}
C {capa.sym} 120 1200 0 0 {name=Cwire8 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 120 1170 0 1 {name=l84 sig_type=std_logic lab=cm_sense_mid}
C {lab_pin.sym} 120 1230 0 1 {name=l85 sig_type=std_logic lab=vss}
T {0.15 fF a net: estimated wire load} 170 1175 0 0 0.2 0.2 {}
C {capa.sym} 540 1200 0 0 {name=Cwire9 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 540 1170 0 1 {name=l86 sig_type=std_logic lab=cm_ref_mid}
C {lab_pin.sym} 540 1230 0 1 {name=l87 sig_type=std_logic lab=vss}
T {0.15 fF a net: estimated wire load} 590 1175 0 0 0.2 0.2 {}
T {BOOST SETTING} 1500 -500 0 0 0.3 0.3 {}
C {res.sym} 1500 -400 0 0 {name=Rboost_a1 value="\{1750*rscale\}" m=1}
C {lab_pin.sym} 1500 -430 0 1 {name=l101 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1500 -370 0 1 {name=l102 sig_type=std_logic lab=boost_a1}
T {1.75 k: half of branch a, 0.25 mS with its switch} 1550 -425 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1920 -400 0 0 {name=boost_a model=nmos_slvt nfin=12 sshare=0.5 dshare=0.5}
C {lab_pin.sym} 1940 -430 0 1 {name=l103 sig_type=std_logic lab=boost_a1}
C {lab_pin.sym} 1900 -400 0 0 {name=l104 sig_type=std_logic lab=boost_a_on}
C {lab_pin.sym} 1940 -370 0 1 {name=l105 sig_type=std_logic lab=boost_a2}
C {lab_pin.sym} 1940 -400 0 1 {name=l106 sig_type=std_logic lab=vss}
T {nfin=12: 0.37 k on, a tenth of its branch like boost_b} 1970 -425 0 0 0.2 0.2 {}
C {res.sym} 2340 -400 0 0 {name=Rboost_a2 value="\{1750*rscale\}" m=1}
C {lab_pin.sym} 2340 -430 0 1 {name=l107 sig_type=std_logic lab=boost_a2}
C {lab_pin.sym} 2340 -370 0 1 {name=l108 sig_type=std_logic lab=sn}
T {1.75 k: as Rboost_a1} 2390 -425 0 0 0.2 0.2 {}
C {res.sym} 1500 -200 0 0 {name=Rboost_b1 value="\{875*rscale\}" m=1}
C {lab_pin.sym} 1500 -230 0 1 {name=l109 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1500 -170 0 1 {name=l110 sig_type=std_logic lab=boost_b1}
T {875 ohm: half of branch b, 0.5 mS with its switch, twice branch a} 1550 -225 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1920 -200 0 0 {name=boost_b model=nmos_slvt nfin=24 sshare=0.5 dshare=0.5}
C {lab_pin.sym} 1940 -230 0 1 {name=l111 sig_type=std_logic lab=boost_b1}
C {lab_pin.sym} 1900 -200 0 0 {name=l112 sig_type=std_logic lab=boost_b_on}
C {lab_pin.sym} 1940 -170 0 1 {name=l113 sig_type=std_logic lab=boost_b2}
C {lab_pin.sym} 1940 -200 0 1 {name=l114 sig_type=std_logic lab=vss}
T {nfin=24: twice boost_a, so both branches keep the same share of on-resistance over corners} 1970 -225 0 0 0.2 0.2 {}
C {res.sym} 2340 -200 0 0 {name=Rboost_b2 value="\{875*rscale\}" m=1}
C {lab_pin.sym} 2340 -230 0 1 {name=l115 sig_type=std_logic lab=boost_b2}
C {lab_pin.sym} 2340 -170 0 1 {name=l116 sig_type=std_logic lab=sn}
T {875 ohm: as Rboost_b1} 2390 -225 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 0 0 0 {name=boost_inv_ap model=pmos_rvt nfin=2}
C {lab_pin.sym} 1520 -30 0 1 {name=l117 sig_type=std_logic lab=boost_a_on}
C {lab_pin.sym} 1480 0 0 0 {name=l118 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 1520 30 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {nfin=2: static control, low leakage} 1550 -25 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 200 0 0 {name=boost_inv_an model=nmos_rvt nfin=2}
C {lab_pin.sym} 1520 170 0 1 {name=l121 sig_type=std_logic lab=boost_a_on}
C {lab_pin.sym} 1480 200 0 0 {name=l122 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 1520 230 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l124 sig_type=std_logic lab=vss}
T {nfin=2: static control, low leakage} 1550 175 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2340 0 0 0 {name=boost_inv_bp model=pmos_rvt nfin=2}
C {lab_pin.sym} 2360 -30 0 1 {name=l125 sig_type=std_logic lab=boost_b_on}
C {lab_pin.sym} 2320 0 0 0 {name=l126 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 2360 30 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 0 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {nfin=2: static control, low leakage} 2390 -25 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2340 200 0 0 {name=boost_inv_bn model=nmos_rvt nfin=2}
C {lab_pin.sym} 2360 170 0 1 {name=l129 sig_type=std_logic lab=boost_b_on}
C {lab_pin.sym} 2320 200 0 0 {name=l130 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 2360 230 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 200 0 1 {name=l132 sig_type=std_logic lab=vss}
T {nfin=2: static control, low leakage} 2390 175 0 0 0.2 0.2 {}
C {capa.sym} 960 1400 0 0 {name=Cwire10 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 960 1370 0 0 {name=l133 sig_type=std_logic lab=boost_a1}
C {lab_pin.sym} 960 1430 0 0 {name=l134 sig_type=std_logic lab=vss}
T {0.15 fF a net: estimated wire load} 1010 1375 0 0 0.2 0.2 {}
C {capa.sym} 1380 1400 0 0 {name=Cwire11 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1380 1370 0 0 {name=l135 sig_type=std_logic lab=boost_a2}
C {lab_pin.sym} 1380 1430 0 0 {name=l136 sig_type=std_logic lab=vss}
T {0.15 fF a net: estimated wire load} 1430 1375 0 0 0.2 0.2 {}
C {capa.sym} 1800 1400 0 0 {name=Cwire12 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 1370 0 0 {name=l137 sig_type=std_logic lab=boost_b1}
C {lab_pin.sym} 1800 1430 0 0 {name=l138 sig_type=std_logic lab=vss}
T {0.15 fF a net: estimated wire load} 1850 1375 0 0 0.2 0.2 {}
C {capa.sym} 960 1600 0 0 {name=Cwire13 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 960 1570 0 0 {name=l139 sig_type=std_logic lab=boost_b2}
C {lab_pin.sym} 960 1630 0 0 {name=l140 sig_type=std_logic lab=vss}
T {0.15 fF a net: estimated wire load} 1010 1575 0 0 0.2 0.2 {}
C {capa.sym} 1380 1600 0 0 {name=Cwire14 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1380 1570 0 0 {name=l141 sig_type=std_logic lab=boost_a_on}
C {lab_pin.sym} 1380 1630 0 0 {name=l142 sig_type=std_logic lab=vss}
T {0.15 fF a net: estimated wire load} 1430 1575 0 0 0.2 0.2 {}
C {capa.sym} 1800 1600 0 0 {name=Cwire15 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 1570 0 0 {name=l143 sig_type=std_logic lab=boost_b_on}
C {lab_pin.sym} 1800 1630 0 0 {name=l144 sig_type=std_logic lab=vss}
T {0.15 fF a net: estimated wire load} 1850 1575 0 0 0.2 0.2 {}
