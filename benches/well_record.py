#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# well_record.py    P-pair well junction added to the extracted core
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from garnet.benchlog import figures                                    # noqa: E402
from garnet.ngspice import KIT_MODELS, run_batch                       # noqa: E402

GDS          = ROOT / "build" / "layout" / "input_core.gds"
SCHEMATIC    = ROOT / "design" / "input_core.spice"
COPY         = ROOT / "build" / "well"
NWELL        = (31, 0)
ACTIVE       = (1, 0)
POLY         = (5, 0)
CORNERS      = "ff_cold,ff_hot"
RUNS         = (("signoff/garnet_rail.toml", "ac"), ("signoff/garnet_rail.toml", "cmloop"),
                ("signoff/input_core.toml", "core_bw"))
FIGURES      = {"ac": ("pm_deg", "ugb_mhz", "ugb_spread_pct"), "cmloop": ("pm_deg",), "core_bw": ("gm_bw_mhz",)}
BIASES       = (0.0, 1.0, 2.5)
WORKERS      = 6


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Well of the P pair
# ------------------------------------------------------------------------------
# The pair's fingers are found as gates (poly over active) of the pair's
# finger size, and the n-well that holds most of them is the pair's well.

def pair_finger():
    text = SCHEMATIC.read_text()
    match = re.search(r"(?m)^xmp1\s.*\bw=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)", text)
    if not match:
        raise RecordError(f"no xmp1 with w, l and ng in {SCHEMATIC}")
    return float(match[1]) / int(match[3]), float(match[2])


def pair_well():
    """Area (um2) and perimeter (um) of the n-well that holds the P pair."""
    if not GDS.is_file():
        raise RecordError(f"{GDS} not found: run make layout")
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    scale = layout.dbu

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    wells = region(NWELL)
    gates = region(POLY) & region(ACTIVE)
    width, length = pair_finger()
    counts = []
    for well in wells.each():
        count = 0
        for gate in (gates & db.Region(well)).each():
            box = gate.bbox()
            sides = sorted((box.width() * scale, box.height() * scale))
            if abs(sides[0] - length) < 0.01 and abs(sides[1] - width) < 0.01:
                count += 1
        counts.append((count, well))
    count, well = max(counts, key=lambda item: item[0])
    if count == 0:
        raise RecordError("no n-well holds a finger of the P pair's size")
    return well.area() * scale ** 2, well.perimeter() * scale, count


def junction_lines(area, perimeter):
    """Kit well-to-substrate junction as a rectangle of the same area and perimeter."""
    half = perimeter / 4
    root = (half ** 2 - area) ** 0.5 if half ** 2 > area else 0.0
    long_side, short_side = half + root, half - root
    return f"xwell tp VSS ddnwpsub w={short_side:.3f}u l={long_side:.3f}u\n"


def junction_capacitance(line):
    """Small-signal capacitance of the junction at each reverse bias, in fF, typical diode models."""
    folder = COPY / "junction"
    folder.mkdir(parents=True, exist_ok=True)
    values = []
    for bias in BIASES:
        deck = folder / f"junction_{bias:g}.sp"
        deck.write_text("well junction\n"
                        f".lib {KIT_MODELS}/cornerDIO.lib dio_tt\n"
                        f"vw tp 0 dc {bias} ac 1\n"
                        "vss VSS 0 0\n"
                        f"{line}"
                        ".control\nac lin 1 1meg 1meg\n"
                        "let c = -imag(i(vw))/(2*pi*1e6)*1e15\nprint c\n.endc\n.end\n")
        found = figures(run_batch(deck))
        if "c" not in found:
            raise RecordError(f"no capacitance from {deck}")
        values.append(found["c"])
    return values


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# signoff's own netlist check refuses a kit subcircuit that is no device, so
# each deck that signoff sim wrote is run again by ngspice in a copy of its
# folder, once as it is and once with the junction added to the extracted
# core, and the two are compared.

def signoff_runs(config, bench):
    command = ["signoff", "sim", config, bench, "--corner", CORNERS]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    name = Path(config).stem
    folders = {corner: ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench / corner
               for corner in CORNERS.split(",")}
    return " ".join(command), result.returncode, folders


def copy_run(source, target, line):
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(source / name, target / name)
    if line:
        cells = target / "cells.spice"
        text, count = re.subn(r"(?m)^\.ends input_core\s*$", lambda _: line + ".ends input_core", cells.read_text())
        if count != 1:
            raise RecordError(f"{source / 'cells.spice'} holds no .ends input_core")
        cells.write_text(text)
    return target / "run.sp"


def rerun(deck):
    try:
        return figures(run_batch(deck)), None
    except Exception as problem:                                          # noqa: BLE001
        return {}, str(problem)[:200]


def main(arguments):
    if len(arguments) != 2:
        print("usage: well_record.py LABEL RECORD", file=sys.stderr)
        return 2
    label, record = arguments
    try:
        area, perimeter, fingers = pair_well()
        line = junction_lines(area, perimeter)
        capacitance = junction_capacitance(line)
        jobs = []
        commands = []
        for config, bench in RUNS:
            command, status, folders = signoff_runs(config, bench)
            commands.append(f"$ {command} (status {status})")
            for corner, folder in folders.items():
                if not (folder / "run.sp").is_file():
                    raise RecordError(f"{folder} holds no run.sp")
                for kind, extra in (("as extracted", ""), ("with the junction", line)):
                    deck = copy_run(folder, COPY / bench / corner / kind.replace(" ", "_"), extra)
                    jobs.append((bench, corner, kind, deck))
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            outcomes = list(pool.map(lambda job: rerun(job[3]), jobs))
    except (RecordError, OSError, subprocess.CalledProcessError) as problem:
        print(f"well_record: {problem}", file=sys.stderr)
        return 1

    void = False
    results = []
    for (bench, corner, kind, deck), (found, problem) in zip(jobs, outcomes):
        values = {key: found.get(key) for key in FIGURES[bench]}
        if problem or any(value is None for value in values.values()):
            void = True
        results.append((bench, corner, kind, values, problem))

    lines = [f"P-pair well junction at tp, {label}",
             "",
             f"Well of the P pair in build/layout/input_core.gds: {area:.1f} um2, {perimeter:.1f} um perimeter, "
             f"{fingers} fingers of the pair's size inside.",
             f"Added to the extracted core in a copy: {line.strip()}"]
    lines.append("Junction capacitance from the kit's typical diode models (fF) at reverse bias "
                 + ", ".join(f"{bias:g} V: {value:.1f}" for bias, value in zip(BIASES, capacitance)))
    lines.append("")
    lines.append("Decks written by these runs, each run again by ngspice as extracted and with the junction:")
    lines.extend(commands)
    lines.append("")
    for bench, corner, kind, values, problem in results:
        text = ", ".join(f"{key} = {'VOID' if value is None else f'{value:.4g}'}" for key, value in values.items())
        lines.append(f"{bench} {corner} {kind}: {text}" + (f" ({problem})" if problem else ""))
    if void:
        lines.append("")
        lines.append("VOID: a run ended with an error or left a figure out")
    Path(record).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if void else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
