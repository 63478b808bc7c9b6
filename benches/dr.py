import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, measure, trim
from pistune.tester import Tester

TONES = (199e6, 201e6)
PRODUCTS = (197e6, 203e6)
# the first input is the one whose output tones would sit 40 dB over the noise, by the small-signal
# gain; each next one is the slope-2 prediction from the last, LEVEL_STEP beyond it, so that the
# second brackets -40 dBc
TARGET_DB = 40.0
LEVEL_STEP = 1.07
MOST_LEVELS = 5
# while neither end of a bracket lies this close to -40 dBc, the level interpolated between the two
# replaces one end
CLOSE_DB = 1.5
TARGET_DBC = -40.0
# MNF's gates reach V_CN through 300 kohm and the f0 DAC's tap tree. When the tones start, the
# outputs' mean moves within tens of nanoseconds, each gate follows it through its MIM pair and then
# takes microseconds to come back, and the tone gain and IM3 drift while it does (doc/failures.rst).
# Probes at the first level give how each gate follows the two outputs (a fit over FOLLOW) and how
# far the outputs' mean moves (over SHIFT, one 2 MHz period). Each record then starts with each gate
# preset (.ic) to the voltage from which that move, scaled with the square of the input, takes it to
# V_CN, where it sits in steady operation, since the gates draw no DC current. The tones are fitted
# over the record's last microsecond, the common period of the two tones, over which every product
# of them is orthogonal to the others, and IM3's change from the window 0.5 us earlier shows how far
# the record is from steady operation.
PROBE = 600e-9
FOLLOW = (20e-9, 200e-9)
SHIFT = (100e-9, 600e-9)
STOP = 3e-6
WINDOW = 1e-6
EARLIER = 500e-9
OUTPUTS = ("xdut.outp", "xdut.outn")
GATES = ("xdut.xcore.gfp", "xdut.xcore.gfn")
REFERENCE = "xdut.vcn"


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


def _dbc(tone, im3):
    return 20 * math.log10(im3 / tone)


class Presets:
    """How MNF's gates follow the outputs and how far the outputs' mean moves under the tones, from
    probes at one input level, as .ic lines for the records at any level. The outputs' mean moves a
    little with the gates' own offset, so a second probe, with the gates preset from the first,
    gives the move again nearer steady operation."""

    def __init__(self, tester, circuit, amplitude):
        self.amplitude = amplitude
        self.follows = self.reference = None
        self.shift = self._probe(tester, circuit, "probe")
        self.shift = self._probe(tester, f"{circuit}\n{self.line(amplitude)}", "probe_preset")

    def _probe(self, tester, circuit, name):
        nodes = OUTPUTS + GATES + (REFERENCE,)
        vectors = " ".join(f"v({node})" for node in nodes)
        tester.run(name, circuit, f"save {' '.join(nodes)}\ntran 50p {PROBE} 0 50p\nlinearize\n"
                   f"wrdata {name}.txt {vectors}\nop\nwrdata {name}_op.txt {vectors}")
        data = tester.table(f"{name}.txt", 2 * len(nodes))
        time, volts = data[:, 0], data[:, 1::2]
        if self.follows is None:
            rest = tester.table(f"{name}_op.txt", 2 * len(nodes))[0, 1::2]
            self.rest, self.reference = rest, rest[-1]
            inside = (time >= FOLLOW[0]) & (time < FOLLOW[1])
            moved = volts - rest
            basis = np.column_stack([moved[inside, 0], moved[inside, 1], np.ones(inside.sum()), time[inside]])
            self.follows = [np.linalg.lstsq(basis, moved[inside, 2 + index], rcond=None)[0][:2].sum()
                            for index in range(len(GATES))]
        # the mean of the two outputs: their difference at DC is that of the gates' early offsets
        inside = (time >= SHIFT[0]) & (time < SHIFT[1])
        return (volts[inside, :2] - self.rest[:2]).mean()

    def line(self, amplitude):
        shift = self.shift * (amplitude / self.amplitude) ** 2
        gates = " ".join(f"v({gate})={self.reference - follows * shift:.7f}"
                         for gate, follows in zip(GATES, self.follows))
        return f".ic {gates} v({REFERENCE})={self.reference:.7f}"


