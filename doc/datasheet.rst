=====================
garnet-rail datasheet
=====================

1. Description
==============

garnet-rail is a fully differential operational transconductance amplifier
with a rail-to-rail input, built as a hard macro on IHP SG13G2 with the
thick-oxide sg13_hv_nmos and sg13_hv_pmos devices. It runs from one supply
of 3.0 to 3.6 V between -40 and 85 C. It is the amplifier of the first
active-RC biquad after the passive mixer of a 2.4 GHz low-IF receiver,
where 20 kOhm input and feedback resistors place its input common mode
anywhere from 0.9 to 2.4 V. Closed-loop HD3 must stay at -66 dBc or better
at 1 MHz and 2 Vpp differential output while that common mode moves from
one input pair to the other.

Complementary NMOS and PMOS input pairs feed a folded-cascode summing stage.
Current switches steer the tail current of the idle pair into the active
one, so the total input transconductance holds from 0 V to VDD, and the
steering ratios were set in simulation. A translinear class-AB control in
the summing stage sets the quiescent current of the class-AB output
devices, each of which is Miller-compensated by a MIM capacitor in series
with an rppd nulling resistor. A continuous-time CMFB senses the outputs
through rppd resistors and holds their common mode at VOCM. All bias
currents are mirrored from 10 uA at IBIAS by wide-swing cascode mirrors.

Offset is trimmed by two 5-bit binary current DACs, one for each input
pair, which inject at the folded nodes with a range of 8 mV input-referred
each way. Each DAC takes its reference from its own pair's tail, so it acts
only while that pair conducts. The codes are pins, and the macro contains
no logic or memory.

2. Block diagram
================

The macro contains five leaf blocks, each one hand-written SPICE subcircuit.
The top level wires them and holds the estimated loads of the wires between
them.

.. code-block:: text

                 +-------------------------------------------------------------+
      IBIAS ---->| bias: cascode mirrors -> VBN VBNC VBP VBPC, switch refs     |
                 +---------+--------------------+-----------------+------------+
                           |                    |                 |
      INP ---+   +---------v---------+   +------v-------+   +-----v--------+
             +-->| input_core        |   | summing      |   | output_stage |---> OUTP
      INN ---+   | N pair + P pair   |==>| folded casc. |==>| class-AB     |---> OUTN
                 | current switches  |   | class-AB ctl |   | cmim + rppd  |
     NTRIM[4:0]->| trim_dac_n        |   +------^-------+   +------+-------+
     PTRIM[4:0]->| trim_dac_p        |          |                  |
                 +-------------------+   +------+-------+          |
                                         | cmfb: rppd   |<---------+
      VOCM ----------------------------->| sense, 5T EA |
                                         | and DC servo |
                                         +--------------+

The blocks are listed below with the view that every simulation of the
whole OTA uses.

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - Block
     - Contents
     - View in simulation
   * - bias
     - IBIAS input mirror, wide-swing cascode bias of every stage, switch references
     - schematic
   * - input_core
     - both input pairs with their tails, current switches and steering mirrors, trim_dac_n and trim_dac_p
     - drawn, extracted (capacitance)
   * - summing
     - folded cascode, floating current sources, class-AB translinear control
     - schematic
   * - output_stage
     - class-AB output devices, cap_cmim and rppd Miller networks
     - schematic
   * - cmfb
     - rppd output sensing, five-transistor error amplifier, steering of the summing-stage currents
     - schematic

3. Pins
=======

The pins are listed below in subcircuit port order, with the trim bits from
bit 4 down to bit 0. The conditions are those under which every figure of
this datasheet was simulated.

.. list-table::
   :header-rows: 1
   :widths: 14 14 36 36

   * - Pin
     - Type
     - Range
     - Conditions
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - 3.3 V at typical, 3.0 V at the slow corners, 3.6 V at the fast corners
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - INP, INN
     - analog input
     - common mode 0 V to VDD
     - driven through 50 Ohm
   * - OUTP, OUTN
     - analog output
     - common mode at VOCM
     - 2 pF and 20 kOhm (kit rppd) on each output, as feedback in the closed-loop benches and as a load in the open-loop rows
   * - VOCM
     - analog input
     - 1.65 V
     - output common-mode reference, a gate only, driven through 50 Ohm at 1.65 V in every bench
   * - IBIAS
     - analog input
     - 10 uA into the pin
     - sunk into an on-chip diode-connected NMOS from a source of 10 MOhm and 1 pF
   * - NTRIM[4:0]
     - static digital
     - 0 V or VDD
     - NMOS-pair trim code, offset binary, code 16 at mid-range, driven through 1 kOhm
   * - PTRIM[4:0]
     - static digital
     - 0 V or VDD
     - PMOS-pair trim code, offset binary, code 16 at mid-range, driven through 1 kOhm

