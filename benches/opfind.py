#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# opfind.py    operating point from scratch over input CM
# ------------------------------------------------------------------------------

import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from garnet.ngspice import NgspiceError, failures, run_batch, top_level_text  # noqa: E402

TOP           = ROOT / "design" / "garnet_rail.spice"
VOCM          = 1.65
GRID          = 0.5        # V, each pair alone, both takeovers and mid-rail
CM_LIMIT      = 0.005      # V, input CM off its target
OUTPUT_LIMIT  = 0.010      # V, output CM off VOCM or differential output off zero

FALLBACK      = "transient op"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# A testbench as a user would write it from the datasheet: the macro's own
# netlist and no start guesses of the project's benches. Unity differential
# feedback with a level shift of (Vicm - VOCM) in each path puts the input CM
# at Vicm while the CMFB holds the outputs at VOCM. Each output carries 2 pF
# and a kit rppd 20 kOhm to a source at Vicm. Sources as in the datasheet:
# 10 uA into IBIAS through 10 MOhm and 1 pF, codes at 16 through 1 kOhm.
DECK = """garnet_rail operating point from scratch
.include {header}
.include {netlist}
{top}

.param vicm={vocm}
vdd     vdd     0       {{vdd}}
ibias   0       ibias   10u
rbias   ibias   0       10meg
cbias   ibias   0       1p
vocm_s  vocm_s  0       {vocm}
rocm    vocm_s  vocm    50

vhigh   code_high 0     {{vdd}}
rn4     code_high ntrim4 1k
rn3     0       ntrim3  1k
rn2     0       ntrim2  1k
rn1     0       ntrim1  1k
rn0     0       ntrim0  1k
rp4     code_high ptrim4 1k
rp3     0       ptrim3  1k
rp2     0       ptrim2  1k
rp1     0       ptrim1  1k
rp0     0       ptrim0  1k

vreturn load_return 0   {{vicm}}
cloadp  outp    load_return 2p
cloadn  outn    load_return 2p
xrloadp outp    load_return rload
xrloadn outn    load_return rload

vshiftp inn_s   outp    {{vicm-{vocm}}}
vshiftn inp_s   outn    {{vicm-{vocm}}}
rinp    inp_s   inp     50
rinn    inn_s   inn     50

xdut    vdd 0 inp inn outp outn vocm ibias
+       ntrim4 ntrim3 ntrim2 ntrim1 ntrim0 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0
+       garnet_rail

.subckt rload plus minus
xr      plus    minus   0       rppd w=1u l=77.6u b=0
.ends rload
.end
"""


def deck_text(header, netlist):
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} not found")
    return DECK.format(header=header, netlist=netlist, top=top_level_text(TOP), vocm=VOCM)


def grid(supply):
    steps = int(round(supply / GRID))
    return [round(GRID * step, 6) for step in range(steps + 1)]


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------
# ngspice starts an op from the last solution it holds, even across reset, so
# each point is solved in a process of its own, from zero. Gmin and source
# stepping are the simulator's ordinary homotopies and count as found. A
# transient op, an op that fails, or a solution off its target counts as
# lost, so the transient op is cut to a few nanoseconds, which only saves
# time.
POINT_CONTROL = """
.control
optran 1 1 1 1n 2n 0
op
print v(inp) v(inn) v(outp) v(outn)
.endc
"""


def point_deck(folder, text, vicm):
    deck = folder / f"opfind_{vicm:.3f}.sp"
    deck.write_text(text.replace(".param vicm=" + str(VOCM), f".param vicm={vicm:.6g}", 1)
                    .replace("\n.end\n", POINT_CONTROL + ".end\n"))
    return deck


def solve(deck, vicm):
    """One operating point from scratch, as (status, input CM, output CM, differential output)."""
    log = run_batch(deck, check=False)
    lines = log.splitlines()
    if any(FALLBACK in line.lower() for line in lines):
        return "transient op", None, None, None
    if failures(line for line in lines if not line.startswith("Note: No compatibility")):
        return "failed", None, None, None
    values = {}
    for line in lines:
        match = re.match(r"^v\((\w+)\)\s*=\s*(\S+)", line.strip())
        if match:
            values[match[1].lower()] = float(match[2])
    if set(values) != {"inp", "inn", "outp", "outn"}:
        return "failed", None, None, None
    cm_in = (values["inp"] + values["inn"]) / 2
    cm_out = (values["outp"] + values["outn"]) / 2
    differential = values["outp"] - values["outn"]
    if abs(cm_in - vicm) > CM_LIMIT or abs(cm_out - VOCM) > OUTPUT_LIMIT or abs(differential) > OUTPUT_LIMIT:
        return "off target", cm_in, cm_out, differential
    return "found", cm_in, cm_out, differential


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    supply = os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not supply:
        print("opfind: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2

    started = time.monotonic()
    lost = []
    try:
        text = deck_text(header, netlist)
        points = grid(float(supply))
        print("vicm  status  input_cm  output_cm  differential")
        for vicm in points:
            status, cm_in, cm_out, differential = solve(point_deck(folder, text, vicm), vicm)
            if status == "found" or status == "off target":
                print(f"{vicm:.3f} {status} {cm_in:.5f} {cm_out:.5f} {differential:.6f}")
            else:
                print(f"{vicm:.3f} {status}")
            if status != "found":
                lost.append(vicm)
    except (NgspiceError, BenchError, OSError) as problem:
        print(f"opfind: {problem}", file=sys.stderr)
        return 1

    print(f"points = {len(points)}")
    print(f"lost_points = {len(lost)}")
    print(f"{len(points)} operating points in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
