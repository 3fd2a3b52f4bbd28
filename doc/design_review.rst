==========================
garnet-rail design reviews
==========================

1. Scope
========

The plan was reviewed before any design work against the specification and
the locked limits. Each finding below came with a failing case worked by
hand, and the plan was fixed before the first circuit was drawn. A second
reading of the plan added the trim range case (T1). The column "Covered by"
names the test or the sign-off run that shows the fix, and says so plainly
where that run does not exist yet.

2. Findings
===========

The table lists every finding with its severity and its state in the
first-cut schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At unity feedback the input CM equals the output CM, so the ac bench
       could not reach 0 V or VDD, and a load to the opposite input bridged
       the Tian probe.
     - high
     - VOCM stays at 1.65 V, bench sources of (Vicm - VOCM) sit in both
       feedback paths, two Tian probes are driven in antiphase, and the
       loads return to a source at Vicm.
     - ac bench, which errors on a step more than 5 mV off its CM targets.
       tests/test_ac_fixture.py on an ideal two-pole model, with and without
       the 20 kOhm loads.
   * - R2
     - Steering a tail into the other pair moves up to 150 uA per side into
       the folded nodes, beyond the CMFB's reach, and the stage can latch at
       start-up.
     - high
     - Each steering mirror also moves a copy of the steered current between
       the top and bottom folding nodes (balance copies in input_core).
     - ac prints ocm_err_mv (project row, 10 mV or less). startup from
       outputs at 0 V and at VDD.
   * - R3
     - A DAC copied from the tail source stays on when its pair is off, and
       one copied from the whole pair current does not follow its gm share.
     - high
     - Each reference is its own tail copy less the switched-out current plus
       the switched-in current, with the subtracting copy 20 % large so the
       reference is surely off.
     - trim bench, which prints the 1.65 V residual and the offset moved
       by the idle pair's DAC (cross_n_mv, cross_p_mv) per sample, at tt,
       ss_hot and ff_cold with the extracted input core, in CI.
   * - R4
     - A sign-only search leaves up to one LSB, and the drift term was sized
       from the wrong sigma, so the offset budget did not close.
     - high
     - Search budgeted at one LSB, NMOS pair of 160 um2 a device.
     - tests/test_trim.py (codes either side of a boundary, both orders).
       trim bench prints untrimmed offset at each trim point, residual and
       drift.
   * - R5
     - The trim rows ran at the typical corner only.
     - medium
     - The locked row names tt, ss_hot and ff_cold. One ngspice session a
       sample.
     - trimmed_offset row at three corners with 30 samples, in CI.
   * - R6
     - The takeover forms a positive CM loop, which a probe at the error
       amplifier misses.
     - high
     - R2 removes the imbalance. The cmloop probe sits in series with both
       outputs, ahead of loads, sense and feedback, over the whole sweep.
     - cm_loop_margin row at every corner in 25 mV steps of the input CM
       (see C4). The 20 mV VOCM step across both takeover windows is the
       record of `make cmstep` (doc/records/cm_step.txt), outside CI.
   * - R7
     - A high-impedance error amplifier driving the steering gates adds a
       second integrator, leaving about 7 degrees of CM margin.
     - high
     - The error amplifier loads are diodes, and the steering sinks hang on
       the diode node. Sense resistors are bridged by 0.3 pF cap_cmim. A
       slow servo with a 2 pF integrator removes the DC error below about
       1 MHz.
     - cmloop pm_deg at every corner.
   * - R8
     - The model's HD3 agreement was circular.
     - high
     - The fit reads block benches only.
     - tests/test_model_fit.py fits a case folder with no hd3 result, then
       with an hd3 figure added and changed, and the parameters stay the
       same. The model bench reads its hd3 figures only after the fit.
   * - R9
     - Default tolerances leave the hd3 bench's numerical floor near the
       figure that it reads.
     - medium
     - Three settled periods, coherent FFT, maxstep 1 ns or less, tight
       tolerances.
     - tests/test_hd3_deck.py runs the same fixture on an ideal linear
       stage. The tenfold tolerance check was run once outside CI at tt and
       1.65 V, on an earlier schematic, and moved the figure by less than
       0.001 dB.
   * - R10
     - Margins at ss_hot and ff_cold were too thin for extraction.
     - medium
     - 44 MHz or more at ss_hot and 60 degrees at every corner on the
       schematic.
     - ac at every corner with the extracted input core. The margins left
       after extraction are in the README results table.
   * - R11
     - The folding-source noise target conflicted with headroom at 3.0 V.
     - medium
     - Folding sources sized by headroom, noise budget 12 nV/rtHz.
     - noise bench at every corner with top contributors printed.
   * - T1
     - A DAC built with half the ±8 mV range still trims every sample and
       makes the offset row easier.
     - medium
     - The trim bench measures each DAC at codes 0 and 31 at its own trim
       common mode, 25 C and 3.3 V.
     - Project rows trim_range_n and trim_range_p, 8 mV or more at tt,
       ss_hot and ff_cold, 30 samples, in CI.

