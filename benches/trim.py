#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py    offset trim and trimmed offset of one sample
# ------------------------------------------------------------------------------

import os
import re
import sys
import time
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from garnet.ngspice import NgspiceError, Session, top_level_text        # noqa: E402
from garnet.trim import (MID_CODE, NMOS_TRIM_CM, PMOS_TRIM_CM,         # noqa: E402
                         Tester, TrimError, trim)

TOP = ROOT / "design" / "garnet_rail.spice"
BENCH_FIXTURE = ROOT / "benches" / "fixture.spice"
START_GUESSES = ROOT / "benches" / "start.spice"

TRIM_VDD       = 3.3
TRIM_TEMP      = 25
VOCM           = 1.65
COMMON_MODES   = (0.5, 1.65, 2.8)
SUPPLIES       = (3.0, 3.3, 3.6)
TEMPERATURES   = (-40, 25, 85)

# The loop holds the differential output near the offset, so a larger swing
# means the stage did not null its input and the reading is no offset.
NULL_LIMIT     = 0.1       # V

# Steps of the sweeps between operating points, and how far a solve may land
# from the solution it started at.
CM_STEP          = 0.05    # V
SUPPLY_STEP      = 0.05    # V
TEMPERATURE_STEP = 5       # C
STATE_LIMIT      = 0.005   # V
REFINE           = 5       # finer steps of a sweep run again

# sweep source and step of each walked field, in walking order
WALKS = {"temperature": ("temp", TEMPERATURE_STEP),
         "vdd":         ("vdd",  SUPPLY_STEP),
         "common_mode": ("vcm",  CM_STEP)}

READ_NODES     = ("inp", "inn", "outp", "outn", "cm")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# Each input is driven from the common-mode source through two VCVS in series.
# At gain 0 both inputs sit at the common mode (trim mode). At gain 0.5 they
# close unity differential feedback while the input common mode stays exactly
# at cm whatever the output common mode does (offset mode).

# reltol stays at 1e-4 because tighter values made the op fail at -40 C, while
# offsets solved at 1e-4 and 1e-5 agree within 10 uV wherever both converge.
OFFSET_NETWORK = """
.options reltol=1e-4 vntol=1e-9

vcm    cm      0       dc {vocm}
efbp1  inp_a   cm      outn  0  0
efbp2  inp_s   inp_a   outp  0  0
efbn1  inn_a   cm      outp  0  0
efbn2  inn_s   inn_a   outn  0  0
rinp   inp_s   inp     50
rinn   inn_s   inn     50

* feedback resistors of the stage, returned to the virtual ground
xrloadp outp   cm      r20k
xrloadn outn   cm      r20k

xdut   vdd 0 inp inn outp outn vocm ibias
+      ntrim4 ntrim3 ntrim2 ntrim1 ntrim0 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0
+      garnet_rail
"""


# start.spice holds both outputs at VOCM. The later .nodeset takes their
# guesses over, so they can be carried like the others.
OUTPUT_GUESSES = """
.param default_outp = {vocm}  default_outn = {vocm}
.param guess_outp = {default_outp}  guess_outn = {default_outn}
.nodeset v(outp)={supply_start*guess_outp} v(outn)={supply_start*guess_outn}
"""


def deck_text(header, netlist):
    """The trim deck: kit header, cells, top level, bench fixture, offset network."""
    for path in (header, netlist, BENCH_FIXTURE, START_GUESSES):
        if not Path(path).is_file():
            raise BenchError(f"{path} not found")
    return ("garnet_rail trim bench\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f"{top_level_text(TOP)}\n"
            f".include {BENCH_FIXTURE}\n"
            f".include {START_GUESSES}\n"
            f"{OUTPUT_GUESSES}\n"
            f".param vdd={TRIM_VDD}\n"
            f"{OFFSET_NETWORK.format(vocm=VOCM)}\n"
            ".end\n")


