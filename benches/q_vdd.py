import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, trim
from pistune.tester import Tester

TRIM_VDD = 1.2
SUPPLIES = (1.08, 1.14, 1.2, 1.26, 1.32)
# the rails and bias nodes that the supply could move, printed beside Q and f0
NODES = {"vc": "xdut.vc", "vq": "xdut.vq", "vcn": "xdut.vcn", "outp": "xdut.outp", "qset": "xdut.qset",
         "reference": "xdut.xcrail.ns", "gate": "xdut.cgate"}


def operating_point(tester, fcode, qcode):
    output = tester.run("q_vdd_op", tester.circuit(fcode, qcode), "op\n" + "\n".join(f"print v({net})" for net in NODES.values()))
    printed = dict(re.findall(r"^v\((\S+)\) = (\S+)", output, re.M))
    missing = [name for name, net in NODES.items() if net not in printed]
    if missing:
        raise trim.TrimError(f"the operating point lacks {missing[0]}")
    return {name: float(printed[net]) for name, net in NODES.items()}


def run():
    # one trim at 1.2 V and 27 C, then the same codes at each supply
    result = trim.trim(Tester(temp=bench.TRIM_TEMP, vdd=TRIM_VDD, name=bench.TRIM_NAME))
    bench.figure("f0_code", result.fcode, 0)
    bench.figure("q_code", result.qcode, 0)
    for vdd in SUPPLIES:
        tester = Tester(temp=bench.TRIM_TEMP, vdd=vdd, name=f"vdd_{round(vdd * 100)}", start=bench.TRIM_NAME)
        resonance = trim.characterize(tester, result.fcode, result.qcode, result.f0)
        label = f"{vdd:.2f}".replace(".", "v")
        bench.figure(f"q_{label}", resonance.q, 2)
        bench.figure(f"f0_{label}_mhz", resonance.f0 / 1e6, 2)
        for name, volts in operating_point(tester, result.fcode, result.qcode).items():
            bench.figure(f"{name}_{label}_v", volts, 4)


bench.main(run)
