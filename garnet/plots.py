# ------------------------------------------------------------------------------
# plots.py    datasheet curves from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from garnet.benchlog import BenchLogError, figures
from garnet.rawfile import RawFileError, read_raw
from garnet.results import drawn_cells, replace_marked

BEGIN = ".. typical curves: written by python3 -m garnet.plots"
END = ".. end of typical curves"
CONFIG = "signoff/garnet_rail.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
TRIM_CORNERS = ("tt", "ss_hot", "ff_cold")
HD3_LEVELS = {"0p9": 0.9, "1p65": 1.65, "2p4": 2.4}
LINE_STYLES = {"0p9": "-", "1p65": "--", "2p4": ":"}
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}

SIZE = (6.0, 3.4)         # inches
DPI = 100
MAX_BYTES = 100_000

AC_HEADER = re.compile(r"^step\s+vicm\s+input_cm\s+output_cm\s+gain_dB\s+ugb_MHz\s+pm_deg\s*$")
AC_STEP = re.compile(r"^(\d+)((?:\s+[-+0-9.eE]+){6})\s*$")
TRIMMED = re.compile(r"^trimmed offset at\s+(-?\d+) C, VDD ([\d.]+) V: (.*)$")
TRIMMED_VALUE = re.compile(r"^([-+][\d.]+) mV at ([\d.]+) V$")


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} not found")
    return path.read_text(errors="replace")


def ac_steps(path):
    """(input CM, UGB in MHz, PM in deg) of every step line of an ac bench log."""
    text = read_text(path)
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        raise PlotError(f"{path}: {errors[0]}")
    steps, started = [], False
    for line in text.splitlines():
        if AC_HEADER.match(line):
            started = True
            continue
        match = AC_STEP.match(line) if started else None
        if match:
            vicm, input_cm, output_cm, gain, ugb, margin = (float(word) for word in match[2].split())
            steps.append((vicm, ugb, margin))
    if not started:
        raise PlotError(f"{path} has no step table")
    if len(steps) < 2:
        raise PlotError(f"{path} holds {len(steps)} step lines")
    return steps


def assignments(path):
    """{name: value} of the 'name = number' lines of a log."""
    try:
        return figures(read_text(path))
    except BenchLogError as problem:
        raise PlotError(f"{path}: {problem}") from None


def hd3_levels(path):
    """{input CM: HD3 in dBc} from the post log of the hd3 bench."""
    found = assignments(path)
    levels = {}
    for label, level in HD3_LEVELS.items():
        name = f"hd3_{label}_dbc"
        if name not in found:
            raise PlotError(f"{path} has no {name}")
        levels[level] = found[name]
    return levels


def model_record(path):
    """Input CM and HD3 of each line of the model HD3 record, and the command that made it."""
    rows, command, inside = [], None, False
    for line in read_text(path).splitlines():
        if line.startswith("$ "):
            command = line[2:].strip()
        elif line.startswith("input CM (V)"):
            inside = True
        elif inside and line.strip():
            fields = line.split()
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except (ValueError, IndexError):
                break
        elif inside:
            break
    if command is None or len(rows) < 2:
        raise PlotError(f"{path} holds no command or no HD3 rows")
    return rows, command


def noise_curve(path):
    """(frequency, input noise density) of a noise raw file."""
    try:
        plots = read_raw(path)
    except (RawFileError, OSError) as problem:
        raise PlotError(f"{path}: {problem}") from None
    if len(plots) != 1:
        raise PlotError(f"{path}: expected one plot, found {len(plots)}")
    try:
        frequency = plots[0].get("frequency").real
        density = plots[0].get("inoise_spectrum").real
    except RawFileError as problem:
        raise PlotError(f"{path}: {problem}") from None
    if len(frequency) < 2 or not (density > 0).all():
        raise PlotError(f"{path} holds no noise curve")
    return frequency, density


def trim_sample(path):
    """Untrimmed offsets at 0.5, 1.65 and 2.8 V and every trimmed offset of one sample, in mV."""
    text = read_text(path)
    found = assignments(path)
    names = {"untrimmed_p_mv": 0.5, "untrimmed_mv": 1.65, "untrimmed_n_mv": 2.8}
    for name in list(names) + ["offset_mv"]:
        if name not in found:
            raise PlotError(f"{path} has no {name}")
    untrimmed = {level: found[name] for name, level in names.items()}
    trimmed = []
    for line in text.splitlines():
        match = TRIMMED.match(line)
        if not match:
            continue
        for part in match[3].split(", "):
            value = TRIMMED_VALUE.match(part.strip())
            if not value:
                raise PlotError(f"{path}: '{part}' is no trimmed offset")
            trimmed.append(float(value[1]))
    if len(trimmed) != 27:
        raise PlotError(f"{path} holds {len(trimmed)} trimmed offsets, not 27")
    if abs(max(abs(value) for value in trimmed) - found["offset_mv"]) > 1e-3:
        raise PlotError(f"{path}: the largest trimmed offset is not offset_mv")
    return untrimmed, trimmed


