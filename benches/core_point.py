import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench
from pistune.response import MeasurementError
from pistune.tester import Tester

# the core's pins, as nets of the bench
PINS = {"vcn": "xdut.vcn", "vcp": "xdut.vcp", "vc": "xdut.vc", "vq": "xdut.vq", "outp": "xdut.outp", "outn": "xdut.outn"}
ROLES = ("inv1", "mnf", "cross", "shorted_n", "shorted_p")
OFFSETS = (0.0, 0.01, 0.02, 0.03, 0.05)
FREQUENCY = 200e6


def operating_point(tester, fcode, qcode):
    """Overdrive and saturation margin of each role and polarity of the core, at the trimmed
    codes, with the core's pin voltages. A role's figure is the mean over its fingers."""
    roles = {name: value for name, value in bench.core_roles(tester.netlist).items()
             if value[0] in ROLES and value[1] != "rppd"}
    probes = [f"@n.xdut.xcore.{name}.n{model}[{value}]" for name, (_, model) in roles.items() for value in ("vgt", "vds", "vdss")]
    probes += [f"v({net})" for net in PINS.values()]
    output = tester.run("point_op", tester.circuit(fcode, qcode), "op\n" + "\n".join(f"print {probe}" for probe in probes))
    printed = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in output.splitlines()
               if "=" in line and line.split("=")[0].strip() in probes}
    missing = [probe for probe in probes if probe not in printed]
    if missing:
        raise MeasurementError(f"operating point lacks {len(missing)} values, {missing[0]} first")

    sums = {}
    for name, (role, model) in roles.items():
        path = f"@n.xdut.xcore.{name}.n{model}"
        # the pmos figures come signed negative
        vgt, vds, vdss = (abs(printed[f"{path}[{value}]"]) for value in ("vgt", "vds", "vdss"))
        sums.setdefault((role, model[-4]), []).append((vgt, vds - vdss))
    for (role, polarity), values in sorted(sums.items()):
        bench.figure(f"overdrive_{role}_{polarity}_v", float(np.mean([value[0] for value in values])), 3)
        bench.figure(f"saturation_{role}_{polarity}_v", float(np.mean([value[1] for value in values])), 3)
    return {pin: printed[f"v({net})"] for pin, net in PINS.items()}


def output_conductance(tester, pins):
    """Admittance of the core's output node at FREQUENCY with both outputs held at their common mode
    plus and minus half a differential offset, the bias pins at their trimmed voltages and the inputs
    on the tester's 50 ohm. Per half, as half the differential current over the differential voltage."""
    common = (pins["outp"] + pins["outn"]) / 2
    lines = tester.models() + [".options method=gear reltol=1e-4",
                               f"xcore inp inn outp outn vcn vcp vc vq 0 biquad",
                               "rinp inp 0 50", "rinn inn 0 50",
                               *(f"v{pin} {pin} 0 dc {pins[pin]!r}" for pin in ("vcn", "vcp", "vc", "vq")),
                               f"vforcep outp 0 dc {common!r} ac 0.5", f"vforcen outn 0 dc {common!r} ac 0.5 180"]
    control = []
    for index, offset in enumerate(OFFSETS):
        control += [f"alter vforcep dc={common + offset / 2!r}", f"alter vforcen dc={common - offset / 2!r}",
                    f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
                    "let y = (i(vforcen) - i(vforcep)) / 2", f"wrdata point_y{index}.txt y"]
    tester.run("point_y", "\n".join(lines), "\n".join(control))
    return [complex(*tester.table(f"point_y{index}.txt", 3)[0, 1:3]) for index in range(len(OFFSETS))]


def run():
    result = bench.trimmed()
    tester = Tester(temp=bench.TRIM_TEMP, start=bench.TRIM_NAME)
    bench.figure("trim_fcode", result.fcode, 0)
    bench.figure("trim_qcode", result.qcode, 0)
    pins = operating_point(tester, result.fcode, result.qcode)
    for pin in ("vc", "vq", "vcn", "vcp", "outp"):
        bench.figure(f"{pin}_v", pins[pin], 3)

    # the output node's conductance and susceptance against differential offset
    admittances = output_conductance(tester, pins)
    base = admittances[0]
    if base.real == 0:
        raise MeasurementError("no conductance at the output node")
    for offset, value in zip(OFFSETS, admittances):
        label = f"{round(offset * 1e3)}mv"
        bench.figure(f"g_{label}_ms", 1e3 * value.real, 4)
        bench.figure(f"b_{label}_ms", 1e3 * value.imag, 4)
        bench.figure(f"g_rise_{label}_pct", 100 * (value.real / base.real - 1), 2)


bench.main(run)
