garnet_rail closed-loop HD3 testbench
* ------------------------------------------------------------------------------
* hd3.sp    closed-loop HD3 over input common mode
* ------------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../design/garnet_rail.spice
.include hd3_fixture.spice

* Start guesses for the operating point ahead of the transient
.nodeset v(outp)={vocm} v(outn)={vocm} v(xdut.ap)={vdd-0.42} v(xdut.an)={vdd-0.42} v(xdut.bp)=0.35 v(xdut.bn)=0.35 v(ibias)=0.86 v(xdut.vbn)=0.88 v(xdut.vbnc)=1.25 v(xdut.vbp)={vdd-0.9} v(xdut.vbpc)={vdd-1.39} v(xdut.vswn)=1.2 v(xdut.vswp)={vdd-1.2} v(xdut.gpp)={vdd-0.85} v(xdut.gnp)=0.84 v(xdut.gpn)={vdd-0.85} v(xdut.gnn)=0.84

.end
