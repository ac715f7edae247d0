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
T {PRECHARGE AND LATCH} -300 -860 0 0 0.3 0.3 {}
C {sym/pfet.sym} -300 -760 0 0 {name=1 model=pmos_lvt nfin=3}
C {lab_pin.sym} -280 -790 0 1 {name=l10 sig_type=std_logic lab=om}
C {lab_pin.sym} -320 -760 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} -280 -730 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -760 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {nfin=3: with 2 fins decisions were
lost at ss} -230 -785 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -760 0 0 {name=2 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 -790 0 1 {name=l14 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 -760 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -730 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -760 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {nfin=3: as N1} 70 -785 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 -760 0 0 {name=3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 -790 0 1 {name=l18 sig_type=std_logic lab=dm}
C {lab_pin.sym} 280 -760 0 0 {name=l19 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 -730 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -760 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {nfin=1: only clears the last decision
from dm} 370 -785 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 -760 0 0 {name=4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 -790 0 1 {name=l22 sig_type=std_logic lab=dp}
C {lab_pin.sym} 580 -760 0 0 {name=l23 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 -730 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -760 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {nfin=1: as N3} 670 -785 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 -760 0 0 {name=5 model=pmos_lvt nfin=4}
C {lab_pin.sym} 920 -790 0 1 {name=l26 sig_type=std_logic lab=om}
C {lab_pin.sym} 880 -760 0 0 {name=l27 sig_type=std_logic lab=op}
C {lab_pin.sym} 920 -730 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -760 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {nfin=4: 3 fins 0.8 ps slower at ss, 5
gain nothing} 970 -785 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 -760 0 0 {name=6 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1220 -790 0 1 {name=l30 sig_type=std_logic lab=op}
C {lab_pin.sym} 1180 -760 0 0 {name=l31 sig_type=std_logic lab=om}
C {lab_pin.sym} 1220 -730 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -760 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {nfin=4: as N5} 1270 -785 0 0 0.2 0.2 {}
C {sym/nfet.sym} -300 -560 0 0 {name=7 model=nmos_slvt nfin=8}
C {lab_pin.sym} -280 -590 0 1 {name=l34 sig_type=std_logic lab=om}
C {lab_pin.sym} -320 -560 0 0 {name=l35 sig_type=std_logic lab=op}
C {lab_pin.sym} -280 -530 0 1 {name=l36 sig_type=std_logic lab=dm}
C {lab_pin.sym} -280 -560 0 1 {name=l37 sig_type=std_logic lab=vss}
T {nfin=8 slvt: 6 or 10 fins slower at ss} -230 -585 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 -560 0 0 {name=8 model=nmos_slvt nfin=8}
C {lab_pin.sym} 20 -590 0 1 {name=l38 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 -560 0 0 {name=l39 sig_type=std_logic lab=om}
C {lab_pin.sym} 20 -530 0 1 {name=l40 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 -560 0 1 {name=l41 sig_type=std_logic lab=vss}
T {nfin=8 slvt: as N7} 70 -585 0 0 0.2 0.2 {}
T {INPUT AND THRESHOLD PAIRS} -300 -460 0 0 0.3 0.3 {}
C {res.sym} -500 -360 0 0 {name=R1 value="\{3000*rscale\}"}
C {lab_pin.sym} -500 -390 0 1 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} -500 -330 0 1 {name=l43 sig_type=std_logic lab=inp_gate}
T {3 k: keeps kicks of the
other phase off the CTLE
output, 0.3 dB at 8 GHz} -460 -370 0 0 0.2 0.2 {}
C {res.sym} -500 -160 0 0 {name=R2 value="\{3000*rscale\}"}
C {lab_pin.sym} -500 -190 0 1 {name=l44 sig_type=std_logic lab=inn}
C {lab_pin.sym} -500 -130 0 1 {name=l45 sig_type=std_logic lab=inn_gate}
T {3 k: as R1} -460 -170 0 0 0.2 0.2 {}
C {sym/nfet.sym} -300 -360 0 0 {name=9 model=nmos_lvt nfin=10}
C {lab_pin.sym} -280 -390 0 1 {name=l46 sig_type=std_logic lab=dm}
C {lab_pin.sym} -320 -360 0 0 {name=l47 sig_type=std_logic lab=inp_gate}
C {lab_pin.sym} -280 -330 0 1 {name=l48 sig_type=std_logic lab=tail}
C {lab_pin.sym} -280 -360 0 1 {name=l49 sig_type=std_logic lab=vss}
T {nfin=10: 24 ps clk to q at 1 mV, ss,
wire x2; 8 fins 0.7 ps slower} -230 -385 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 -360 0 0 {name=10 model=nmos_lvt nfin=10}
C {lab_pin.sym} 20 -390 0 1 {name=l50 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 -360 0 0 {name=l51 sig_type=std_logic lab=inn_gate}
C {lab_pin.sym} 20 -330 0 1 {name=l52 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -360 0 1 {name=l53 sig_type=std_logic lab=vss}
T {nfin=10: as N9} 70 -385 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 -360 0 0 {name=11 model=nmos_slvt nfin=11}
C {lab_pin.sym} 320 -390 0 1 {name=l54 sig_type=std_logic lab=dm}
C {lab_pin.sym} 280 -360 0 0 {name=l55 sig_type=std_logic lab=thn}
C {lab_pin.sym} 320 -330 0 1 {name=l56 sig_type=std_logic lab=tail_th}
C {lab_pin.sym} 320 -360 0 1 {name=l57 sig_type=std_logic lab=vss}
T {nfin=11 slvt: 2.0 mV a code at tt;
slvt for the lower DAC common mode} 370 -385 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 -360 0 0 {name=12 model=nmos_slvt nfin=11}
C {lab_pin.sym} 620 -390 0 1 {name=l58 sig_type=std_logic lab=dp}
C {lab_pin.sym} 580 -360 0 0 {name=l59 sig_type=std_logic lab=thp}
C {lab_pin.sym} 620 -330 0 1 {name=l60 sig_type=std_logic lab=tail_th}
C {lab_pin.sym} 620 -360 0 1 {name=l61 sig_type=std_logic lab=vss}
T {nfin=11 slvt: as N11} 670 -385 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 -360 0 0 {name=13 model=nmos_lvt nfin=14}
C {lab_pin.sym} 920 -390 0 1 {name=l62 sig_type=std_logic lab=dm}
C {lab_pin.sym} 880 -360 0 0 {name=l63 sig_type=std_logic lab=inn_gate}
C {lab_pin.sym} 920 -330 0 1 {name=l64 sig_type=std_logic lab=dm}
C {lab_pin.sym} 920 -360 0 1 {name=l65 sig_type=std_logic lab=vss}
T {nfin=14: couples dm into inn_gate as
N9 couples it into inp_gate; 6 fins
left 25% more kickback at ff} 970 -385 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 -360 0 0 {name=14 model=nmos_lvt nfin=14}
C {lab_pin.sym} 1220 -390 0 1 {name=l66 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1180 -360 0 0 {name=l67 sig_type=std_logic lab=inp_gate}
C {lab_pin.sym} 1220 -330 0 1 {name=l68 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1220 -360 0 1 {name=l69 sig_type=std_logic lab=vss}
T {nfin=14: as N13 for dp and inp_gate} 1270 -385 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 -360 0 0 {name=29 model=nmos_slvt nfin=10}
C {lab_pin.sym} 1520 -390 0 1 {name=l70 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1480 -360 0 0 {name=l71 sig_type=std_logic lab=thp}
C {lab_pin.sym} 1520 -330 0 1 {name=l72 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1520 -360 0 1 {name=l73 sig_type=std_logic lab=vss}
T {nfin=10 slvt: as N13 on the threshold
side; without it INL 1.5 LSB at tt} 1570 -385 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 -360 0 0 {name=30 model=nmos_slvt nfin=10}
C {lab_pin.sym} 1820 -390 0 1 {name=l74 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1780 -360 0 0 {name=l75 sig_type=std_logic lab=thn}
C {lab_pin.sym} 1820 -330 0 1 {name=l76 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1820 -360 0 1 {name=l77 sig_type=std_logic lab=vss}
T {nfin=10 slvt: as N29} 1870 -385 0 0 0.2 0.2 {}
C {sym/nfet.sym} -300 -160 0 0 {name=15 model=nmos_slvt nfin=16}
C {lab_pin.sym} -280 -190 0 1 {name=l78 sig_type=std_logic lab=tail}
C {lab_pin.sym} -320 -160 0 0 {name=l79 sig_type=std_logic lab=clk}
C {lab_pin.sym} -280 -130 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -160 0 1 {name=l81 sig_type=std_logic lab=vss}
T {nfin=16: 20 fins gain under 0.5 ps at
ss} -230 -185 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 -160 0 0 {name=16 model=nmos_slvt nfin=15}
C {lab_pin.sym} 320 -190 0 1 {name=l82 sig_type=std_logic lab=tail_th}
C {lab_pin.sym} 280 -160 0 0 {name=l83 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 -130 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -160 0 1 {name=l85 sig_type=std_logic lab=vss}
T {nfin=15: with 16 fins the ff transfer
bends up, INL 1.8 LSB} 370 -185 0 0 0.2 0.2 {}
T {Separate tails keep the threshold gain near one over the input common mode range.} 580 -140 0 0 0.25 0.25 {}
T {SET-RESET OUTPUT} -300 -60 0 0 0.3 0.3 {}
C {sym/pfet.sym} -300 40 0 0 {name=17 model=pmos_slvt nfin=4}
C {lab_pin.sym} -280 10 0 1 {name=l86 sig_type=std_logic lab=omb}
C {lab_pin.sym} -320 40 0 0 {name=l87 sig_type=std_logic lab=om}
C {lab_pin.sym} -280 70 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 40 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {nfin=4: skewed high, trips early on
the falling side} -230 15 0 0 0.2 0.2 {}
C {sym/nfet.sym} -300 200 0 0 {name=18 model=nmos_slvt nfin=2}
C {lab_pin.sym} -280 170 0 1 {name=l90 sig_type=std_logic lab=omb}
C {lab_pin.sym} -320 200 0 0 {name=l91 sig_type=std_logic lab=om}
C {lab_pin.sym} -280 230 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 200 0 1 {name=l93 sig_type=std_logic lab=vss}
T {nfin=2: weak half of the skewed buffer} -230 175 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 40 0 0 {name=19 model=pmos_slvt nfin=4}
C {lab_pin.sym} 20 10 0 1 {name=l94 sig_type=std_logic lab=opb}
C {lab_pin.sym} -20 40 0 0 {name=l95 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 70 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 40 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {nfin=4: as N17} 70 15 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 200 0 0 {name=20 model=nmos_slvt nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l98 sig_type=std_logic lab=opb}
C {lab_pin.sym} -20 200 0 0 {name=l99 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 230 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l101 sig_type=std_logic lab=vss}
T {nfin=2: as N18} 70 175 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 40 0 0 {name=21 model=nmos_slvt nfin=8}
C {lab_pin.sym} 320 10 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 40 0 0 {name=l103 sig_type=std_logic lab=omb}
C {lab_pin.sym} 320 70 0 1 {name=l104 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 40 0 1 {name=l105 sig_type=std_logic lab=vss}
T {nfin=8: follower lifts q, the keeper
completes; 6 fins 1.2 ps slower} 370 15 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 200 0 0 {name=22 model=nmos_slvt nfin=3}
C {lab_pin.sym} 320 170 0 1 {name=l106 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 200 0 0 {name=l107 sig_type=std_logic lab=opb}
C {lab_pin.sym} 320 230 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l109 sig_type=std_logic lab=vss}
T {nfin=3: overcomes the 1-fin keeper
pmos} 370 175 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 40 0 0 {name=23 model=nmos_slvt nfin=8}
C {lab_pin.sym} 620 10 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 40 0 0 {name=l111 sig_type=std_logic lab=opb}
C {lab_pin.sym} 620 70 0 1 {name=l112 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 40 0 1 {name=l113 sig_type=std_logic lab=vss}
T {nfin=8: as N21} 670 15 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 200 0 0 {name=24 model=nmos_slvt nfin=3}
C {lab_pin.sym} 620 170 0 1 {name=l114 sig_type=std_logic lab=qb}
C {lab_pin.sym} 580 200 0 0 {name=l115 sig_type=std_logic lab=omb}
C {lab_pin.sym} 620 230 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l117 sig_type=std_logic lab=vss}
T {nfin=3: as N22} 670 175 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 40 0 0 {name=25 model=pmos_slvt nfin=1}
C {lab_pin.sym} 920 10 0 1 {name=l118 sig_type=std_logic lab=q}
C {lab_pin.sym} 880 40 0 0 {name=l119 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 70 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 40 0 1 {name=l121 sig_type=std_logic lab=vdd}
T {nfin=1: keeper, holds q through
precharge} 970 15 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 200 0 0 {name=26 model=nmos_slvt nfin=1}
C {lab_pin.sym} 920 170 0 1 {name=l122 sig_type=std_logic lab=q}
C {lab_pin.sym} 880 200 0 0 {name=l123 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 230 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l125 sig_type=std_logic lab=vss}
T {nfin=1: keeper} 970 175 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 40 0 0 {name=27 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1220 10 0 1 {name=l126 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1180 40 0 0 {name=l127 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 70 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 40 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {nfin=1: keeper} 1270 15 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 200 0 0 {name=28 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1220 170 0 1 {name=l130 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1180 200 0 0 {name=l131 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 230 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l133 sig_type=std_logic lab=vss}
T {nfin=1: keeper} 1270 175 0 0 0.2 0.2 {}
T {om and op drive only the two buffers, whose state is the same in every precharge,} -320 270 0 0 0.25 0.25 {}
T {so the load on the latch does not depend on the last decision.} -320 295 0 0 0.25 0.25 {}
T {WIRE LOADS} -300 340 0 0 0.3 0.3 {}
C {capa.sym} -300 430 0 0 {name=C1 value="\{0.15f*wire\}"}
C {lab_pin.sym} -300 400 0 1 {name=l134 sig_type=std_logic lab=tail}
C {lab_pin.sym} -300 460 0 1 {name=l135 sig_type=std_logic lab=vss}
T {wire load} -260 420 0 0 0.2 0.2 {}
C {capa.sym} -120 430 0 0 {name=C2 value="\{0.15f*wire\}"}
C {lab_pin.sym} -120 400 0 1 {name=l136 sig_type=std_logic lab=tail_th}
C {lab_pin.sym} -120 460 0 1 {name=l137 sig_type=std_logic lab=vss}
T {wire load} -80 420 0 0 0.2 0.2 {}
C {capa.sym} 60 430 0 0 {name=C3 value="\{0.15f*wire\}"}
C {lab_pin.sym} 60 400 0 1 {name=l138 sig_type=std_logic lab=dm}
C {lab_pin.sym} 60 460 0 1 {name=l139 sig_type=std_logic lab=vss}
T {wire load} 100 420 0 0 0.2 0.2 {}
C {capa.sym} 240 430 0 0 {name=C4 value="\{0.15f*wire\}"}
C {lab_pin.sym} 240 400 0 1 {name=l140 sig_type=std_logic lab=dp}
C {lab_pin.sym} 240 460 0 1 {name=l141 sig_type=std_logic lab=vss}
T {wire load} 280 420 0 0 0.2 0.2 {}
C {capa.sym} 420 430 0 0 {name=C5 value="\{0.15f*wire\}"}
C {lab_pin.sym} 420 400 0 1 {name=l142 sig_type=std_logic lab=om}
C {lab_pin.sym} 420 460 0 1 {name=l143 sig_type=std_logic lab=vss}
T {wire load} 460 420 0 0 0.2 0.2 {}
C {capa.sym} 600 430 0 0 {name=C6 value="\{0.15f*wire\}"}
C {lab_pin.sym} 600 400 0 1 {name=l144 sig_type=std_logic lab=op}
C {lab_pin.sym} 600 460 0 1 {name=l145 sig_type=std_logic lab=vss}
T {wire load} 640 420 0 0 0.2 0.2 {}
C {capa.sym} 780 430 0 0 {name=C7 value="\{0.15f*wire\}"}
C {lab_pin.sym} 780 400 0 1 {name=l146 sig_type=std_logic lab=omb}
C {lab_pin.sym} 780 460 0 1 {name=l147 sig_type=std_logic lab=vss}
T {wire load} 820 420 0 0 0.2 0.2 {}
C {capa.sym} 960 430 0 0 {name=C8 value="\{0.15f*wire\}"}
C {lab_pin.sym} 960 400 0 1 {name=l148 sig_type=std_logic lab=opb}
C {lab_pin.sym} 960 460 0 1 {name=l149 sig_type=std_logic lab=vss}
T {wire load} 1000 420 0 0 0.2 0.2 {}
C {capa.sym} 1140 430 0 0 {name=C9 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1140 400 0 1 {name=l150 sig_type=std_logic lab=inp_gate}
C {lab_pin.sym} 1140 460 0 1 {name=l151 sig_type=std_logic lab=vss}
T {wire load} 1180 420 0 0 0.2 0.2 {}
C {capa.sym} 1320 430 0 0 {name=C10 value="\{0.15f*wire\}"}
C {lab_pin.sym} 1320 400 0 1 {name=l152 sig_type=std_logic lab=inn_gate}
C {lab_pin.sym} 1320 460 0 1 {name=l153 sig_type=std_logic lab=vss}
T {wire load} 1360 420 0 0 0.2 0.2 {}
