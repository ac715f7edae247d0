falrake ckbuf: delay, phase skew and duty cycle with the slicer, mux and deserialiser loads

.include header.spice
.include cells.spice
.include levels.spice

vsupply vdd 0 {vdd}

* CLOCKS AND RESET
vckp ckp_source 0 pulse(0 {vdd} 50p 15p 15p 47.5p 125p)
vckn ckn_source 0 pulse({vdd} 0 50p 15p 15p 47.5p 125p)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
vreset reset_source 0 pwl(0 {vdd} 300p {vdd} 320p 0)
rreset reset_source div_rst 50

xbuf ckp ckn cke cko vdd 0 ckbuf

* SLICER CLOCK PINS
* The odd phase carries a dummy slicer so that both phases see three.
cslicer_ep cke 0 2f
cslicer_em cke 0 2f
cslicer_err cke 0 2f
cslicer_op cko 0 2f
cslicer_om cko 0 2f
cslicer_dummy cko 0 2f

* MUXES
* The error path's forced mux sits on cke, so a dummy mux on cko balances it.
vhigh high 0 {vdd}
rqp high qp 50
rqm 0 qm 50
rforce high force 50
rvalue 0 value 50
xmux_even qp qm do 0 0 cke de vdd 0 dfe_mux
xmux_err qp qp 0 force value cke ee vdd 0 dfe_mux
xmux_odd qp qm de 0 0 cko do vdd 0 dfe_mux
xmux_dummy qp qp 0 force value cko dummy vdd 0 dfe_mux

* DESERIALISER
xdeser de do ee cke cko div_rst d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 ck1g vdd 0 deser
cd0 d0 0 1f
cd1 d1 0 1f
cd2 d2 0 1f
cd3 d3 0 1f
cd4 d4 0 1f
cd5 d5 0 1f
cd6 d6 0 1f
cd7 d7 0 1f
ce0 e0 0 1f
ce1 e1 0 1f
ce2 e2 0 1f
ce3 e3 0 1f
cck1g ck1g 0 1f

* WIRE LOADS
cw1 cke 0 {0.15f*wire}
cw2 cko 0 {0.15f*wire}
cw3 de 0 {0.15f*wire}
cw4 do 0 {0.15f*wire}
cw5 ee 0 {0.15f*wire}
cw6 dummy 0 {0.15f*wire}
cw7 qp 0 {0.15f*wire}
cw8 qm 0 {0.15f*wire}

* Every run starts from uic. The DC solution of the latch keepers is poorly conditioned, and at tt Newton,
* gmin stepping and source stepping all failed on the loaded clock buffer. Nodes settle well before 300 ps.
.tran 0.5p 1.6n 0 0.5p uic

.control
set num_threads=1
run
let half = v(vdd)[0]/2

* EDGES OF THE FIFTH TO SEVENTH CYCLE
* Each cycle starts at 50 ps plus a multiple of 125 ps, so td=550p skips the reset release.
meas tran ckp_rise when v(ckp)=$&half rise=1 td=550p
meas tran ckp_fall when v(ckp)=$&half fall=1 td=550p
meas tran ckn_rise when v(ckn)=$&half rise=1 td=610p
meas tran ckn_fall when v(ckn)=$&half fall=1 td=610p
meas tran cke_rise when v(cke)=$&half rise=1 td=550p
meas tran cke_fall when v(cke)=$&half fall=1 td=550p
meas tran cke_next when v(cke)=$&half rise=2 td=550p
meas tran cko_rise when v(cko)=$&half rise=1 td=610p
meas tran cko_fall when v(cko)=$&half fall=1 td=610p
meas tran cko_next when v(cko)=$&half rise=2 td=610p

let even_rise = cke_rise - ckp_rise
let even_fall = cke_fall - ckp_fall
let odd_rise = cko_rise - ckn_rise
let odd_fall = cko_fall - ckn_fall
let even_duty = 100*(cke_fall - cke_rise)/(cke_next - cke_rise)
let odd_duty = 100*(cko_fall - cko_rise)/(cko_next - cko_rise)

* RISING EDGE DELAY, WORST SKEW AND DUTY
let delay = 1e12*(even_rise + odd_rise)/2
let fall_delay = 1e12*(even_fall + odd_fall)/2
let skew = 1e12*abs(odd_rise - even_rise)
if 1e12*abs(odd_fall - even_fall) gt skew
  let skew = 1e12*abs(odd_fall - even_fall)
end
let duty = even_duty
if abs(odd_duty - 50) gt abs(even_duty - 50)
  let duty = odd_duty
end
echo "ckbuf_delay_ps = $&delay"
echo falling edge delay in ps: $&fall_delay
echo "ckbuf_skew_ps = $&skew"
echo "ckbuf_duty_pct = $&duty"
.endc
.end
