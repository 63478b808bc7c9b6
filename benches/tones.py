import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, measure
from pistune.tester import Tester

TONES = (100e6, 200e6, 400e6)
AMPLITUDE = 0.1e-3
SETTLE = 100e-9
WINDOW = 200e-9


def run():
    result = bench.trimmed()
    tester = Tester(start=bench.TRIM_NAME)

    # three tones at once, 0.2 mV peak differential each
    plus = [f"sin(0 {AMPLITUDE} {freq:.6g})" for freq in TONES]
    minus = [f"sin(0 {-AMPLITUDE} {freq:.6g})" for freq in TONES]
    tester.run("tones", tester.circuit(result.fcode, result.qcode, inputs=(plus, minus)),
               f"save voutp voutn\ntran 50p {SETTLE + WINDOW} 0 50p\n"
               "linearize v(voutp) v(voutn)\nlet d = v(voutp) - v(voutn)\nwrdata tones.txt d")
    data = tester.table("tones.txt", 2)
    below, center, above = measure.tone_amplitudes(data[:, 0], data[:, 1], TONES, SETTLE, SETTLE + WINDOW)

    bench.figure("selectivity_db", 20 * math.log10(center / max(below, above)), 2)
    bench.figure("gain_db", 20 * math.log10(center / (2 * AMPLITUDE)), 2)


bench.main(run)
