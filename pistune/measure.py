import math

import numpy as np


class MeasureError(ValueError):
    pass


def _record(time, voltage, points=8):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < points:
        raise MeasureError(f"a record needs two equal arrays of at least {points} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasureError("record contains NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must be strictly increasing")
    return time, voltage


def _window(time, voltage, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"fewer than 8 points between {start:.3g} s and {stop:.3g} s")
    return time[inside], voltage[inside]


def tone_phasors(time, voltage, freqs, start, stop):
    """Complex amplitude of each tone over a window, by a least-squares fit of sines, cosines and an
    offset, as ngspice's AC phasors: the tone is Re(P exp(j w t))."""
    time, voltage = _window(*_record(time, voltage), start, stop)
    columns = [np.ones_like(time)]
    for freq in freqs:
        columns += [np.cos(2 * math.pi * freq * time), np.sin(2 * math.pi * freq * time)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), voltage, rcond=None)
    return [complex(fit[1 + 2 * index], -fit[2 + 2 * index]) for index in range(len(freqs))]


def tone_amplitudes(time, voltage, freqs, start, stop):
    """Peak amplitude of each tone over a window."""
    return [abs(phasor) for phasor in tone_phasors(time, voltage, freqs, start, stop)]


def settle_time(time, voltage, target, tolerance):
    """First time from which the record stays within tolerance of target; a record that never
    arrives, or leaves again by its end, is an error."""
    time, voltage = _record(time, voltage, points=2)
    outside = np.flatnonzero(np.abs(voltage - target) > tolerance)
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError(f"never settles within {tolerance:.3g} of {target:.4g} "
                           f"(ends at {voltage[-1]:.4g})")
    return float(time[last + 1])


def envelope_fall_db(time, voltage, early, late):
    """Fall of the ringing envelope, in dB, between two windows after a step. The settled level
    is the mean of the late window."""
    time, voltage = _record(time, voltage)
    _, early_part = _window(time, voltage, *early)
    _, late_part = _window(time, voltage, *late)
    settled = float(np.mean(late_part))
    early_peak = float(np.max(np.abs(early_part - settled)))
    late_peak = float(np.max(np.abs(late_part - settled)))
    if early_peak == 0:
        raise MeasureError("no ringing in the early window")
    return 20 * math.log10(early_peak / max(late_peak, early_peak * 1e-6))


def level_at_im3(tone, im3, target_dbc=-40.0):
    """Output tone amplitude at which third-order products sit at target_dbc, from one measurement
    in the weakly nonlinear region, where IM3 rises 2 dB for each dB of tone."""
    if tone <= 0 or im3 <= 0:
        raise MeasureError("tone and IM3 amplitudes must be positive")
    dbc = 20 * math.log10(im3 / tone)
    return tone * 10 ** ((target_dbc - dbc) / 40)


def level_between(first, second, target_dbc=-40.0):
    """Output tone amplitude at which third-order products sit at target_dbc, interpolated in dB
    between two (tone, im3) measurements whose IM3 lies on either side of it."""
    points = []
    for tone, im3 in (first, second):
        if tone <= 0 or im3 <= 0:
            raise MeasureError("tone and IM3 amplitudes must be positive")
        points.append((20 * math.log10(im3 / tone), 20 * math.log10(tone)))
    (low_dbc, low_db), (high_dbc, high_db) = sorted(points)
    if not low_dbc < target_dbc <= high_dbc:
        raise MeasureError(f"{low_dbc:.2f} and {high_dbc:.2f} dBc do not bracket {target_dbc:.1f} dBc")
    fraction = (target_dbc - low_dbc) / (high_dbc - low_dbc)
    return 10 ** ((low_db + fraction * (high_db - low_db)) / 20)


def conductance_terms(voltage, current, order=5):
    """Small-signal terms g1, g2 and g3 of a current against a voltage about zero, from a
    least-squares polynomial fit of the given order over the whole sweep."""
    voltage, current = _record(voltage, current, points=order + 2)
    if order < 3:
        raise MeasureError("a fit for g3 needs an order of at least 3")
    if not (voltage.min() < 0 < voltage.max()):
        raise MeasureError("the sweep must span both sides of zero")
    coefficients = np.polynomial.polynomial.polyfit(voltage, current, order)
    g1, g2, g3 = coefficients[1:4]
    if g1 == 0:
        raise MeasureError("no linear term in the fit")
    return float(g1), float(g2), float(g3)


def modulation_index(carrier, lower, upper):
    """Relative swing of a gain that is modulated by a slow tone, from the carrier's phasor and the two
    sidebands that the modulation puts beside it: each sideband of m cos is m/2 of the carrier."""
    if abs(carrier) == 0:
        raise MeasureError("no carrier")
    return (abs(lower) + abs(upper)) / abs(carrier)


def code_steps_pct(f0):
    """Step of f0 from each code to the next, in percent of the lower code's f0, over a sweep
    listed in code order."""
    try:
        f0 = np.asarray(f0, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"f0 sweep is not numeric ({error})") from error
    if f0.ndim != 1 or len(f0) < 2:
        raise MeasureError("an f0 sweep needs at least two codes")
    if not np.all(np.isfinite(f0)) or np.any(f0 <= 0):
        raise MeasureError("f0 sweep holds a frequency that is missing or not positive")
    return 100 * (f0[1:] / f0[:-1] - 1)
