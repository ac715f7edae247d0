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
