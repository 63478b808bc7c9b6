import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

FCODES = 64
QCODES = 32
F0_DEGREE = 3
Q_DEGREE = 2
F0_TERM_DEGREE = 2

# ln f0 moves with temperature and supply, the more at the upper codes: each of these terms of the
# conditions multiplies a quadratic in the f0 code. t = (T - 27 C) / 100 C, s = (vdd - 1.2 V) / 0.12 V.
CONDITION_TERMS = ("t", "tt", "s", "ss", "ts")
CONDITION_DEGREE = 2
REFERENCE_TEMP = 27.0
TEMP_SCALE = 100.0
REFERENCE_VDD = 1.2
VDD_SCALE = 0.12

LIBRARY = Path(__file__).resolve().parent.parent / "model" / "pistune_bq.lib"
CARD = "pistune_die"
NO_CONDITIONS = ((0.0,) * (CONDITION_DEGREE + 1),) * len(CONDITION_TERMS)


class FitError(ValueError):
    pass


def fcode_axis(fcode):
    """The f0 code on -1 to 1, as the model reads it."""
    return (np.asarray(fcode, dtype=float) - (FCODES - 1) / 2) / ((FCODES - 1) / 2)


def qcode_axis(qcode):
    """The Q code on -1 to 1, as the model reads it."""
    return (np.asarray(qcode, dtype=float) - (QCODES - 1) / 2) / ((QCODES - 1) / 2)


def condition_products(temp, vdd):
    """The products t, t^2, s, s^2 and t s of the temperature (C) and supply (V), in the order of
    CONDITION_TERMS."""
    t = (float(temp) - REFERENCE_TEMP) / TEMP_SCALE
    s = (float(vdd) - REFERENCE_VDD) / VDD_SCALE
    return (t, t * t, s, s * s, t * s)


@dataclass(frozen=True)
class Coefficients:
    """ln f0 = sum f0[i] u^i + sum over the condition products p_k of p_k sum conditions[k][j] u^j,
    1/Q = sum inverse_q[i] v^i + sum f0_term[j] u^(j+1), u and v the codes on -1 to 1; gain is the
    peak gain at f0."""
    f0: tuple
    inverse_q: tuple
    f0_term: tuple
    gain: float
    conditions: tuple = field(default=NO_CONDITIONS)

    def f0_at(self, fcode, temp=REFERENCE_TEMP, vdd=REFERENCE_VDD):
        u = fcode_axis(fcode)
        ln_f0 = np.polynomial.polynomial.polyval(u, self.f0)
        for product, terms in zip(condition_products(temp, vdd), self.conditions):
            ln_f0 = ln_f0 + product * np.polynomial.polynomial.polyval(u, terms)
        return np.exp(ln_f0)

    def inverse_q_at(self, fcode, qcode):
        u = fcode_axis(fcode)
        return (np.polynomial.polynomial.polyval(qcode_axis(qcode), self.inverse_q)
                + u * np.polynomial.polynomial.polyval(u, self.f0_term))

    @staticmethod
    def names():
        """The model's instance parameters, in the order of the Verilog-A source."""
        names = [f"f0_a{index}" for index in range(F0_DEGREE + 1)]
        names += [f"f0_{term}{index}" for term in CONDITION_TERMS for index in range(CONDITION_DEGREE + 1)]
        names += [f"q_b{index}" for index in range(Q_DEGREE + 1)]
        names += [f"q_d{index + 1}" for index in range(F0_TERM_DEGREE)]
        return names + ["gain"]

    @classmethod
    def from_parameters(cls, parameters):
        """The coefficients from the model's instance parameters, as parameters() gives them."""
        try:
            values = [float(parameters[name]) for name in cls.names()]
        except (KeyError, TypeError, ValueError) as error:
            raise FitError(f"model parameters incomplete or not numeric ({error})") from error
        f0, rest = values[:F0_DEGREE + 1], values[F0_DEGREE + 1:]
        width = CONDITION_DEGREE + 1
        conditions = tuple(tuple(rest[index * width:(index + 1) * width]) for index in range(len(CONDITION_TERMS)))
        rest = rest[width * len(CONDITION_TERMS):]
        return cls(tuple(f0), tuple(rest[:Q_DEGREE + 1]), tuple(rest[Q_DEGREE + 1:-1]), rest[-1], conditions)

    def parameters(self):
        """The model's instance parameters."""
        values = [*self.f0, *(value for terms in self.conditions for value in terms),
                  *self.inverse_q, *self.f0_term, self.gain]
        return dict(zip(self.names(), (float(value) for value in values)))


