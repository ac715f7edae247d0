* The CTLE's load in the block benches: the five slicers of the lane and the dummy error slicer, each with its
* threshold DAC, clocked by cke and cko, and the tap-2 pair with its selection. Each slicer output carries about one
* dfe_mux input.

.subckt ctle_load inp inn cke cko
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 em0 em1 em2 em3 em4 em5 em6 em7
+ op0 op1 op2 op3 op4 op5 op6 op7 om0 om1 om2 om3 om4 om5 om6 om7
+ err0 err1 err2 err3 err4 err5 err6 err7
+ tde tdeb tdo tdob t0 t1 t2 t3 t4 t5 tsign vbn vdd vss

* THRESHOLD DACS
* The dummy's DAC sits at code 160, so that it never rests at balance on a quiet line.
xdep ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 thep_p thep_n vdd vss thr_dac
xdem em0 em1 em2 em3 em4 em5 em6 em7 them_p them_n vdd vss thr_dac
xdop op0 op1 op2 op3 op4 op5 op6 op7 thop_p thop_n vdd vss thr_dac
xdom om0 om1 om2 om3 om4 om5 om6 om7 thom_p thom_n vdd vss thr_dac
xderr err0 err1 err2 err3 err4 err5 err6 err7 therr_p therr_n vdd vss thr_dac
xddum vss vss vss vss vss vdd vss vdd thdum_p thdum_n vdd vss thr_dac

* SLICERS
xsep inp inn thep_p thep_n cke qep qepb vdd vss slicer
xsem inp inn them_p them_n cke qem qemb vdd vss slicer
xserr inp inn therr_p therr_n cke qerr qerrb vdd vss slicer
xsop inp inn thop_p thop_n cko qop qopb vdd vss slicer
xsom inp inn thom_p thom_n cko qom qomb vdd vss slicer
xsdum inp inn thdum_p thdum_n cko qdum qdumb vdd vss slicer

* TAP 2
xtap2 tde tdeb tdo tdob cke cko t0 t1 t2 t3 t4 t5 tsign vbn inp inn vdd vss tap2

* OUTPUT LOADS
cqep qep vss 0.5f
cqepb qepb vss 0.5f
cqem qem vss 0.5f
cqemb qemb vss 0.5f
cqerr qerr vss 0.5f
cqerrb qerrb vss 0.5f
cqop qop vss 0.5f
cqopb qopb vss 0.5f
cqom qom vss 0.5f
cqomb qomb vss 0.5f
cqdum qdum vss 0.5f
cqdumb qdumb vss 0.5f

* WIRE LOADS
cw1 thep_p vss {0.15f*wire}
cw2 thep_n vss {0.15f*wire}
cw3 them_p vss {0.15f*wire}
cw4 them_n vss {0.15f*wire}
cw5 thop_p vss {0.15f*wire}
cw6 thop_n vss {0.15f*wire}
cw7 thom_p vss {0.15f*wire}
cw8 thom_n vss {0.15f*wire}
cw9 therr_p vss {0.15f*wire}
cw10 therr_n vss {0.15f*wire}
cw11 thdum_p vss {0.15f*wire}
cw12 thdum_n vss {0.15f*wire}
cw13 qep vss {0.15f*wire}
cw14 qepb vss {0.15f*wire}
cw15 qem vss {0.15f*wire}
cw16 qemb vss {0.15f*wire}
cw17 qerr vss {0.15f*wire}
cw18 qerrb vss {0.15f*wire}
cw19 qop vss {0.15f*wire}
cw20 qopb vss {0.15f*wire}
cw21 qom vss {0.15f*wire}
cw22 qomb vss {0.15f*wire}
cw23 qdum vss {0.15f*wire}
cw24 qdumb vss {0.15f*wire}
.ends ctle_load
