#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_records.py    long model records: HD3 over CM, biquad IM3 over level
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import hd3_post                                                        # noqa: E402
import model                                                           # noqa: E402
from garnet.benchlog import BenchLogError, figures                     # noqa: E402
from garnet.ngspice import NgspiceError                                # noqa: E402
from garnet.rawfile import RawFileError                                # noqa: E402
from garnet.spectrum import SpectrumError, two_tone                    # noqa: E402


class RecordError(Exception):
    pass


# input CM of the biquad, in 50 mV steps
CM_LOW, CM_HIGH, CM_STEP = 0.9, 2.4, 0.05

# differential output peak of both tones together, 2 Vpp is 1.0
LEVELS = (0.25, 0.35, 0.5, 0.71, 1.0, 1.19, 1.41, 1.68, 2.0)

PARAMETER = re.compile(r"^\+\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


# ------------------------------------------------------------------------------
# Inputs from a model bench run
# ------------------------------------------------------------------------------

def parameters_of(folder):
    """Fitted parameters that a model bench run left in its folder."""
    path = Path(folder) / "model_parameters.spice"
    if not path.is_file():
        raise RecordError(f"{path} not found: run the model bench first")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].lower().startswith(".model"):
        raise RecordError(f"{path} holds no model card")
    found = {}
    for line in lines[1:]:
        match = PARAMETER.match(line.strip())
        if not match:
            raise RecordError(f"{path}: unreadable line '{line}'")
        found[match.group(1)] = float(match.group(2))
    if not found:
        raise RecordError(f"{path} holds no parameter")
    return found


def header_of(folder):
    path = Path(folder).resolve() / "header.spice"
    if not path.is_file():
        raise RecordError(f"{path} not found: run the model bench first")
    return path


