#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fold_post.py    restarts of the fold bench's DC sweep
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from garnet.benchlog import BenchLogError, bench_log                   # noqa: E402

START = re.compile(r"^Note: Starting dynamic gmin stepping", re.MULTILINE)
FALLBACK = re.compile(r"transient op", re.IGNORECASE)


class FoldLogError(Exception):
    pass


def restarts(text):
    """Solves from scratch after the first point of the sweep.

    The first point may need one such solve. If it converged by Newton alone,
    a single later restart reads as that first solve and is missed.
    """
    if not re.search(r"(?m)^fold_mv\s*=", text):
        raise FoldLogError("the log holds no fold_mv, so the sweep did not finish")
    if FALLBACK.search(text):
        raise FoldLogError("the sweep fell back to a transient op")
    return max(len(START.findall(text)) - 1, 0)


def main(arguments):
    try:
        text = bench_log(arguments)
    except BenchLogError as problem:
        raise FoldLogError(str(problem)) from None
    count = restarts(text)
    print(f"fold_restarts = {count}")
    if count:
        raise FoldLogError(f"the sweep was solved from scratch {count} times after its first point, "
                           "so it may have left the state it was following")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FoldLogError as problem:
        print(f"fold_post: {problem}", file=sys.stderr)
        sys.exit(1)
