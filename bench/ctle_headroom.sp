falrake CTLE tail and pair headroom at the extremes of the input swing, with its bias, input common mode and slicer load

.include header.spice
.include cells.spice
.include levels.spice

* BOOST SETTING
* code_boost comes from boost.spice, which the corner script writes for the configuration's setting.
.include boost.spice
vboost0 boost0 0 {vdd*(code_boost - 2*floor(code_boost/2))}
vboost1 boost1 0 {vdd*floor(code_boost/2)}

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
iref vdd iref 20u

* INPUT AT THE PADS
* The pads sit at vtt plus or minus half the input, as the coupling capacitors charged to the mean of the data hold
* them on a long run; the termination's centre tap then carries no current from the input.
vinput input 0 0
brxp rxp 0 v = v(vtt) + v(input) / 2
brxn rxn 0 v = v(vtt) - v(input) / 2

* TERMINATION, COMMON MODE AND CTLE WITH ITS LOAD
xterm rxp rxn vtt 0 term
xvcm vtt vdd 0 vcm
xbias iref vbn vdd 0 bias
xctle rxp rxn outp outn vbn boost0 boost1 vdd 0 ctle
* Clocks low hold every slicer in precharge; every DAC sits at code 128.
xload outp outn 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd
+ 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd
+ 0 vdd 0 vdd 0 0 0 0 0 0 0 0 vdd 0 ctle_load

* WIRE LOADS
cwire_rxp rxp 0 {0.15f*wire}
cwire_rxn rxn 0 {0.15f*wire}
cwire_vtt vtt 0 {0.15f*wire}
cwire_vbn vbn 0 {0.15f*wire}
cwire_outp outp 0 {0.15f*wire}
cwire_outn outn 0 {0.15f*wire}

* The first Newton pass can settle on a diverged solution at ff; gmin stepping first avoids it.
.options noopiter

.control
set num_threads=1

* A long run through the 14 dB channel reaches about 400 mV differential at the pads from the 800 mVppd launch.
let swing = 0.4

* OPERATING POINTS AT REST AND AT BOTH EXTREMES
* Each line gives the input, the device, its drain-source voltage and the model's saturation voltage (vdssat).
foreach side -1 0 1
  let input = $side * swing
  alter vinput dc=$&input
  op
  let input_mv = 1000 * input
  let tail_p_vds = v(xctle.sp)
  let tail_n_vds = v(xctle.sn)
  let pair_p_vds = v(outn) - v(xctle.sp)
  let pair_n_vds = v(outp) - v(xctle.sn)
  echo "headroom $&input_mv tail_p $&tail_p_vds $&@n.xctle.ntail_p[vdssat]"
  echo "headroom $&input_mv tail_n $&tail_n_vds $&@n.xctle.ntail_n[vdssat]"
  echo "headroom $&input_mv pair_p $&pair_p_vds $&@n.xctle.npair_p[vdssat]"
  echo "headroom $&input_mv pair_n $&pair_n_vds $&@n.xctle.npair_n[vdssat]"
  let vtt_mv = 1000 * v(vtt)
  echo "headroom_vtt $&input_mv $&vtt_mv"
end
.endc
.end
