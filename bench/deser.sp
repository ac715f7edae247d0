falrake deser: PRBS7 decisions through the tap-1 muxes and the deserialiser, compared lane by lane

.include header.spice
.include cells.spice
.include levels.spice

.param slicer_delay=32p

vsupply vdd 0 {vdd}

* CLOCKS AND RESET
vckp ckp_source 0 pulse(0 {vdd} 50p 15p 15p 47.5p 125p)
vckn ckn_source 0 pulse({vdd} 0 50p 15p 15p 47.5p 125p)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
* div_rst falls midway between two ckd edges.
vreset reset_source 0 pwl(0 {vdd} 250p {vdd} 270p 0)
rreset reset_source div_rst 50
xbuf ckp ckn cke cko ckd vdd 0 ckbuf

* TAP 2 AS A CLOCK LOAD
* 0.44 fF is the charge into each of the tap's clock pins over an edge at tt, divided by the supply.
ctap2_e cke 0 0.44f
ctap2_o cko 0 0.44f

* CLOCK LOADS
* Each phase carries three slicer clock pins and two mux clock pins, with the dummy error slicer's mux on
* the odd phase. 9.5 fF is the charge into three slicer clock pins over an edge at ss, divided by the supply.
cslicer_e cke 0 9.5f
cslicer_o cko 0 9.5f
xmux_dummy 0 vdd 0 vdd 0 vdd vdd 0 cko dummy dummyb vdd 0 dfe_mux

