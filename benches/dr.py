import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, measure, trim
from pistune.tester import Tester

TONES = (199e6, 201e6)
PRODUCTS = (197e6, 203e6)
LEVELS = (0.25e-3, 0.5e-3)
SETTLE = 100e-9
WINDOW = 1e-6


def noise_rms(tester, result, resonance):
    """In-band output noise from .noise over the -3 dB band, differential."""
    output = tester.run("noise", tester.circuit(result.fcode, result.qcode),
                        f"noise v(voutp, voutn) vinp lin 101 {resonance.f_low:.6g} {resonance.f_high:.6g}\n"
                        "setplot noise2\nprint onoise_total")
    for line in output.splitlines():
        if line.strip().startswith("onoise_total"):
            return float(line.split("=")[1])
    raise measure.MeasureError("no onoise_total in the noise run")


def two_tones(tester, result, amplitude):
    half = amplitude / 2
    plus = [f"sin(0 {half} {freq:.6g})" for freq in TONES]
    minus = [f"sin(0 {-half} {freq:.6g})" for freq in TONES]
    name = f"tones_{round(amplitude * 1e6)}uv"
    tester.run(name, tester.circuit(result.fcode, result.qcode, inputs=(plus, minus)),
               f"save voutp voutn\ntran 50p {SETTLE + WINDOW} 0 50p\n"
               f"linearize v(voutp) v(voutn)\nlet d = v(voutp) - v(voutn)\nwrdata {name}.txt d")
    data = tester.table(f"{name}.txt", 2)
    amplitudes = measure.tone_amplitudes(data[:, 0], data[:, 1], TONES + PRODUCTS, SETTLE, SETTLE + WINDOW)
    return min(amplitudes[:2]), max(amplitudes[2:])


def run():
    result = bench.trimmed()
    tester = Tester()
    resonance = trim.characterize(tester, result.fcode, result.qcode)
    noise = noise_rms(tester, result, resonance)

    # the tone level at -40 dBc from the stronger of two levels still in the weakly nonlinear region
    levels = [two_tones(tester, result, amplitude) for amplitude in LEVELS]
    tone, im3 = levels[-1]
    level = measure.level_at_im3(tone, im3)
    rms = level / math.sqrt(2)

    bench.figure("noise_uv", 1e6 * noise, 1)
    bench.figure("tone_mv", 1e3 * rms, 2)
    bench.figure("im3_dbc", 20 * math.log10(im3 / tone), 2)
    bench.figure("im3_low_dbc", 20 * math.log10(levels[0][1] / levels[0][0]), 2)
    bench.figure("dr_db", 20 * math.log10(rms / noise), 2)


bench.main(run)
