Trimmed offset at mid-rail
==========================

The NMOS code is found at input CM 2.8 V and the PMOS code at 0.5 V, at
25 C and 3.3 V, where one pair conducts alone. At 1.65 V both pairs conduct
and each DAC acts at a fraction of its strength at its trim point. The
first run of `make offset-histogram` at commit a98ce8d (`signoff sim
signoff/garnet_rail.toml trim --corner tt --samples 300`, extracted input
core) trimmed 299 of 300 fixed-seed samples and left 12 of them above the
specification's 1.5 mV, the worst 2.41 mV (sample 139), every miss at
1.65 V. Sample 175 left no figures, because the trim bench's CM sweep at
-40 C was lost even in steps five times finer. The trimmed_offset row on
its own 30 samples a corner was met (1.29 mV worst).

1 Cause
-------

The four balance-mirror pairs carry 60 to 166 uA at one trim point, so the
trim cancels their current mismatch there. The DACs then carry a fraction
of that correction into mid-rail, where the mirrors carry under 1 uA. The
fractions were measured on the nominal circuit at tt by stepping one code
from 16 to 31 and reading the closed-loop offset at 2.8, 1.65 and 0.5 V.

.. list-table::
   :header-rows: 1

   * - DAC
     - Offset at its trim point
     - Offset at 1.65 V
     - Fraction at 1.65 V
   * - NMOS, code 16 to 31
     - -8.86 mV
     - -5.33 mV
     - 0.60
   * - PMOS, code 16 to 31
     - -9.37 mV
     - -4.48 mV
     - 0.48

A perfect trim therefore leaves the untrimmed offset at 1.65 V less 0.60
times the one at 2.8 V and 0.48 times the one at 0.5 V. The sign-only
search adds a mean of about -0.33 mV. Each search keeps the code that
leaves OUTP - OUTN positive, so each trim-point residual lies between zero
and one LSB below it, and at 1.65 V the two add to about half of 0.60
times the NMOS LSB plus 0.48 times the PMOS LSB. A pedestal inside a DAC
can't move this mean, because it scales with that DAC's reference as the
code steps do. The search takes it up in its code at the trim point, and at
mid-rail the same fraction of that code change cancels it. Only an offset
that is present at mid-rail and absent at both trim points can centre the
residual.

The schematic overstates part of the mismatch. The kit draws the length
and width variation (3 nm each) once for each instance, so a schematic
device with ng fingers has one draw for all fingers, while the extraction
draws each finger. The untrimmed sigma at 0.5 V, set by the PMOS pair at
0.5 um, reads 2.07 mV on the schematic (tt, 100 samples) against 1.38 mV
in the extracted record, and 1.14 mV on the schematic with those two draws
turned off.

2 Design
--------

The remedies follow the balance mirrors' share of the residual variance
(36 % the PMOS family on AP, 29 % the NMOS family on BP, 19 % the PMOS
copies on BP, 14 % the NMOS copies on AP). Each change is listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Change
   * - xmpap/xmpan with xmpd2, xmprn, xmprp (PMOS family on AP)
     - width and length doubled, 122 um by 1 um a side
   * - xmpbp/xmpbn (PMOS copies on BP)
     - own diode xmpd3, fed by xmnc2 from the switch diode dswp, with
       10 kOhm rppd source resistors (0.6 V, gm Rs near 4 at 60 uA)
   * - xmnap/xmnan (NMOS copies on AP)
     - own diode xmnd3, fed by xmpc2 from the switch diode dswn, with
       10 kOhm rppd source resistors (0.66 V, gm Rs near 4 at 66 uA)
   * - xmnbp/xmnbn (NMOS family on BP)
     - none, because BP has no headroom and area on dn2 costs the CM
       margin in the N takeover
   * - mean of the sign-only search
     - mid-rail pedestal of 0.66 uA from AN, off at both trim points

Each new diode carries 0.22 of its switch current, and its copies have
2.5 times its width and 0.4 times its resistor, so they carry what they
carried before (59.8 uA and 66.3 uA at the trim points).
The pedestal is a tail copy (xmtrm, I_tail / 40) less 1.5 times a copy of
each switch current (xmnrm from dn2, xmnsm from dswp) into the diode
xmndm, mirrored into AN by xmnpd. It sinks 0.66 uA at 1.65 V at -40, 25
and 85 C, which moves the offset there by +0.37 mV, and under 0.1 nA at
0.5 and 2.8 V.

The pole of each balance diode was read from a scratch AC run of the
whole OTA at tt, 25 C, closed loop, with a test current into the diode.

