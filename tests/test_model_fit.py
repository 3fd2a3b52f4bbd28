# ------------------------------------------------------------------------------
# test_model_fit.py    model fit from block benches
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from garnet import model_fit
from garnet.model_fit import (ModelFitError, cubic_terms, fit_folder, loop_fit, miller_gain,
                              output_stage, read_blocks, slew_rate, worst_error)

KNOWN = {"gm1": 1.8e-3, "r1": 4e6, "c1": 0.2e-12, "cc": 4e-12, "rz": 300.0, "gm2": 6e-3}
OUTPUT_GAIN = 50.0
CORE_A3 = {"low": -3.0, "mid": -12.0, "high": -5.5}
OUTPUT_A3 = -10.0
SLEW = 40e6           # V/s
CLIP = (0.15, 0.12)   # V from VDD and from VSS
OFFSET = -0.3e-3


def known_ro():
    return model_fit.output_resistance(KNOWN["gm2"], OUTPUT_GAIN)


# ------------------------------------------------------------------------------
# Synthetic block responses
# ------------------------------------------------------------------------------

def core_sweep(gm, a3, zero=0.0):
    vid = np.arange(-0.08, 0.08 + 1e-12, 0.001)
    x = vid - zero
    return vid, gm * (x + a3 * x ** 3) + 1e-3 * gm * x ** 5


def loop_response():
    frequency = np.logspace(3, 9, 121)
    parts = {key: KNOWN[key] for key in ("r1", "c1", "cc", "rz", "gm2")}
    return frequency, miller_gain(frequency, KNOWN["gm1"], ro=known_ro(), **parts)


def output_sweeps():
    vx = np.linspace(0, 0.03, 61)
    sweeps = {}
    for name, sign in (("output_up", -1), ("output_down", 1)):
        x = sign * vx
        sweeps[name] = {"vx": x, "vout": -OUTPUT_GAIN * (x + OUTPUT_A3 * x ** 3) + 0.5 * x ** 2,
                        "vid": OFFSET + 0 * x}
    return sweeps


def step_run():
    """Outputs that follow the step source at a fixed slew rate and stop at the clip levels."""
    time = np.arange(0, model_fit.STEP_TIMES["end"] + 1e-12, 1e-9)
    target = np.interp(time, *zip(*model_fit.step_source()))
    vdd = 3.3
    output = np.zeros_like(time)
    for index in range(1, len(time)):
        step = SLEW * (time[index] - time[index - 1])
        output[index] = output[index - 1] + np.clip(target[index] - output[index - 1], -step, step)
    outp = np.clip(1.65 + output / 2, CLIP[1], vdd - CLIP[0])
    outn = np.clip(1.65 - output / 2, CLIP[1], vdd - CLIP[0])
    return {"time": time, "outp": outp, "outn": outn, "vdd": np.full_like(time, vdd)}


def synthetic_blocks():
    blocks = {}
    for label, gm in (("low", 1.8e-3), ("mid", KNOWN["gm1"]), ("high", 2.2e-3)):
        vid, current = core_sweep(gm, CORE_A3[label], zero=OFFSET)
        blocks[f"core_{label}"] = {"vid": vid, "current": current}
    vicm = np.arange(0.5, 2.8 + 1e-9, 0.05)
    gm = 1.8e-3 + 0.4e-3 * np.exp(-((vicm - 2.4) / 0.5) ** 2)
    blocks["core_cm"] = {"vicm": np.concatenate([vicm, vicm]),
                         "vid": np.concatenate([-1e-3 + 0 * vicm, 1e-3 + 0 * vicm]),
                         "current": np.concatenate([-1e-3 * gm, 1e-3 * gm])}
    frequency, gain = loop_response()
    blocks["loop_ac"] = {"frequency": frequency, "gain": gain}
    blocks.update(output_sweeps())
    blocks["step"] = step_run()
    return blocks


# ------------------------------------------------------------------------------
# ASCII raw files of the block benches
# ------------------------------------------------------------------------------

def write_raw(path, plotname, columns, complex_values=False):
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: model fit case", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_values else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [columns[name][point] for name in names]
        if complex_values:
            text = [f"{value.real:.16e},{value.imag:.16e}" for value in np.asarray(values, dtype=complex)]
        else:
            text = [f"{value:.16e}" for value in values]
        lines.append(f" {point}\t{text[0]}")
        lines.extend(f"\t{value}" for value in text[1:])
    path.write_text("\n".join(lines) + "\n")


