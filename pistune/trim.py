import argparse
import math
import sys
from dataclasses import dataclass
from typing import Callable, Protocol

import numpy as np

from pistune import response
from pistune.response import MeasurementError

TARGET_F0 = 200e6
TARGET_Q = 10.0
F0_WINDOW = (197e6, 203e6)
Q_WINDOW = (8.0, 12.0)

FCODES = 64
QCODES = 32
START_FCODE = 32
START_QCODE = 0

# nominal code steps, ln(f0) per f code and 1/Q per q code near Q = 10
F0_STEP = math.log(1.013)
INVERSE_Q_STEP = 0.015

HYSTERESIS = 0.25
REPEAT = 0.5
MAX_PASSES = 4

COARSE = np.geomspace(50e6, 1e9, round(30 * math.log10(1e9 / 50e6)) + 1)
FINE_POINTS = 201
Q_MIN = 2.0

# one sweep of 0.25 % steps around a predicted f0, once a first measurement gives one
NEAR_SPAN = 0.3
NEAR_POINTS = 211

# a code is kept without measuring its neighbour when its error is within this part of a step
ACCEPT = 0.5

# the first jump of the Q climb goes this part of the way, since the slope is not known yet
FIRST_Q_JUMP = 0.5

# late ringing must fall below this fraction of the early ringing
DECAY_LIMIT = 0.5


class TrimError(Exception):
    """A trim that failed, with the codes and figures of its last measurement when it made one."""

    def __init__(self, message, last=None):
        super().__init__(message)
        self.last = last


class Tester(Protocol):
    def response(self, fcode: int, qcode: int, freqs: np.ndarray) -> np.ndarray: ...

    def step(self, fcode: int, qcode: int) -> tuple[np.ndarray, np.ndarray]: ...


@dataclass(frozen=True)
class TrimResult:
    fcode: int
    qcode: int
    f0: float
    q: float
    passes: int
    sweeps: int


