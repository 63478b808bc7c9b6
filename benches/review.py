import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, response, trim
from pistune.response import MeasurementError
from pistune.tester import Tester

FCODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
QCODES = [0, 16, 31]
COUPLING_SPAN = 4
PROBE_FARADS = 100e-15
FINE = np.linspace(120e6, 330e6, 1051)

# each sum over both halves of the core, halved for the half circuit
HALVES = 2
FLOOR_OHMS = 26e3


def inverse_q(tester, fcode, qcode):
    try:
        return 1 / trim.characterize(tester, fcode, qcode).q
    except trim.TrimError as error:
        print(f"1/Q at fcode {fcode}, qcode {qcode}: {error}", file=sys.stderr)
        return None


def operating_point(tester, fcode, qcode):
    """gm and gds summed over each role of the core's devices, per half."""
    roles = {name: value for name, value in bench.core_roles(tester.netlist).items() if value[1] != "rppd"}
    names = {name: f"@n.xdut.xcore.{name}.n{model}" for name, (_, model) in roles.items()}
    probes = [f"{path}[{value}]" for path in names.values() for value in ("gm", "gds")]
    output = tester.run("review_op", tester.circuit(fcode, qcode), "op\n" + "\n".join(f"print {probe}" for probe in probes))
    printed = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in output.splitlines()
               if line.strip().startswith("@n.xdut")}
    missing = [probe for probe in probes if probe not in printed]
    if missing:
        raise MeasurementError(f"operating point lacks {len(missing)} values, {missing[0]} first")
    sums = {}
    for name, path in names.items():
        role = roles[name][0]
        gm, gds = sums.get(role, (0.0, 0.0))
        sums[role] = (gm + printed[f"{path}[gm]"] / HALVES, gds + printed[f"{path}[gds]"] / HALVES)
    return sums


def loaded_f0(tester, fcode, qcode, nodes):
    """Peak frequency with PROBE_FARADS added from each named core node to ground."""
    extra = "\n".join(f"cprobe{index} xdut.{node} 0 {PROBE_FARADS}" for index, node in enumerate(nodes))
    tester.run("review_probe", tester.circuit(fcode, qcode) + "\n" + extra,
               f"ac lin {len(FINE)} {FINE[0]:.9g} {FINE[-1]:.9g}\nlet h = v(voutp) - v(voutn)\nwrdata probe.txt h")
    data = tester.table("probe.txt", 3)
    return response.peak(data[:, 0], data[:, 1] + 1j * data[:, 2])[0]


def design_point(tester, fcode, qcode, f0, q):
    """u, Co, Ct and the conductances at the trimmed codes. Co and Ct come from the shift of f0 when
    a small capacitor is added at the core's outputs or inputs, since w0^2 goes as 1/(Co Ct)."""
    values = operating_point(tester, fcode, qcode)
    gm1, gd1 = values["inv1"]
    gm4, gd4 = values["cross"]
    gm5n, gm5p = values["shorted_n"][0], values["shorted_p"][0]
    gd5 = values["shorted_n"][1] + values["shorted_p"][1]
    gf = values["mnf"][1] + values["mpf"][1] + 1 / FLOOR_OHMS
    go = gd1 + gd4 + gd5 + gm5n + gm5p - gm4

    base = bench.peak_frequency(tester, fcode, qcode)
    co = PROBE_FARADS / ((base / loaded_f0(tester, fcode, qcode, ["outp", "outn"])) ** 2 - 1)
    ct = PROBE_FARADS / ((base / loaded_f0(tester, fcode, qcode, ["xcore.xp", "xcore.xn"])) ** 2 - 1)
    w0 = 2 * math.pi * f0
    u = gm1 / (w0 * co)

    for name, value in (("gm1_ms", gm1), ("gd1_ms", gd1), ("gm4_ms", gm4), ("gd4_ms", gd4), ("gm5n_ms", gm5n),
                        ("gm5p_ms", gm5p), ("gf_ms", gf), ("go_ms", go)):
        bench.figure(name, 1e3 * value, 3)
    bench.figure("co_pf", 1e12 * co, 3)
    bench.figure("ct_pf", 1e12 * ct, 3)
    bench.figure("u", u, 2)
    bench.figure("q0", 1 / (1 / q + (gm4 - gd4) / (w0 * co)), 3)


def run():
    result = bench.trimmed()
    tester = Tester(temp=bench.TRIM_TEMP)
    bench.figure("trim_fcode", result.fcode, 0)
    bench.figure("trim_qcode", result.qcode, 0)

    # f0 at every eighth code and the step above it, at the trimmed q code
    for code in FCODES:
        low, high = (code, code + 1) if code < 63 else (code - 1, code)
        lower = bench.peak_frequency(tester, low, result.qcode)
        upper = bench.peak_frequency(tester, high, result.qcode)
        bench.figure(f"f0_code{code}_mhz", (lower if code == low else upper) / 1e6, 2)
        bench.figure(f"step_code{code}_pct", 100 * (upper / lower - 1), 3)

    # signed 1/Q over the q code range at the trimmed f0 code
    for code in QCODES:
        value = inverse_q(tester, result.fcode, code)
        if value is not None:
            bench.figure(f"inverse_q_qcode{code}", value, 4)

    # the ends of the f0 range at the trimmed q code
    for code in (0, 63):
        bench.figure(f"peak_fcode{code}_mhz", bench.peak_frequency(tester, code, result.qcode) / 1e6, 2)
        value = inverse_q(tester, code, result.qcode)
        if value is not None:
            bench.figure(f"inverse_q_fcode{code}", value, 4)

    # coupling of 1/Q to ln f0 across the trimmed f0 code
    low = max(result.fcode - COUPLING_SPAN, 0)
    high = min(result.fcode + COUPLING_SPAN, 63)
    below = trim.characterize(tester, low, result.qcode)
    above = trim.characterize(tester, high, result.qcode)
    bench.figure("coupling", (1 / above.q - 1 / below.q) / math.log(above.f0 / below.f0), 3)

    design_point(tester, result.fcode, result.qcode, result.f0, result.q)


bench.main(run)