def write_deck(folder, header, netlist):
    deck = Path(folder) / "trim.sp"
    deck.write_text(deck_text(header, netlist))
    return deck


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
# ngspice solves every op from zero and the .nodeset values, and carries no
# solution from one analysis to the next. A closed-loop op therefore starts
# from a closed-loop solution already found: its nets go into the guess
# parameters of start.spice (alterparam and reset), and Newton starts at the
# answer. Where none is at hand for the temperature, supply and input CM, the
# nearest one is walked there by DC sweeps, each point starting from the one
# before, and the reading is taken at the end of the walk.
#
# The tied-input sign of the search is read in unity feedback (output_sign),
# so every op is closed-loop, and only the first starts from the default
# guesses.

class Condition(NamedTuple):
    common_mode: float
    vdd: float
    temperature: float
    code_n: int
    code_p: int
    gain: int


def guessed_nets(path=START_GUESSES):
    """The nets that take a guess parameter, as (parameter, net)."""
    text = Path(path).read_text() + OUTPUT_GUESSES
    found = re.findall(r"v\(([\w.]+)\)\s*=\s*\{\s*supply_start\s*\*\s*(guess_\w+)\s*\}", text, re.IGNORECASE)
    if len(found) < 3:
        raise BenchError(f"{path} guesses no net")
    defaults = {name.lower() for name in re.findall(r"\b(default_\w+)\s*=", text, re.IGNORECASE)}
    for net, parameter in found:
        if default_name(parameter.lower()) not in defaults:
            raise BenchError(f"{path} gives {parameter} no default")
    return [(parameter.lower(), net.lower()) for net, parameter in found]


def default_name(parameter):
    return "default_" + parameter[len("guess_"):]


