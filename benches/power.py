import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, tester as testers
from pistune.measure import MeasureError
from pistune.tester import Tester

SETTLE = 100e-9
WINDOW = 100e-9
BALANCE = 5e-3


def run():
    result = bench.trimmed()
    tester = Tester()

    # idle currents from a transient, since the operating point of a latch can mislead
    _, instances = testers.top_instances()
    blocks = [words[0][1:] for words in instances]
    currents = " ".join(f"i(vblock_{name})" for name in blocks)
    tester.run("power", tester.circuit(result.fcode, result.qcode, split=True),
               f"save voutp voutn i(vsupply) i(vreference) {currents}\n"
               f"tran 0.1n {SETTLE + WINDOW} 0 0.1n\n"
               f"linearize\nwrdata power.txt v(voutp) v(voutn) i(vsupply) i(vreference) {currents}")
    data = tester.table("power.txt", 2 * (4 + len(blocks)))
    late = data[:, 0] >= SETTLE
    mean = data[late].mean(axis=0)
    columns = mean[1::2]
    outp, outn, supply, reference = columns[:4]
    if abs(outp - outn) > BALANCE:
        raise MeasureError(f"outputs not balanced at idle ({outp:.4f} V against {outn:.4f} V)")

    # sources report current into their plus node, so drawn power is the negated product
    bench.figure("power_mw", 1e3 * (-supply * tester.vdd - reference * testers.VREF), 3)
    for name, current in zip(blocks, columns[4:]):
        bench.figure(f"{name}_mw", 1e3 * current * tester.vdd, 3)


bench.main(run)
