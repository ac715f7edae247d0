kickback of the clocked slicers on the CTLE output with PRBS data
.include header.spice
.include cells.spice
.include levels.spice
.include stimulus.spice

.param tck=125p
.param tedge=15p
.param rctle=180
.param clocked=1

* SUPPLY AND LOGIC LEVELS
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}

* CLOCKS
* As in the lane, from 50 ohm with 15 ps edges through the lane's clock buffer. With clocked=0 both pins stay
* low and every slicer sits in precharge, which gives the undisturbed input for comparison.
vckp ckp_source 0 pulse(0 {vdd*clocked} {clock_delay} {tedge} {tedge} {tck/2-tedge} {tck})
vckn ckn_source 0 pulse(0 {vdd*clocked} {clock_delay+tck/2} {tedge} {tedge} {tck/2-tedge} {tck})
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xckbuf ckp ckn cke cko ckd vdd 0 ckbuf
* Stands for the first divider and the reset synchroniser on ckd
cdivider_cells ckd 0 0.3f

* CTLE OUTPUT
* The PRBS sources of stimulus.spice stand behind the CTLE's output resistance.
rip ip inp {rctle}
rin in inn {rctle}

* SLICERS AT THE LANE CODES
xload inp inn cke cko ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 em0 em1 em2 em3 em4 em5 em6 em7
+ op0 op1 op2 op3 op4 op5 op6 op7 om0 om1 om2 om3 om4 om5 om6 om7 err0 err1 err2 err3 err4 err5 err6 err7
+ 0 vdd 0 vdd 0 0 0 0 0 0 0 0 vdd 0 ctle_load

* WIRE LOADS
cw1 inp 0 {0.15f*wire}
cw2 inn 0 {0.15f*wire}
cw3 cke 0 {0.15f*wire}
cw4 cko 0 {0.15f*wire}

.options rshunt=1e12
.tran 0.5p {stop_time} 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata kickback_clocked.txt v(inp) v(inn) v(ckp) v(ckn)
alterparam clocked=0
reset
run
wrdata kickback_held.txt v(inp) v(inn)
.endc
.end
