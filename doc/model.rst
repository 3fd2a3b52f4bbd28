===========================
garnet-rail Verilog-A model
===========================

1. Model
========

The model in model/garnet_rail.va is a two-stage Miller amplifier with the
pins of the garnet_rail subcircuit that carry signal. A first-stage
transconductance with its own cubic term and a soft slew limit drives a
high-impedance node on each side (R1 and C1 to VSS). Each node is tied to
its output through the Miller branch (Cc in series with Rz). A second-stage
transconductance with its own cubic term and a soft current limit drives
each output, which carries the output resistance, a soft clamp to each rail
and a common-mode servo to VOCM. The trimmed offset is a parameter, so the
trim code pins are not used.

The model follows these equations, with vid = V(INP, INN) - vos and
vx = V(XP, XN).

.. code-block:: text

   i1   = islew L(gm1(vicm) C(vid, a3(vicm)) / islew)      pulls XP down, pushes XN up, i1 / 2 each
   i2   = i2max L(gm2 C(vx, a3_out) / i2max)                 pulls OUTP down, pushes OUTN up, i2 / 2 each
   L(u) = u / (1 + u^4)^(1/4)                                soft limit to +-1, no cubic term
   C(x, k) = x (1 + k x^2)  for k >= 0,  x / sqrt(1 - 2 k x^2)  for k < 0

C has the Taylor terms x + k x^3 and stays monotonic for large x whatever
the sign of k. L has no cubic term, so each stage's cubic is exactly its a3
parameter for small signals, and the slew and current limits do not change
it. gm1 and a3 are quadratics in the input CM through the three table points
(0.9, 1.65 and 2.4 V), read inside a smooth clamp 0.4 V beyond the ends of
the table. The clamp to each rail is a softplus current of gclip beyond
VDD - clip_high and VSS + clip_low, with a width of clip_width, so every
limiter is smooth and Newton sees no kink.

The model is compiled by `make model` into build/garnet_rail.osdi, which
ngspice 45 loads with `pre_osdi` in the deck's control block. OpenVAF compiles
continuous-time Verilog-A only, so the model uses no event or delay operator.
model/garnet_rail.spice puts the model behind the full pin list of
garnet_rail, so the hd3 fixture takes it unchanged.

The pins are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Function in the model
   * - VDD, VSS
     - rails of the output clamps, VDD draws no current
   * - INP, INN
     - differential and common-mode input, no input current
   * - OUTP, OUTN
     - outputs, with ro to VOCM and the CM servo
   * - VOCM
     - output CM reference, sensed only
   * - IBIAS
     - 86 kOhm to VSS in the wrapper, the voltage of the bias diode
   * - NTRIM, PTRIM
     - open, the trimmed offset is the parameter vos

2. Parameters
=============

The fit in garnet/model_fit.py sets every parameter below from block benches
on transistors at the corner being judged. The values are from
`signoff sim signoff/garnet_rail.toml model --corner tt` at commit 792eb29,
with the extracted input core and the other blocks as schematics. The same
command at commit 44c5bd4, the run behind the records of section 8, printed
the same figures.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
     - Block bench
     - tt
   * - gm_low, gm_mid, gm_high
     - mS
     - first-stage gm at 0.9, 1.65 and 2.4 V
     - input core DC transfer
     - 1.8168, 1.8128, 2.1732
   * - a3_low, a3_mid, a3_high
     - 1/V2
     - first-stage cubic, relative to gm
     - input core DC transfer
     - -3.318, -12.60, -5.477
   * - islew
     - uA
     - first-stage current limit
     - slew step, times cc
     - 224.7
   * - vos
     - mV
     - trimmed input offset
     - unity-feedback DC solve
     - -0.287
   * - r1, c1
     - MOhm, pF
     - high-impedance node, each side
     - loop gain
     - 2.193, 2.754
   * - cc, rz
     - pF, Ohm
     - Miller branch, each side
     - loop gain
     - 3.804, 463.7
   * - gm2, ro
     - mS, kOhm
     - output stage, each side
     - loop gain and output-stage transfer
     - 4.701, 24.63
   * - a3_out
     - 1/V2
     - output-stage cubic of vx, relative to gm2
     - output-stage transfer
     - -10.37
   * - clip_high, clip_low
     - mV
     - output headroom to VDD and to VSS
     - overdriven run
     - 1.79, 1.41

