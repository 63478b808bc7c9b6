import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, measure, trim
from pistune.tester import Tester

# a Q of 30 still falls about 23 dB between the windows, and a growing ring rises
EARLY = (20e-9, 70e-9)
LATE = (150e-9, 200e-9)


def run():
    result = bench.trimmed()
    tester = Tester(start=bench.TRIM_NAME)

    # the 27 C codes at this run's temperature
    resonance = trim.characterize(tester, result.fcode, result.qcode)
    time, voltage = tester.step(result.fcode, result.qcode, stop=LATE[1] + 1e-9)

    bench.figure("q", resonance.q, 2)
    bench.figure("f0_shift_pct", 100 * (resonance.f0 / result.f0 - 1), 2)
    bench.figure("ring_decay_db", measure.envelope_fall_db(time, voltage, EARLY, LATE), 1)


bench.main(run)
