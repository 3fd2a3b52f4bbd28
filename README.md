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
| OUTP, OUTN | analog output  | 2 pF and 20 kOhm feedback each                     |
| VOCM       | analog input   | output common-mode reference (gate only)           |
| IBIAS      | analog input   | 10 uA into an on-chip NMOS diode                   |
| NTRIM[4:0] | static digital | NMOS-pair trim code, offset binary, 0 V or VDD     |
| PTRIM[4:0] | static digital | PMOS-pair trim code, offset binary, 0 V or VDD     |

## 2. Results

The table below is written by `python3 -m garnet.results` from the values of one `signoff run signoff/garnet_rail.toml` over the five corners of the specification, the run of `make check` at commit 0dab5a7. That run ended SIGNOFF PASS for both configurations, and `make check` as a whole took 1356 s on 8 cores. Later commits changed only documents, records, the scripts that write the tables and curves, and the make targets of the records. Every transistor bench simulates the extracted input core (Magic extraction, capacitance only) with the other blocks as schematics, which the Source column states. The two model rows come from the model bench at tt, which fits the Verilog-A model from block benches on the same netlists and compares it with the transistors in the hd3 fixture. Limits are the specification's, and project rows carry the project's own bounds. No run was voided. A corner left empty has no figure because the row names fewer corners (the trim rows, power, the model rows and the rows held at typical). The trim rows hold 30 fixed-seed samples at tt, ss_hot and ff_cold, and their figure is the worst sample. The untrimmed row gives the sigma of its 30 samples at tt. The datasheet (doc/datasheet.rst) gives every row with its minimum, typical and maximum and the curves of the same run. Outside CI, the 300-sample offset record (`make offset-histogram` at commit a98ce8d, extracted input core, other blocks schematic) leaves 12 of 299 trimmed samples above 1.5 mV at mid-rail, which signoff/pending lists beside the one crossing miss.

<!-- results table: written by python3 -m garnet.results -->
| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| dc_gain | 65 or more | dB | 100.3 | 97.15 | 103 | 101.8 | 89.09 | extracted input_core, other blocks schematic | met on the schematic |
| ugb | 40 or more | MHz | 72.94 | 56.91 | 74.98 | 93.89 | 68.3 | extracted input_core, other blocks schematic | met on the schematic |
| phase_margin | 55 or more | deg | 65.82 | 68.21 | 72.76 | 62.82 | 58.3 | extracted input_core, other blocks schematic | met on the schematic |
| ugb_flatness | 15 or less | % | 8.767 | 7.934 | 10.27 | 10.81 | 8.599 | extracted input_core, other blocks schematic | met on the schematic |
| cm_loop_margin | 50 or more | deg | 58.42 | 61.63 | 63.66 | 54.05 | 52.52 | extracted input_core, other blocks schematic | met on the schematic |
| hd3 | -66 or less | dBc | -96.72 | -94.46 | -97.96 | -101.6 | -99.24 | extracted input_core, other blocks schematic | met on the schematic |
| hd3_typical (stretch) | -75 or less | dBc | -96.72 |  |  |  |  | extracted input_core, other blocks schematic | met on the schematic (stretch) |
| noise | 15 or less | nV/rtHz | 7.781 | 9.113 | 6.758 | 6.418 | 8.451 | extracted input_core, other blocks schematic | met on the schematic |
| trimmed_offset | 1.5 or less | mV | 1.281 | 1.294 |  | 1.267 |  | extracted input_core, other blocks schematic | met on the schematic |
| untrimmed_offset_sigma (stretch) |  | mV | 0.8974 |  |  |  |  | extracted input_core, other blocks schematic | measured on the schematic (stretch) |
| power | 10.5 or less | mW | 4.764 |  |  |  |  | extracted input_core, other blocks schematic | met on the schematic |
| function_typical | 0.1 or less | dB | 0.0001599 |  |  |  |  | extracted input_core, other blocks schematic | met on the schematic |
| function | 0.1 or less | dB | 0.0001599 | 0.0002222 | 0.0002025 | 9.484e-05 | 5.616e-05 | extracted input_core, other blocks schematic | met on the schematic |
| startup | 10 or less | us | 0.9688 | 1.196 | 0.971 | 0.284 | 0.7033 | extracted input_core, other blocks schematic | met on the schematic |
| model_hd3 | 3 or less | dB | 0.611 |  |  |  |  | Verilog-A model fitted on extracted input_core, other blocks schematic | met on the schematic |
| model_biquad_im3 (stretch) | -70 or less | dBc | -84.06 |  |  |  |  | Verilog-A model fitted on extracted input_core, other blocks schematic | met on the schematic (stretch) |
| output_cm_error | 10 or less | mV | 2.448 | 2.872 | 2.092 | 2.003 | 3.522 | extracted input_core, other blocks schematic | met on the schematic |
| output_iq_change | 20 or less | % | 7.598 | 7.081 | 9.201 | 8.348 | 6.499 | extracted input_core, other blocks schematic | met on the schematic |
| fold | 1 or less | mV | 5.18e-05 | 8.575e-05 | 0.0001268 | 3.892e-05 | 8.331e-05 | extracted input_core, other blocks schematic | met on the schematic |
| trim_range_n | 8 or more | mV | 9.002 | 9.157 |  | 8.846 |  | extracted input_core, other blocks schematic | met on the schematic |
| trim_range_p | 8 or more | mV | 9.386 | 9.524 |  | 9.26 |  | extracted input_core, other blocks schematic | met on the schematic |
<!-- end of results table -->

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
