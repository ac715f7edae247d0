falrake front end operating point and calibration short

.include header.spice
.include cells.spice
.include levels.spice

* BOOST SETTING
* code_boost comes from boost.spice, which the corner script writes for the configuration's setting.
.include boost.spice
vboost0 boost0 0 {vdd*(code_boost - 2*floor(code_boost/2))}
vboost1 boost1 0 {vdd*floor(code_boost/2)}

* SUPPLY, REFERENCE AND CONTROL
vsupply vdd 0 {vdd}
iref vdd iref 20u
vcal cal_source 0 0
rcal cal_source cal_en 50

* TRANSMITTER AT REST
vtxp txp 0 0
vtxn txn 0 0
rtxp txp txp_out 50
rtxn txn txn_out 50
ccouplep txp_out rxp 100n
ccouplen txn_out rxn 100n

* DIFFERENTIAL TEST CURRENT
* It is zero for the operating point and is raised to 10 uA to measure the resistance between the pads.
itest rxn rxp 0

* FRONT END AND SLICER LOAD
xfront rxp rxn outp outn iref cal_en boost0 boost1 vbn vdd 0 front_end
* Clocks low hold every slicer in precharge; every DAC sits at code 128.
xload outp outn 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd
+ 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd
+ 0 vdd 0 vdd 0 0 0 0 0 0 0 0 vdd 0 ctle_load

* OFF CAPACITANCE OF A SEPARATE SHORT
* Both sides sit at 0.45 V with the gate low, and one side carries the AC probe.
vside_a side_a 0 dc 0.45 ac 1
vside_b side_b 0 dc 0.45
xcal_probe side_a side_b 0 vdd 0 cal_short

* WIRE LOADS
cwire_rxp rxp 0 {0.15f*wire}
cwire_rxn rxn 0 {0.15f*wire}
cwire_outp outp 0 {0.15f*wire}
cwire_outn outn 0 {0.15f*wire}
cwire_cal cal_en 0 {0.15f*wire}

* The first Newton pass can settle on a diverged solution at ff; gmin stepping first avoids it.
.options noopiter

.control
set num_threads=1

* OPERATING POINT, SHORT OFF
op
let vtt_mv = v(xfront.vtt) * 1000
let vocm_mv = 500 * (v(outp) + v(outn))
let current_ua = -i(vsupply) * 1e6
set supply = "$&v(vdd)"
echo "vtt_mv = $&vtt_mv"
echo "vocm_mv = $&vocm_mv"
echo "front_end_current_ua = $&current_ua"

* PAD-TO-PAD RESISTANCE, SHORT OFF AND ON
alter itest dc=10u
op
let r_off = (v(rxp) - v(rxn)) / 10u
set r_off = "$&r_off"
alter vcal dc=$supply
op
let r_on = (v(rxp) - v(rxn)) / 10u
let cal_short_ohm = 1 / (1 / r_on - 1 / $r_off)
echo "cal_short_ohm = $&cal_short_ohm"

* OFF CAPACITANCE
ac lin 1 1g 1g
let cal_short_off_ff = -imag(i(vside_a)) / (2 * pi * 1e9) * 1e15
echo "cal_short_off_ff = $&cal_short_off_ff"
.endc
.end
