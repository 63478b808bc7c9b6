import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench
from pistune.tester import FCODE_BITS, Tester


def run():
    result = bench.trimmed()
    tester = Tester(start=bench.TRIM_NAME)

    # every f0 code at the trimmed q code, at this run's temperature, in order, so that each
    # code starts from the last one's operating point and is looked for one step above its peak
    f0 = []
    for code in range(2 ** FCODE_BITS):
        guess = f0[-1] * (f0[-1] / f0[-2] if len(f0) > 1 else 1) if f0 else None
        f0.append(bench.peak_frequency(tester, code, result.qcode, guess))
    steps = [100 * (high / low - 1) for low, high in zip(f0, f0[1:])]

    bench.figure("f0_step_max_pct", max(steps), 3)
    bench.figure("f0_step_min_pct", min(steps), 3)
    bench.figure("f0_low_mhz", f0[0] / 1e6, 2)
    bench.figure("f0_high_mhz", f0[-1] / 1e6, 2)


bench.main(run)
