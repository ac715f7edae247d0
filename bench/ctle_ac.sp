falrake CTLE small-signal response with its bias, input common mode and slicer load

.include header.spice
.include cells.spice
.include levels.spice

* BOOST SETTING
* code_boost comes from boost.spice, which the corner script writes for the configuration's setting.
.include boost.spice
vboost0 boost0 0 {vdd*(code_boost - 2*floor(code_boost/2))}
vboost1 boost1 0 {vdd*floor(code_boost/2)}

* SUPPLIES AND REFERENCE
* vcm runs from its own source so that the CTLE current excludes the divider.
vsupply vdd 0 {vdd}
vsupply_cm vdd_cm 0 {vdd}
iref vdd iref 20u

* TRANSMITTER
vtxp txp 0 dc 0 ac 0.5
vtxn txn 0 dc 0 ac 0.5 180
rtxp txp txp_out 50
rtxn txn txn_out 50
ccouplep txp_out rxp 100n
ccouplen txn_out rxn 100n

* TERMINATION AND COMMON MODE
* The input common mode comes from vcm rather than a fixed 0.45 V so that it follows the supply as in the lane.
xterm rxp rxn vtt 0 term
xvcm vtt vdd_cm 0 vcm

* TAP-2 CODE
* Code 0 unless stimulus.spice gives another. The tap's decisions are held low, so its pair steers the whole tail
* current to one side and the common-mode loop takes it from the CTLE's tails as in the lane.
.param code_magnitude=0 code_sign=0
.include stimulus.spice
vt0 t0 0 {vdd*(floor(code_magnitude/1) - 2*floor(code_magnitude/2))}
vt1 t1 0 {vdd*(floor(code_magnitude/2) - 2*floor(code_magnitude/4))}
vt2 t2 0 {vdd*(floor(code_magnitude/4) - 2*floor(code_magnitude/8))}
vt3 t3 0 {vdd*(floor(code_magnitude/8) - 2*floor(code_magnitude/16))}
vt4 t4 0 {vdd*(floor(code_magnitude/16) - 2*floor(code_magnitude/32))}
vt5 t5 0 {vdd*(floor(code_magnitude/32) - 2*floor(code_magnitude/64))}
vtsign tsign 0 {vdd*code_sign}

* CTLE WITH ITS BIAS AND LOAD
xbias iref vbn vdd 0 bias
xctle rxp rxn outp outn vbn boost0 boost1 vdd 0 ctle
* Clocks low hold every slicer in precharge; every DAC sits at code 128.
xload outp outn 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd
+ 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd
+ 0 vdd 0 vdd t0 t1 t2 t3 t4 t5 tsign vbn vdd 0 ctle_load

* WIRE LOADS
cwire_rxp rxp 0 {0.15f*wire}
cwire_rxn rxn 0 {0.15f*wire}
cwire_vtt vtt 0 {0.15f*wire}
cwire_vbn vbn 0 {0.15f*wire}
cwire_outp outp 0 {0.15f*wire}
cwire_outn outn 0 {0.15f*wire}

* SLICER INPUT PROBES
* Ideal probes of one data slicer's two input pairs, read by the noise analysis only.
eslicer_data slicer_data 0 xload.xsep.inp_gate xload.xsep.inn_gate 1
eslicer_threshold slicer_threshold 0 xload.xsep.thp_gate xload.xsep.thn_gate 1

* The first Newton pass can settle on a diverged solution at ff; gmin stepping first avoids it.
.options noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* OPERATING POINT
op
let current_ua = -i(vsupply) * 1e6
let vocm_mv = 500 * (v(outp) + v(outn))
set current_ua = "$&current_ua"
set vocm_mv = "$&vocm_mv"

* RESPONSE FROM THE CTLE PINS
ac dec 100 10meg 40g
let gain = (v(outp) - v(outn)) / (v(rxp) - v(rxn))
let gain_db = db(gain)
meas ac gain_low find gain_db at=10meg
meas ac gain_8g find gain_db at=8g
let boost_db = gain_8g - gain_low
let peak_db = vecmax(gain_db)
let at_peak = gain_db ge peak_db
let peak_ghz = vecmax(at_peak * real(frequency)) / 1e9

let gain_real = real(gain)
let gain_imag = imag(gain)
wrdata ctle_ac.txt gain_real gain_imag

echo "ctle_dc_db = $&gain_low"
echo "ctle_boost_db = $&boost_db"
echo "ctle_peak_ghz = $&peak_ghz"
echo "ctle_current_ua = $current_ua"
echo "ctle_vocm_mv = $vocm_mv"
echo "ctle_gain_8g_db = $&gain_8g"

* NOISE
* The input source vtxp bears on inoise only. The band ends at 40 GHz because the slicer's aperture (about 12.8 ps
* at tt) integrates like a window of that length, whose noise bandwidth 1/(2T) is about 39 GHz.
noise v(outp, outn) vtxp dec 100 10meg 40g
let noise_out_mv = 1e3 * onoise_total
echo "ctle_noise_out_mv = $&noise_out_mv"

* The slicer's gate resistors add most of the noise at its input pairs and little at the CTLE output.
noise v(slicer_data, slicer_threshold) vtxp dec 100 10meg 40g
let noise_in_mv = 1e3 * onoise_total
echo "slicer_noise_in_mv = $&noise_in_mv"
.endc
.end
