#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# well_record.py    P-pair well junction added to the extracted core
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from garnet.benchlog import figures                                    # noqa: E402
from garnet.ngspice import KIT_MODELS, run_batch                       # noqa: E402

GDS          = ROOT / "build" / "layout" / "input_core.gds"
EXTRACTED    = ROOT / "build" / "extracted" / "input_core.spice"
SCHEMATIC    = ROOT / "design" / "input_core.spice"
COPY         = ROOT / "build" / "well_copy"
NWELL        = (31, 0)
ACTIVE       = (1, 0)
POLY         = (5, 0)
CORNERS      = "ff_cold,ff_hot"
RUNS         = (("signoff/garnet_rail.toml", "ac"), ("signoff/garnet_rail.toml", "cmloop"),
                ("signoff/input_core.toml", "core_bw"))
FIGURES      = {"ac": ("pm_deg", "ugb_mhz", "ugb_spread_pct"), "cmloop": ("pm_deg",), "core_bw": ("gm_bw_mhz",)}
BIASES       = (0.0, 1.0, 2.5)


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
# The copy simulates the project's own extracted netlist with the junction
# added, through the extracted key of the sign-off configurations.

def prepare_copy(line):
    if COPY.exists():
        shutil.rmtree(COPY)
    COPY.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "HEAD"], cwd=ROOT, capture_output=True, check=True)
    subprocess.run(["tar", "-x", "-C", str(COPY)], input=archive.stdout, check=True)
    shutil.copytree(ROOT / "build" / "layout", COPY / "build" / "layout")
    text = EXTRACTED.read_text()
    text, count = re.subn(r"(?m)^\.ends input_core\s*$", lambda _: line + ".ends input_core", text)
    if count != 1:
        raise RecordError(f"{EXTRACTED} holds no .ends input_core")
    (COPY / "build" / "well").mkdir(parents=True)
    (COPY / "build" / "well" / "input_core.spice").write_text(text)
    for config in ("signoff/garnet_rail.toml", "signoff/input_core.toml"):
        path = COPY / config
        text, count = re.subn(r'(?m)^(\[\[cell\]\]\nname\s*=\s*"input_core"\n)',
                              lambda match: match[1] + 'extracted  = "build/well/input_core.spice"\n',
                              path.read_text())
        if count != 1:
            raise RecordError(f"{config} holds no [[cell]] of input_core")
        path.write_text(text)


def run(folder, config, bench):
    command = ["signoff", "sim", config, bench, "--corner", CORNERS]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    return " ".join(command), result.returncode, result.stdout + result.stderr


def corner_figures(folder, config, bench):
    name = Path(config).stem
    found = {}
    for corner in CORNERS.split(","):
        log = folder / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench / corner / "run.log"
        values = figures(log.read_text()) if log.is_file() else {}
        found[corner] = {key: values.get(key) for key in FIGURES[bench]}
    return found


def main(arguments):
    if len(arguments) != 2:
        print("usage: well_record.py LABEL RECORD", file=sys.stderr)
        return 2
    label, record = arguments
    try:
        area, perimeter, fingers = pair_well()
        line = junction_lines(area, perimeter)
        prepare_copy(line)
        results = []
        void = False
        for config, bench in RUNS:
            for folder, kind in ((ROOT, "extracted core as signed off"), (COPY, "with the well junction at tp")):
                command, status, output = run(folder, config, bench)
                found = corner_figures(folder, config, bench)
                if status != 0 or any(value is None for corner in found.values() for value in corner.values()):
                    void = True
                results.append((bench, kind, command, status, found))
        capacitance = junction_capacitance(line)
    except (RecordError, OSError, subprocess.CalledProcessError) as problem:
        print(f"well_record: {problem}", file=sys.stderr)
        return 1

    lines = [f"P-pair well junction at tp, {label}",
             "",
             f"Well of the P pair in build/layout/input_core.gds: {area:.1f} um2, {perimeter:.1f} um perimeter, "
             f"{fingers} fingers of the pair's size inside.",
             f"Added to the extracted core in a copy: {line.strip()}"]
    lines.append("Junction capacitance from the kit's typical diode models (fF) at reverse bias "
                 + ", ".join(f"{bias:g} V: {value:.1f}" for bias, value in zip(BIASES, capacitance)))
    lines.append("")
    for bench, kind, command, status, found in results:
        lines.append(f"{bench}, {kind}: $ {command} (status {status})")
        for corner, values in found.items():
            text = ", ".join(f"{key} = {'VOID' if value is None else f'{value:.4g}'}" for key, value in values.items())
            lines.append(f"  {corner}: {text}")
    if void:
        lines.append("")
        lines.append("VOID: a run ended with an error or left a figure out")
    Path(record).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if void else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
