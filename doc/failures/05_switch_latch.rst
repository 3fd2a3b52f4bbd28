Both current switches on at the slow cold corner
================================================

At ss, 3.0 V, -40 C the unity-feedback fixture found no operating point at
1.65 V input common mode, and a DC sweep of the input common mode jumped
between output common modes of 1.45 and 1.94 V from 1.3 to 1.7 V. Both
switches conducted at once (110 uA in the NMOS switch and 60 uA in the PMOS
switch at 1.3 V), so neither pair had a tail. The figures come from scratch
operating-point runs outside the repository.

Cause
-----

Two faults added up. The switch references were two stacked diodes each, so
VSWN rose and VSWP fell by twice the threshold shift, and at 3.0 V the NMOS
switch window lay above the PMOS one. Also, each switch could steer back the
current that the other switch had steered into its tail, a loop with a gain
of r squared (2.25), which holds both switches on once they overlap.

Fix
---

Each reference is now one unit diode plus a drop across an rppd (VSWN near
1.13 V, VSWP near VDD - 1.15 V at tt), which leaves a gap at every corner.
A first repair also made each switch diode give up a copy of the current
steered in from the other pair (xmnsub and xmpsub in input_core). Those two
devices closed a loop of gain r^2 (1 - f_n)(1 - f_p) through both switch
diodes, about 2.25 at mid-rail where both switches are nearly off, which is
itself a second DC state, so they were removed. The loop left through the
two tails has a gain of r_n r_p f_n f_p, where f is the share of its tail
node that a switch takes.

With r_n = 2.5 and r_p = 2.17 a scratch DC sweep of the ac fixture, run
from 1.65 V down to 0 V, up to VDD and down again in 25 mV steps, read a
largest r_n r_p f_n f_p of 1.0e-4 (ss, 3.0 V, 85 C, at 1.32 V) and 1.3e-5
(ss, 3.0 V, -40 C, at 1.35 V). The up and down sweeps agreed within
0.001 mV of output CM and differential output at tt, ss_hot, ff_cold and
ff_hot, and within 0.81 mV of output CM at ss_cold, where one point of the
down sweep near 0.17 V lost its DC solution. Between the windows the two
shares add up to 0.002 or less at ss, 3.0 V, -40 C and 0.000 at ff, 3.6 V,
-40 C.
