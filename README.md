# garnet-rail

garnet-rail is a fully differential operational transconductance amplifier
with a rail-to-rail input, built as a hard macro on IHP SG13G2 (sg13_hv MOS,
3.0 to 3.6 V, -40 to 85 C). It is the amplifier of the first active-RC
biquad of a 2.4 GHz low-IF receiver, where the passive mixer ahead of it
moves the input common mode between 0.9 and 2.4 V. Complementary NMOS and
PMOS input pairs share their tail current through current switches, so the
input transconductance holds from rail to rail. A folded-cascode summing
stage with translinear class-AB control drives Miller-compensated class-AB
outputs. A continuous-time CMFB holds the output common mode at VOCM, and
two 5-bit current DACs trim the offset of each input pair.

The [garnet-rail datasheet](doc/datasheet.rst) gives the pins, every figure
with its source and run, the typical curves, the trim procedure and the layout.

## 1. Block diagram

The macro is built from five leaf blocks, one SPICE subcircuit each in
design/.

```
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
```

The pins are listed in the table below, in subcircuit port order.

| Pin        | Type           | Function                                           |
|------------|----------------|----------------------------------------------------|
| VDD        | supply         | 3.0 to 3.6 V                                       |
| VSS        | ground         | ground and substrate                               |
| INP, INN   | analog input   | common mode 0 V to VDD                             |
| OUTP, OUTN | analog output  | 2 pF and 20 kOhm (kit rppd) each                   |
| VOCM       | analog input   | output common-mode reference (gate only)           |
| IBIAS      | analog input   | 10 uA into an on-chip NMOS diode                   |
| NTRIM[4:0] | static digital | NMOS-pair trim code, offset binary, 0 V or VDD     |
| PTRIM[4:0] | static digital | PMOS-pair trim code, offset binary, 0 V or VDD     |

## 2. Results

The table below is written by `python3 -m garnet.results` from the values of one `signoff run signoff/garnet_rail.toml` over the five corners of the specification, the run of `make check` at commit 42f5fa2 in the working tree. That run ended SIGNOFF OPEN for garnet_rail, whose one open row then (op_from_scratch, whose opfind runs were stopped by hand for time) was on the pending list, and SIGNOFF PASS for input_core. Both planted circuit faults and the layout fault failed their rows. The garnet_rail run took 4159 s on 8 cores, part of it beside the 300-sample offset record, and signoff/pending lists the CI time. The opfind bench was then changed to solve each point in a process of its own every 0.5 V, and its row left CI, because a lost point takes minutes; signoff/pending gives its figures. Later commits changed only documents, records, the script that writes the offset record, the opfind bench, the row list and the pending list. Every transistor bench simulates the extracted input core (Magic extraction, capacitance only) with the other blocks as schematics, which the Source column states. The two model rows come from the model bench at tt, which fits the Verilog-A model from block benches on the same netlists and compares it with the transistors in the hd3 fixture. Limits are the specification's, and project rows carry the project's own bounds. A corner left empty has no figure because the row names fewer corners (the trim rows, power, the model rows and the rows held at typical). The trim rows hold 30 fixed-seed samples at tt, ss_hot and ff_cold, and their figure is the worst sample. The untrimmed row gives the sigma of its 30 samples at tt. The datasheet (doc/datasheet.rst) gives every row with its minimum, typical and maximum and the curves of the same run. Outside CI, the 300-sample offset record of `make offset-histogram` at commit e3b55ff (extracted input core, other blocks schematic) trimmed all 300 samples and left none above 1.5 mV, the worst 1.445 mV (doc/records/untrimmed_offset.txt).

