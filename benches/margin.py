#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# margin.py    saturation margin of every MOS of the OTA
# ------------------------------------------------------------------------------

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from garnet.margin import NetlistError, macro_devices, vector_name       # noqa: E402
from garnet.ngspice import NgspiceError, Session, top_level_text        # noqa: E402

TOP           = ROOT / "design" / "garnet_rail.spice"
DESIGN        = ROOT / "design"
BENCH_FIXTURE = ROOT / "benches" / "fixture.spice"
START_GUESSES = ROOT / "benches" / "start.spice"

VOCM          = 1.65
STEP          = 0.025      # V of input CM or of held output a sweep point
HELD_CMS      = (0.9, 2.4)
HELD_OUTPUT   = 0.5        # V each output from VOCM
CM_LIMIT      = 0.005      # V an input CM or held output may land off target
WORST_LISTED  = 12
READ_NODES    = ("inp", "inn", "outp", "outn")
QUANTITIES    = ("vsat", "ids")

# A device conducts where its drain current is at least this share of the
# largest it carries anywhere in the sweeps. Below it the device is an idle
# pair or a steering mirror at its bleed (0.5 % of a tail), whose vds is set
# by the other half of the circuit and carries no signal.
CONDUCTING    = 0.1
IDLE_FLOOR    = 1e-9       # A a finger, below which a finger is off throughout

# Devices that are meant to be in triode or off, by schematic name.
EXEMPT = {
    **{f"xin.xdacn.xsn{bit}": "DAC N steering switch, in triode or off" for bit in range(5)},
    **{f"xin.xdacn.xsp{bit}": "DAC N steering switch, in triode or off" for bit in range(5)},
    **{f"xin.xdacp.xsn{bit}": "DAC P steering switch, in triode or off" for bit in range(5)},
    **{f"xin.xdacp.xsp{bit}": "DAC P steering switch, in triode or off" for bit in range(5)},
    "xin.xmnrn": "sinks 20 % more than the tail copy into the DAC N reference, so it is in triode "
                 "and holds the reference off while the NMOS pair is off",
    "xin.xmprp": "sources 20 % more than the tail copy out of the DAC P reference, so it is in triode "
                 "and holds the reference off while the PMOS pair is off",
    "xin.xmnrm": "sinks 50 % more than the tail copy out of the mid-rail pedestal, so it is in triode "
                 "and holds the pedestal off while the NMOS pair is off",
    "xin.xmnsm": "sinks 50 % more than the tail copy out of the mid-rail pedestal, so it is in triode "
                 "and holds the pedestal off while the PMOS pair is off",
}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sweep path
# ------------------------------------------------------------------------------
# One DC sweep of a path variable carries the input CM up from 0 V to VDD and
# stops at each held CM to move the held output to +0.5 V, to -0.5 V and
# back, so every point starts from the one before and only the first is
# solved from the start guesses.

def waypoints(vdd):
    """(input CM, held output, sweep name) at each corner of the path."""
    points = [(0.0, 0.0, "input CM sweep")]
    for cm in HELD_CMS:
        points.append((cm, 0.0, "input CM sweep"))
        held = f"held outputs at {cm:.2f} V"
        points += [(cm, HELD_OUTPUT, held), (cm, -HELD_OUTPUT, held), (cm, 0.0, held)]
    points.append((vdd, 0.0, "input CM sweep"))
    return points


def path(vdd, step=STEP):
    """Every sweep point as (path value, input CM, held output, sweep name), and the corners."""
    corners = waypoints(vdd)
    length = 0.0
    breaks = [(0.0, corners[0][0], corners[0][1])]
    points = [(0.0, corners[0][0], corners[0][1], corners[0][2])]
    for (cm0, held0, _), (cm1, held1, name) in zip(corners, corners[1:]):
        distance = abs(cm1 - cm0) + abs(held1 - held0)
        count = max(1, round(distance / step))
        for index in range(1, count + 1):
            share = index / count
            points.append((length + share * distance, cm0 + share * (cm1 - cm0),
                           held0 + share * (held1 - held0), name))
        length += distance
        breaks.append((length, cm1, held1))
    return points, breaks


def pwl(breaks, column):
    return ", ".join(f"{where:.6g},{values[column]:.6g}" for where, *values in breaks)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# The unity-feedback fixture of the ac bench without its probes. The level
# shift of each feedback path is taken from the output CM directly, since
# only DC is solved, so the input CM sits exactly at its target. The held
# output enters the two shifts with opposite signs, which the loop turns
# into a differential output of minus twice its value.

NETWORK = """
Vpath   path    0       0
Breturn load_return 0   V=pwl(V(path), {cm_pwl})
Bheld   held    0       V=pwl(V(path), {held_pwl})

Cloadp  OUTP    load_return     2p
Cloadn  OUTN    load_return     2p
xrloadp OUTP    load_return     r20k
xrloadn OUTN    load_return     r20k

Bshiftp INN     OUTP    V=V(load_return) - (V(OUTP) + V(OUTN))/2 + V(held)
Bshiftn INP     OUTN    V=V(load_return) - (V(OUTP) + V(OUTN))/2 - V(held)

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0
+ PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 garnet_rail
"""


def saves(matches):
    """.save lines of the read nodes and of vsat and ids of every checked MOS."""
    lines = [".save " + " ".join(f"v({node})" for node in READ_NODES)]
    for match in matches:
        lines.append(".save " + " ".join(vector_name(match.device, quantity) for quantity in QUANTITIES))
    return "\n".join(lines) + "\n"