.. list-table::
   :header-rows: 1

   * - Diode
     - Switch-gate filter
     - Idle
     - Window edge
     - Full steering
   * - dn3 (new, AP copies)
     - 0.27 MHz
     - 4.0 MHz
     - 14 MHz at 1.3 V
     - 35 MHz
   * - dp3 (new, BP copies)
     - 0.54 MHz
     - 7.1 MHz
     - 32 MHz at 2.0 V
     - 56 MHz
   * - dp2 before
     - 0.54 MHz
     - 5.6 MHz
     - 40 MHz at 2.0 V
     - 141 MHz
   * - dp2 after
     - 0.54 MHz
     - 2.2 MHz
     - 16 MHz at 2.0 V
     - 56 MHz
   * - dn2 before
     - 0.27 MHz
     - 2.8 MHz
     - 13 MHz at 1.3 V
     - 63 MHz
   * - dn2 after
     - 0.27 MHz
     - 3.6 MHz
     - 16 MHz at 1.3 V
     - 79 MHz

Both new diodes stay a decade above their switch-gate filter at every
input CM. The doubled PMOS family lowers dp2 by about 2.5 times. It keeps
a decade once the P switch carries current (2.0 V and above) but not at
idle, where only the bleed flows (2.2 MHz, four times the filter,
against 5.6 MHz before). The dn2 pole rises a little, since the AP copies
left that node.

The loop rows were run on the schematic before (773de5b) and after
(e40636f), each with `signoff sim signoff/garnet_rail.toml BENCH --corner
CORNER --schematic`. Every row stays met, and the phase margin gives up
about 1 deg at each corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Before
     - After
   * - phase margin
     - ff_hot
     - 62.28 deg
     - 61.36 deg
   * - phase margin
     - ss_hot
     - 72.15 deg
     - 71.25 deg
   * - phase margin
     - ff_cold
     - 66.91 deg
     - 65.81 deg
   * - phase margin
     - ss_cold
     - 76.83 deg
     - 75.72 deg
   * - UGB
     - ss_hot
     - 57.96 MHz
     - 58.05 MHz
   * - UGB flatness
     - ff_cold
     - 11.37 %
     - 10.82 %
   * - UGB flatness
     - ff_hot
     - 9.07 %
     - 9.25 %
   * - UGB flatness
     - ss_cold
     - 11.09 %
     - 11.00 %
   * - CM loop margin
     - ff_hot
     - 57.63 deg
     - 58.25 deg
   * - CM loop margin
     - ss_hot
     - 65.93 deg
     - 65.97 deg
   * - CM loop margin
     - ff_cold
     - 59.34 deg
     - 60.38 deg
   * - fold
     - ss_cold
     - 0.0001 mV
     - 0.0001 mV

The rows that the new currents can touch read as follows after the change,
on the schematic: power 4.785 mW at tt, start-up 1.158 us at ss_hot and
noise 9.01 nV/rtHz at ss_hot, against 4.764 mW, 1.196 us and
9.113 nV/rtHz in the last whole run on the extracted input core.

3 Attempts
----------

Every figure below is the tt corner of the trim bench on the schematic of
every block (`signoff sim signoff/garnet_rail.toml trim --corner tt
--samples N --schematic`) at the commit named, which holds the circuit
that ran. The residual is residual_mid_mv (25 C, 3.3 V, 1.65 V) and the
worst is offset_mv, the worst over input CM, supply and temperature. No
sample of these runs was void.

.. list-table::
   :header-rows: 1

   * - Design
     - Samples
     - Residual mean
     - Residual sigma
     - Above 1.5 mV
     - Worst
   * - before, 773de5b
     - 30
     - -0.490 mV
     - 0.562 mV
     - 2
     - 1.99 mV
   * - area and degeneration, 3bd3d97
     - 60
     - -0.378 mV
     - 0.545 mV
     - 2
     - 1.59 mV
   * - with the mid-rail pedestal, e40636f
     - 100
     - +0.051 mV
     - 0.557 mV
     - 2
     - 1.51 mV
   * - with the mid-rail pedestal, e40636f
     - 300
     - +0.077 mV
     - 0.529 mV
     - 10
     - 1.94 mV

The trim bench runs about 22 s a sample. Because a changed netlist draws
its mismatch in another order, the same seed is a different sample in two
designs, and 30 to 100 samples can't resolve a change of sigma of this
size. The residual of a perfect trim was therefore also computed from three
closed-loop operating points a seed (scratch ngspice runs of the trim
deck's netlist at tt, the kit's mismatch models, seeds 1 to 100), as the
offset at 1.65 V less 0.60 and 0.48 times those at 2.8 and 0.5 V. For
seeds 1 to 30 it agrees with the trim bench's residual to within 0.12 mV
sigma, less a mean of 0.32 mV.

