# ------------------------------------------------------------------------------
# results.py    README results table from a sign-off run
# ------------------------------------------------------------------------------

import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
BEGIN = "<!-- results table: written by python3 -m garnet.results -->"
END = "<!-- end of results table -->"
MODEL_BENCH = "model"


class ResultsError(Exception):
    pass


def read_values(path):
    """{row: {corner: (value, netlist)}} from a run's spec/values.csv, worst kept per corner."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} not found")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} has no row, where, value and netlist columns")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise ResultsError(f"{path}: '{line['value']}' of {line['row']} is not a number") from None
            corner = re.match(r"[A-Za-z0-9_]*", line["where"].strip()).group(0)
            if not corner:
                raise ResultsError(f"{path}: '{line['where']}' of {line['row']} names no corner")
            rows.setdefault(line["row"], {}).setdefault(corner, []).append((value, line["netlist"]))
    if not rows:
        raise ResultsError(f"{path} holds no figure")
    return rows


def read_status(path):
    """{about text: status} from the run's spec/table.md."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} not found")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        # a '|' inside a cell is written '\|'
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) >= 8:
            status[cells[0]] = cells[-1]
    return status


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"{spec['min']:g} or more")
    if "max" in spec:
        parts.append(f"{spec['max']:g} or less")
    return " and ".join(parts)


def worst(spec, values):
    """The value that sits nearest its limit, with its netlist."""
    if "min" in spec and "max" in spec:
        return min(values, key=lambda item: min(item[0] - spec["min"], spec["max"] - item[0]))
    if "min" in spec:
        return min(values)
    return max(values, key=lambda item: item[0]) if "max" in spec else values[0]


def drawn_cells(config):
    """Cells that a configuration simulates from their extracted layout."""
    data = tomllib.loads(Path(config).read_text())
    return [cell["name"] for cell in data.get("cell", []) if "layout" in cell]


def from_model(spec):
    """A row whose figure the model bench prints comes from the Verilog-A model."""
    return spec.get("figure", "").split(".", 1)[0] == MODEL_BENCH


def source_text(netlist, drawn, spec=None):
    """signoff calls a netlist 'schematic' unless every cell is drawn, so the drawn cells are named.

    A figure of the model bench comes from the Verilog-A model, fitted from
    block benches on that netlist.
    """
    if netlist == "schematic" and drawn:
        text = f"extracted {', '.join(drawn)}, other blocks schematic"
    else:
        text = netlist
    if spec and from_model(spec):
        return f"Verilog-A model fitted on {text}"
    return text


def table(specs, values, status, drawn=()):
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source | Status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for spec in specs:
        found = values.get(spec["name"], {})
        cells, sources = [], set()
        for corner in CORNERS:
            if corner in found:
                value, netlist = worst(spec, found[corner])
                cells.append(f"{value:.4g}")
                sources.add(source_text(netlist, drawn, spec))
            else:
                cells.append("")
        label = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        lines.append(f"| {label} | {limit_text(spec)} | {spec.get('unit', '')} | " + " | ".join(cells)
                     + f" | {', '.join(sorted(sources)) or 'no figure'} | {status.get(spec.get('about', ''), 'no figure')} |")
    return "\n".join(lines)


def specs_of(config):
    """Every [[spec]] of a configuration and the files it includes."""
    config = Path(config)
    if not config.is_file():
        raise ResultsError(f"{config} not found")
    data = tomllib.loads(config.read_text())
    specs = []
    if "include" in data:
        specs += specs_of(config.parent.parent / data["include"])
    return specs + data.get("spec", [])


def replace_marked(document, begin, end, text):
    """The document with everything from the begin marker to the end marker replaced, or None without them."""
    if begin not in document or end not in document:
        return None
    return re.sub(re.escape(begin) + r".*?" + re.escape(end), lambda match: f"{begin}{text}{end}",
                  document, flags=re.S)


def main(arguments):
    if len(arguments) != 3:
        raise ResultsError("usage: python3 -m garnet.results CONFIG RUN_SPEC_FOLDER README")
    config, folder, readme = arguments
    text = table(specs_of(config), read_values(Path(folder) / "values.csv"), read_status(Path(folder) / "table.md"),
                 drawn_cells(config))
    readme = Path(readme)
    document = replace_marked(readme.read_text(), BEGIN, END, f"\n{text}\n")
    if document is None:
        raise ResultsError(f"{readme} has no results table markers")
    readme.write_text(document)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        sys.exit(1)