3. Review of the first circuit
==============================

The first circuit was reviewed as built, and the steering network of its
revision was reviewed again before it was repaired. Findings C1 to C8 concern
the circuit and its benches, S1 to S4 the steering network. The column
"Covered by" names the bench, test or record that shows each fix, and the
state after the repair is given in the README results table and in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The ac and trim benches fell back to transient operating points at
       tt, ss and ff, and the steering network had two DC states at
       mid-rail.
     - high
     - The switch-diode subtraction devices were removed (S2), so the DC
       state is unique. The remaining cause was the diode of a switch that
       is off, a node with no current, and each switch diode now carries a
       0.5 uA bleed (S4). The ac, cmloop and noise benches reach each
       operating point by continuation: one DC sweep of the input CM, whose
       solution at each step becomes the start guess of the step's own op.
       Their fixtures hold the input CM at DC through a 1e6 s low-pass of
       the output CM, so a transient fallback can never pass a figure. The
       hd3 and stage benches start from a supply ramp and check that the
       output CM has settled, so they solve no operating point.
     - fold bench and row (CM swept up and down, 1 mV or less, every
       corner). Every deck's check of its settled input CM, and the check
       that each step's op lands in the sweep's state. Failure notes on the
       operating point, the switch latch and the idle steering diode.
   * - C2
     - A step whose loop never crossed 0 dB reused the figures of the step
       before.
     - medium
     - Every per-step figure is cleared before its step, and a step with no
       fresh crossover prints an error.
     - tests/test_ac_fixture.py and tests/test_cmloop_fixture.py, on
       stand-ins whose gain collapses at one step.
   * - C3
     - UGB peaked in the takeover windows (16.6 % at ff_hot), and the 100 mV
       grid under-sampled the window edges.
     - high
     - Steering ratios raised to 2.5 (N to P) and 2.39 (P to N), set by
       simulation at the cold corners. The ac and cmloop sweeps step by
       25 mV. The Miller nulling resistors were lowered to about 0.75 kOhm,
       because at ff MOS with wcs passives the nulling zero sat near the
       UGB and magnified the window gm hump.
     - ugb_flatness row at every corner on the extracted core, and the ac
       bench at the crossings (doc/crossings.rst, `make crossings`, outside
       CI). Failure notes on UGB flatness and on flatness at worst-case
       passives.
   * - C4
     - The CM loop margin fell to 33 to 47 degrees inside the takeover
       windows.
     - high
     - The NMOS switch gate filter returns to the inputs through two 1 pF
       caps, so the switch body effect no longer closes a CM path through
       tn. The Miller nulling resistors were doubled, and both balance
       mirrors were shortened, which moves their poles away from the CM
       crossover. A slower CMFB servo was tried and taken back, because it
       slowed start-up past 10 us. The nulling resistors, first doubled to
       1 kOhm for this margin, were later lowered to about 0.75 kOhm for
       UGB flatness (C3), at a cost of 0.8 deg at ff_hot.
     - cm_loop_margin row at every corner. The 20 mV VOCM step at 19 input
       CMs across both windows is `make cmstep`, each run from a supply
       ramp, recorded in doc/records/cm_step.txt with the command that made
       it; it is not run in CI and has no row.
   * - C5
     - CI time grew with every failed operating point.
     - low
     - Operating points are reached by continuation from a DC sweep, so
       Newton starts at the solution and no step needs gmin stepping.
     - `make check` prints the time of each `signoff run`. Two whole CI
       runs of the design before the model (.ci/run on clean clones with an
       empty HOME) took 1668 s and 1834 s on 8 cores. The ac and cmloop
       steps then took their operating point from their first ac run, shared
       one reset between four steps and swept 1 Hz to 1 GHz at 30 points a
       decade, and the power runs were shortened to 20 us with a settling
       check, with the same figures. With the model bench and the replica
       ratio fault added, `make check` at commit 0dab5a7 took 1356 s on
       8 cores, of which 1316 s was the OTA's `signoff run`.
   * - C6
     - The outputs idled near 605 uA a side against 400 uA, and the excess
       followed VDD.
     - medium
     - Long floating devices and copies, replica stacks at 32.5 uA.
     - power bench prints the output devices' quiescent current at every
       corner and its change from 3.0 to 3.6 V (row output_iq_change,
       20 % or less). Failure note on the output quiescent current.
   * - C7
     - Several input core devices had 12 um fingers, outside the model.
     - medium
     - Fingers added at the same W and L.
     - tests/test_design_sizes.py reads the range from the kit's hv corner
       library and checks every device in design/.
   * - C8
     - The benches fed the macro through different fixtures.
     - low
     - benches/fixture.spice holds the one definition of supply, bias
       source and shunt, VOCM, code pins and the 20 kOhm resistor, and every
       deck and the trim bench's own deck include it.
     - tests/test_benches.py checks one resistor size and one fixture in
       every deck, including the deck that the trim bench writes.
   * - S1
     - The single current switch peaks 18 to 29 % in gm at the crossover.
     - high
     - Not taken, the two-switch form is kept.
     - ugb_flatness at every corner.
   * - S2
     - The subtraction devices closed a regenerative loop through both
       switches, with two DC states at mid-rail.
     - high
     - xmnsub and xmpsub removed. A scratch DC sweep at ss_hot and ss_cold
       read r_n r_p f_n f_p of 1e-4 or less at every input CM.
     - fold row at every corner, and the crossings record.
   * - S3
     - A balance copy cannot come from the same diode as its tail copy.
     - medium
     - The switch gate filter holds the switch current still well below
       the balance poles.
     - cm_loop_margin at every corner, and the VOCM step record of
       `make cmstep` (doc/records/cm_step.txt) on the final netlist with the
       extracted input core, outside CI.
   * - S4
     - A bleed in a steering diode would reach the idle pair and its DAC.
     - medium
     - Each switch diode carries a bleed of 0.5 % of the tail (xmbln,
       xmblp), under the 2 % that needs no cancelling. Its copies put at most
       1.25 uA into the other tail and about 0.03 uA into a DAC reference.
     - trim bench cross terms (cross_n_mv, cross_p_mv) per sample.

