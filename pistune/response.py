import math
from dataclasses import dataclass

import numpy as np

MIN_POINTS = 5
HALF_POWER_DB = 10 * math.log10(2)


class MeasurementError(Exception):
    pass


@dataclass(frozen=True)
class Resonance:
    f0: float
    q: float
    f_low: float
    f_high: float
    gain: float


def _checked(freqs, h):
    if freqs is None or h is None:
        raise MeasurementError("no response data")
    try:
        freqs = np.asarray(freqs, dtype=float)
        h = np.asarray(h, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"response is not numeric ({error})") from error

    if freqs.ndim != 1 or h.ndim != 1:
        raise MeasurementError("response must be a one-dimensional array")
    if len(freqs) != len(h):
        raise MeasurementError(f"{len(h)} response points for {len(freqs)} frequencies")
    if len(freqs) < MIN_POINTS:
        raise MeasurementError(f"only {len(freqs)} points, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(h))):
        raise MeasurementError("response contains NaN or inf")
    if freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
        raise MeasurementError("frequencies must be positive and strictly increasing")
    return freqs, h


def _top(freqs, h):
    magnitude = np.abs(h)
    index = int(np.argmax(magnitude))
    if magnitude[index] == 0:
        raise MeasurementError("response is zero")
    if index == 0 or index == len(h) - 1:
        end = "lower" if index == 0 else "upper"
        raise MeasurementError(f"peak at the {end} end of the sweep ({freqs[index] / 1e6:.1f} MHz)")

    # parabola in dB against log frequency
    level = 20 * np.log10(np.maximum(magnitude, magnitude[index] * 1e-12))
    x = np.log(freqs[index - 1:index + 2]) - math.log(freqs[index])
    curve = np.polyfit(x, level[index - 1:index + 2], 2)
    offset = 0.0
    if curve[0] < 0:
        offset = min(max(-curve[1] / (2 * curve[0]), x[0]), x[2])
    return index, float(freqs[index] * math.exp(offset)), float(np.polyval(curve, offset)), level


def _crossing(freqs, level, below, above, edge_db):
    x = np.log(freqs[[below, above]])
    fraction = (edge_db - level[below]) / (level[above] - level[below])
    return float(math.exp(x[0] + fraction * (x[1] - x[0])))


def peak(freqs, h):
    """Peak frequency and gain of a sweep that must hold a clear resonance."""
    freqs, h = _checked(freqs, h)
    _, frequency, peak_db, level = _top(freqs, h)
    if min(peak_db - level[0], peak_db - level[-1]) < HALF_POWER_DB:
        raise MeasurementError("no clear peak in the sweep")
    return frequency, 10 ** (peak_db / 20)


def measure(freqs, h):
    """Centre frequency, signed Q, band edges and peak gain of one response."""
    freqs, h = _checked(freqs, h)
    index, f0, peak_db, level = _top(freqs, h)

    # band edges
    edge_db = peak_db - HALF_POWER_DB
    if level[index] <= edge_db:
        raise MeasurementError("sweep too coarse to resolve the peak")
    below = np.flatnonzero(level[:index] < edge_db)
    above = index + 1 + np.flatnonzero(level[index + 1:] < edge_db)
    if not len(below) and not len(above):
        raise MeasurementError("no clear peak, neither band edge is inside the sweep")
    if not len(below):
        raise MeasurementError(f"lower band edge below the sweep ({freqs[0] / 1e6:.1f} MHz)")
    if not len(above):
        raise MeasurementError(f"upper band edge above the sweep ({freqs[-1] / 1e6:.1f} MHz)")
    f_low = _crossing(freqs, level, below[-1], below[-1] + 1, edge_db)
    f_high = _crossing(freqs, level, above[0], above[0] - 1, edge_db)
    magnitude_q = f0 / (f_high - f_low)

    # sign of q from the phase slope
    # Magnitude cannot tell left from right half-plane poles, but the phase falls
    # through the peak for stable poles and rises for unstable ones.
    phase = np.unwrap(np.angle(h))
    slope = float(np.interp(f0, freqs, np.gradient(phase, 2 * math.pi * freqs)))
    phase_q = -math.pi * f0 * slope
    if abs(phase_q) < 0.25 * magnitude_q:
        raise MeasurementError(
            f"phase slope at the peak (Q {phase_q:.2f}) does not settle the sign of Q {magnitude_q:.2f}")

    return Resonance(f0, math.copysign(magnitude_q, phase_q), f_low, f_high, 10 ** (peak_db / 20))
