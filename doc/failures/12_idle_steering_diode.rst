Idle steering diode
===================

With the input core drawn, the ac, cmloop, noise and fold benches still lost
operating points at ss, 3.0 V, -40 C (near 2.0 and 2.3 V input CM, and near
0 V in cmloop), and a few trim samples lost theirs at 2.8 V, -40 C. The
operating-point note lists what was tried before the cause was found.

Cause
-----

ngspice sets the circuit up again for every analysis, so every op starts
Newton from zero and the start guesses, never from the solution of the step
before. Only a DC sweep carries its solution from point to point. A scratch
DC sweep of the ac fixture from 0 V to VDD in 6.25 mV steps, on the extracted
core at ss_cold, was smooth everywhere (no net moved more than 10 mV a step)
except at 1.994 V, where Newton failed from the point before, even with 400
iterations, and the fallback left the input CM at 3.64 V. The next point
returned to the smooth solution, so this is a failure of Newton at one point,
not a second state.

A 1 TOhm resistor to ground on groups of nets, and then on single nets,
located it. Only the one on dswn, the diode of the NMOS current switch,
removed the failure. Above the N takeover the NMOS switch is off and its diode
carries no current, so its node has almost no conductance. Its mirror dswp
does the same below the P takeover.

Fix
---

Each switch diode gets a bleed of 0.5 uA (xmbln, xmblp, 0.5 % of a tail),
which also keeps the balance diodes behind them conducting. The copies stay
below the 2 % that the design review's finding S4 allows uncancelled: 1.25 uA
into the other tail and about 0.03 uA into a DAC reference. The same scratch
sweep then ran from 0 V to 3.0 V with no gmin stepping after its first point,
with bleeds of 1 uA and of 0.5 uA.

The sweeps were changed at the same time. The ac, cmloop and noise benches
now run one DC sweep of the input CM in quarter-grid steps, set the start
guesses of every step to the sweep's solution there (alterparam and reset),
and check that the step's own op lands in the same state, within 5 mV of
the sweep's differential output. With both changes a scratch copy of the ac
bench at ss_cold on the extracted core ran all 121 steps with no fallback in
6 minutes, about a third of its earlier time.

In the whole run of the benches on the extracted core (`signoff sim signoff/garnet_rail.toml ac cmloop noise hd3 stage startup power fold`, all five
corners), no ac, cmloop or noise step fell back to a transient op, and the
fold bench needed no restart after its first point.

