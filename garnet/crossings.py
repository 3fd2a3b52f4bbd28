# ------------------------------------------------------------------------------
# crossings.py    crossings record from a signoff sim run
# ------------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

from garnet.results import ResultsError, drawn_cells, limit_text, read_status, read_values, source_text, worst

TITLE = "Crossings"


def record(config, folder, command):
    """The reStructuredText record of one crossings run."""
    data = tomllib.loads(Path(config).read_text())
    corners = [corner["name"] for corner in data.get("corner", [])]
    specs = data.get("spec", [])
    values = read_values(Path(folder) / "values.csv")
    drawn = drawn_cells(config)
    status = read_status(Path(folder) / "table.md")

    lines = [TITLE, "=" * len(TITLE), "",
             "Each block's shortest bench, and the ac bench of the whole OTA, was run",
             "once at corners that the sign-off corners do not cross. The corners are",
             "set in benches/crossings.toml and the Source column says which blocks",
             "were simulated from their extracted layout. The Status column is the",
             "sign-off command's own wording for a simulation run, which says 'on the",
             "schematic' also where the input core is extracted. This file is written",
             "by `make crossings`, which ran:", "",
             f"    {command}", "",
             "The table gives the worst figure of each row at each corner.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    lines += ["     - Source", "     - Status"]
    for spec in specs:
        found = values.get(spec["name"], {})
        lines.append(f"   * - {spec['name']} ({spec.get('unit', '')})")
        lines.append(f"     - {limit_text(spec)}")
        sources = set()
        for corner in corners:
            if corner in found:
                value, netlist = worst(spec, found[corner])
                sources.add(source_text(netlist, drawn))
                lines.append(f"     - {value:.4g}")
            else:
                lines.append("     - no figure")
        lines.append(f"     - {', '.join(sorted(sources)) or 'none'}")
        lines.append(f"     - {status.get(spec.get('about', ''), 'no figure')}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 4:
        raise ResultsError("usage: python3 -m garnet.crossings CONFIG RUN_SPEC_FOLDER COMMAND OUTPUT")
    config, folder, command, output = arguments
    if not Path(config).is_file():
        raise ResultsError(f"{config} not found")
    Path(output).write_text(record(config, folder, command))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ResultsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
