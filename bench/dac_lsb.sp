threshold DAC referred to the slicer input: LSB, INL, monotonicity and settling
.include header.spice
.include cells.spice

.include stimulus.spice
.param tck=125p
.param tedge=15p
.param rctle=180

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* CLOCK
* 8 GHz from 50 ohm with 15 ps edges, first rise at tclk0
.param tclk0=50p
vck ck 0 pulse(0 {vdd} {tclk0} {tedge} {tedge} {tck/2-tedge} {tck})
rck ck clk 50

* INPUT
* vdiff is set by the control section; rctle stands in for the CTLE output resistance.
.param vdiff=0
vip ip 0 dc {vcm+vdiff/2}
vin in 0 dc {vcm-vdiff/2}
rip ip inp {rctle}
rin in inn {rctle}

* CODE
* Bits are ideal CMOS levels: b before tstep, a from tstep to tback, b again after.
.param tstep=1 tback=2
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=1
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=1
vc0 c0 0 pwl(0 {b0*vdd} {tstep} {b0*vdd} {tstep+20p} {a0*vdd} {tback} {a0*vdd} {tback+20p} {b0*vdd})
vc1 c1 0 pwl(0 {b1*vdd} {tstep} {b1*vdd} {tstep+20p} {a1*vdd} {tback} {a1*vdd} {tback+20p} {b1*vdd})
vc2 c2 0 pwl(0 {b2*vdd} {tstep} {b2*vdd} {tstep+20p} {a2*vdd} {tback} {a2*vdd} {tback+20p} {b2*vdd})
vc3 c3 0 pwl(0 {b3*vdd} {tstep} {b3*vdd} {tstep+20p} {a3*vdd} {tback} {a3*vdd} {tback+20p} {b3*vdd})
vc4 c4 0 pwl(0 {b4*vdd} {tstep} {b4*vdd} {tstep+20p} {a4*vdd} {tback} {a4*vdd} {tback+20p} {b4*vdd})
vc5 c5 0 pwl(0 {b5*vdd} {tstep} {b5*vdd} {tstep+20p} {a5*vdd} {tback} {a5*vdd} {tback+20p} {b5*vdd})
vc6 c6 0 pwl(0 {b6*vdd} {tstep} {b6*vdd} {tstep+20p} {a6*vdd} {tback} {a6*vdd} {tback+20p} {b6*vdd})
vc7 c7 0 pwl(0 {b7*vdd} {tstep} {b7*vdd} {tstep+20p} {a7*vdd} {tback} {a7*vdd} {tback+20p} {b7*vdd})

.options rshunt=1e12

* STARTING GUESSES
* Newton does not converge from ngspice's cold guess here and falls back to gmin stepping, where an overshooting
* step drove the gate tunnelling of xs's input pair out of range and left the matrix singular. These guesses put
* the slicer in precharge and each DAC bit at its code, so that Newton converges alone. The output latch gets no
* guess: a latch started low moved the thresholds of codes beyond the fit by one bisection step.
.nodeset v(xs.om)={vdd} v(xs.op)={vdd} v(xs.omb)=0 v(xs.opb)=0 v(xs.tail)={vcm}
.nodeset v(xdac.bit0_n)={vdd*(1-b0)} v(xdac.bit0_p)={vdd*b0}
.nodeset v(xdac.bit1_n)={vdd*(1-b1)} v(xdac.bit1_p)={vdd*b1}
.nodeset v(xdac.bit2_n)={vdd*(1-b2)} v(xdac.bit2_p)={vdd*b2}
.nodeset v(xdac.bit3_n)={vdd*(1-b3)} v(xdac.bit3_p)={vdd*b3}
.nodeset v(xdac.bit4_n)={vdd*(1-b4)} v(xdac.bit4_p)={vdd*b4}
.nodeset v(xdac.bit5_n)={vdd*(1-b5)} v(xdac.bit5_p)={vdd*b5}
.nodeset v(xdac.bit6_n)={vdd*(1-b6)} v(xdac.bit6_p)={vdd*b6}
.nodeset v(xdac.bit7_n)={vdd*(1-b7)} v(xdac.bit7_p)={vdd*b7}

