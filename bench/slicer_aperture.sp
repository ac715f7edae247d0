slicer effective sampling instant after the clk pin edge
* Method: a 20 mV differential step, 15 ps at the source and 250 ohm per side,
* reaches the slicer near its first clock edge. The step time is bisected until
* the decision flips between the old and the new level. At that point the input
* at the pin crosses zero at the effective sampling instant, which is reported
* as the delay from the clk pin crossing vdd/2 to that zero crossing. A rising
* and a falling step are both bisected and their mean is reported, so that any
* residual offset cancels.
.include header.spice
.include cells.spice

.param vcm=0.5
.param vstep=20m
.param tedge=15p
.param rctle=250
.param tstep=100p
.param polarity=1

* SUPPLY AND CLOCK
* One rising edge from 50 ohm with a 15 ps edge, source start at 100 ps
vdd vdd 0 {vdd}
vck ck 0 pwl(0 0 100p 0 {100p+tedge} {vdd})
rck ck clk 50

* INPUT STEP
vip ip 0 pwl(0 {vcm-polarity*vstep/4} {tstep} {vcm-polarity*vstep/4} {tstep+tedge} {vcm+polarity*vstep/4})
vin in 0 pwl(0 {vcm+polarity*vstep/4} {tstep} {vcm+polarity*vstep/4} {tstep+tedge} {vcm-polarity*vstep/4})
rip ip inp {rctle}
rin in inn {rctle}

* CODE 256 AND SLICER
vhi hi 0 {vdd}
xdac 0 0 0 0 0 0 0 0 hi thp thn vdd 0 thr_dac
xs inp inn thp thn clk q qb vdd 0 slicer
cq q 0 1f
cqb qb 0 1f

* WIRE LOADS
cw1 inp 0 {0.15f*wire}
cw2 inn 0 {0.15f*wire}
cw3 clk 0 {0.15f*wire}
cw4 thp 0 {0.15f*wire}
cw5 thn 0 {0.15f*wire}
cw6 q 0 {0.15f*wire}
cw7 qb 0 {0.15f*wire}

.control
let sum = 0
let failed = 0
let run = 0
foreach sign 1 -1
  alterparam polarity = $sign
  let run = run + 1

* BISECTION OF THE STEP TIME
* early: the decision follows the new level; late: it keeps the old one
  let early = 40p
  let late = 170p
  let iter = 0
  while iter < 14
    let mid = (early + late)/2
    alterparam tstep = $&mid
    reset
    tran 0.2p 175p
    let qv = v(q)
    let qend = qv[length(qv)-1]
    let newer = qend gt v(vdd)[0]/2
    set qs = "$&newer"
    destroy $curplot
    if $qs = 1
      if $sign > 0
        let early = mid
      else
        let late = mid
      end
    else
      if $sign > 0
        let late = mid
      else
        let early = mid
      end
    end
    let iter = iter + 1
  end

* INSTANT AT THE FLIP
* A flip pinned to either end of the bracket means that there was nothing to bisect.
  let mid = (early + late)/2
  if mid < 41p
    let failed = 1
  end
  if mid > 169p
    let failed = 1
  end
  alterparam tstep = $&mid
  reset
  tran 0.2p 175p
  let vhalf = v(vdd)[0]/2
  let tclk = -1
  let tzero = -1
  meas tran tclk$&run when v(clk)=$&vhalf rise=1
  let tclk = tclk$&run
  meas tran tzero$&run when v(inp)=v(inn) cross=1
  let tzero = tzero$&run
  if tclk < 0
    let failed = 1
  end
  if tzero < 0
    let failed = 1
  end
  let sum = sum + tzero - tclk
  destroy $curplot
end

if failed = 0
  let aperture_ps = sum/2*1e12
  echo "slicer_aperture_ps = $&aperture_ps"
else
  echo "slicer_aperture: the decision did not flip inside the bracket"
end
.endc
.end
