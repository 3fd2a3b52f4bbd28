CM loop margin inside the takeover windows
==========================================

The cmloop bench at tt read 70 to 75 degrees of CM margin with one pair
alone, but -9.7 degrees at 1.1 V input common mode and 17 degrees at 2.1 V,
inside the two takeover windows. A 20 mV VOCM step at 1.3 V overshot by
about 96 % and rang near 5 MHz in a scratch transient. The CM margin row
(50 degrees or more) is still missed.

Cause
-----

In the fixture the input common mode follows the output common mode. Inside
a takeover, an input CM change moves tail current between a pair and its
switch at once, while the copies that rebalance the folded branches (R2)
follow only after two mirror stages. Above a few MHz the branches are
therefore out of balance in proportion to the input CM, a positive CM path
as strong as the CMFB itself.

Attempts
--------

Each attempt was run with a reduced cmloop sweep (input CM 0.9 to 1.2 V and
1.9 to 2.3 V) at tt, outside CI. The figure is the worst margin.

.. list-table::
   :header-rows: 1

   * - Attempt
     - N takeover
     - P takeover
   * - Error amplifier at twice the current, steering mirror 1:1
     - -3.3 deg
     - 17.9 deg
   * - Both switches a quarter of their width
     - 1.1 deg
     - 12.0 deg
   * - Switch gates tied to their tail nodes by 2 pF, 35 kOhm reference
     - 25.1 deg
     - 36.9 deg
   * - As above with 150 kOhm rppd in series with each switch gate
     - 40.4 deg
     - 65.4 deg
   * - N gate 300 kOhm and 6 pF, VSWN 50 mV higher
     - 43.7 deg
     - 65.4 deg

The first circuit kept the 150 kOhm filter on the PMOS switch, 300 kOhm and
2 pF on the NMOS switch and the higher VSWN (40.6 deg at 1.2 V).

Body effect of the NMOS switch
------------------------------

After the subtraction devices were removed (see the switch latch note), the
cmloop bench read 50.0 deg at tt, 1.2 V, and 66.5 deg or more in the P
takeover. The later attempts below ran the cmloop deck on a scratch copy
with input CM steps of 50 mV across the N takeover (1.0 to 1.4 V), at tt,
on the schematic. The figure is the worst margin.

.. list-table::
   :header-rows: 1

   * - Attempt
     - N takeover
   * - NMOS gate filter cap 6 pF to tn, 300 kOhm
     - 51.9 deg
   * - Switch body tied to tn (diagnosis only, not buildable)
     - 66.2 deg
   * - 1 pF from the switch gate to each input, 300 kOhm, r_n = 2.5
     - 60.8 deg
   * - 0.5 pF to each input, 600 kOhm, r_n = 2.5
     - 52.5 deg
   * - 2 pF to tn, 300 kOhm, r_n = 2.5 (for comparison)
     - 34.4 deg

The PMOS switch shares its well with its tail node, but the NMOS switch has
its body on VSS. With its gate tied to tn, a CM step still moved its
current through the body effect, by roughly gmb/gm of the unfiltered path,
and the higher steering ratio made that path stronger. Tying the body to
tn removed most of the loss, which located the path.

Fix
---

The NMOS switch gate filter returns to the inputs through 1 pF on each
(xcswn1, xcswn2), so at the CM crossover the switch gate moves with the
pair's gates and the split of the tail between pair and switch holds,
body effect included. The differential signal cancels at the switch gate,
but each input carries the extra 1 pF. The 0.5 pF version lost most of the
gain, because the long filter resistor and the switch add parasitic
capacitance at the gate.

The cmloop bench (``signoff sim signoff/garnet_rail.toml cmloop --corner
CORNER``, schematic, 100 mV steps) then read 61.3 deg at tt, 64.7 deg at
ss_hot and 55.4 deg at ff_hot, and 59.4 deg at tt after the NMOS balance
copies were widened. It has not been run at ss_cold and ff_cold on this
circuit, where the ac bench still loses some operating points (see the
operating-point note).

