import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench
from pistune.tester import FCODE_BITS, QCODE_BITS, Tester


def q_codes(result, codes, name):
    """f0 and signed 1/Q at the given Q codes with the trimmed f0 code, one run a code, each from
    its neighbour's operating point: the Q rail moves the operating point so far between codes
    that a batch run from one code's nodesets takes longer."""
    tester = Tester(start=bench.TRIM_NAME, name=name)
    sweep = []
    for code in codes:
        found = bench.resonance(tester, result.fcode, code, sweep[-1][0] if sweep else result.f0)
        sweep.append((found.f0, 1 / found.q, found.gain))
    return sweep


def run():
    """The sweeps that the model card's 1/Q terms and gain are fitted to (runs/model_fit.py): all
    f0 codes at the trimmed Q code and all Q codes at the trimmed f0 code, the f0 codes and the
    two halves of the Q codes in three testers of their own."""
    result = bench.sweep_codes()
    half = 2 ** QCODE_BITS // 2
    with ThreadPoolExecutor(max_workers=3) as pool:
        f0_sweep = pool.submit(bench.f0_codes, result)
        low = pool.submit(q_codes, result, range(half - 1, -1, -1), "q_codes_low")
        high = pool.submit(q_codes, result, range(half, 2 ** QCODE_BITS), "q_codes_high")
        f0_sweep = np.array(f0_sweep.result())
        q_sweep = np.array(low.result()[::-1] + high.result())

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / "codes.json").write_text(json.dumps(
        {"process": os.environ["SIGNOFF_PROCESS"], "vdd": float(os.environ["SIGNOFF_VDD"]),
         "temp": float(os.environ["SIGNOFF_TEMP"]), "fcode": result.fcode, "qcode": result.qcode,
         "gain": float(q_sweep[result.qcode, 2])}, indent=1) + "\n")
    np.savetxt(folder / "f0_sweep.txt", np.column_stack([np.arange(2 ** FCODE_BITS), f0_sweep[:, :2]]),
               header="fcode f0_hz inverse_q", fmt="%.9g")
    np.savetxt(folder / "q_sweep.txt", np.column_stack([np.arange(2 ** QCODE_BITS), q_sweep[:, :2]]),
               header="qcode f0_hz inverse_q", fmt="%.9g")
    bench.figure("f0_code", result.fcode, 0)
    bench.figure("q_code", result.qcode, 0)
    bench.figure("gain", q_sweep[result.qcode, 2], 3)


bench.main(run)