The trim pins are logic levels that must be held for as long as the macro
is powered, because the macro stores no code. Each bit sends its
binary-weighted current to one folded node or the other, so the correction
is (code - 15.5) LSB with an LSB of 16 mV / 31 = 0.516 mV at the trim point.

4. Electrical characteristics
=============================

Every row is judged at five corners of process, supply and temperature,
listed below. Slow corners take the worst-case resistors and capacitors of
the PDK, fast corners the best case.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 3.3
     - 25
     - typical
   * - ss_hot
     - ss
     - 3.0
     - 85
     - wcs
   * - ss_cold
     - ss
     - 3.0
     - -40
     - wcs
   * - ff_cold
     - ff
     - 3.6
     - -40
     - bcs
   * - ff_hot
     - ff
     - 3.6
     - 85
     - bcs

Each output carries 2 pF and a kit rppd of 20 kOhm. The open-loop rows close
unity differential feedback through bench level-shift sources, so the input
common mode sweeps from 0 V to VDD in 25 mV steps while VOCM stays at
1.65 V, and each prints its worst figure over the sweep. In those rows the
20 kOhm is a load returned to the input common mode, so the phase margin is
that of a feedback factor of one. It leaves out the pole that the input
capacitance forms with the input and feedback resistors, and an inverting
stage with 20 kOhm input and feedback resistors has much less margin and
rings on steps. Power is taken idle in the inverting stage at input CM
1.65 V, where both pairs conduct. Towards either end of the input
common-mode range, the application's 0.9 V end included, one pair is off
and its tail current is steered, multiplied by the steering ratio, into the
other pair's tail, so the supply power there is higher than the power row
gives. HD3 is taken in the
inverting unity-gain stage at 1 MHz and 2 Vpp differential, and noise from
.noise at 1 MHz, both at input CM 0.9, 1.65 and 2.4 V. Each mismatch sample
is trimmed once at 25 C and 3.3 V, and its offset is then read at input CM
0.5, 1.65 and 2.8 V, VDD 3.0, 3.3 and 3.6 V and -40, 25 and 85 C. The
Source column says which netlist gave each figure, and a row marked
"not in this run" has no figure in the run named.

.. electrical characteristics: written by python3 -m garnet.datasheet

The runs below made every figure of this section. Each run is the sign-off
command on one configuration, and the label says which design it ran.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Label
     - Verdict
   * - A
     - ``signoff run signoff/garnet_rail.toml``
     - make check at 42f5fa2
     - SIGNOFF OPEN
   * - B
     - ``signoff run signoff/input_core.toml``
     - make check at 42f5fa2
     - SIGNOFF PASS

4.1 Rows of garnet_rail
-----------------------

The table below gives each row of ``signoff/garnet_rail.toml`` over the corners at
which it is run, with its limit, its status in the run and the netlist that
produced it. Min and Max are the least and greatest figure over every corner,
sample and input common mode of the row, and Typ is its tt figure. The
Status column is the sign-off command's own wording. For a configuration of
kind models it reads 'on the schematic' for every simulated row, also where
a block is extracted, and the Source column says which blocks are.

