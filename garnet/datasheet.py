# ------------------------------------------------------------------------------
# datasheet.py    electrical characteristics from sign-off runs
# ------------------------------------------------------------------------------

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

from garnet.results import (ResultsError, drawn_cells, from_model, limit_text, read_status, read_values,
                            replace_marked, source_text, specs_of, worst)

BEGIN = ".. electrical characteristics: written by python3 -m garnet.datasheet"
END = ".. end of electrical characteristics"
NOT_IN_RUN = "not in this run"


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def corners_of(config):
    """Corner names of a configuration and the files it includes, in order."""
    config = Path(config)
    if not config.is_file():
        raise DatasheetError(f"{config} not found")
    data = tomllib.loads(config.read_text())
    corners = []
    if "include" in data:
        corners += corners_of(config.parent.parent / data["include"])
    return corners + [corner["name"] for corner in data.get("corner", [])]


def report_of(folder):
    """The report.json of the run that left this spec folder."""
    path = Path(folder).parent / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} not found, so {folder} is not the spec folder of a signoff run")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise DatasheetError(f"{path} is not JSON: {problem}") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path} holds no verdict")
    if not isinstance(report.get("checks", {}), dict):
        raise DatasheetError(f"{path} holds no table of checks")
    return report


def expected_corners(spec, corners):
    """Corners at which a row is run: its own list, else typical for a mismatch row, else all."""
    if "corners" in spec:
        return [corner for corner in corners if corner in spec["corners"]]
    if "samples" in spec:
        return [corner for corner in corners if corner == "tt"] or corners[:1]
    return list(corners)


def check_run(values, specs, corners, folder):
    """A run that holds rows or corners that the configuration lacks is not a run of it."""
    names = {spec["name"] for spec in specs}
    for row, found in values.items():
        if row not in names:
            raise DatasheetError(f"{folder}/values.csv holds row '{row}', which the configuration lacks")
        for corner in found:
            if corner not in corners:
                raise DatasheetError(f"{folder}/values.csv holds corner '{corner}' of {row}, "
                                     f"which the configuration lacks")


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def source_of(spec, found, drawn):
    if from_model(spec):
        return "Verilog-A model" if found else NOT_IN_RUN
    sources = set()
    for values in found.values():
        for value, netlist in values:
            if netlist == "layout" and drawn:
                sources.add(f"extracted {', '.join(drawn)}")
            else:
                sources.add(source_text(netlist, drawn))
    return ", ".join(sorted(sources)) or NOT_IN_RUN


def number(value):
    return f"{value:.4g}"


def corner_cell(spec, values):
    """Worst figure of a corner, or the span of its figures where the row has two bounds or none."""
    one_bound = ("min" in spec) != ("max" in spec)
    if len(values) > 1 and not one_bound:
        least, greatest = min(value for value, netlist in values), max(value for value, netlist in values)
        return f"{number(least)} to {number(greatest)}"
    return number(worst(spec, values)[0])


def extent(spec, found, corners):
    """Min, typical and max of a row, each a text cell."""
    if not found:
        return NOT_IN_RUN, NOT_IN_RUN, NOT_IN_RUN
    every = [value for values in found.values() for value, netlist in values]
    typical = corner_cell(spec, found["tt"]) if "tt" in found else (
        NOT_IN_RUN if "tt" in expected_corners(spec, corners) else "not run at tt")
    return number(min(every)), typical, number(max(every))


def samples_note(spec, found):
    if "samples" not in spec:
        return ""
    if "statistic" in spec:
        return f"{spec['statistic']} of {spec['samples']} samples"
    counts = sorted({len(values) for values in found.values()})
    if not counts:
        return f"{spec['samples']} samples a corner"
    return f"worst of {' or '.join(str(count) for count in counts)} samples a corner"


def label(spec):
    return spec["name"] + (" (stretch)" if spec.get("stretch") else "")


def row_status(spec, found, status, folder):
    text = status.get(spec.get("about", ""))
    if text is None:
        if found:
            raise DatasheetError(f"{folder}/table.md gives no status for {spec['name']}, which has figures")
        return NOT_IN_RUN
    return text


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def escape(cell):
    """Bars and stars in row text would open reStructuredText substitutions and emphasis."""
    return re.sub(r"([|*])", r"\\\1", cell)


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {escape(row[0])}")
        lines += [f"     - {escape(cell)}" if cell != "" else "     -" for cell in row[1:]]
    return lines


def heading(text, underline):
    return [text, underline * len(text), ""]