* DAC AND SLICER
xdac c0 c1 c2 c3 c4 c5 c6 c7 thp thn vddd 0 thr_dac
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
* Levels are carried through strings because every plot is destroyed after use.
op
let level = v(vdd)
set vddtext = "$&level"
let level = v(full)
set fulltext = "$&level"
destroy $curplot
let fullmode = $fulltext
let vddv = $vddtext
let vhalf = vddv/2

* fullmode 0 runs the static transfer, 1 adds the settling run and 2 runs the settling alone, so that the
* blocks bench can run the two side by side.
if fullmode lt 1.5
  * STATIC TRANSFER
  * The first nine codes span +-100 LSB for the line fit; the rest add the ends of
  * the range and the major carries. Each threshold is bisected with one decision
  * a run, read 45 ps after the first clock edge. Every run starts cold with
  * alterparam and reset. refs holds thp-thn of each code at its operating point,
  * for the ladder check.
  * The first two codes are bisected over +-0.4 V in 13 runs. Later codes start
  * from +-8 mV around the line through the thresholds found so far against refs,
  * 8 runs to 0.0625 mV, and go back to +-0.4 V if the search ends at an edge of
  * that window. A threshold pinned at +-0.4 V stays out of the line.
  compose codes values 28 53 78 103 128 153 178 203 228 0 32 63 64 96 127 191 192 224 255
  let ncodes = length(codes)
  let thr = codes*0
  let refs = codes*0
  let failed = 0
  let retries = 0
  let nline = 0
  let lx = 0
  let ly = 0
  let lxx = 0
  let lxy = 0
  let i = 0
  while i < ncodes
    let code = codes[i]
    foreach b 0 1 2 3 4 5 6 7
      let bit = floor(code/2^$b) - 2*floor(code/2^($b+1))
      alterparam b$b = $&bit
    end
    alterparam vdiff = 0
    reset
    op
    let level = v(thp) - v(thn)
    set reftext = "$&level"
    destroy $curplot
    let refs[i] = $reftext
    let low = -0.4
    let high = 0.4
    let runs = 13
    if nline gt 1
      let lslope = (nline*lxy - lx*ly)/(nline*lxx - lx*lx)
      let predicted = (ly - lslope*lx)/nline + lslope*refs[i]
      let low = predicted - 8m
      let high = predicted + 8m
      let runs = 8
    end
    let searching = 1
    while searching gt 0
      let wlow = low
      let whigh = high
      let iter = 0
      while iter < runs
        let mid = (low + high)/2
        alterparam vdiff = $&mid
        reset
        tran 1p 110p
        let qv = v(q)
        let positive = qv[length(qv)-1] gt vhalf
        set decision = "$&positive"
        destroy $curplot
        if $decision = 1
          let high = mid
        else
          let low = mid
        end
        let iter = iter + 1
      end
      let searching = 0
      if runs = 8
        if low = wlow
          let searching = 1
        end
        if high = whigh
          let searching = 1
        end
      end
      if searching gt 0
        let low = -0.4
        let high = 0.4
        let runs = 13
        let retries = retries + 1
      end
    end
    let thr[i] = (low + high)/2
    if abs(thr[i]) lt 0.39
      let nline = nline + 1
      let lx = lx + refs[i]
      let ly = ly + thr[i]
      let lxx = lxx + refs[i]*refs[i]
      let lxy = lxy + refs[i]*thr[i]
    end
    let i = i + 1
  end

  * LADDER CHECK
  * The references of all codes must lie on a line over the whole range.
  let rx = mean(codes)
  let ry = mean(refs)
  let rslope = mean((codes - rx)*(refs - ry))/mean((codes - rx)*(codes - rx))
  let ladder = vecmax(abs(refs - ry - rslope*(codes - rx)))/rslope
  if ladder gt 0.25
    let failed = 1
  end

  * LINE FIT OVER +-100 LSB
  let nfit = 9
  let x = codes[0,8]
  let y = thr[0,8]
  let sx = mean(x)*nfit
  let sy = mean(y)*nfit
  let sxy = mean(x*y)*nfit
  let sxx = mean(x*x)*nfit
  let slope = (nfit*sxy - sx*sy)/(nfit*sxx - sx*sx)
  let intercept = (sy - slope*sx)/nfit
  let inl = vecmax(abs(y - slope*x - intercept))/slope
  let offset = thr[4]

  * MONOTONICITY AND CARRIES
  * A threshold pinned at the bisection limit lies outside the input range and
  * counts as equal to its neighbour.
  let sorted = thr*0
  let sortcodes = codes*0
  let j = 0
  let used = codes*0
  while j < ncodes
    let best = -1
    let k = 0
    while k < ncodes
      if used[k] = 0
        if best lt 0
          let best = k
        else
          if codes[k] lt codes[best]
            let best = k
          end
        end
      end
      let k = k + 1
    end
    let used[best] = 1
    let sorted[j] = thr[best]
    let sortcodes[j] = codes[best]
    let j = j + 1
  end
  let monotonic = 1
  let dnlmin = 1
  let k = 1
  while k < ncodes
    if sorted[k] lt sorted[k-1]
      let monotonic = 0
    end
    if sortcodes[k] - sortcodes[k-1] = 1
      let dnl = (sorted[k] - sorted[k-1])/slope - 1
      if dnl lt dnlmin
        let dnlmin = dnl
      end
    end
    let k = k + 1
  end