.. list-table::
   :header-rows: 1
   :widths: 12 30 7 7 7 9 6 10 12 4

   * - Row
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Status
     - Source
     - Run
   * - dc_gain
     - DC differential gain, worst over input CM 0 V to VDD
     - 91.38
     - 100.5
     - 104.5
     - 65 or more
     - dB
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - ugb
     - Open-loop unity-gain bandwidth, worst over input CM 0 V to VDD
     - 56.68
     - 71.75
     - 92.09
     - 40 or more
     - MHz
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - phase_margin
     - Differential phase margin at unity feedback, worst over input CM 0 V to VDD
     - 56.72
     - 63.89
     - 70.55
     - 55 or more
     - deg
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - ugb_flatness
     - Largest UGB deviation from its mean over input CM 0 V to VDD
     - 7.299
     - 8.521
     - 10.85
     - 15 or less
     - %
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - cm_loop_margin
     - Common-mode loop phase margin, worst over input CM 0 V to VDD
     - 51.95
     - 57.76
     - 62.88
     - 50 or more
     - deg
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - hd3
     - HD3, inverting unity gain, 1 MHz, 2 Vpp diff, input CM 0.9, 1.65, 2.4 V
     - -101.6
     - -96.63
     - -94.36
     - -66 or less
     - dBc
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - hd3_typical (stretch)
     - HD3 at typical, stretch
     - -96.63
     - -96.63
     - -96.63
     - -75 or less
     - dBc
     - met on the schematic (stretch)
     - extracted input_core, other blocks schematic
     - A
   * - noise
     - Input-referred noise at 1 MHz from .noise, worst of input CM 0.9, 1.65, 2.4 V
     - 6.142
     - 7.456
     - 8.743
     - 15 or less
     - nV/rtHz
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - trimmed_offset
     - Largest \|offset\| after trim over CM, supply and temperature (worst of 30 samples a corner)
     - 0.2237
     - 1.139
     - 1.139
     - 1.5 or less
     - mV
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - untrimmed_offset_sigma (stretch)
     - Untrimmed offset at 1.65 V input CM, sigma over samples (sigma of 30 samples)
     - 0.7941
     - 0.7941
     - 0.7941
     - none, reported
     - mV
     - measured on the schematic (stretch)
     - extracted input_core, other blocks schematic
     - A
   * - power
     - Supply power from a settled transient, idle, at typical
     - 4.787
     - 4.787
     - 4.787
     - 10.5 or less
     - mW
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - function_typical
     - Closed-loop gain error of the inverting unity-gain stage, typical
     - 0.0001658
     - 0.0001658
     - 0.0001658
     - 0.1 or less
     - dB
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - function
     - Closed-loop gain error of the inverting unity-gain stage
     - 3.109e-05
     - 0.0001658
     - 0.000234
     - 0.1 or less
     - dB
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - startup
     - Outputs within 10 mV of VOCM after the supply ramp ends, worst of starts from 0 V and VDD
     - 0.8522
     - 1.323
     - 1.397
     - 10 or less
     - us
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - model_hd3
     - Model HD3 against extracted transistors, same bench, typical
     - 1.322
     - 1.322
     - 1.322
     - 3 or less
     - dB
     - met on the schematic
     - Verilog-A model
     - A
   * - model_biquad_im3 (stretch)
     - Two-tone IM3 of the 1 MHz biquad from the model, stretch
     - -84
     - -84
     - -84
     - -70 or less
     - dBc
     - met on the schematic (stretch)
     - Verilog-A model
     - A
   * - output_cm_error
     - Worst output common-mode error from VOCM over input CM 0 V to VDD
     - 1.295
     - 1.623
     - 2.235
     - 10 or less
     - mV
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - output_iq_change
     - Largest change of an output device's quiescent drain current from VDD 3.0 to 3.6 V
     - 6.458
     - 7.568
     - 9.452
     - 20 or less
     - %
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - fold
     - Largest difference of output CM or differential output between input CM sweeps up and down, 0 V to VDD
     - 2.741e-05
     - 2.741e-05
     - 6.191e-05
     - 1 or less
     - mV
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - saturation_margin
     - Least vds - vdsat of a conducting MOS meant to be saturated, input CM 0 V to VDD and outputs held 0.5 V either side of VOCM at 0.9 and 2.4 V
     - 100.9
     - 116.1
     - 121.4
     - 100 or more
     - mV
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - trim_range_n
     - NMOS trim DAC half span at 2.8 V input CM, codes 0 and 31, 25 C, 3.3 V (worst of 30 samples a corner)
     - 8.778
     - 8.95
     - 9.568
     - 8 or more
     - mV
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - trim_range_p
     - PMOS trim DAC half span at 0.5 V input CM, codes 0 and 31, 25 C, 3.3 V (worst of 30 samples a corner)
     - 9.26
     - 9.381
     - 10.16
     - 8 or more
     - mV
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A
   * - step_agreement
     - Closed-loop step overshoot against the overshoot that the measured loop gain predicts, input CM 1.0, 1.65, 3.0 V, in points
     - 0.0148
     - 0.0909
     - 0.7305
     - 1 or less
     - %
     - met on the schematic
     - extracted input_core, other blocks schematic
     - A

