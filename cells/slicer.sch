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
C {ipin.sym} -700 -620 0 0 {name=p3 lab=thp}
C {lab_pin.sym} -700 -620 0 0 {name=l3 sig_type=std_logic lab=thp}
C {ipin.sym} -700 -580 0 0 {name=p4 lab=thn}
C {lab_pin.sym} -700 -580 0 0 {name=l4 sig_type=std_logic lab=thn}
C {ipin.sym} -700 -540 0 0 {name=p5 lab=clk}
C {lab_pin.sym} -700 -540 0 0 {name=l5 sig_type=std_logic lab=clk}
C {opin.sym} -700 -500 0 0 {name=p6 lab=q}
C {lab_pin.sym} -700 -500 0 1 {name=l6 sig_type=std_logic lab=q}
C {opin.sym} -700 -460 0 0 {name=p7 lab=qb}
C {lab_pin.sym} -700 -460 0 1 {name=l7 sig_type=std_logic lab=qb}
C {iopin.sym} -700 -420 0 0 {name=p8 lab=vdd}
C {lab_pin.sym} -700 -420 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {iopin.sym} -700 -380 0 0 {name=p9 lab=vss}
C {lab_pin.sym} -700 -380 0 1 {name=l9 sig_type=std_logic lab=vss}
T {PRECHARGE AND LATCH} -300 -900 0 0 0.3 0.3 {}
C {sym/pfet.sym} -300 -800 0 0 {name=1 model=pmos_lvt nfin=3}
C {lab_pin.sym} -280 -830 0 1 {name=l10 sig_type=std_logic lab=om}
C {lab_pin.sym} -320 -800 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} -280 -770 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -800 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {nfin=3: om only falls to the plateau, and N14 evens what is left} -250 -825 0 0 0.2 0.2 {}
C {sym/pfet.sym} 120 -800 0 0 {name=2 model=pmos_lvt nfin=3}
C {lab_pin.sym} 140 -830 0 1 {name=l14 sig_type=std_logic lab=op}
C {lab_pin.sym} 100 -800 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 140 -770 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -800 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {nfin=3: as N1} 170 -825 0 0 0.2 0.2 {}
C {sym/pfet.sym} 540 -800 0 0 {name=3 model=pmos_lvt nfin=4}
C {lab_pin.sym} 560 -830 0 1 {name=l18 sig_type=std_logic lab=dm}
C {lab_pin.sym} 520 -800 0 0 {name=l19 sig_type=std_logic lab=clk}
C {lab_pin.sym} 560 -770 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -800 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {nfin=4: dm still ends 10 mV short of vdd at ss, so N13 equalises} 590 -825 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 -800 0 0 {name=4 model=pmos_lvt nfin=4}
C {lab_pin.sym} 980 -830 0 1 {name=l22 sig_type=std_logic lab=dp}
C {lab_pin.sym} 940 -800 0 0 {name=l23 sig_type=std_logic lab=clk}
C {lab_pin.sym} 980 -770 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -800 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {nfin=4: as N3} 1010 -825 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1380 -800 0 0 {name=5 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1400 -830 0 1 {name=l26 sig_type=std_logic lab=om}
C {lab_pin.sym} 1360 -800 0 0 {name=l27 sig_type=std_logic lab=op}
C {lab_pin.sym} 1400 -770 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -800 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {nfin=4 slvt: still on at the 0.3 V plateau at ss, where lvt regenerates slowly} 1430 -825 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 -800 0 0 {name=6 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1820 -830 0 1 {name=l30 sig_type=std_logic lab=op}
C {lab_pin.sym} 1780 -800 0 0 {name=l31 sig_type=std_logic lab=om}
C {lab_pin.sym} 1820 -770 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -800 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {nfin=4: as N5} 1850 -825 0 0 0.2 0.2 {}
C {sym/nfet.sym} -300 -600 0 0 {name=7 model=nmos_slvt nfin=12 sshare=0.5 dshare=1}
C {lab_pin.sym} -280 -630 0 1 {name=l34 sig_type=std_logic lab=om}
C {lab_pin.sym} -320 -600 0 0 {name=l35 sig_type=std_logic lab=op}
C {lab_pin.sym} -280 -570 0 1 {name=l36 sig_type=std_logic lab=dm}
C {lab_pin.sym} -280 -600 0 1 {name=l37 sig_type=std_logic lab=vss}
T {nfin=12 slvt: regeneration gain on the plateau} -250 -625 0 0 0.2 0.2 {}
C {sym/nfet.sym} 120 -600 0 0 {name=8 model=nmos_slvt nfin=12 sshare=0.5 dshare=1}
C {lab_pin.sym} 140 -630 0 1 {name=l38 sig_type=std_logic lab=op}
C {lab_pin.sym} 100 -600 0 0 {name=l39 sig_type=std_logic lab=om}
C {lab_pin.sym} 140 -570 0 1 {name=l40 sig_type=std_logic lab=dp}
C {lab_pin.sym} 140 -600 0 1 {name=l41 sig_type=std_logic lab=vss}
T {nfin=12 slvt: as N7} 170 -625 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2220 -800 0 0 {name=13 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2240 -830 0 1 {name=l200 sig_type=std_logic lab=dm}
C {lab_pin.sym} 2200 -800 0 0 {name=l201 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2240 -770 0 1 {name=l202 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2240 -800 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {nfin=4: dm and dp equal at every clock edge, whatever the last decision} 2270 -825 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2220 -600 0 0 {name=14 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2240 -630 0 1 {name=l204 sig_type=std_logic lab=om}
C {lab_pin.sym} 2200 -600 0 0 {name=l205 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2240 -570 0 1 {name=l206 sig_type=std_logic lab=op}
C {lab_pin.sym} 2240 -600 0 1 {name=l207 sig_type=std_logic lab=vdd}
T {nfin=2: om and op reach vdd anyway; 4 fins cost 0.5 ps of clock to q} 2270 -625 0 0 0.2 0.2 {}
T {INPUT AND THRESHOLD PAIRS} -300 -300 0 0 0.3 0.3 {}
C {res.sym} -300 -200 0 0 {name=R1 value="\{3000*rscale\}" m=1}
C {lab_pin.sym} -300 -230 0 1 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} -300 -170 0 1 {name=l43 sig_type=std_logic lab=inp_gate}
T {3 k: keeps each slicer's kick on its own gates} -250 -225 0 0 0.2 0.2 {}
C {res.sym} 120 -200 0 0 {name=R2 value="\{3000*rscale\}" m=1}
C {lab_pin.sym} 120 -230 0 1 {name=l44 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -170 0 1 {name=l45 sig_type=std_logic lab=inn_gate}
T {3 k: as R1} 170 -225 0 0 0.2 0.2 {}
C {res.sym} 540 -200 0 0 {name=R3 value="\{3000*rscale\}" m=1}
C {lab_pin.sym} 540 -230 0 1 {name=l46 sig_type=std_logic lab=thp}
C {lab_pin.sym} 540 -170 0 1 {name=l47 sig_type=std_logic lab=thp_gate}
T {3 k: same gate network as the input pair} 590 -225 0 0 0.2 0.2 {}
C {res.sym} 960 -200 0 0 {name=R4 value="\{3000*rscale\}" m=1}
C {lab_pin.sym} 960 -230 0 1 {name=l48 sig_type=std_logic lab=thn}
C {lab_pin.sym} 960 -170 0 1 {name=l49 sig_type=std_logic lab=thn_gate}
T {3 k: as R3} 1010 -225 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1380 -200 0 0 {name=9 model=nmos_slvt nfin=16 sshare=0.5 dshare=0.5}
C {lab_pin.sym} 1400 -230 0 1 {name=l50 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1360 -200 0 0 {name=l51 sig_type=std_logic lab=inp_gate}
C {lab_pin.sym} 1400 -170 0 1 {name=l52 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1400 -200 0 1 {name=l53 sig_type=std_logic lab=vss}
T {nfin=16 slvt: 35 ps clock to q at 1 mV, ss, wire x2} 1430 -225 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 -200 0 0 {name=10 model=nmos_slvt nfin=16 sshare=0.5 dshare=0.5}
C {lab_pin.sym} 1820 -230 0 1 {name=l54 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1780 -200 0 0 {name=l55 sig_type=std_logic lab=inn_gate}
C {lab_pin.sym} 1820 -170 0 1 {name=l56 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 -200 0 1 {name=l57 sig_type=std_logic lab=vss}
T {nfin=16 slvt: as N9} 1850 -225 0 0 0.2 0.2 {}
C {sym/nfet.sym} -300 0 0 0 {name=11 model=nmos_slvt nfin=16 sshare=0.5 dshare=0.5}
C {lab_pin.sym} -280 -30 0 1 {name=l58 sig_type=std_logic lab=dm}
C {lab_pin.sym} -320 0 0 0 {name=l59 sig_type=std_logic lab=thn_gate}
C {lab_pin.sym} -280 30 0 1 {name=l60 sig_type=std_logic lab=tail}
C {lab_pin.sym} -280 0 0 1 {name=l61 sig_type=std_logic lab=vss}
T {nfin=16 slvt: copy of N9 on the same tail, so one DAC volt is one input volt} -250 -25 0 0 0.2 0.2 {}
C {sym/nfet.sym} 120 0 0 0 {name=12 model=nmos_slvt nfin=16 sshare=0.5 dshare=0.5}
C {lab_pin.sym} 140 -30 0 1 {name=l62 sig_type=std_logic lab=dp}
C {lab_pin.sym} 100 0 0 0 {name=l63 sig_type=std_logic lab=thp_gate}
C {lab_pin.sym} 140 30 0 1 {name=l64 sig_type=std_logic lab=tail}
C {lab_pin.sym} 140 0 0 1 {name=l65 sig_type=std_logic lab=vss}
T {nfin=16 slvt: as N11} 170 -25 0 0 0.2 0.2 {}
C {capa.sym} 540 0 0 0 {name=C1 value="\{0.32f*cscale\}" m=1}
C {lab_pin.sym} 540 -30 0 1 {name=l66 sig_type=std_logic lab=dm}
C {lab_pin.sym} 540 30 0 1 {name=l67 sig_type=std_logic lab=inn_gate}
T {0.32 fF: about Cgd of N9, cancels the drain kick} 590 -25 0 0 0.2 0.2 {}
C {capa.sym} 960 0 0 0 {name=C2 value="\{0.32f*cscale\}" m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l68 sig_type=std_logic lab=dp}
C {lab_pin.sym} 960 30 0 1 {name=l69 sig_type=std_logic lab=inp_gate}
T {0.32 fF: as C1} 1010 -25 0 0 0.2 0.2 {}
C {capa.sym} 1380 0 0 0 {name=C3 value="\{0.32f*cscale\}" m=1}
C {lab_pin.sym} 1380 -30 0 1 {name=l70 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1380 30 0 1 {name=l71 sig_type=std_logic lab=thp_gate}
T {0.32 fF: as C1 on the threshold side} 1430 -25 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=C4 value="\{0.32f*cscale\}" m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l72 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1800 30 0 1 {name=l73 sig_type=std_logic lab=thn_gate}
T {0.32 fF: as C3} 1850 -25 0 0 0.2 0.2 {}
T {TAILS} -300 500 0 0 0.3 0.3 {}
C {sym/nfet.sym} -300 600 0 0 {name=15 model=nmos_slvt nfin=112 sshare=1 dshare=0.5}
C {lab_pin.sym} -280 570 0 1 {name=l74 sig_type=std_logic lab=tail}
C {lab_pin.sym} -320 600 0 0 {name=l75 sig_type=std_logic lab=clk}
C {lab_pin.sym} -280 630 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 600 0 1 {name=l77 sig_type=std_logic lab=vss}
T {nfin=112 slvt: one tail for both pairs, so that no tail sets a code's weight; 112 for 30 ps at 1 mV, ss, wire x2} -250 575 0 0 0.2 0.2 {}
T {OUTPUT STAGE} -300 900 0 0 0.3 0.3 {}
C {sym/pfet.sym} -300 1000 0 0 {name=17 model=pmos_slvt nfin=5}
C {lab_pin.sym} -280 970 0 1 {name=l82 sig_type=std_logic lab=omb}
C {lab_pin.sym} -320 1000 0 0 {name=l83 sig_type=std_logic lab=om}
C {lab_pin.sym} -280 1030 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 1000 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {nfin=5: buffers om, so q carries no memory of the last decision} -250 975 0 0 0.2 0.2 {}
C {sym/nfet.sym} 120 1000 0 0 {name=18 model=nmos_slvt nfin=3}
C {lab_pin.sym} 140 970 0 1 {name=l86 sig_type=std_logic lab=omb}
C {lab_pin.sym} 100 1000 0 0 {name=l87 sig_type=std_logic lab=om}
C {lab_pin.sym} 140 1030 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 1000 0 1 {name=l89 sig_type=std_logic lab=vss}
T {nfin=3: trips near the plateau, so the split drives q early} 170 975 0 0 0.2 0.2 {}
C {sym/pfet.sym} 540 1000 0 0 {name=19 model=pmos_slvt nfin=5}
C {lab_pin.sym} 560 970 0 1 {name=l90 sig_type=std_logic lab=opb}
C {lab_pin.sym} 520 1000 0 0 {name=l91 sig_type=std_logic lab=op}
C {lab_pin.sym} 560 1030 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1000 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {nfin=5: as N17} 590 975 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 1000 0 0 {name=20 model=nmos_slvt nfin=3}
C {lab_pin.sym} 980 970 0 1 {name=l94 sig_type=std_logic lab=opb}
C {lab_pin.sym} 940 1000 0 0 {name=l95 sig_type=std_logic lab=op}
C {lab_pin.sym} 980 1030 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1000 0 1 {name=l97 sig_type=std_logic lab=vss}
T {nfin=3: as N18} 1010 975 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1380 1000 0 0 {name=21 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1400 970 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 1000 0 0 {name=l99 sig_type=std_logic lab=omb}
C {lab_pin.sym} 1400 1030 0 1 {name=l100 sig_type=std_logic lab=q}
C {lab_pin.sym} 1400 1000 0 1 {name=l101 sig_type=std_logic lab=vss}
T {nfin=16: follower pulls q up against the mux load} 1430 975 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 1000 0 0 {name=22 model=nmos_slvt nfin=5}
C {lab_pin.sym} 1820 970 0 1 {name=l102 sig_type=std_logic lab=q}
C {lab_pin.sym} 1780 1000 0 0 {name=l103 sig_type=std_logic lab=opb}
C {lab_pin.sym} 1820 1030 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1000 0 1 {name=l105 sig_type=std_logic lab=vss}
T {nfin=5: pulls q down as fast as N21 pulls it up} 1850 975 0 0 0.2 0.2 {}
C {sym/nfet.sym} -300 1200 0 0 {name=23 model=nmos_slvt nfin=16}
C {lab_pin.sym} -280 1170 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 1200 0 0 {name=l107 sig_type=std_logic lab=opb}
C {lab_pin.sym} -280 1230 0 1 {name=l108 sig_type=std_logic lab=qb}
C {lab_pin.sym} -280 1200 0 1 {name=l109 sig_type=std_logic lab=vss}
T {nfin=16: as N21} -250 1175 0 0 0.2 0.2 {}
C {sym/nfet.sym} 120 1200 0 0 {name=24 model=nmos_slvt nfin=5}
C {lab_pin.sym} 140 1170 0 1 {name=l110 sig_type=std_logic lab=qb}
C {lab_pin.sym} 100 1200 0 0 {name=l111 sig_type=std_logic lab=omb}
C {lab_pin.sym} 140 1230 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 1200 0 1 {name=l113 sig_type=std_logic lab=vss}
T {nfin=5: as N22} 170 1175 0 0 0.2 0.2 {}
C {sym/pfet.sym} 540 1200 0 0 {name=25 model=pmos_slvt nfin=1}
C {lab_pin.sym} 560 1170 0 1 {name=l114 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 1200 0 0 {name=l115 sig_type=std_logic lab=qb}
C {lab_pin.sym} 560 1230 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1200 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {nfin=1: keeper completes the follower's high level} 590 1175 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 1200 0 0 {name=26 model=nmos_slvt nfin=1}
C {lab_pin.sym} 980 1170 0 1 {name=l118 sig_type=std_logic lab=q}
C {lab_pin.sym} 940 1200 0 0 {name=l119 sig_type=std_logic lab=qb}
C {lab_pin.sym} 980 1230 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1200 0 1 {name=l121 sig_type=std_logic lab=vss}
T {nfin=1: keeper} 1010 1175 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1380 1200 0 0 {name=27 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1400 1170 0 1 {name=l122 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1360 1200 0 0 {name=l123 sig_type=std_logic lab=q}
C {lab_pin.sym} 1400 1230 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1200 0 1 {name=l125 sig_type=std_logic lab=vdd}
T {nfin=1: keeper} 1430 1175 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 1200 0 0 {name=28 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1820 1170 0 1 {name=l126 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1780 1200 0 0 {name=l127 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 1230 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1200 0 1 {name=l129 sig_type=std_logic lab=vss}
T {nfin=1: keeper} 1850 1175 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 1700 0 0 0.3 0.3 {}
C {capa.sym} -300 1800 0 0 {name=C10 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -300 1770 0 1 {name=l130 sig_type=std_logic lab=tail}
C {lab_pin.sym} -300 1830 0 1 {name=l131 sig_type=std_logic lab=vss}
T {wire load} -250 1775 0 0 0.2 0.2 {}
C {capa.sym} 540 1800 0 0 {name=C12 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 540 1770 0 1 {name=l134 sig_type=std_logic lab=dm}
C {lab_pin.sym} 540 1830 0 1 {name=l135 sig_type=std_logic lab=vss}
T {wire load} 590 1775 0 0 0.2 0.2 {}
C {capa.sym} 960 1800 0 0 {name=C13 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 960 1770 0 1 {name=l136 sig_type=std_logic lab=dp}
C {lab_pin.sym} 960 1830 0 1 {name=l137 sig_type=std_logic lab=vss}
T {wire load} 1010 1775 0 0 0.2 0.2 {}
C {capa.sym} 1380 1800 0 0 {name=C14 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1380 1770 0 1 {name=l138 sig_type=std_logic lab=om}
C {lab_pin.sym} 1380 1830 0 1 {name=l139 sig_type=std_logic lab=vss}
T {wire load} 1430 1775 0 0 0.2 0.2 {}
C {capa.sym} 1800 1800 0 0 {name=C15 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 1770 0 1 {name=l140 sig_type=std_logic lab=op}
C {lab_pin.sym} 1800 1830 0 1 {name=l141 sig_type=std_logic lab=vss}
T {wire load} 1850 1775 0 0 0.2 0.2 {}
C {capa.sym} -300 2000 0 0 {name=C16 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -300 1970 0 1 {name=l142 sig_type=std_logic lab=omb}
C {lab_pin.sym} -300 2030 0 1 {name=l143 sig_type=std_logic lab=vss}
T {wire load} -250 1975 0 0 0.2 0.2 {}
C {capa.sym} 120 2000 0 0 {name=C17 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 120 1970 0 1 {name=l144 sig_type=std_logic lab=opb}
C {lab_pin.sym} 120 2030 0 1 {name=l145 sig_type=std_logic lab=vss}
T {wire load} 170 1975 0 0 0.2 0.2 {}
C {capa.sym} 540 2000 0 0 {name=C18 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 540 1970 0 1 {name=l146 sig_type=std_logic lab=inp_gate}
C {lab_pin.sym} 540 2030 0 1 {name=l147 sig_type=std_logic lab=vss}
T {wire load} 590 1975 0 0 0.2 0.2 {}
C {capa.sym} 960 2000 0 0 {name=C19 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 960 1970 0 1 {name=l148 sig_type=std_logic lab=inn_gate}
C {lab_pin.sym} 960 2030 0 1 {name=l149 sig_type=std_logic lab=vss}
T {wire load} 1010 1975 0 0 0.2 0.2 {}
C {capa.sym} 1380 2000 0 0 {name=C20 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1380 1970 0 1 {name=l150 sig_type=std_logic lab=thp_gate}
C {lab_pin.sym} 1380 2030 0 1 {name=l151 sig_type=std_logic lab=vss}
T {wire load} 1430 1975 0 0 0.2 0.2 {}
C {capa.sym} 1800 2000 0 0 {name=C21 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 1970 0 1 {name=l152 sig_type=std_logic lab=thn_gate}
C {lab_pin.sym} 1800 2030 0 1 {name=l153 sig_type=std_logic lab=vss}
T {wire load} 1850 1975 0 0 0.2 0.2 {}
