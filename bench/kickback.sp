kickback of five clocked slicers on the CTLE output
.include header.spice
.include cells.spice

.param vcm=0.5
.param tck=125p
.param tedge=15p
.param rctle=250

* SUPPLY
vdd vdd 0 {vdd}

* CLOCKS
* Even slicers sample on the rising edge of clk, odd ones on the rising edge of clkb.
vck ck 0 pulse(0 {vdd} 50p {tedge} {tedge} {tck/2-tedge} {tck})
rck ck clk 50
vckb ckb 0 pulse({vdd} 0 50p {tedge} {tedge} {tck/2-tedge} {tck})
rckb ckb clkb 50

* CTLE OUTPUT
* Ideal sources behind 250 ohm per side; the differential level is set by the control section.
vip ip 0 dc {vcm}
vin in 0 dc {vcm}
rip ip inp {rctle}
rin in inn {rctle}

* CODES
* Data slicers at 256 +- 20 (h1 = 40 mV), error slicer at 306 (100 mV)
vhi hi 0 {vdd}
xdac1 0 0 hi 0 hi 0 0 0 hi thp1 thn1 vdd 0 thr_dac
xdac2 0 0 hi hi 0 hi hi hi 0 thp2 thn2 vdd 0 thr_dac
xdac3 0 0 hi 0 hi 0 0 0 hi thp3 thn3 vdd 0 thr_dac
xdac4 0 0 hi hi 0 hi hi hi 0 thp4 thn4 vdd 0 thr_dac
xdac5 0 hi 0 0 hi hi 0 0 hi thp5 thn5 vdd 0 thr_dac

* SLICERS
xs1 inp inn thp1 thn1 clk q1 qb1 vdd 0 slicer
xs2 inp inn thp2 thn2 clk q2 qb2 vdd 0 slicer
xs3 inp inn thp3 thn3 clkb q3 qb3 vdd 0 slicer
xs4 inp inn thp4 thn4 clkb q4 qb4 vdd 0 slicer
xs5 inp inn thp5 thn5 clk q5 qb5 vdd 0 slicer
cq1 q1 0 1f
cqb1 qb1 0 1f
cq2 q2 0 1f
cqb2 qb2 0 1f
cq3 q3 0 1f
cqb3 qb3 0 1f
cq4 q4 0 1f
cqb4 qb4 0 1f
cq5 q5 0 1f
cqb5 qb5 0 1f

* WIRE LOADS
cw1 inp 0 {0.15f*wire}
cw2 inn 0 {0.15f*wire}
cw3 clk 0 {0.15f*wire}
cw4 clkb 0 {0.15f*wire}
cw5 thp1 0 {0.15f*wire}
cw6 thn1 0 {0.15f*wire}
cw7 thp2 0 {0.15f*wire}
cw8 thn2 0 {0.15f*wire}
cw9 thp3 0 {0.15f*wire}
cw10 thn3 0 {0.15f*wire}
cw11 thp4 0 {0.15f*wire}
cw12 thn4 0 {0.15f*wire}
cw13 thp5 0 {0.15f*wire}
cw14 thn5 0 {0.15f*wire}
cw15 q1 0 {0.15f*wire}
cw16 qb1 0 {0.15f*wire}
cw17 q2 0 {0.15f*wire}
cw18 qb2 0 {0.15f*wire}
cw19 q3 0 {0.15f*wire}
cw20 qb3 0 {0.15f*wire}
cw21 q4 0 {0.15f*wire}
cw22 qb4 0 {0.15f*wire}
cw23 q5 0 {0.15f*wire}
cw24 qb5 0 {0.15f*wire}

* Every node gets 1 Gohm to ground. Without it the operating point, started
* from the previous solution after an alter, once left a DAC driver at 50 mV
* with its input low (ff).
.options rshunt=1e9

.control
op
let level = v(ip)
set vcmtext = "$&level"
let level = v(vdd)/2
set halftext = "$&level"
destroy $curplot
let vcmv = $vcmtext
let vhalf = $halftext

* DISTURBANCE
* Each input level runs four clock cycles after 500 ps. kickback_mv is the largest
* differential excursion from the source value around the sampling instants,
* from each vdd/2 crossing of clk and clkb to 4 ps later, which covers the
* aperture delay at every corner, with the input at the threshold of a data
* slicer (+-40 mV) or of the error slicer (100 mV), where it can move a
* decision. At +-150 mV every slicer decides the same way and their kicks add,
* which gives kickback_peak_mv, the largest excursion anywhere in the cycle.
let atsample = 0
let anywhere = 0
let worstcm = 0
let run = 0
foreach vid -0.04 0.04 0.10 -0.15 0.15
  let run = run + 1
  let vp = vcmv + $vid/2
  let vn = vcmv - $vid/2
  alter vip dc = $&vp
  alter vin dc = $&vn
  tran 0.5p 1n
  let ddiff = v(inp) - v(inn) - $vid
  let dcm = (v(inp) + v(inn))/2 - vcmv
  meas tran dmax$&run max ddiff from=500p to=1n
  meas tran dmin$&run min ddiff from=500p to=1n
  meas tran cmax$&run max dcm from=500p to=1n
  meas tran cmin$&run min dcm from=500p to=1n
  let peak = abs(dmax$&run)
  if abs(dmin$&run) gt peak
    let peak = abs(dmin$&run)
  end
  let peakcm = abs(cmax$&run)
  if abs(cmin$&run) gt peakcm
    let peakcm = abs(cmin$&run)
  end
  let sampled = 0
  foreach k 5 6 7 8
    foreach phase clk clkb
      let tsample = 0
      let got = 1
      meas tran t$phase$k$&run when v($phase)=$&vhalf rise=$k
      let tsample = t$phase$k$&run
      let tlate = tsample + 4p
      meas tran dhi$phase$k$&run max ddiff from=$&tsample to=$&tlate
      meas tran dlo$phase$k$&run min ddiff from=$&tsample to=$&tlate
      let got = abs(dhi$phase$k$&run)
      if abs(dlo$phase$k$&run) gt got
        let got = abs(dlo$phase$k$&run)
      end
      if got gt sampled
        let sampled = got
      end
    end
  end
  set peaktext = "$&peak"
  set peakcmtext = "$&peakcm"
  set sampledtext = "$&sampled"
  destroy $curplot
  if run lt 4
    if $sampledtext gt atsample
      let atsample = $sampledtext
    end
  else
    if $peaktext gt anywhere
      let anywhere = $peaktext
    end
  end
  if $peakcmtext gt worstcm
    let worstcm = $peakcmtext
  end
end

* A missing crossing leaves got at 1 V, which no real kick reaches.
if atsample gt 0.5
  echo "kickback: a clock crossing or a sample was missing"
  quit
end
let kick_mv = atsample*1e3
let peak_mv = anywhere*1e3
let kickcm_mv = worstcm*1e3
echo "kickback_mv = $&kick_mv"
echo "kickback_peak_mv = $&peak_mv"
echo "kickback_cm_mv = $&kickcm_mv"
.endc
.end