The figure of each row at each corner is listed below. A cell holds the worst
figure of the corner, or its span where the row has two bounds or none, and
an empty cell is a corner at which the row is not run.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - dc_gain
     - dB
     - 100.5
     - 97.32
     - 104.5
     - 102.6
     - 91.38
   * - ugb
     - MHz
     - 71.75
     - 56.68
     - 74.96
     - 92.09
     - 68.32
   * - phase_margin
     - deg
     - 63.89
     - 66.55
     - 70.55
     - 60.62
     - 56.72
   * - ugb_flatness
     - %
     - 8.521
     - 7.299
     - 9.532
     - 10.85
     - 8.454
   * - cm_loop_margin
     - deg
     - 57.76
     - 60.65
     - 62.88
     - 53.93
     - 51.95
   * - hd3
     - dBc
     - -96.63
     - -94.36
     - -97.73
     - -101.6
     - -99.14
   * - hd3_typical (stretch)
     - dBc
     - -96.63
     -
     -
     -
     -
   * - noise
     - nV/rtHz
     - 7.456
     - 8.743
     - 6.456
     - 6.142
     - 8.204
   * - trimmed_offset
     - mV
     - 1.139
     - 0.9895
     -
     - 1.102
     -
   * - untrimmed_offset_sigma (stretch)
     - mV
     - 0.7941
     -
     -
     -
     -
   * - power
     - mW
     - 4.787
     -
     -
     -
     -
   * - function_typical
     - dB
     - 0.0001658
     -
     -
     -
     -
   * - function
     - dB
     - 0.0001658
     - 0.000234
     - 0.0002144
     - 0.0001007
     - 3.109e-05
   * - startup
     - us
     - 1.323
     - 1.397
     - 1.158
     - 0.8522
     - 0.9701
   * - model_hd3
     - dB
     - 1.322
     -
     -
     -
     -
   * - model_biquad_im3 (stretch)
     - dBc
     - -84
     -
     -
     -
     -
   * - output_cm_error
     - mV
     - 1.623
     - 2.046
     - 1.295
     - 1.386
     - 2.235
   * - output_iq_change
     - %
     - 7.568
     - 6.994
     - 9.452
     - 8.336
     - 6.458
   * - fold
     - mV
     - 2.741e-05
     - 6.191e-05
     - 5.254e-05
     - 4.178e-05
     - 5.902e-05
   * - saturation_margin
     - mV
     - 116.1
     - 121.4
     - 107.5
     - 103
     - 100.9
   * - trim_range_n
     - mV
     - 8.95
     - 9.12
     -
     - 8.778
     -
   * - trim_range_p
     - mV
     - 9.381
     - 9.515
     -
     - 9.26
     -
   * - step_agreement
     - %
     - 0.0909
     - 0.0441
     - 0.0148
     - 0.3087
     - 0.7305

The other checks of run A ended as follows, in the sign-off command's
own words.

.. list-table::
   :header-rows: 1
   :widths: 10 8 82

   * - Check
     - Status
     - Result
   * - lock
     - pass
     - files: 0 of 1 locked files are missing or changed; limits: 0 locked limits files of this name are not included
   * - logic
     - n/a
     - no Liberty is given, and [[spec]] rows judge the model: an analog macro with no timing view, judged by its specification rows on transistors and on its Verilog-A model
   * - liberty
     - n/a
     - no Liberty is given, and [[spec]] rows judge the model: an analog macro with no timing view, judged by its specification rows on transistors and on its Verilog-A model
   * - arcs
     - n/a
     - no Liberty is given, and [[spec]] rows judge the model: an analog macro with no timing view, judged by its specification rows on transistors and on its Verilog-A model
   * - reference
     - n/a
     - no Liberty is given, and [[spec]] rows judge the model: an analog macro with no timing view, judged by its specification rows on transistors and on its Verilog-A model
   * - rebuilt
     - n/a
     - no [[rebuilt]] view is listed
   * - goals
     - n/a
     - no [[goal]] has a bound
   * - faults
     - pass
     - cmfb_inputs_swapped: caught by spec:function_typical: 0.8934544 dB (at most 0.1) at tt; replica_ratio_hundredth: caught by spec:power: 23.61093 mW (at most 10.5) at tt

