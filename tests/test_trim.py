# ------------------------------------------------------------------------------
# test_trim.py    sign-only offset trim search
# ------------------------------------------------------------------------------

import importlib.util
import io
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from garnet.ngspice import NgspiceError

from garnet import trim as trim_module
from garnet.trim import (NMOS_TRIM_CM, PMOS_TRIM_CM, Tester, TrimError,
                         search_pair, trim)

LSB = 0.516e-3


class TableTester(Tester):
    """Output offset read from one table of 32 values per pair."""

    def __init__(self, tables):
        self.tables = tables
        self.codes = {"n": 16, "p": 16}
        self.common_mode = None
        self.log = []

    def tie_inputs(self, common_mode):
        self.common_mode = common_mode
        self.log.append(("cm", common_mode))

    def set_code(self, pair, code):
        assert 0 <= code <= 31
        self.codes[pair] = code
        self.log.append((pair, code))

    def output(self):
        pair = {NMOS_TRIM_CM: "n", PMOS_TRIM_CM: "p"}.get(self.common_mode, "n")
        return self.tables[pair][self.codes[pair]]

    def output_sign(self):
        return 1 if self.output() > 0 else -1


class PairTester(TableTester):
    """Two pairs, each seen only at its own trim common mode."""

    def __init__(self, offset_n, offset_p, direction=1):
        table = lambda offset: [offset + direction * (code - 15.5) * LSB for code in range(32)]
        super().__init__({"n": table(offset_n), "p": table(offset_p)})


def expected_code(offsets):
    """The code that leaves the output positive next to the sign change."""
    positive = [code for code in range(32) if offsets[code] > 0]
    rising = offsets[31] > offsets[0]
    return min(positive) if rising else max(positive)


# ------------------------------------------------------------------------------
# Known codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [-7.1e-3, -2.3e-3, -0.1e-3, 0.2e-3, 1.9e-3, 5.5e-3, 7.9e-3])
@pytest.mark.parametrize("direction", [1, -1])
def test_known_code(offset, direction):
    tester = PairTester(offset, 0.0, direction)
    result = search_pair(tester, "n")
    table = tester.tables["n"]
    assert result.code == expected_code(table)
    assert result.rising == (direction > 0)
    assert result.in_range
    assert 0 < table[result.code] <= LSB
    assert tester.codes["n"] == result.code


def test_same_table_in_both_orders():
    offsets = [2.9e-3 + (code - 15.5) * LSB for code in range(32)]
    forward = search_pair(TableTester({"n": offsets}), "n")
    backward = search_pair(TableTester({"n": offsets[::-1]}), "n")
    assert forward.code == 10
    assert backward.code == 31 - forward.code
    assert (forward.rising, backward.rising) == (True, False)


@pytest.mark.parametrize("boundary", [3, 11, 20, 28])
@pytest.mark.parametrize("side", [-1e-7, 1e-7])
@pytest.mark.parametrize("direction", [1, -1])
def test_either_side_of_a_boundary(boundary, side, direction):
    # the output crosses zero just beside code 'boundary'
    offset = -direction * (boundary - 15.5) * LSB + side
    tester = PairTester(offset, 0.0, direction)
    result = search_pair(tester, "n")
    table = tester.tables["n"]
    assert abs(table[result.code]) <= LSB
    assert result.code in (boundary - 1, boundary, boundary + 1)
    assert result.code == expected_code(table)


@pytest.mark.parametrize("offset, code", [(9e-3, 0), (-9e-3, 31)])
def test_offset_beyond_range_ends_at_a_rail(offset, code):
    result = search_pair(PairTester(offset, 0.0), "n")
    assert result.code == code
    assert not result.in_range


def test_search_uses_few_readings():
    tester = PairTester(1.3e-3, 0.0)
    result = search_pair(tester, "n")
    assert len(result.steps) <= 7


# ------------------------------------------------------------------------------
# Procedure
# ------------------------------------------------------------------------------

def test_nmos_first_then_pmos():
    tester = PairTester(2.1e-3, -3.4e-3)
    result = trim(tester)
    assert (result.code_n, result.code_p) == (12, 23)
    assert tester.codes == {"n": 12, "p": 23}

    # every NMOS code is set while the inputs sit at 2.8 V, every PMOS code at 0.5 V
    common_mode = None
    searched = []
    for key, value in tester.log:
        if key == "cm":
            common_mode = value
        elif common_mode is not None:
            searched.append((key, common_mode))
    assert searched[0] == ("n", NMOS_TRIM_CM)
    assert set(searched) == {("n", NMOS_TRIM_CM), ("p", PMOS_TRIM_CM)}
    assert searched.index(("p", PMOS_TRIM_CM)) > max(
        index for index, item in enumerate(searched) if item == ("n", NMOS_TRIM_CM))