<!-- results table: written by python3 -m garnet.results -->
| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| dc_gain | 65 or more | dB | 100.5 | 97.32 | 104.5 | 102.6 | 91.38 | extracted input_core, other blocks schematic | met on the schematic |
| ugb | 40 or more | MHz | 71.75 | 56.68 | 74.96 | 92.09 | 68.32 | extracted input_core, other blocks schematic | met on the schematic |
| phase_margin | 55 or more | deg | 63.89 | 66.55 | 70.55 | 60.62 | 56.72 | extracted input_core, other blocks schematic | met on the schematic |
| ugb_flatness | 15 or less | % | 8.521 | 7.299 | 9.532 | 10.85 | 8.454 | extracted input_core, other blocks schematic | met on the schematic |
| cm_loop_margin | 50 or more | deg | 57.76 | 60.65 | 62.88 | 53.93 | 51.95 | extracted input_core, other blocks schematic | met on the schematic |
| hd3 | -66 or less | dBc | -96.63 | -94.36 | -97.73 | -101.6 | -99.14 | extracted input_core, other blocks schematic | met on the schematic |
| hd3_typical (stretch) | -75 or less | dBc | -96.63 |  |  |  |  | extracted input_core, other blocks schematic | met on the schematic (stretch) |
| noise | 15 or less | nV/rtHz | 7.456 | 8.743 | 6.456 | 6.142 | 8.204 | extracted input_core, other blocks schematic | met on the schematic |
| trimmed_offset | 1.5 or less | mV | 1.139 | 0.9895 |  | 1.102 |  | extracted input_core, other blocks schematic | met on the schematic |
| untrimmed_offset_sigma (stretch) |  | mV | 0.7941 |  |  |  |  | extracted input_core, other blocks schematic | measured on the schematic (stretch) |
| power | 10.5 or less | mW | 4.787 |  |  |  |  | extracted input_core, other blocks schematic | met on the schematic |
| function_typical | 0.1 or less | dB | 0.0001658 |  |  |  |  | extracted input_core, other blocks schematic | met on the schematic |
| function | 0.1 or less | dB | 0.0001658 | 0.000234 | 0.0002144 | 0.0001007 | 3.109e-05 | extracted input_core, other blocks schematic | met on the schematic |
| startup | 10 or less | us | 1.323 | 1.397 | 1.158 | 0.8522 | 0.9701 | extracted input_core, other blocks schematic | met on the schematic |
| model_hd3 | 3 or less | dB | 1.322 |  |  |  |  | Verilog-A model fitted on extracted input_core, other blocks schematic | met on the schematic |
| model_biquad_im3 (stretch) | -70 or less | dBc | -84 |  |  |  |  | Verilog-A model fitted on extracted input_core, other blocks schematic | met on the schematic (stretch) |
| output_cm_error | 10 or less | mV | 1.623 | 2.046 | 1.295 | 1.386 | 2.235 | extracted input_core, other blocks schematic | met on the schematic |
| output_iq_change | 20 or less | % | 7.568 | 6.994 | 9.452 | 8.336 | 6.458 | extracted input_core, other blocks schematic | met on the schematic |
| fold | 1 or less | mV | 2.741e-05 | 6.191e-05 | 5.254e-05 | 4.178e-05 | 5.902e-05 | extracted input_core, other blocks schematic | met on the schematic |
| saturation_margin | 100 or more | mV | 116.1 | 121.4 | 107.5 | 103 | 100.9 | extracted input_core, other blocks schematic | met on the schematic |
| trim_range_n | 8 or more | mV | 8.95 | 9.12 |  | 8.778 |  | extracted input_core, other blocks schematic | met on the schematic |
| trim_range_p | 8 or more | mV | 9.381 | 9.515 |  | 9.26 |  | extracted input_core, other blocks schematic | met on the schematic |
| step_agreement | 1 or less | % | 0.0909 | 0.0441 | 0.0148 | 0.3087 | 0.7305 | extracted input_core, other blocks schematic | met on the schematic |
<!-- end of results table -->