4.2 Rows of input_core
----------------------

The table below gives each row of ``signoff/input_core.toml`` over the corners at
which it is run, with its limit, its status in the run and the netlist that
produced it. Min and Max are the least and greatest figure over every corner,
sample and input common mode of the row, and Typ is its tt figure. The
Status column is the sign-off command's own wording. For a configuration of
kind models it reads 'on the schematic' for every simulated row, also where
a block is extracted, and the Source column says which blocks are.

.. list-table::
   :header-rows: 1
   :widths: 12 30 7 7 7 9 6 10 12 4

   * - Row
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Status
     - Source
     - Run
   * - core_gm
     - Differential gm of the core into held folded nodes, input CM 0.9, 1.65, 2.4 V
     - 1.598
     - 1.813 to 2.176
     - 2.295
     - 1.15 or more and 2.4 or less
     - mS
     - met
     - extracted input_core
     - B
   * - core_bw
     - Core gm -3 dB into the summing cascodes and 30 fF of wire, 2.9 x the 75 MHz UGB, guards the folded-node pole
     - 240.9
     - 270.3
     - 367.8
     - 220 or more
     - MHz
     - met
     - extracted input_core
     - B
   * - core_bw_fast
     - Core gm -3 dB into the summing cascodes and 30 fF of wire, 2.9 x the 90 MHz UGB, guards the folded-node pole
     - 287.6
     - not run at tt
     - 392
     - 260 or more
     - MHz
     - met
     - extracted input_core
     - B

The figure of each row at each corner is listed below. A cell holds the worst
figure of the corner, or its span where the row has two bounds or none, and
an empty cell is a corner at which the row is not run.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - core_gm
     - mS
     - 1.813 to 2.176
     - 1.598 to 1.898
     - 1.923 to 2.295
     - 2.074 to 2.289
     - 1.675 to 1.755
   * - core_bw
     - MHz
     - 270.3
     - 240.9
     - 282.9
     -
     -
   * - core_bw_fast
     - MHz
     -
     -
     -
     - 339
     - 287.6

The other checks of run B ended as follows, in the sign-off command's
own words.

.. list-table::
   :header-rows: 1
   :widths: 10 8 82

   * - Check
     - Status
     - Result
   * - lock
     - pass
     - files: 0 of 1 locked files are missing or changed
   * - drc
     - pass
     - input_core: no violation
   * - lvs
     - pass
     - input_core: 84 devices and 22 ports match
   * - pex
     - pass
     - input_core: 4725 fF and 0 resistors of wiring in build/signoff/input_core/netlists/input_core.spice
   * - lef
     - n/a
     - no block is handed over with a LEF
   * - rebuilt
     - n/a
     - no [[rebuilt]] view is listed
   * - goals
     - n/a
     - no [[goal]] has a bound
   * - faults
     - pass
     - folded_trunks_round_block: caught by spec:core_bw_fast: 136.4161 MHz (at least 260) at ff_hot; 6 values from 136.42 to 177.78, 6 outside

.. end of electrical characteristics

5. Typical curves
=================

.. typical curves: written by python3 -m garnet.plots

The curves below were drawn by ``python3 -m garnet.plots`` from the run folder
of ``signoff run signoff/garnet_rail.toml`` (make check at 42f5fa2). Every bench simulated the extracted
input_core cell with the other blocks as schematics.

.. figure:: plots/ugb_pm.png
   :width: 90%

   Open-loop UGB and differential phase margin over input common mode at each corner, from the step lines of the ac bench (25 mV steps). The dashed lines are the 40 MHz and 55 deg limits. Run: ``signoff run signoff/garnet_rail.toml``, make check at 42f5fa2.

