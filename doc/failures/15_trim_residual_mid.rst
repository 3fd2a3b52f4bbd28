Trimmed offset at mid-rail over 300 samples
===========================================

The first run of `make offset-histogram` at commit a98ce8d (`signoff sim
signoff/garnet_rail.toml trim --corner tt --samples 300`, extracted input
core) trimmed 299 of 300 fixed-seed samples. Twelve of them kept more than
the specification's 1.5 mV after trim somewhere over input CM, supply and
temperature, the worst 2.41 mV (sample 139), and every miss was at input CM
1.65 V. The trimmed_offset row itself, on its own 30 samples a corner in
CI, was met with 1.29 mV worst. Sample 175 left no figures, because the
trim bench's CM sweep from 0.5 V at -40 C lost its way even in steps five
times finer, and ngspice fell back to a transient operating point.

Cause
-----

The NMOS code is found at 2.8 V and the PMOS code at 0.5 V, where one pair
conducts alone, while at 1.65 V both pairs conduct and both DACs act, each
at a fraction of its strength at its trim point. A least-squares fit over
the 299 samples (25 C, 3.3 V) gives the trimmed residual at 1.65 V as
below.

.. list-table::
   :header-rows: 1

   * - Term
     - Fit
   * - untrimmed offset at 1.65 V
     - 0.99 times
   * - untrimmed offset at 2.8 V (NMOS pair)
     - -0.58 times
   * - untrimmed offset at 0.5 V (PMOS pair)
     - -0.48 times
   * - constant
     - -0.33 mV
   * - what the fit leaves
     - 0.14 mV sigma

Two parts of the untrimmed offset at 1.65 V can't be reached by the two
trim points. The untrimmed offset at 1.65 V is 0.45 times the NMOS-pair
offset plus 0.33 times the PMOS-pair offset plus a part with a sigma of
0.44 mV that neither trim point sees. The DACs take 0.36 mV (NMOS) and
0.30 mV (PMOS) of offset at 1.65 V for each code step, against about
0.58 mV at their own trim points. The constant of -0.33 mV comes from the
sign-only search. Both searches kept the code that leaves OUTP - OUTN
positive, so each residual lay between zero and one LSB on the same side,
and at 1.65 V the two added to about half an LSB.

Attempts
--------

1. The NMOS search kept the code that leaves OUTP - OUTN negative and the
   PMOS search the one that leaves it positive (commit a6fb0cd), so that
   the two residuals would cancel at 1.65 V on average. Applied to the 299
   trimmed samples of the first run, moving each NMOS code by one step in
   the direction that turns its sign predicted 4 misses and a worst of
   2.04 mV, against 12 and 2.41 mV. `make check` at a6fb0cd then failed the
   trimmed_offset row on its own 30 samples: sample 11 at tt read 1.502 mV
   at 1.65 V, 85 C and 3.6 V, and the worst at ss_hot and ff_cold rose to
   1.46 and 1.50 mV, against 1.29, 1.29 and 1.27 mV before. Sample 11's
   old NMOS code left -0.001 mV at 2.8 V, so the new rule moved it a whole
   LSB away from zero. The rerun of `make offset-histogram` at a6fb0cd
   trimmed the same 299 samples (sample 175 failed again) and left 4 above
   1.5 mV, the worst 1.99 mV (sample 139), with sample 11 among them. The
   attempt was reverted by commit 437d6c7, because a row once met must
   not fail, and doc/records/untrimmed_offset.txt holds the record of the
   first run again.

Status
------

The part of the mid-rail offset that neither trim point sees (0.44 mV
sigma) sets a floor that the two-point procedure of the specification
can't remove, and moving the residual of one search to the other side
trades the samples with a negative mid-rail residual against those with a
positive one. The design keeps the search of the specification, with both
pairs keeping a positive output. The pending list carries the miss of the
300-sample record with its best figure, and one attempt is recorded here.
