# ------------------------------------------------------------------------------
# model_fit.py    Verilog-A model parameters from block benches
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from garnet.rawfile import RawFileError, read_raw
from garnet.spectrum import SpectrumError, worst


class ModelFitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Block bench set-up
# ------------------------------------------------------------------------------
# The decks in benches/model.py and the readers below share these values.

CORE_CMS         = {"low": 0.9, "mid": 1.65, "high": 2.4}
CORE_SWEEP       = 0.04      # V, each input moves by this much, so vid spans twice it
CORE_STEP        = 0.0005    # V
CUBIC_SPAN       = 0.03      # V of vid about the zero-current point
CUBIC_DEGREE     = 7

LOAD_RESISTANCE  = 20e3      # each output, to the load return
LOAD_CAPACITANCE = 2e-12
AC_FIT_BAND      = (1e3, 100e6)
PRIOR_WEIGHT     = 1e-3

OUTPUT_SWEEP     = 1.3       # V differential, each direction from zero
OUTPUT_STEP      = 0.02
OUTPUT_SPAN      = 1.0       # V differential output that the hd3 bench swings

# differential signal of the step run as (time, level) corners of a PWL
EDGE             = 5e-9
STEP_LEVEL       = 1.0       # V differential, the slew steps
OVERDRIVE_LEVEL  = 6.0       # V differential, drives both outputs into the rails
STEP_TIMES       = {"rise": 0.2e-6, "fall": 0.7e-6, "back": 1.2e-6,
                    "clip_high": 1.5e-6, "clip_low": 2.0e-6, "end": 2.5e-6}
PLATEAU          = 0.2e-6    # s at the end of each overdriven level that is averaged


def step_source():
    """PWL points of the step run's differential signal."""
    times = STEP_TIMES
    points = [(0, 0), (times["rise"], 0), (times["rise"] + EDGE, STEP_LEVEL),
              (times["fall"], STEP_LEVEL), (times["fall"] + EDGE, -STEP_LEVEL),
              (times["back"], -STEP_LEVEL), (times["back"] + EDGE, 0),
              (times["clip_high"], 0), (times["clip_high"] + EDGE, OVERDRIVE_LEVEL),
              (times["clip_low"], OVERDRIVE_LEVEL), (times["clip_low"] + EDGE, -OVERDRIVE_LEVEL),
              (times["end"], -OVERDRIVE_LEVEL)]
    return points


# ------------------------------------------------------------------------------
# Raw files of the block benches
# ------------------------------------------------------------------------------

BLOCK_FILES = {"core_low": "core_0p9.raw", "core_mid": "core_1p65.raw", "core_high": "core_2p4.raw",
               "core_cm": "core_cm.raw", "loop_ac": "loop_ac.raw", "output_up": "output_up.raw",
               "output_down": "output_down.raw", "step": "step.raw"}


def one_plot(path, kind):
    try:
        plots = [plot for plot in read_raw(path) if plot.plotname.lower().startswith(kind)]
    except RawFileError as problem:
        raise ModelFitError(str(problem)) from None
    if len(plots) != 1:
        raise ModelFitError(f"{path}: expected one {kind} plot, found {len(plots)}")
    return plots[0]


def vector(plot, name, path):
    try:
        values = plot.get(name)
    except RawFileError as problem:
        raise ModelFitError(f"{path}: {problem}") from None
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ModelFitError(f"{path}: {name} is too short or holds a value that is not finite")
    return values


