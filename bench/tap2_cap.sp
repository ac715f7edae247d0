falrake tap 2: capacitance that the pair adds to each CTLE output, at code 0 and code 63

.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref vbn vdd 0 bias

* CTLE OUTPUTS AT THEIR COMMON MODE
* outp carries a 1 V ac source; outn is held at the same level, so the pair's drain on outp is read alone.
.param vcm={0.817*vdd}
.param code=0
voutp outp 0 dc {vcm} ac 1
voutn outn 0 {vcm}
vcode m 0 {vdd*code}

* TAP 2
* The decisions select de on outp's device, so that device conducts at code 63.
xtap2 vdd 0 vdd 0 0 vdd m m m m m m 0 vbn outp outn vdd 0 tap2

.control
set num_threads=1
foreach full 0 1
  alterparam code = $full
  reset
  ac lin 1 8g 8g
  let farad = imag(-i(voutp))/(2*pi*8g)
  let ff = real(farad)*1e15
  if $full = 0
    echo "tap2_output_cap_ff = $&ff"
  else
    echo "tap2_output_cap_full_ff = $&ff"
  end
end
.endc
.end
