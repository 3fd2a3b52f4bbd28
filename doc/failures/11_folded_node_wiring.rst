Folded-node wiring of the drawn core after the steering repair
==============================================================

With the device table brought up to the repaired netlist and the old
placement kept, LVS matched but the row core_bw_fast was missed at ff_hot,
256.4 MHz against 260 MHz. The other corners gave 261.1 MHz (tt),
232.2 MHz (ss_hot), 274.0 MHz (ss_cold) and 305.1 MHz (ff_cold). The run
was `signoff sim signoff/input_core.toml core_bw core_gm` on the extracted
core. The schematic gives 440.5 to 620.4 MHz over the same corners.

Cause
-----

The extraction put 162 to 180 fF of wire on each folded node (AP, AN, BP,
BN). Most of it sat between the drain and source wiring of each finger,
where the Metal2 strips over the full finger and the stubs to the channel
ran side by side with the tail and rail nets. The folded buses sat
anywhere in their channels, so the stubs of the tail nodes crossed them, and
the folded trunks were neighbours in the trunk field (18 fF from AP to AN,
28 fF from BP to BN).

Fix
---

The source and drain vias now cover only the top 30 % of each finger and
the stubs start there. The folded buses take the tracks next to the
devices, with an empty track between the INP and INN sides, and the side
next to the devices alternates between the pair rows and the balance rows.
The folded trunks lie next to the rows at a 3 um pitch, and the tail and
steering rows of the NMOS side moved above the PMOS tail. The extraction now
gives 110 to 122 fF per node and 5 fF from AP to AN, and core_bw reads
303.3 MHz (tt), 269.3 MHz (ss_hot), 316.6 MHz (ss_cold), 360.8 MHz
(ff_cold) and 304.7 MHz (ff_hot) in the same run.
