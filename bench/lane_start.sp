* Starting states of the deserialiser's keeper latches
* Clocked keepers that hold at the operating point are balanced latches, and ngspice's first guess sits
* between their two states. These guesses only start the solution; every node then settles freely.
.nodeset v(xlane.xdeser.xde4.ura_s)=0 v(xlane.xdeser.xde4.ra)={vdd} v(xlane.xdeser.xde4.urb_s)=0 v(xlane.xdeser.xde4.rb)={vdd} v(xlane.xdeser.xde4.urc_s)=0 v(xlane.xdeser.xde4.rc)={vdd} v(xlane.xdeser.xde4.ufa_s)=0 v(xlane.xdeser.xde4.fa)={vdd} v(xlane.xdeser.xde4.ufb_s)=0 v(xlane.xdeser.xde4.fb)={vdd}
.nodeset v(xlane.xdeser.xdo4.ura_s)=0 v(xlane.xdeser.xdo4.ra)={vdd} v(xlane.xdeser.xdo4.urb_s)=0 v(xlane.xdeser.xdo4.rb)={vdd} v(xlane.xdeser.xdo4.urc_s)=0 v(xlane.xdeser.xdo4.rc)={vdd} v(xlane.xdeser.xdo4.ufa_s)=0 v(xlane.xdeser.xdo4.fa)={vdd} v(xlane.xdeser.xdo4.ufb_s)=0 v(xlane.xdeser.xdo4.fb)={vdd}
.nodeset v(xlane.xdeser.xee4.ura_s)=0 v(xlane.xdeser.xee4.ra)={vdd} v(xlane.xdeser.xee4.urb_s)=0 v(xlane.xdeser.xee4.rb)={vdd} v(xlane.xdeser.xee4.urc_s)=0 v(xlane.xdeser.xee4.rc)={vdd} v(xlane.xdeser.xee4.ufa_s)=0 v(xlane.xdeser.xee4.fa)={vdd} v(xlane.xdeser.xee4.ufb_s)=0 v(xlane.xdeser.xee4.fb)={vdd}
.nodeset v(xlane.xdeser.xa0.ura_s)=0 v(xlane.xdeser.xa0.ra)={vdd} v(xlane.xdeser.xa0.urb_s)=0 v(xlane.xdeser.xa0.rb)={vdd} v(xlane.xdeser.xa0.urc_s)=0 v(xlane.xdeser.xa0.rc)={vdd} v(xlane.xdeser.xa0.ufa_s)=0 v(xlane.xdeser.xa0.fa)={vdd} v(xlane.xdeser.xa0.ufb_s)=0 v(xlane.xdeser.xa0.fb)={vdd}
.nodeset v(xlane.xdeser.xb0.ura_s)=0 v(xlane.xdeser.xb0.ra)={vdd} v(xlane.xdeser.xb0.urb_s)=0 v(xlane.xdeser.xb0.rb)={vdd} v(xlane.xdeser.xb0.urc_s)=0 v(xlane.xdeser.xb0.rc)={vdd} v(xlane.xdeser.xb0.ufa_s)=0 v(xlane.xdeser.xb0.fa)={vdd} v(xlane.xdeser.xb0.ufb_s)=0 v(xlane.xdeser.xb0.fb)={vdd}
.nodeset v(xlane.xdeser.xa1.ura_s)=0 v(xlane.xdeser.xa1.ra)={vdd} v(xlane.xdeser.xa1.urb_s)=0 v(xlane.xdeser.xa1.rb)={vdd} v(xlane.xdeser.xa1.urc_s)=0 v(xlane.xdeser.xa1.rc)={vdd} v(xlane.xdeser.xa1.ufa_s)=0 v(xlane.xdeser.xa1.fa)={vdd} v(xlane.xdeser.xa1.ufb_s)=0 v(xlane.xdeser.xa1.fb)={vdd}
.nodeset v(xlane.xdeser.xb1.ura_s)=0 v(xlane.xdeser.xb1.ra)={vdd} v(xlane.xdeser.xb1.urb_s)=0 v(xlane.xdeser.xb1.rb)={vdd} v(xlane.xdeser.xb1.urc_s)=0 v(xlane.xdeser.xb1.rc)={vdd} v(xlane.xdeser.xb1.ufa_s)=0 v(xlane.xdeser.xb1.fa)={vdd} v(xlane.xdeser.xb1.ufb_s)=0 v(xlane.xdeser.xb1.fb)={vdd}
.nodeset v(xlane.xdeser.xf0.ura_s)=0 v(xlane.xdeser.xf0.ra)={vdd} v(xlane.xdeser.xf0.urb_s)=0 v(xlane.xdeser.xf0.rb)={vdd} v(xlane.xdeser.xf0.urc_s)=0 v(xlane.xdeser.xf0.rc)={vdd} v(xlane.xdeser.xf0.ufa_s)=0 v(xlane.xdeser.xf0.fa)={vdd} v(xlane.xdeser.xf0.ufb_s)=0 v(xlane.xdeser.xf0.fb)={vdd}
.nodeset v(xlane.xdeser.xf1.ura_s)=0 v(xlane.xdeser.xf1.ra)={vdd} v(xlane.xdeser.xf1.urb_s)=0 v(xlane.xdeser.xf1.rb)={vdd} v(xlane.xdeser.xf1.urc_s)=0 v(xlane.xdeser.xf1.rc)={vdd} v(xlane.xdeser.xf1.ufa_s)=0 v(xlane.xdeser.xf1.fa)={vdd} v(xlane.xdeser.xf1.ufb_s)=0 v(xlane.xdeser.xf1.fb)={vdd}
.nodeset v(xlane.xdeser.xretime_de.um_s)=0 v(xlane.xdeser.xretime_de.us_s)=0
.nodeset v(xlane.xdeser.xretime_ee.um_s)=0 v(xlane.xdeser.xretime_ee.us_s)=0
* States of the slicers' output latches and the tap-1 muxes, each q against its qb and d against its db
* Every clock is low at the operating point, so all of these latches hold, and q and qb carry the same mux load.
* They are held at these values while the operating point is found and let go when the transient starts: as
* starting guesses alone, source stepping failed in clock_delay.sp at tt.
.ic v(xlane.de)=0 v(xlane.deb)={vdd} v(xlane.do)=0 v(xlane.dob)={vdd} v(xlane.ee)=0 v(xlane.eeb)={vdd}
.ic v(xlane.ee_dummy)=0 v(xlane.ee_dummyb)={vdd}
.ic v(xlane.xeven.qp)=0 v(xlane.xeven.qpb)={vdd} v(xlane.xeven.qm)=0 v(xlane.xeven.qmb)={vdd}
.ic v(xlane.xodd.qp)=0 v(xlane.xodd.qpb)={vdd} v(xlane.xodd.qm)=0 v(xlane.xodd.qmb)={vdd}
.ic v(xlane.qerr)=0 v(xlane.qerrb)={vdd} v(xlane.qdummy)=0 v(xlane.qdummyb)={vdd}
* Starting states of the slicers, in precharge
* With the equalisers across dm, dp and om, op, source stepping for the lane at ff with doubled wires failed
* from ngspice's first guess; it settles from the precharge levels.
.nodeset v(xlane.xeven.xplus.dm)={vdd} v(xlane.xeven.xplus.dp)={vdd} v(xlane.xeven.xplus.om)={vdd} v(xlane.xeven.xplus.op)={vdd} v(xlane.xeven.xplus.omb)=0 v(xlane.xeven.xplus.opb)=0
.nodeset v(xlane.xeven.xminus.dm)={vdd} v(xlane.xeven.xminus.dp)={vdd} v(xlane.xeven.xminus.om)={vdd} v(xlane.xeven.xminus.op)={vdd} v(xlane.xeven.xminus.omb)=0 v(xlane.xeven.xminus.opb)=0
.nodeset v(xlane.xodd.xplus.dm)={vdd} v(xlane.xodd.xplus.dp)={vdd} v(xlane.xodd.xplus.om)={vdd} v(xlane.xodd.xplus.op)={vdd} v(xlane.xodd.xplus.omb)=0 v(xlane.xodd.xplus.opb)=0
.nodeset v(xlane.xodd.xminus.dm)={vdd} v(xlane.xodd.xminus.dp)={vdd} v(xlane.xodd.xminus.om)={vdd} v(xlane.xodd.xminus.op)={vdd} v(xlane.xodd.xminus.omb)=0 v(xlane.xodd.xminus.opb)=0
.nodeset v(xlane.xerr.dm)={vdd} v(xlane.xerr.dp)={vdd} v(xlane.xerr.om)={vdd} v(xlane.xerr.op)={vdd} v(xlane.xerr.omb)=0 v(xlane.xerr.opb)=0
.nodeset v(xlane.xdummy.dm)={vdd} v(xlane.xdummy.dp)={vdd} v(xlane.xdummy.om)={vdd} v(xlane.xdummy.op)={vdd} v(xlane.xdummy.omb)=0 v(xlane.xdummy.opb)=0