class Run:
    def __init__(self, key, config, folder, run_label):
        self.key = key
        self.config = Path(config)
        self.folder = Path(folder)
        self.command = f"signoff run {config}"
        self.label = run_label
        report = report_of(folder)
        self.verdict = "SIGNOFF " + report["verdict"]
        self.checks = report.get("checks", {})
        self.specs = specs_of(config)
        self.corners = corners_of(config)
        self.drawn = drawn_cells(config)
        self.values = read_values(self.folder / "values.csv")
        self.status = read_status(self.folder / "table.md")
        check_run(self.values, self.specs, self.corners, self.folder)
        self.name = tomllib.loads(self.config.read_text()).get("name", self.config.stem)


def summary_rows(run):
    rows = []
    for spec in run.specs:
        found = run.values.get(spec["name"], {})
        least, typical, greatest = extent(spec, found, run.corners)
        about = spec.get("about", "")
        note = samples_note(spec, found)
        rows.append([label(spec), about + (f" ({note})" if note else ""), least, typical, greatest,
                     limit_text(spec) or "none, reported", spec.get("unit", ""),
                     row_status(spec, found, run.status, run.folder), source_of(spec, found, run.drawn), run.key])
    return rows


def corner_rows(run):
    rows = []
    for spec in run.specs:
        found = run.values.get(spec["name"], {})
        expected = expected_corners(spec, run.corners)
        cells = []
        for corner in run.corners:
            if corner in found:
                cells.append(corner_cell(spec, found[corner]))
            elif corner in expected:
                cells.append(NOT_IN_RUN)
            else:
                cells.append("")
        rows.append([label(spec), spec.get("unit", "")] + cells)
    return rows


def check_rows(run):
    """Every check of the run other than the rows, with its items or else its first note."""
    rows = []
    for name, check in run.checks.items():
        if name == "spec":
            continue
        if not isinstance(check, dict) or "status" not in check:
            raise DatasheetError(f"{run.folder.parent}/report.json: check {name} has no status")
        items = [f"{item.get('name', '')}: {item.get('text', '')}" for item in check.get("items", [])]
        text = "; ".join(items) or (check.get("notes") or [""])[0]
        rows.append([name, check["status"], text])
    return rows


def section(runs):
    lines = ["The runs below made every figure of this section. Each run is the sign-off",
             "command on one configuration, and the label says which design it ran.", ""]
    lines += list_table(["Run", "Command", "Label", "Verdict"],
                        [[run.key, f"``{run.command}``", run.label, run.verdict] for run in runs])
    lines.append("")
    for index, run in enumerate(runs, 1):
        lines += heading(f"4.{index} Rows of {run.name}", "-")
        lines += [f"The table below gives each row of ``{run.config.as_posix()}`` over the corners at",
                  "which it is run, with its limit, its status in the run and the netlist that",
                  "produced it. Min and Max are the least and greatest figure over every corner,",
                  "sample and input common mode of the row, and Typ is its tt figure. The",
                  "Status column is the sign-off command's own wording. For a configuration of",
                  "kind models it reads 'on the schematic' for every simulated row, also where",
                  "a block is extracted, and the Source column says which blocks are.", ""]
        lines += list_table(["Row", "Condition", "Min", "Typ", "Max", "Limit", "Unit", "Status", "Source", "Run"],
                            summary_rows(run), [12, 30, 7, 7, 7, 9, 6, 10, 12, 4])
        lines += ["", "The figure of each row at each corner is listed below. A cell holds the worst",
                  "figure of the corner, or its span where the row has two bounds or none, and",
                  "an empty cell is a corner at which the row is not run.", ""]
        lines += list_table(["Row", "Unit"] + run.corners, corner_rows(run))
        lines += ["", f"The other checks of run {run.key} ended as follows, in the sign-off command's",
                  "own words.", ""]
        lines += list_table(["Check", "Status", "Result"], check_rows(run), [10, 8, 82])
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def replace_section(document, text):
    document = replace_marked(document, BEGIN, END, f"\n\n{text}\n")
    if document is None:
        raise DatasheetError("the datasheet has no electrical characteristics markers")
    return document


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m garnet.datasheet")
    parser.add_argument("--run", required=True, help="commit or run label of the sign-off runs")
    parser.add_argument("pairs", nargs="+", metavar="CONFIG SPEC_FOLDER")
    parser.add_argument("datasheet")
    options = parser.parse_args(arguments)
    if len(options.pairs) % 2:
        raise DatasheetError("give each configuration with the spec folder of its run")
    if not options.run.strip():
        raise DatasheetError("the run label is empty")

    pairs = list(zip(options.pairs[::2], options.pairs[1::2]))
    runs = [Run(chr(ord("A") + index), config, folder, options.run) for index, (config, folder) in enumerate(pairs)]
    path = Path(options.datasheet)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    path.write_text(replace_section(path.read_text(), section(runs)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DatasheetError, ResultsError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
