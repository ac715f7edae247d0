falrake tap 2: step, range, settling and selection load at the slicer input, with the lane's CTLE and slicer load

.include header.spice
.include cells.spice
.include levels.spice
.include stimulus.spice

vsupply vdd 0 {vdd}
vsupply_cm vdd_cm 0 {vdd}
iref vdd iref 20u

* QUIET FRONT END
xterm rxp rxn vtt 0 term
xvcm vtt vdd_cm 0 vcm
xbias iref vbn vdd 0 bias
xctle rxp rxn outp outn vbn vdd 0 ctle

* CLOCKS
vckp ckp_source 0 pulse(0 {vdd} {clock_delay} 15p 15p 47.5p 125p)
vckn ckn_source 0 pulse(0 {vdd} {clock_delay + 62.5p} 15p 15p 47.5p 125p)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xckbuf ckp ckn cke cko ckd vdd 0 ckbuf
cdivider_cells ckd 0 0.3f

* RETIMED DECISIONS
* de and do come from sources in stimulus.spice through 0 V senses, whose charge gives the selection's load. Their
* wires are the lane's and stay out of that charge.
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
wrdata tap2.txt v(outp) v(outn) v(ckp) v(ckn) v(cke) v(cko) i(vsupply) i(vsense_de)
.endc
.end
