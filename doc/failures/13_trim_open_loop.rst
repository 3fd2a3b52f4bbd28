Open-loop operating point of the trim search
=============================================

The trim search reads the sign of the differential output with both inputs
tied to the input CM, so in simulation each step is an open-loop op with the
outputs at the rails. At ss_hot (the trim bench sets 25 C and 3.3 V) both
samples of a two-sample run lost such an op at 2.8 V input CM, and ngspice
fell back to a transient op, which the bench rejects. Every open-loop op
also needed gmin or source stepping, 3 to 14 s each, which made the search
most of the bench's time.

Cause
-----

With the outputs at the rails the gain of the loop is large and several
nodes of the input core carry almost no current. The idle DAC is off, so
the sources of its switches float, and the idle pair and its switch diode
sit near cut-off. A scratch run of twelve codes at 2.8 V on ss_hot sample 1
lost two ops (codes 0 and 13). A 1 TOhm resistor to ground on every net of
the input core removed both losses, and so did the same resistors on the
DAC switch sources alone, on the DAC references alone, or on the steering
nets alone. No single node is to blame, the open-loop state is simply badly
conditioned. Starts from the default guesses, from the closed-loop solution
at the same code, from the open-loop solution of the expected sign, a higher
iteration limit, and a DC sweep that fades the feedback from unity to zero
each still failed on at least one of the two samples.

Fix
---

The bench reads the tied-input sign from the offset in unity feedback at the
same codes. With the inputs tied the output is minus the open-loop gain times
that offset, so the signs are opposite, and the two readings can differ only
within about 30 uV of zero (3.3 V over the gain), a tenth of an LSB. The
search itself, in garnet/trim.py, is unchanged and is still the production
procedure on the pins. Every op of the bench is now closed-loop and starts
from a closed-loop solution already found, and a DC sweep that loses a point
is run again in steps five times finer.

At tt the new bench found codes 16 to 19 (NMOS) and 15 to 16 (PMOS) on two
samples, with a trimmed offset of 0.63 to 0.76 mV
(`signoff sim signoff/garnet_rail.toml trim --corner tt --samples 2`,
extracted input core).
