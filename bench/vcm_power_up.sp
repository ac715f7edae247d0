falrake input common mode at power-up with discharged coupling capacitors

.include header.spice
.include cells.spice
.include levels.spice

* BOOST SETTING
* code_boost comes from boost.spice, which the corner script writes for the configuration's setting.
.include boost.spice
vboost0 boost0 0 {vdd*(code_boost - 2*floor(code_boost/2))}
vboost1 boost1 0 {vdd*floor(code_boost/2)}

.param ramp=1u
.param stop=16m

* SUPPLY RAMP AND REFERENCE
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd iref 20u

* TRANSMITTER AT REST
* The coupling capacitors start discharged because the supply starts at zero.
vtxp txp 0 0
vtxn txn 0 0
rtxp txp txp_out 50
rtxn txn txn_out 50
ccouplep txp_out rxp 100n
ccouplen txn_out rxn 100n

* FRONT END, CALIBRATION SHORT OFF
xfront rxp rxn outp outn iref 0 boost0 boost1 vbn vdd 0 front_end

* WIRE LOADS
cwire_rxp rxp 0 {0.15f*wire}
cwire_rxn rxn 0 {0.15f*wire}
cwire_outp outp 0 {0.15f*wire}
cwire_outn outn 0 {0.15f*wire}

.tran 1u {stop} 0 5u

.control
set num_threads=1
run
meas tran vtt_final find v(xfront.vtt) at=16m
let settled_level = vtt_final - 1m
meas tran vtt_settle when v(xfront.vtt)=settled_level rise=1
let vcm_settle_ms = vtt_settle * 1e3
let vcm_final_mv = vtt_final * 1e3
print vcm_settle_ms vcm_final_mv
.endc
.end
