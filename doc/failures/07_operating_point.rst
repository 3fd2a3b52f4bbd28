Operating point not found at some conditions
============================================

Since the switch steering loop was broken and the CMFB servo was added, a
plain operating point of the whole OTA often fails in ngspice, and ngspice
falls back to a transient operating point. In the trim fixture the plain
operating point fails at 2.8 V input common mode and 25 C, with the inputs
tied and in feedback alike, so the trim bench (which treats a fallback as an
error) stops at its first trim step in every sample. The ac bench loses its
operating point at a few input common modes at tt, ss_cold and ff_cold, and
the noise bench at 2.4 V at ff_cold. The same trim bench ran at tt, ss_hot
and ff_cold on the schematic of the widened NMOS pair (before both changes),
with offset_mv from 0.42 to 0.77 mV on two samples a corner.

Cause
-----

Two causes were mixed. The subtraction devices gave a second DC state in
the steering loop (see the switch latch note), and removing them made the
state unique: DC sweeps of the input CM up and down agree within 1 mV at
every corner. The remaining failure is the path Newton takes from the start
guess, not the solution itself.

At ff, 3.6 V, -40 C and 0.9 V input CM the plain operating point of the ac
fixture converges with no gmin stepping when every node starts from the
solution of a DC sweep. Starting from subsets of that solution, on top of
the fixture's own start guesses, gave the results below. Each run was a
scratch copy of the fixture, on the schematic.

.. list-table::
   :header-rows: 1

   * - Nodes given their solved value
     - Result
   * - none, bias, input core, summing stage, CMFB or output stage alone
     - transient op
   * - bias and input core together
     - transient op
   * - input core held off (both switch gates to their rails)
     - transient op
   * - summing stage and CMFB
     - converges
   * - CMFB error amplifier (sink, ref, tail, vcms) and the four output gate
       nodes
     - converges
   * - every node except those of the input core
     - converges

The failure therefore sits in how the CMFB error amplifier and the class-AB
gate nodes find their state from the start guess, outside the input core.
With the nodes of the input core alone fixed it still fails.

Attempts
--------

Each attempt below was run with a scratch copy of the ac fixture, a plain
operating point at each input CM, at ff, 3.6 V, -40 C, on the schematic.
None of them removed the fallback between 0.7 and 1.5 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Subtraction devices removed
     - fallback at 0.7 to 1.1 V and 1.5 V
   * - Ideal resistors in both switch gate filters, or no filter caps
     - fallback stays between 0.7 and 1.5 V
   * - Input CM shift fixed at (Vicm - VOCM) instead of the held CM
     - fallback at 1.1 to 2.0 V
   * - CMFB DC servo disconnected
     - fallback at 0.7 to 1.5 V

Because the failure is one of the Newton path, small changes move it. At tt
the first circuit with the new ratios lost the plain operating point at
0.8 V until the NMOS switch gate caps were turned round (bottom plate to the
inputs), after which every step converged.

Fix
---

The fixture and bench changes below were made in turn. Each was run with
`signoff sim signoff/garnet_rail.toml ac --corner CORNER`, on the schematic
unless said otherwise, and the count is of 'Transient op started' lines in
the run log.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Input CM held at DC by a 1e6 s low-pass of the output CM in the
       level shift, start guesses on the outputs, folded nodes and IBIAS
     - tt converges at every step. ss_cold and ff_cold still fall back in
       the N takeover window.
   * - Start guesses on the bias lines, output gates, summing replicas and
       CMFB nodes
     - ff_cold converges at every step, ss_cold falls back at 10 steps
   * - Guesses carried from the solution of the step before (alterparam and
       reset), a failed step solved again from its midpoint
     - ss_cold on the schematic converges, one step solved again
   * - Same, extracted input core
     - ss_cold still loses steps between 2.0 and 2.4 V in ac and near 0 V in
       cmloop, where the carried guesses lead Newton astray. A failed step
       is now solved again from the default guesses and then from half a
       step below.

A step that still falls back leaves the held input CM far off its target, so
the deck prints an error and signoff voids the run, and a sweep stops after
three lost steps. Simulator options were tried as well and none was kept.
Raising itl1, gmin or reltol did not help on a single failing point. Node
damping over a whole sweep at tt and spice3 gmin stepping (gminsteps = 10)
over eight steps at ss_cold each added failures. vntol = 1e-5, KLU and
rshunt = 1e12 each made one failing point converge, and none of them was run
over a whole sweep. Where the extracted core still loses steps at ss_cold the
rows stand in signoff/pending with this note as their record.

Later a bleed in each switch diode removed the cause, a node with no current (see the idle steering diode note).
