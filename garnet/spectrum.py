# ------------------------------------------------------------------------------
# spectrum.py    coherent FFT harmonic distortion
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np


class SpectrumError(Exception):
    pass


# Bins beside the fundamental hold only leakage in a coherent record, so a
# record whose neighbours reach this level is taken as not coherent.
LEAKAGE_LIMIT_DBC = -80.0


@dataclass
class Harmonics:
    amplitudes: np.ndarray      # peak amplitude of harmonic k at index k, index 0 is DC
    leakage_dbc: float

    @property
    def fundamental(self):
        return self.amplitudes[1]

    def dbc(self, order):
        if order < 2 or order >= len(self.amplitudes):
            raise SpectrumError(f"harmonic {order} was not measured")
        if self.amplitudes[order] <= 0:
            return -math.inf
        return 20 * math.log10(self.amplitudes[order] / self.fundamental)

    @property
    def hd3_dbc(self):
        return self.dbc(3)


# ------------------------------------------------------------------------------
# Resampling
# ------------------------------------------------------------------------------

def resample(time, values, start, stop, points):
    """Values on points uniform instants from start, stop excluded, by local cubics."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise SpectrumError("time and values must be vectors of one length")
    if len(time) < 4:
        raise SpectrumError(f"a record of {len(time)} points is too short to resample")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpectrumError("record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SpectrumError("record time does not increase")
    span = stop - start
    if not span > 0 or points < 2:
        raise SpectrumError("resampling window is empty")
    if start < time[0] - 1e-6 * span or stop > time[-1] + 1e-6 * span:
        raise SpectrumError(
            f"window {start:.6g} to {stop:.6g} s is outside the record "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")

    instants = start + span * np.arange(points) / points
    index = np.clip(np.searchsorted(time, instants, side="right") - 2, 0, len(time) - 4)
    nodes = np.stack([time[index + k] for k in range(4)])
    known = np.stack([values[index + k] for k in range(4)])

    # Lagrange cubic through the four samples around each instant
    result = np.zeros(points)
    for j in range(4):
        weight = np.ones(points)
        for k in range(4):
            if k != j:
                weight *= (instants - nodes[k]) / (nodes[j] - nodes[k])
        result += weight * known[j]
    return result


# ------------------------------------------------------------------------------
# Harmonics
# ------------------------------------------------------------------------------

def harmonics(record, cycles, orders=5):
    """Amplitudes of harmonics 1 to orders of a record holding exactly cycles periods."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1:
        raise SpectrumError("record must be a vector")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record holds a value that is not finite")
    if int(cycles) != cycles or cycles < 2:
        raise SpectrumError(f"record must hold a whole number of periods, two or more, not {cycles}")
    cycles = int(cycles)

    # every measured harmonic stays well below the Nyquist bin
    needed = 4 * orders * cycles
    if len(record) < needed:
        raise SpectrumError(
            f"record of {len(record)} points is too short for {orders} harmonics "
            f"of {cycles} periods ({needed} needed)")

    spectrum = np.fft.rfft(record) / len(record)
    magnitude = 2 * np.abs(spectrum)
    magnitude[0] /= 2
    amplitudes = magnitude[[0] + [order * cycles for order in range(1, orders + 1)]]
    if amplitudes[1] <= 0:
        raise SpectrumError("record has no fundamental")

    neighbours = [cycles - 1, cycles + 1]
    leakage = 20 * math.log10(max(max(magnitude[neighbours]), 1e-300) / amplitudes[1])
    if leakage > LEAKAGE_LIMIT_DBC:
        raise SpectrumError(
            f"record is not coherent: bins beside the fundamental read {leakage:.1f} dBc "
            f"(limit {LEAKAGE_LIMIT_DBC:g} dBc)")
    return Harmonics(amplitudes=amplitudes, leakage_dbc=leakage)


def measure(time, values, frequency, settle_cycles, cycles, points_per_cycle=512, orders=5):
    """Harmonics of a transient over cycles periods after settle_cycles periods."""
    if not frequency > 0:
        raise SpectrumError(f"frequency {frequency} is not positive")
    period = 1.0 / frequency
    start = settle_cycles * period
    stop = start + cycles * period
    record = resample(time, values, start, stop, points_per_cycle * cycles)
    return harmonics(record, cycles, orders)


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

def worst(figures):
    """(label, value) of the largest figure, such as the worst dBc over common modes."""
    figures = dict(figures)
    if not figures:
        raise SpectrumError("no figures to choose from")
    for label, value in figures.items():
        if not isinstance(value, (int, float, np.floating)) or math.isnan(value):
            raise SpectrumError(f"figure {label} is not a number: {value!r}")
    label = max(figures, key=lambda name: figures[name])
    return label, figures[label]


# ------------------------------------------------------------------------------
# Two tones
# ------------------------------------------------------------------------------

@dataclass
class Intermodulation:
    tones: tuple                # peak amplitudes of the lower and upper tone
    products: tuple             # peak amplitudes at 2 f1 - f2 and 2 f2 - f1
    leakage_dbc: float

    @property
    def im3_dbc(self):
        """Larger third-order product against the smaller tone."""
        if max(self.products) <= 0:
            return -math.inf
        return 20 * math.log10(max(self.products) / min(self.tones))


def two_tone(time, values, tones, spacing, start, points=16384, leakage_limit_dbc=-100.0):
    """Tones and third-order products of a record one period of spacing long from start.

    Both tones must be whole multiples of spacing. The bins beside each tone
    and midway between them hold no product of order five or less, so they
    show leakage alone.
    """
    bins = [tone / spacing for tone in tones]
    if len(bins) != 2 or any(abs(value - round(value)) > 1e-9 for value in bins):
        raise SpectrumError(f"tones {tones} are not two whole multiples of {spacing:g} Hz")
    low, high = sorted(round(value) for value in bins)
    if high - low < 2 or (high - low) % 2:
        raise SpectrumError("tones must sit an even number of bins apart, two or more")
    record = resample(time, values, start, start + 1 / spacing, points)
    if 2 * high - low >= points // 2:
        raise SpectrumError(f"a record of {points} points is too short for the upper product")
    magnitude = 2 * np.abs(np.fft.rfft(record)) / len(record)
    found = (magnitude[low], magnitude[high])
    if min(found) <= 0:
        raise SpectrumError("a tone is missing from the record")
    empty = [low - 1, (low + high) // 2, high + 1]
    leakage = 20 * math.log10(max(max(magnitude[empty]), 1e-300) / min(found))
    if leakage > leakage_limit_dbc:
        raise SpectrumError(f"record is not coherent: empty bins read {leakage:.1f} dBc "
                            f"(limit {leakage_limit_dbc:g} dBc)")
    return Intermodulation(tones=found, products=(magnitude[2 * low - high], magnitude[2 * high - low]),
                           leakage_dbc=leakage)
