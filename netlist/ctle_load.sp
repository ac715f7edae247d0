* The CTLE's load in the block benches: the five slicers of the lane, clock held in precharge,
* their threshold pairs at a DAC's mid-code output

.subckt ctle_load inp inn vdd vss
xdac vss vss vss vss vss vss vss vss vdd thp thn vdd vss thr_dac
xep inp inn thp thn vss qep qepb vdd vss slicer
xem inp inn thp thn vss qem qemb vdd vss slicer
xop inp inn thp thn vss qop qopb vdd vss slicer
xom inp inn thp thn vss qom qomb vdd vss slicer
xerr inp inn thp thn vss qerr qerrb vdd vss slicer

* WIRE LOADS
cw1 thp vss {0.15f*wire}
cw2 thn vss {0.15f*wire}
cw3 qep vss {0.15f*wire}
cw4 qepb vss {0.15f*wire}
cw5 qem vss {0.15f*wire}
cw6 qemb vss {0.15f*wire}
cw7 qop vss {0.15f*wire}
cw8 qopb vss {0.15f*wire}
cw9 qom vss {0.15f*wire}
cw10 qomb vss {0.15f*wire}
cw11 qerr vss {0.15f*wire}
cw12 qerrb vss {0.15f*wire}
.ends ctle_load
