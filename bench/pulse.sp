falrake single-bit response at the slicer inputs

.include header.spice
.include cells.spice
.include levels.spice
.include stimulus.spice

vsupply vdd 0 {vdd}
iref vdd iref 20u

* TRANSMITTER AND CHANNEL
rtxp txp txp_out 50
rtxn txn txn_out 50
ccouplep txp_out chp 100n
ccouplen txn_out chn 100n
xchannelp chp rxp channel
xchanneln chn rxn channel

* FRONT END AND ITS SLICER LOAD
xfront rxp rxn outp outn iref 0 vdd 0 front_end
xload outp outn vdd 0 ctle_load
cwire_outp outp 0 {0.15f*wire}
cwire_outn outn 0 {0.15f*wire}

* Without a shunt the operating point of the latched lane fails in every stepping mode; 1e12 ohm on each
* node draws under a picoampere.
.options rshunt=1e12
.tran 0.5p {stop_time} 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata pulse.txt v(outp) v(outn)
.endc
.end
