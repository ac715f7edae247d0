falrake dfe_mux: decision to d, select to d, and the latest select and decision that the latch still holds

.include header.spice
.include cells.spice
* stimulus.spice sets bisect: 1 bisects the latest select and decision that the latch holds, 0 stops after the
* decision and select to d, which is all that the lane model reads
.include stimulus.spice

* Offsets of the four bisected edges in ps: the two select probes after their cke rise, the two decision probes
* ahead of their cke fall.
.param sel_up_offset=20
.param sel_down_offset=20
.param q_up_offset=20
.param q_down_offset=20

vsupply vdd 0 {vdd}
* The bisection's switch as a node voltage, since the control section reads no netlist parameter
vbisect bisect_flag 0 {bisect}
rbisect bisect_flag 0 1meg

* CLOCKS
* cke rises about 75 ps after each multiple of 125 ps and falls 62.5 ps later; cko is its complement.
vckp ckp_source 0 pulse(0 {vdd} 50p 15p 15p 47.5p 125p)
vckn ckn_source 0 pulse({vdd} 0 50p 15p 15p 47.5p 125p)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xbuf ckp ckn cke cko ckd vdd 0 ckbuf
* The rest of the lane's clock load: three slicers a phase, the deserialiser's first stage, the divider.
cdivider_cells ckd 0 0.3f
cslicer_e cke 0 6f
cslicer_o cko 0 6f
cdeser_e cke 0 1f
cdeser_o cko 0 1f

* DECISIONS AND SELECT
* Cycle k has its cke rise near 75 + 125k ps. A decision source edge at 125k + 90 ps reaches q about 25 ps after
* the cke edge through the stand-in below, and a select source edge at 125k + 85 ps lands about 20 ps after it.
*   k = 2, 3   sel high: qp rises, then falls, so d follows qp both ways (decision to d)
*   k = 5, 6   sel low: qm rises, then falls (decision to d)
*   k = 7, 8   qp high and qm low from the low phase of k = 6; sel rises about 20 ps after the k = 7 edge and
*              falls about 20 ps after the k = 8 edge (select to d, both ways)
*   k = 9, 10  the same two select edges, bisected later and later after their cke rise; a probe passes when d
*              holds the selected bit at the end of the low phase
*   k = 11, 12 sel low, qp low from the low phase of k = 10: qm rises and then falls ahead of the cke fall,
*              bisected; a probe passes when d holds the new decision at the end of the low phase
vqp qp_source 0 pwl(0 0 340p 0 355p {vdd} 465p {vdd} 480p 0 925p 0 940p {vdd} 1400p {vdd} 1415p 0)
vqm qm_source 0 pwl(0 0 715p 0 730p {vdd} 840p {vdd} 855p 0
+ {1500p - q_up_offset*1p} 0 {1515p - q_up_offset*1p} {vdd}
+ {1625p - q_down_offset*1p} {vdd} {1640p - q_down_offset*1p} 0)
vsel sel_source 0 pwl(0 {vdd} 540p {vdd} 555p 0 960p 0 975p {vdd} 1085p {vdd} 1100p 0
+ {1200p + sel_up_offset*1p} 0 {1215p + sel_up_offset*1p} {vdd}
+ {1325p + sel_down_offset*1p} {vdd} {1340p + sel_down_offset*1p} 0)
* The complements are the supply less each source, so that both rails move together as the slicer's q and qb do,
* and the mux's d and db do for the select.
eqpb qpb_source 0 vdd qp_source 1
eqmb qmb_source 0 vdd qm_source 1
eselb selb_source 0 vdd sel_source 1
rqp qp_source qp_in 50
rqpb qpb_source qpb_in 50
rqm qm_source qm_in 50
rqmb qmb_source qmb_in 50
rsel sel_source sel_in 50
rselb selb_source selb_in 50

* An inverter pair stands in for the slicer's output stage and for the other phase's mux.
.subckt stand_in a y vdd vss
Nfirstp mid a vdd vdd pmos_lvt l=20n nfin=2
Nfirstn mid a vss vss nmos_lvt l=20n nfin=2
Nsecondp y mid vdd vdd pmos_lvt l=20n nfin=4
Nsecondn y mid vss vss nmos_lvt l=20n nfin=4
cwire mid vss {0.15f*wire}
.ends stand_in
xqp qp_in qp vdd 0 stand_in
xqpb qpb_in qpb vdd 0 stand_in
xqm qm_in qm vdd 0 stand_in
xqmb qmb_in qmb vdd 0 stand_in
xsel sel_in sel vdd 0 stand_in
xselb selb_in selb vdd 0 stand_in
rforce 0 force 50
rvalue 0 value 50