def read_library(path=LIBRARY):
    """The coefficient set of each section of a model library, by section name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"model library {path} cannot be read ({error})") from error
    text = re.sub(r"\n\+", " ", text)
    sets = {}
    section = None
    for line in text.splitlines():
        words = [] if line.lstrip().startswith("*") else line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            section = words[1]
        elif keyword == ".endl":
            section = None
        elif keyword == ".model" and section is not None:
            if len(words) < 3 or words[1] != CARD or words[2] != "pistune_bq":
                raise FitError(f"{path}, section {section}: expected .model {CARD} pistune_bq")
            pairs = [word.split("=", 1) for word in words[3:]]
            if any(len(pair) != 2 for pair in pairs):
                raise FitError(f"{path}, section {section}: a parameter is not name=value")
            unknown = sorted({name for name, _ in pairs} - set(Coefficients.names()))
            if unknown:
                raise FitError(f"{path}, section {section}: the model has no parameter {unknown[0]}")
            sets[section] = Coefficients.from_parameters(dict(pairs))
        else:
            raise FitError(f"{path}: unexpected line: {line.strip()}")
    if not sets:
        raise FitError(f"{path} holds no model card")
    return sets


def write_library(path, sets, comments):
    """A model library with one section and card for each coefficient set, below the comment lines."""
    lines = [f"* {comment}" if comment else "*" for comment in comments]
    for section, coefficients in sets.items():
        lines += ["", f".lib {section}", f".model {CARD} pistune_bq"]
        lines += [f"+ {name}={value:.9g}" for name, value in coefficients.parameters().items()]
        lines.append(f".endl {section}")
    Path(path).write_text("\n".join(lines) + "\n")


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


def fit_f0(points):
    """ln f0 and its condition terms from f0 sweeps at several temperatures and supplies, each point
    (temp, vdd, fcodes, f0). Returns the f0 coefficients and the condition terms."""
    rows, values = [], []
    for temp, vdd, fcodes, f0 in points:
        codes, f0 = _sweep(fcodes, f0, FCODES, "f0")
        if np.any(f0 <= 0):
            raise FitError("f0 sweep holds a frequency that is not positive")
        u = fcode_axis(codes)
        products = condition_products(temp, vdd)
        rows.append(np.column_stack([u ** power for power in range(F0_DEGREE + 1)]
                                    + [product * u ** power for product in products
                                       for power in range(CONDITION_DEGREE + 1)]))
        values.append(np.log(f0))
    if not rows:
        raise FitError("no f0 sweep to fit")
    matrix = np.vstack(rows)
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.concatenate(values), rcond=None)
    if rank < matrix.shape[1]:
        conditions = sorted({(temp, vdd) for temp, vdd, *_ in points})
        raise FitError(f"the sweeps' temperatures and supplies {conditions} cannot set every condition term")
    width = CONDITION_DEGREE + 1
    rest = solution[F0_DEGREE + 1:]
    return (tuple(float(value) for value in solution[:F0_DEGREE + 1]),
            tuple(tuple(float(value) for value in rest[index * width:(index + 1) * width])
                  for index in range(len(CONDITION_TERMS))))


def fit_inverse_q(f0_sweep, q_sweep, fcode, qcode):
    """1/Q from the f0 sweep at the trimmed Q code, (fcodes, inverse_q), and the Q sweep at the
    trimmed f0 code, (qcodes, inverse_q), at once: a curve in the Q code and a term in the f0 code.
    Returns the Q code curve and the f0 code term."""
    if not (0 <= fcode < FCODES and 0 <= qcode < QCODES):
        raise FitError(f"trimmed codes out of range: fcode {fcode}, qcode {qcode}")
    fcodes, f0_inverse_q = _sweep(f0_sweep[0], f0_sweep[1], FCODES, "f0")
    qcodes, q_inverse_q = _sweep(q_sweep[0], q_sweep[1], QCODES, "Q")

    def rows(u, v):
        return np.column_stack([v ** power for power in range(Q_DEGREE + 1)]
                               + [u ** power for power in range(1, F0_TERM_DEGREE + 1)])

    u_trim, v_trim = fcode_axis(fcode), qcode_axis(qcode)
    matrix = np.vstack([rows(fcode_axis(fcodes), np.full(FCODES, v_trim)),
                        rows(np.full(QCODES, u_trim), qcode_axis(qcodes))])
    solution, *_ = np.linalg.lstsq(matrix, np.concatenate([f0_inverse_q, q_inverse_q]), rcond=None)
    return (tuple(float(value) for value in solution[:Q_DEGREE + 1]),
            tuple(float(value) for value in solution[Q_DEGREE + 1:]))


def largest_error_pct(reference, other):
    """Largest relative difference of other from reference, in percent."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.shape != other.shape or not len(reference):
        raise FitError(f"{len(other)} values to compare with {len(reference)}")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(other))) or np.any(reference <= 0):
        raise FitError("a frequency to compare is missing or not positive")
    return float(100 * np.max(np.abs(other / reference - 1)))
