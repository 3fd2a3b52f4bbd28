Operating point from scratch
============================

Every bench of the project reaches its operating point through start guesses
(benches/start.spice) and a DC sweep of the input CM that carries each
solution to the next point. A testbench written from the datasheet has
neither. The opfind bench is such a testbench: unity differential feedback
with a level shift in each path, the datasheet's sources, and one op solved
at each input CM from 0 V to VDD in 0.5 V steps, each in an ngspice process
of its own. Gmin and source stepping count as found, and a transient op, a
failed op or a solution away from its input and output CM counts as lost.
The bench first solved every 0.1 V in one library session with reset
between the points, but a scratch run showed that an op there starts from
the solution of the point before (on the schematic at tt the op at 1.0 V
was lost after the points at 0.075 and 0.5 V and found from zero, and the
op at 2.0 V the other way round), and the lost points made the bench too slow for CI.

The first run (`signoff sim signoff/garnet_rail.toml opfind --corner tt`,
extracted input core, other blocks schematic, then in 25 mV steps) found the
operating point by gmin stepping at 0, 25, 100, 175, 225 and 300 mV and lost
it everywhere else up to 0.75 V, where the run was read. In every lost point
dynamic and true gmin stepping failed, then source stepping, and ngspice fell
back to a transient op.

Attempts
--------

1. The project's own start guesses (benches/start.spice at full supply, the
   mid-rail solution) were added to the same testbench in the same session
   form, as guesses that could ship with the macro. The op was found at 0, 25 and 50 mV and lost
   at 75 and 100 mV (tt, extracted core), so fixed guesses do not reach the
   lower end of the range.

Two scratch diagnostics on the schematic at tt, one op from the parsed deck
at input CM 0.075, 0.5, 1.0, 1.4 and 2.0 V in that order in one process,
looked for a single cause:

- The deck as it stands lost 1.0 and 1.4 V.
- With every rppd replaced by an ideal resistor of its typical value, 1.4 V
  was lost and 1.0 V was found.
- With the DC servo of the CMFB removed (xmvx), 1.0 and 1.4 V were lost.

Status
------

The lost points move with each change but none removes them, so no single
block or device model is the cause. The opfind bench at commit ce4418a
(`signoff sim signoff/garnet_rail.toml opfind --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot`) lost 2 of 7 points at ss_hot and 4 of 8
at ff_hot, and its runs at tt, ss_cold and ff_cold were stopped after 3, 2
and 2 points with all but the first at tt lost. A lost point takes 3 to 4
minutes, so the project row on the count is kept out of CI, and
op_from_scratch stays on the pending list with this one fix attempt.
Nodesets inside the macro's subcircuit are carried into every instance by
ngspice, which was tried on a small circuit, but the ones that the benches
give after the instance line take precedence over them, so shipped guesses
would need the benches' includes reordered as well.
