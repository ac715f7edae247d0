falrake lane: PRBS7 through pads, channel and supply tone at one corner

.include header.spice
.include cells.spice
.include levels.spice

* BOOST SETTING
* code_boost comes from boost.spice, which the corner script writes for the configuration's setting.
.include boost.spice
vboost0 boost0 0 {vdd*(code_boost - 2*floor(code_boost/2))}
vboost1 boost1 0 {vdd*floor(code_boost/2)}
.include stimulus.spice
.include lane_start.sp

* PACKAGE AND SUPPLY TONE
* The tone source starts at its sinusoidal steady state: phase and the decap's initial voltage come from
* stimulus.spice, so that the package inductor carries its steady current at time zero.
vsupply supply 0 dc {vdd} sin({vdd} {tone_amp} {tone_freq} 0 0 {tone_phase})
rpackage supply package 0.5
lpackage package package_l 1n
vsense package_l vdie 0
.ic v(vdie)={vdie_start}

* TRANSMITTER AND CHANNEL
rtxp txp txp_out 50
rtxn txn txn_out 50
ccouplep txp_out chp 100n
ccouplen txn_out chn 100n
xchannelp chp rxp channel flight={flight}
xchanneln chn rxn channel flight={flight}

* CLOCKS, RESET AND REFERENCE
vckp ckp_source 0 pulse(0 {vdd} {clock_delay} 15p 15p 47.5p 125p)
* ckn stays low until its first rising edge, so every slicer starts in precharge. With the odd slicers
* evaluating at time zero the operating point has no solution that ngspice can find.
vckn ckn_source 0 pulse(0 {vdd} {clock_delay + 62.5p} 15p 15p 47.5p 125p)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
vreset reset_source 0 pwl(0 {vdd} {reset_end} {vdd} {reset_end + 20p} 0)
rreset reset_source div_rst 50
iref vdie iref 20u

* LOGIC LEVELS
* The codes are static outputs of the logic, which has its own supply.
vlogic logic 0 {vdd}

* RECEIVER
xlane rxp rxn ckp ckn div_rst iref 0 force_even force_odd value_even value_odd
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 em0 em1 em2 em3 em4 em5 em6 em7
+ op0 op1 op2 op3 op4 op5 op6 op7 om0 om1 om2 om3 om4 om5 om6 om7
+ err0 err1 err2 err3 err4 err5 err6 err7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 boost0 boost1
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 ck1g vdie 0 lane

* LOGIC INPUT LOADS
cd0 d0 0 1f
cd1 d1 0 1f
cd2 d2 0 1f
cd3 d3 0 1f
cd4 d4 0 1f
cd5 d5 0 1f
cd6 d6 0 1f
cd7 d7 0 1f
ce0 e0 0 1f
ce1 e1 0 1f
ce2 e2 0 1f
ce3 e3 0 1f
cck1g ck1g 0 1f

* The deserialiser's clocked keepers hold balanced states at the operating point, where gmin stepping fails.
* lane_start.sp gives them starting guesses and a shunt on every node lets source stepping settle them;
* 1e10 ohm draws under 0.1 nA a node. At ff the package's 0.5 ohm stopped source stepping with 1e9 ohm.
* gminsteps=-1 and noopiter go straight to source stepping, which takes 3 to 10 CPU-s where the failing gmin
* ramps first took 80 s, for the same operating point.
* Gear integration: with the trapezoidal rule the step stayed near 20 fs from the start of one ss run, which took
* 1447 CPU-s against 671 s with gear for the same figures.
.options rshunt=1e10 noopiter gminsteps=-1 method=gear
.tran 0.5p {stop_time} 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(e0) v(e1) v(e2) v(e3) v(ck1g) v(xlane.outp) v(xlane.outn) v(rxp) v(rxn) v(vdie) i(vsense) v(ckp) v(xlane.cke) v(xlane.cko) v(xlane.de) v(xlane.do)
run
wrdata lane.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(e0) v(e1) v(e2) v(e3) v(ck1g) v(xlane.outp) v(xlane.outn) v(rxp) v(rxn) v(vdie) i(vsense) v(ckp) v(xlane.cke) v(xlane.cko) v(xlane.de) v(xlane.do)
.endc
.end
