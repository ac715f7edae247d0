falrake slicer memory: the input that flips a decision after a decision of 1 and after a decision of 0

.include header.spice
.include cells.spice

.param vcm={0.817*vdd}
.param tck=125p
.param tedge=15p
.param rctle=180
* Probe inputs in mV, after a 1 and after a 0
.param after_one=0
.param after_zero=0

vdd vdd 0 {vdd}

* CLOCKS
* As in slicer_tcq.sp: 8 GHz from 50 ohm with 15 ps edges into the lane's clock buffer, the first ckp rise at
* 100 ps, every slicer in precharge at the start. Capacitors stand for the rest of each phase's clock load: 6 fF for
* three slicer clock pins and 1 fF for the muxes and the deserialiser, as in mux_delay.sp.
vckp ckp_source 0 pulse(0 {vdd} 100p {tedge} {tedge} {tck/2-tedge} {tck})
vckn ckn_source 0 pulse(0 {vdd} {100p+tck/2} {tedge} {tedge} {tck/2-tedge} {tck})
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xbuf ckp ckn cke cko ckd vdd 0 ckbuf

* TAP 2 AS A CLOCK LOAD
* 0.44 fF is the charge into each of the tap's clock pins over an edge at tt, divided by the supply.
ctap2_e cke 0 0.44f
ctap2_o cko 0 0.44f
cslicer_e cke 0 6f
cslicer_o cko 0 6f
cmux_e cke 0 1f
cmux_o cko 0 1f
cdivider_cells ckd 0 0.3f

* INPUT
* The slicer decides on each rise of cke, near 122 + 125k ps, and the input for decision k changes at 65 + 125k ps,
* just after the previous decision's precharge begins. Decisions 0 to 3 see +10 mV, decision 4 the probe after a 1,
* decision 5 -10 mV and decision 6 the probe after a 0. rctle stands in for the CTLE output resistance.
vip ip 0 pwl(0 {vcm+5m} 565p {vcm+5m} 580p {vcm+after_one*0.5m} 690p {vcm+after_one*0.5m} 705p {vcm-5m}
+ 815p {vcm-5m} 830p {vcm+after_zero*0.5m})
vin in 0 pwl(0 {vcm-5m} 565p {vcm-5m} 580p {vcm-after_one*0.5m} 690p {vcm-after_one*0.5m} 705p {vcm+5m}
+ 815p {vcm+5m} 830p {vcm-after_zero*0.5m})
rip ip inp {rctle}
rin in inn {rctle}

* CODE 128 AND SLICER
* q and qb each carry one mux input, as in the CTLE's load in the block benches.
vhi hi 0 {vdd}
xdac 0 0 0 0 0 0 0 hi thp thn vdd 0 thr_dac
xs inp inn thp thn cke q qb vdd 0 slicer
cq q 0 0.5f
cqb qb 0 0.5f

* WIRE LOADS
cw1 inp 0 {0.15f*wire}
cw2 inn 0 {0.15f*wire}
cw3 thp 0 {0.15f*wire}
cw4 thn 0 {0.15f*wire}
cw5 cke 0 {0.15f*wire}
cw6 cko 0 {0.15f*wire}
cw7 q 0 {0.15f*wire}
cw8 qb 0 {0.15f*wire}

* Every run starts from uic with the slicer in precharge; the clock buffer settles before the first edge.
.tran 0.25p 980p 0 0.5p uic

.control
set num_threads=1
* Both probes are bisected between their own bounds, ±20 mV, in every pass, to 2.4 µV. A decision is read on q
* just before the next rise of cke, since q holds through the precharge phase: decision 3 at 600 ps, 4 at 725 ps,
* 5 at 850 ps and 6 at 975 ps.
set one_high = 20
set one_low = -20
set zero_high = 20
set zero_low = -20
let step = 0
while step < 14
  let one_try = ($one_high + $one_low)/2
  let zero_try = ($zero_high + $zero_low)/2
  set one_try = "$&one_try"
  set zero_try = "$&zero_try"
  set step_count = "$&step"
  alterparam after_one = $one_try
  alterparam after_zero = $zero_try
  reset
  tran 0.25p 980p 0 0.5p uic
  let half = v(vdd)[0]/2
  meas tran before_one find v(q) at=600p
  meas tran one_decision find v(q) at=725p
  meas tran before_zero find v(q) at=850p
  meas tran zero_decision find v(q) at=975p
  if before_one lt half
    echo "slicer_memory: the decision before the probe after a 1 was 0"
    quit 1
  end
  if before_zero gt half
    echo "slicer_memory: the decision before the probe after a 0 was 1"
    quit 1
  end
  if one_decision gt half
    set one_high = $one_try
  else
    set one_low = $one_try
  end
  if zero_decision gt half
    set zero_high = $zero_try
  else
    set zero_low = $zero_try
  end
  let step = $step_count + 1
end
* A probe whose decision never changed over its tries has no flip inside ±20 mV.
let one_top = $one_high
let one_bottom = $one_low
let zero_top = $zero_high
let zero_bottom = $zero_low
if one_top gt 19.99 or one_bottom lt -19.99 or zero_top gt 19.99 or zero_bottom lt -19.99
  echo "slicer_memory: a decision did not flip within ±20 mV"
  quit 1
end
* The input that flips each decision lies between its bounds; the memory is half their difference, positive when
* the slicer leans to the opposite of its last decision.
let one_flip = ($one_high + $one_low)/2
let zero_flip = ($zero_high + $zero_low)/2
let memory = (one_flip - zero_flip)/2
echo "slicer_flip_after_one_mv = $&one_flip"
echo "slicer_flip_after_zero_mv = $&zero_flip"
echo "slicer_memory_mv = $&memory"
.endc
.end