class Bench(Tester):
    def __init__(self, session, guesses=None):
        self.session = session
        self.codes = {"n": MID_CODE, "p": MID_CODE}
        self.vdd = TRIM_VDD
        self.temperature = TRIM_TEMP
        self.common_mode = VOCM
        self.gain = 0
        self.guesses = guesses if guesses is not None else guessed_nets()
        self.nets = [net for parameter, net in self.guesses]
        self.nodes = self.nets + [node for node in READ_NODES if node not in self.nets]
        self.solutions = []
        self.loaded = None
        self.loaded_vdd = TRIM_VDD
        self.operating_points = 0
        self.sweep_points = 0
        self.splits = 0

    def alter(self, name, key, value):
        self.session.command(f"alter {name} {key} = {value:.9g}")

    def set_supply(self, vdd):
        self.vdd = vdd

    def set_temperature(self, temperature):
        self.temperature = temperature

    def feedback(self, gain):
        self.gain = gain

    def condition(self, common_mode):
        return Condition(common_mode, self.vdd, self.temperature, self.codes["n"], self.codes["p"], self.gain)

    def where(self, condition):
        return (f"input CM {condition.common_mode:g} V, VDD {condition.vdd:g} V, {condition.temperature:g} C, "
                f"codes {condition.code_n} and {condition.code_p}, feedback {condition.gain}")

    # deck
    def apply(self, condition, solution=None):
        """Sets the deck to one condition, with start guesses from a solution or the defaults.

        The supply and the guesses are parameters, so the deck is read again
        unless it holds the same ones already. reset drops every alter, while
        the mismatch of the sample stays, so the temperature, codes, feedback
        and input CM go back in every time.
        """
        if solution is not self.loaded or condition.vdd != self.loaded_vdd:
            self.session.command(f"alterparam vdd = {condition.vdd:.9g}")
            for parameter, net in self.guesses:
                value = f"{solution[1][net]:.9g}" if solution else f"{{{default_name(parameter)}}}"
                self.session.command(f"alterparam {parameter} = {value}")
            self.session.command("reset")
            self.loaded = solution
            self.loaded_vdd = condition.vdd
        self.session.command(f"option temp = {condition.temperature:.9g}")
        for pair, code in (("n", condition.code_n), ("p", condition.code_p)):
            for bit in range(5):
                self.alter(f"e{pair}{bit}", "gain", (code >> bit) & 1)
        for name in ("efbp1", "efbn1"):
            self.alter(name, "gain", 0.5 * condition.gain)
        for name in ("efbp2", "efbn2"):
            self.alter(name, "gain", -0.5 * condition.gain)
        self.alter("vcm", "dc", condition.common_mode)

    def operating_point(self, condition, solution=None):
        self.apply(condition, solution)
        self.operating_points += 1
        try:
            values = self.session.operating_point(*self.nodes)
        except NgspiceError as problem:
            raise BenchError(f"no operating point at {self.where(condition)}: {problem}") from None
        voltages = dict(zip(self.nodes, values))
        if solution and solution[0] == condition:
            self.check_state(condition, solution[1], voltages)
        return voltages

    def sweep(self, condition, solution, field, stop):
        """Voltages at every point of a DC sweep of one field from a condition, with the step of that field.

        A sweep that loses a point runs again in finer steps, and the points on
        its own grid are kept. One that is lost in both is split at its middle
        point, and the second half starts from the solution that the first half
        reached there, so no point is ever taken from a transient op.
        """
        source, step = WALKS[field]
        start = getattr(condition, field)
        steps = max(1, round(abs(stop - start) / step))
        if abs(abs(stop - start) - steps * step) > 1e-6 * step:
            raise BenchError(f"{field} from {start:g} to {stop:g} is no whole number of {step:g} steps")
        self.apply(condition, solution)
        try:
            points = self.dc_sweep(condition, source, start, stop, steps)
        except BenchError:
            if steps == 1:
                raise
            middle = round(start + (stop - start) * (steps // 2) / steps, 9)
            self.splits += 1
            print(f"split the sweep of {source} from {self.where(condition)} towards {stop:g} at {middle:g}")
            first = self.sweep(condition, solution, field, middle)
            halfway = (condition._replace(**{field: middle}), first[-1])
            points = first + self.sweep(halfway[0], halfway, field, stop)[1:]
        if solution and solution[0] == condition:
            self.check_state(condition, solution[1], points[0])
        return points

    def dc_sweep(self, condition, source, start, stop, steps):
        """One DC sweep as the deck stands, run again in finer steps if it loses a point."""
        for refine in (1, REFINE):
            try:
                vectors = self.session.sweep(source, start, stop, steps * refine, *self.nodes)
                break
            except NgspiceError as problem:
                if refine == REFINE:
                    raise BenchError(f"the sweep from {self.where(condition)} lost its way in "
                                     f"{source} towards {stop:g}, also in steps {REFINE} times finer: "
                                     f"{problem}") from None
        self.sweep_points += steps * refine + 1
        return [dict(zip(self.nodes, values)) for values in zip(*(vector[::refine] for vector in vectors))]

    def check_state(self, condition, expected, voltages):
        """Fails where a solve left the solution it started from, since it found a second state."""
        moved = max(abs(voltages[net] - expected[net]) for net in self.nets)
        if moved > STATE_LIMIT:
            raise BenchError(f"the solve left the state it started from by {1e3 * moved:.1f} mV "
                             f"at {self.where(condition)}")

    # continuation
    def distance(self, solution, target):
        condition = solution[0]
        return (abs(condition.common_mode - target.common_mode) / CM_STEP
                + abs(condition.vdd - target.vdd) / SUPPLY_STEP
                + abs(condition.temperature - target.temperature) / TEMPERATURE_STEP)

    def nearest(self, target):
        """The closed-loop solution nearest the target, the one in the deck first on a tie, else the latest."""
        candidates = ([self.loaded] if self.loaded else []) + self.solutions[::-1]
        if not candidates:
            return None
        return min(candidates, key=lambda solution: round(self.distance(solution, target), 6))

    def walk(self, solution, target):
        """Sweeps temperature, supply and input CM in turn from a solution to the target's, at the target's codes."""
        for field in WALKS:
            stop = getattr(target, field)
            if getattr(solution[0], field) == stop:
                continue
            condition = solution[0]._replace(code_n=target.code_n, code_p=target.code_p, gain=target.gain)
            points = self.sweep(condition, solution, field, stop)
            solution = (condition._replace(**{field: stop}), points[-1])
        return solution

    def closed_loop(self, common_mode):
        """A closed-loop solution at the present temperature, supply, codes and input CM."""
        target = self.condition(common_mode)
        solution = self.nearest(target)
        if solution and self.distance(solution, target) > 0:
            solution = self.walk(solution, target)
        else:
            solution = (target, self.operating_point(target, solution))
        self.solutions.append(solution)
        return solution[1]

    def reading(self, condition, voltages):
        """Input-referred offset in mV of one closed-loop solution, INP - INN once the output is nulled."""
        inp, inn, outp, outn = (voltages[node] for node in ("inp", "inn", "outp", "outn"))
        where = self.where(condition)
        if abs((inp + inn) / 2 - condition.common_mode) > 1e-3:
            raise BenchError(f"input common mode is {(inp + inn) / 2:.4f} V at {where}")
        if abs(outp - outn) > NULL_LIMIT:
            raise BenchError(f"output is {outp - outn:.3f} V, the loop did not null at {where}")
        return 1e3 * (inp - inn)

    # tester
    def tie_inputs(self, common_mode):
        self.feedback(0)
        self.common_mode = common_mode

    def set_code(self, pair, code):
        if not 0 <= code < 32:
            raise BenchError(f"code {code} is outside 0 to 31")
        self.codes[pair] = code

    def output_sign(self):
        """Sign of the tied-input output, read from the offset in unity feedback at the same codes.

        With the inputs tied the output is minus the open-loop gain times the
        offset, so it takes the sign opposite to the offset. The two readings
        can differ only within about 30 uV of zero (3.3 V over the gain), a
        tenth of an LSB. The open-loop op itself, with the outputs at the
        rails and the idle DAC off, failed to converge at ss_hot.
        """
        offset = self.offset(self.common_mode)
        self.feedback(0)
        return (offset < 0) - (offset > 0)

    # offset
    def offset(self, common_mode):
        """Input-referred offset in mV in unity feedback."""
        self.feedback(1)
        return self.reading(self.condition(common_mode), self.closed_loop(common_mode))

    def offsets(self, common_modes):
        """Offsets in mV at several input CMs, read off one DC sweep of the input CM.

        The sweep runs from whichever end of the span has the nearer solution,
        which the last sweep left at the same end of its own span.
        """
        self.feedback(1)
        ends = (min(common_modes), max(common_modes))
        if self.solutions:
            first = min(ends, key=lambda common_mode: round(self.distance(
                self.nearest(self.condition(common_mode)), self.condition(common_mode)), 6))
        else:
            first = ends[0]
        last = ends[1] if first == ends[0] else ends[0]
        start = self.condition(first)
        solution = self.nearest(start)
        if solution and self.distance(solution, start) > 0:
            solution = self.walk(solution, start)
        points = self.sweep(start, solution, "common_mode", last)
        self.solutions += [(start, points[0]), (self.condition(last), points[-1])]

        found = {}
        for common_mode in common_modes:
            index = round(abs(common_mode - first) / CM_STEP)
            if abs(points[index]["cm"] - common_mode) > 1e-6:
                raise BenchError(f"input CM {common_mode:g} V is no point of the sweep from {first:g} V")
            found[common_mode] = self.reading(self.condition(common_mode), points[index])
        return found

    def offset_at_code(self, pair, code, common_mode):
        kept = self.codes[pair]
        self.set_code(pair, code)
        value = self.offset(common_mode)
        self.set_code(pair, kept)
        return value


# ------------------------------------------------------------------------------
# Procedure
# ------------------------------------------------------------------------------

def run(bench):
    figures = {}
    bench.set_temperature(TRIM_TEMP)
    bench.set_supply(TRIM_VDD)
    bench.set_code("n", MID_CODE)
    bench.set_code("p", MID_CODE)
    print(f"trims at {TRIM_TEMP} C and {TRIM_VDD} V, whatever the corner's own supply and temperature")

    # untrimmed at code 16
    figures["untrimmed_mv"] = bench.offset(1.65)
    figures["untrimmed_n_mv"] = bench.offset(NMOS_TRIM_CM)
    figures["untrimmed_p_mv"] = bench.offset(PMOS_TRIM_CM)

    # search
    result = trim(bench)
    for pair in (result.nmos, result.pmos):
        steps = " ".join(f"{code}:{'+' if sign > 0 else '-'}" for code, sign in pair.steps)
        note = "" if pair.in_range else ", offset outside the trim range"
        print(f"{pair.pair.upper()}MOS search {steps} ends at code {pair.code}{note}")
    figures["code_n"] = result.code_n
    figures["code_p"] = result.code_p

    # trim range and cross-talk, grouped by input CM
    range_n = [bench.offset_at_code("n", code, NMOS_TRIM_CM) for code in (0, 31)]
    cross_p = [bench.offset_at_code("p", code, NMOS_TRIM_CM) for code in (0, 31)]
    range_p = [bench.offset_at_code("p", code, PMOS_TRIM_CM) for code in (0, 31)]
    cross_n = [bench.offset_at_code("n", code, PMOS_TRIM_CM) for code in (0, 31)]
    figures["range_n_mv"] = abs(range_n[1] - range_n[0]) / 2
    figures["range_p_mv"] = abs(range_p[1] - range_p[0]) / 2
    figures["cross_n_mv"] = abs(cross_n[1] - cross_n[0])
    figures["cross_p_mv"] = abs(cross_p[1] - cross_p[0])

    # trimmed offset over supply and temperature
    # One CM sweep a row. The rows start at the trim temperature and snake
    # through the supplies, so each is walked from the last in one variable.
    offsets = {}
    order = (TRIM_TEMP,) + tuple(temperature for temperature in TEMPERATURES if temperature != TRIM_TEMP)
    for index, temperature in enumerate(order):
        bench.set_temperature(temperature)
        for vdd in (SUPPLIES if index % 2 == 0 else SUPPLIES[::-1]):
            bench.set_supply(vdd)
            for common_mode, value in bench.offsets(COMMON_MODES).items():
                offsets[common_mode, vdd, temperature] = value
    for temperature in TEMPERATURES:
        for vdd in SUPPLIES:
            print(f"trimmed offset at {temperature:4d} C, VDD {vdd} V: " + ", ".join(
                f"{offsets[cm, vdd, temperature]:+.3f} mV at {cm} V" for cm in COMMON_MODES))

    reference = {cm: offsets[cm, TRIM_VDD, TRIM_TEMP] for cm in COMMON_MODES}
    figures["offset_mv"] = max(abs(value) for value in offsets.values())
    figures["residual_25c_mv"] = max(abs(value) for value in reference.values())
    figures["residual_mid_mv"] = reference[1.65]
    figures["drift_mv"] = max(abs(value - reference[cm]) for (cm, vdd, temperature), value in offsets.items())
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("trim: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the header and the cells", file=sys.stderr)
        return 2

    started = time.monotonic()
    session = None
    try:
        deck = write_deck(folder, header, netlist)
        session = Session(log_path=folder / "trim_session.log")
        session.load(deck)
        bench = Bench(session)
        figures = run(bench)
    except (NgspiceError, TrimError, BenchError) as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 1
    finally:
        if session:
            session.close()

    for name in ("offset_mv", "untrimmed_mv", "untrimmed_n_mv", "untrimmed_p_mv", "residual_25c_mv",
                 "drift_mv", "residual_mid_mv", "range_n_mv", "range_p_mv", "cross_n_mv", "cross_p_mv"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"code_n = {figures['code_n']}")
    print(f"code_p = {figures['code_p']}")
    print(f"{bench.operating_points} operating points, {bench.sweep_points} sweep points and {bench.splits} split sweeps "
          f"in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
