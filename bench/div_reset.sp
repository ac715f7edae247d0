falrake div_reset: divider stages 2 and 3 started in each of their four states, reset, and the bit that reaches d0

.include header.spice
.include cells.spice
.include levels.spice

.param data_delay=50p
.param second_state=0
.param third_state=0

vsupply vdd 0 {vdd}

* CLOCKS AND RESET
* div_rst is asserted once the dividers have run from their initial states, and released between two ckd edges.
vckp ckp_source 0 pulse(0 {vdd} 50p 15p 15p 47.5p 125p)
vckn ckn_source 0 pulse({vdd} 0 50p 15p 15p 47.5p 125p)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
vreset reset_source 0 pwl(0 0 300p 0 320p {vdd} 750p {vdd} 770p 0)
rreset reset_source div_rst 50
xbuf ckp ckn cke cko ckd vdd 0 ckbuf
cslicer_e cke 0 9.5f
cslicer_o cko 0 9.5f
cmux_e cke 0 1f
cmux_o cko 0 1f

* DECISIONS
* Bit 2k of a PRBS7 stream (seed 0x7F) goes to de and bit 2k+1 to do, each changing about 35 ps after its
* clock edge as from the muxes. ee carries a second PRBS7 (seed 0x15).
vde de_source 0 pwl(0 0 375p 0 390p {vdd} 500p {vdd} 515p 0 750p 0 765p {vdd} 875p {vdd} 890p 0
+ 1125p 0 1140p {vdd} 1375p {vdd} 1390p 0 1500p 0 1515p {vdd} 1750p {vdd} 1765p 0 1875p 0 1890p {vdd}
+ 2000p {vdd} 2015p 0 2125p 0 2140p {vdd} 2375p {vdd} 2390p 0 2500p 0 2515p {vdd} 3000p {vdd} 3015p 0
+ 3125p 0 3140p {vdd} 3375p {vdd} 3390p 0 3750p 0 3765p {vdd}) td={50p + data_delay}
vdo do_source 0 pwl(0 0 750p 0 765p {vdd} 875p {vdd} 890p 0 1500p 0 1515p {vdd} 1750p {vdd} 1765p 0
+ 2250p 0 2265p {vdd} 2375p {vdd} 2390p 0 2500p 0 2515p {vdd} 2625p {vdd} 2640p 0 3000p 0 3015p {vdd}
+ 3500p {vdd} 3515p 0 3750p 0 3765p {vdd} 3875p {vdd} 3890p 0) td={112.5p + data_delay}
vee ee_source 0 pwl(0 0 125p 0 140p {vdd} 1000p {vdd} 1015p 0 1750p 0 1765p {vdd} 1875p {vdd} 1890p 0
+ 2500p 0 2515p {vdd} 2750p {vdd} 2765p 0 3250p 0 3265p {vdd} 3375p {vdd} 3390p 0 3500p 0 3515p {vdd}
+ 3625p {vdd} 3640p 0) td={50p + data_delay}
rde de_source de 50
rdo do_source do 50
ree ee_source ee 50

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

* STARTING STATES
* The run starts from uic, so every node that could clock or reset a divider is given a state that agrees
* with the clocks at time zero (cke and ckd low, cko high). The first stage starts with ck4g low. q of a
* divider is the inverse of its slave node sa. While its clock is low the master follows the slave; the third
* stage's clock is ck2g, which starts high in the starts with second_state=1, and then the master holds the
* inverse.
.ic v(xbuf.ckeb)={vdd} v(cke)=0 v(xbuf.ckob)=0 v(cko)={vdd} v(xbuf.ckdb)={vdd} v(ckd)=0 v(xbuf.ckyb)=0
.ic v(xdeser.xsync.ckb)={vdd} v(xdeser.xsync.ckd)=0 v(xdeser.xsync.arstb)={vdd}
+ v(xdeser.xsync.m1a)=0 v(xdeser.xsync.m1b)={vdd} v(xdeser.xsync.s1a)={vdd} v(xdeser.xsync.q1)=0
+ v(xdeser.xsync.m2a)=0 v(xdeser.xsync.m2b)={vdd} v(xdeser.xsync.s2a)={vdd} v(xdeser.xsync.q2)=0
+ v(xdeser.rst)=0
.ic v(xdeser.xdiv4.ckb)={vdd} v(xdeser.xdiv4.ckd)=0 v(xdeser.xdiv4.rstb)={vdd}
+ v(xdeser.xdiv4.ma)={vdd} v(xdeser.xdiv4.mb)=0 v(xdeser.xdiv4.sa)={vdd} v(xdeser.xdiv4.sb)=0
+ v(xdeser.ck4g)=0 v(xdeser.ck4gb)={vdd}
.ic v(xdeser.xdiv2.ckb)={vdd} v(xdeser.xdiv2.ckd)=0 v(xdeser.xdiv2.rstb)={vdd}
+ v(xdeser.xdiv2.ma)={vdd*(1 - second_state)} v(xdeser.xdiv2.mb)={vdd*second_state}
+ v(xdeser.xdiv2.sa)={vdd*(1 - second_state)} v(xdeser.xdiv2.sb)={vdd*second_state}
+ v(xdeser.ck2g)={vdd*second_state} v(xdeser.ck2gb)={vdd*(1 - second_state)}
.ic v(xdeser.xdiv1.ckb)={vdd*(1 - second_state)} v(xdeser.xdiv1.ckd)={vdd*second_state} v(xdeser.xdiv1.rstb)={vdd}
+ v(xdeser.xdiv1.ma)={vdd*abs(1 - second_state - third_state)} v(xdeser.xdiv1.mb)={vdd*(1 - abs(1 - second_state - third_state))}
+ v(xdeser.xdiv1.sa)={vdd*(1 - third_state)} v(xdeser.xdiv1.sb)={vdd*third_state}
+ v(ck1g)={vdd*third_state} v(xdeser.ck1gb)={vdd*(1 - third_state)}

