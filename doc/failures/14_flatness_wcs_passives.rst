UGB flatness at fast MOS with worst-case passives
=================================================

Once the ac bench of the whole OTA was added to the crossings, a scratch run
of it at ff MOS, 3.6 V, -40 C with wcs resistors and capacitors read a UGB
flatness of 20.1 % against the 15 % limit (UGB 110 to 141 MHz, PM 75.8 deg
or more), with humps at input CM 1.15 V and 2.45 V. The same MOS corner
with bcs passives (ff_cold) read 13.7 %, with only the resistors at wcs
17.6 % (UGB 125 MHz, PM 67.2 deg), and with only the capacitors at wcs
14.3 %. The runs were `signoff sim benches/crossings.toml ac --corner
CORNER` on a scratch copy of the crossings configuration with the extra
corners, extracted input core, 25 mV steps, with the Miller nulling
resistors at about 1 kOhm.

Cause
-----

The Miller nulling zero, at 1/(Cc (Rz - 1/gm)), sat near 177 MHz at
typical passives and lower with wcs resistors and capacitors, close to the
UGB at the fast corner. A zero near the crossover flattens the loop slope
there, so a given change of gm moves the UGB more than in proportion: the
core's gm hump of about 11 % in the takeover windows came out as about 28 %
of UGB from end to end.

Attempts
--------

Each attempt changed the four nulling resistors (xrzpp, xrznp, xrzpn,
xrznn) and was run at ff, 3.6 V, -40 C, wcs passives, as above.

.. list-table::
   :header-rows: 1

   * - Nulling resistors
     - Flatness
     - PM
   * - about 1 kOhm (l = 7.2 um, the design before)
     - 20.1 %
     - 75.8 deg
   * - about 0.75 kOhm (l = 5.4 um)
     - 12.7 %
     - 75.1 deg
   * - about 0.6 kOhm (l = 4.3 um)
     - 10.6 %
     - 69.6 deg

The resistor had been doubled from 0.5 to 1 kOhm for CM loop margin, which
gained only 1.4 deg at ff_hot (see the note on the CM margin in the
takeover windows).

Fix
---

The nulling resistors were set to about 0.75 kOhm (l = 5.4 um), which keeps
the zero above the UGB at wcs passives and gives up less phase margin than
0.6 kOhm. At the five sign-off corners the ac and cmloop benches
(`signoff sim signoff/garnet_rail.toml ac cmloop --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot`, extracted input core, 25 mV steps, in a
scratch worktree with this change alone) then read:

.. list-table::
   :header-rows: 1

   * - Row
     - 1 kOhm (whole run before)
     - 0.75 kOhm
   * - UGB flatness, worst
     - 13.8 % at ss_cold
     - 10.9 % at ff_cold
   * - Phase margin, worst
     - 64.5 deg at ff_hot
     - 58.3 deg at ff_hot
   * - UGB, lowest
     - 62.3 MHz at ss_hot
     - 56.9 MHz at ss_hot
   * - CM loop margin, worst
     - 53.3 deg at ff_hot
     - 52.5 deg at ff_hot

Every row is met. The phase margin at ff_hot now keeps 6 % over its
55 deg limit and the CM loop margin 5 % over its 50 deg limit, both short
of the 10 % aimed at; the figures of the whole run with the extracted
core are in the table of results in README.

The same crossings run (`make crossings`, doc/crossings.rst) read every row
of the ac bench met at all seven crossings with the 0.75 kOhm resistors:
UGB flatness 12.7 % at ff_wcs, the worst, and phase margin 56.9 deg at ss
MOS with bcs passives, the lowest.

Core gm bound at the fast crossing
----------------------------------

The input core's own row (core_gm, 1.15 to 2.4 mS, a project bound in the
input core's configuration) reads 2.443 mS at ff_wcs at its 2.4 V sample.
The wcs rppd in the window references (xr_swn, xr_swp in bias) shifts the
P takeover window by about 50 mV, so the 2.4 V sample lands on its gm
hump. A scratch copy of the core_gm deck stepped in fine input CM steps,
whose exact command and netlist (schematic or extracted core) were not
kept, showed that the hump already reaches 2.49 to 2.55 mS above 2.45 V at ff_cold, a sign-off
corner, between the row's three samples (0.9, 1.65, 2.4 V). The bound
stands for the UGB flatness of the whole OTA, which the ac bench judges
directly in 25 mV steps and which is met at every sign-off corner and
every crossing. The hump itself is set by the steering ratios, whose
attempts are in the UGB flatness note; no further attempt was made on the
core gm bound, and it stays on the pending list.