xmux qp qpb qm qmb sel selb force value cke d db vdd 0 dfe_mux

* LOAD ON D AND DB
* The other phase's mux takes d and db on its select, the deserialiser takes d on a retiming flop, and tap 2 takes
* d and db on one inverter each, copied from the tap2 cell. Its selection loads each clock with 0.44 fF, the charge
* into a clock pin over an edge at tt divided by the supply.
xnext 0 vdd 0 vdd d db force value cko d_next db_next vdd 0 dfe_mux
xflop d cko d_flop vdd 0 0 dff
.subckt tap2_input a y vdd vss
Npull y a vdd vdd pmos_slvt l=20n nfin=2 asej={442e-18} adej={442e-18} psej={162e-9} pdej={162e-9}
Npush y a vss vss nmos_slvt l=20n nfin=2 asej={442e-18} adej={442e-18} psej={162e-9} pdej={162e-9}
.ends tap2_input
xtap2_d d d_tap vdd 0 tap2_input
xtap2_db db db_tap vdd 0 tap2_input
ctap2_e cke 0 0.44f
ctap2_o cko 0 0.44f

* WIRE LOADS
cw1 cke 0 {0.15f*wire}
cw2 cko 0 {0.15f*wire}
cw3 qp 0 {0.15f*wire}
cw4 qpb 0 {0.15f*wire}
cw5 qm 0 {0.15f*wire}
cw6 qmb 0 {0.15f*wire}
cw7 sel 0 {0.15f*wire}
cw8 selb 0 {0.15f*wire}
cw9 d 0 {0.15f*wire}
cw10 db 0 {0.15f*wire}
cw11 d_next 0 {0.15f*wire}
cw12 db_next 0 {0.15f*wire}
cw13 d_flop 0 {0.15f*wire}
cw14 d_tap 0 {0.15f*wire}
cw15 db_tap 0 {0.15f*wire}

* Every run starts from uic, as the other latch benches do. Nodes settle well before 250 ps.
.tran 0.5p 1720p 0 0.5p uic

.control
set num_threads=1

* DECISION TO D AND SELECT TO D
run
let half = v(vdd)[0]/2
meas tran qp_up when v(qp)=$&half rise=1 td=300p
meas tran d_up1 when v(d)=$&half rise=1 td=300p
meas tran qp_down when v(qp)=$&half fall=1 td=430p
meas tran d_down1 when v(d)=$&half fall=1 td=430p
meas tran qm_up when v(qm)=$&half rise=1 td=680p
meas tran d_up2 when v(d)=$&half rise=1 td=680p
meas tran qm_down when v(qm)=$&half fall=1 td=800p
meas tran d_down2 when v(d)=$&half fall=1 td=800p
meas tran sel_up when v(sel)=$&half rise=1 td=940p
meas tran d_up3 when v(d)=$&half rise=1 td=940p
meas tran sel_down when v(sel)=$&half fall=1 td=1050p
meas tran d_down3 when v(d)=$&half fall=1 td=1050p
let delays = vector(4)
let delays[0] = 1e12*(d_up1 - qp_up)
let delays[1] = 1e12*(d_down1 - qp_down)
let delays[2] = 1e12*(d_up2 - qm_up)
let delays[3] = 1e12*(d_down2 - qm_down)
let selects = vector(2)
let selects[0] = 1e12*(d_up3 - sel_up)
let selects[1] = 1e12*(d_down3 - sel_down)
echo decision to d in ps, qp up and down then qm up and down: $&delays
echo select to d in ps, sel up then down: $&selects
let delay_worst = vecmax(delays)
let select_worst = vecmax(selects)
set delay_worst = "$&delay_worst"
set select_worst = "$&select_worst"
set supply_half = "$&half"
echo "mux_delay_ps = $delay_worst"
echo "mux_select_ps = $select_worst"
if v(bisect_flag)[0] lt 0.5
  quit 0
end

