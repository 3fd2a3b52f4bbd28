# ------------------------------------------------------------------------------
# runlogs.py    dropped start guesses in the run logs
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

DROPPED = "nodeset on non-existent node"


def dropped_nodesets(folder):
    """Every (log, line) where ngspice dropped a nodeset, from the run logs below folder."""
    folder = Path(folder)
    logs = sorted(folder.rglob("*.log"))
    if not logs:
        raise FileNotFoundError(f"no run log below {folder}")
    found = []
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            if DROPPED in line.lower():
                found.append((log, line.strip()))
    return found


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m garnet.runlogs FOLDER", file=sys.stderr)
        return 2
    try:
        found = dropped_nodesets(arguments[0])
    except FileNotFoundError as error:
        print(f"runlogs: {error}", file=sys.stderr)
        return 1
    for log, line in found:
        print(f"{log}: {line}")
    if found:
        print(f"runlogs: {len(found)} dropped nodesets", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