def deck_text(header, netlist, vdd, breaks, matches):
    for item in (header, netlist, BENCH_FIXTURE, START_GUESSES):
        if not Path(item).is_file():
            raise BenchError(f"{item} not found")
    return ("garnet_rail saturation margin bench\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f"{top_level_text(TOP)}\n"
            f".include {BENCH_FIXTURE}\n"
            f".include {START_GUESSES}\n"
            f".param vdd={vdd:.6g}\n"
            + NETWORK.format(cm_pwl=pwl(breaks, 0), held_pwl=pwl(breaks, 1))
            + saves(matches)
            + ".end\n")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def finger_margins(matches, vsat, ids, points):
    """Worst margin of each schematic device over its conducting points.

    Returns {schematic name: (margin V, point index, finger name, current A,
    share of its largest current)} and the schematic devices that never
    conduct.
    """
    worst = {}
    for match in matches:
        name = match.reference.name
        margins, currents = vsat[match.device.name], ids[match.device.name]
        largest = max(abs(value) for value in currents)
        for index, (margin, current) in enumerate(zip(margins, currents)):
            if largest < IDLE_FLOOR or abs(current) < CONDUCTING * largest:
                continue
            if name not in worst or margin < worst[name][0]:
                worst[name] = (margin, index, match.device.name, abs(current), abs(current) / largest)
    idle = sorted({match.reference.name for match in matches} - set(worst))
    return worst, idle


def check_path(points, values, vdd):
    """Each point must sit on its input CM and, where held, on its output."""
    for index, (_, cm, held, name) in enumerate(points):
        cm_in = (values["inp"][index] + values["inn"][index]) / 2
        if abs(cm_in - cm) > CM_LIMIT:
            raise BenchError(f"input CM {cm_in:.4f} V at point {index} of {name}, target {cm:.4f} V")
        half = (values["outp"][index] - values["outn"][index]) / 2
        if abs(half + held) > CM_LIMIT:
            raise BenchError(f"outputs {half:+.4f} V from their CM at point {index} of {name}, "
                             f"held at {-held:+.4f} V")


def run(session, matches, points):
    steps = len(points) - 1
    printed = session.command(f"dc vpath 0 {points[-1][0]:.9g} {points[-1][0] / steps:.9g}")
    dropped = [line for line in printed if "non-existent node" in line.lower()]
    if dropped:
        raise BenchError("start guesses name nets that the netlist lacks: " + " | ".join(dropped[:5]))
    if not session.plot().startswith("dc"):
        raise BenchError(f"dc left plot '{session.plot()}' current")

    # A vector that was not saved reads back as its last value alone.
    def read(name):
        values = session.vector(name)
        if len(values) != len(points):
            raise BenchError(f"{name} holds {len(values)} of {len(points)} sweep points")
        return values

    values = {node: read(f"v({node})") for node in READ_NODES}
    vsat = {match.device.name: read(vector_name(match.device, "vsat")) for match in matches}
    ids = {match.device.name: read(vector_name(match.device, "ids")) for match in matches}
    session.command("destroy all")
    return values, vsat, ids


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    supply = os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not supply:
        print("margin: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2

    started = time.monotonic()
    session = None
    try:
        vdd = float(supply)
        matches, dummies = macro_devices(Path(netlist).read_text(), top_level_text(TOP), DESIGN)
        unknown = set(EXEMPT) - {match.reference.name for match in matches}
        if unknown:
            raise BenchError("exempt devices not in the netlist: " + ", ".join(sorted(unknown)))
        checked = [match for match in matches if match.reference.name not in EXEMPT]
        points, breaks = path(vdd)

        deck = folder / "margin.sp"
        deck.write_text(deck_text(header, netlist, vdd, breaks, checked))
        session = Session(log_path=folder / "margin_session.log")
        loaded = session.command(f"source {deck.resolve()}")
        dropped = [line for line in loaded if "non-existent node" in line.lower()]
        if dropped:
            raise BenchError("start guesses name nets that the netlist lacks: " + " | ".join(dropped[:5]))
        values, vsat, ids = run(session, checked, points)
        check_path(points, values, vdd)
        worst, idle = finger_margins(checked, vsat, ids, points)
    except (NgspiceError, NetlistError, BenchError, ValueError) as problem:
        print(f"margin: {problem}", file=sys.stderr)
        return 1
    finally:
        if session:
            session.close()

    # report
    ranked = sorted(worst.items(), key=lambda item: item[1][0])
    print(f"{len(matches)} MOS fingers matched to {len({m.reference.name for m in matches})} schematic devices, "
          f"{len(dummies)} dummies skipped, {len(points)} sweep points")
    for name, reason in sorted(EXEMPT.items()):
        print(f"exempt {name}: {reason}")
    if idle:
        print("never conducting: " + ", ".join(idle))
    print("worst devices: margin, input CM, OUTP from its CM, drain current and its share of the largest, sweep, finger")
    for name, (margin, index, finger, current, share) in ranked[:WORST_LISTED]:
        _, cm, held, sweep = points[index]
        print(f"  {name:<20} {1e3 * margin:8.1f} mV  {cm:5.3f} V  {-held:+5.2f} V  "
              f"{1e6 * current:7.2f} uA  {100 * share:5.1f} %  {sweep}  {finger}")
    print(f"margin_mv = {1e3 * ranked[0][1][0]:.2f}")
    print(f"run time {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
