import sys

import numpy as np

from pistune import response, trim
from pistune.measure import MeasureError
from pistune.response import MeasurementError
from pistune.tester import SimulationError, Tester

TRIM_TEMP = 27
PEAK_SPAN = 0.5
PEAK_POINTS = 501


def figure(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}", flush=True)


def trimmed():
    """Trims at 27 C in a tester of its own, as every bench that needs codes must."""
    tester = Tester(temp=TRIM_TEMP, name="trim")
    return trim.trim(tester)


def peak_frequency(tester, fcode, qcode):
    """Peak of the response, from the coarse sweep and a fine sweep of 0.2 % steps over +-50 % around it.
    Q may be low or negative away from the trimmed codes, so band edges are not needed here."""
    center, _ = response.peak(trim.COARSE, tester.response(fcode, qcode, trim.COARSE))
    fine = np.linspace(center * (1 - PEAK_SPAN), center * (1 + PEAK_SPAN), PEAK_POINTS)
    frequency, _ = response.peak(fine, tester.response(fcode, qcode, fine))
    return frequency


def main(body):
    try:
        body()
    except (trim.TrimError, SimulationError, MeasureError, MeasurementError) as error:
        print(f"{sys.argv[0]}: {error}", file=sys.stderr)
        sys.exit(1)
