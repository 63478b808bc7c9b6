import math
from dataclasses import dataclass

import numpy as np

FCODES = 64
QCODES = 32
F0_DEGREE = 3
Q_DEGREE = 2
F0_TERM_DEGREE = 2


class FitError(ValueError):
    pass


def fcode_axis(fcode):
    """The f0 code on -1 to 1, as the model reads it."""
    return (np.asarray(fcode, dtype=float) - (FCODES - 1) / 2) / ((FCODES - 1) / 2)


def qcode_axis(qcode):
    """The Q code on -1 to 1, as the model reads it."""
    return (np.asarray(qcode, dtype=float) - (QCODES - 1) / 2) / ((QCODES - 1) / 2)


@dataclass(frozen=True)
class Coefficients:
    """ln f0 = sum f0[i] u^i, 1/Q = sum inverse_q[i] v^i + sum f0_term[j] u^(j+1), u and v the
    codes on -1 to 1; gain is the peak gain at f0."""
    f0: tuple
    inverse_q: tuple
    f0_term: tuple
    gain: float

    def f0_at(self, fcode):
        return np.exp(np.polynomial.polynomial.polyval(fcode_axis(fcode), self.f0))

    def inverse_q_at(self, fcode, qcode):
        u = fcode_axis(fcode)
        return (np.polynomial.polynomial.polyval(qcode_axis(qcode), self.inverse_q)
                + u * np.polynomial.polynomial.polyval(u, self.f0_term))

    @classmethod
    def from_parameters(cls, parameters):
        """The coefficients from the model's instance parameters, as parameters() gives them."""
        try:
            return cls(tuple(float(parameters[f"f0_a{index}"]) for index in range(F0_DEGREE + 1)),
                       tuple(float(parameters[f"q_b{index}"]) for index in range(Q_DEGREE + 1)),
                       tuple(float(parameters[f"q_d{index + 1}"]) for index in range(F0_TERM_DEGREE)),
                       float(parameters["gain"]))
        except (KeyError, TypeError, ValueError) as error:
            raise FitError(f"model parameters incomplete or not numeric ({error})") from error

    def parameters(self):
        """The model's instance parameters."""
        names = [f"f0_a{index}" for index in range(F0_DEGREE + 1)]
        names += [f"q_b{index}" for index in range(Q_DEGREE + 1)]
        names += [f"q_d{index + 1}" for index in range(F0_TERM_DEGREE)]
        values = [*self.f0, *self.inverse_q, *self.f0_term]
        return {**dict(zip(names, values)), "gain": self.gain}


def _sweep(codes, values, count, name):
    """Codes and values of a sweep over every code exactly once, sorted by code."""
    try:
        codes = np.asarray(codes, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name} sweep is not numeric ({error})") from error
    if codes.ndim != 1 or codes.shape != values.shape:
        raise FitError(f"{name} sweep must be two equal one-dimensional arrays")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise FitError(f"{name} sweep holds NaN or inf")
    if np.any(codes != np.round(codes)) or sorted(codes.astype(int)) != list(range(count)):
        missing = sorted(set(range(count)) - set(codes.astype(int)))
        raise FitError(f"{name} sweep must hold each code 0 to {count - 1} once"
                       + (f"; missing {missing[:8]}" if missing else ""))
    order = np.argsort(codes)
    return codes[order].astype(int), values[order]


def fit(f0_sweep, q_sweep, fcode, qcode, gain):
    """Coefficients from the f0 sweep at the trimmed Q code, (fcodes, f0, inverse_q), and the Q
    sweep at the trimmed f0 code, (qcodes, inverse_q); fcode and qcode are the trimmed codes."""
    if not (0 <= fcode < FCODES and 0 <= qcode < QCODES):
        raise FitError(f"trimmed codes out of range: fcode {fcode}, qcode {qcode}")
    if not (math.isfinite(gain) and gain > 0):
        raise FitError(f"peak gain must be positive, not {gain}")
    fcodes, f0 = _sweep(f0_sweep[0], f0_sweep[1], FCODES, "f0")
    _, f0_inverse_q = _sweep(f0_sweep[0], f0_sweep[2], FCODES, "f0")
    qcodes, q_inverse_q = _sweep(q_sweep[0], q_sweep[1], QCODES, "Q")
    if np.any(f0 <= 0):
        raise FitError("f0 sweep holds a frequency that is not positive")

    # ln f0 against the f0 code
    f0_coefficients = np.polynomial.polynomial.polyfit(fcode_axis(fcodes), np.log(f0), F0_DEGREE)

    # 1/Q over both sweeps at once: a curve in the Q code and a term in the f0 code
    def rows(u, v):
        return np.column_stack([v ** power for power in range(Q_DEGREE + 1)]
                               + [u ** power for power in range(1, F0_TERM_DEGREE + 1)])

    u_trim, v_trim = fcode_axis(fcode), qcode_axis(qcode)
    matrix = np.vstack([rows(fcode_axis(fcodes), np.full(FCODES, v_trim)),
                        rows(np.full(QCODES, u_trim), qcode_axis(qcodes))])
    solution, *_ = np.linalg.lstsq(matrix, np.concatenate([f0_inverse_q, q_inverse_q]), rcond=None)

    return Coefficients(tuple(float(value) for value in f0_coefficients),
                        tuple(float(value) for value in solution[:Q_DEGREE + 1]),
                        tuple(float(value) for value in solution[Q_DEGREE + 1:]),
                        float(gain))


def largest_error_pct(reference, other):
    """Largest relative difference of other from reference, in percent."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.shape != other.shape or not len(reference):
        raise FitError(f"{len(other)} values to compare with {len(reference)}")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(other))) or np.any(reference <= 0):
        raise FitError("a frequency to compare is missing or not positive")
    return float(100 * np.max(np.abs(other / reference - 1)))
