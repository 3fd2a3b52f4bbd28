# ------------------------------------------------------------------------------
# test_spectrum.py    coherent FFT harmonic measurement
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from garnet.spectrum import SpectrumError, harmonics, measure, resample, two_tone, worst


def tone(time, frequency, levels_dbc, amplitude=1.0, offset=0.3):
    """A sine with harmonics at given dBc and unrelated phases."""
    phase = 2 * np.pi * frequency * np.asarray(time)
    signal = offset + amplitude * np.sin(phase + 0.4)
    for order, level in levels_dbc.items():
        signal += amplitude * 10 ** (level / 20) * np.sin(order * phase + 1.1 * order)
    return signal


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_third_harmonic_of_coherent_record():
    cycles, points = 4, 4096
    time = np.arange(points) / points * cycles
    record = tone(time, 1.0, {2: -60.0, 3: -70.0, 5: -85.0}, amplitude=0.8)
    found = harmonics(record, cycles)
    assert found.fundamental == pytest.approx(0.8, rel=1e-9)
    assert found.amplitudes[0] == pytest.approx(0.3, rel=1e-9)
    assert found.hd3_dbc == pytest.approx(-70.0, abs=0.01)
    assert found.dbc(2) == pytest.approx(-60.0, abs=0.01)
    assert found.dbc(5) == pytest.approx(-85.0, abs=0.01)


def test_pure_sine_has_no_third_harmonic():
    time = np.arange(2048) / 1024
    assert harmonics(tone(time, 1.0, {}), 2).hd3_dbc < -250


def test_transient_with_uneven_steps():
    # steps of 0.5 to 1.5 ns, as a simulator with maxstep 1.5 ns leaves them
    generator = np.random.default_rng(5)
    time = np.concatenate([[0.0], np.cumsum(generator.uniform(0.5e-9, 1.5e-9, 6000))])
    time = time[time <= 5.2e-6]
    values = tone(time, 1e6, {3: -80.0, 2: -65.0})
    found = measure(time, values, 1e6, settle_cycles=3, cycles=2)
    assert found.fundamental == pytest.approx(1.0, abs=1e-6)
    assert found.hd3_dbc == pytest.approx(-80.0, abs=0.05)


def test_resample_reproduces_a_cubic_exactly():
    time = np.sort(np.random.default_rng(2).uniform(0, 1, 50))
    curve = lambda t: 2 - t + 3 * t ** 2 - 4 * t ** 3
    result = resample(time, curve(time), 0.1, 0.9, 16)
    np.testing.assert_allclose(result, curve(0.1 + 0.8 * np.arange(16) / 16), atol=1e-12)


# ------------------------------------------------------------------------------
# Worst over common modes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("figures", [
    {"0p9": -81.0, "1p65": -68.5, "2p4": -74.0},
    {"2p4": -74.0, "1p65": -68.5, "0p9": -81.0},
])
def test_worst_in_both_orders(figures):
    assert worst(figures) == ("1p65", -68.5)


@pytest.mark.parametrize("first, second", [(-90.0, -70.0), (-70.0, -90.0)])
def test_worst_of_two_either_way(first, second):
    label, value = worst({"a": first, "b": second})
    assert value == -70.0
    assert label == ("a" if first == -70.0 else "b")


@pytest.mark.parametrize("figures", [{}, {"0p9": -80.0, "1p65": float("nan")}, {"0p9": "low"}])
def test_worst_refuses_bad_figures(figures):
    with pytest.raises(SpectrumError):
        worst(figures)


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

def test_short_record_fails():
    time = np.arange(30) / 15
    with pytest.raises(SpectrumError, match="too short"):
        harmonics(tone(time, 1.0, {3: -70.0}), 2)


def test_window_beyond_record_fails():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(SpectrumError, match="outside the record"):
        measure(time, tone(time, 1e6, {}), 1e6, settle_cycles=3, cycles=2)


def test_non_whole_periods_fail():
    points = 2048
    time = np.arange(points) / points * 2.3
    with pytest.raises(SpectrumError, match="not coherent"):
        harmonics(tone(time, 1.0, {3: -70.0}), 2)


def test_wrong_frequency_fails():
    time = np.linspace(0, 5e-6, 5001)
    with pytest.raises(SpectrumError, match="not coherent"):
        measure(time, tone(time, 1.03e6, {}), 1e6, settle_cycles=3, cycles=2)


@pytest.mark.parametrize("cycles", [1, 2.5, 0])
def test_period_count_must_be_whole_and_two_or_more(cycles):
    with pytest.raises(SpectrumError, match="whole number"):
        harmonics(np.sin(np.linspace(0, 2 * math.pi, 400)), cycles)


def test_record_with_nan_fails():
    record = np.sin(2 * np.pi * 2 * np.arange(512) / 512)
    record[100] = np.nan
    with pytest.raises(SpectrumError, match="not finite"):
        harmonics(record, 2)


def test_time_going_back_fails():
    time = np.linspace(0, 5e-6, 5001)
    time[2000] = time[1990]
    with pytest.raises(SpectrumError, match="does not increase"):
        measure(time, tone(time, 1e6, {}), 1e6, settle_cycles=3, cycles=2)


# ------------------------------------------------------------------------------
# Two tones
# ------------------------------------------------------------------------------

def two_tone_record(level_low_dbc, level_high_dbc, spacing=50e3, tones=(0.95e6, 1.05e6), length=1.2):
    time = np.linspace(0, length / spacing, 30001)
    signal = 0.5 * np.sin(2 * np.pi * tones[0] * time + 0.3) + 0.5 * np.sin(2 * np.pi * tones[1] * time + 1.9)
    products = (2 * tones[0] - tones[1], 2 * tones[1] - tones[0])
    for frequency, level in zip(products, (level_low_dbc, level_high_dbc)):
        signal += 0.5 * 10 ** (level / 20) * np.sin(2 * np.pi * frequency * time + 0.7)
    return time, signal


def test_two_tone_reads_the_larger_product():
    time, signal = two_tone_record(-84.0, -90.0)
    found = two_tone(time, signal, (0.95e6, 1.05e6), 50e3, start=0.1 / 50e3)
    assert found.tones == pytest.approx((0.5, 0.5), rel=1e-6)
    assert found.im3_dbc == pytest.approx(-84.0, abs=0.02)
    time, signal = two_tone_record(-90.0, -84.0)
    assert two_tone(time, signal, (1.05e6, 0.95e6), 50e3, start=0.1 / 50e3).im3_dbc == pytest.approx(-84.0, abs=0.02)


def test_two_tone_record_off_the_grid_fails():
    time, signal = two_tone_record(-84.0, -90.0, tones=(0.96e6, 1.04e6))
    with pytest.raises(SpectrumError, match="whole multiples"):
        two_tone(time, signal, (0.96e6, 1.04e6), 50e3, start=0.0)
    time, signal = two_tone_record(-84.0, -90.0, tones=(0.951e6, 1.051e6))
    with pytest.raises(SpectrumError, match="not coherent"):
        two_tone(time, signal, (0.95e6, 1.05e6), 50e3, start=0.0)