def ringing_ratio(time, voltage):
    """Late over early ringing envelope of a step record."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 12:
        raise ValueError("step record must be two equal arrays of at least 12 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("step record contains NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("step time must be strictly increasing")

    third = (time[-1] - time[0]) / 3
    early = voltage[time <= time[0] + third]
    late = voltage[time >= time[-1] - third]
    settled = np.median(late)
    early_swing = np.max(np.abs(early - settled))
    if early_swing == 0:
        raise ValueError("no response to the step")
    return float(np.max(np.abs(late - settled)) / early_swing)


def _pick(current, errors, step):
    best = min(errors, key=errors.get)
    if current in errors and errors[current] - errors[best] < HYSTERESIS * step:
        return current
    return best


def _repeats(previous, current):
    return (abs(math.log(current.f0 / previous.f0)) <= REPEAT * F0_STEP
            and abs(1 / current.q - 1 / previous.q) <= REPEAT * INVERSE_Q_STEP)


def _kept(error, slope, start):
    """Whether a code is near enough to the target to skip its neighbour. The code a pass started
    from keeps its place unless the neighbour would be better by the hysteresis."""
    share = (1 + HYSTERESIS) / 2 if start else ACCEPT
    return abs(error) <= share * slope


class _Session:
    def __init__(self, tester):
        self.tester = tester
        self.last = None
        self.sweeps = 0
        # local slopes, ln f0 and 1/Q per code, from the last two codes measured apart
        self.f0_slope = F0_STEP
        self.q_slope = None

    def fail(self, reason):
        if self.last is None:
            return TrimError(f"{reason}. No figures measured")
        fcode, qcode, resonance = self.last
        return TrimError(f"{reason}. Last figures f0 {resonance.f0 / 1e6:.2f} MHz, "
                         f"Q {resonance.q:.2f} at fcode {fcode}, qcode {qcode}", self.last)

    def sweep(self, fcode, qcode, freqs):
        self.sweeps += 1
        return self.tester.response(fcode, qcode, freqs.copy())

    def measure(self, fcode, qcode, guess=None):
        """One sweep around a predicted f0; the coarse sweep for the peak and the fine sweep
        around it when there is no prediction or the band is not inside the first sweep."""
        try:
            if guess is not None:
                near = np.geomspace(guess / (1 + NEAR_SPAN), guess * (1 + NEAR_SPAN), NEAR_POINTS)
                try:
                    resonance = response.measure(near, self.sweep(fcode, qcode, near))
                    self.last = (fcode, qcode, resonance)
                    return resonance
                except MeasurementError:
                    pass
            center, _ = response.peak(COARSE, self.sweep(fcode, qcode, COARSE))
            fine = np.linspace(center * (1 - 1 / Q_MIN), center * (1 + 1 / Q_MIN), FINE_POINTS)
            resonance = response.measure(fine, self.sweep(fcode, qcode, fine))
        except MeasurementError as error:
            raise self.fail(f"measurement at fcode {fcode}, qcode {qcode} failed: {error}") from error
        self.last = (fcode, qcode, resonance)
        return resonance

    def search_f0(self, fcode, qcode, current):
        # predict the code from the local slope of ln f0, measure it, and repeat until a code is
        # within half a step or two adjacent codes bracket the target
        points = {fcode: current}
        low, high = -1, FCODES
        code = fcode
        while True:
            error = math.log(TARGET_F0 / points[code].f0)
            if error > 0:
                low = max(low, code)
            else:
                high = min(high, code)
            if high - low <= 1 or _kept(error, self.f0_slope, code == fcode):
                break

            guess = min(max(code + round(error / self.f0_slope), low + 1), high - 1)
            if guess in points or guess == code:
                guess = (low + high) // 2
            if guess in points or not 0 <= guess < FCODES:
                break
            predicted = points[code].f0 * math.exp(self.f0_slope * (guess - code))
            points[guess] = self.measure(guess, qcode, predicted)
            slope = math.log(points[guess].f0 / points[code].f0) / (guess - code)
            if F0_STEP / 4 <= slope <= 4 * F0_STEP:
                self.f0_slope = slope
            code = guess

        errors = {code: abs(math.log(point.f0 / TARGET_F0)) for code, point in points.items()}
        chosen = _pick(fcode, errors, self.f0_slope)
        return chosen, points[chosen]

    def search_q(self, fcode, qcode, current):
        # Codes above the target can be unstable, so the search climbs from a code below the
        # target and never walks down through codes above it.
        target = 1 / TARGET_Q
        slope = self.q_slope or INVERSE_Q_STEP
        points = {qcode: current}
        low = qcode
        if 1 / current.q < target:
            if current.q > 0 and _kept(1 / current.q - target, slope, True):
                return qcode, current
            low = None
            starts = [qcode - 1, 0] if current.q > 0 else [0]
            for code in starts:
                if 0 <= code < qcode and code not in points:
                    points[code] = self.measure(fcode, code, current.f0)
                    if 1 / points[code].q >= target:
                        low = code
                        break

        if low is not None:
            above = [code for code in points if code > low and 1 / points[code].q < target]
            high = min(above, default=QCODES)
            while high - low > 1:
                error = 1 / points[low].q - target
                if _kept(error, self.q_slope or INVERSE_Q_STEP, low == qcode):
                    break
                if self.q_slope is None:
                    step = max(1, int(FIRST_Q_JUMP * error / INVERSE_Q_STEP))
                else:
                    step = max(1, int(error / self.q_slope))
                code = min(low + step, high - 1)
                points[code] = self.measure(fcode, code, points[low].f0)
                slope = (1 / points[low].q - 1 / points[code].q) / (code - low)
                if slope > 0:
                    self.q_slope = slope
                if 1 / points[code].q >= target:
                    low = code
                else:
                    high = code

        errors = {code: abs(1 / point.q - target) for code, point in points.items()}
        chosen = _pick(qcode, errors, self.q_slope or INVERSE_Q_STEP)
        return chosen, points[chosen]


def characterize(tester: Tester, fcode: int, qcode: int, guess: float | None = None) -> response.Resonance:
    """f0, signed Q and band edges at one pair of codes, by the sweeps of the trim: one around
    guess when it is given and holds the band, else the coarse and fine sweeps."""
    return _Session(tester).measure(fcode, qcode, guess)


def _stderr(line):
    print(line, file=sys.stderr)


def trim(tester: Tester, fcode: int = START_FCODE, qcode: int = START_QCODE,
         report: Callable[[str], None] = _stderr) -> TrimResult:
    """Trim f0 to 200 MHz and Q to 10, raising TrimError on any failure."""
    if not (0 <= fcode < FCODES and 0 <= qcode < QCODES):
        raise ValueError(f"start codes fcode {fcode}, qcode {qcode} out of range")
    session = _Session(tester)

    # passes, each from a fresh measurement at the present codes
    current = None
    for number in range(1, MAX_PASSES + 1):
        previous, current = current, session.measure(fcode, qcode, current.f0 if current else None)
        if previous is not None and not _repeats(previous, current):
            raise session.fail(f"figures at fcode {fcode}, qcode {qcode} do not repeat "
                               f"(f0 {previous.f0 / 1e6:.2f} MHz, Q {previous.q:.2f} before)")

        new_fcode, current = session.search_f0(fcode, qcode, current)
        new_qcode, current = session.search_q(new_fcode, qcode, current)
        changed = (new_fcode, new_qcode) != (fcode, qcode)
        fcode, qcode = new_fcode, new_qcode
        session.last = (fcode, qcode, current)
        report(f"pass {number}: fcode {fcode} qcode {qcode} f0 {current.f0 / 1e6:.2f} MHz Q {current.q:.2f} "
               f"after {session.sweeps} sweeps")
        if not changed:
            break
    else:
        raise session.fail(f"no convergence in {MAX_PASSES} passes")

    # acceptance window
    if not (F0_WINDOW[0] <= current.f0 <= F0_WINDOW[1] and Q_WINDOW[0] <= current.q <= Q_WINDOW[1]):
        raise session.fail(f"outside the acceptance window of {F0_WINDOW[0] / 1e6:.0f} to "
                           f"{F0_WINDOW[1] / 1e6:.0f} MHz and Q {Q_WINDOW[0]:.0f} to {Q_WINDOW[1]:.0f}")

    # step ringing
    try:
        time, voltage = tester.step(fcode, qcode)
        ratio = ringing_ratio(time, voltage)
    except (TypeError, ValueError) as error:
        raise session.fail(f"unusable step record at fcode {fcode}, qcode {qcode}: {error}") from error
    if ratio >= DECAY_LIMIT:
        raise session.fail(f"step ringing does not decay (late over early envelope {ratio:.2f})")

    return TrimResult(fcode, qcode, current.f0, current.q, number, session.sweeps)


def main(argv: list[str] | None, tester_factory: Callable[[], Tester]) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m pistune.trim",
        description="Trim the pistune bandpass to 200 MHz and Q 10. Figures go to stdout "
                    "as 'name = number' lines, progress and errors to stderr.")
    parser.add_argument("--fcode", type=int, default=START_FCODE, metavar="CODE",
                        help=f"f0 code the search starts from, 0 to {FCODES - 1} (default {START_FCODE})")
    parser.add_argument("--qcode", type=int, default=START_QCODE, metavar="CODE",
                        help=f"Q code the search starts from, 0 to {QCODES - 1} (default {START_QCODE})")
    arguments = parser.parse_args(argv)
    if not 0 <= arguments.fcode < FCODES:
        parser.error(f"--fcode must be 0 to {FCODES - 1}")
    if not 0 <= arguments.qcode < QCODES:
        parser.error(f"--qcode must be 0 to {QCODES - 1}")

    tester = tester_factory()
    try:
        result = trim(tester, arguments.fcode, arguments.qcode)
    except TrimError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    print(f"f0_mhz = {result.f0 / 1e6:.2f}")
    print(f"q = {result.q:.2f}")
    print(f"f0_code = {result.fcode}")
    print(f"q_code = {result.qcode}")
    print(f"passes = {result.passes}")
    print(f"sweeps = {result.sweeps}")
    return 0


def _ngspice_tester():
    try:
        from pistune.tester import Tester as NgspiceTester
    except ModuleNotFoundError as error:
        if error.name != "pistune.tester":
            raise
        sys.exit("pistune.trim: pistune.tester is not installed, so there is no tester to trim with")
    return NgspiceTester()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], _ngspice_tester))