def read_blocks(folder):
    """Vectors of every block bench, by block name. A missing or garbled file raises."""
    folder = Path(folder)
    blocks = {}
    for name, file in BLOCK_FILES.items():
        path = folder / file
        if not path.is_file():
            raise ModelFitError(f"{path}: block bench result not found")
        if name.startswith("core_") and name != "core_cm":
            plot = one_plot(path, "dc")
            blocks[name] = {"vid": vector(plot, "v(inp)", path).real - vector(plot, "v(inn)", path).real,
                            "current": core_current(plot, path)}
        elif name == "core_cm":
            plot = one_plot(path, "dc")
            blocks[name] = {"vicm": vector(plot, "v(cm)", path).real,
                            "vid": vector(plot, "v(inp)", path).real - vector(plot, "v(inn)", path).real,
                            "current": core_current(plot, path)}
        elif name == "loop_ac":
            plot = one_plot(path, "ac")
            blocks[name] = {"frequency": vector(plot, "frequency", path).real,
                            "gain": ((vector(plot, "v(outp)", path) - vector(plot, "v(outn)", path))
                                     / (vector(plot, "v(inp)", path) - vector(plot, "v(inn)", path)))}
        elif name.startswith("output_"):
            plot = one_plot(path, "dc")
            gates_p = (vector(plot, "v(xdut.gpp)", path) + vector(plot, "v(xdut.gnp)", path)) / 2
            gates_n = (vector(plot, "v(xdut.gpn)", path) + vector(plot, "v(xdut.gnn)", path)) / 2
            blocks[name] = {"vx": (gates_p - gates_n).real,
                            "vout": (vector(plot, "v(outp)", path) - vector(plot, "v(outn)", path)).real,
                            "vid": (vector(plot, "v(inp)", path) - vector(plot, "v(inn)", path)).real}
        else:
            plot = one_plot(path, "transient")
            blocks[name] = {"time": vector(plot, "time", path).real,
                            "outp": vector(plot, "v(outp)", path).real,
                            "outn": vector(plot, "v(outn)", path).real,
                            "vdd": vector(plot, "v(vdd)", path).real}
    return blocks


def core_current(plot, path):
    """Differential output current of the input core into its folded nodes, positive for a rise of INP."""
    top = vector(plot, "i(vap)", path).real - vector(plot, "i(van)", path).real
    bottom = vector(plot, "i(vbp)", path).real - vector(plot, "i(vbn)", path).real
    return -(top + bottom)


# ------------------------------------------------------------------------------
# Input stage
# ------------------------------------------------------------------------------

