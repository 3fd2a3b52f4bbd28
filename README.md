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

The table below is written by `python3 -m garnet.results` from the values of one `signoff run signoff/garnet_rail.toml` over the five corners of the specification. No whole run finished on the design of this commit before it was submitted, so the table is empty until CI's run is written into it. The figures that were measured are given in signoff/pending and in the failure notes in doc/failures, each with the command that made it. Every bench simulates the extracted input core (Magic extraction, capacitance only) with the other blocks as schematics, which the Source column states. Limits are the specification's, and project rows carry the project's own bounds. A corner left empty has no figure, either because the row names fewer corners or because the run was voided; signoff/pending gives the reason for every row that is not met. The trim rows hold 30 fixed-seed samples at tt, ss_hot and ff_cold, and their figure is the worst sample.

<!-- results table: written by python3 -m garnet.results -->
<!-- end of results table -->

The drawn input core is signed off alone by `signoff run signoff/input_core.toml` (zero DRC errors, LVS match, and its transconductance and transconductance bandwidth rows at the five corners). Its layout is drawn by layout/input_core.tcl with the kit's Magic device generators, as common-centroid rows with dummies, and `make layout-picture` draws the picture below.

![input_core layout](doc/input_core_layout.png)

## 3. Tools and commands

The project needs ngspice and Magic with the IHP SG13G2 PDK under PDK_ROOT,
Python 3 with NumPy, pytest and the klayout module, and `signoff`, the
sign-off command installed on the design machines. `signoff` runs every bench at every corner of the
specification and judges each figure. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list (signoff/pending), which `make check` prints.

| Command      | Action                                                                 |
|--------------|------------------------------------------------------------------------|
| `make sim`   | the stage and hd3 benches at tt                                         |
| `make layout` | draws the input core into build/layout/ with Magic                     |
| `make check` | the layout, pytest, then `signoff run` on each configuration in signoff/, then the pending list |
| `make crossings` | each block's shortest bench and the ac bench of the whole OTA at the crossings, recorded in doc/crossings.rst |
| `make cmstep` | the 20 mV VOCM step across both takeover windows, recorded in doc/records/cm_step.txt |
| `make layout-picture` | doc/input_core_layout.png from the drawn core                     |

Every command installs the Python packages it misses. CI runs .ci/run, which
installs what it uses and calls `make check`.

## 4. Repository

| Folder   | Contents                                                   |
|----------|------------------------------------------------------------|
| design/  | one hand-written SPICE subcircuit a file, and the top level |
| layout/  | Magic Tcl script of the input core and its GDS touch-up     |
| benches/ | ngspice decks and their Python post-processors              |
| garnet/  | raw-file reader, spectrum and HD3, trim search              |
| signoff/ | sign-off configuration, locked limits copy, pending list    |
| tests/   | pytest suite, tests/cases/ for inputs written here          |
| doc/     | design review table and design failure notes                |
