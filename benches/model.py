import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench
from pistune.tester import FCODE_BITS, Tester


def run():
    result = bench.trimmed()
    tester = Tester()

    # every f0 code at the trimmed q code, at this run's temperature
    f0 = [bench.peak_frequency(tester, code, result.qcode) for code in range(2 ** FCODE_BITS)]
    steps = [100 * (high / low - 1) for low, high in zip(f0, f0[1:])]

    bench.figure("f0_step_max_pct", max(steps), 3)
    bench.figure("f0_step_min_pct", min(steps), 3)
    bench.figure("f0_low_mhz", f0[0] / 1e6, 2)
    bench.figure("f0_high_mhz", f0[-1] / 1e6, 2)


bench.main(run)
