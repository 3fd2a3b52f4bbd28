Loop margins against the aims of 60.5 and 55 degrees
====================================================

The phase margin and the CM loop margin are aimed at 60.5 and 55 degrees at
every corner on the extracted core, 10 % above the specification's limits
of 55 and 50 degrees, so that the rest of the macro can be drawn without
losing a row. Both limits are met at every corner, but the fast corners
miss the aims. The figures below are from `make check` on commit 42f5fa2
(extracted input core, other blocks schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - phase_margin (deg)
     - cm_loop_margin (deg)
   * - tt
     - 63.89
     - 57.76
   * - ss_hot
     - 66.55
     - 60.65
   * - ss_cold
     - 70.55
     - 62.88
   * - ff_cold
     - 60.62
     - 53.93
   * - ff_hot
     - 56.72
     - 51.95

Changes that moved them
-----------------------

No change of this work was aimed at the margins, and each one that moved
them is recorded in its own note.

1. The compact redraw of the input core with the earlier sizes cost 0.36
   deg of phase margin and 0.29 deg of CM loop margin at ff_hot, after the
   steering and balance rows got back their 1.2 um tracks (note on the loop
   margins of the compact core).
2. The bias and CMFB retune for the saturation margin gave 1 deg of phase
   margin at ff_hot (59.3 deg on the earlier layout), and a wider servo
   device with a larger integrating capacitor kept the CM loop margin at
   52.47 deg. NMOS cascodes 60 um wide, which would widen the BP window,
   cost 0.3 deg of CM loop margin and were not kept (note on the saturation
   margin).
3. The PMOS balance family on AP at twice the width and length cost about
   1 deg of phase margin at every corner on the schematic (61.36 deg at
   ff_hot against 62.28 deg), and the new devices of the drawn core add to
   it (note on the trimmed offset at mid-rail).

Status
------

The aims stay open on the pending list with these figures. No attempt
aimed at them was made, so none is counted, and the phase margin at ff_hot
keeps 1.72 deg and the CM loop margin 1.95 deg above the limits.
