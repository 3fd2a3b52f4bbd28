# ------------------------------------------------------------------------------
# offset_record.py    offset record of a many-sample trim run
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

from garnet.benchlog import BenchLogError, figures


class RecordError(Exception):
    pass


# figure of the trim bench and the input CM it is read at
UNTRIMMED = {"untrimmed_p_mv": 0.5, "untrimmed_mv": 1.65, "untrimmed_n_mv": 2.8}
TRIMMED = "offset_mv"
RESIDUAL = "residual_mid_mv"  # trimmed offset at 1.65 V input CM, 25 C, 3.3 V
TRIMMED_LIMIT = 1.5        # mV, the specification's bound after trim
BIN = 0.5                  # mV, histogram bin


def sample_number(folder):
    match = re.search(r"_sample_(\d+)$", folder.name)
    return int(match.group(1)) if match else None


def read_samples(folder):
    """Figures of each sample folder, and the samples that left no complete set."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"{folder} not found")
    samples, void = {}, {}
    for sample in sorted(path for path in folder.iterdir() if sample_number(path) is not None):
        log = sample / "command.log"
        key = f"{sample.name}"
        if not log.is_file():
            void[key] = "no command.log"
            continue
        try:
            found = figures(log.read_text(errors="replace"))
        except BenchLogError as problem:
            void[key] = str(problem)
            continue
        missing = [name for name in (*UNTRIMMED, TRIMMED, RESIDUAL) if name not in found]
        if missing:
            void[key] = "no " + ", ".join(missing)
            continue
        samples[key] = found
    if not samples and not void:
        raise RecordError(f"{folder} holds no sample folders")
    return samples, void


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return mean, sigma


def histogram(values, width=BIN):
    """Text histogram, one line a bin of width mV, a # a sample."""
    low = math.floor(min(values) / width)
    high = math.floor(max(values) / width)
    lines = []
    for index in range(low, high + 1):
        count = sum(1 for value in values if math.floor(value / width) == index)
        lines.append(f"{index * width:+6.2f} to {(index + 1) * width:+6.2f} mV  {count:4d}  {'#' * count}".rstrip())
    return lines


def record(samples, void, command):
    lines = ["Untrimmed and trimmed input offset over mismatch samples, one trim each",
             "at 25 C and 3.3 V, extracted input_core, other blocks schematic.", "",
             f"$ {command}", "",
             f"samples read: {len(samples)}, void: {len(void)}"]
    for name, reason in void.items():
        lines.append(f"VOID {name}: {reason}")
    if not samples:
        return lines
    lines += ["", "input CM   mean (mV)   sigma (mV)   lowest (mV)   highest (mV)   figure"]
    for name, common_mode in UNTRIMMED.items():
        values = [found[name] for found in samples.values()]
        mean, sigma = statistics(values)
        lines.append(f"{common_mode:6.2f} V   {mean:+9.3f}   {sigma:10.3f}   {min(values):+11.3f}   "
                     f"{max(values):+12.3f}   {name}")
    residual = [found[RESIDUAL] for found in samples.values()]
    mean, sigma = statistics(residual)
    lines.append(f"  1.65 V   {mean:+9.3f}   {sigma:10.3f}   {min(residual):+11.3f}   "
                 f"{max(residual):+12.3f}   {RESIDUAL} (after trim, 25 C, 3.3 V)")
    lines += ["", "Untrimmed offset at 1.65 V input CM:"]
    lines += histogram([found["untrimmed_mv"] for found in samples.values()])
    trimmed = {name: found[TRIMMED] for name, found in samples.items()}
    outside = {name: value for name, value in trimmed.items() if abs(value) > TRIMMED_LIMIT}
    worst_name = max(trimmed, key=lambda name: abs(trimmed[name]))
    lines += ["", f"trimmed offset, worst over input CM, supply and temperature: {trimmed[worst_name]:.3f} mV "
                  f"({worst_name}); {len(outside)} of {len(trimmed)} samples beyond {TRIMMED_LIMIT} mV",
              f"misses, a void sample counted as one: {len(outside) + len(void)} of {len(trimmed) + len(void)}"]
    for name, value in sorted(outside.items()):
        lines.append(f"MISS {name}: trimmed offset {value:.3f} mV")
    return lines


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m garnet.offset_record TRIM_RUN_FOLDER COMMAND RECORD", file=sys.stderr)
        return 2
    folder, command, path = arguments
    try:
        samples, void = read_samples(folder)
    except RecordError as problem:
        print(f"offset_record: {problem}", file=sys.stderr)
        return 1
    Path(path).write_text("\n".join(record(samples, void, command)) + "\n")
    print(f"offset record written to {path}: {len(samples)} samples, {len(void)} void")
    return 1 if void else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
