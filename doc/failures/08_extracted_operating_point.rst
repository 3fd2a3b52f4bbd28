Operating point lost with the first drawn core
==============================================

With the first layout of input_core, the ac bench at tt lost its operating
point at input common modes of 1.0, 2.8, 3.1 and 3.3 V. Gmin and source
stepping failed, ngspice fell back to a transient operating point, and the
held common mode of the fixture did not follow (2.64 V at the inputs for a
1.0 V target). The schematic found every point in the same bench. The runs
were `signoff sim signoff/garnet_rail.toml ac --corner tt` on the extracted
core and with `--schematic`.

Cause
-----

The switch-gate filter resistors were drawn as 20 and 10 rppd bars of 29 um
in series. Each bar is extracted as its own rppd, an OSDI element, so the
core held 30 resistors where the schematic holds two. With 4 and 2 bars of
145 um, one point (2.5 V) was still lost.

Fix
---

The filter resistors are now bars of 290 um (two for xrswn, one for xrswp)
standing beside the rows. The extracted core then gave every point at tt,
with a UGB of 57.8 MHz and a phase margin of 66.3 deg (59.7 MHz and
72.9 deg on the schematic). The operating point of the whole OTA remains
fragile, as the operating-point note describes.
