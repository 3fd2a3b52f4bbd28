Saturation margin at the corners
================================

The saturation_margin row asks every MOS that is meant to be saturated to
keep vds - vdsat of 100 mV or more wherever it conducts, over input CM 0 V
to VDD and with the outputs held 0.5 V either side of VOCM at input CM 0.9
and 2.4 V. The margin bench (benches/margin.py) reads it on the extracted
input core with the other blocks as schematics. Its first run at every
corner (`signoff sim signoff/garnet_rail.toml margin --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot`, commit 4041db2) missed the row at four
corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst device
     - Margin (mV)
     - Where
   * - tt
     - xmnbp (input core)
     - 98.5
     - input CM 0 V
   * - ss_hot
     - xmnbp (input core)
     - 124.1
     - input CM 0 V
   * - ss_cold
     - xmbp, xmbn
     - 72.4
     - input CM 1.2 V
   * - ff_cold
     - xmbp, xmbn
     - 70.8
     - input CM 1.3 V
   * - ff_hot
     - xmvx (CMFB servo)
     - -53.3
     - input CM 0.8 V

At ff_hot the summing PMOS cascodes xmcpp and xmcpn kept 13.5 mV with the
outputs held at 2.4 V, the NMOS cascodes xmcnp and xmcnn 88.0 mV with the
outputs held at 0.9 V, the NMOS tail xmnt 93.9 mV at input CM 0.3 V and
the PMOS pair 100.9 mV at input CM 0 V. At the cold corners every device
on BP and BN kept 71 to 83 mV (xmbp, xmnbp, xmsp, xmn_ref).

Cause
-----

The two cascode gates came from weak diodes. VBNC sat near 1.25 V at every
corner, so BP, one cascode Vgs below it, fell by about 0.1 V from ff_hot to
ss_cold, while the vdsat of the sinks on BP moved only about 0.05 V the
same way. The PMOS side did the same with VBPC and left the top folding
sources 0.46 V at ff_hot, where 0.33 V would do. The CMFB servo device
xmvx (1 um / 8 um) needed about 6 uA at ff_hot, more than it could carry
in saturation with its drain at the steering node near 0.8 V. The NMOS
switch reference VSWN set the NMOS tail's room below the N takeover.

Attempts
--------

Each attempt was judged by the margin bench at all five corners, with the
figures below from `signoff sim signoff/garnet_rail.toml margin --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot`.

1. VBPC diode 3 um to 4.5 um wide, xmnc_ref 6 um to 12 um wide, xmvx 1 um
   to 2 um wide. The PMOS cascodes rose to 120 mV at ff_hot and xmvx to
   160 mV, but the top sources fell to 98.5 mV at ss_cold, and the BP side
   was unchanged (worst 72.0 mV at ff_cold).

2. As 1 with the VBPC diode at 4 um, and VBNC from a diode at twice the
   density of the weak one (2 um / 2 um) over 12 kOhm of rppd. BP now rose
   at the cold corners (xmbp 102.9 mV at ss_cold) but fell too far at
   ff_hot (xmnbp 80.1 mV), and the PMOS cascodes fell to 91.0 mV at ff_hot.
   The worst was 80.1 mV (ff_hot).

3. VBPC diode at 4.25 um, 14 kOhm under the VBNC diode (0.15 V at tt),
   and 32 kOhm in the VSWN reference (VSWN 15 mV higher). Every corner met
   the row: tt 116.1, ss_hot 120.6, ss_cold 106.7, ff_cold 103.2 and
   ff_hot 101.2 mV, the last set by xmnbp at input CM 0 V.

4. As 3 with the CMFB integrating capacitor below, and the NMOS cascodes
   xmcnp and xmcnn 60 um wide instead of 40 um, with 11.7 kOhm under the
   VBNC diode so that BP comes back down by about 25 mV. This widens the
   BP window at ff_hot from about 8 mV to about 19 mV, and the row reads
   tt 122.6, ss_hot 121.3, ss_cold 107.3, ff_cold 108.8 and ff_hot
   106.1 mV (scratch copy). The CM loop margin fell to 52.2 deg at ff_hot
   and 53.7 deg at ff_cold, against 52.5 and 54.1 deg for attempt 3, while
   the phase margin held at 59.3 deg at ff_hot (`signoff sim
   signoff/garnet_rail.toml cmloop --corner ff_hot,ff_cold` and `... ac
   --corner ff_hot` on the copy).

The ac bench at ff_hot, ss_hot and ss_cold and the cmloop bench at ff_hot,
ff_cold and tt were run on attempt 3. The ac figures moved little
(PM 59.3 deg at ff_hot against 58.3, UGB 57.0 MHz at ss_hot, flatness
10.5 % at ss_cold), but the CM loop margin fell to 50.9 deg at ff_hot
against 52.5 before. A scratch copy with xmvx back at 1 um read 52.5 deg,
so the wider servo device had raised the servo gain by the root of its
width. The integrating capacitor was therefore scaled by the same factor
(2 pF to 2.75 pF). With it the design reads the figures below.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Before
     - After
   * - cm_loop_margin (deg)
     - ff_hot
     - 52.52
     - 52.47
   * - cm_loop_margin (deg)
     - ff_cold
     - 54.05
     - 54.10
   * - ugb_flatness (%)
     - ff_cold
     - 10.81
     - 11.28
   * - phase_margin (deg)
     - ff_cold
     - 62.82
     - 63.45
   * - noise (nV/rtHz)
     - ss_hot
     - 9.11
     - 9.09
   * - power (mW)
     - tt
     - 4.764
     - 4.767
   * - startup (us)
     - ss_hot
     - 1.196
     - 1.497

The "Before" column is the README table. The noise and power figures were
read before the capacitor change, which neither bench can see, and the
startup figures after it.

The trim bench at ff_cold (`signoff sim signoff/garnet_rail.toml trim
--corner ff_cold`, 30 fixed-seed samples) then missed the trimmed_offset
row: 2.33 mV at sample 22, two of 30 samples above 1.5 mV, against 1.27 mV
before. trim_range_n and trim_range_p stayed met (8.96 and 9.22 mV). The
new rppd under the VBNC diode draws three mismatch numbers in the bias
block, which is expanded ahead of the input core, so every later device of
every sample takes a new draw. The unchanged design with only an unused
rppd added to the bias block read 1.73 mV at ff_cold sample 1 (2 samples
run), against 0.73 mV without it, so the fixed-seed samples of the row
were passing on their particular draws (the trim yield item of the
pending list). On the same draws this design reads 2.13 mV at sample 1,
so it also adds about 0.4 mV there. Setting VSWN back to its old value
left that figure unchanged, and the BP shift on the input core's balance
sinks is the likely cause. The trim bench was not run at tt and ss_hot.

Status
------

The design keeps attempt 3 with the larger integrating capacitor, because
attempt 4 spends 0.3 to 0.4 deg of the CM loop margin, which the loop
margin targets of the plan hold back. The window of BP at ff_hot is
therefore still narrow. Its lower edge is set by the input core's balance
sinks xmnbp and xmnbn (101.2 mV), and its upper edges by the PMOS pair at
input CM 0 V (117.7 mV) and by the NMOS cascodes with the held outputs
(107.0 mV), so BP may move by about 8 mV there before a device drops under
100 mV. Attempt 4 is the way to widen it once the CM loop has margin to
give.