* BISECTION
* Each of the four probes runs between its own bounds in every pass: a select offset is its lag after the cke
* rise, a decision offset its lead over the cke fall, both in ps at the sources and less the stand-in's delay.
set sel_up_pass = -20
set sel_up_fail = 80
set sel_down_pass = -20
set sel_down_fail = 80
set q_up_pass = 60
set q_up_fail = -40
set q_down_pass = 60
set q_down_fail = -40
* Each probe must pass and fail at least once, or its edge does not lie within its bounds. The flags are strings,
* as the bounds are, since every run makes a new plot.
set sel_up_passed = 0
set sel_up_failed = 0
set sel_down_passed = 0
set sel_down_failed = 0
set q_up_passed = 0
set q_up_failed = 0
set q_down_passed = 0
set q_down_failed = 0
let step = 0
while step < 8
  let sel_up_try = ($sel_up_pass + $sel_up_fail)/2
  let sel_down_try = ($sel_down_pass + $sel_down_fail)/2
  let q_up_try = ($q_up_pass + $q_up_fail)/2
  let q_down_try = ($q_down_pass + $q_down_fail)/2
  set sel_up_try = "$&sel_up_try"
  set sel_down_try = "$&sel_down_try"
  set q_up_try = "$&q_up_try"
  set q_down_try = "$&q_down_try"
  set step_count = "$&step"
  alterparam sel_up_offset = $sel_up_try
  alterparam sel_down_offset = $sel_down_try
  alterparam q_up_offset = $q_up_try
  alterparam q_down_offset = $q_down_try
  reset
  tran 0.5p 1720p 0 0.5p uic
  meas tran sel_up_check find v(d) at=1310p
  meas tran sel_down_check find v(d) at=1435p
  meas tran q_up_check find v(d) at=1565p
  meas tran q_down_check find v(d) at=1690p
  if sel_up_check gt $supply_half
    set sel_up_pass = $sel_up_try
    set sel_up_passed = 1
  else
    set sel_up_fail = $sel_up_try
    set sel_up_failed = 1
  end
  if sel_down_check lt $supply_half
    set sel_down_pass = $sel_down_try
    set sel_down_passed = 1
  else
    set sel_down_fail = $sel_down_try
    set sel_down_failed = 1
  end
  if q_up_check gt $supply_half
    set q_up_pass = $q_up_try
    set q_up_passed = 1
  else
    set q_up_fail = $q_up_try
    set q_up_failed = 1
  end
  if q_down_check lt $supply_half
    set q_down_pass = $q_down_try
    set q_down_passed = 1
  else
    set q_down_fail = $q_down_try
    set q_down_failed = 1
  end
  let step = $step_count + 1
end

let bracketed = $sel_up_passed * $sel_up_failed * $sel_down_passed * $sel_down_failed
let bracketed = bracketed * $q_up_passed * $q_up_failed * $q_down_passed * $q_down_failed
if bracketed = 0
  echo "mux_delay: a probe passed or failed at every offset it tried"
  quit 1
end

* EDGES OF THE LAST PASSING PROBES, AT THE PINS
alterparam sel_up_offset = $sel_up_pass
alterparam sel_down_offset = $sel_down_pass
alterparam q_up_offset = $q_up_pass
alterparam q_down_offset = $q_down_pass
reset
tran 0.5p 1720p 0 0.5p uic
meas tran clock_up9 when v(cke)=$supply_half rise=1 td=1175p
meas tran probe_sel_up when v(sel)=$supply_half rise=1 td=1175p
meas tran clock_up10 when v(cke)=$supply_half rise=1 td=1300p
meas tran probe_sel_down when v(sel)=$supply_half fall=1 td=1300p
meas tran probe_q_up when v(qm)=$supply_half rise=1 td=1375p
meas tran clock_down11 when v(cke)=$supply_half fall=1 td=1460p
meas tran probe_q_down when v(qm)=$supply_half fall=1 td=1560p
meas tran clock_down12 when v(cke)=$supply_half fall=1 td=1585p
let latest_up = 1e12*(probe_sel_up - clock_up9)
let latest_down = 1e12*(probe_sel_down - clock_up10)
let latest = latest_up
if latest_down lt latest_up
  let latest = latest_down
end
let setup_up = 1e12*(clock_down11 - probe_q_up)
let setup_down = 1e12*(clock_down12 - probe_q_down)
let setup = setup_up
if setup_down gt setup_up
  let setup = setup_down
end
echo latest select after the cke rise in ps, sel up then down: $&latest_up $&latest_down
echo decision setup before the cke fall in ps, qm up then down: $&setup_up $&setup_down

echo "mux_latest_select_ps = $&latest"
echo "mux_setup_ps = $&setup"
.endc
.end
