Output quiescent current above design and rising with supply
============================================================

The class-AB outputs idled at 574, 605 and 636 uA a side at 3.0, 3.3 and
3.6 V (tt, 25 C), against 400 uA designed and a budget of 300 to 450 uA, so
the current rose by 10.8 % from 3.0 to 3.6 V. The figures are the drain
currents of xmopp and xmonp read in scratch operating-point runs of the
inverting stage at rest (input CM 1.65 V), outside the repository.

Cause
-----

The translinear loop copies the output devices with diode replicas, which sit
at their own gate voltage (about 0.8 V) while the output devices sit at half
the supply. The floating devices see 1.6 V against about 1.0 and 1.2 V for
their copies. At L = 0.5 um the extra drain voltage raises the output current,
and the excess grows with the supply.

Fix
---

Lengthening every device of the loop was tried first. With output devices and
replicas at L = 1 um the outputs still idled at 537 to 591 uA (9.9 % over the
supply range), and the fourfold gate area of the output devices would have
loaded the first stage. Lengthening only the floating devices and their
copies to L = 1 um left 562 to 602 uA and cut the supply dependence to 7.1 %,
because their Vds differs most from their copies'. The stack current was then
set by simulation to 32.5 uA (xmrps, xmrns in summing), which gives 370 to
443 uA over the five corners and 3.0 to 3.6 V, and 7 to 10 % from 3.0 to
3.6 V, in the same scratch runs. At tt the ac bench then read 66 deg of phase
margin and 58 MHz of UGB (`signoff sim signoff/garnet_rail.toml ac --corner
tt`, schematic).