def core_columns(vid, current, vicm):
    # every current into the top folded node on the P side, the others zero
    zero = 0 * vid
    return {"v(v-sweep)": vid, "i(vap)": -current, "i(van)": zero, "i(vbp)": zero, "i(vbn)": zero,
            "v(inp)": vicm + vid / 2, "v(inn)": vicm - vid / 2, "v(cm)": vicm + zero}


def write_case(folder):
    blocks = synthetic_blocks()
    for label, file in (("low", "core_0p9.raw"), ("mid", "core_1p65.raw"), ("high", "core_2p4.raw")):
        core = blocks[f"core_{label}"]
        write_raw(folder / file, "DC transfer characteristic",
                  core_columns(core["vid"], core["current"], model_fit.CORE_CMS[label]))
    core = blocks["core_cm"]
    write_raw(folder / "core_cm.raw", "DC transfer characteristic",
              core_columns(core["vid"], core["current"], core["vicm"]))
    frequency, gain = blocks["loop_ac"]["frequency"], blocks["loop_ac"]["gain"]
    write_raw(folder / "loop_ac.raw", "AC Analysis",
              {"frequency": frequency + 0j, "v(inp)": 0.5 + 0 * gain, "v(inn)": -0.5 + 0 * gain,
               "v(outp)": gain / 2, "v(outn)": -gain / 2}, complex_values=True)
    for name in ("output_up", "output_down"):
        sweep = blocks[name]
        half = sweep["vx"] / 2
        write_raw(folder / f"{name}.raw", "DC transfer characteristic",
                  {"v(v-sweep)": sweep["vout"], "v(inp)": 1.65 + sweep["vid"] / 2, "v(inn)": 1.65 - sweep["vid"] / 2,
                   "v(outp)": 1.65 + sweep["vout"] / 2, "v(outn)": 1.65 - sweep["vout"] / 2,
                   "v(xdut.gpp)": 2.4 + half, "v(xdut.gnp)": 0.9 + half,
                   "v(xdut.gpn)": 2.4 - half, "v(xdut.gnn)": 0.9 - half})
    step = blocks["step"]
    write_raw(folder / "step.raw", "Transient Analysis",
              {"time": step["time"], "v(outp)": step["outp"], "v(outn)": step["outn"], "v(vdd)": step["vdd"]})


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_core_cubic_and_gm_are_recovered():
    vid, current = core_sweep(1.8e-3, -12.0, zero=-0.3e-3)
    zero, slope, cubic = cubic_terms(vid, current, model_fit.CUBIC_SPAN)
    assert zero == pytest.approx(-0.3e-3, abs=1e-6)
    assert slope == pytest.approx(1.8e-3, rel=1e-3)
    assert cubic == pytest.approx(-12.0, rel=0.01)


def test_loop_fit_recovers_the_miller_elements():
    frequency, gain = loop_response()
    found, check = loop_fit(frequency, gain, KNOWN["gm1"], OUTPUT_GAIN)
    for key in ("r1", "cc"):
        assert found[key] == pytest.approx(KNOWN[key], rel=0.02), key
    parallel = found["ro"] * model_fit.LOAD_RESISTANCE / (found["ro"] + model_fit.LOAD_RESISTANCE)
    assert found["gm2"] * parallel == pytest.approx(OUTPUT_GAIN, rel=1e-6)
    assert check["loop_error_db"] < 0.05 and check["loop_error_deg"] < 0.5
    # UGB is gm1 / (2 pi cc)
    assert check["unity_mhz"] == pytest.approx(KNOWN["gm1"] / (2 * math.pi * KNOWN["cc"]) / 1e6, rel=0.1)


def test_single_pole_sits_where_it_was_put():
    # with a negligible second stage pole the dominant pole is 1 / (r1 gm2 R2 cc)
    frequency = np.logspace(0, 8, 161)
    gain = miller_gain(frequency, 2e-3, 5e6, 1e-15, 5e-12, 1 / 20e-3, 20e-3, 1e5,
                       load_capacitance=0.1e-12)
    second = 20e-3 * (1e5 * 20e3 / 1.2e5)
    pole = 1 / (2 * math.pi * 5e6 * second * 5e-12)
    index = np.argmin(np.abs(np.abs(gain) - abs(gain[0]) / math.sqrt(2)))
    assert frequency[index] == pytest.approx(pole, rel=0.1)


