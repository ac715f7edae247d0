slicer effective sampling instant after the ckp pin edge, through the loaded ckbuf
* Method: a 20 mV differential step, 15 ps at the source and 180 ohm per side,
* reaches the slicer near its first clock edge. The step time is bisected until
* the decision flips between the old and the new level. At that point the input
* at the pin crosses zero at the effective sampling instant, which is reported
* as the delay from the ckp pin of the clock buffer crossing vdd/2 to that zero
* crossing, so the figure holds the loaded buffer's delay and places the lane's
* clock from its ckp pin. A rising and a falling step are both bisected and their
* mean is reported, so that any residual offset cancels.
.include header.spice
.include cells.spice

.param vcm={0.817*vdd}
.param vstep=20m
.param tedge=15p
.param tck=125p
.param rctle=180
.param tstep=100p
.param polarity=1

* SUPPLY AND CLOCK
* One ckp rising edge from 50 ohm with a 15 ps edge, source start at 100 ps, into the lane's clock buffer.
* ckn starts low, so that every slicer starts in precharge, and falls as ckp rises, as in the lane.
vdd vdd 0 {vdd}
vckp ckp_source 0 pwl(0 0 100p 0 {100p+tedge} {vdd})
vckn ckn_source 0 pwl(0 0 {100p-tck/2} 0 {100p-tck/2+tedge} {vdd} 100p {vdd} {100p+tedge} 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xbuf ckp ckn clk cko ckd vdd 0 ckbuf

* TAP 2 AS A CLOCK LOAD
* 0.44 fF is the charge into each of the tap's clock pins over an edge at tt, divided by the supply.
ctap2_e clk 0 0.44f
ctap2_o cko 0 0.44f

* INPUT STEP
vip ip 0 pwl(0 {vcm-polarity*vstep/4} {tstep} {vcm-polarity*vstep/4} {tstep+tedge} {vcm+polarity*vstep/4})
vin in 0 pwl(0 {vcm+polarity*vstep/4} {tstep} {vcm+polarity*vstep/4} {tstep+tedge} {vcm-polarity*vstep/4})
rip ip inp {rctle}
rin in inn {rctle}

* CODE 128 AND SLICER
vhi hi 0 {vdd}
xdac 0 0 0 0 0 0 0 hi thp thn vdd 0 thr_dac
xs inp inn thp thn clk q qb vdd 0 slicer
cq q 0 1f
cqb qb 0 1f

* REST OF THE LANE'S CLOCK LOAD
* clk is the buffer's cke, which carries three slicers and two muxes in the lane. The other two slicers and
* the muxes are real cells here, their slicers at 10 mV from the common mode so that every decision is clear.
* cko and ckd reach clk only through the buffer, so capacitors stand for their cells: 10.6 fF and 0.3 fF are
* the charge into those pins over a clock edge in the clock buffer bench at ss, divided by the supply.
vload_p load_p 0 {vcm+5m}
vload_n load_n 0 {vcm-5m}
vload_th load_th 0 {vcm}
xload_em load_n load_p load_th load_th clk qem qemb vdd 0 slicer
xload_err load_p load_n load_th load_th clk qerr qerrb vdd 0 slicer
xmux_even qerr qerrb qem qemb vdd 0 0 0 clk de deb vdd 0 dfe_mux
xmux_err qerr qerrb qerr qerrb 0 vdd vdd 0 clk ee eeb vdd 0 dfe_mux
codd_cells cko 0 10.6f
cdivider_cells ckd 0 0.3f

* STARTING GUESSES
* Every slicer in precharge and the DAC's bits at code 128, as in dac_lsb.sp. Without them a gmin step at ff drove
* the gate tunnelling of xload_em's threshold pair out of range and the matrix went singular.
.nodeset v(xs.om)={vdd} v(xs.op)={vdd} v(xs.omb)=0 v(xs.opb)=0 v(xs.tail)={vcm}
.nodeset v(xload_em.om)={vdd} v(xload_em.op)={vdd} v(xload_em.omb)=0 v(xload_em.opb)=0 v(xload_em.tail)={vcm}
.nodeset v(xload_err.om)={vdd} v(xload_err.op)={vdd} v(xload_err.omb)=0 v(xload_err.opb)=0 v(xload_err.tail)={vcm}
* With the slicer's equalisers on, the first Newton pass met a singular matrix at the precharge and equaliser devices
* at every corner, which gmin stepping then resolved; dm and dp start at vdd, and the operating point starts with
* gmin stepping.
.options noopiter
.nodeset v(xs.dm)={vdd} v(xs.dp)={vdd} v(xload_em.dm)={vdd} v(xload_em.dp)={vdd} v(xload_err.dm)={vdd} v(xload_err.dp)={vdd}
.nodeset v(xdac.bit0_n)={vdd} v(xdac.bit0_p)=0 v(xdac.bit1_n)={vdd} v(xdac.bit1_p)=0 v(xdac.bit2_n)={vdd} v(xdac.bit2_p)=0
.nodeset v(xdac.bit3_n)={vdd} v(xdac.bit3_p)=0 v(xdac.bit4_n)={vdd} v(xdac.bit4_p)=0 v(xdac.bit5_n)={vdd} v(xdac.bit5_p)=0
.nodeset v(xdac.bit6_n)={vdd} v(xdac.bit6_p)=0 v(xdac.bit7_n)=0 v(xdac.bit7_p)={vdd}
* The muxes' d against db and the slicers' q against qb hold balanced latches too.
.nodeset v(de)=0 v(deb)={vdd} v(ee)=0 v(eeb)={vdd} v(q)=0 v(qb)={vdd} v(qem)=0 v(qemb)={vdd} v(qerr)=0 v(qerrb)={vdd}

* WIRE LOADS
cw1 inp 0 {0.15f*wire}
cw2 inn 0 {0.15f*wire}
cw3 clk 0 {0.15f*wire}
cw4 cko 0 {0.15f*wire}
cw5 ckd 0 {0.15f*wire}
cw6 thp 0 {0.15f*wire}
cw7 thn 0 {0.15f*wire}
cw8 q 0 {0.15f*wire}
cw9 qb 0 {0.15f*wire}
cw10 qem 0 {0.15f*wire}
cw11 qemb 0 {0.15f*wire}
cw12 qerr 0 {0.15f*wire}
cw13 qerrb 0 {0.15f*wire}
cw14 de 0 {0.15f*wire}
cw15 ee 0 {0.15f*wire}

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
  while iter < 11
    let mid = (early + late)/2
    alterparam tstep = $&mid
    reset
    tran 0.2p 190p 0 1p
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
  tran 0.2p 190p 0 1p
  let vhalf = v(vdd)[0]/2
  let tclk = -1
  let tzero = -1
  meas tran tclk$&run when v(ckp)=$&vhalf rise=1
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
