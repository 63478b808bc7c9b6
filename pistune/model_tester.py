import subprocess
from pathlib import Path

import numpy as np

from pistune import response

from pistune.tester import (FCODE_BITS, LOAD_FARADS, LOAD_OHMS, QCODE_BITS, ROOT, VREF,
                            SimulationError, Tester, _bits)

SOURCE = ROOT / "model" / "pistune_bq.va"
# one log sweep for every code of the model at once, 0.02 % apart
PEAK_SWEEP = (40e6, 1e9, 12000)


def compile_model(folder):
    """The Verilog-A model compiled by OpenVAF into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "pistune_bq.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise SimulationError(f"openvaf failed on {SOURCE}: {result.stdout}{result.stderr}")
    return osdi


class ModelTester(Tester):
    """The tester's sources, pins and load around the Verilog-A model of one die instead of the
    transistors. A die differs from the fitted model by an offset of ln f0 and one of 1/Q."""

    def __init__(self, coefficients, osdi, folder, name="model", vdd=1.2, temp=27.0, f0_offset=0.0,
                 inverse_q_offset=0.0):
        # the model needs no kit models, so the compiled model stands in for header and netlist
        super().__init__(temp=temp, folder=folder, header=osdi, netlist=osdi, vdd=vdd, name=name)
        parameters = coefficients.parameters()
        parameters["f0_a0"] += f0_offset
        parameters["q_b0"] += inverse_q_offset
        self.parameters = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
        init = self.folder / ".spiceinit"
        init.write_text(init.read_text() + f"osdi '{Path(osdi).resolve()}'\n")

    def models(self):
        return [f".temp {self.temp}", f".model pistune_bq_die pistune_bq {self.parameters}"]

    def instance(self, pins):
        return f"ndut vdd 0 vref inp inn voutp voutn {' '.join(pins)} pistune_bq_die"

    def _keep_operating_point(self, path, fcode, qcode):
        # the model's operating point is found at once, so there is nothing to keep
        pass


def model_responses(folder, osdi, coefficients, codes, sweep, name="model_sweep", vdd=1.2, temp=27.0):
    """Differential response of the model at each (fcode, qcode) pair of codes at the supply vdd and
    temperature temp, every copy with its own code pins and the mixer load, in one AC run over
    sweep = (start, stop, points per decade). Returns the frequencies and one row of response for
    each pair."""
    runner = ModelTester(coefficients, osdi, folder, name="sweeps", vdd=vdd, temp=temp)
    lines = [line.replace("pistune_bq_die", "bq") for line in runner.models()]
    lines += [f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}", f"vref vref 0 {VREF}",
              "vinp inp 0 dc 0 ac 0.5", "vinn inn 0 dc 0 ac 0.5 180"]
    for index, (fcode, qcode) in enumerate(codes):
        bits = _bits(fcode, FCODE_BITS, 1) + _bits(qcode, QCODE_BITS, 1)
        pins = " ".join("high" if bit else "0" for bit in bits)
        lines += [f"ncopy{index} vdd 0 vref inp inn p{index} n{index} {pins} bq",
                  f"cp{index} p{index} 0 {LOAD_FARADS}", f"cn{index} n{index} 0 {LOAD_FARADS}",
                  f"rl{index} p{index} n{index} {LOAD_OHMS}"]
    start, stop, per_decade = sweep
    control = [f"ac dec {per_decade} {start:g} {stop:g}",
               *(f"let h{index} = v(p{index}) - v(n{index})" for index in range(len(codes))),
               f"wrdata {name}.txt {' '.join(f'h{index}' for index in range(len(codes)))}"]
    runner.run(name, "\n".join(lines), "\n".join(control))
    data = runner.table(f"{name}.txt", 3 * len(codes))
    return data[:, 0], (data[:, 1::3] + 1j * data[:, 2::3]).T


def model_f0(folder, coefficients, codes, vdd=1.2, temp=27.0):
    """Peak frequency of the compiled model at each (fcode, qcode) pair of codes, at the supply vdd
    and temperature temp."""
    osdi = compile_model(folder)
    freqs, responses = model_responses(folder, osdi, coefficients, codes, PEAK_SWEEP, vdd=vdd, temp=temp)
    return np.array([response.peak(freqs, h)[0] for h in responses])
