* ------------------------------------------------------------------------------
* start.spice    operating-point start guesses of the whole OTA
* ------------------------------------------------------------------------------

* The guesses name nets inside xdut, which a stand-in for the OTA or a bench
* of one block lacks, so they sit apart from the fixture. ngspice also holds
* the first point of a uic transient to the guesses, so they scale with
* supply_start and read zero where the supply ramps from zero.
.nodeset v(OUTP)={supply_start*vocm} v(OUTN)={supply_start*vocm}
+ v(xdut.ap)={supply_start*(vdd-0.42)} v(xdut.an)={supply_start*(vdd-0.42)}
+ v(xdut.bp)={supply_start*0.35} v(xdut.bn)={supply_start*0.35} v(IBIAS)={supply_start*0.86}
+ v(xdut.vbn)={supply_start*0.88} v(xdut.vbnc)={supply_start*1.25}
+ v(xdut.vbp)={supply_start*(vdd-0.9)} v(xdut.vbpc)={supply_start*(vdd-1.39)}
+ v(xdut.vswn)={supply_start*1.2} v(xdut.vswp)={supply_start*(vdd-1.2)}
+ v(xdut.gpp)={supply_start*(vdd-0.85)} v(xdut.gnp)={supply_start*0.84}
+ v(xdut.gpn)={supply_start*(vdd-0.85)} v(xdut.gnn)={supply_start*0.84}