def two_tones(tester, result, amplitude, presets):
    """(input, tone, im3, change) at one input level: the tone and the larger IM3 amplitude over the
    record's last microsecond, and the change of IM3 in dB from the window EARLIER before it."""
    half = amplitude / 2
    plus = [f"sin(0 {half} {freq:.6g})" for freq in TONES]
    minus = [f"sin(0 {-half} {freq:.6g})" for freq in TONES]
    name = f"tones_{round(amplitude * 1e6)}uv"
    circuit = tester.circuit(result.fcode, result.qcode, inputs=(plus, minus))
    presets = presets or Presets(tester, circuit, amplitude)
    tester.run(name, f"{circuit}\n{presets.line(amplitude)}",
               f"save voutp voutn {' '.join(GATES)} {REFERENCE}\ntran 50p {STOP} 0 50p\n"
               f"linearize\nlet d = v(voutp) - v(voutn)\n"
               f"wrdata {name}.txt d {' '.join(f'v({node})' for node in GATES + (REFERENCE,))}")
    data = tester.table(f"{name}.txt", 8)
    windows = []
    for start in (STOP - WINDOW - EARLIER, STOP - WINDOW):
        amplitudes = measure.tone_amplitudes(data[:, 0], data[:, 1], TONES + PRODUCTS, start, start + WINDOW)
        windows.append((min(amplitudes[:2]), max(amplitudes[2:])))
    return (amplitude, *windows[1], _dbc(*windows[1]) - _dbc(*windows[0])), presets


def bracket(tester, result, first):
    """Two input levels whose IM3 lies on either side of TARGET_DBC, each as from two_tones. Each
    next level is the slope-2 prediction from the last one, LEVEL_STEP beyond it. Where the IM3 does
    not rise at a slope of 2, as near a cancellation, the first bracket can be wide, so while neither
    end lies within CLOSE_DB of the target the level interpolated between the two replaces one."""
    levels = []
    amplitude = first
    presets = None
    while len(levels) < MOST_LEVELS:
        level, presets = two_tones(tester, result, amplitude, presets)
        levels.append(level)
        above = [level for level in levels if _dbc(*level[1:3]) >= TARGET_DBC]
        below = [level for level in levels if _dbc(*level[1:3]) < TARGET_DBC]
        if above and below:
            low, high = max(below), min(above)
            if (min(TARGET_DBC - _dbc(*low[1:3]), _dbc(*high[1:3]) - TARGET_DBC) <= CLOSE_DB
                    or len(levels) == MOST_LEVELS):
                return low, high
            fraction = (TARGET_DBC - _dbc(*low[1:3])) / (_dbc(*high[1:3]) - _dbc(*low[1:3]))
            amplitude = low[0] * (high[0] / low[0]) ** fraction
            continue
        predicted = amplitude * measure.level_at_im3(*level[1:3], TARGET_DBC) / level[1]
        amplitude = predicted / LEVEL_STEP if above else predicted * LEVEL_STEP
    raise measure.MeasureError(f"no two of {MOST_LEVELS} input levels bracket {TARGET_DBC} dBc")


def run():
    result = bench.trimmed()
    tester = Tester(start=bench.TRIM_NAME)
    resonance = trim.characterize(tester, result.fcode, result.qcode)
    noise, shares = in_band_noise(tester, result, resonance)

    # the tone level at -40 dBc, interpolated in dB between two levels on either side of it
    first = math.sqrt(2) * noise * 10 ** (TARGET_DB / 20) / resonance.gain
    low, high = bracket(tester, result, first)
    rms = measure.level_between(low[1:3], high[1:3], TARGET_DBC) / math.sqrt(2)

    bench.figure("fcode", result.fcode, 0)
    bench.figure("qcode", result.qcode, 0)
    bench.figure("q", resonance.q, 2)
    bench.figure("noise_uv", 1e6 * noise, 1)
    bench.figure("tone_mv", 1e3 * rms, 2)
    bench.figure("input_low_mv", 1e3 * low[0], 3)
    bench.figure("im3_low_dbc", _dbc(*low[1:3]), 2)
    bench.figure("input_high_mv", 1e3 * high[0], 3)
    bench.figure("im3_dbc", _dbc(*high[1:3]), 2)
    # IM3's change over the last EARLIER of the record at each end of the bracket, the larger: how
    # far the records were from steady operation
    bench.figure("im3_change_db", max(abs(low[3]), abs(high[3])), 3)
    bench.figure("dr_db", 20 * math.log10(rms / noise), 2)
    for group, share in shares.items():
        bench.figure(f"noise_{group}_pct", 100 * share, 1)


bench.main(run)