def cubic_terms(x, y, span, degree=CUBIC_DEGREE):
    """Slope and relative cubic (1/V^2) of y(x) about its zero crossing, from a polynomial over +-span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ModelFitError("sweep repeats a point")
    crossings = np.nonzero(np.diff(np.sign(y)) != 0)[0]
    if len(crossings) != 1:
        raise ModelFitError(f"transfer crosses zero {len(crossings)} times, not once")
    index = crossings[0]
    zero = x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index])
    inside = np.abs(x - zero) <= span
    if inside.sum() < 2 * degree or x[inside].min() > zero - 0.9 * span or x[inside].max() < zero + 0.9 * span:
        raise ModelFitError(f"sweep does not cover +-{span:g} about the zero at {zero:.4g}")
    scale = span
    coefficients = np.polynomial.polynomial.polyfit((x[inside] - zero) / scale, y[inside], degree)
    slope = coefficients[1] / scale
    cubic = coefficients[3] / scale ** 3
    if slope == 0:
        raise ModelFitError("transfer has no slope at its zero")
    return zero, slope, cubic / slope


def input_stage(blocks):
    """gm and relative cubic at each core common mode."""
    found = {}
    for label in CORE_CMS:
        core = blocks[f"core_{label}"]
        zero, slope, cubic = cubic_terms(core["vid"], core["current"], CUBIC_SPAN)
        if slope <= 0:
            raise ModelFitError(f"input core at {CORE_CMS[label]} V has gm {slope:.3g} S, not positive")
        found[label] = {"gm": slope, "a3": cubic, "zero": zero}
    return found


def gm_table(block):
    """gm over input CM from the two-point sweep (vid of two signs at every CM)."""
    vicm = np.asarray(block["vicm"], dtype=float)
    vid = np.asarray(block["vid"], dtype=float)
    current = np.asarray(block["current"], dtype=float)
    if len(vicm) % 2:
        raise ModelFitError("gm sweep does not pair its points")
    half = len(vicm) // 2
    low, high = slice(0, half), slice(half, None)
    if np.max(np.abs(vicm[low] - vicm[high])) > 1e-6:
        raise ModelFitError("gm sweep pairs do not share their common mode")
    gm = (current[high] - current[low]) / (vid[high] - vid[low])
    return vicm[low], gm


def table3(v, points, values):
    """The model's quadratic through three table points."""
    (v0, v1, v2), (y0, y1, y2) = points, values
    return (y0 * (v - v1) * (v - v2) / ((v0 - v1) * (v0 - v2))
            + y1 * (v - v0) * (v - v2) / ((v1 - v0) * (v1 - v2))
            + y2 * (v - v0) * (v - v1) / ((v2 - v0) * (v2 - v1)))


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def miller_gain(frequency, gm1, r1, c1, cc, rz, gm2, ro, load_resistance=LOAD_RESISTANCE,
                load_capacitance=LOAD_CAPACITANCE, co=0.0):
    """Differential open-loop gain of the model into its load, from the nodal equations of one side."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    one = np.ones_like(s)
    output = 1 / ro + 1 / load_resistance + s * (co + load_capacitance)
    # unknowns x, z, out of one side for vid = 1
    matrix = np.array([[1 / r1 + s * (c1 + cc), -s * cc, 0 * one],
                       [-s * cc, s * cc + one / rz, -one / rz],
                       [gm2 * one, -one / rz, one / rz + output]])
    matrix = np.moveaxis(matrix, -1, 0)
    drive = np.zeros((len(s), 3), dtype=complex)
    drive[:, 0] = -gm1 / 2
    solution = np.linalg.solve(matrix, drive[..., None])[..., 0]
    return 2 * solution[:, 2]


def output_resistance(gm2, gain, load_resistance=LOAD_RESISTANCE):
    """ro that makes gm2 (ro || load) equal the output stage's DC gain."""
    conductance = gm2 / gain - 1 / load_resistance
    if conductance <= 0:
        raise ModelFitError(f"output stage gain {gain:.4g} needs more than gm2 {gm2:.4g} S into "
                            f"{load_resistance:g} Ohm can give")
    return 1 / conductance


def unity_frequency(frequency, gain):
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) == 0:
        raise ModelFitError("loop gain never falls through 0 dB")
    index = below[0]
    ratio = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
    return math.exp(math.log(frequency[index]) + ratio * math.log(frequency[index + 1] / frequency[index]))


def levenberg_marquardt(residual, start, iterations=300):
    x = np.array(start, dtype=float)
    error = residual(x)
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(x)))
        for index in range(len(x)):
            moved = x.copy()
            moved[index] += 1e-6
            jacobian[:, index] = (residual(moved) - error) / 1e-6
        gradient = jacobian.T @ error
        curvature = jacobian.T @ jacobian
        while True:
            step = np.linalg.solve(curvature + damping * np.diag(np.diag(curvature) + 1e-12), -gradient)
            trial = x + step
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error
            if np.isfinite(trial_cost) and trial_cost < cost:
                break
            damping *= 4
            if damping > 1e12:
                return x, cost
        improvement = cost - trial_cost
        x, error, cost = trial, trial_error, trial_cost
        damping = max(damping / 3, 1e-9)
        if improvement < 1e-12 * cost:
            break
    return x, cost