# ------------------------------------------------------------------------------
# Broken tester
# ------------------------------------------------------------------------------

class SilentTester(PairTester):
    def __init__(self, answer):
        super().__init__(1e-3, 1e-3)
        self.answer = answer

    def output_sign(self):
        return self.answer


@pytest.mark.parametrize("answer", [None, math.nan, 0, 0.0, 2, "+", True, 0.5])
def test_tester_without_sign_fails(answer):
    with pytest.raises(TrimError, match="no output sign"):
        trim(SilentTester(answer))


def test_unknown_pair_fails():
    with pytest.raises(TrimError, match="no DAC"):
        search_pair(PairTester(0.0, 0.0), "x")


# ------------------------------------------------------------------------------
# Line protocol
# ------------------------------------------------------------------------------

class PinDevice:
    """A part on a tester: takes the search's pin commands and answers each one.

    Its offsets follow a table of 32 values per pair, and each pair is seen
    only at its own trim common mode. 'garble' replaces the answer to the
    n-th command.
    """

    def __init__(self, offset_n, offset_p, direction=1, garble=None):
        self.part = PairTester(offset_n, offset_p, direction)
        self.garble = garble or {}
        self.answers = []
        self.lines = []

    def answer(self, line):
        words = line.split()
        if words[:3] == ["drive", "INP", "INN"]:
            self.part.tie_inputs(float(words[3]))
            return "ok"
        if words[0] == "drive" and words[1] in ("NTRIM", "PTRIM"):
            self.part.set_code(words[1][0].lower(), int(words[2], 2))
            return "ok"
        if words == ["read", "OUTP", "OUTN"]:
            return "+" if self.part.output_sign() > 0 else "-"
        raise AssertionError(f"unknown command '{line}'")

    # the search's output stream
    def write(self, text):
        for line in text.splitlines():
            self.lines.append(line)
            if not line.startswith(("done", "reject")):
                reply = self.garble.get(len(self.lines), self.answer(line))
                self.answers.append(reply)

    def flush(self):
        pass

    # the search's input stream
    def readline(self):
        return self.answers.pop(0) + "\n" if self.answers else ""


def bits(code):
    return format(code, "05b")


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("offset_n, offset_p", [(2.1e-3, -3.4e-3), (-5.2e-3, 0.7e-3)])
def test_entry_point_finds_known_codes(direction, offset_n, offset_p):
    device = PinDevice(offset_n, offset_p, direction)
    errors = io.StringIO()
    assert trim_module.main(device, device, errors) == trim_module.EXIT_DONE
    code_n = expected_code(device.part.tables["n"])
    code_p = expected_code(device.part.tables["p"])
    assert device.lines[-1] == f"done NTRIM {bits(code_n)} PTRIM {bits(code_p)}"
    assert device.part.codes == {"n": code_n, "p": code_p}
    assert device.lines[:3] == ["drive NTRIM 10000", "drive PTRIM 10000", "drive INP INN 2.800"]
    assert "drive INP INN 0.500" in device.lines
    assert errors.getvalue() == ""


def test_entry_point_rejects_an_offset_beyond_the_range():
    device = PinDevice(9e-3, 0.0)
    errors = io.StringIO()
    assert trim_module.main(device, device, errors) == trim_module.EXIT_REJECT
    assert device.lines[-1].startswith("reject NTRIM 00000 PTRIM ")
    assert "NMOS offset lies outside the trim range" in errors.getvalue()


@pytest.mark.parametrize("command, reply", [(1, "yes"), (3, ""), (4, "+"), (5, "0"), (5, "ok"), (6, "+1")])
def test_garbled_reply_fails(command, reply):
    # commands 1 to 4 drive pins (4 sets NTRIM to 0), 5 reads the sign, 6 sets NTRIM to 31
    device = PinDevice(1e-3, 1e-3, garble={command: reply})
    errors = io.StringIO()
    assert trim_module.main(device, device, errors) == trim_module.EXIT_ERROR
    assert not any(line.startswith(("done", "reject")) for line in device.lines)
    assert "trim: the tester" in errors.getvalue()