3. Block benches
================

benches/model.py writes two decks on transistors through the sign-off header
and cell netlist, runs them one at a time and fits the model from their raw
files alone. The benches are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Set-up
     - Gives
   * - input core DC transfer
     - bias and input_core, folded nodes held at their operating voltages
       (as benches/core_gm.sp), vid swept over +-80 mV in 1 mV steps at input
       CM 0.9, 1.65 and 2.4 V, and vid of -1 and +1 mV at every 50 mV of
       input CM from 0.5 to 2.8 V
     - gm and a3 at each CM, gm table
   * - loop gain
     - whole OTA in unity differential feedback through VCVS (as in the trim
       bench), input CM at VOCM, 2 pF and 20 kOhm on each output, ac from
       1 kHz to 1 GHz
     - r1, c1, cc, rz, gm2
   * - output-stage transfer
     - the same loop, DC signal swept to +-1.3 V differential output, mean of
       each side's two gate voltages against the outputs
     - gm2 (ro || 20 kOhm), a3_out, vos
   * - slew step and overdriven run
     - the same loop, 1 V differential steps with 5 ns edges, then 6 V
       differential levels
     - islew, clip_high, clip_low

The cubic of the input core is taken from a polynomial of degree 7 over
+-30 mV about the zero-current point. The loop fit is a least-squares fit of
the model's own nodal equations to the complex loop gain from 1 kHz to
100 MHz, with gm1 at 1.65 V and with gm2 (ro || 20 kOhm) held at the gain
of the output-stage transfer, so that a3_out acts on the same gate swing as
in the transistors. The output-stage cubic is a least-squares cubic over the
+-1 V differential output of the hd3 bench. The slew rate is the 20 to 80 %
rate of the slower of the two steps, and islew is that rate times cc. The
offset is read from a DC solve in unity feedback at the nominal corner with
no mismatch and the fixture's code 16, which is enough because the fit has
no mismatch to trim.

The fit prints its own checks. At tt the fitted loop gain stays within
0.19 dB and 0.66 degrees of the transistors' from 1 kHz to 100 MHz
(block_loop_error_db and block_loop_error_deg), with a UGB of 75.06 MHz and
a DC gain of 96.80 dB in this fixture. The quadratic gm table misses the
transistor gm by up to 11.2 % (block_gm_table_error_pct) at the humps of the
takeover windows near 1.15 and 2.25 V, and is exact at the three CMs of the
hd3 bench.

4. Parameters that no block bench gives
========================================

The parameters below keep the model's defaults. None of them is fitted to
the hd3 result.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Reason
   * - i2max
     - 2 mA
     - The output stage's largest current is not reached by any bench that
       keeps the outputs off the rails. At the hd3 swing the stage carries
       well under a tenth of it, where the limit's fifth-order term stays
       below 1e-5 of the signal.
   * - co
     - 0
     - The loop gain cannot tell the output capacitance from gm2, so it is
       carried in gm2.
   * - gclip, clip_width
     - 0.1 S, 20 mV
     - They shape the clamp, whose current at the hd3 swing is below 1e-9 A.
       An overdriven output stops within a few clip widths of its level.
   * - gcm
     - 0.1 S
     - The CM servo holds the output CM within (VOCM - 0.9 V) / (20 kOhm
       gcm), about 0.4 mV, of VOCM with 20 kOhm loads to 0.9 V, and does not
       act on a differential signal.

