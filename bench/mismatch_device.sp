delvtrand on one device of each flavour in the slicer and its DAC
* Each flavour has a reference device and a copy with delvtrand = shift. The gate voltage at 1 uA is found on a
* common gate sweep, and the difference between the two is printed. A pure threshold shift moves it by exactly
* the shift at any current.
.include header.spice
.include shift.spice

* GATE AND DRAINS
vgate gate 0 0
vdn0 dn0 0 50m
vdn1 dn1 0 50m
vdn2 dn2 0 50m
vdn3 dn3 0 50m
vdp0 dp0 0 -50m
vdp1 dp1 0 -50m
vdp2 dp2 0 -50m
vdp3 dp3 0 -50m

* NMOS
Nslvt_ref dn0 gate 0 0 nmos_slvt l=20n nfin=4
Nslvt_shift dn1 gate 0 0 nmos_slvt l=20n nfin=4 delvtrand={shift}
Nlvt_ref dn2 gate 0 0 nmos_lvt l=20n nfin=4
Nlvt_shift dn3 gate 0 0 nmos_lvt l=20n nfin=4 delvtrand={shift}

* PMOS
Npslvt_ref dp0 gate 0 0 pmos_slvt l=20n nfin=4
Npslvt_shift dp1 gate 0 0 pmos_slvt l=20n nfin=4 delvtrand={shift}
Nplvt_ref dp2 gate 0 0 pmos_lvt l=20n nfin=4
Nplvt_shift dp3 gate 0 0 pmos_lvt l=20n nfin=4 delvtrand={shift}

.control
dc vgate -0.7 0.7 0.5m
let n0 = abs(i(vdn0))
let n1 = abs(i(vdn1))
let n2 = abs(i(vdn2))
let n3 = abs(i(vdn3))
let p0 = abs(i(vdp0))
let p1 = abs(i(vdp1))
let p2 = abs(i(vdp2))
let p3 = abs(i(vdp3))
meas dc gate_n0 when n0=1u
meas dc gate_n1 when n1=1u
meas dc gate_n2 when n2=1u
meas dc gate_n3 when n3=1u
meas dc gate_p0 when p0=1u
meas dc gate_p1 when p1=1u
meas dc gate_p2 when p2=1u
meas dc gate_p3 when p3=1u
let nslvt = (gate_n1 - gate_n0)*1e3
let nlvt = (gate_n3 - gate_n2)*1e3
let pslvt = (gate_p1 - gate_p0)*1e3
let plvt = (gate_p3 - gate_p2)*1e3
echo "shift nmos_slvt = $&nslvt"
echo "shift nmos_lvt = $&nlvt"
echo "shift pmos_slvt = $&pslvt"
echo "shift pmos_lvt = $&plvt"
.endc
.end
