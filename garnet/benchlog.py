# ------------------------------------------------------------------------------
# benchlog.py    bench log of a post-processing script
# ------------------------------------------------------------------------------

import os
from pathlib import Path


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
