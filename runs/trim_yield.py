"""Trim yield on the Verilog-A model over dies drawn from the mismatch spread of the trim
samples in the given signoff folder: python3 runs/trim_yield.py build/records/signoff doc/records"""
import json
import math
import os
import re
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import model, trim
from pistune.model_tester import ModelTester, compile_model

DIES = 256
SEED = 20261224
FIGURE = re.compile(r"^(f0_mhz|q|f0_code|q_code) = (\S+)$", re.M)


def sample_offsets(source, coefficients):
    """Offsets of ln f0 and 1/Q of each trimmed mismatch sample from the typical model at its codes."""
    offsets = []
    for log in sorted((source / "spec" / "trim").glob("tt_temp_27_sample_*/command.log")):
        figures = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
        if len(figures) != 4:
            raise SystemExit(f"trim_yield: {log} lacks the trimmed figures")
        fcode, qcode = int(figures["f0_code"]), int(figures["q_code"])
        offsets.append((math.log(figures["f0_mhz"] * 1e6 / coefficients.f0_at(fcode)),
                        1 / figures["q"] - coefficients.inverse_q_at(fcode, qcode)))
    if len(offsets) < 2:
        raise SystemExit(f"trim_yield: fewer than two trim samples in {source}")
    return np.array(offsets)


def trim_die(job):
    index, coefficients, osdi, folder, f0_offset, inverse_q_offset = job
    tester = ModelTester(coefficients, osdi, folder, name=f"die_{index}",
                         f0_offset=f0_offset, inverse_q_offset=inverse_q_offset)
    try:
        result = trim.trim(tester, report=lambda line: None)
        return (index, f0_offset, inverse_q_offset, result.fcode, result.qcode, result.f0 / 1e6, result.q,
                result.passes, result.sweeps, "")
    except trim.TrimError as error:
        return (index, f0_offset, inverse_q_offset, -1, -1, math.nan, math.nan, 0, 0, str(error))


def main(source, target):
    source, target = Path(source), Path(target)
    run = source / "spec" / "model" / "tt" / "model"
    if not (run / "coefficients.json").is_file():
        sys.exit(f"trim_yield: no model bench run at tt in {source}")
    coefficients = model.Coefficients.from_parameters(json.loads((run / "coefficients.json").read_text()))
    offsets = sample_offsets(source, coefficients)
    spread = offsets.std(axis=0, ddof=1)

    # dies drawn around the typical model, one folder each
    folder = source / "trim_yield"
    osdi = compile_model(folder)
    draws = np.random.default_rng(SEED).normal(0.0, spread, size=(DIES, 2))
    jobs = [(index, coefficients, osdi, folder, float(f0), float(inverse_q))
            for index, (f0, inverse_q) in enumerate(draws)]
    with Pool(int(os.environ.get("JOBS", os.cpu_count() or 1))) as pool:
        rows = pool.map(trim_die, jobs)

    target.mkdir(parents=True, exist_ok=True)
    with open(target / "trim_yield.csv", "w") as table:
        table.write(f"# made by runs/trim_yield.py from {run} and {len(offsets)} trim samples, seed {SEED}\n")
        table.write("die,f0_offset,inverse_q_offset,f0_code,q_code,f0_mhz,q,passes,sweeps,failure\n")
        for row in rows:
            table.write(",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) + "\n")

    trimmed = [row for row in rows if not row[-1]]
    inside = [row for row in trimmed if 197 <= row[5] <= 203 and 8 <= row[6] <= 12]
    sweeps = np.array([row[8] for row in trimmed])
    passes = np.bincount([row[7] for row in trimmed])
    print(f"spread of {len(offsets)} samples: ln f0 {spread[0]:.4f}, 1/Q {spread[1]:.4f}")
    print(f"{len(inside)} of {DIES} dies within 197 to 203 MHz and Q 8 to 12, {DIES - len(trimmed)} failed")
    print("passes: " + ", ".join(f"{count} dies in {number}" for number, count in enumerate(passes) if count))
    print(f"sweeps: median {np.median(sweeps):g}, worst {sweeps.max()}")
    print(f"f0 codes {min(row[3] for row in trimmed)} to {max(row[3] for row in trimmed)}, "
          f"Q codes {min(row[4] for row in trimmed)} to {max(row[4] for row in trimmed)}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
