import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, response, trim
from pistune.tester import FCODE_BITS, Tester

SPAN = 0.2
POINTS = 201


def peak_frequency(tester, fcode, qcode):
    """Peak of the response, from the coarse sweep and a fine sweep of 0.2 % steps around it.
    Q may be low or negative away from the trimmed code, so band edges are not needed here."""
    center, _ = response.peak(trim.COARSE, tester.response(fcode, qcode, trim.COARSE))
    fine = np.linspace(center * (1 - SPAN), center * (1 + SPAN), POINTS)
    frequency, _ = response.peak(fine, tester.response(fcode, qcode, fine))
    return frequency


def run():
    result = bench.trimmed()
    tester = Tester()

    # every f0 code at the trimmed q code, at this run's temperature
    f0 = [peak_frequency(tester, code, result.qcode) for code in range(2 ** FCODE_BITS)]
    steps = [100 * (high / low - 1) for low, high in zip(f0, f0[1:])]

    bench.figure("f0_step_max_pct", max(steps), 3)
    bench.figure("f0_step_min_pct", min(steps), 3)
    bench.figure("f0_low_mhz", f0[0] / 1e6, 2)
    bench.figure("f0_high_mhz", f0[-1] / 1e6, 2)


bench.main(run)
