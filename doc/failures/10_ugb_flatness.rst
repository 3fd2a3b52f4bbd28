UGB flatness over the input common mode
=======================================

With both steering ratios at 1.5 the open-loop UGB at tt was 59.6 to
61.3 MHz where the PMOS pair is alone, 72.6 MHz with both pairs on, 67 MHz
where the NMOS pair is alone, and peaked at 73.9 and 75.2 MHz inside the two
takeover windows. The spread was 11.7 % from the mean on a 25 mV grid. The
figures come from a scratch copy of the ac deck stepped by 25 mV at tt, on
the schematic.

Cause
-----

A steered pair carries 2.5 to 2.8 times its own tail current, but its gm
grows only as about the 0.6th power of the current, so a ratio of 1.5 left
both ends below the middle. The window peaks come from the same law, since
halfway through a takeover the pair that gives up current loses less gm
than the other pair gains.

Fix
---

The ratios were raised to r_n = 2.5 (xmps1) and r_p = 2.17 (xmns1), with
the balance copies scaled to match (xmnbp, xmnbn, xmpap, xmpan), so that the
ends sit between the middle and the window peaks. The NMOS balance copies
were then widened from 79 to 83 um, because at ss, 3.0 V, -40 C the output
CM fell 18 mV below VOCM with the P pair alone, where the CMFB servo ran out
of range. A scratch DC sweep then held the output CM within 3.7 mV of VOCM
at tt, ss_cold, ff_cold and ff_hot.

The same 25 mV scratch deck then read a spread of 8.6 % at tt (71.7 to
81.4 MHz, PM 68.3 deg or more) and 8.9 % at ff_hot (69.6 to 81.8 MHz, PM
62.8 deg or more), with every operating point plain. The ac bench
(``signoff sim signoff/garnet_rail.toml ac --corner CORNER``, 100 mV steps)
read 7.8 % at tt, 6.7 % at ss_hot (UGB 56.6 MHz or more, PM 70.0 deg) and
8.6 % at ff_hot. At ss_cold and ff_cold it still loses some operating
points (see the operating-point note). The raised ratios cost trim range and CM margin, which the trim
range and CM margin notes cover.

Cold corners
------------

Once the ac bench reached every operating point (see the idle steering
diode note), the first whole sweeps at ss_cold and ff_cold on the extracted
core read 15.4 % and 14.6 %. The window peaks are the larger deviation at
both corners. Each attempt below scaled a steering mirror together with the
balance copies that follow it, in a scratch copy of the ac deck stepped by
50 mV, on the extracted core with the NMOS balance mirror at 1.5 um. The
figure is the spread from the mean.

.. list-table::
   :header-rows: 1

   * - r_n, r_p (times 2.5, 2.17)
     - ss_cold
     - ff_cold
     - tt
   * - 1.0, 1.0
     - 15.9 %
     - 14.6 %
     -
   * - 0.9, 1.0
     - 15.2 %
     - 13.0 %
     -
   * - 0.9, 0.9
     - 17.3 %
     - 14.6 %
     -
   * - 0.85, 0.9
     - 16.7 %
     - 13.7 %
     -
   * - 1.1, 1.1
     - 14.7 %
     - 15.2 %
     - 11.9 %
   * - 0.95, 1.15
     - 15.9 %
     - 12.7 %
     - 12.6 %
   * - 1.0, 1.1
     - 13.7 %
     - 13.1 %
     - 10.6 %

Lower ratios lower the window peaks, but they lower the ends and the mean
as much, and the ends hold most of the points. A higher r_p lifts the
high-CM end and the mean toward the N window peak, which is the largest
deviation at both cold corners. r_p was raised to 2.39 (xmns1 286 um in 29
fingers, xmpap and xmpan 62.2 um) and r_n kept at 2.5.

The ac bench then read 10.6 % at tt, 9.5 % at ss_hot, 13.8 % at ss_cold,
13.7 % at ff_cold and 9.7 % at ff_hot in 25 mV steps on the extracted core
(`signoff sim signoff/garnet_rail.toml ac cmloop noise hd3 stage startup power fold`, all five corners). The cold corners keep the least margin.


With the nulling resistors lowered to about 0.75 kOhm (see the note on
flatness at worst-case passives) the same bench read 8.7 % at tt, 7.9 % at
ss_hot, 10.3 % at ss_cold, 10.9 % at ff_cold and 8.6 % at ff_hot
(`signoff sim signoff/garnet_rail.toml ac cmloop --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot`, extracted core, 25 mV steps, scratch
worktree).
