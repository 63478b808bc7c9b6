"""The full code map of f0 and signed Q on the Verilog-A model, at each corner whose model bench
ran in the given signoff folder: python3 runs/code_map.py build/records/signoff doc/records"""
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import model, response
from pistune.model_tester import compile_model, model_responses

CORNERS = ("tt", "ss", "ff")
SWEEP = (60e6, 600e6, 4000)


def code_map(run, folder):
    """The map with the card that the model bench judged, at the supply and temperature of its run."""
    card = json.loads((run / "coefficients.json").read_text())
    coefficients = model.Coefficients.from_parameters(card)
    osdi = compile_model(folder)
    rows = []
    for qcode in range(model.QCODES):
        codes = [(fcode, qcode) for fcode in range(model.FCODES)]
        freqs, responses = model_responses(folder, osdi, coefficients, codes, SWEEP, name=f"map_q{qcode}",
                                           vdd=card["vdd"], temp=card["temp"])
        for (fcode, _), h in zip(codes, responses):
            # a code whose band the sweep cannot resolve is kept as a gap and counted
            try:
                resonance = response.measure(freqs, h)
                rows.append((fcode, qcode, resonance.f0 / 1e6, resonance.q))
            except response.MeasurementError:
                rows.append((fcode, qcode, np.nan, np.nan))
    return rows


def main(source, target):
    source, target = Path(source), Path(target)
    target.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        run = source / "spec" / "model" / corner / "model"
        if not (run / "coefficients.json").is_file():
            sys.exit(f"code_map: no model bench run at {corner} in {source}")
        rows = code_map(run, source / "code_map" / corner)
        table = np.array(rows)
        np.savetxt(target / f"code_map_{corner}.csv", table, delimiter=",", fmt=["%d", "%d", "%.3f", "%.3f"],
                   header=f"made by runs/code_map.py from {run}\nfcode,qcode,f0_mhz,q", comments="# ")
        stable = table[table[:, 3] > 0]
        print(f"{corner}: f0 {np.nanmin(table[:, 2]):.2f} to {np.nanmax(table[:, 2]):.2f} MHz, "
              f"Q {stable[:, 3].min():.2f} to {stable[:, 3].max():.2f}, "
              f"{np.sum(table[:, 3] < 0)} of {len(table)} codes with right-half-plane poles, "
              f"{np.sum(np.isnan(table[:, 3]))} unresolved")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