end

* SETTLING
* Code 64 to 192 and back, 128 LSB each way, with the slicer clocked. thp-thn
* is read once a cycle at the clk pin crossing, so that the kickback ripple
* inside the cycle does not count. The bound is half of one code step of
* thp-thn, taken from the two settled levels; the last sample outside it ends
* the settling time. It runs only where full is 1 or 2, since the lane bench
* needs the thresholds alone. It takes steps of up to 2 ps, twice those of the
* decisions above, because no decision is read here: with 1 ps the settling
* time came out the same at every corner and the ripple within 0.001 mV.
let settle = 0
let kick = 0
if fullmode gt 0.5
  alterparam tclk0 = 117.5e-12
  foreach b 0 1 2 3 4 5 6 7
    let before = floor(64/2^$b) - 2*floor(64/2^($b+1))
    let after = floor(192/2^$b) - 2*floor(192/2^($b+1))
    alterparam b$b = $&before
    alterparam a$b = $&after
  end
  alterparam vdiff = 0
  alterparam tstep = 1e-9
  alterparam tback = 26e-9
  reset

* KICKBACK
* Peak-to-peak of thp-thn over the last clock cycle at each end of the range
  tran 125p 51n 0 2p
  let dth = v(thp) - v(thn)
  meas tran ripplemax1 max dth from=25.75n to=25.875n
  meas tran ripplemin1 min dth from=25.75n to=25.875n
  meas tran ripplemax2 max dth from=50.75n to=50.875n
  meas tran ripplemin2 min dth from=50.75n to=50.875n
  let kick = ripplemax1 - ripplemin1
  if ripplemax2 - ripplemin2 gt kick
    let kick = ripplemax2 - ripplemin2
  end
  set kicktext = "$&kick"
  linearize dth
  let kick = $kicktext
  let samples = dth

* samples k = 8..207 follow the rising step, 208..407 the falling one
  let high = samples[207]
  let low = samples[407]
  let bound = abs(high - low)/128/2
  let settle = 0
  let k = 8
  while k < 408
    let target = high
    let origin = 8
    if k gt 207
      let target = low
      let origin = 208
    end
    if abs(samples[k] - target) gt bound
      let elapsed = (k - origin + 1)*125p
      if elapsed gt settle
        let settle = elapsed
      end
    end
    let k = k + 1
  end
end

let settle_ns = settle*1e9
let kick_mv = kick*1e3
if fullmode gt 0.5
  echo "dac_settle_ns = $&settle_ns"
  echo "dac_kick_mv = $&kick_mv"
end
if fullmode lt 1.5
  if failed = 1
    echo "dac_lsb: the ladder is not straight"
    quit
  end
  let lsb_mv = slope*1e3
  let offset_mv = offset*1e3
  echo "dac_lsb_mv = $&lsb_mv"
  echo "dac_inl_lsb = $&inl"
  echo "dac_ladder_inl_lsb = $&ladder"
  echo "dac_dnl_min_lsb = $&dnlmin"
  echo "dac_monotonic = $&monotonic"
  echo "slicer_offset_mv = $&offset_mv"
  echo "dac_search_retries = $&retries"
  let k = 0
  while k < ncodes
    let c = sortcodes[k]
    let t = sorted[k]*1e3
    echo "threshold at code $&c: $&t mV"
    let k = k + 1
  end
end
.endc
.end
