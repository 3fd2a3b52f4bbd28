# ------------------------------------------------------------------------------
# benchlog.py    bench log of a post-processing script
# ------------------------------------------------------------------------------

import os
import re
from pathlib import Path


FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class BenchLogError(Exception):
    pass


def bench_log(arguments):
    """Text of the log named on the command line, else of the signoff run's run.log."""
    if arguments:
        path = Path(arguments[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        raise BenchLogError("give the bench log, or run under signoff")
    if not path.is_file():
        raise BenchLogError(f"{path} not found")
    return path.read_text(errors="replace")


def figures(text):
    """{name: value} of the 'name = number' lines of a bench log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BenchLogError(f"'{match[2]}' of {match[1]} is not a number") from None
    return found
