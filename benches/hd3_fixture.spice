* ------------------------------------------------------------------------------
* hd3_fixture.spice    inverting unity-gain HD3 fixture
* ------------------------------------------------------------------------------

* The supply, bias, reference and codes come from benches/fixture.spice, which
* the deck includes ahead of this file.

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
* The source common mode is 2 x Vicm - VOCM (0.15, 1.65 and 3.15 V). Three
* periods settle and two are analysed by benches/hd3_post.py. Tolerances are
* tight because the third harmonic sits near 0.1 mV, well inside the default
* step error.
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear

.control
save outp outn

alter vscm dc = 0.15
tran 1n 5u 0 1n
write hd3_0p9.raw v(outp) v(outn)
destroy all

alter vscm dc = 1.65
tran 1n 5u 0 1n
write hd3_1p65.raw v(outp) v(outn)
destroy all

alter vscm dc = 3.15
tran 1n 5u 0 1n
write hd3_2p4.raw v(outp) v(outn)
destroy all
.endc