def trim_corner(spec, corner):
    """Every sample of one corner, in sample order."""
    folders = {}
    for folder in Path(spec, "trim").glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", folder.name)
        if match:
            folders[int(match[1])] = folder
    if not folders:
        raise PlotError(f"{spec}/trim holds no sample of {corner}")
    return [trim_sample(folders[index] / "command.log") for index in sorted(folders)]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figure(plt, rows=1):
    return plt.subplots(rows, 1, figsize=(SIZE[0], SIZE[1] * (1 + 0.55 * (rows - 1))), sharex=True,
                        constrained_layout=True)


def save(fig, path):
    from PIL import Image

    # A 64-colour palette keeps a PNG of many anti-aliased curves to about a quarter of its size.
    fig.savefig(path, dpi=DPI)
    with Image.open(path) as image:
        palette = image.convert("RGB").quantize(colors=64)
    palette.save(path, optimize=True)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, more than {MAX_BYTES}")


def plot_ac(plt, run, path):
    fig, (top, bottom) = figure(plt, 2)
    for corner in CORNERS:
        steps = ac_steps(Path(run.spec, "ac", corner, "run.log"))
        level = [step[0] for step in steps]
        top.plot(level, [step[1] for step in steps], color=COLOURS[corner], label=corner)
        bottom.plot(level, [step[2] for step in steps], color=COLOURS[corner], label=corner)
    top.axhline(40, color="grey", linewidth=0.8, linestyle="--")
    bottom.axhline(55, color="grey", linewidth=0.8, linestyle="--")
    top.set_ylabel("UGB (MHz)")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("input common mode (V)")
    top.legend(fontsize=7, ncol=5, loc="lower center")
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
    save(fig, path)


