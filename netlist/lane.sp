* The receiver lane: front end, four data slicers with the unrolled tap 1, tap 2 at the CTLE output, error slicer and
* its dummy, clocking and 2:8 deserialiser

.subckt lane rxp rxn ckp ckn div_rst iref cal_short sel_force0 sel_force1 sel_value0 sel_value1
+ code_ep0 code_ep1 code_ep2 code_ep3 code_ep4 code_ep5 code_ep6 code_ep7
+ code_em0 code_em1 code_em2 code_em3 code_em4 code_em5 code_em6 code_em7
+ code_op0 code_op1 code_op2 code_op3 code_op4 code_op5 code_op6 code_op7
+ code_om0 code_om1 code_om2 code_om3 code_om4 code_om5 code_om6 code_om7
+ code_err0 code_err1 code_err2 code_err3 code_err4 code_err5 code_err6 code_err7
+ code_tap2_0 code_tap2_1 code_tap2_2 code_tap2_3 code_tap2_4 code_tap2_5 code_tap2_6 code_boost0 code_boost1
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 ck1g vdd vss

* FRONT END AND SUPPLY
xfront rxp rxn outp outn iref cal_short code_boost0 code_boost1 vbn vdd vss front_end
xdecap vdd vss decap

* CLOCKS
xckbuf ckp ckn cke cko ckd vdd vss ckbuf

* EVEN AND ODD DATA PHASES
xeven outp outn cke do dob sel_force0 sel_value0
+ code_ep0 code_ep1 code_ep2 code_ep3 code_ep4 code_ep5 code_ep6 code_ep7
+ code_em0 code_em1 code_em2 code_em3 code_em4 code_em5 code_em6 code_em7 de deb vdd vss half_slice
xodd outp outn cko de deb sel_force1 sel_value1
+ code_op0 code_op1 code_op2 code_op3 code_op4 code_op5 code_op6 code_op7
+ code_om0 code_om1 code_om2 code_om3 code_om4 code_om5 code_om6 code_om7 do dob vdd vss half_slice

* TAP 2
* The retimed decisions of both phases, selected on the slicer clocks, steer a current DAC's tail between the CTLE's
* outputs; code_tap2_6 is the sign.
xtap2 de deb do dob cke cko code_tap2_0 code_tap2_1 code_tap2_2 code_tap2_3 code_tap2_4 code_tap2_5 code_tap2_6
+ vbn outp outn vdd vss tap2

* ERROR SLICER
* Its decision passes a forced copy of the tap-1 select so that it reaches the deserialiser with the even data's timing.
xdacerr code_err0 code_err1 code_err2 code_err3 code_err4 code_err5 code_err6 code_err7 therp thern vdd vss thr_dac
xerr outp outn therp thern cke qerr qerrb vdd vss slicer
xerrmux qerr qerrb qerr qerrb vss vdd vdd vss cke ee eeb vdd vss dfe_mux

* DUMMY ERROR SLICER
* A copy of the error slicer and its forced mux on cko, so that both clock phases carry three slicers and two
* muxes and the CTLE sees the same slicer load and kick on both phases. Its DAC holds code 160, so that it never
* rests at balance on a quiet line.
xdacdummy vss vss vss vss vss vdd vss vdd therp_dummy thern_dummy vdd vss thr_dac
xdummy outp outn therp_dummy thern_dummy cko qdummy qdummyb vdd vss slicer
xdummymux qdummy qdummyb qdummy qdummyb vss vdd vdd vss cko ee_dummy ee_dummyb vdd vss dfe_mux

* DESERIALISER
xdeser de do ee ckd cko div_rst d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 ck1g vdd vss deser

* WIRE LOADS
cw1 outp vss {0.15f*wire}
cw2 outn vss {0.15f*wire}
cw3 cke vss {0.15f*wire}
cw4 cko vss {0.15f*wire}
cw5 de vss {0.15f*wire}
cw6 do vss {0.15f*wire}
cw7 ee vss {0.15f*wire}
cw8 therp vss {0.15f*wire}
cw9 thern vss {0.15f*wire}
cw10 qerr vss {0.15f*wire}
cw11 qerrb vss {0.15f*wire}
cw12 ckd vss {0.15f*wire}
cw13 therp_dummy vss {0.15f*wire}
cw14 thern_dummy vss {0.15f*wire}
cw15 qdummy vss {0.15f*wire}
cw16 qdummyb vss {0.15f*wire}
cw17 ee_dummy vss {0.15f*wire}
cw18 deb vss {0.15f*wire}
cw19 dob vss {0.15f*wire}
cw20 eeb vss {0.15f*wire}
cw21 ee_dummyb vss {0.15f*wire}
* The bias reaches tap 2 on a route of its own besides the front end's.
cw22 vbn vss {0.15f*wire}
.ends lane