The power row is taken idle at input common mode 1.65 V, where both input
pairs conduct. Towards either end of the input common-mode range, the
application's 0.9 V end included, one pair is off and the current switch
steers its tail current, multiplied by the steering ratio, into the other
pair's tail, so the supply power there is higher than the row gives. The
phase margin is that of unity feedback with the 20 kOhm as a load, and the
garnet-rail datasheet, section 4, says what it leaves out.

The drawn input core is signed off alone by `signoff run signoff/input_core.toml` (zero DRC errors, LVS match, and its transconductance and transconductance bandwidth rows at the five corners). Its layout is drawn by layout/input_core.tcl, with the row and centroid procedures of layout/rows.tcl, from the kit's Magic device generators as common-centroid arrays with dummies. It measures 278.4 um by 429.4 um (0.120 mm2, over the 0.08 mm2 budget, which signoff/pending lists), and tests/test_layout_centroids.py holds every matched group's centroids within 0.5 um in the GDS. `make layout-picture` draws the picture below.

![input_core layout](doc/input_core_layout.png)

## 3. Tools and commands

The project needs ngspice and Magic with the IHP SG13G2 PDK under PDK_ROOT,
OpenVAF for the Verilog-A model, Python 3 with NumPy, pytest and the klayout module (matplotlib for `make plots`), and `signoff`, the
sign-off command installed on the design machines. `signoff` runs every bench at every corner of the
specification and judges each figure. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list (signoff/pending), which `make check` prints.

| Command      | Action                                                                 |
|--------------|------------------------------------------------------------------------|
| `make sim`   | the stage and hd3 benches at tt                                         |
| `make layout` | draws the input core into build/layout/ with Magic                     |
| `make model` | compiles the Verilog-A model into build/garnet_rail.osdi with OpenVAF |
| `make check` | the layout, the model, pytest, then `signoff run` on each configuration in signoff/, then the pending list |
| `make crossings` | each block's shortest bench and the ac bench of the whole OTA at the crossings, recorded in doc/crossings.rst |
| `make cmstep` | the 20 mV VOCM step across both takeover windows, recorded in doc/records/cm_step.txt |
| `make offset-histogram` | 300 mismatch samples of the trim bench at tt, recorded in doc/records/untrimmed_offset.txt |
| `make model-hd3-sweep` | model HD3 over input CM in 50 mV steps, recorded in doc/records/model_hd3_sweep.txt |
| `make biquad-im3-sweep` | model biquad IM3 over tone level, recorded in doc/records/biquad_im3_sweep.txt |
| `make fault-model` | model bench figures of the design and of a copy with the replica ratio fault, recorded in doc/records/fault_model.txt |
| `make well-record` | ac, cmloop and core_bw at the fast corners with the P pair's well junction added at tp, recorded in doc/records/well_junction.txt |
| `make layout-picture` | doc/input_core_layout.png from the drawn core                     |
| `make datasheet LABEL=...` | the electrical characteristics of the datasheet from the runs in build/signoff (or RUN=folder), LABEL naming the commit they ran |
| `make plots LABEL=...` | the datasheet's curves in doc/plots/ from the same runs, with matplotlib |

Every command installs the Python packages it misses, and builds the layout
and the model that it simulates. `make check` runs the two sign-off
configurations side by side and fails when any run log shows a start guess
that ngspice dropped. CI runs .ci/run, which installs what it uses and calls
`make sim`, then `make check`.

## 4. Repository

| Folder   | Contents                                                   |
|----------|------------------------------------------------------------|
| design/  | one hand-written SPICE subcircuit a file, and the top level |
| layout/  | Magic Tcl script of the input core, its row procedures and its GDS touch-up |
| benches/ | ngspice decks and their Python post-processors              |
| garnet/  | raw-file reader, spectrum and HD3, trim search, model fit   |
| model/   | Verilog-A model of the OTA and its pin wrapper              |
| signoff/ | sign-off configuration, locked limits copy, pending list    |
| tests/   | pytest suite, tests/cases/ for inputs written here          |
| doc/     | datasheet and its curves, model document, design review table, design failure notes |