.. figure:: plots/hd3.png
   :width: 90%

   HD3 of the inverting unity-gain stage at 1 MHz and 2 Vpp differential, at the three input common modes of the hd3 bench and each corner. The dashed line is the -66 dBc limit and the dotted line the -75 dBc stretch bound at typical. Run: ``signoff run signoff/garnet_rail.toml``, make check at 42f5fa2. The grey line is the Verilog-A model at tt in 50 mV steps, from the model HD3 record, made by ``make model-hd3-sweep at 44c5bd4: signoff sim signoff/garnet_rail.toml model --corner tt, then benches/model_records.py hd3 on its tt folder``.

.. figure:: plots/noise.png
   :width: 90%

   Input-referred noise density from .noise between 1 kHz and 1 GHz at each corner, at input CM 0.9 V (solid), 1.65 V (dashed) and 2.4 V (dotted). The triangle marks the 15 nV/rtHz limit at 1 MHz. Beyond the UGB the density rises to a peak between 200 and 300 MHz, far outside the band of the biquad, whose cause was not analysed. Run: ``signoff run signoff/garnet_rail.toml``, make check at 42f5fa2.

.. figure:: plots/offset.png
   :width: 90%

   Offset of the 30 fixed-seed mismatch samples at tt, ss_hot and ff_cold. The upper panel gives the untrimmed offset at code 16 at each trim point and mid-rail, the lower panel the trimmed offset of largest magnitude over input CM, supply and temperature. The dashed lines are the 1.5 mV limit. Run: ``signoff run signoff/garnet_rail.toml``, make check at 42f5fa2.

.. end of typical curves

6. Trim procedure
=================

The offset is trimmed once in production test, through the pins alone, and
the search reads only the sign of the differential output. Before it starts,
VDD is set to 3.3 V, the part is held at 25 C, 10 uA is driven into IBIAS
and VOCM is set to 1.65 V. The search first sets both codes to 16 (10000),
and then takes the following steps.

1. INP and INN are tied together at 2.8 V, where only the NMOS pair
   conducts.
2. NTRIM is set to 0 and to 31, and the sign of OUTP - OUTN is read at
   each. Equal signs mean that the offset lies outside the trim range. The
   end of the range nearer zero is then kept and the part is rejected.
3. Otherwise the code is bisected between two codes of opposite sign until
   they are neighbours, and the one that leaves OUTP - OUTN positive is
   kept. The search takes seven readings.
4. INP and INN are tied together at 0.5 V, where only the PMOS pair
   conducts, and PTRIM is searched in the same way.
5. Both codes are stored by the system and driven on the pins whenever the
   macro is powered.

A sign-only search cannot tell which of the two neighbouring codes is
nearer zero, so the residual at the trim point is up to one LSB. The
trimmed_offset row of section 4 gives the offset left after trim over input
CM, supply and temperature.

The search is the Python module garnet.trim. A tester calls it as
``python3 -m garnet.trim``, which writes one pin command a line on its
standard output and reads the tester's answer from its standard input. The
commands and answers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Command
     - Answer
     - Action of the tester
   * - ``drive INP INN 2.800``
     - ``ok``
     - ties both inputs to the common mode in volts
   * - ``drive NTRIM 10011``
     - ``ok``
     - drives the code pins, bit 4 first, 1 at VDD and 0 at 0 V (PTRIM alike)
   * - ``read OUTP OUTN``
     - ``+`` or ``-``
     - returns the sign of OUTP - OUTN
   * - ``done NTRIM 10011 PTRIM 10000``
     - none
     - the codes found, both left on the pins
   * - ``reject NTRIM 00000 PTRIM 10000``
     - none
     - an offset lies outside the trim range, so the part fails

The exit status is 0 after ``done``, 2 after ``reject`` and 1 when the
tester closes its stream or gives any other answer, in which case the
reason is written to standard error and no code is reported. A test
program in Python can instead pass its own object with the methods
tie_inputs, set_code and output_sign of garnet.trim.Tester to
garnet.trim.trim, as the trim testbench does.

7. Layout
=========

The input core is the drawn part of the macro. It contains both input
pairs, their tails, the current switches with their steering mirrors and
both trim DACs, whose matching sets the offset of the macro. Its layout is drawn by one Magic Tcl script (layout/input_core.tcl) from
the PDK's own device generators, and ``make layout`` writes its GDS.

