import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, measure, trim
from pistune.tester import Tester

TONES = (199e6, 201e6)
PRODUCTS = (197e6, 203e6)
FIRST_LEVEL = 1e-3
# about 3 dB of input past the predicted level, so that the second level brackets -40 dBc
LEVEL_STEP = 1.4
MOST_LEVELS = 5
# while neither end of a bracket lies this close to -40 dBc, the level interpolated between the two
# replaces one end
CLOSE_DB = 1.5
TARGET_DBC = -40.0
SETTLE = 100e-9
# one period of the 2 MHz spacing, over which the tones and their products are orthogonal
WINDOW = 500e-9


DEVICE_TOTALS = ("nsg13_lv_nmos", "nsg13_lv_pmos", "nr1")
SOURCES = {"onoise_rinp": "sources", "onoise_rinn": "sources"}
NOISE_GROUPS = {"inv1": "inv1", "neutralization": "neutralization", "cross": "cancelling",
                "shorted_n": "cancelling", "shorted_p": "cancelling", "mnf": "rf", "mpf": "rf", "floor": "rf",
                "gate_bias": "rf",
                "tail": "cancelling"}


def _group(name, groups):
    """The noise group of an onoise vector: a core device's total, or the 50 ohm sources."""
    if name in SOURCES:
        return SOURCES[name]
    prefix = "onoise_n.xdut.xcore."
    if not name.startswith(prefix) or name.rsplit(".", 1)[-1] not in DEVICE_TOTALS:
        return None
    role = groups.get(name[len(prefix):].split(".")[0])
    return NOISE_GROUPS[role[0]] if role else None


def in_band_noise(tester, result, resonance):
    """In-band differential output noise from .noise over the -3 dB band, with the share of each group
    of noise sources. Each device's total density vector is integrated over the band."""
    groups = bench.core_roles(tester.netlist)
    # the points-per-summary argument makes ngspice keep each device's spectrum
    band = f"noise v(voutp, voutn) vinp lin 101 {resonance.f_low:.6g} {resonance.f_high:.6g} 1"
    output = tester.run("noise_list", tester.circuit(result.fcode, result.qcode), f"{band}\nsetplot noise1\ndisplay")
    words = (line.split()[0].rstrip(":") for line in output.splitlines() if line.strip())
    names = sorted({word for word in words if _group(word, groups)})
    columns = ["onoise_spectrum"] + names
    tester.run("noise", tester.circuit(result.fcode, result.qcode),
               f"{band}\nsetplot noise1\nwrdata noise.txt {' '.join(columns)}")
    data = tester.table("noise.txt", 2 * len(columns))
    freqs = data[:, 0]
    power = {name: float(np.trapezoid(data[:, 1 + 2 * index] ** 2, freqs)) for index, name in enumerate(columns)}
    total = power.pop("onoise_spectrum")
    if total <= 0:
        raise measure.MeasureError("no noise power in the band")
    shares = dict.fromkeys(["inv1", "neutralization", "cancelling", "rf", "sources"], 0.0)
    for name, value in power.items():
        shares[_group(name, groups)] += value / total
    return math.sqrt(total), shares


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


def _dbc(level):
    return 20 * math.log10(level[2] / level[1])


def bracket(tester, result):
    """Two input levels whose IM3 lies on either side of TARGET_DBC, each as (input, tone, im3). Each
    next level is the slope-2 prediction from the last one, LEVEL_STEP beyond it. Where the IM3 does
    not rise at a slope of 2, as near a cancellation, the first bracket can be wide, so while neither
    end lies within CLOSE_DB of the target the level interpolated between the two replaces one."""
    levels = []
    amplitude = FIRST_LEVEL
    while len(levels) < MOST_LEVELS:
        tone, im3 = two_tones(tester, result, amplitude)
        levels.append((amplitude, tone, im3))
        above = [level for level in levels if _dbc(level) >= TARGET_DBC]
        below = [level for level in levels if _dbc(level) < TARGET_DBC]
        if above and below:
            low, high = max(below), min(above)
            if min(TARGET_DBC - _dbc(low), _dbc(high) - TARGET_DBC) <= CLOSE_DB or len(levels) == MOST_LEVELS:
                return low, high
            fraction = (TARGET_DBC - _dbc(low)) / (_dbc(high) - _dbc(low))
            amplitude = low[0] * (high[0] / low[0]) ** fraction
            continue
        predicted = amplitude * measure.level_at_im3(tone, im3, TARGET_DBC) / tone
        amplitude = predicted / LEVEL_STEP if above else predicted * LEVEL_STEP
    raise measure.MeasureError(f"no two of {MOST_LEVELS} input levels bracket {TARGET_DBC} dBc")


def run():
    result = bench.trimmed()
    tester = Tester(start=bench.TRIM_NAME)
    resonance = trim.characterize(tester, result.fcode, result.qcode)
    noise, shares = in_band_noise(tester, result, resonance)

    # the tone level at -40 dBc, interpolated in dB between two levels on either side of it
    low, high = bracket(tester, result)
    rms = measure.level_between(low[1:], high[1:], TARGET_DBC) / math.sqrt(2)

    bench.figure("noise_uv", 1e6 * noise, 1)
    bench.figure("tone_mv", 1e3 * rms, 2)
    bench.figure("input_low_mv", 1e3 * low[0], 3)
    bench.figure("im3_low_dbc", 20 * math.log10(low[2] / low[1]), 2)
    bench.figure("input_high_mv", 1e3 * high[0], 3)
    bench.figure("im3_dbc", 20 * math.log10(high[2] / high[1]), 2)
    bench.figure("dr_db", 20 * math.log10(rms / noise), 2)
    for group, share in shares.items():
        bench.figure(f"noise_{group}_pct", 100 * share, 1)


bench.main(run)
