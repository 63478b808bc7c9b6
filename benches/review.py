import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, trim
from pistune.response import MeasurementError
from pistune.tester import Tester

FCODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
QCODES = [0, 16, 31]
SWEEP_QCODE = 16
DEVICES = ["xm1n.nsg13_lv_nmos", "xm1p.nsg13_lv_pmos"]


def inverter_gm(tester, fcode, qcode):
    """gm of INV1 at its trip point, from the operating point of the whole macro."""
    names = [f"@n.xdut.xcore.{device}[gm]" for device in DEVICES]
    output = tester.run("review_op", tester.circuit(fcode, qcode), "op\n" + "\n".join(f"print {name}" for name in names))
    values = [float(line.split("=")[1]) for line in output.splitlines() if line.strip().startswith("@n.xdut")]
    if len(values) != len(DEVICES):
        raise MeasurementError("operating point lacks the inv1 transconductances")
    return sum(values)


def run():
    tester = Tester(temp=bench.TRIM_TEMP)

    # f0 over the code range at one q code, and the code nearest 200 MHz
    f0 = {code: bench.peak_frequency(tester, code, SWEEP_QCODE) for code in FCODES}
    for code, value in f0.items():
        bench.figure(f"f0_code{code}_mhz", value / 1e6, 2)
    nearest = min(f0, key=lambda code: abs(f0[code] - trim.TARGET_F0))
    bench.figure("inv1_gm_ms", 1e3 * inverter_gm(tester, nearest, SWEEP_QCODE), 3)

    # signed 1/Q over the q code range at that f0 code
    bench.figure("review_fcode", nearest, 0)
    for code in QCODES:
        try:
            bench.figure(f"inverse_q_code{code}", 1 / trim.characterize(tester, nearest, code).q, 4)
        except trim.TrimError as error:
            print(f"1/Q at q code {code}: {error}", file=sys.stderr)


bench.main(run)