.. list-table::
   :header-rows: 1

   * - Design
     - Seeds
     - Perfect-trim sigma
     - Same, length and width draws off
   * - before
     - 97 to 100
     - 0.77 mV
     - 0.52 mV
   * - after
     - 97 to 100
     - 0.55 mV
     - 0.34 mV

The second column follows the extraction more closely, and its 0.52 mV
before agrees with the 0.535 mV of the sensitivity run on the extracted
core. The same estimate with the mismatch of one group at a time (seeds 1
to 40, after the change) splits the schematic's residual as follows.

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma
   * - xmnbp/xmnbn family on dn2
     - 0.28 mV
   * - input pairs
     - 0.26 mV
   * - xmpap/xmpan family on dp2
     - 0.22 mV
   * - xmpbp/xmpbn with their diode and resistors
     - 0.06 mV
   * - xmnap/xmnan with their diode and resistors
     - 0.05 mV
   * - every other device of the OTA
     - 0.02 mV

The input pairs' part comes mostly from the single length draw of the
schematic's 16-finger PMOS pair at 0.5 um, whose offset current the DAC
fractions do not follow. The residual grows with temperature. In the
300-sample run its sigma at 1.65 V reads 0.436 mV at -40 C, 0.529 mV at
25 C and 0.658 mV at 85 C, 3.6 V, and all ten misses are at 1.65 V, 85 C,
3.6 V (seven positive, three negative, the worst 1.939 mV in sample 180).

The trim rows hold on the schematic at e40636f on their own 30 samples a
corner (`signoff sim signoff/garnet_rail.toml trim --corner CORNER
--samples 30 --schematic`, the tt figures being samples 1 to 30 of the run
above). The table below gives them.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
   * - trimmed_offset, worst (at most 1.5 mV)
     - 1.21 mV
     - 1.12 mV
     - 1.06 mV
   * - trim_range_n, least (at least 8 mV)
     - 8.98 mV
     - 9.14 mV
     - 8.81 mV
   * - trim_range_p, least (at least 8 mV)
     - 9.45 mV
     - 9.58 mV
     - 9.32 mV

A pedestal of half an LSB inside each DAC was also run, on a scratch copy
of 3bd3d97 with a half unit (1 um by 8 um NMOS) always sinking from AN in
the NMOS DAC and a half unit (1 um by 4 um PMOS) always sourcing into BP in
the PMOS DAC. The residual at 1.65 V read -0.446 mV mean and 0.470 mV
sigma on 30 samples at tt, against -0.378 mV mean without it, so the search
took the pedestal up as section 1 expects, and it was not kept.

An earlier attempt on the extracted core changed the search itself. The
NMOS search kept the code that leaves OUTP - OUTN negative and the PMOS
search the one that leaves it positive (commit a6fb0cd), so that the two
residuals would cancel at 1.65 V on average. The rerun of `make
offset-histogram` left 4 of 299 above 1.5 mV (worst 1.99 mV), but `make
check` then failed the trimmed_offset row on its own 30 samples (sample 11
at tt read 1.502 mV at 1.65 V, 85 C, 3.6 V), and the change was reverted
by commit 437d6c7.

4 Sweep at -40 C
----------------

Sample 175 was not reproduced on the schematic, where no sample of the runs
above (490 samples at tt and 30 each at ss_hot and ff_cold) lost a sweep at
both step sizes. The trim bench now splits a sweep that is lost at both
step sizes at its middle point, and starts the second half from the
solution that the first half reached there, down to single steps. The new
start must land within 5 mV of that solution, a transient op still voids
the piece in which it occurs, and every split is printed in the bench log.
In the 300-sample record below every sample, 175 among them, gave its
figures.

5 Result on the drawn core
--------------------------

The drawn core was redrawn with these sizes, and `make offset-histogram` at
commit e3b55ff (`signoff sim signoff/garnet_rail.toml trim --corner tt
--samples 300`, extracted input core, other blocks schematic) trimmed all
300 samples. No sample keeps more than 1.5 mV after trim anywhere over input
CM, supply and temperature, the worst 1.445 mV (sample 187). The residual
at 1.65 V, 25 C and 3.3 V has a mean of +0.037 mV and a sigma of 0.389 mV,
against 0.529 mV on the schematic, because the extraction draws each finger
apart where the schematic shares one length and width draw over all the
fingers of an instance. The trimmed_offset row reads 1.139, 0.990 and
1.102 mV at tt, ss_hot and ff_cold on its own 30 samples in `make check` at
42f5fa2. The record is doc/records/untrimmed_offset.txt.