def bench_figures(folder):
    """Figures that the model bench printed in its run."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise RecordError(f"{path} not found")
    try:
        found = figures(path.read_text(errors="replace"))
    except BenchLogError as problem:
        raise RecordError(f"{path}: {problem}") from None
    if "hd3_error_db" not in found:
        raise RecordError(f"{path} holds no hd3_error_db, so the model bench did not finish")
    return found


# ------------------------------------------------------------------------------
# HD3 over input CM
# ------------------------------------------------------------------------------

def common_modes():
    steps = round((CM_HIGH - CM_LOW) / CM_STEP)
    return [round(CM_LOW + index * CM_STEP, 6) for index in range(steps + 1)]


def label_of(common_mode):
    return f"{common_mode:.2f}".replace(".", "p")


def hd3_deck(header, parameters, levels):
    """The hd3 fixture on the model, its own three runs replaced by one a level."""
    fixture = model.HD3_FIXTURE.read_text()
    start, end = fixture.lower().find(".control"), fixture.lower().find(".endc")
    if start < 0 or end < start:
        raise RecordError(f"{model.HD3_FIXTURE} holds no control block")
    runs = []
    for common_mode in levels:
        source = 2 * common_mode - model.VOCM
        runs += [f"alter vscm dc = {source:.6g}", "tran 1n 7u 0 1n uic",
                 f"write hd3_{label_of(common_mode)}.raw v(outp) v(outn)", "destroy all"]
    control = ".control\nsave outp outn\n" + "\n".join(runs) + "\n.endc\n"
    return ("garnet_rail model: closed-loop HD3 over input CM\n" + model.model_parts(header, parameters)
            + fixture[:start] + control + model.load_model() + ".end\n")


def hd3_record(folder, work):
    header, parameters = header_of(folder), parameters_of(folder)
    figures = bench_figures(folder)
    levels = common_modes()
    model.run(hd3_deck(header, parameters, levels), work, "hd3_sweep")
    rows, void = [], []
    for common_mode in levels:
        label = label_of(common_mode)
        try:
            found = hd3_post.analyse(work, {label: f"hd3_{label}.raw"})[label]
            rows.append((common_mode, found.hd3_dbc, found.fundamental))
        except (RawFileError, SpectrumError, hd3_post.PostError) as problem:
            void.append(f"VOID input CM {common_mode:.2f} V: {problem}")
    title = ["Closed-loop HD3 of the Verilog-A model over input CM, inverting unity gain,",
             "1 MHz, 2 Vpp differential, the hd3 bench fixture, tt, parameters fitted",
             "from the block benches of one model bench run."]
    lines = ["input CM (V)   HD3 (dBc)   fundamental (V)"]
    lines += [f"{common_mode:12.2f}   {hd3:9.2f}   {fundamental:15.4f}" for common_mode, hd3, fundamental in rows]
    lines += void
    if rows:
        worst = max(rows, key=lambda row: row[1])
        lines += ["", f"worst {worst[1]:.2f} dBc at input CM {worst[0]:.2f} V"]
    lines += ["", "The model bench run that gave the parameters read, on the extracted transistors:"]
    lines += [f"  {name} = {figures[name]:.3f}" for name in sorted(figures) if name.startswith(("extracted_hd3", "model_hd3_"))
              and name.endswith("_dbc") and "cubic" not in name and "linear" not in name]
    lines += [f"  hd3_error_db = {figures['hd3_error_db']:.3f}",
              "The input gm and cubic of the model are a quadratic through 0.9, 1.65 and",
              "2.4 V, so between those points the curve interpolates the block benches",
              "and does not follow the takeover humps of the transistors."]
    return title, lines, void


# ------------------------------------------------------------------------------
# Biquad IM3 over tone level
# ------------------------------------------------------------------------------

def im3_record(folder, work):
    header, parameters = header_of(folder), parameters_of(folder)
    rows, void = [], []
    for level in LEVELS:
        name = f"biquad_{label_of(level)}"
        try:
            model.run(model.biquad_deck(header, parameters, output_peak=level), Path(work) / name, name)
            found = two_tone(*model.biquad_output(Path(work) / name / "biquad.raw"), model.TONES,
                             model.TONE_SPACING, model.BIQUAD_SETTLE, model.BIQUAD_POINTS,
                             model.LEAKAGE_LIMIT_DBC)
            rows.append((level, found.tones[0], found.tones[1], found.im3_dbc))
        except (NgspiceError, RawFileError, SpectrumError, model.BenchError) as problem:
            void.append(f"VOID output peak {level:g} V: {problem}")
    title = ["Two-tone IM3 of the 1 MHz Tow-Thomas biquad on the Verilog-A model over",
             f"tone level, tones at {model.TONES[0] / 1e6:g} and {model.TONES[1] / 1e6:g} MHz, tt, "
             "parameters fitted from the",
             "block benches of one model bench run. The level is the differential",
             "output peak of both tones together that the sources aim at (1.0 V is",
             "2 Vpp)."]
    lines = ["aimed peak (V)   tone low (V)   tone high (V)   IM3 (dBc)"]
    lines += [f"{level:14.2f}   {low:12.4f}   {high:13.4f}   {im3:9.2f}" for level, low, high, im3 in rows]
    lines += void
    return title, lines, void


# ------------------------------------------------------------------------------
# Model figures under a planted fault
# ------------------------------------------------------------------------------
FAULT_FIGURES = ("block_unity_mhz", "block_dc_gain_db", "block_output_gain", "block_slew_v_per_us",
                 "extracted_hd3_0p9_dbc", "extracted_hd3_1p65_dbc", "extracted_hd3_2p4_dbc",
                 "model_hd3_0p9_dbc", "model_hd3_1p65_dbc", "model_hd3_2p4_dbc",
                 "model_output_cubic_hd3_1p65_dbc", "hd3_error_db", "im3_dbc")


def fault_record(clean, faulty):
    """Model bench figures of the design and of a patched copy, side by side."""
    before, after = bench_figures(clean), bench_figures(faulty)
    title = ["Model bench figures at tt of the design and of a copy with a planted",
             "fault, each from its own model bench run. The model is fitted from each",
             "copy's own block benches."]
    lines = ["figure                                   design      fault"]
    for name in FAULT_FIGURES:
        if name not in before or name not in after:
            raise RecordError(f"{name} is missing from a model bench run")
        lines.append(f"{name:36s} {before[name]:10.3f} {after[name]:10.3f}")
    return title, lines, []


def main(arguments):
    if len(arguments) == 5 and arguments[0] == "fault":
        kind, clean, faulty, command, path = arguments
        try:
            title, lines, void = fault_record(clean, faulty)
        except RecordError as problem:
            print(f"model_records: {problem}", file=sys.stderr)
            return 1
        Path(path).write_text("\n".join(title + ["", f"$ {command}", ""] + lines) + "\n")
        print(f"model fault record written to {path}")
        return 0
    if len(arguments) != 4 or arguments[0] not in ("hd3", "im3"):
        print("usage: model_records.py hd3|im3 MODEL_RUN_FOLDER COMMAND RECORD\n"
              "       model_records.py fault MODEL_RUN_FOLDER FAULT_RUN_FOLDER COMMAND RECORD", file=sys.stderr)
        return 2
    kind, folder, command, path = arguments
    work = Path(folder).parent / f"record_{kind}"
    try:
        title, lines, void = (hd3_record if kind == "hd3" else im3_record)(folder, work)
    except (RecordError, NgspiceError, model.BenchError) as problem:
        print(f"model_records: {problem}", file=sys.stderr)
        return 1
    Path(path).write_text("\n".join(title + ["", f"$ {command}", ""] + lines) + "\n")
    print(f"model {kind} record written to {path}" + (f", {len(void)} void" if void else ""))
    return 1 if void else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
