import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, measure, model, response
from pistune.model_tester import compile_model, model_responses
from pistune.tester import FCODE_BITS, QCODE_BITS, Tester

# one log sweep for every code of the model at once, 0.02 % apart
MODEL_SWEEP = (40e6, 1e9, 12000)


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


def transistor_sweeps(result):
    """The f0 codes and the two halves of the Q codes at once, in three testers of their own,
    so that the slow Q codes at ss do not set the bench's time alone."""
    half = 2 ** QCODE_BITS // 2
    with ThreadPoolExecutor(max_workers=3) as pool:
        f0_sweep = pool.submit(bench.f0_codes, result)
        low = pool.submit(q_codes, result, range(half - 1, -1, -1), "q_codes_low")
        high = pool.submit(q_codes, result, range(half, 2 ** QCODE_BITS), "q_codes_high")
        q_sweep = low.result()[::-1] + high.result()
        return np.array(f0_sweep.result()), np.array(q_sweep)


def model_f0(folder, coefficients, qcode):
    """Peak frequency of the compiled model at every f0 code and the trimmed Q code."""
    osdi = compile_model(folder)
    codes = [(code, qcode) for code in range(2 ** FCODE_BITS)]
    freqs, responses = model_responses(folder, osdi, coefficients, codes, MODEL_SWEEP,
                                       vdd=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    return np.array([response.peak(freqs, h)[0] for h in responses])


def run():
    result = bench.sweep_codes()

    # the transistors at this run's corner and temperature
    f0_sweep, q_sweep = transistor_sweeps(result)
    steps = measure.code_steps_pct(f0_sweep[:, 0])
    gain = q_sweep[result.qcode, 2]

    # fit, then the model over the same f0 sweep
    fcodes = np.arange(2 ** FCODE_BITS)
    coefficients = model.fit((fcodes, f0_sweep[:, 0], f0_sweep[:, 1]),
                             (np.arange(2 ** QCODE_BITS), q_sweep[:, 1]),
                             result.fcode, result.qcode, gain)
    print("model " + " ".join(f"{name}={value:.6g}" for name, value in coefficients.parameters().items()),
          file=sys.stderr)
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    simulated = model_f0(folder, coefficients, result.qcode)
    (folder / "coefficients.json").write_text(json.dumps(
        {"fcode": result.fcode, "qcode": result.qcode, **coefficients.parameters()}, indent=1) + "\n")
    np.savetxt(folder / "sweeps.txt", np.column_stack([fcodes, f0_sweep[:, :2], simulated]),
               header="fcode f0_hz inverse_q model_f0_hz", fmt="%.9g")
    np.savetxt(folder / "q_sweep.txt", np.column_stack([np.arange(2 ** QCODE_BITS), q_sweep[:, :2]]),
               header="qcode f0_hz inverse_q", fmt="%.9g")
    inverse_q = coefficients.inverse_q_at(result.fcode, np.arange(2 ** QCODE_BITS))

    bench.figure("f0_step_max_pct", max(steps), 3)
    bench.figure("f0_step_min_pct", min(steps), 3)
    bench.figure("f0_low_mhz", f0_sweep[0, 0] / 1e6, 2)
    bench.figure("f0_high_mhz", f0_sweep[-1, 0] / 1e6, 2)
    bench.figure("f0_error_pct", model.largest_error_pct(f0_sweep[:, 0], simulated), 3)
    bench.figure("inverse_q_error", float(np.max(np.abs(inverse_q - q_sweep[:, 1]))), 4)


bench.main(run)
