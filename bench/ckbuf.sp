falrake ckbuf: delay, phase skew, edges and duty cycle of the clock buffer loaded like the lane

.include header.spice
.include cells.spice
.include levels.spice

.param vcm=0.45
.param slicer_extra=0

vsupply vdd 0 {vdd}

* CLOCKS AND RESET
vckp ckp_source 0 pulse(0 {vdd} 50p 15p 15p 47.5p 125p)
vckn ckn_source 0 pulse({vdd} 0 50p 15p 15p 47.5p 125p)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
vreset reset_source 0 pwl(0 {vdd} 250p {vdd} 270p 0)
rreset reset_source div_rst 50

xbuf ckp ckn cke cko ckd vdd 0 ckbuf

* TAP 2 AS A CLOCK LOAD
* Its selection's transmission gates load both slicer clocks and follow the muxes; its code sits at zero.
xtap2 de deb do dob cke cko 0 0 0 0 0 0 0 0 vdd vdd vdd 0 tap2

* SLICERS
* Three on each phase, as in the lane with its dummy error slicer. The inputs sit 10 mV apart and the
* thresholds at the common mode, so every decision is clear.
vinp inp 0 {vcm+5m}
vinn inn 0 {vcm-5m}
vth th 0 {vcm}
xslicer_ep inp inn th th cke qep qepb vdd 0 slicer
xslicer_em inn inp th th cke qem qemb vdd 0 slicer
xslicer_err inp inn th th cke qerr qerrb vdd 0 slicer
xslicer_op inp inn th th cko qop qopb vdd 0 slicer
xslicer_om inn inp th th cko qom qomb vdd 0 slicer
xslicer_dummy inp inn th th cko qdummy qdummyb vdd 0 slicer

* SLICER GROWTH
* slicer_extra adds clock pin capacitance to every slicer, for sizing against a larger slicer.
cgrowth_e cke 0 {3*slicer_extra}
cgrowth_o cko 0 {3*slicer_extra}

* MUXES
* The error slicer's forced mux sits on cke and the dummy's on cko.
xmux_even qep qepb qem qemb do dob 0 0 cke de deb vdd 0 dfe_mux
xmux_err qerr qerrb qerr qerrb 0 vdd vdd 0 cke ee eeb vdd 0 dfe_mux
xmux_odd qop qopb qom qomb de deb 0 0 cko do dob vdd 0 dfe_mux
xmux_dummy qdummy qdummyb qdummy qdummyb 0 vdd vdd 0 cko dummy dummyb vdd 0 dfe_mux

* DESERIALISER
xdeser de do ee ckd cko div_rst d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 ck1g vdd 0 deser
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
cw3 ckd 0 {0.15f*wire}
cw4 de 0 {0.15f*wire}
cw5 do 0 {0.15f*wire}
cw6 ee 0 {0.15f*wire}
cw7 dummy 0 {0.15f*wire}
cw8 qep 0 {0.15f*wire}
cw9 qepb 0 {0.15f*wire}
cw10 qem 0 {0.15f*wire}
cw11 qemb 0 {0.15f*wire}
cw12 qerr 0 {0.15f*wire}
cw13 qerrb 0 {0.15f*wire}
cw14 qop 0 {0.15f*wire}
cw15 qopb 0 {0.15f*wire}
cw16 qom 0 {0.15f*wire}
cw17 qomb 0 {0.15f*wire}
cw18 qdummy 0 {0.15f*wire}
cw19 qdummyb 0 {0.15f*wire}
cw20 deb 0 {0.15f*wire}
cw21 dob 0 {0.15f*wire}

* Every run starts from uic. The DC solution of the latch keepers is poorly conditioned, and at tt Newton,
* gmin stepping and source stepping all failed on the loaded clock buffer. Nodes settle well before 300 ps.
.tran 0.5p 1.6n 0 0.5p uic

.control
set num_threads=1
run
let half = v(vdd)[0]/2
let low = v(vdd)[0]/5
let high = 4*v(vdd)[0]/5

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
meas tran ckd_rise when v(ckd)=$&half rise=1 td=550p

* 20 TO 80 PERCENT EDGES
meas tran cke_rise_time trig v(cke) val=$&low rise=1 td=550p targ v(cke) val=$&high rise=1 td=550p
meas tran cke_fall_time trig v(cke) val=$&high fall=1 td=550p targ v(cke) val=$&low fall=1 td=550p
meas tran cko_rise_time trig v(cko) val=$&low rise=1 td=610p targ v(cko) val=$&high rise=1 td=610p
meas tran cko_fall_time trig v(cko) val=$&high fall=1 td=610p targ v(cko) val=$&low fall=1 td=610p

let even_rise = cke_rise - ckp_rise
let even_fall = cke_fall - ckp_fall
let odd_rise = cko_rise - ckn_rise
let odd_fall = cko_fall - ckn_fall
let even_duty = 100*(cke_fall - cke_rise)/(cke_next - cke_rise)
let odd_duty = 100*(cko_fall - cko_rise)/(cko_next - cko_rise)

* DELAY, SIGNED WORST SKEW, SLOWEST EDGE AND DUTY
* The skew is positive when cko is late.
let delay = 1e12*(even_rise + odd_rise)/2
let fall_delay = 1e12*(even_fall + odd_fall)/2
let divider_delay = 1e12*(ckd_rise - ckp_rise)
let skew = 1e12*(odd_rise - even_rise)
let skew_fall = 1e12*(odd_fall - even_fall)
if abs(skew_fall) gt abs(skew)
  let skew = skew_fall
end
let edge = cke_rise_time
if cke_fall_time gt edge
  let edge = cke_fall_time
end
if cko_rise_time gt edge
  let edge = cko_rise_time
end
if cko_fall_time gt edge
  let edge = cko_fall_time
end
let edge = 1e12*edge
let duty = even_duty
if abs(odd_duty - 50) gt abs(even_duty - 50)
  let duty = odd_duty
end
echo "ckbuf_delay_ps = $&delay"
echo falling edge delay in ps: $&fall_delay
echo "ckbuf_divider_delay_ps = $&divider_delay"
echo "ckbuf_skew_ps = $&skew"
echo "ckbuf_edge_ps = $&edge"
echo "ckbuf_duty_pct = $&duty"
.endc
.end
