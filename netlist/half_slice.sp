* One phase of the data path: a +h1 and a -h1 slicer with their threshold DACs and the tap-1 select

.subckt half_slice inp inn clk sel selb force value
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bm0 bm1 bm2 bm3 bm4 bm5 bm6 bm7 d db vdd vss

* THRESHOLD DACS
xdacp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 thpp thpn vdd vss thr_dac
xdacm bm0 bm1 bm2 bm3 bm4 bm5 bm6 bm7 thmp thmn vdd vss thr_dac

* SLICERS
xplus inp inn thpp thpn clk qp qpb vdd vss slicer
xminus inp inn thmp thmn clk qm qmb vdd vss slicer

* TAP-1 SELECT AND RETIMING
xmux qp qpb qm qmb sel selb force value clk d db vdd vss dfe_mux

* WIRE LOADS
cw3 thpp vss {0.15f*wire}
cw4 thpn vss {0.15f*wire}
cw5 thmp vss {0.15f*wire}
cw6 thmn vss {0.15f*wire}
cw7 qp vss {0.15f*wire}
cw8 qpb vss {0.15f*wire}
cw9 qm vss {0.15f*wire}
cw10 qmb vss {0.15f*wire}
.ends half_slice
