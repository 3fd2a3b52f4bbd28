* ------------------------------------------------------------------------------
* hd3_fixture.spice    inverting unity-gain HD3 fixture
* ------------------------------------------------------------------------------

* The supply, bias, reference and codes come from benches/fixture.spice, which
* the deck includes ahead of this file.

* Each run starts from a supply ramp with every node at 0 V, as the chip
* does, so no operating point is solved. The ramp is short, and start-up
* takes about 1 us more.
.param supply_start = 0
.param ramp         = 1u

* ------------------------------------------------------------------------------
* Differential source, 2 Vpp at 1 MHz
* ------------------------------------------------------------------------------
vscm   scm      0        dc 1.65
vsigp  sigp     scm      sin(0  0.5 1meg)
vsign  sign     scm      sin(0 -0.5 1meg)
rsigp  sigp     srcp     50
rsign  sign     srcn     50

* ------------------------------------------------------------------------------
* Stage network
* ------------------------------------------------------------------------------
xrinp  srcp     inp      r20k
xrinn  srcn     inn      r20k
xrfbp  outn     inp      r20k
xrfbn  outp     inn      r20k
cloadp outp     0        2p
cloadn outn     0        2p

xdut   vdd 0 inp inn outp outn vocm ibias
+      ntrim4 ntrim3 ntrim2 ntrim1 ntrim0 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0
+      garnet_rail

* ------------------------------------------------------------------------------
* Runs at input CM 0.9, 1.65 and 2.4 V
* ------------------------------------------------------------------------------
* The source common mode is 2 x Vicm - VOCM (0.15, 1.65 and 3.15 V). Five
* periods cover the ramp and settling, and two are analysed by
* benches/hd3_post.py, which also checks that the output CM has settled.
* Tolerances are tight because the third harmonic sits near 0.1 mV, well
* inside the default step error.
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear

.control
save outp outn

alter vscm dc = 0.15
tran 1n 7u 0 1n uic
write hd3_0p9.raw v(outp) v(outn)
destroy all

alter vscm dc = 1.65
tran 1n 7u 0 1n uic
write hd3_1p65.raw v(outp) v(outn)
destroy all

alter vscm dc = 3.15
tran 1n 7u 0 1n uic
write hd3_2p4.raw v(outp) v(outn)
destroy all
.endc