* SLICER DECISIONS
* Bit 2k of the PRBS7 stream is the even sample at cke edge k and bit 2k+1 the odd sample at cko edge k. The
* slicer picked by the previous bit carries the stream, the other one a second PRBS7 (seed 0x5A), so the muxes
* must select. The error slicer carries a third PRBS7 (seed 0x15). A source edge starts slicer_delay after its
* ckp source edge and passes an inverter pair standing in for the SR latch, which lands it about 25 ps after the
* cke edge.
vqpe qpe_source 0 pwl(0 {vdd} 125p {vdd} 140p 0 250p 0 265p {vdd} 625p {vdd} 640p 0 1000p 0 1015p {vdd}
+ 1125p {vdd} 1140p 0 1375p 0 1390p {vdd} 1500p {vdd} 1515p 0 1625p 0 1640p {vdd} 1750p {vdd} 1765p 0
+ 1875p 0 1890p {vdd} 2000p {vdd} 2015p 0 2125p 0 2140p {vdd} 2375p {vdd} 2390p 0 2500p 0 2515p {vdd}
+ 3000p {vdd} 3015p 0 3125p 0 3140p {vdd} 3375p {vdd} 3390p 0 3750p 0 3765p {vdd} 4000p {vdd} 4015p 0
+ 4500p 0 4515p {vdd} 4625p {vdd} 4640p 0 4750p 0 4765p {vdd} 4875p {vdd} 4890p 0 5250p 0 5265p {vdd}
+ 5625p {vdd} 5640p 0 5875p 0 5890p {vdd} 6250p {vdd} 6265p 0 6375p 0 6390p {vdd} 6500p {vdd} 6515p 0
+ 6625p 0 6640p {vdd} 6750p {vdd} 6765p 0 7250p 0 7265p {vdd} 7375p {vdd} 7390p 0 7500p 0 7515p {vdd}
+ 8375p {vdd} 8390p 0 8500p 0 8515p {vdd} 8625p {vdd} 8640p 0 8750p 0 8765p {vdd} 8875p {vdd} 8890p 0
+ 9375p 0 9390p {vdd} 9750p {vdd} 9765p 0 10250p 0 10265p {vdd} 10375p {vdd} 10390p 0 10500p 0 10515p {vdd}
+ 10625p {vdd} 10640p 0) td={50p + slicer_delay}
vqme qme_source 0 pwl(0 0 375p 0 390p {vdd} 500p {vdd} 515p 0 750p 0 765p {vdd} 1000p {vdd} 1015p 0
+ 1125p 0 1140p {vdd} 1375p {vdd} 1390p 0 1500p 0 1515p {vdd} 1750p {vdd} 1765p 0 1875p 0 1890p {vdd}
+ 2000p {vdd} 2015p 0 2125p 0 2140p {vdd} 3000p {vdd} 3015p 0 3750p 0 3765p {vdd} 3875p {vdd} 3890p 0
+ 4125p 0 4140p {vdd} 4250p {vdd} 4265p 0 4500p 0 4515p {vdd} 4750p {vdd} 4765p 0 4875p 0 4890p {vdd}
+ 5125p {vdd} 5140p 0 5250p 0 5265p {vdd} 5375p {vdd} 5390p 0 5500p 0 5515p {vdd} 5625p {vdd} 5640p 0
+ 6000p 0 6015p {vdd} 6125p {vdd} 6140p 0 6250p 0 6265p {vdd} 6500p {vdd} 6515p 0 6750p 0 6765p {vdd}
+ 7000p {vdd} 7015p 0 7125p 0 7140p {vdd} 7750p {vdd} 7765p 0 8750p 0 8765p {vdd} 8875p {vdd} 8890p 0
+ 9125p 0 9140p {vdd} 9375p {vdd} 9390p 0 9500p 0 9515p {vdd} 9750p {vdd} 9765p 0 9875p 0 9890p {vdd}
+ 10000p {vdd} 10015p 0 10500p 0 10515p {vdd} 10875p {vdd} 10890p 0) td={50p + slicer_delay}
vqpo qpo_source 0 pwl(0 {vdd} 375p {vdd} 390p 0 500p 0 515p {vdd} 625p {vdd} 640p 0 750p 0 765p {vdd}
+ 875p {vdd} 890p 0 1375p 0 1390p {vdd} 1750p {vdd} 1765p 0 2250p 0 2265p {vdd} 2375p {vdd} 2390p 0
+ 2500p 0 2515p {vdd} 2625p {vdd} 2640p 0 3125p 0 3140p {vdd} 3375p {vdd} 3390p 0 3625p 0 3640p {vdd}
+ 3875p {vdd} 3890p 0 4000p 0 4015p {vdd} 4125p {vdd} 4140p 0 4375p 0 4390p {vdd} 4625p {vdd} 4640p 0
+ 5000p 0 5015p {vdd} 5375p {vdd} 5390p 0 5500p 0 5515p {vdd} 5875p {vdd} 5890p 0 6125p 0 6140p {vdd}
+ 6250p {vdd} 6265p 0 6375p 0 6390p {vdd} 6500p {vdd} 6515p 0 6625p 0 6640p {vdd} 7125p {vdd} 7140p 0
+ 7500p 0 7515p {vdd} 7875p {vdd} 7890p 0 8125p 0 8140p {vdd} 8500p {vdd} 8515p 0 8875p 0 8890p {vdd}
+ 9000p {vdd} 9015p 0 9250p 0 9265p {vdd} 9375p {vdd} 9390p 0 9500p 0 9515p {vdd} 9625p {vdd} 9640p 0
+ 9750p 0 9765p {vdd} 9875p {vdd} 9890p 0 10000p 0 10015p {vdd} 10250p {vdd} 10265p 0 10375p 0 10390p {vdd}
+ 10875p {vdd} 10890p 0) td={112.5p + slicer_delay}
vqmo qmo_source 0 pwl(0 0 750p 0 765p {vdd} 875p {vdd} 890p 0 1125p 0 1140p {vdd} 1375p {vdd} 1390p 0
+ 1500p 0 1515p {vdd} 1750p {vdd} 1765p 0 1875p 0 1890p {vdd} 2000p {vdd} 2015p 0 2500p 0 2515p {vdd}
+ 2875p {vdd} 2890p 0 3000p 0 3015p {vdd} 3125p {vdd} 3140p 0 3250p 0 3265p {vdd} 3500p {vdd} 3515p 0
+ 4125p 0 4140p {vdd} 4375p {vdd} 4390p 0 4500p 0 4515p {vdd} 4875p {vdd} 4890p 0 5000p 0 5015p {vdd}
+ 5250p {vdd} 5265p 0 5375p 0 5390p {vdd} 5625p {vdd} 5640p 0 5750p 0 5765p {vdd} 5875p {vdd} 5890p 0
+ 6000p 0 6015p {vdd} 6375p {vdd} 6390p 0 6500p 0 6515p {vdd} 6750p {vdd} 6765p 0 7375p 0 7390p {vdd}
+ 7500p {vdd} 7515p 0 7625p 0 7640p {vdd} 8000p {vdd} 8015p 0 8250p 0 8265p {vdd} 8375p {vdd} 8390p 0
+ 8625p 0 8640p {vdd} 8875p {vdd} 8890p 0 9000p 0 9015p {vdd} 9250p {vdd} 9265p 0 9375p 0 9390p {vdd}
+ 9625p {vdd} 9640p 0 9750p 0 9765p {vdd} 9875p {vdd} 9890p 0 10000p 0 10015p {vdd} 10875p {vdd} 10890p 0) td={112.5p + slicer_delay}
verr qerr_source 0 pwl(0 0 125p 0 140p {vdd} 1000p {vdd} 1015p 0 1750p 0 1765p {vdd} 1875p {vdd} 1890p 0
+ 2500p 0 2515p {vdd} 2750p {vdd} 2765p 0 3250p 0 3265p {vdd} 3375p {vdd} 3390p 0 3500p 0 3515p {vdd}
+ 3625p {vdd} 3640p 0 4000p 0 4015p {vdd} 4500p {vdd} 4515p 0 4750p 0 4765p {vdd} 4875p {vdd} 4890p 0
+ 5250p 0 5265p {vdd} 5375p {vdd} 5390p 0 5500p 0 5515p {vdd} 5750p {vdd} 5765p 0 6000p 0 6015p {vdd}
+ 6375p {vdd} 6390p 0 6500p 0 6515p {vdd} 6625p {vdd} 6640p 0 6750p 0 6765p {vdd} 6875p {vdd} 6890p 0
+ 7125p 0 7140p {vdd} 7750p {vdd} 7765p 0 7875p 0 7890p {vdd} 8000p {vdd} 8015p 0 8500p 0 8515p {vdd}
+ 8875p {vdd} 8890p 0 9250p 0 9265p {vdd} 9375p {vdd} 9390p 0 9625p 0 9640p {vdd} 9750p {vdd} 9765p 0
+ 10000p 0 10015p {vdd} 10250p {vdd} 10265p 0 10375p 0 10390p {vdd} 10625p {vdd} 10640p 0 10750p 0 10765p {vdd}
+ 10875p {vdd} 10890p 0) td={50p + slicer_delay}
rqpe qpe_source qpe_in 50
rqme qme_source qme_in 50
rqpo qpo_source qpo_in 50
rqmo qmo_source qmo_in 50
rerr qerr_source qerr_in 50
.subckt latch_stand_in a y vdd vss
Nfirstp mid a vdd vdd pmos_lvt l=20n nfin=2
Nfirstn mid a vss vss nmos_lvt l=20n nfin=2
Nsecondp y mid vdd vdd pmos_lvt l=20n nfin=2
Nsecondn y mid vss vss nmos_lvt l=20n nfin=2
cwire mid vss {0.15f*wire}
.ends latch_stand_in
xqpe qpe_in qpe vdd 0 latch_stand_in
xqme qme_in qme vdd 0 latch_stand_in
xqpo qpo_in qpo vdd 0 latch_stand_in
xqmo qmo_in qmo vdd 0 latch_stand_in
xqerr qerr_in qerr vdd 0 latch_stand_in
* Each decision's complement comes from the supply less its source, through its own stand-in, so both rails move
* together as the slicer's q and qb do.
eqpeb qpeb_in 0 vdd qpe_in 1
eqmeb qmeb_in 0 vdd qme_in 1
eqpob qpob_in 0 vdd qpo_in 1
eqmob qmob_in 0 vdd qmo_in 1
eqerrb qerrb_in 0 vdd qerr_in 1
xqpeb qpeb_in qpeb vdd 0 latch_stand_in
xqmeb qmeb_in qmeb vdd 0 latch_stand_in
xqpob qpob_in qpob vdd 0 latch_stand_in
xqmob qmob_in qmob vdd 0 latch_stand_in
xqerrb qerrb_in qerrb vdd 0 latch_stand_in