def plot_hd3(plt, run, path):
    fig, axis = figure(plt)
    for corner in CORNERS:
        levels = hd3_levels(Path(run.spec, "hd3", corner, "post.log"))
        axis.plot(list(levels), list(levels.values()), marker="o", color=COLOURS[corner], label=corner)
    if run.model_record:
        rows = model_record(run.model_record)[0]
        axis.plot([row[0] for row in rows], [row[1] for row in rows], color="grey", linewidth=0.9,
                  label="model, tt")
    axis.axhline(-66, color="grey", linewidth=0.8, linestyle="--")
    axis.axhline(-75, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("HD3 (dBc)")
    axis.set_xticks(list(HD3_LEVELS.values()))
    axis.legend(fontsize=7, ncol=5, loc="center")
    axis.grid(linewidth=0.3)
    save(fig, path)


def plot_noise(plt, run, path):
    fig, axis = figure(plt)
    for corner in CORNERS:
        for label, level in HD3_LEVELS.items():
            frequency, density = noise_curve(Path(run.spec, "noise", corner, f"noise_{label}.raw"))
            axis.loglog(frequency, density * 1e9, color=COLOURS[corner], linestyle=LINE_STYLES[label],
                        linewidth=0.9, label=corner if label == "0p9" else None)
    axis.plot([1e6], [15], marker="v", color="grey", linestyle="none")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.legend(fontsize=7, ncol=5)
    axis.grid(linewidth=0.3)
    save(fig, path)


def plot_trim(plt, run, path):
    fig, (top, bottom) = figure(plt, 2)
    offsets = {"0.5 V": -0.25, "1.65 V": 0.0, "2.8 V": 0.25}
    for position, corner in enumerate(TRIM_CORNERS):
        samples = trim_corner(run.spec, corner)
        for (label, shift), colour in zip(offsets.items(), ("tab:blue", "black", "tab:red")):
            level = float(label.split()[0])
            values = [untrimmed[level] for untrimmed, trimmed in samples]
            top.plot([position + shift] * len(values), values, marker="o", markersize=2.5, linestyle="none",
                     color=colour, label=label if position == 0 else None)
        worst = [max(trimmed, key=abs) for untrimmed, trimmed in samples]
        bottom.plot([position] * len(worst), worst, marker="o", markersize=2.5, linestyle="none", color="black")
    for limit in (-1.5, 1.5):
        bottom.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    top.set_ylabel("untrimmed (mV)")
    bottom.set_ylabel("trimmed, worst (mV)")
    bottom.set_xticks(range(len(TRIM_CORNERS)), TRIM_CORNERS)
    top.legend(fontsize=7, ncol=3, title="input CM", title_fontsize=7)
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
    save(fig, path)


FIGURES = (
    ("ugb_pm.png", plot_ac, "the step lines of the ac bench logs",
     "Open-loop UGB and differential phase margin over input common mode at each corner, from the step "
     "lines of the ac bench (25 mV steps). The dashed lines are the 40 MHz and 55 deg limits."),
    ("hd3.png", plot_hd3, "the post logs of the hd3 bench",
     "HD3 of the inverting unity-gain stage at 1 MHz and 2 Vpp differential, at the three input common "
     "modes of the hd3 bench and each corner. The dashed line is the -66 dBc limit and the dotted line the "
     "-75 dBc stretch bound at typical."),
    ("noise.png", plot_noise, "the noise raw files that the noise bench writes at each input CM",
     "Input-referred noise density from .noise between 1 kHz and 1 GHz at each corner, at input CM 0.9 V "
     "(solid), 1.65 V (dashed) and 2.4 V (dotted). The triangle marks the 15 nV/rtHz limit at 1 MHz. "
     "Beyond the UGB the density rises to a peak between 200 and 300 MHz, far outside the band of the "
     "biquad, whose cause was not analysed."),
    ("offset.png", plot_trim, "the command logs of the trim samples",
     "Offset of the 30 fixed-seed mismatch samples at tt, ss_hot and ff_cold. The upper panel gives the "
     "untrimmed offset at code 16 at each trim point and mid-rail, the lower panel the trimmed offset of "
     "largest magnitude over input CM, supply and temperature. The dashed lines are the 1.5 mV limit."),
)


# ------------------------------------------------------------------------------
# Datasheet section
# ------------------------------------------------------------------------------

def section(drawn, missing, run_label, image_folder, record=None):
    lines = ["The curves below were drawn by ``python3 -m garnet.plots`` from the run folder",
             f"of ``signoff run {CONFIG}`` ({run_label}). Every bench simulated the extracted",
             f"{', '.join(drawn_cells(CONFIG)) or 'no'} cell with the other blocks as schematics.", ""]
    for name, plot, source, caption in FIGURES:
        if name in drawn:
            extra = ""
            if name == "hd3.png" and record:
                extra = (" The grey line is the Verilog-A model at tt in 50 mV steps, from the model HD3 "
                         f"record, made by ``{model_record(record)[1]}``.")
            lines += [f".. figure:: {image_folder}/{name}", "   :width: 90%", "",
                      f"   {caption} Run: ``signoff run {CONFIG}``, {run_label}.{extra}", ""]
        elif name in missing:
            lines += [f"The curve {name} is not drawn, because the run holds no readable copy of "
                      f"{source}.", ""]
    return "\n".join(lines).rstrip() + "\n"


def replace_section(document, text):
    document = replace_marked(document, BEGIN, END, f"\n\n{text}\n")
    if document is None:
        raise PlotError("the datasheet has no typical curves markers")
    return document


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m garnet.plots")
    parser.add_argument("--run", required=True, help="commit or run label of the sign-off run")
    parser.add_argument("spec", help="spec folder of a signoff run of the whole OTA")
    parser.add_argument("images", help="folder of the PNG files")
    parser.add_argument("datasheet")
    parser.add_argument("--model-record", help="model HD3 record over input CM, drawn on the HD3 curve")
    options = parser.parse_args(arguments)
    if not options.run.strip():
        raise PlotError("the run label is empty")
    if not Path(options.spec, "values.csv").is_file():
        raise PlotError(f"{options.spec} is no spec folder of a signoff run")
    sheet = Path(options.datasheet)
    if not sheet.is_file():
        raise PlotError(f"{sheet} not found")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    images = Path(options.images)
    images.mkdir(parents=True, exist_ok=True)
    drawn, missing = [], {}
    for name, plot, source, caption in FIGURES:
        try:
            plot(plt, options, images / name)
            drawn.append(name)
        except PlotError as problem:
            missing[name] = str(problem)
            (images / name).unlink(missing_ok=True)
        finally:
            plt.close("all")

    folder = Path(images.resolve()).relative_to(sheet.resolve().parent).as_posix()
    sheet.write_text(replace_section(sheet.read_text(), section(drawn, missing, options.run, folder, options.model_record)))
    for name, problem in missing.items():
        print(f"plots: {name} not drawn: {problem}", file=sys.stderr)
    if missing:
        raise PlotError(f"{len(missing)} of {len(FIGURES)} curves are not drawn")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
