import re
import sys
from pathlib import Path

import numpy as np

from pistune import model, response, trim
from pistune.measure import MeasureError
from pistune.response import MeasurementError
from pistune.tester import SimulationError, Tester

TRIM_TEMP = 27
TRIM_NAME = "trim"
PEAK_SPAN = 0.5
PEAK_POINTS = 501


def figure(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}", flush=True)


def trimmed():
    """Trims at 27 C in a tester of its own, as every bench that needs codes must."""
    tester = Tester(temp=TRIM_TEMP, name=TRIM_NAME)
    return trim.trim(tester)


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
