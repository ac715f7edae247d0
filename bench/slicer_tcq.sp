slicer clock to q at 1 mV and 10 mV, clock pin capacitance, slicer and DAC power, clocked through the loaded ckbuf
.include header.spice
.include cells.spice

.param vcm={0.817*vdd}
.param tck=125p
.param tedge=15p
.param rctle=180

* SUPPLIES
* Each slicer and each DAC has its own source so that its current can be read alone. vdd feeds the clock
* buffer and the rest of the lane's clock load.
vdd vdd 0 {vdd}
vdds1 vdds1 0 {vdd}
vdds2 vdds2 0 {vdd}
vddd1 vddd1 0 {vdd}
vddd2 vddd2 0 {vdd}

* CLOCKS
* 8 GHz from 50 ohm with 15 ps edges into the lane's clock buffer, first ckp rise at 100 ps. Both bench
* slicers sit on cke, each behind a zero-volt source that reads its clock pin current. ckn stays low until its
* first rise, so that every slicer starts in precharge.
vckp ckp_source 0 pulse(0 {vdd} 100p {tedge} {tedge} {tck/2-tedge} {tck})
vckn ckn_source 0 pulse(0 {vdd} {100p+tck/2} {tedge} {tedge} {tck/2-tedge} {tck})
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xbuf ckp ckn cke cko ckd vdd 0 ckbuf

* TAP 2 AS A CLOCK LOAD
* 0.44 fF is the charge into each of the tap's clock pins over an edge at tt, divided by the supply.
ctap2_e cke 0 0.44f
ctap2_o cko 0 0.44f
vick1 cke clk1 0
vick2 cke clk2 0

* INPUTS
* With repeat=0 the sign alternates every cycle, so q toggles on every decision; with repeat=1 it holds for two
* cycles, so every other decision repeats the one before it.
* Edges sit in the precharge phase, which the clock buffer delays by 10 to 15 ps against ckp; rctle stands in
* for the CTLE output resistance.
.param repeat=0
vip1 ip1 0 pulse({vcm+0.5m} {vcm-0.5m} 190p {tedge} {tedge} {tck*(1+repeat)-tedge} {2*tck*(1+repeat)})
vin1 in1 0 pulse({vcm-0.5m} {vcm+0.5m} 190p {tedge} {tedge} {tck*(1+repeat)-tedge} {2*tck*(1+repeat)})
rip1 ip1 inp1 {rctle}
rin1 in1 inn1 {rctle}
vip2 ip2 0 pulse({vcm+5m} {vcm-5m} 190p {tedge} {tedge} {tck*(1+repeat)-tedge} {2*tck*(1+repeat)})
vin2 in2 0 pulse({vcm-5m} {vcm+5m} 190p {tedge} {tedge} {tck*(1+repeat)-tedge} {2*tck*(1+repeat)})
rip2 ip2 inp2 {rctle}
rin2 in2 inn2 {rctle}

* CODE 128
vhi hi 0 {vdd}
xdac1 0 0 0 0 0 0 0 hi thp1 thn1 vddd1 0 thr_dac
xdac2 0 0 0 0 0 0 0 hi thp2 thn2 vddd2 0 thr_dac

* SLICERS
* Each q drives one data input of a dfe_mux, held selected by force and value, since a selected input loads q
* more than one left out and is the one that the tap-1 loop waits for. qb drives the mux's complementary input.
* The two muxes are the lane's even data and error muxes on cke.
xs1 inp1 inn1 thp1 thn1 clk1 q1 qb1 vdds1 0 slicer
xs2 inp2 inn2 thp2 thn2 clk2 q2 qb2 vdds2 0 slicer
xmux_even q1 qb1 qerr qerrb 0 vdd vdd vdd cke de deb vdd 0 dfe_mux
xmux_err qerr qerrb q2 qb2 0 vdd vdd 0 cke ee eeb vdd 0 dfe_mux

* REST OF THE LANE'S CLOCK LOAD
* cke carries three slicers and two muxes in the lane, cko the same with the dummy error slicer, and ckdly;
* ckd clocks the first divider and the reset synchroniser, both held in reset here. The load slicers see
* 10 mV at the common mode, so every decision is clear.
vload_p load_p 0 {vcm+5m}
vload_n load_n 0 {vcm-5m}
vload_th load_th 0 {vcm}
xload_err load_p load_n load_th load_th cke qerr qerrb vdd 0 slicer
xload_op load_p load_n load_th load_th cko qop qopb vdd 0 slicer
xload_om load_n load_p load_th load_th cko qom qomb vdd 0 slicer
xload_dummy load_p load_n load_th load_th cko qdummy qdummyb vdd 0 slicer
xmux_odd qop qopb qom qomb de deb 0 0 cko do dob vdd 0 dfe_mux
xmux_dummy qdummy qdummyb qdummy qdummyb 0 vdd vdd 0 cko ee_dummy ee_dummyb vdd 0 dfe_mux
xdelay cko cklate vdd 0 ckdly
xdivider ckd vdd ck4g ck4gb vdd 0 div2
xsync ckd vdd rst vdd 0 rst_sync

