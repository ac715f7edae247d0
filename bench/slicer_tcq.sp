slicer clock to q at 1 mV and 10 mV, clock pin capacitance, slicer and DAC power
.include header.spice
.include cells.spice

.param vcm=0.5
.param tck=125p
.param tedge=15p
.param rctle=250

* SUPPLIES
* Each slicer and each DAC has its own source so that its current can be read alone.
vdds1 vdds1 0 {vdd}
vdds2 vdds2 0 {vdd}
vddd1 vddd1 0 {vdd}
vddd2 vddd2 0 {vdd}

* CLOCKS
* 8 GHz from 50 ohm with 15 ps edges, one driver per slicer, first rise at 100 ps
vck1 ck1 0 pulse(0 {vdd} 100p {tedge} {tedge} {tck/2-tedge} {tck})
rck1 ck1 ckr1 50
vick1 ckr1 clk1 0
vck2 ck2 0 pulse(0 {vdd} 100p {tedge} {tedge} {tck/2-tedge} {tck})
rck2 ck2 ckr2 50
vick2 ckr2 clk2 0

* INPUTS
* The sign alternates every cycle, so q toggles on every decision.
* Edges sit in the precharge phase; rctle stands in for the CTLE output resistance.
vip1 ip1 0 pulse({vcm+0.5m} {vcm-0.5m} 155p {tedge} {tedge} {tck-tedge} {2*tck})
vin1 in1 0 pulse({vcm-0.5m} {vcm+0.5m} 155p {tedge} {tedge} {tck-tedge} {2*tck})
rip1 ip1 inp1 {rctle}
rin1 in1 inn1 {rctle}
vip2 ip2 0 pulse({vcm+5m} {vcm-5m} 155p {tedge} {tedge} {tck-tedge} {2*tck})
vin2 in2 0 pulse({vcm-5m} {vcm+5m} 155p {tedge} {tedge} {tck-tedge} {2*tck})
rip2 ip2 inp2 {rctle}
rin2 in2 inn2 {rctle}

* CODE 256
vhi hi 0 {vdd}
xdac1 0 0 0 0 0 0 0 0 hi thp1 thn1 vddd1 0 thr_dac
xdac2 0 0 0 0 0 0 0 0 hi thp2 thn2 vddd2 0 thr_dac

* SLICERS
* q and qb each carry 1 fF for the mux input that follows.
xs1 inp1 inn1 thp1 thn1 clk1 q1 qb1 vdds1 0 slicer
xs2 inp2 inn2 thp2 thn2 clk2 q2 qb2 vdds2 0 slicer
cq1 q1 0 1f
cqb1 qb1 0 1f
cq2 q2 0 1f
cqb2 qb2 0 1f

* WIRE LOADS
cw1 inp1 0 {0.15f*wire}
cw2 inn1 0 {0.15f*wire}
cw3 inp2 0 {0.15f*wire}
cw4 inn2 0 {0.15f*wire}
cw5 clk1 0 {0.15f*wire}
cw6 clk2 0 {0.15f*wire}
cw7 thp1 0 {0.15f*wire}
cw8 thn1 0 {0.15f*wire}
cw9 thp2 0 {0.15f*wire}
cw10 thn2 0 {0.15f*wire}
cw11 q1 0 {0.15f*wire}
cw12 qb1 0 {0.15f*wire}
cw13 q2 0 {0.15f*wire}
cw14 qb2 0 {0.15f*wire}

.tran 0.25p 1100p

.control
run
let half = v(vdds1)[0]/2
let worst = 0
let failed = 0

* CLOCK TO Q
* Rises 4 and 5 of clk are cycles 3 and 4: q falls in the first and rises in the second.
let tcq_1mv = 0
let tcq_10mv = 0
foreach n 1 2
  foreach k 4 5
    let tclk = -1
    meas tran tclk$n$k when v(clk$n)=$&half rise=$k
    let tclk = tclk$n$k
    foreach out q qb
      let tout = -1
      meas tran t$out$n$k when v($out$n)=$&half cross=1 td=$&tclk
      let tout = t$out$n$k
      let delay = tout - tclk
      if delay < 1p
        let failed = 1
      end
      if delay > 62.5p
        let failed = 1
      end
      if delay > worst
        let worst = delay
      end
      if $n = 1
        if delay > tcq_1mv
          let tcq_1mv = delay
        end
      else
        if delay > tcq_10mv
          let tcq_10mv = delay
        end
      end
    end
  end
end

* CLOCK PIN CHARGE
* Charge into the pin over the fourth rising edge, divided by the swing.
let tfrom = tclk14 - 20p
let tto = tclk14 + 45p
meas tran qclk integ i(vick1) from=$&tfrom to=$&tto
let cclk = qclk/(2*half)

* POWER
meas tran islicer avg i(vdds1) from=475p to=975p
meas tran idac avg i(vddd1) from=475p to=975p
let pslicer = -islicer*2*half
let pdac = -idac*2*half

if failed = 0
  let worst_ps = worst*1e12
  let t1_ps = tcq_1mv*1e12
  let t10_ps = tcq_10mv*1e12
  let cclk_ff = cclk*1e15
  let pslicer_uw = pslicer*1e6
  let pdac_uw = pdac*1e6
  echo "slicer_tcq_ps = $&worst_ps"
  echo "slicer_tcq_1mv_ps = $&t1_ps"
  echo "slicer_tcq_10mv_ps = $&t10_ps"
  echo "slicer_clk_cap_ff = $&cclk_ff"
  echo "slicer_power_uw = $&pslicer_uw"
  echo "dac_power_uw = $&pdac_uw"
else
  echo "slicer_tcq: a decision was missing or came outside its cycle"
end
.endc
.end