def test_closed_tester_fails():
    errors = io.StringIO()
    assert trim_module.main(io.StringIO(""), io.StringIO(), errors) == trim_module.EXIT_ERROR
    assert "closed without answering 'drive NTRIM 10000'" in errors.getvalue()


@pytest.mark.parametrize("direction", [1, -1])
def test_module_runs_as_a_program(direction):
    device = PinDevice(-2.3e-3, 4.4e-3, direction)
    root = Path(__file__).resolve().parent.parent
    process = subprocess.Popen([sys.executable, "-m", "garnet.trim"], cwd=root, text=True,
                               stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    last = None
    for count in range(100):
        line = process.stdout.readline().strip()
        if not line or line.startswith(("done", "reject")):
            last = line
            break
        process.stdin.write(device.answer(line) + "\n")
        process.stdin.flush()
    process.stdin.close()
    assert process.wait(timeout=30) == 0, process.stderr.read()
    process.stdout.close()
    process.stderr.close()
    code_n = expected_code(device.part.tables["n"])
    code_p = expected_code(device.part.tables["p"])
    assert last == f"done NTRIM {bits(code_n)} PTRIM {bits(code_p)}"


# ------------------------------------------------------------------------------
# Bench wiring
# ------------------------------------------------------------------------------

def load_bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "trim.py"
    spec = importlib.util.spec_from_file_location("trim_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class RecordingSession:
    def __init__(self):
        self.values = {}
        self.resets = 0
        self.commands = []

    def command(self, text):
        words = text.split()
        assert words[0] in ("alter", "alterparam", "option", "reset")
        self.commands.append(text)
        if words[0] == "alter":
            self.values[words[1], words[2]] = float(words[4])
        elif words[0] == "alterparam":
            value = words[3]
            self.values[words[1], "param"] = value if value.startswith("{") else float(value)
        elif words[0] == "reset":
            # the deck is read again and loses every alter
            self.values = {key: value for key, value in self.values.items() if key[1] == "param"}
            self.resets += 1


class SolvingSession(RecordingSession):
    """Answers every op and sweep with node voltages that follow the input CM.

    The offset reads 0.2 mV per volt of input CM.
    """

    def __init__(self, moved=0.0):
        super().__init__()
        self.moved = moved
        self.sweeps = []

    def level(self, node, common_mode):
        levels = {"inp": common_mode * 1.0001, "inn": common_mode * 0.9999, "cm": common_mode}
        return levels.get(node, 1.0 + 0.1 * common_mode)

    def operating_point(self, *nodes):
        self.commands.append("op")
        common_mode = self.values["vcm", "dc"]
        return [self.level(node, common_mode) + (self.moved if node == "outp" else 0) for node in nodes]

    def sweep(self, source, start, stop, steps, *nodes):
        self.sweeps.append((source, start, stop, steps))
        self.commands.append(f"dc {source}")
        if source == "vcm":
            points = [start + (stop - start) * index / steps for index in range(steps + 1)]
        else:
            points = [self.values["vcm", "dc"]] * (steps + 1)
        return [[self.level(node, common_mode) for common_mode in points] for node in nodes]


@pytest.mark.parametrize("code, high_bits", [(16, {4}), (5, {0, 2}), (31, {0, 1, 2, 3, 4}), (0, set())])
def test_code_pins(code, high_bits):
    bench_module = load_bench()
    session = RecordingSession()
    bench = bench_module.Bench(session)
    bench.set_supply(3.6)
    bench.set_code("p", code)
    bench.apply(bench.condition(1.65))
    assert session.values["vdd", "param"] == 3.6
    for bit in range(5):
        assert session.values[f"ep{bit}", "gain"] == (1.0 if bit in high_bits else 0.0)


def test_reset_restores_codes_and_feedback():
    bench_module = load_bench()
    session = RecordingSession()
    bench = bench_module.Bench(session)
    bench.set_code("n", 5)
    bench.set_code("p", 26)
    bench.feedback(1)
    bench.set_supply(3.0)
    bench.set_temperature(-40)
    voltages = {net: 0.7 for parameter, net in bench.guesses}
    bench.apply(bench.condition(2.8), (bench.condition(2.8), voltages))
    assert session.resets == 1
    assert session.commands.index("reset") < session.commands.index("option temp = -40")
    assert session.values["vdd", "param"] == 3.0
    assert session.values["guess_tail", "param"] == 0.7
    assert session.values["vcm", "dc"] == 2.8
    assert [session.values[f"en{bit}", "gain"] for bit in range(5)] == [1, 0, 1, 0, 0]
    assert [session.values[f"ep{bit}", "gain"] for bit in range(5)] == [0, 1, 0, 1, 1]
    assert session.values["efbp1", "gain"] == 0.5 and session.values["efbn2", "gain"] == -0.5


def test_every_guessed_net_is_carried():
    bench_module = load_bench()
    guesses = bench_module.guessed_nets()
    nets = [net for parameter, net in guesses]
    assert len(set(nets)) == len(nets) > 30
    assert {"outp", "outn", "xdut.xin.dswn", "xdut.xcm.servo"} <= set(nets)
    assert all(parameter == "guess_" + net.split(".")[-1] for parameter, net in guesses)


def test_guess_without_default_fails(tmp_path):
    bench_module = load_bench()
    guesses = tmp_path / "start.spice"
    guesses.write_text(".param default_ap = 2.9  guess_ap = {default_ap}  guess_an = 2.9\n"
                       ".nodeset v(xdut.ap)={supply_start*guess_ap} v(xdut.an)={supply_start*guess_an}\n")
    with pytest.raises(bench_module.BenchError, match="guess_an no default"):
        bench_module.guessed_nets(guesses)


# ------------------------------------------------------------------------------
# Continuation
# ------------------------------------------------------------------------------

def test_code_change_keeps_the_guesses():
    bench_module = load_bench()
    session = SolvingSession()
    bench = bench_module.Bench(session)
    bench.offset(2.8)
    bench.set_code("n", 7)
    bench.offset(2.8)
    resets = session.resets
    bench.set_code("n", 3)
    bench.offset(2.8)
    assert session.resets == resets
    assert session.values["en0", "gain"] == 1 and session.values["en4", "gain"] == 0


def test_far_condition_is_walked():
    bench_module = load_bench()
    session = SolvingSession()
    bench = bench_module.Bench(session)
    bench.offset(1.65)
    bench.set_temperature(-40)
    bench.set_supply(3.6)
    assert bench.offset(0.5) == pytest.approx(0.1)
    assert session.sweeps == [("temp", 25, -40, 13), ("vdd", 3.3, 3.6, 6), ("vcm", 1.65, 0.5, 23)]
    assert session.values["vcm", "dc"] == 1.65
    assert bench.operating_points == 1
    assert bench.sweep_points == 14 + 7 + 24


def test_output_sign_is_opposite_to_the_closed_loop_offset():
    bench_module = load_bench()
    session = SolvingSession()
    bench = bench_module.Bench(session)
    bench.tie_inputs(2.8)
    sign = bench.output_sign()
    assert bench.gain == 0
    offset = bench.offset(2.8)
    assert offset != 0
    assert sign == (offset < 0) - (offset > 0)
    assert all(condition.gain == 1 for condition, voltages in bench.solutions)


def test_closed_loop_after_open_loop_carries_again():
    bench_module = load_bench()
    session = SolvingSession()
    bench = bench_module.Bench(session)
    bench.offset(2.8)
    bench.tie_inputs(2.8)
    bench.output_sign()
    bench.set_code("n", 31)
    bench.offset(2.8)
    assert session.values["guess_outp", "param"] == pytest.approx(1.28)
    assert bench.operating_points == 3


def test_offsets_of_a_row_come_from_one_sweep():
    bench_module = load_bench()
    session = SolvingSession()
    bench = bench_module.Bench(session)
    bench.offset(0.5)
    row = bench.offsets((0.5, 1.65, 2.8))
    assert row == pytest.approx({0.5: 0.1, 1.65: 0.33, 2.8: 0.56})
    assert session.sweeps == [("vcm", 0.5, 2.8, 46)]
    assert bench.operating_points == 1

    # the next row is walked from the start of this one, which the deck holds
    resets = session.resets
    bench.set_supply(3.6)
    bench.offsets((0.5, 1.65, 2.8))
    assert session.sweeps[1:] == [("vdd", 3.3, 3.6, 6), ("vcm", 0.5, 2.8, 46)]
    assert session.resets == resets + 1


def test_offsets_off_the_sweep_grid_fail():
    bench_module = load_bench()
    bench = bench_module.Bench(SolvingSession())
    with pytest.raises(bench_module.BenchError, match="whole number"):
        bench.offsets((0.5, 2.82))


def test_solve_away_from_its_start_fails():
    bench_module = load_bench()
    session = SolvingSession()
    bench = bench_module.Bench(session)
    bench.offset(1.65)
    session.moved = 0.02
    with pytest.raises(bench_module.BenchError, match="left the state"):
        bench.offset(1.65)


def test_code_sources_are_in_the_fixture():
    text = (Path(__file__).resolve().parent.parent / "benches" / "fixture.spice").read_text().lower()
    for pair in "np":
        for bit in range(5):
            assert re.search(rf"(?m)^e{pair}{bit}\s+code_{pair}{bit}\s+0\s+vdd\s+0\s+[01]\s*$", text)
            assert re.search(rf"(?m)^r{pair}{bit}\s+code_{pair}{bit}\s+{pair}trim{bit}\s+1k\s*$", text)


@pytest.mark.parametrize("gain", [0, 1])
def test_input_drive(gain):
    bench_module = load_bench()
    session = RecordingSession()
    bench = bench_module.Bench(session)
    bench.feedback(gain)
    bench.apply(bench.condition(2.8))

    # the VCVS lines of the deck, each adding gain x v(control) to its reference
    sources = {}
    for line in bench_module.OFFSET_NETWORK.splitlines():
        words = line.split()
        if words and words[0].startswith("efb"):
            sources[words[1]] = (words[2], words[3], session.values[words[0], "gain"])

    def level(node, nodes):
        if node in nodes:
            return nodes[node]
        reference, control, factor = sources[node]
        return level(reference, nodes) + factor * nodes[control]

    nodes = {"cm": 2.8, "outp": 1.66, "outn": 1.63}
    inp, inn = level("inp_s", nodes), level("inn_s", nodes)
    assert (inp + inn) / 2 == pytest.approx(2.8)
    assert inp - inn == pytest.approx(-gain * (1.66 - 1.63))


def test_top_level_loses_its_includes():
    bench_module = load_bench()
    text = bench_module.top_level_text(bench_module.TOP)
    assert ".subckt garnet_rail" in text.lower()
    assert ".include" not in text.lower()


class StumblingSession(SolvingSession):
    """Loses the first sweep it is given, as a DC sweep that falls back to a transient op."""

    def __init__(self):
        super().__init__()
        self.stumbled = False

    def sweep(self, source, start, stop, steps, *nodes):
        if not self.stumbled:
            self.stumbled = True
            raise NgspiceError("Transient op started")
        return super().sweep(source, start, stop, steps, *nodes)


def test_lost_sweep_runs_again_finer_and_keeps_its_grid():
    bench_module = load_bench()
    session = StumblingSession()
    bench = bench_module.Bench(session)
    bench.offset(0.5)
    row = bench.offsets((0.5, 1.65, 2.8))
    assert row == pytest.approx({0.5: 0.1, 1.65: 0.33, 2.8: 0.56})
    assert session.sweeps[-1] == ("vcm", 0.5, 2.8, 46 * bench_module.REFINE)


class LongSweepSession(SolvingSession):
    """Loses every input CM sweep longer than 0.7 V, in any step."""

    longest = 0.7

    def sweep(self, source, start, stop, steps, *nodes):
        if source == "vcm" and abs(stop - start) > self.longest:
            self.sweeps.append((source, start, stop, steps))
            raise NgspiceError("Transient op started")
        return super().sweep(source, start, stop, steps, *nodes)


def test_lost_sweep_is_split_and_each_half_starts_where_the_last_ended():
    bench_module = load_bench()
    session = LongSweepSession()
    bench = bench_module.Bench(session)
    bench.offset(0.5)
    row = bench.offsets((0.5, 1.65, 2.8))
    assert row == pytest.approx({0.5: 0.1, 1.65: 0.33, 2.8: 0.56})
    kept = [sweep for sweep in session.sweeps if abs(sweep[2] - sweep[1]) <= session.longest]
    assert [(start, stop) for source, start, stop, steps in kept] == [
        (0.5, 1.05), (1.05, 1.65), (1.65, 2.2), (2.2, 2.8)]
    assert bench.splits == 3
    assert session.values["guess_outp", "param"] == pytest.approx(1.0 + 0.1 * 2.2)


def test_sweep_lost_in_its_last_step_fails():
    bench_module = load_bench()
    session = LongSweepSession()
    session.longest = 0
    bench = bench_module.Bench(session)
    bench.solutions.append((bench.condition(0.5)._replace(gain=1), {net: 1.0 for net in bench.nodes}))
    with pytest.raises(bench_module.BenchError, match="lost its way"):
        bench.offsets((0.5, 1.65, 2.8))