def loop_fit(frequency, gain, gm1, output_gain):
    """r1, c1, cc, rz, gm2 and ro that match the measured loop gain, with gm2 (ro || load) fixed."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    unity = unity_frequency(frequency, gain)
    band = (frequency >= AC_FIT_BAND[0]) & (frequency <= AC_FIT_BAND[1])
    if band.sum() < 10:
        raise ModelFitError("loop gain holds too few points in the fit band")
    frequency, gain = frequency[band], gain[band]
    if np.real(gain[0]) <= 0:
        raise ModelFitError(f"loop gain at {frequency[0]:g} Hz is {gain[0]:.4g}, not positive")

    dc_gain = abs(gain[0])
    cc = gm1 / (2 * np.pi * unity)
    gm2 = 2 * np.pi * 3 * unity * LOAD_CAPACITANCE
    start = np.log([dc_gain / (gm1 * output_gain), 0.1 * cc, cc, 1.5 / gm2, gm2])

    def parts(x):
        r1, c1, cc, rz, gm2 = np.exp(x)
        return r1, c1, cc, rz, gm2, output_resistance(gm2, output_gain)

    # c1, rz and gm2 act only near the top of the band, so a weak pull towards
    # the start values keeps them from running away where the data say little.
    def residual(x):
        try:
            with np.errstate(all="ignore"):
                model = miller_gain(frequency, gm1, *parts(x))
        except (ModelFitError, np.linalg.LinAlgError):
            model = np.full(len(frequency), np.nan)
        if not np.all(np.isfinite(model)) or np.any(model == 0):
            return np.full(2 * len(frequency) + len(x), 1e3)
        ratio = np.log(model / gain)
        return np.concatenate([ratio.real, np.angle(model / gain), PRIOR_WEIGHT * (x - start)])

    x, cost = levenberg_marquardt(residual, start)
    r1, c1, cc, rz, gm2, ro = parts(x)
    fitted = miller_gain(frequency, gm1, r1, c1, cc, rz, gm2, ro)
    ratio = fitted / gain
    return ({"r1": r1, "c1": c1, "cc": cc, "rz": rz, "gm2": gm2, "ro": ro},
            {"unity_mhz": unity / 1e6, "dc_gain_db": 20 * math.log10(dc_gain),
             "loop_error_db": float(np.max(np.abs(20 * np.log10(np.abs(ratio))))),
             "loop_error_deg": float(np.max(np.abs(np.degrees(np.angle(ratio)))))})


# ------------------------------------------------------------------------------
# Output stage, slew, clipping, offset
# ------------------------------------------------------------------------------

def output_stage(up, down):
    """DC gain and relative cubic (1/V^2 of vx) of the output stage over the hd3 swing."""
    vx = np.concatenate([down["vx"][::-1], up["vx"][1:]])
    vout = np.concatenate([down["vout"][::-1], up["vout"][1:]])
    if np.any(np.diff(vx) >= 0) and np.any(np.diff(vx) <= 0):
        raise ModelFitError("output stage transfer is not monotonic in its gate voltage")
    inside = np.abs(vout) <= OUTPUT_SPAN + 1e-9
    if vout.max() < OUTPUT_SPAN * 0.99 or vout.min() > -OUTPUT_SPAN * 0.99 or inside.sum() < 8:
        raise ModelFitError(f"output sweep does not reach +-{OUTPUT_SPAN:g} V")
    # least squares over the swing, even terms included so that they do not leak into the cubic
    coefficients = np.polynomial.polynomial.polyfit(vx[inside], vout[inside], 3)
    gain = -coefficients[1]
    if gain <= 0:
        raise ModelFitError(f"output stage gain is {gain:.4g}, it must invert")
    return gain, coefficients[3] / coefficients[1]


def offset(up):
    """Input-referred offset from the unity-feedback solve at zero signal."""
    return float(up["vid"][0])


def slew_rate(step):
    """20 to 80 % differential slew rate of the two step edges, the slower one."""
    time, vout = step["time"], step["outp"] - step["outn"]
    rates = []
    for start, stop, level_from, level_to in (("rise", "fall", 0, STEP_LEVEL),
                                              ("fall", "back", STEP_LEVEL, -STEP_LEVEL)):
        inside = (time >= STEP_TIMES[start]) & (time < STEP_TIMES[stop])
        t, v = time[inside], vout[inside]
        if len(t) < 10:
            raise ModelFitError(f"step run holds too few points after the {start} step")
        swing = level_to - level_from
        fraction = (v - level_from) / swing
        if fraction.max() < 0.8:
            raise ModelFitError(f"output does not reach 80 % of the {start} step")
        first, last = (crossing(t, fraction, level) for level in (0.2, 0.8))
        if last <= first:
            raise ModelFitError(f"the {start} step reaches 80 % before 20 %")
        rates.append(0.6 * abs(swing) / (last - first))
    return min(rates)


def crossing(time, values, level):
    """First time at which values reach level, between samples by linear interpolation."""
    index = int(np.argmax(values >= level))
    if index == 0:
        return time[0]
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def clip_levels(step):
    """Headroom of the overdriven outputs to each rail, the worse side of each."""
    time, vdd = step["time"], step["vdd"]

    def plateau(stop):
        inside = (time >= STEP_TIMES[stop] - PLATEAU) & (time < STEP_TIMES[stop])
        if inside.sum() < 3:
            raise ModelFitError(f"step run holds too few points before {stop}")
        return inside

    high, low = plateau("clip_low"), plateau("end")
    top = min(np.mean(step["outp"][high]), np.mean(step["outn"][low]))
    bottom = max(np.mean(step["outn"][high]), np.mean(step["outp"][low]))
    supply = np.mean(vdd[high])
    if not (0 < bottom < top < supply):
        raise ModelFitError(f"clip levels {bottom:.3f} and {top:.3f} V do not sit between the rails")
    return supply - top, bottom


# ------------------------------------------------------------------------------
# Whole fit
# ------------------------------------------------------------------------------

def fit(blocks):
    """Model parameters and the figures they came from."""
    stage = input_stage(blocks)
    gain, a3_out = output_stage(blocks["output_up"], blocks["output_down"])
    loop, check = loop_fit(blocks["loop_ac"]["frequency"], blocks["loop_ac"]["gain"],
                           stage["mid"]["gm"], gain)
    rate = slew_rate(blocks["step"])
    clip_high, clip_low = clip_levels(blocks["step"])

    parameters = {"vicm_low": CORE_CMS["low"], "vicm_mid": CORE_CMS["mid"], "vicm_high": CORE_CMS["high"]}
    for label in CORE_CMS:
        parameters[f"gm_{label}"] = stage[label]["gm"]
    for label in CORE_CMS:
        parameters[f"a3_{label}"] = stage[label]["a3"]
    parameters["islew"] = rate * loop["cc"]
    parameters["vos"] = offset(blocks["output_up"])
    parameters.update(loop)
    parameters["a3_out"] = a3_out
    parameters["clip_high"] = clip_high
    parameters["clip_low"] = clip_low

    vicm, gm = gm_table(blocks["core_cm"])
    inside = (vicm >= CORE_CMS["low"] - 1e-9) & (vicm <= CORE_CMS["high"] + 1e-9)
    quadratic = table3(vicm[inside], list(CORE_CMS.values()), [stage[label]["gm"] for label in CORE_CMS])
    figures = dict(check)
    figures["output_gain"] = gain
    figures["slew_v_per_us"] = rate / 1e6
    figures["gm_table_error_pct"] = float(np.max(np.abs(quadratic / gm[inside] - 1)) * 100)
    return parameters, figures, (vicm, gm)


def fit_folder(folder):
    return fit(read_blocks(folder))


def model_card(parameters, name="garnet_rail_model"):
    lines = [f".model {name} garnet_rail"]
    lines += [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def worst_error(model, transistors):
    """(label, |model - transistors|) of the common mode where the two differ most."""
    if set(model) != set(transistors):
        raise ModelFitError(f"model figures at {sorted(model)} and transistor figures at {sorted(transistors)} "
                            "do not cover the same common modes")
    try:
        return worst({label: abs(model[label] - transistors[label]) for label in model})
    except (SpectrumError, TypeError) as problem:
        raise ModelFitError(str(problem)) from None
