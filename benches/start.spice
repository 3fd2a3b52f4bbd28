* ------------------------------------------------------------------------------
* start.spice    operating-point start guesses of the whole OTA
* ------------------------------------------------------------------------------

* Newton from zero finds no operating point in the takeover windows at the
* cold corners, so every node of the summing stage and the CMFB that sets a
* loop's state is given a guess. The guesses name nets inside xdut, which a stand-in for the OTA or a bench
* of one block lacks, so they sit apart from the fixture. ngspice also holds
* the first point of a uic transient to the guesses, so they scale with
* supply_start and read zero where the supply ramps from zero. A deck that
* steps the input CM moves the guesses to the solution of its own DC sweep of
* the input CM (alterparam and reset), so Newton starts next to the solution.
.param default_ap = {vdd-0.42}  default_an = {vdd-0.42}  default_bp = 0.35  default_bn = 0.35
.param default_gpp = {vdd-0.85}  default_gpn = {vdd-0.85}  default_gnp = 0.84  default_gnn = 0.84
.param default_vbn = 0.88  default_vbnc = 1.25  default_vbp = {vdd-0.9}  default_vbpc = {vdd-1.39}
.param default_vswn = 1.2  default_vswp = {vdd-1.2}
.param default_vabn = 1.96  default_vabp = {vdd-1.96}  default_rn = 0.88  default_rp = {vdd-0.9}
.param default_vcms = {vocm}  default_sink = 0.93  default_ref = 0.94  default_tail = {vocm+0.92}
.param default_vtail = {vocm+0.92}  default_vdio = 0.86  default_servo = 1.3
.param default_tn = 0.45  default_tp = 1.2  default_swn = 1.2  default_swp = {vdd-1.2}
.param default_dswn = {vdd-1.0}  default_dswp = 0.15  default_dn2 = 0.9  default_dp2 = {vdd-0.2}
.param default_refn = 0.6  default_refp = {vdd-1.0}
.param default_nref = 0.3  default_nswn = 0.9  default_nswp = {vdd-1.0}  default_pref = {vdd-0.38}
.param default_zpp = {vocm}  default_znp = {vocm}  default_zpn = {vocm}  default_znn = {vocm}

.param guess_ap = {default_ap}  guess_an = {default_an}  guess_bp = {default_bp}  guess_bn = {default_bn}  guess_gpp = {default_gpp}  guess_gpn = {default_gpn}
.param guess_gnp = {default_gnp}  guess_gnn = {default_gnn}  guess_vbn = {default_vbn}  guess_vbnc = {default_vbnc}  guess_vbp = {default_vbp}  guess_vbpc = {default_vbpc}
.param guess_vswn = {default_vswn}  guess_vswp = {default_vswp}  guess_vabn = {default_vabn}  guess_vabp = {default_vabp}  guess_rn = {default_rn}  guess_rp = {default_rp}
.param guess_vcms = {default_vcms}  guess_sink = {default_sink}  guess_ref = {default_ref}  guess_tail = {default_tail}  guess_vtail = {default_vtail}  guess_vdio = {default_vdio}
.param guess_servo = {default_servo}  guess_tn = {default_tn}  guess_tp = {default_tp}  guess_swn = {default_swn}  guess_swp = {default_swp}  guess_dswn = {default_dswn}
.param guess_dswp = {default_dswp}  guess_dn2 = {default_dn2}  guess_dp2 = {default_dp2}  guess_refn = {default_refn}  guess_refp = {default_refp}
.param guess_nref = {default_nref}  guess_nswn = {default_nswn}  guess_nswp = {default_nswp}  guess_pref = {default_pref}
.param guess_zpp = {default_zpp}  guess_znp = {default_znp}  guess_zpn = {default_zpn}  guess_znn = {default_znn}

.nodeset v(OUTP)={supply_start*vocm} v(OUTN)={supply_start*vocm} v(IBIAS)={supply_start*0.86}
+ v(xdut.ap)={supply_start*guess_ap} v(xdut.an)={supply_start*guess_an}
+ v(xdut.bp)={supply_start*guess_bp} v(xdut.bn)={supply_start*guess_bn}
+ v(xdut.gpp)={supply_start*guess_gpp} v(xdut.gpn)={supply_start*guess_gpn}
+ v(xdut.gnp)={supply_start*guess_gnp} v(xdut.gnn)={supply_start*guess_gnn}
+ v(xdut.vbn)={supply_start*guess_vbn} v(xdut.vbnc)={supply_start*guess_vbnc}
+ v(xdut.vbp)={supply_start*guess_vbp} v(xdut.vbpc)={supply_start*guess_vbpc}
+ v(xdut.vswn)={supply_start*guess_vswn} v(xdut.vswp)={supply_start*guess_vswp}
+ v(xdut.xsum.vabn)={supply_start*guess_vabn} v(xdut.xsum.vabp)={supply_start*guess_vabp}
+ v(xdut.xsum.rn)={supply_start*guess_rn} v(xdut.xsum.rp)={supply_start*guess_rp}
+ v(xdut.xcm.vcms)={supply_start*guess_vcms} v(xdut.xcm.sink)={supply_start*guess_sink}
+ v(xdut.xcm.ref)={supply_start*guess_ref} v(xdut.xcm.tail)={supply_start*guess_tail}
+ v(xdut.xcm.vtail)={supply_start*guess_vtail} v(xdut.xcm.vdio)={supply_start*guess_vdio}
+ v(xdut.xcm.servo)={supply_start*guess_servo}
+ v(xdut.xin.tn)={supply_start*guess_tn} v(xdut.xin.tp)={supply_start*guess_tp}
+ v(xdut.xin.swn)={supply_start*guess_swn} v(xdut.xin.swp)={supply_start*guess_swp}
+ v(xdut.xin.dswn)={supply_start*guess_dswn} v(xdut.xin.dswp)={supply_start*guess_dswp}
+ v(xdut.xin.dn2)={supply_start*guess_dn2} v(xdut.xin.dp2)={supply_start*guess_dp2}
+ v(xdut.xin.refn)={supply_start*guess_refn} v(xdut.xin.refp)={supply_start*guess_refp}
+ v(xdut.xbias.nref)={supply_start*guess_nref} v(xdut.xbias.nswn)={supply_start*guess_nswn}
+ v(xdut.xbias.nswp)={supply_start*guess_nswp} v(xdut.xbias.pref)={supply_start*guess_pref}
+ v(xdut.xout.zpp)={supply_start*guess_zpp} v(xdut.xout.znp)={supply_start*guess_znp}
+ v(xdut.xout.zpn)={supply_start*guess_zpn} v(xdut.xout.znn)={supply_start*guess_znn}
