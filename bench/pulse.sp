falrake single-bit response at the slicer inputs, with the slicers clocked or held

.include header.spice
.include cells.spice
.include levels.spice

* BOOST SETTING
* code_boost comes from boost.spice, which the corner script writes for the configuration's setting.
.include boost.spice
vboost0 boost0 0 {vdd*(code_boost - 2*floor(code_boost/2))}
vboost1 boost1 0 {vdd*floor(code_boost/2)}
.include stimulus.spice

.param clocked=1
vsupply vdd 0 {vdd}
vlogic logic 0 {vdd}
iref vdd iref 20u

* TRANSMITTER AND CHANNEL
rtxp txp txp_out 50
rtxn txn txn_out 50
ccouplep txp_out chp 100n
ccouplen txn_out chn 100n
xchannelp chp rxp channel flight={flight}
xchanneln chn rxn channel flight={flight}

* CLOCKS
* As in the lane, from 50 ohm with 15 ps edges through the lane's clock buffer. With clocked=0 both pins stay
* low and every slicer is held in precharge.
vckp ckp_source 0 pulse(0 {vdd*clocked} {clock_delay} 15p 15p 47.5p 125p)
vckn ckn_source 0 pulse(0 {vdd*clocked} {clock_delay + 62.5p} 15p 15p 47.5p 125p)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xckbuf ckp ckn cke cko ckd vdd 0 ckbuf
* Stands for the first divider and the reset synchroniser on ckd
cdivider_cells ckd 0 0.3f

* FRONT END, ITS SLICERS AND TAP 2
* Tap 2 takes its code from stimulus.spice with both decisions held low, so its term is a constant that the run with
* the bit and the quiet run share.
xfront rxp rxn outp outn iref 0 boost0 boost1 vbn vdd 0 front_end
xload outp outn cke cko ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 em0 em1 em2 em3 em4 em5 em6 em7
+ op0 op1 op2 op3 op4 op5 op6 op7 om0 om1 om2 om3 om4 om5 om6 om7 err0 err1 err2 err3 err4 err5 err6 err7
+ 0 vdd 0 vdd tap0 tap1 tap2 tap3 tap4 tap5 tap6 vbn vdd 0 ctle_load

* WIRE LOADS
cwire_outp outp 0 {0.15f*wire}
cwire_outn outn 0 {0.15f*wire}
cwire_cke cke 0 {0.15f*wire}
cwire_cko cko 0 {0.15f*wire}

.options rshunt=1e12
.tran 0.5p {stop_time} 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata pulse.txt v(outp) v(outn) v(ckp)
.endc
.end