With the input core drawn and the output quiescent current brought down to
about 400 uA a side, the cmloop bench on the extracted core read 53.6 deg at
tt, 48.3 deg at ff_cold and 47.2 deg at ff_hot (25 mV steps). Two more
changes were then made, each run at ff_hot with 100 mV steps
(`signoff sim signoff/garnet_rail.toml cmloop --corner ff_hot`, extracted
core), in a scratch worktree.

.. list-table::
   :header-rows: 1

   * - Change
     - ff_hot
   * - Miller nulling resistors doubled to about 1 kOhm
     - 48.6 deg
   * - Steering diode of the error amplifier doubled (CM gain halved)
     - 40.3 deg, and the output CM left its range; not kept
   * - CMFB servo tail halved and its capacitor doubled (zero four times
       lower)
     - 51.6 deg
   * - Servo capacitor doubled again, to 8 pF
     - 52.3 deg

Halving the CM loop gain lowered the crossover toward the servo zero, which
then cost more phase than the other poles gave back. The slower servo (5 uA
tail, 8 pF) pushed start-up to 11.9 us at tt and 15.2 us at ss_hot against
the 10 us limit (`signoff sim signoff/garnet_rail.toml startup --corner
tt,ss_hot`, extracted core), so it was taken back, and start-up then read
1.07 us or less at every corner. The design keeps only the 1 kOhm nulling
resistors, and the row stays on the pending list at 48.6 deg at ff_hot and
51.3 deg at ff_cold (the 100 mV-step runs above), with no figure at
ss_cold.

Balance mirrors
---------------

The ac and cmloop benches were then changed to reach every operating point
by continuation (see the idle steering diode note), which gave the first
whole cmloop sweep at ff_hot on the extracted core with the 1 kOhm nulling
resistors. In a scratch copy of that deck (100 mV steps, then 50 mV steps
across each window) the CM UGB was about 6 MHz, the margin was 62 to 70 deg
outside the windows, and it fell to 48.4 deg at 1.1 V and 59.1 deg at 2.7 V.
The balance path of each steering mirror has two mirror poles (switch diode,
then balance diode), while the steered tail current needs one, so the
balance diodes and their copies were shortened at the same current density.

.. list-table::
   :header-rows: 1

   * - Change (ff_hot, 50 mV steps across the window)
     - N takeover
     - P takeover
   * - None
     - 48.4 deg
     - 59.1 deg
   * - NMOS balance mirror (dn2) at L = 1 um, half the width
     - 57.6 deg
     -
   * - As above, and the NMOS switch diode mirror (dswn) at L = 0.5 um
     - 57.7 deg
     -
   * - PMOS balance mirror (dp2) at L = 0.5 um, half the width
     -
     - 62.4 deg

   * - NMOS balance mirror at L = 1.5 um, three quarters of the width
     - 53.8 deg
     -

At L = 1 um the NMOS balance copies lost accuracy at the cold corners: a DC
sweep of the ac fixture put the output CM 37.9 mV below VOCM at ss_cold with
the P pair alone, beyond the range of the CMFB servo, and widening the
copies by 10 % moved the error to 12.9 mV above VOCM at ff_hot. At 1.5 um
the same sweeps stayed within 3.5 mV at every corner. The NMOS balance
mirror was therefore set to L = 1.5 um (xmnd2 to xmnrp), the PMOS balance
mirror to L = 0.5 um (xmpd2 to xmprp), and the switch diode mirrors were
left as they were.

Result
------

With both balance mirrors shortened and r_p raised to 2.39 (see the UGB
flatness note), the cmloop bench on the extracted core read 59.3 deg at tt,
62.5 deg at ss_hot, 64.7 deg at ss_cold, 55.0 deg at ff_cold and 53.3 deg at
ff_hot, the worst corner, in 25 mV steps with every operating point plain. The run was
`signoff sim signoff/garnet_rail.toml ac cmloop noise hd3 stage startup power fold` at all five corners.


The nulling resistors were later lowered to about 0.75 kOhm for UGB
flatness at worst-case passives (see that note). The cmloop bench then read
58.4 deg at tt, 61.6 deg at ss_hot, 63.7 deg at ss_cold, 54.1 deg at
ff_cold and 52.5 deg at ff_hot (`signoff sim signoff/garnet_rail.toml ac
cmloop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`, extracted core, 25 mV
steps, scratch worktree). The figures of the whole CI run are in the table
of results in README.
