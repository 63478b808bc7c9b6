import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, measure, model
from pistune.model_tester import model_f0
from pistune.tester import FCODE_BITS


def run():
    # the shipped card of this run's process, judged at the run's supply and temperature
    process = os.environ["SIGNOFF_PROCESS"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    cards = model.read_library()
    if process not in cards:
        raise SystemExit(f"model: {model.LIBRARY} has no card for process {process}")
    coefficients = cards[process]

    # the transistors at this run's corner and temperature, with the codes of the 27 C trim
    result = bench.sweep_codes()
    f0_sweep = np.array(bench.f0_codes(result))
    steps = measure.code_steps_pct(f0_sweep[:, 0])

    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    fcodes = np.arange(2 ** FCODE_BITS)
    simulated = model_f0(folder, coefficients, [(code, result.qcode) for code in fcodes], vdd, temp)
    (folder / "coefficients.json").write_text(json.dumps(
        {"process": process, "vdd": vdd, "temp": temp, "fcode": result.fcode, "qcode": result.qcode,
         **coefficients.parameters()}, indent=1) + "\n")
    np.savetxt(folder / "sweeps.txt", np.column_stack([fcodes, f0_sweep[:, :2], simulated]),
               header="fcode f0_hz inverse_q model_f0_hz", fmt="%.9g")
    # the card's 1/Q terms hold only at the corner where they were fitted (model/pistune_bq.lib)
    inverse_q = coefficients.inverse_q_at(fcodes, result.qcode)

    bench.figure("q_code", result.qcode, 0)
    bench.figure("f0_step_max_pct", max(steps), 3)
    bench.figure("f0_step_min_pct", min(steps), 3)
    bench.figure("f0_low_mhz", f0_sweep[0, 0] / 1e6, 2)
    bench.figure("f0_high_mhz", f0_sweep[-1, 0] / 1e6, 2)
    bench.figure("f0_error_pct", model.largest_error_pct(f0_sweep[:, 0], simulated), 3)
    bench.figure("f0_error_code", int(np.argmax(np.abs(simulated / f0_sweep[:, 0] - 1))), 0)
    bench.figure("inverse_q_error", float(np.max(np.abs(inverse_q - f0_sweep[:, 1]))), 4)


bench.main(run)
