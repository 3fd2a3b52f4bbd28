Trim range after the NMOS pair was widened
==========================================

The trim range must be at least ±8 mV input-referred for each DAC. After the
NMOS pair was widened, the NMOS DAC covered ±8.97 mV at tt and the PMOS DAC
±11.6 mV, so the NMOS range had little margin at the fast cold corner and the
PMOS LSB was larger than needed. The figures come from scratch
operating-point runs at codes 0 and 31 at each DAC's own trim common mode
(2.8 V and 0.5 V), 3.3 V, outside the repository.

Cause
-----

The correction is a current, so its input-referred size follows 1/gm of the
pair, and the wider NMOS pair has more gm.

Fix
---

The NMOS DAC reference was cut to 42 units and the PMOS DAC reference raised
to 54 units. Both ranges then read 9.6 mV at tt, 8.5 mV at ff, -40 C and
10.9 mV at ss, 85 C. The trim bench prints the ranges as range_n_mv and
range_p_mv, with a project row of 8 mV or more at tt, ss_hot and ff_cold.

When the steering ratios were raised for UGB flatness (see the UGB flatness
note), each pair's gm at its own trim point rose and the ranges fell to
8.2 mV (NMOS) and 7.9 mV (PMOS) at tt. The references were cut to 36 units
(NMOS) and 44 units (PMOS). A scratch DC sweep of the ac fixture at 3.3 V,
25 C then read half spans of 9.5 and 9.6 mV at tt, 9.4 and 9.5 mV at ff and
9.7 and 9.8 mV at ss, and the idle DAC moved the output by less than
0.001 mV at either trim point. These come from the schematic, outside the
trim bench, which still stops on its first operating point (see the
operating-point note).