* TAP-1 MUXES
xmux_even qpe qpeb qme qmeb do dob 0 0 cke de deb vdd 0 dfe_mux
xmux_odd qpo qpob qmo qmob de deb 0 0 cko do dob vdd 0 dfe_mux
xmux_err qerr qerrb qerr qerrb 0 vdd vdd vdd cke ee eeb vdd 0 dfe_mux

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
cw8 qpe 0 {0.15f*wire}
cw9 qme 0 {0.15f*wire}
cw10 qpo 0 {0.15f*wire}
cw11 qmo 0 {0.15f*wire}
cw12 qerr 0 {0.15f*wire}
cw13 qpeb 0 {0.15f*wire}
cw14 qmeb 0 {0.15f*wire}
cw15 qpob 0 {0.15f*wire}
cw16 qmob 0 {0.15f*wire}
cw17 qerrb 0 {0.15f*wire}
cw18 deb 0 {0.15f*wire}
cw19 dob 0 {0.15f*wire}

* Every run starts from uic. The DC solution of the latch keepers is poorly conditioned, and at tt Newton,
* gmin stepping and source stepping all failed on the loaded clock buffer. Nodes settle well before 300 ps.
.tran 0.5p 11.2n 0 0.5p uic

.control
set num_threads=1
run
let half = v(vdd)[0]/2
set supply_half = "$&half"

* WORD TIMING
* Words are read on 16 edges of ck1g from 3 ns on, each 150 ps before and 150 ps after the edge.
meas tran first_edge when v(ck1g)=$&half cross=1 td=3n
set first_edge = "$&first_edge"
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(e0) v(e1) v(e2) v(e3)
compose data_bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0
compose error_bits values 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0

* LANE CHECK
* The word read at the first edge starts with stream bit first_bit, and with error bit first_bit/2.
set first_bit = 34
let errors = 0
let compared = 0
let word = 0
while word lt 16
  let early = floor(($first_edge + word*500e-12 - 150e-12)/0.5e-12 + 0.5)
  let late = floor(($first_edge + word*500e-12 + 150e-12)/0.5e-12 + 0.5)
  foreach lane 0 1 2 3 4 5 6 7
    let expect = data_bits[$first_bit + 8*word + $lane]
    let wrong = ((v(d$lane)[early] gt $supply_half) ne expect) + ((v(d$lane)[late] gt $supply_half) ne expect)
    let errors = errors + (wrong gt 0)
  end
  foreach lane 0 1 2 3
    let expect = error_bits[$first_bit/2 + 4*word + $lane]
    let wrong = ((v(e$lane)[early] gt $supply_half) ne expect) + ((v(e$lane)[late] gt $supply_half) ne expect)
    let errors = errors + (wrong gt 0)
  end
  let compared = compared + 12
  let word = word + 1
end
echo "deser_bits = $&compared"
echo "deser_errors = $&errors"
.endc
.end