def test_output_stage_gain_and_cubic_keep_their_sign():
    sweeps = output_sweeps()
    gain, cubic = output_stage(sweeps["output_up"], sweeps["output_down"])
    assert gain == pytest.approx(OUTPUT_GAIN, rel=1e-3)
    assert cubic == pytest.approx(OUTPUT_A3, rel=0.02)


def test_slew_and_clip_levels_are_recovered():
    step = step_run()
    assert slew_rate(step) == pytest.approx(SLEW, rel=0.02)
    high, low = model_fit.clip_levels(step)
    assert high == pytest.approx(CLIP[0], abs=1e-6)
    assert low == pytest.approx(CLIP[1], abs=1e-6)


def test_whole_fit_from_a_case_folder(tmp_path):
    write_case(tmp_path)
    parameters, figures, table = fit_folder(tmp_path)
    assert parameters["gm_mid"] == pytest.approx(KNOWN["gm1"], rel=1e-3)
    assert parameters["a3_mid"] == pytest.approx(CORE_A3["mid"], rel=0.01)
    assert parameters["a3_low"] == pytest.approx(CORE_A3["low"], rel=0.01)
    assert parameters["a3_out"] == pytest.approx(OUTPUT_A3, rel=0.02)
    assert parameters["cc"] == pytest.approx(KNOWN["cc"], rel=0.02)
    assert parameters["islew"] == pytest.approx(SLEW * KNOWN["cc"], rel=0.03)
    assert parameters["vos"] == pytest.approx(OFFSET, abs=1e-9)
    assert parameters["clip_high"] == pytest.approx(CLIP[0], abs=1e-6)


# ------------------------------------------------------------------------------
# Missing and garbled results
# ------------------------------------------------------------------------------

def test_missing_block_result_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "step.raw").unlink()
    with pytest.raises(ModelFitError, match="step.raw: block bench result not found"):
        read_blocks(tmp_path)


def test_truncated_block_result_fails(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "loop_ac.raw"
    path.write_bytes(path.read_bytes()[:-300])
    with pytest.raises(ModelFitError, match="loop_ac.raw"):
        read_blocks(tmp_path)


def test_result_without_its_vector_fails(tmp_path):
    write_case(tmp_path)
    text = (tmp_path / "output_up.raw").read_text().replace("v(xdut.gnp)", "v(xdut.gxx)")
    (tmp_path / "output_up.raw").write_text(text)
    with pytest.raises(ModelFitError, match="v\\(xdut.gnp\\)"):
        read_blocks(tmp_path)


def test_core_that_never_crosses_zero_fails():
    vid, current = core_sweep(1.8e-3, -12.0)
    with pytest.raises(ModelFitError, match="crosses zero 0 times"):
        cubic_terms(vid, current + 1e-3, model_fit.CUBIC_SPAN)


# ------------------------------------------------------------------------------
# Worst over common modes
# ------------------------------------------------------------------------------

def test_worst_error_is_the_same_in_both_orders():
    model = {"0p9": -105.0, "1p65": -95.0, "2p4": -107.0}
    transistors = {"0p9": -107.5, "1p65": -96.0, "2p4": -106.0}
    forward = worst_error(model, transistors)
    backward = worst_error(dict(reversed(list(model.items()))), dict(reversed(list(transistors.items()))))
    assert forward == backward == ("0p9", pytest.approx(2.5))


def test_worst_error_needs_the_same_common_modes():
    with pytest.raises(ModelFitError, match="same common modes"):
        worst_error({"0p9": -100.0, "1p65": -95.0}, {"0p9": -100.0})


def test_worst_error_rejects_a_missing_figure():
    with pytest.raises(ModelFitError):
        worst_error({"0p9": -100.0, "1p65": float("nan")}, {"0p9": -100.0, "1p65": -95.0})


# ------------------------------------------------------------------------------
# The fit never reads the hd3 result
# ------------------------------------------------------------------------------

def test_hd3_result_leaves_the_parameters_alone(tmp_path):
    write_case(tmp_path)
    before, _, _ = fit_folder(tmp_path)

    (tmp_path / "hd3_1p65.raw").write_text("garbled hd3 result\n")
    (tmp_path / "hd3_post.log").write_text("hd3_1p65_dbc = -96.7\nhd3_dbc = -96.7\n")
    added, _, _ = fit_folder(tmp_path)
    (tmp_path / "hd3_post.log").write_text("hd3_1p65_dbc = -60.0\nhd3_dbc = -60.0\n")
    changed, _, _ = fit_folder(tmp_path)

    assert before == added == changed
