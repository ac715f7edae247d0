* Transistor deserialiser from the even and odd 8 Gb/s decisions to eight data lanes and four error lanes at 2 Gb/s

.subckt deser de do ee ckd cko div_rst d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 ck1g vdd vss

* RESET RELEASE ON A CKP EDGE
* rst also clears every demux and retiming latch, so that none of them starts balanced.
* ckd is the clock buffer's divider output, in phase with cke and timed like it.
xsync ckd div_rst rst vdd vss rst_sync

* DIVIDERS
xdiv4 ckd rst ck4g ck4gb vdd vss div2
xdiv2 ck4g rst ck2g ck2gb vdd vss div2
xdiv1 ck2g rst ck1g ck1gb vdd vss div2

* EVEN RETIMING
* de and ee are sampled by cko delayed about as much as the dividers delay ck4g after ckd. The sample then
* falls in the middle of the even window, and the retimed bit changes half a period away from the ck4g edges.
xdelay cko cklate vdd vss ckdly
xretime_de de cklate der vdd vss rst dff
xretime_ee ee cklate eer vdd vss rst dff

* 1:2 AT 4 GHZ
* do needs no retiming because ck4g already samples it in the middle of its window.
xde4 der ck4g a0 a1 vdd vss rst demux2
xdo4 do ck4g b0 b1 vdd vss rst demux2
xee4 eer ck4g f0 f1 vdd vss rst demux2

* 1:2 AT 2 GHZ
xa0 a0 ck2g d0 d4 vdd vss rst demux2
xb0 b0 ck2g d1 d5 vdd vss rst demux2
xa1 a1 ck2g d2 d6 vdd vss rst demux2
xb1 b1 ck2g d3 d7 vdd vss rst demux2
xf0 f0 ck2g e0 e2 vdd vss rst demux2
xf1 f1 ck2g e1 e3 vdd vss rst demux2

* WIRE LOADS
cw1 rst vss {0.15f*wire}
cw2 ck4g vss {0.15f*wire}
cw3 ck4gb vss {0.15f*wire}
cw4 ck2g vss {0.15f*wire}
cw5 ck2gb vss {0.15f*wire}
cw6 ck1gb vss {0.15f*wire}
cw7 cklate vss {0.15f*wire}
cw8 der vss {0.15f*wire}
cw9 eer vss {0.15f*wire}
cw10 a0 vss {0.15f*wire}
cw11 a1 vss {0.15f*wire}
cw12 b0 vss {0.15f*wire}
cw13 b1 vss {0.15f*wire}
cw14 f0 vss {0.15f*wire}
cw15 f1 vss {0.15f*wire}
.ends deser