* WIRE LOADS
cw1 inp1 0 {0.15f*wire}
cw2 inn1 0 {0.15f*wire}
cw3 inp2 0 {0.15f*wire}
cw4 inn2 0 {0.15f*wire}
cw5 cke 0 {0.15f*wire}
cw6 cko 0 {0.15f*wire}
cw7 ckd 0 {0.15f*wire}
cw8 thp1 0 {0.15f*wire}
cw9 thn1 0 {0.15f*wire}
cw10 thp2 0 {0.15f*wire}
cw11 thn2 0 {0.15f*wire}
cw12 q1 0 {0.15f*wire}
cw13 qb1 0 {0.15f*wire}
cw14 q2 0 {0.15f*wire}
cw15 qb2 0 {0.15f*wire}
cw16 qerr 0 {0.15f*wire}
cw17 qerrb 0 {0.15f*wire}
cw18 qop 0 {0.15f*wire}
cw19 qopb 0 {0.15f*wire}
cw20 qom 0 {0.15f*wire}
cw21 qomb 0 {0.15f*wire}
cw22 qdummy 0 {0.15f*wire}
cw23 qdummyb 0 {0.15f*wire}
cw24 de 0 {0.15f*wire}
cw25 do 0 {0.15f*wire}
cw26 ee 0 {0.15f*wire}
cw27 ee_dummy 0 {0.15f*wire}
cw28 cklate 0 {0.15f*wire}
cw29 deb 0 {0.15f*wire}
cw30 dob 0 {0.15f*wire}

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

* CLOCK TO THE OUTPUT STAGE'S DRIVE, ALTERNATING
* omb or opb rises with the latch's decision and drives q; the same rises 4 and 5. A node that never rises leaves
* its delay at 1 s, so a stale delay from the node before cannot pass for it.
let omb1 = v(xs1.omb)
let opb1 = v(xs1.opb)
let omb2 = v(xs2.omb)
let opb2 = v(xs2.opb)
let drive_alt1 = 0
let drive_alt2 = 0
foreach n 1 2
  foreach k 4 5
    let tclk = tclk$n$k
    let first = 1
    foreach node omb opb
      let delay = 1
      meas tran a$node$n$k when $node$n=$&half rise=1 td=$&tclk
      let delay = a$node$n$k - tclk
      if delay < first
        let first = delay
      end
    end
    if first > 62.5p
      let failed = 1
    end
    if first > drive_alt$n
      let drive_alt$n = first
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

* REPEATED DECISIONS
* Rises 5 and 7 take a +1 after a +1 and a -1 after a -1. q holds, so the drive of its output stage is timed and
* q's own delay is carried over from the alternating run. A repeated decision that comes out wrong is counted, and
* no clock to q is printed for its input.
set keep_tcq1 = "$&tcq_1mv"
set keep_tcq10 = "$&tcq_10mv"
set keep_drive1 = "$&drive_alt1"
set keep_drive10 = "$&drive_alt2"
set keep_failed = "$&failed"
alterparam repeat = 1
reset
run
let half = v(vdds1)[0]/2
let omb1 = v(xs1.omb)
let opb1 = v(xs1.opb)
let omb2 = v(xs2.omb)
let opb2 = v(xs2.opb)
let wrong1 = 0
let wrong2 = 0
let drive_rep1 = 0
let drive_rep2 = 0
foreach n 1 2
  foreach k 5 7
    meas tran r$n$k when v(clk$n)=$&half rise=$k
    let tclk = r$n$k
    let first = 1
    foreach node omb opb
      let delay = 1
      meas tran b$node$n$k when $node$n=$&half rise=1 td=$&tclk
      let delay = b$node$n$k - tclk
      if delay < first
        let first = delay
      end
    end
    let tend = tclk + 60p
    meas tran qend$n$k find v(q$n) at=$&tend
    let high = qend$n$k gt half
    if $k = 5
      if high = 0
        let wrong$n = wrong$n + 1
      end
    else
      if high = 1
        let wrong$n = wrong$n + 1
      end
    end
    if first > drive_rep$n
      let drive_rep$n = first
    end
  end
end
echo "slicer_repeat_wrong_1mv = $&wrong1"
echo "slicer_repeat_wrong_10mv = $&wrong2"
if $keep_failed = 0
  if wrong1 = 0
    let t1r_ps = ($keep_tcq1 + drive_rep1 - $keep_drive1)*1e12
    echo "slicer_tcq_1mv_repeat_ps = $&t1r_ps"
  end
  if wrong2 = 0
    let t10r_ps = ($keep_tcq10 + drive_rep2 - $keep_drive10)*1e12
    echo "slicer_tcq_10mv_repeat_ps = $&t10r_ps"
  end
end
.endc
.end
