import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, measure


def run():
    result = bench.sweep_codes()
    sweep = np.array(bench.f0_codes(result))
    steps = measure.code_steps_pct(sweep[:, 0])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    np.savetxt(folder / "steps.txt", np.column_stack([np.arange(len(sweep)), sweep[:, :2]]),
               header="fcode f0_hz inverse_q", fmt="%.9g")

    bench.figure("q_code", result.qcode, 0)
    bench.figure("f0_step_max_pct", max(steps), 3)
    bench.figure("f0_step_min_pct", min(steps), 3)
    bench.figure("f0_step_max_code", int(np.argmax(steps)), 0)
    bench.figure("f0_low_mhz", sweep[0, 0] / 1e6, 2)
    bench.figure("f0_high_mhz", sweep[-1, 0] / 1e6, 2)


bench.main(run)
