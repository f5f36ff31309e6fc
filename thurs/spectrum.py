# ---------------------------------------------------------------
# spectrum.py   coherent FFT figures of a converted sine
# ---------------------------------------------------------------
import math
import numbers
from dataclasses import dataclass

import numpy as np

from .residue import LSB_V, MeasurementError

BITS = 10
MID_CODE = 2 ** (BITS - 1)
MIN_POINTS = 64
HARMONICS = (2, 3, 4, 5)
BIN_TOLERANCE = 1e-6
LEAKAGE_DBC = -60.0
LEAKAGE_FLOOR_LSB = 0.5
LEAKAGE_SPAN = 2


@dataclass
class Tone:
    bin: int
    rms: float
    level_dbc: float


@dataclass
class Spectrum:
    points: int
    signal_bin: int
    signal_rms: float
    signal_amplitude: float
    signal_dbfs: float
    noise_rms: float
    noise_dbc: float
    sndr_db: float
    sfdr_dbc: float
    spur_bin: int
    nyquist: Tone
    image: Tone
    harmonics: dict


def folded_bin(index, points):
    index %= points
    return points - index if index > points // 2 else index


def decibels(ratio):
    return 10.0 * math.log10(ratio) if ratio > 0 else -math.inf


# ---------------------------------------------------------------
# Record checks
# ---------------------------------------------------------------
def record_volts(record, volts, lsb_v):
    if not (isinstance(lsb_v, numbers.Real) and math.isfinite(lsb_v) and lsb_v > 0):
        raise MeasurementError(f"bad LSB {lsb_v!r}")
    try:
        values = np.asarray(record)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"garbled record: {error}") from None
    if values.ndim != 1 or values.dtype.kind not in "iuf":
        raise MeasurementError(f"garbled record of shape {values.shape} and type {values.dtype}")
    points = values.size
    if points < MIN_POINTS:
        raise MeasurementError(f"{points} points, at least {MIN_POINTS} needed")
    if points & (points - 1):
        raise MeasurementError(f"{points} points is not a power of two")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-finite value in the record")
    if volts:
        return values
    if np.any(values != np.round(values)) or values.min() < 0 or values.max() > 2 ** BITS - 1:
        raise MeasurementError(f"record holds words that are not {BITS}-bit codes")
    return (values - MID_CODE) * lsb_v


def signal_bin(points, fs, fin):
    if not all(isinstance(value, numbers.Real) and not isinstance(value, bool)
               and math.isfinite(value) and value > 0 for value in (fs, fin)):
        raise MeasurementError(f"bad frequencies fs = {fs!r}, fin = {fin!r}")
    exact = fin * points / fs
    index = round(exact)
    if abs(exact - index) > BIN_TOLERANCE:
        raise MeasurementError(f"fin sits at bin {exact:.6f}, not at an integer bin")
    if not 0 < index < points // 2:
        raise MeasurementError(f"fin at bin {index} is outside the first Nyquist zone")
    if math.gcd(index, points) != 1:
        raise MeasurementError(f"bin {index} and {points} points are not coprime")
    return index


# ---------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------
def one_sided_power(values):
    """Mean-square value in each bin from 0 to N/2, bins 0 and N/2 counted once."""
    power = 2.0 * np.abs(np.fft.rfft(values) / values.size) ** 2
    power[0] /= 2.0
    power[-1] /= 2.0
    return power


def power_spectrum_dbfs(record, fs, volts=False, lsb_v=LSB_V):
    """Frequencies in Hz and one-sided power in dBFS, a full-scale sine being 0 dBFS."""
    if not (isinstance(fs, numbers.Real) and not isinstance(fs, bool) and math.isfinite(fs) and fs > 0):
        raise MeasurementError(f"bad sample rate {fs!r}")
    values = record_volts(record, volts, lsb_v)
    full_scale = 0.5 * (MID_CODE * lsb_v) ** 2
    power = np.maximum(one_sided_power(values) / full_scale, np.finfo(float).tiny)
    return np.fft.rfftfreq(values.size, 1.0 / fs), 10.0 * np.log10(power)


def coherent_spectrum(record, fs, fin, volts=False, lsb_v=LSB_V):
    """SNDR, SFDR and named tones of a coherently sampled sine.

    Words are taken as offset binary about the mid code and scaled by lsb_v,
    so every rms figure is in volts. Only bin 0 is left out of the sums.
    A quantised coherent tone leaves up to about a quarter LSB in the bins
    beside it, so the leakage limit has a floor of half an LSB of amplitude.
    """
    values = record_volts(record, volts, lsb_v)
    points = values.size
    carrier = signal_bin(points, fs, fin)

    power = one_sided_power(values)
    power[0] = 0.0

    # the tone must be the largest line and must not leak
    largest = int(np.argmax(power))
    if largest != carrier:
        raise MeasurementError(f"largest line at bin {largest}, the tone is expected at bin {carrier}")
    signal = power[carrier]
    named = {"nyquist": points // 2, "image": points // 2 - carrier}
    named.update({order: folded_bin(order * carrier, points) for order in HARMONICS})
    neighbours = [index for index in range(carrier - LEAKAGE_SPAN, carrier + LEAKAGE_SPAN + 1)
                  if index != carrier and 0 < index <= points // 2 and index not in named.values()]
    leakage = max((power[index] for index in neighbours), default=0.0)
    limit = max(signal * 10 ** (LEAKAGE_DBC / 10), 0.5 * (LEAKAGE_FLOOR_LSB * lsb_v) ** 2)
    if leakage > limit:
        raise MeasurementError(f"{decibels(leakage / signal):.1f} dBc beside the tone, "
                               "the record is not coherent")

    # named tones
    tones = {name: Tone(index, math.sqrt(power[index]), decibels(power[index] / signal))
             for name, index in named.items()}
    named_power = sum(power[index] for index in named.values())

    # figures
    others = power.copy()
    others[carrier] = 0.0
    spur = int(np.argmax(others))
    distortion = others.sum()
    noise = max(distortion - named_power, 0.0)
    return Spectrum(
        points=points,
        signal_bin=carrier,
        signal_rms=math.sqrt(signal),
        signal_amplitude=math.sqrt(2.0 * signal),
        signal_dbfs=decibels(2.0 * signal / (MID_CODE * lsb_v) ** 2),
        noise_rms=math.sqrt(noise),
        noise_dbc=decibels(noise / signal),
        sndr_db=-decibels(distortion / signal),
        sfdr_dbc=-decibels(others[spur] / signal),
        spur_bin=spur,
        nyquist=tones["nyquist"],
        image=tones["image"],
        harmonics={order: tones[order] for order in HARMONICS},
    )
