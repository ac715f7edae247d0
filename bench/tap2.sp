falrake tap 2: step, range, settling and selection load at the slicer input, with the lane's CTLE and slicer load

.include header.spice
.include cells.spice
.include levels.spice

* BOOST SETTING
* code_boost comes from boost.spice, which the corner script writes for the configuration's setting.
.include boost.spice
vboost0 boost0 0 {vdd*(code_boost - 2*floor(code_boost/2))}
vboost1 boost1 0 {vdd*floor(code_boost/2)}
.include stimulus.spice

vsupply vdd 0 {vdd}
vsupply_cm vdd_cm 0 {vdd}
iref vdd iref 20u

* QUIET FRONT END
xterm rxp rxn vtt 0 term
xvcm vtt vdd_cm 0 vcm
xbias iref vbn vdd 0 bias
xctle rxp rxn outp outn vbn boost0 boost1 vdd 0 ctle

* CLOCKS
vckp ckp_source 0 pulse(0 {vdd} {clock_delay} 15p 15p 47.5p 125p)
vckn ckn_source 0 pulse(0 {vdd} {clock_delay + 62.5p} 15p 15p 47.5p 125p)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xckbuf ckp ckn cke cko ckd vdd 0 ckbuf
cdivider_cells ckd 0 0.3f

* RETIMED DECISIONS
* Each phase's decision changes decision_delay after its own slicer clock edge. A matched lossless line delays a
* copy of cke (cko), and the decision takes its next value on the delayed rise, with that edge's shape. Per phase,
* one pattern source from stimulus.spice holds the value before that rise and one the value after it, in logic
* levels, and each changes only while the delayed clock is steady. The lines take rel=10, as the channel's does;
* with the default they added 18 % to the run's time points. The decisions reach the tap through 0 V senses, whose
* charge gives the selection's load; their wires are the lane's and stay out of that charge.
ecke_copy cke_copy 0 cke 0 2
rcke_copy cke_copy cke_line 50
tcke_delay cke_line 0 cke_late 0 z0=50 td={decision_delay} rel=10
rcke_late cke_late 0 50
ecko_copy cko_copy 0 cko 0 2
rcko_copy cko_copy cko_line 50
tcko_delay cko_line 0 cko_late 0 z0=50 td={decision_delay} rel=10
rcko_late cko_late 0 50
bde de_source 0 v={vdd*(v(even_held) + (v(even_next) - v(even_held))*max(0, min(1, v(cke_late)/vdd)))}
bdeb deb_source 0 v={vdd - v(de_source)}
bdo do_source 0 v={vdd*(v(odd_held) + (v(odd_next) - v(odd_held))*max(0, min(1, v(cko_late)/vdd)))}
bdob dob_source 0 v={vdd - v(do_source)}
vsense_de de_source de 0
vsense_deb deb_source deb 0
vsense_do do_source do 0
vsense_dob dob_source dob 0

* TAP-2 CODE
* sign and magnitude from code_sign and code_magnitude in stimulus.spice
vt0 t0 0 {vdd*(floor(code_magnitude/1) - 2*floor(code_magnitude/2))}
vt1 t1 0 {vdd*(floor(code_magnitude/2) - 2*floor(code_magnitude/4))}
vt2 t2 0 {vdd*(floor(code_magnitude/4) - 2*floor(code_magnitude/8))}
vt3 t3 0 {vdd*(floor(code_magnitude/8) - 2*floor(code_magnitude/16))}
vt4 t4 0 {vdd*(floor(code_magnitude/16) - 2*floor(code_magnitude/32))}
vt5 t5 0 {vdd*(floor(code_magnitude/32) - 2*floor(code_magnitude/64))}
vtsign tsign 0 {vdd*code_sign}

* SLICERS AND TAP 2 ON THE CTLE OUTPUT
* Data slicers at codes 178 and 78 and the error slicer at 178, about 100 mV from the common mode, so that no
* decision follows the tap's own swing and the slicers' kick repeats from clock to clock.
xload outp outn cke cko 0 vdd 0 0 vdd vdd 0 vdd 0 vdd vdd vdd 0 0 vdd 0
+ 0 vdd 0 0 vdd vdd 0 vdd 0 vdd vdd vdd 0 0 vdd 0 0 vdd 0 0 vdd vdd 0 vdd
+ de deb do dob t0 t1 t2 t3 t4 t5 tsign vbn vdd 0 ctle_load

* WIRE LOADS
cwire_vtt vtt 0 {0.15f*wire}
cwire_vbn vbn 0 {0.15f*wire}
cwire_outp outp 0 {0.15f*wire}
cwire_outn outn 0 {0.15f*wire}
cwire_cke cke 0 {0.15f*wire}
cwire_cko cko 0 {0.15f*wire}

.options rshunt=1e12
.tran 0.25p {stop_time} 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata tap2.txt v(outp) v(outn) v(ckp) v(ckn) v(cke) v(cko) v(de) v(do) i(vsupply) i(vsense_de)
.endc
.end
