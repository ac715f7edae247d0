falrake dfe_mux: qp and qm to d through the transparent retiming latch, and the latch setup time

.include header.spice
.include cells.spice

.param rise_offset=40p
.param fall_offset=40p

vsupply vdd 0 {vdd}

* CLOCKS
* cke rises about 75 ps after each multiple of 125 ps, and falls 62.5 ps later.
vckp ckp_source 0 pulse(0 {vdd} 50p 15p 15p 47.5p 125p)
vckn ckn_source 0 pulse({vdd} 0 50p 15p 15p 47.5p 125p)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xbuf ckp ckn cke cko ckd vdd 0 ckbuf
* Stands for the first divider and the reset synchroniser on ckd
cdivider_cells ckd 0 0.3f
cslicer_e cke 0 6f
cslicer_o cko 0 6f
cdeser_e cke 0 1f
cdeser_o cko 0 1f

* SLICER OUTPUTS
* Each decision arrives about 25 ps after the cke edge through an inverter pair that stands in for the slicer's
* SR latch. Cycles 2 and 3 exercise qp with sel high and cycles 5 and 6 exercise qm with sel low, while the
* unselected input moves the other way. The late edges of qm probe the setup time before cke falls in cycles
* 8 and 10.
vqp qp_source 0 pwl(0 0 340p 0 355p {vdd} 465p {vdd} 480p 0 715p 0 730p {vdd} 840p {vdd} 855p 0)
vqm qm_source 0 pwl(0 {vdd} 340p {vdd} 355p 0 465p 0 480p {vdd} 715p {vdd} 730p 0 840p 0 855p {vdd}
+ 965p {vdd} 980p 0 {1135p - rise_offset} 0 {1150p - rise_offset} {vdd}
+ {1385p - fall_offset} {vdd} {1400p - fall_offset} 0)
rqp qp_source qp_in 50
rqm qm_source qm_in 50
Nqp1p qp_mid qp_in vdd vdd pmos_lvt l=20n nfin=2
Nqp1n qp_mid qp_in 0 0 nmos_lvt l=20n nfin=2
Nqp2p qp qp_mid vdd vdd pmos_lvt l=20n nfin=2
Nqp2n qp qp_mid 0 0 nmos_lvt l=20n nfin=2
Nqm1p qm_mid qm_in vdd vdd pmos_lvt l=20n nfin=2
Nqm1n qm_mid qm_in 0 0 nmos_lvt l=20n nfin=2
Nqm2p qm qm_mid vdd vdd pmos_lvt l=20n nfin=2
Nqm2n qm qm_mid 0 0 nmos_lvt l=20n nfin=2

* SELECT
* sel falls in the low phase of cke, where the other phase's decision lands.
vsel sel_source 0 pwl(0 {vdd} 540p {vdd} 555p 0)
rsel sel_source sel 50
rforce 0 force 50
rvalue 0 value 50

xmux qp qm sel force value cke d vdd 0 dfe_mux

* LOAD ON D
* The other phase's mux takes d on its select, and the deserialiser takes it on a retiming flop.
xnext force force d force value cko d_next vdd 0 dfe_mux
xflop d cko d_flop vdd 0 0 dff

* WIRE LOADS
cw1 cke 0 {0.15f*wire}
cw2 cko 0 {0.15f*wire}
cw3 qp 0 {0.15f*wire}
cw4 qm 0 {0.15f*wire}
cw5 d 0 {0.15f*wire}
cw6 qp_mid 0 {0.15f*wire}
cw7 qm_mid 0 {0.15f*wire}
cw8 d_next 0 {0.15f*wire}
cw9 d_flop 0 {0.15f*wire}

* Every run starts from uic. The DC solution of the latch keepers is poorly conditioned, and at tt Newton,
* gmin stepping and source stepping all failed on the loaded clock buffer. Nodes settle well before 300 ps.
.tran 0.5p 1460p 0 0.5p uic

.control
set num_threads=1

* DATA TO OUTPUT DELAY
run
let half = v(vdd)[0]/2
meas tran qp_up when v(qp)=$&half rise=1 td=300p
meas tran d_up1 when v(d)=$&half rise=1 td=300p
meas tran qp_down when v(qp)=$&half fall=1 td=430p
meas tran d_down1 when v(d)=$&half fall=1 td=430p
meas tran qm_down when v(qm)=$&half fall=1 td=680p
meas tran d_down2 when v(d)=$&half fall=1 td=680p
meas tran qm_up when v(qm)=$&half rise=1 td=800p
meas tran d_up2 when v(d)=$&half rise=1 td=800p
let delays = vector(4)
let delays[0] = 1e12*(d_up1 - qp_up)
let delays[1] = 1e12*(d_down1 - qp_down)
let delays[2] = 1e12*(d_down2 - qm_down)
let delays[3] = 1e12*(d_up2 - qm_up)
let worst = vecmax(delays)
echo edge delays in ps for qp up and down then qm down and up $&delays
set delay_worst = "$&worst"
set supply_half = "$&half"

* SETUP BISECTION
* An offset is the lead in ps of a probe edge over its cke fall, less the driver delay. Both probes run in
* each pass, each between its own bounds. A probe passes when d holds the new value in the low phase.
set rise_pass = 60
set rise_fail = -40
set fall_pass = 60
set fall_fail = -40
let step = 0
while step < 12
  let rise_try = ($rise_pass + $rise_fail)/2
  let fall_try = ($fall_pass + $fall_fail)/2
  let rise_seconds = rise_try*1e-12
  let fall_seconds = fall_try*1e-12
  set rise_try = "$&rise_try"
  set fall_try = "$&fall_try"
  set rise_seconds = "$&rise_seconds"
  set fall_seconds = "$&fall_seconds"
  set step_count = "$&step"
  alterparam rise_offset = $rise_seconds
  alterparam fall_offset = $fall_seconds
  reset
  tran 0.5p 1460p 0 0.5p uic
  meas tran rise_check find v(d) at=1185p
  meas tran fall_check find v(d) at=1435p
  if rise_check gt $supply_half
    set rise_pass = $rise_try
  else
    set rise_fail = $rise_try
  end
  if fall_check lt $supply_half
    set fall_pass = $fall_try
  else
    set fall_fail = $fall_try
  end
  let step = $step_count + 1
end

* SETUP AT THE PINS
let rise_seconds = $rise_pass*1e-12
let fall_seconds = $fall_pass*1e-12
set rise_seconds = "$&rise_seconds"
set fall_seconds = "$&fall_seconds"
alterparam rise_offset = $rise_seconds
alterparam fall_offset = $fall_seconds
reset
tran 0.5p 1460p 0 0.5p uic
meas tran probe_up when v(qm)=$supply_half rise=1 td=1050p
meas tran clock_down1 when v(cke)=$supply_half fall=1 td=1050p
meas tran probe_down when v(qm)=$supply_half fall=1 td=1300p
meas tran clock_down2 when v(cke)=$supply_half fall=1 td=1300p
let setup_up = 1e12*(clock_down1 - probe_up)
let setup_down = 1e12*(clock_down2 - probe_down)
let setup = setup_up
if setup_down gt setup_up
  let setup = setup_down
end

echo "mux_delay_ps = $delay_worst"
echo "mux_setup_ps = $&setup"
.endc
.end