The input capacitance of the OTA is not modelled. It loads the virtual
ground of the hd3 and biquad networks through 20 kOhm and shifts the loop
gain near the third harmonic slightly. The output-stage transfer is taken
with its 20 kOhm loads returned to 1.65 V, while in the hd3 bench at 0.9 and
2.4 V they return to a virtual ground at that CM, so the output stage carries
a static load current there that the fit does not see. Both are within the
agreement of section 5.

5. Agreement with the transistors
=================================

benches/model.py runs the fitted model and the transistors in the same hd3
fixture (benches/hd3_fixture.spice, same tolerances) and reads both with
the post-processing of benches/hd3_post.py. Its figure hd3_error_db is the
largest difference over the three input CMs, against the specification's
limit of 3 dB at typical. The results of
`signoff sim signoff/garnet_rail.toml model --corner tt` at commit 792eb29
are in the table below.

.. list-table::
   :header-rows: 1

   * - Input CM
     - Extracted transistors
     - Model
     - Difference
   * - 0.9 V
     - -107.83 dBc
     - -107.22 dBc
     - 0.61 dB
   * - 1.65 V
     - -96.72 dBc
     - -96.37 dBc
     - 0.35 dB
   * - 2.4 V
     - -108.11 dBc
     - -107.87 dBc
     - 0.24 dB

hd3_error_db is 0.61 dB at tt.

The same command runs the model with the input-stage cubic alone, with the
output-stage cubic alone and with neither, which tells the stages apart
without reading the transistor hd3 figure. The results are in the table
below.

.. list-table::
   :header-rows: 1

   * - Input CM
     - Input-stage cubic alone
     - Output-stage cubic alone
     - Neither
   * - 0.9 V
     - -107.01 dBc
     - -110.15 dBc
     - -130.30 dBc
   * - 1.65 V
     - -95.83 dBc
     - -110.13 dBc
     - -130.30 dBc
   * - 2.4 V
     - -107.41 dBc
     - -111.71 dBc
     - -131.88 dBc

The input stage sets HD3 in this design. At 1.65 V both pairs conduct and
the core's cubic is -12.6 /V2, four times that at 0.9 V where one pair is on
alone, and its harmonic stands 14 dB above that of the output stage, whose
distortion the Miller loop suppresses. At 0.9 and 2.4 V the two stages are
within 3 to 4 dB of each other. With neither cubic the model reads near
-130 dBc, so the fixture, the limiters and the time steps leave the figures
alone.

6. Biquad intermodulation
=========================

The long two-tone record runs on the model only. The biquad is the first
active-RC biquad of the receiver as a fully differential Tow-Thomas lowpass
with two model OTAs and every resistor the kit's 20 kOhm rppd. Its
integrator capacitors are cap_cmim squares for f0 = 1 MHz and Q = 0.707
(11.25 pF in the integrator, 5.63 pF across the damping resistor), since
Q = sqrt(C1 / C2) when every resistor is equal. The two tones at 0.95 and
1.05 MHz enter through 50 Ohm at levels that give 0.5 V of each tone at the
lowpass output, 2 Vpp differential together. After 5 us of settling a
coherent record of 20 us (one period of 50 kHz) is resampled to 16384
points, and IM3 is the larger product at 0.85 or 1.15 MHz against the
smaller tone, from garnet.spectrum.two_tone. The results of the same run are
in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Tone at 0.95 MHz
     - 0.5042 V
   * - Tone at 1.05 MHz
     - 0.5014 V
   * - Empty bins
     - -174.9 dBc
   * - IM3 (im3_dbc)
     - -84.06 dBc

The specification's stretch bound is -70 dBc.

7. Run time and corners
=======================

The model bench runs only at tt in sign-off, because both model rows are
held at typical. In the run above it took 211 s, of which the block benches
took 31 s, the five model runs about 3 s and the transistor hd3 run 177 s.
At any other corner the same command fits the model from that corner's block
benches. It was run once outside sign-off at the two corners that reach both
ends of the temperature range, with
`signoff sim signoff/garnet_rail.toml model --corner ss_cold,ff_hot`, and
gave the figures in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - hd3_error_db
     - Worst CM
     - Transistors
     - Model
     - im3_dbc
   * - tt
     - 0.61 dB
     - 0.9 V
     - -107.83 dBc
     - -107.22 dBc
     - -84.06 dBc
   * - ss_cold
     - 2.35 dB
     - 0.9 V
     - -103.62 dBc
     - -105.97 dBc
     - -83.86 dBc
   * - ff_hot
     - 5.20 dB
     - 0.9 V
     - -111.08 dBc
     - -105.87 dBc
     - -83.61 dBc