* WIRE LOADS
cw1 cke 0 {0.15f*wire}
cw2 cko 0 {0.15f*wire}
cw3 ckd 0 {0.15f*wire}
cw4 de 0 {0.15f*wire}
cw5 do 0 {0.15f*wire}
cw6 ee 0 {0.15f*wire}

* Every run starts from uic. The DC solution of the latch keepers is poorly conditioned, and at tt Newton,
* gmin stepping and source stepping all failed on the loaded clock buffer. Nodes settle well before 300 ps.
.tran 0.5p 3.8n 0 0.5p uic

.control
set num_threads=1
set fails = 0

* FOUR STARTS
* Every lane is read 150 ps before and after the second and third rising edges of ck1g after the release,
* and the falling edge between them. div_rst is taken at the ckd edge at 819 ps and ck4g first rises two
* edges later, so those three words carry stream bits 18 to 41 with d0 on bits 18, 26 and 34. A start
* fails when any read differs, since a slip of the word boundary by 2, 4 or 8 bits moves the bit on d0.
* ck2g and ck1g are printed at 20 ps and just before div_rst rises, to show the state each start reached.
foreach second 0 1
  foreach third 0 1
    alterparam second_state = $second
    alterparam third_state = $third
    reset
    tran 0.5p 3.8n 0 0.5p uic
    let half = v(vdd)[0]/2
    set supply_half = "$&half"
    meas tran start_q2_$second$third find v(xdeser.ck2g) at=20p
    meas tran start_q1_$second$third find v(ck1g) at=20p
    meas tran held_q2_$second$third find v(xdeser.ck2g) at=280p
    meas tran held_q1_$second$third find v(ck1g) at=280p
    meas tran rise2_$second$third when v(ck1g)=$supply_half rise=2 td=800p
    meas tran fall2_$second$third when v(ck1g)=$supply_half fall=2 td=800p
    meas tran rise3_$second$third when v(ck1g)=$supply_half rise=3 td=800p
    let edge_one = rise2_$second$third
    let edge_two = fall2_$second$third
    let edge_three = rise3_$second$third
    let ck2g_start = start_q2_$second$third
    let ck1g_start = start_q1_$second$third
    let ck2g_held = held_q2_$second$third
    let ck1g_held = held_q1_$second$third
    set edge1 = "$&edge_one"
    set edge2 = "$&edge_two"
    set edge3 = "$&edge_three"
    echo start $second$third: ck2g and ck1g at 20 ps $&ck2g_start V and $&ck1g_start V then at 280 ps $&ck2g_held V and $&ck1g_held V
    linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
    compose expected_bits values 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1
    let wrong = 0
    let read = 0
    set reads = ""
    foreach edge $edge1 $edge2 $edge3
      let early = floor(($edge - 150e-12)/0.5e-12 + 0.5)
      let late = floor(($edge + 150e-12)/0.5e-12 + 0.5)
      foreach lane 0 1 2 3 4 5 6 7
        let expect = expected_bits[8*read + $lane]
        let wrong = wrong + ((v(d$lane)[early] gt $supply_half) ne expect) + ((v(d$lane)[late] gt $supply_half) ne expect)
      end
      let got = v(d0)[late] gt $supply_half
      set reads = "$reads $&got"
      let read = read + 1
    end
    echo start $second$third: d0 read$reads with $&wrong wrong reads over all lanes
    if wrong gt 0
      let fails = $fails + 1
      set fails = "$&fails"
    end
  end
end
echo "div_reset_fails = $fails"
.endc
.end
