falrake tap 2: term at the CTLE output against the code, from operating points with the clocks and decisions held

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

* HELD CLOCKS AND DECISIONS
* cke low and cko high pass the even phase's decision de to the pair, as around an even sampling instant. The terms
* lie within a tenth of a step of tap2.sp's window means at codes 8 and 63 at every corner, so no transient is run
* (doc/notes/tap2_transfer.md).
vcke cke 0 0
vcko cko 0 {vdd}
vde de 0 0
vdeb deb 0 {vdd}
vdo do 0 0
vdob dob 0 {vdd}

* TAP-2 CODE
* set by the loop below from the signed codes of tap2_codes in stimulus.spice
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vtsign tsign 0 0

* TAP 2 ON THE CTLE OUTPUT
* The slicers and DACs of ctle_load draw no current from the CTLE output at DC, so the pair stands there alone. With
* them in, the terms agreed to six figures and each operating point took seven times as long.
xtap2 de deb do dob cke cko t0 t1 t2 t3 t4 t5 tsign vbn outp outn vdd 0 tap2

* Each operating point goes straight to gmin stepping, since Newton from the start failed at every code and cost
* a third of the run.
.options rshunt=1e12 noopiter
.csparam supply={vdd}

.control
set num_threads=1
option numdgt=7

* LEVELS AT EACH CODE
* Every op makes a new plot, so the levels carry over as variables. A selected 1 subtracts the term at a positive
* code, so half the output's fall as de rises is the term.
foreach code $tap2_codes
  let magnitude = abs($code)
  let high = $&supply * ($code lt 0)
  alter vtsign dc = $&high
  foreach bit 0 1 2 3 4 5
    let high = $&supply * (floor(magnitude / 2 ^ $bit) - 2 * floor(magnitude / 2 ^ ($bit + 1)))
    alter vt$bit dc = $&high
  end
  alter vde dc = 0
  alter vdeb dc = $&supply
  op
  set low_decision = "$&v(outp)"
  set low_decision_n = "$&v(outn)"
  alter vde dc = $&supply
  alter vdeb dc = 0
  op
  let term_mv = 500 * ($low_decision - $low_decision_n - v(outp) + v(outn))
  echo "tap2_term $code $&term_mv"
end
.endc
.end