Devices are placed in rows of single-finger unit cells by the row and
centroid procedures of layout/rows.tcl. Each row holds one or more groups,
and each group is placed on a grid symmetric about its centre, one or more
lines deep, with a dummy at each end of every line tied to the row's rail.
Odd finger counts sit exactly about the centre, and every folded line has
the same length and pitch, so each group's centroid holds in both axes. The
two devices of each input pair sit innermost in their row, next to their
current switch. The steering array and both DAC arrays are folded over
three lines. The rppd resistors stand as vertical bars right of the rows,
each matched group interleaved with a dummy bar at each end, and the MIM
capacitors sit beside the DAC switch rows. Every net runs to its own
vertical Metal4 trunk, and the folded nodes and the inputs take the trunks
nearest the rows at a wider pitch. The core measures 278.4 um by 429.4 um
(0.120 mm2), over the 0.08 mm2 of its area budget, which signoff/pending
lists. A project test reads the GDS, traces the nets of every finger, and
holds the centroids of every matched group within 0.5 um of each other.

The layout is extracted by Magic with capacitance only (parasitics "c"),
and that extraction replaces the input core's schematic in every bench of
the whole OTA. Wire resistance and inductance are not extracted. The bias,
summing, output_stage and cmfb blocks stay schematics with estimated wire
loads on the nets between the blocks, and no layout of the whole macro
exists. The input core's own configuration checks its DRC with the PDK's
deck, its LVS and its transconductance and bandwidth rows, and section 4
gives the result.

.. figure:: input_core_layout.png
   :width: 50%

   The drawn input core, drawn by ``make layout-picture`` from the GDS that
   ``make layout`` writes.

8. Verification
===============

Continuous integration runs ``make check`` on a clean clone. It draws the
input core, runs the pytest suite and then ``signoff run`` on both
configurations, the whole OTA (signoff/garnet_rail.toml, kind models, whose
rows are the specification's locked limits and the project's own rows) and
the drawn input core (signoff/input_core.toml, kind analog). The benches
are plain ngspice decks except trim, a Python command that drives one
ngspice session per mismatch sample, and model, a Python command that fits
the behavioural model from block benches and compares it with the
transistors. Each bench drives IBIAS through
10 MOhm and 1 pF, signals through 50 Ohm and code pins through 1 kOhm. The
benches and their rows are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Bench
     - Rows
     - Set-up
   * - ac
     - dc_gain, ugb, phase_margin, ugb_flatness, output_cm_error
     - unity differential feedback through level-shift sources and two antiphase probes, input CM 0 V to VDD in 25 mV steps
   * - cmloop
     - cm_loop_margin
     - the ac fixture with a common-mode probe ahead of loads, sense and feedback, same sweep
   * - hd3
     - hd3, hd3_typical
     - inverting unity gain, kit rppd 20 kOhm, 2 pF, 1 MHz, 2 Vpp differential, three input CMs, coherent FFT
   * - noise
     - noise
     - .noise at 1 MHz at input CM 0.9, 1.65 and 2.4 V with the ac loads, then a sweep from 1 kHz to 1 GHz for the curve
   * - stage
     - function, function_typical
     - inverting unity gain at 100 kHz, 2 Vpp differential, input CM 1.65 V
   * - startup
     - startup
     - VDD and IBIAS ramp together in 5 us in the stage network, outputs starting at 0 V and at VDD
   * - power
     - power, output_iq_change
     - idle supply current averaged over the end of a transient
   * - fold
     - fold
     - input CM swept up and then down, 0 V to VDD
   * - trim
     - trimmed_offset, untrimmed_offset_sigma, trim_range_n, trim_range_p
     - 30 fixed-seed mismatch samples at tt, ss_hot and ff_cold, trim at 25 C and 3.3 V, then 27 offsets over CM, supply and temperature
   * - model
     - model_hd3, model_biquad_im3
     - at tt only, block benches on transistors fit the Verilog-A model, then the model and the transistors run the hd3 fixture, and the model alone runs the two-tone biquad
   * - core_gm, core_bw
     - core_gm, core_bw, core_bw_fast
     - the extracted input core alone into held folded nodes and into the summing cascodes with 30 fF of wire

