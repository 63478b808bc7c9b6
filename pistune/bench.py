import math
import re
import sys
from pathlib import Path

import numpy as np

from pistune import model, response, trim
from pistune.measure import MeasureError
from pistune.response import MeasurementError
from pistune.tester import FCODE_BITS, SimulationError, Tester

TRIM_TEMP = 27
TRIM_NAME = "trim"
PEAK_SPAN = 0.5
PEAK_POINTS = 501
# f0 codes to an ngspice run, each over the range of every corner's codes, 0.25 % apart
F0_BATCH = 8
F0_RANGE = (60e6, 600e6)
F0_SPACING = 0.0025
# a band narrower than the trim's sweeps resolve, where 1/Q crosses zero: the peak from a sweep of
# +-5 %, then the band from one of +-0.5 %, each 0.01 % and 0.001 % apart
NARROW_SPANS = (0.05, 0.005)
NARROW_POINTS = 1001


def figure(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}", flush=True)


def trimmed():
    """Trims at 27 C in a tester of its own, as every bench that needs codes must."""
    tester = Tester(temp=TRIM_TEMP, name=TRIM_NAME)
    return trim.trim(tester)


def sweep_codes():
    """The trimmed codes, or the last codes of a trim that missed its window, since a code sweep
    needs a Q code to hold and not a trimmed die."""
    try:
        return trimmed()
    except trim.TrimError as error:
        if error.last is None:
            raise
        fcode, qcode, last = error.last
        print(f"trim failed, so the sweeps hold its last codes: {error}", file=sys.stderr)
        return trim.TrimResult(fcode, qcode, last.f0, last.q, 0, 0)


def resonance(tester, fcode, qcode, guess):
    """f0, signed Q and band edges at one pair of codes by the trim's sweeps around guess, or by
    two narrow sweeps where the band is too narrow for them."""
    try:
        return trim.characterize(tester, fcode, qcode, guess)
    except trim.TrimError as error:
        wide = error
    try:
        freqs = np.linspace(guess * (1 - NARROW_SPANS[0]), guess * (1 + NARROW_SPANS[0]), NARROW_POINTS)
        center, _ = response.peak(freqs, tester.response(fcode, qcode, freqs))
        freqs = np.linspace(center * (1 - NARROW_SPANS[1]), center * (1 + NARROW_SPANS[1]), NARROW_POINTS)
        return response.measure(freqs, tester.response(fcode, qcode, freqs))
    except MeasurementError as error:
        raise MeasurementError(f"{wide}; narrow sweeps at fcode {fcode}, qcode {qcode}: {error}") from error


def batch_sweep(tester, codes, low, high):
    """f0, signed 1/Q and peak gain at each pair of codes from one ngspice run over one log sweep
    from low to high; a code whose band it does not resolve is measured again on its own around its peak."""
    points = round(math.log(high / low) / math.log(1 + F0_SPACING)) + 1
    freqs = np.geomspace(low, high, points)
    figures = []
    for (fcode, qcode), h in zip(codes, tester.responses(codes, freqs)):
        try:
            found = response.measure(freqs, h)
        except MeasurementError:
            found = resonance(tester, fcode, qcode, freqs[np.argmax(np.abs(h))])
        figures.append((found.f0, 1 / found.q, found.gain))
    return figures


def f0_codes(result):
    """f0, signed 1/Q and peak gain at every f0 code with the trimmed Q code, F0_BATCH codes to an
    ngspice run, each over the whole range that f0 can take, so that no code's f0 need be predicted."""
    tester = Tester(start=TRIM_NAME, name="f0_codes")
    sweep = []
    for start in range(0, 2 ** FCODE_BITS, F0_BATCH):
        codes = [(code, result.qcode) for code in range(start, start + F0_BATCH)]
        sweep += batch_sweep(tester, codes, *F0_RANGE)
    return sweep


def peak_frequency(tester, fcode, qcode):
    """Peak of the response, from the coarse sweep and a fine sweep of 0.2 % steps over +-50 % around it.
    Q may be low or negative away from the trimmed codes, so band edges are not needed here."""
    center, _ = response.peak(trim.COARSE, tester.response(fcode, qcode, trim.COARSE))
    fine = np.linspace(center * (1 - PEAK_SPAN), center * (1 + PEAK_SPAN), PEAK_POINTS)
    frequency, _ = response.peak(fine, tester.response(fcode, qcode, fine))
    return frequency


def core_lines(netlist):
    """The lines of the biquad subcircuit below its header, continuations joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    if ".subckt biquad" not in text:
        raise MeasureError(f"{netlist} holds no biquad")
    return text.split(".subckt biquad", 1)[1].split(".ends", 1)[0].splitlines()[1:]


def core_roles(netlist):
    """Role and model of each device of the core, found by where it connects, since the schematic
    names its devices and the extracted core does not. Roles: inv1 (INV1, INV2), neutralization,
    cross (INV3, INV4), shorted_n and shorted_p (INV5, INV6), mnf, mpf, floor, gate_bias (MNF's gate
    resistors) and tail (the cross pair's tail resistors). Dummies tied to a rail get none."""
    roles = {}
    for line in core_lines(netlist):
        words = line.split()
        model = next((word for word in words[1:] if word in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")), None)
        if not words or not words[0].lower().startswith("x") or model is None:
            continue
        name = words[0].lower()
        drain, gate, source = (word.lower() for word in words[1:4])
        if model == "rppd":
            # the floor resistors run from an output to an input, the gate resistors from vcn; the others
            # are the cross pair's tails
            if {drain, gate} & {"xp", "xn"}:
                roles[name] = ("floor", model)
            else:
                roles[name] = ("gate_bias" if "vcn" in (drain, gate) else "tail", model)
        elif gate in ("xp", "xn"):
            roles[name] = ("neutralization" if drain == source else "inv1", model)
        elif gate in ("outp", "outn"):
            shorted = "shorted_n" if model == "sg13_lv_nmos" else "shorted_p"
            roles[name] = (shorted if gate == drain or gate == source else "cross", model)
        elif gate in ("vcn", "gfp", "gfn"):
            roles[name] = ("mnf", model)
        elif gate == "vcp":
            roles[name] = ("mpf", model)
    if not roles:
        raise MeasureError(f"no core devices found in {netlist}")
    return roles


def main(body):
    try:
        body()
    except (trim.TrimError, SimulationError, MeasureError, MeasurementError, model.FitError) as error:
        print(f"{sys.argv[0]}: {error}", file=sys.stderr)
        sys.exit(1)