The specification compares the model with the transistors at typical only,
so the two other corners gate nothing. At ff_hot the model is pessimistic by
5.2 dB at 0.9 V and by 4.1 dB at 2.4 V, and within 1.4 dB at 1.65 V. There
the model's output-stage cubic alone reads -107.2 dBc at 0.9 V, as much as
its input-stage cubic alone (-107.7 dBc), so the figure depends on the
output stage at the two CMs where the fit's output-stage transfer, taken
with its loads returned to 1.65 V, does not carry the static load current of
the hd3 bench. That cause is not confirmed by a run. The biquad's tone levels
are set for typical passives, so at ss_cold and ff_hot its output tones read
0.39 to 0.61 V instead of 0.5 V.

8. Records
==========

The records below run the model from the parameters of one model bench run
at tt and are too long for CI. Each make target writes its record in
doc/records with the command and commit that made it, and fails where a run
was void.

.. list-table::
   :header-rows: 1

   * - Target
     - Record
     - Result at commit 44c5bd4
   * - ``make model-hd3-sweep``
     - model_hd3_sweep.txt
     - HD3 over input CM 0.9 to 2.4 V in 50 mV steps, worst -96.28 dBc at
       1.55 V
   * - ``make biquad-im3-sweep``
     - biquad_im3_sweep.txt
     - biquad IM3 over nine tone levels, -84.06 dBc at 2 Vpp and -70.92 dBc
       at 4 Vpp, rising 2 dB for each dB of level
   * - ``make fault-model``
     - fault_model.txt
     - model bench figures of the design and of a copy with the replica
       ratio fault

The HD3 curve interpolates the three table points of the input stage, so it
does not show the takeover humps of the transistors between 0.9 and 2.4 V.

9. Model under the replica ratio fault
======================================

The planted fault tests/faults/replica_ratio_hundredth.patch draws both
translinear replicas of the output stage at a hundredth of the output
devices in place of a tenth. In sign-off the power row catches it. On a
patched copy of commit 6710965, `signoff sim signoff/garnet_rail.toml power
--corner tt` (extracted input core, other blocks schematic) read 23.6 mW
against 10.5 mW, with the output devices idling near 3.26 mA in place of
0.41 mA. ``make fault-model`` at commit 44c5bd4 runs the model bench on a
patched copy, which fits the model from that copy's own block benches. The fault
moves the figures listed below. The block_ figures come from the transistor
block benches and the transistor HD3 from the hd3 fixture, both with the
extracted input core and the other blocks as schematics, and the rest from
the Verilog-A model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Design
     - Fault
   * - block_unity_mhz
     - 75.06 MHz
     - 82.39 MHz
   * - block_output_gain
     - 51.88
     - 60.40
   * - model_output_cubic_hd3_1p65_dbc
     - -110.13 dBc
     - -94.38 dBc
   * - model_hd3_1p65_dbc
     - -96.37 dBc
     - -101.10 dBc
   * - im3_dbc
     - -84.06 dBc
     - -81.50 dBc
   * - hd3_error_db
     - 0.61 dB
     - 8.55 dB

The transistors' HD3 at 1.65 V improves by 13 dB under the fault, while the
model's output-stage cubic, taken over the whole +-1 V output span, grows by
16 dB, so model_hd3 fails too. A likely cause, not confirmed by a run, is
that at the tenfold current the output stage's transfer is no longer a cubic
over that span, so the fit's single cubic term stands for higher orders that
the loop handles differently. The model's agreement is claimed only for the
design's own quiescent current.