Each configuration carries planted faults that its run must catch. In the
whole OTA the CMFB error amplifier inputs are swapped, which the
function_typical row catches, and both translinear replicas of the output
stage are drawn at a hundredth of the output devices in place of a tenth,
which the power row catches. The second fault also moves the model's
figures, as the model document shows in its section on that fault. In the
input core the Metal4 trunks of the folded nodes are carried round the whole
block, which passes LVS and is caught by the core_bw_fast row. Each block's shortest bench and the ac
bench of the whole OTA are also run by ``make crossings`` at corners that
CI does not run (among them fast and hot at 3.0 V, and passives set against
the MOS corner), and the 20 mV VOCM step across both takeover windows is
run by ``make cmstep``. Both are recorded in the project, in the Crossings
record and the VOCM step record. The records that are too long for CI are
listed below, each written by its make target with the command and commit
that made it.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Target
     - Record
   * - ``make crossings``
     - each block's shortest bench and the ac bench at seven crossings of process, supply, temperature and passives
   * - ``make cmstep``
     - 20 mV VOCM step at 19 input CMs across both takeover windows, at every corner
   * - ``make model-hd3-sweep``
     - model HD3 over input CM from 0.9 to 2.4 V in 50 mV steps, at tt
   * - ``make biquad-im3-sweep``
     - model biquad IM3 over nine tone levels, at tt
   * - ``make fault-model``
     - model bench figures of the design and of a copy with the replica ratio fault, at tt
   * - ``make offset-histogram``
     - untrimmed and trimmed offset of 300 fixed-seed mismatch samples, at tt
   * - ``make well-record``
     - ac, cmloop and core_bw at ff_cold and ff_hot with the P pair's well junction added at tp

The 300-sample record of ``make offset-histogram`` at commit e3b55ff,
simulated with the extracted input core and the other blocks as schematics,
gives an untrimmed offset sigma of 0.90 mV at 1.65 V, 1.28 mV at 0.5 V and
1.02 mV at 2.8 V. Every sample trimmed and gave its figures. After trim, no
sample keeps more than 1.5 mV anywhere over input CM, supply and
temperature, the worst 1.445 mV, and the residual at 1.65 V, 25 C and 3.3 V
has a mean of +0.037 mV and a sigma of 0.389 mV. The design failure note on
the trimmed offset at mid-rail gives the cause and the remedies.

The following was not run.

- The macro has no logic (the trim codes are pins), so it has no logic
  testbench, reset test or OpenROAD flow.
- The specification asks for a script of the project's own that measures
  LU.b and the wide-metal spacing rules. It is not written, because the
  sign-off command's DRC with the PDK's deck already runs those rules
  (LU.b, M1.e, Mn.e, TM2.bR) on the drawn input core in the input_core
  configuration, and the project writes no check that the sign-off command
  makes. The DRC logs of the input_core run of ``make check`` at 42f5fa2
  list LU.b, M1.e, M2.e to M5.e and TM2.bR among the rules executed.
- Mismatch is simulated only in the trim bench, with 30 samples a corner
  in CI and 300 at tt in ``make offset-histogram``. Every other row is
  taken on the nominal devices.
- The model is compared with the transistors at tt only, as the
  specification asks. Its fit at other corners was run once outside CI and
  is reported in the model document.
- The 1.2 V sg13_lv variant with a programmable bias is later work, and
  nothing of it is here.

Every item that is not met or not built yet stands in signoff/pending with
its reason, and ``make check`` prints that list.

9. Behavioural model
====================

The Verilog-A model of the OTA (model/garnet_rail.va) is a two-stage Miller
amplifier with an input transconductance that depends on the input common
mode, two poles and a zero, a soft slew limit, soft clipping to the rails, a
cubic term in each stage and the trimmed offset as parameters. It is
compiled by OpenVAF with ``make model``. The model bench fits every
parameter from block benches on transistors at the corner being judged
(input core DC transfer, open-loop gain of the whole OTA, output-stage
transfer into its load, a slew step and an overdriven run), never from the
hd3 result that it is compared with. It then runs the model and the
transistors in the same hd3 fixture and the model alone in the 1 MHz
Tow-Thomas biquad with 20 kOhm resistors. The model_hd3 and
model_biquad_im3 rows of section 4 give its figures. The equations, the
fitted parameters, the parameters that no block bench gives and the records
too long for CI are in the garnet-rail Verilog-A model document.
