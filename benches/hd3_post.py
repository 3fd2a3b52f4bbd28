#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hd3_post.py    HD3 figures from the hd3 raw files
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from garnet.rawfile import RawFileError, read_raw                       # noqa: E402
from garnet.spectrum import SpectrumError, measure, worst              # noqa: E402

FREQUENCY           = 1e6
SETTLE_CYCLES       = 5
CYCLES              = 2
AMPLITUDE           = 1.0       # differential peak, 2 Vpp
AMPLITUDE_TOLERANCE = 0.1
VOCM                = 1.65
SETTLED_BAND        = 10e-3   # V, output CM from VOCM, as in the start-up row
SETTLED_AMPLITUDE   = 1e-3    # fundamental change between the two analysed cycles

# input common mode and the raw file that the fixture writes for it
RUNS = {"0p9": "hd3_0p9.raw", "1p65": "hd3_1p65.raw", "2p4": "hd3_2p4.raw"}


class PostError(Exception):
    pass


def outputs(path):
    plots = [plot for plot in read_raw(path) if plot.plotname.lower().startswith("transient")]
    if len(plots) != 1:
        raise PostError(f"{path}: expected one transient plot, found {len(plots)}")
    plot = plots[0]
    return plot.get("time").real, plot.get("v(outp)").real, plot.get("v(outn)").real


def cycle_mean(time, values, cycle):
    start = cycle / FREQUENCY
    inside = (time >= start) & (time <= start + 1 / FREQUENCY)
    if inside.sum() < 2:
        raise PostError(f"no samples in cycle {cycle}")
    return np.trapezoid(values[inside], time[inside]) * FREQUENCY


def cycle_amplitude(time, values, cycle):
    """Fundamental amplitude over one cycle, by correlation with a sine and a cosine."""
    start = cycle / FREQUENCY
    inside = (time >= start) & (time <= start + 1 / FREQUENCY)
    if inside.sum() < 2:
        raise PostError(f"no samples in cycle {cycle}")
    phase = 2 * np.pi * FREQUENCY * time[inside]
    sine = np.trapezoid(values[inside] * np.sin(phase), time[inside]) * 2 * FREQUENCY
    cosine = np.trapezoid(values[inside] * np.cos(phase), time[inside]) * 2 * FREQUENCY
    return float(np.hypot(sine, cosine))


def analyse(folder, runs=RUNS):
    """Per common mode, the fundamental in V and HD3 in dBc."""
    results = {}
    for label, name in runs.items():
        time, outp, outn = outputs(Path(folder) / name)
        found = measure(time, outp - outn, FREQUENCY, SETTLE_CYCLES, CYCLES)
        common_mode = (outp + outn) / 2
        for cycle in range(SETTLE_CYCLES, SETTLE_CYCLES + CYCLES):
            error = cycle_mean(time, common_mode, cycle) - VOCM
            if abs(error) > SETTLED_BAND:
                raise PostError(f"{name}: output CM is {1e3 * error:.1f} mV from VOCM in cycle {cycle}, "
                                f"so the stage has not settled from its supply ramp")
        first, last = (cycle_amplitude(time, outp - outn, cycle)
                       for cycle in (SETTLE_CYCLES, SETTLE_CYCLES + CYCLES - 1))
        if abs(last - first) > SETTLED_AMPLITUDE * abs(first):
            raise PostError(f"{name}: the fundamental moves from {first:.5f} to {last:.5f} V between the "
                            f"analysed cycles, so the stage has not settled from its supply ramp")
        if abs(found.fundamental - AMPLITUDE) > AMPLITUDE_TOLERANCE * AMPLITUDE:
            raise PostError(
                f"{name}: fundamental is {found.fundamental:.4g} V, not {AMPLITUDE:g} V, "
                f"so the stage does not pass the signal")
        results[label] = found
    return results


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("hd3_post: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = analyse(folder)
        label, value = worst({label: found.hd3_dbc for label, found in results.items()})
    except (RawFileError, SpectrumError, PostError) as problem:
        print(f"hd3_post: {problem}", file=sys.stderr)
        return 1

    for name, found in results.items():
        print(f"fundamental_{name}_v = {found.fundamental:.6f}")
        print(f"leakage_{name}_dbc = {found.leakage_dbc:.2f}")
        print(f"hd3_{name}_dbc = {found.hd3_dbc:.3f}")
    print(f"worst HD3 at input CM {label.replace('p', '.')} V")
    print(f"hd3_dbc = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
