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

Open. With the present schematic the ac bench (``signoff sim
signoff/garnet_rail.toml ac --corner CORNER``) converges at every step at
tt, ss_hot and ff_hot, and falls back to a transient operating point 18
times at ss_cold (input CM 1.1 to 1.3 V) and 12 times at ff_cold (1.5 and
1.6 V). The trim bench at tt completed one of two samples and stopped at
2.8 V in the other. A start-up path for the CMFB error amplifier tail and
the output gate nodes is the next thing to try.
