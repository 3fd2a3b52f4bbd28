Loop margins of the compact input core
======================================

The input core was redrawn within its area budget of 0.08 mm2 (from
336 x 464 um to 198.6 x 380.7 um, 0.0756 mm2). The first compact layouts
kept the phase margin and the CM loop margin at ff_hot above their limits,
but below those of the earlier layout. Each figure below is from
`signoff sim signoff/garnet_rail.toml ac --corner ff_hot` or
`signoff sim signoff/garnet_rail.toml cmloop --corner ff_hot` on the
extracted core, other blocks schematic.

Attempts
--------

The table below gives the layouts that were simulated, against the earlier
layout of commit 773de5b (results table of the README).

.. list-table::
   :header-rows: 1

   * - Layout
     - Area (mm2)
     - phase_margin (deg)
     - cm_loop_margin (deg)
   * - Earlier layout, one row per group, caps above the rows
     - 0.156
     - 58.3
     - 52.52
   * - Commit 0b583ef, 0.8 um tracks, channel below the rows, caps over the DAC arrays
     - 0.0689
     - 58.01
     - 51.15
   * - Scratch state after 826d46a, as above with spaced input trunks and folded tracks
     - 0.0713
     - not run
     - 50.96
   * - Commit 028c648, channel below the balance rows, caps beside the DAC switch rows
     - 0.0713
     - 58.02
     - 51.77
   * - As above with 1.2 um tracks in the steering and balance rows
     - 0.0756
     - 57.94
     - 52.23

Cause
-----

The extracted netlists of `signoff sim signoff/input_core.toml core_bw`
give the wire capacitance of each net. Against the earlier layout, the
folded nodes are unchanged (102 to 109 fF against 100 to 113 fF), but at
commit 028c648 the steering and balance nets had gained 9 to 61 fF each:
dswp 423 to 484 fF, refp 269 to 311 fF, tn 263 to 300 fF, dswn 211 to
242 fF, dn2 147 to 173 fF and dp2 123 to 152 fF. Every channel had moved
from a 1.2 um to a 0.8 um track pitch, and the steering array of xmnd1,
xmns1 and xmnc1 is folded over three lines, each with its own buses. In the
layout of commit 0b583ef the bottom plates of the switch-gate caps (swn,
swp) also lay over the P DAC array and coupled 30 fF from swn into refp.

Fix
---

The caps stand beside the DAC switch rows, over no device, and the
steering and balance rows (nsteer, ptail, pbal, nbal) keep 1.2 um tracks.
This brings dswp to 445 fF, tn to 278 fF, dn2 to 149 fF and dp2 to 135 fF.
The CM loop margin is 0.29 deg and the phase margin 0.36 deg below the
earlier layout, and both rows are met.