4. Review of the finished design
================================

The design that met every locked row at five corners with the input core
drawn was reviewed again (D1 to D13), and the revised plan for the margins,
the trim yield and the rest of the macro was reviewed once more before any
work on it (E1 to E5). The table gives the state after that work. Figures
named here come from the runs that the column "Covered by" names, and the
README table gives the sign-off run of the whole design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - 12 of 299 samples of the 300-sample record kept more than 1.5 mV
       after trim at mid-rail. The balance mirrors carry 60 to 166 uA at a
       trim point and under 1 uA at mid-rail, so the trim cancels their
       mismatch where it cannot act at mid-rail.
     - high
     - The PMOS balance family on AP has twice the width and length. The
       copies on BP (PMOS) and on AP (NMOS) sit on their own diodes with
       about 0.6 V of rppd source degeneration, fed by a copy of their
       switch diode. A mid-rail pedestal (a tail copy less both switch
       currents, sunk from AN) centres the sign-only residual at mid-rail
       and is off at both trim points. The NMOS family on BP is unchanged.
     - trimmed_offset row at tt, ss_hot and ff_cold in CI (1.139, 0.990
       and 1.102 mV worst), and the 300-sample record of
       `make offset-histogram` at e3b55ff: no sample above 1.5 mV, worst
       1.445 mV, none void, residual at 1.65 V +0.037 mV mean and
       0.389 mV sigma. Failure note on the trimmed offset at mid-rail.
   * - D2
     - The summing PMOS cascodes kept 19 to 39 mV of vds - vdsat at
       ff_hot.
     - high
     - The cascode gates track the devices they serve: VBPC from a wider
       diode, VBNC from a diode over an rppd, and a wider CMFB servo device
       that was in triode at ff_hot.
     - saturation_margin row (margin bench, every corner, at rest and with
       the outputs held 0.5 V either side of VOCM). Failure note on the
       saturation margin.
   * - D3
     - Every device on BP and BN kept 71 to 83 mV at the cold corners, and
       the NMOS tail 94 mV at ff_hot.
     - medium
     - As D2, and the NMOS switch reference 15 mV higher.
     - saturation_margin row.
   * - D4
     - The P pair's n-well, tied to tp, carries no junction capacitance in
       the Magic extraction.
     - medium
     - Listed as a 'tool:' row in signoff/pending. The kit's well junction
       (ddnwpsub) with the well's drawn area and perimeter is added at tp
       in copies of the decks.
     - `make well-record` (ac, cmloop and core_bw at ff_cold and ff_hot),
       which writes doc/records/well_junction.txt. Its first run on this
       design was stopped before it wrote the record, so the check has not
       been run yet. A trial of the script on core_bw at ff_hot with the
       earlier layout read 324.4 MHz with and without the junction.
   * - D5
     - Nothing held the common-centroid claim of the drawn core, and odd
       counts and folded DAC rows were off centre.
     - medium
     - The row and centroid procedures moved to layout/rows.tcl, which
       places every group on a grid symmetric about its centre and
       centres every folded line in x and y.
     - tests/test_layout_centroids.py traces every finger's nets in the
       GDS and holds every matched group within 0.5 um. A patch that splits
       the NMOS pair (tests/faults/layout_pair_split.patch) must fail it.
   * - D6
     - The model matches HD3 in magnitude only.
     - medium
     - Left to the model work once the whole macro is drawn.
     - Not run here.
   * - D7
     - The corner biquad figures were taken at a tone level set at tt.
     - low
     - Left to the model work once the whole macro is drawn.
     - Not run here.
   * - D8
     - `make sim` and `make test` failed on a fresh clone.
     - medium
     - `make sim` draws the layout and `make test` compiles the model
       first. .ci/run runs `make sim` on its clean checkout before
       `make check`.
     - .ci/run.
   * - D9
     - Eight sizing comments were more than 25 % off the operating point.
     - low
     - Each listed comment gives the tt figure of a scratch operating point
       at input CM 1.65 V.
     - None beyond reading.
   * - D10
     - The CMFB holds the output CM only from 0.65 to 1.95 V of VOCM at
       ss_cold, and the datasheet gives no VOCM range.
     - low
     - Left to the datasheet work on the whole macro.
     - Not run here.
   * - D11
     - A user's testbench without the project's start guesses finds no
       operating point at most input CMs.
     - high
     - Not mended. The opfind bench solves each operating point from zero,
       in an ngspice process of its own, every 0.5 V of input CM, and
       counts the lost points. One fix attempt and two diagnostics moved the
       lost points but removed none.
     - The opfind bench (2 of 7 points lost at ss_hot, 4 of 8 at ff_hot).
       Its project row is not in CI, because a lost point takes minutes,
       and op_from_scratch is on the pending list. Failure note on the
       operating point from scratch.
   * - D12
     - The datasheet lacks what an integrator needs.
     - medium
     - Left to the datasheet work on the whole macro.
     - Not run here.
   * - D13
     - The ac bench's phase margin disagreed with a closed-loop step at
       input CM 3.0 V.
     - medium
     - No disagreement was found. The step bench injects a 10 mV
       differential step where the ac bench breaks the loop, and turns the
       loop gain that it measures at the same operating point into the
       step that it predicts. At tt on the extracted core the step
       overshoots 1.95 % at 3.0 V (phase margin 65.9 deg) against 1.95 %
       predicted, and at ff_hot 7.96 % (58.5 deg) against 8.69 %. The
       two-pole relation reads 4.1 % and 10.1 %, because the loop has a
       third pole and the nulling zero, so it is not used as the test.
     - step_agreement row (every corner, measured and predicted overshoot
       within 1 point). tests/test_step_fixture.py on the two-pole
       stand-in with its CM loop, where a 45 deg case reads 1 point low in
       the transient and stays as a listed miss.
   * - E1
     - At ff_hot BP has a 6 mV window between its sinks and the PMOS pair
       with the NMOS cascodes.
     - high
     - The window was opened by the VBNC bias to about 8 mV, and a scratch
       copy with 60 um NMOS cascodes reached 19 mV at a cost of 0.3 deg of
       CM margin, which was not spent. Every device keeps 100 mV.
     - saturation_margin row. Failure note on the saturation margin.
   * - E2
     - The first draft's remedies for the mid-rail residual were closed by
       the other rows.
     - high
     - As D1, within the headroom and the CM margin that E2 found.
     - As D1.
   * - E3
     - A flat extraction renames the devices and nets that the benches
       read, and a dropped nodeset is only a warning.
     - high
     - The margin bench matches each extracted finger to its schematic
       device by terminal nets and size and skips dummies. Every start
       guess names a net of a block's top level, which the extraction
       keeps. A dropped nodeset fails the library sessions of the command
       benches, and `make check` fails on any run log that shows one.
       The power bench still reads the output devices by name, which holds
       while the output stage is a schematic.
     - tests/test_margin.py, tests/test_run_logs.py, and the runlogs check
       of `make check`.
   * - E4
     - A circuit fault planted in a drawn block's schematic does not reach
       the simulation.
     - medium
     - No circuit fault is planted in the drawn input core. The two
       circuit faults patch the CMFB and the summing stage, which are
       schematics.
     - The faults check of `signoff run`.
   * - E5
     - The whole macro extracted would pass the 30-minute CI budget.
     - medium
     - The two sign-off configurations run side by side in `make check`.
     - The CI time that `make check` prints.
