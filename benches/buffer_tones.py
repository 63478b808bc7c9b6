import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, measure
from pistune.tester import LOAD_FARADS, LOAD_OHMS, Tester, series_sources

TONES = (199e6, 201e6)
PRODUCTS = (197e6, 203e6)
# the core's output common mode at the trimmed codes at tt, and the q rail's bias current
INPUT_LEVEL = 0.366
BIAS_AMPS = 20e-6
TARGET_RMS = 50e-3
FIRST_AMPLITUDE = 50e-3
SETTLE = 200e-9
WINDOW = 500e-9


def two_tones(tester, amplitude):
    """Output tones and the larger product of the buffer alone, driven at its inputs with two equal
    tones of the given differential peak amplitude each, into the mixer load."""
    half = amplitude / 2
    sources = []
    for side, sign in (("p", 1), ("n", -1)):
        specs = [f"dc {INPUT_LEVEL}"] + [f"sin(0 {sign * half} {freq:.6g})" for freq in TONES]
        sources += series_sources(f"vin{side}", f"in{side}", specs)
    lines = tester.models() + [
        ".options method=gear reltol=1e-4",
        f"vsupply vdd 0 dc {tester.vdd}",
        f"ibias ibias 0 dc {BIAS_AMPS}",
        *sources,
        "xbuffer inp inn outp outn ibias shp shp shn shn vdd 0 out_buffer",
        f"cloadp outp 0 {LOAD_FARADS}", f"cloadn outn 0 {LOAD_FARADS}", f"rload outp outn {LOAD_OHMS}"]
    name = f"buffer_{round(amplitude * 1e6)}uv"
    tester.run(name, "\n".join(lines),
               f"save outp outn\ntran 50p {SETTLE + WINDOW} 0 50p\nlinearize v(outp) v(outn)\n"
               f"let d = v(outp) - v(outn)\nwrdata {name}.txt d")
    data = tester.table(f"{name}.txt", 2)
    amplitudes = measure.tone_amplitudes(data[:, 0], data[:, 1], TONES + PRODUCTS, SETTLE, SETTLE + WINDOW)
    return min(amplitudes[:2]), max(amplitudes[2:])


def run():
    tester = Tester(name="buffer")

    # a second run at the input that gives TARGET_RMS per tone, from the gain of the first
    tone, _ = two_tones(tester, FIRST_AMPLITUDE)
    amplitude = FIRST_AMPLITUDE * TARGET_RMS * math.sqrt(2) / tone
    tone, im3 = two_tones(tester, amplitude)
    bench.figure("input_mv", 1e3 * amplitude, 2)
    bench.figure("tone_mv", 1e3 * tone / math.sqrt(2), 2)
    bench.figure("gain_db", 20 * math.log10(tone / amplitude), 2)
    bench.figure("im3_dbc", 20 * math.log10(im3 / tone), 2)


bench.main(run)
