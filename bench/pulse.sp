falrake single-bit response at the slicer inputs, clocks held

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

* RECEIVER WITH ITS CLOCKS STOPPED IN PRECHARGE
rckp ckp 0 50
rckn ckn 0 50
rreset div_rst vdd 50
xlane rxp rxn ckp ckn div_rst iref 0 0 0 0 0
+ 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd
+ 0 0 0 0 0 0 0 0 vdd
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 ck1g vdd 0 lane

.tran 0.5p {stop_time} 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata pulse.txt v(xlane.outp) v(xlane.outn)
.endc
.end
