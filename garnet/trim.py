# ------------------------------------------------------------------------------
# trim.py    production offset trim search on code pins
# ------------------------------------------------------------------------------

import math
import sys
from abc import ABC, abstractmethod
from dataclasses import dataclass, field


class TrimError(Exception):
    pass


CODES          = 32
MID_CODE       = 16
NMOS_TRIM_CM   = 2.8       # V, only the NMOS pair conducts
PMOS_TRIM_CM   = 0.5       # V, only the PMOS pair conducts

# Raising a code is meant to raise OUTP - OUTN. The search reads the direction
# from codes 0 and 31 and falls back on this only when both give one sign.
CODE_RAISES_OUTPUT = True


class Tester(ABC):
    """What a production tester can do to the macro through its pins."""

    @abstractmethod
    def tie_inputs(self, common_mode):
        """Drive INP and INN together at common_mode volts."""

    @abstractmethod
    def set_code(self, pair, code):
        """Drive the five code pins of pair 'n' or 'p' with code 0 to 31."""

    @abstractmethod
    def output_sign(self):
        """+1 or -1, the sign of OUTP - OUTN."""


@dataclass
class PairResult:
    pair: str
    code: int
    rising: bool                # a higher code raises OUTP - OUTN
    in_range: bool              # the sign changed inside 0 to 31
    steps: list = field(default_factory=list)


@dataclass
class TrimResult:
    nmos: PairResult
    pmos: PairResult

    @property
    def code_n(self):
        return self.nmos.code

    @property
    def code_p(self):
        return self.pmos.code


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def read_sign(tester):
    value = tester.output_sign()
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) or value not in (1, -1):
        raise TrimError(f"tester gave no output sign: {value!r}")
    return int(value)


def search_pair(tester, pair):
    """Code of one pair that leaves the output within one LSB of zero.

    The zero lies between two neighbouring codes of opposite sign, and the one
    that leaves OUTP - OUTN positive is kept. A sign-only search can't tell
    which of the two is nearer, so the residual is up to one LSB.
    """
    if pair not in ("n", "p"):
        raise TrimError(f"no DAC '{pair}', only 'n' and 'p'")
    steps = []

    def sign_at(code):
        tester.set_code(pair, code)
        sign = read_sign(tester)
        steps.append((code, sign))
        return sign

    # direction from the ends of the range
    low, high = 0, CODES - 1
    sign_low, sign_high = sign_at(low), sign_at(high)
    if sign_low == sign_high:
        rising = CODE_RAISES_OUTPUT
        if (sign_low > 0) == rising:
            code = low
        else:
            code = high
        tester.set_code(pair, code)
        return PairResult(pair, code, rising, False, steps)
    rising = sign_high > 0

    # bisection keeps opposite signs at low and high
    while high - low > 1:
        middle = (low + high) // 2
        if sign_at(middle) == sign_low:
            low = middle
        else:
            high = middle

    code = high if rising else low
    tester.set_code(pair, code)
    return PairResult(pair, code, rising, True, steps)


def trim(tester):
    """NMOS code at 2.8 V input CM, then PMOS code at 0.5 V, both left set."""
    tester.set_code("n", MID_CODE)
    tester.set_code("p", MID_CODE)

    tester.tie_inputs(NMOS_TRIM_CM)
    nmos = search_pair(tester, "n")

    tester.tie_inputs(PMOS_TRIM_CM)
    pmos = search_pair(tester, "p")
    return TrimResult(nmos, pmos)


# ------------------------------------------------------------------------------
# Line protocol
# ------------------------------------------------------------------------------
# The search writes one pin command a line and reads the tester's answer:
#   drive INP INN 2.800     ok      inputs tied at this common mode (V)
#   drive NTRIM 10000       ok      code pins, bit 4 first, 1 is VDD and 0 is 0 V
#   read OUTP OUTN          + or -  sign of OUTP - OUTN
# and ends with 'done NTRIM bbbbb PTRIM bbbbb', or 'reject' in place of 'done'
# where an offset lies outside the trim range.

CODE_PINS = {"n": "NTRIM", "p": "PTRIM"}
EXIT_DONE, EXIT_ERROR, EXIT_REJECT = 0, 1, 2


def code_bits(code):
    return format(code, "05b")


class LineTester(Tester):
    """A production tester that answers pin commands on a text stream."""

    def __init__(self, replies, commands):
        self.replies = replies
        self.commands = commands

    def ask(self, line):
        self.commands.write(line + "\n")
        self.commands.flush()
        reply = self.replies.readline()
        if not reply:
            raise TrimError(f"the tester closed without answering '{line}'")
        return reply.strip()

    def drive(self, line):
        reply = self.ask(line)
        if reply != "ok":
            raise TrimError(f"the tester answered '{reply}' to '{line}', not 'ok'")

    def tie_inputs(self, common_mode):
        self.drive(f"drive INP INN {common_mode:.3f}")

    def set_code(self, pair, code):
        self.drive(f"drive {CODE_PINS[pair]} {code_bits(code)}")

    def output_sign(self):
        line = "read OUTP OUTN"
        reply = self.ask(line)
        if reply not in ("+", "-"):
            raise TrimError(f"the tester answered '{reply}' to '{line}', not '+' or '-'")
        return 1 if reply == "+" else -1


def main(replies=sys.stdin, commands=sys.stdout, errors=sys.stderr):
    """Trims one part through the line protocol and returns the exit status."""
    try:
        result = trim(LineTester(replies, commands))
    except TrimError as problem:
        print(f"trim: {problem}", file=errors)
        return EXIT_ERROR

    outside = [pair for pair in (result.nmos, result.pmos) if not pair.in_range]
    word = "reject" if outside else "done"
    commands.write(f"{word} NTRIM {code_bits(result.code_n)} PTRIM {code_bits(result.code_p)}\n")
    commands.flush()
    for pair in outside:
        print(f"trim: the {pair.pair.upper()}MOS offset lies outside the trim range", file=errors)
    return EXIT_REJECT if outside else EXIT_DONE


if __name__ == "__main__":
    sys.exit(main())
