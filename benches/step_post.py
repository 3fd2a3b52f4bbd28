#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# step_post.py    step overshoot, measured and predicted from the loop gain
# ------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from garnet.rawfile import RawFileError, read_raw                       # noqa: E402

LEVELS        = ("1.0", "1.65", "3.0")
VOCM          = 1.65
CM_LIMIT      = 5e-3        # V, as in the ac bench
STEP          = 10e-3       # V, differential, injected in the feedback paths
STEP_TIME     = 5e-9
BEFORE        = (1e-9, 5e-9)
FINAL         = (45e-9, 60e-9)
FINAL_LIMIT   = 2e-3        # of the step, still moving over the final window
DENSE_POINTS  = 200000
TIME_POINTS   = 1201


class PostError(Exception):
    pass


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_gain(path):
    plots = [plot for plot in read_raw(path) if plot.plotname.lower().startswith("ac")]
    if len(plots) != 1:
        raise PostError(f"{path}: expected one ac plot, found {len(plots)}")
    plot = plots[0]
    frequency = plot.get("frequency").real
    loop = plot.get("loop")
    if not np.iscomplexobj(loop):
        raise PostError(f"{path}: the loop gain is not complex")
    if len(frequency) < 100 or np.any(np.diff(frequency) <= 0):
        raise PostError(f"{path}: the frequency axis is short or not rising")
    return frequency, loop


def crossover(frequency, loop):
    """Unity-gain frequency and phase margin, interpolated in log frequency."""
    magnitude = 20 * np.log10(np.abs(loop))
    if loop[0].real <= 0:
        raise PostError("the loop gain at the lowest frequency is not negative feedback")
    below = np.nonzero(magnitude < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise PostError("the loop gain does not cross 0 dB")
    index = below[0]
    span = np.log(frequency[[index - 1, index]])
    log_crossing = np.interp(0.0, magnitude[[index, index - 1]], span[::-1])
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return math.exp(log_crossing), 180.0 + float(np.interp(log_crossing, np.log(frequency), phase))


def predicted_step(frequency, loop, times):
    """Unit step of the closed loop T / (1 + T), from the real part of its response.

    For a causal, stable response H, the step is (2 / pi) times the integral
    over w of Re H(jw) sin(wt) / w. The real part is interpolated in log
    frequency onto a dense grid before the integral. Below the lowest
    frequency f0 the part left out is about 4 f0 t of the final value, 0.03 %
    at 1 kHz and 60 ns.
    """
    closed = loop / (1 + loop)
    omega = 2 * np.pi * frequency
    dense = np.logspace(np.log10(omega[0]), np.log10(omega[-1]), DENSE_POINTS)
    real = np.interp(np.log(dense), np.log(omega), closed.real)
    weight = real / dense
    return np.array([np.trapezoid(weight * np.sin(dense * time), dense) for time in times]) * 2 / np.pi, closed.real[0]


def overshoot_pct(times, values, start, final):
    """Peak beyond the final value, in percent of the step from start to final."""
    step = final - start
    if step == 0:
        raise PostError("the step does not move the output")
    return 100.0 * max(0.0, float(np.max((values - start) / step)) - 1.0)


def second_order_overshoot_pct(margin):
    """Overshoot of a two-pole unity loop with the given phase margin."""
    tangent = math.tan(math.radians(margin))
    # PM = atan(2 z / sqrt(sqrt(1 + 4 z^4) - 2 z^2)), solved for the damping z
    low, high = 1e-4, 5.0
    for _ in range(200):
        middle = (low + high) / 2
        root = math.sqrt(math.sqrt(1 + 4 * middle ** 4) - 2 * middle ** 2)
        if 2 * middle / root < tangent:
            low = middle
        else:
            high = middle
    damping = (low + high) / 2
    if damping >= 1:
        return 0.0
    return 100.0 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


# ------------------------------------------------------------------------------
# Step
# ------------------------------------------------------------------------------

def window_mean(times, values, window):
    inside = (times >= window[0]) & (times <= window[1])
    if inside.sum() < 2:
        raise PostError(f"no samples from {window[0]:g} to {window[1]:g} s")
    return float(np.trapezoid(values[inside], times[inside]) / (times[inside][-1] - times[inside][0]))


def measured_step(path, level):
    plots = [plot for plot in read_raw(path) if plot.plotname.lower().startswith("transient")]
    if len(plots) != 1:
        raise PostError(f"{path}: expected one transient plot, found {len(plots)}")
    plot = plots[0]
    times = plot.get("time").real
    if times[-1] < FINAL[1] * 0.999:
        raise PostError(f"{path}: the transient stops at {times[-1]:g} s")
    output = plot.get("v(outp)").real - plot.get("v(outn)").real
    cm_in = window_mean(times, plot.get("cm_in").real, BEFORE)
    cm_out = window_mean(times, plot.get("cm_out").real, BEFORE)
    if abs(cm_in - level) > CM_LIMIT:
        raise PostError(f"input CM {cm_in:.4f} V, target {level} V")
    if abs(cm_out - VOCM) > CM_LIMIT:
        raise PostError(f"output CM {cm_out:.4f} V at input CM {level} V, target {VOCM} V")
    start = window_mean(times, output, BEFORE)
    final = window_mean(times, output, FINAL)
    late = (times >= FINAL[0]) & (times <= FINAL[1])
    if np.ptp(output[late]) > FINAL_LIMIT * STEP:
        raise PostError(f"the output still moves at the end of the step at input CM {level} V")
    after = times >= STEP_TIME
    return overshoot_pct(times[after], output[after], start, final), (final - start) / -STEP


def analyse(folder):
    folder = Path(folder)
    results = {}
    for level in LEVELS:
        frequency, loop = loop_gain(folder / f"step_loop_{level}.raw")
        ugb, margin = crossover(frequency, loop)
        times = np.linspace(0, FINAL[1] - STEP_TIME, TIME_POINTS)
        predicted, final = predicted_step(frequency, loop, times)
        predicted_pct = overshoot_pct(times, predicted, 0.0, final)
        measured_pct, gain = measured_step(folder / f"step_tran_{level}.raw", float(level))
        results[level] = dict(ugb_mhz=ugb / 1e6, pm_deg=margin, measured_pct=measured_pct,
                              predicted_pct=predicted_pct, second_order_pct=second_order_overshoot_pct(margin),
                              gain=gain)
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = analyse(folder)
    except (PostError, RawFileError, OSError, KeyError) as problem:
        print(f"step_post: {problem}", file=sys.stderr)
        return 1
    print("input CM, UGB (MHz), phase margin (deg), step overshoot measured, predicted from the "
          "loop gain, two-pole relation (%)")
    for level, found in results.items():
        print(f"{level} {found['ugb_mhz']:.2f} {found['pm_deg']:.2f} {found['measured_pct']:.3f} "
              f"{found['predicted_pct']:.3f} {found['second_order_pct']:.3f}")
    print(f"overshoot_pct = {max(found['measured_pct'] for found in results.values()):.4f}")
    print(f"predicted_pct = {max(found['predicted_pct'] for found in results.values()):.4f}")
    print(f"overshoot_error_pct = "
          f"{max(abs(found['measured_pct'] - found['predicted_pct']) for found in results.values()):.4f}")
    print(f"step_pm_deg = {min(found['pm_deg'] for found in results.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
