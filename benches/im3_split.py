import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, measure
from pistune.tester import Tester

TONES = (199e6, 201e6)
PRODUCTS = (197e6, 203e6)
EVEN = (2e6, 4e6, 396e6, 398e6, 400e6, 402e6, 404e6)
FIRST_LEVEL = 1e-3
TARGET_DBC = -40.0
STEP = 50e-12
SETTLE = 100e-9
WINDOW = 500e-9

# the core's pins, as nets of the bench
TERMINALS = {"outp": "xdut.outp", "outn": "xdut.outn", "xp": "xdut.xcore.xp", "xn": "xdut.xcore.xn",
             "vc": "xdut.vc", "vq": "xdut.vq", "vcn": "xdut.vcn", "vcp": "xdut.vcp", "inp": "inp", "inn": "inn"}
RAILS = ("vc", "vq", "vcn", "vcp")
# MNF's gate nets, whose coupling capacitors and wiring belong to the feedback element
GATES = ("gfp", "gfn")
# where nonlinear currents enter the rest of the macro, as differential pairs of the core's pins
PLACES = {"out": ("outp", "outn"), "x": ("xp", "xn"), "in": ("inp", "inn")}
GROUPS = {"inv1": ("inv1",), "neutralization": ("neutralization",), "rf": ("mnf", "mpf", "floor", "gate_bias"),
          "cross": ("cross", "tail"), "shorted": ("shorted_n", "shorted_p"), "mim": ("mim",)}
# a check on the method: the whole core replayed at once, wiring capacitance too
WHOLE = "core"
# the kit's devices in the core; the words before the model are the instance name and its nets
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
MODELS = MOS + ("rppd", "cap_cmim")


def group_lines(netlist):
    """The instance lines of the core for each group, continuations joined. The capacitors are the
    group mim, but for MNF's gate coupling, which is part of the feedback element; wiring capacitance
    of an extracted core is linear and stays out, but for that on MNF's gate nets."""
    roles = bench.core_roles(netlist)
    body = bench.core_lines(netlist)
    lines = {group: [] for group in GROUPS}
    nets = {}
    for line in body:
        words = line.split()
        if words and words[0].lower().startswith("c") and {net.lower() for net in words[1:3]} & set(GATES):
            # wiring capacitance of a gate net goes with the element, to ground where it leaves it
            words[1:3] = [net if net.lower() in GATES or net in TERMINALS else "vss" for net in words[1:3]]
            lines["rf"].append(" ".join(words))
            continue
        if not words or not words[0].lower().startswith("x"):
            continue
        if "cap_cmim" in words and {net.lower() for net in words[1:3]} & set(GATES):
            role = "gate_bias"
        elif "cap_cmim" in words:
            role = "mim"
        elif words[0].lower() in roles:
            role = roles[words[0].lower()][0]
        else:
            continue
        group = next(name for name, members in GROUPS.items() if role in members)
        lines[group].append(line)
        model = next(index for index, word in enumerate(words) if word in MODELS)
        for net in words[1:model]:
            if net not in TERMINALS and net != "vss":
                nets.setdefault(net, set()).add(group)
    shared = [net for net, groups in nets.items() if len(groups) > 1]
    if shared:
        raise measure.MeasureError(f"net {shared[0]} of the core joins two groups")
    lines[WHOLE] = [line for line in body if line[:1].lower() in ("x", "c", "r")]
    return lines


SUMMED = ("w", "ad", "as", "pd", "ps")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _number(text):
    return float(text[:-1]) * SCALES[text[-1]] if text[-1] in SCALES else float(text)


def merged(lines):
    """Fingers on the same nets with the same model and length as one device of as many fingers,
    widths and junction geometry summed, so that a replay of the extracted core runs as fast as the
    schematic's. Other lines are kept as they are."""
    devices = {}
    kept = []
    for line in lines:
        words = line.split()
        model = next((position for position, word in enumerate(words) if word in MOS), None)
        if model is None:
            kept.append(line)
            continue
        parameters = dict(word.split("=", 1) for word in words[model + 1:])
        key = (tuple(words[1:model + 1]), tuple(sorted((name, value) for name, value in parameters.items()
                                                        if name not in SUMMED + ("ng",))))
        entry = devices.setdefault(key, {"sums": dict.fromkeys(SUMMED, 0.0), "fingers": 0})
        for name in SUMMED:
            entry["sums"][name] += _number(parameters.get(name, "0"))
        entry["fingers"] += int(parameters.get("ng", "1"))
    for index, ((nets, fixed), entry) in enumerate(devices.items()):
        sums = " ".join(f"{name}={value:.6e}" for name, value in entry["sums"].items() if value)
        others = " ".join(f"{name}={value}" for name, value in fixed)
        kept.append(f"xmerged{index} {' '.join(nets)} {sums} ng={entry['fingers']} {others}")
    return kept


def two_tones(tester, result, amplitude):
    """The core's pins and the differential output over a two-tone run."""
    half = amplitude / 2
    plus = [f"sin(0 {half} {freq:.6g})" for freq in TONES]
    minus = [f"sin(0 {-half} {freq:.6g})" for freq in TONES]
    nets = list(TERMINALS.values()) + ["voutp", "voutn"]
    name = f"split_tones_{round(amplitude * 1e6)}uv"
    tester.run(name, tester.circuit(result.fcode, result.qcode, inputs=(plus, minus)),
               f"save {' '.join(nets)}\ntran {STEP} {SETTLE + WINDOW} 0 {STEP}\nlinearize {' '.join(f'v({net})' for net in nets)}\n"
               f"wrdata {name}.txt {' '.join(f'v({net})' for net in nets)}")
    data = tester.table(f"{name}.txt", 2 * len(nets))
    time = data[:, 0]
    waves = {pin: data[:, 1 + 2 * index] for index, pin in enumerate(TERMINALS)}
    waves["core"] = waves["outp"] - waves["outn"]
    waves["output"] = data[:, 2 * len(TERMINALS) + 1] - data[:, 2 * len(TERMINALS) + 3]
    return time, waves


def phasors(time, wave):
    """Tones and products first. A single pin carries even-order products too, which are not
    orthogonal to the odd ones over the window, so they join the fit."""
    return measure.tone_phasors(time, wave, TONES + PRODUCTS + EVEN, SETTLE, SETTLE + WINDOW)


def transimpedances(tester, result):
    """Differential core and output voltage per unit of differential current injected at each pair of
    the core's pins, at the two products."""
    values = {}
    for place, (plus, minus) in PLACES.items():
        injection = (f"iinjectp 0 {TERMINALS[plus]} dc 0 ac 0.5\n"
                     f"iinjectn 0 {TERMINALS[minus]} dc 0 ac 0.5 180")
        control = [f"let core = v({TERMINALS['outp']}) - v({TERMINALS['outn']})", "let output = v(voutp) - v(voutn)"]
        analyses = []
        for index, product in enumerate(PRODUCTS):
            analyses += [f"ac lin 1 {product:.6g} {product:.6g}", *control, f"wrdata split_z_{place}_{index}.txt core output"]
        tester.run(f"split_z_{place}", tester.circuit(result.fcode, result.qcode, inputs=("dc 0", "dc 0")) + "\n" + injection,
                   "\n".join(analyses))
        rows = [tester.table(f"split_z_{place}_{index}.txt", 6)[0] for index in range(len(PRODUCTS))]
        values[place] = {"core": np.array([row[1] + 1j * row[2] for row in rows]),
                         "output": np.array([row[4] + 1j * row[5] for row in rows])}
    return values


def _pwl(time, wave):
    points = " ".join(f"{t:.6e} {v:.9e}" for t, v in zip(time, wave))
    return f"pwl({points})"


def group_currents(tester, name, lines, time, waves, frozen):
    """Nonlinear differential current that a group draws from the core's outputs and inputs at the
    two products: its current with its pins replayed from the two-tone run, less its linear
    response to the same pins from an AC run at the operating point. With frozen, the rails stay at
    their DC level in both."""
    subckt = [f".subckt split_{name} {' '.join(TERMINALS)} vss", *merged(lines), ".ends"]
    instance = f"xgroup {' '.join(TERMINALS)} 0 split_{name}"
    start = {pin: float(waves[pin][0]) for pin in TERMINALS}
    replayed = [pin for pin in TERMINALS if not (frozen and pin in RAILS)]
    options = ".options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8"
    tag = f"split_{name}{'_frozen' if frozen else ''}"

    sources = [f"vpin{pin} {pin} 0 {_pwl(time, waves[pin]) if pin in replayed else 'dc ' + repr(start[pin])}"
               for pin in TERMINALS]
    currents = " ".join(f"i(vpin{pin})" for pin in TERMINALS)
    tester.run(tag, "\n".join([*tester.models(), options, *subckt, instance, *sources]),
               f"tran {STEP / 2} {time[-1]:.6e} 0 {STEP / 2}\nlinearize {currents}\nwrdata {tag}.txt {currents}")
    # A capacitor's current on a piecewise-linear voltage is the slope of each segment, half a step
    # late at the points of the record. Taken at the segments' middles it is on time.
    data = tester.table(f"{tag}.txt", 2 * len(TERMINALS))[1::2]
    # the source current flows out of the net, so the group draws its negative
    drawn = {pin: phasors(data[:, 0], -data[:, 1 + 2 * index]) for index, pin in enumerate(TERMINALS)}

    linear = {pin: [] for pin in TERMINALS}
    driven = {pin: phasors(time, waves[pin]) for pin in replayed}
    for index, product in enumerate(PRODUCTS):
        sources = []
        for pin in TERMINALS:
            phasor = driven[pin][2 + index] if pin in replayed else 0
            sources.append(f"vpin{pin} {pin} 0 dc {start[pin]!r} ac {abs(phasor):.9e} {math.degrees(np.angle(phasor)):.6f}")
        tester.run(f"{tag}_ac{index}", "\n".join([*tester.models(), options, *subckt, instance, *sources]),
                   f"ac lin 1 {product:.6g} {product:.6g}\nwrdata {tag}_ac{index}.txt {currents}")
        row = tester.table(f"{tag}_ac{index}.txt", 3 * len(TERMINALS))[0]
        for column, pin in enumerate(TERMINALS):
            linear[pin].append(-(row[1 + 3 * column] + 1j * row[2 + 3 * column]))

    def differential(plus, minus):
        return np.array([(drawn[plus][2 + index] - linear[plus][index]) - (drawn[minus][2 + index] - linear[minus][index])
                         for index in range(len(PRODUCTS))])

    return {place: differential(*pins) for place, pins in PLACES.items()}


def contribution(impedances, currents, node):
    """The differential voltage at a node from nonlinear currents drawn at the core's pins."""
    return -sum(impedances[place][node] * currents[place] for place in PLACES)


def split(tester, result, time, waves):
    """Each group's share of the output's product at 197 MHz, the output's smaller tone and its
    actual products, and what the groups' currents leave unexplained at the core's outputs, per
    product."""
    core, output = phasors(time, waves["core"]), phasors(time, waves["output"])
    impedances = transimpedances(tester, result)
    buffer_gain = impedances["out"]["output"] / impedances["out"]["core"]

    shares = {}
    predicted_core = np.zeros(len(PRODUCTS), complex)
    rails = np.zeros(len(PRODUCTS), complex)
    groups = group_lines(tester.netlist)
    for name in GROUPS:
        if not groups[name]:
            raise measure.MeasureError(f"no devices of group {name} in {tester.netlist}")
        own = group_currents(tester, name, groups[name], time, waves, frozen=True)
        whole = group_currents(tester, name, groups[name], time, waves, frozen=False)
        shares[name] = contribution(impedances, own, "output")
        predicted_core += contribution(impedances, whole, "core")
        rails += contribution(impedances, {place: whole[place] - own[place] for place in PLACES}, "output")
    shares["rails"] = rails
    shares["buffer"] = np.array(output[2:4]) - buffer_gain * np.array(core[2:4])
    actual = np.array(output[2:4])
    shares["rest"] = actual - sum(shares.values())

    # the groups' sum and the whole core's replay, each against the core's own products
    together = contribution(impedances, group_currents(tester, WHOLE, groups[WHOLE], time, waves, frozen=False), "core")
    unexplained = {"groups": np.abs(np.array(core[2:4]) - predicted_core) / np.abs(core[2:4]),
                   "whole": np.abs(np.array(core[2:4]) - together) / np.abs(core[2:4])}
    return shares, min(map(abs, output[:2])), actual, unexplained


def run():
    result = bench.trimmed()
    tester = Tester(start=bench.TRIM_NAME)

    # the split is made at the level that gives about -40 dBc, from a first run by the slope-2 rule
    time, waves = two_tones(tester, result, FIRST_LEVEL)
    output = phasors(time, waves["output"])
    tone, im3 = min(map(abs, output[:2])), max(map(abs, output[2:4]))
    level = FIRST_LEVEL * measure.level_at_im3(tone, im3, TARGET_DBC) / tone
    time, waves = two_tones(tester, result, level)
    shares, tone, actual, unexplained = split(tester, result, time, waves)

    bench.figure("input_mv", 1e3 * level, 3)
    bench.figure("tone_mv", 1e3 * tone / math.sqrt(2), 2)
    for index, product in enumerate(PRODUCTS):
        label = f"{round(product / 1e6)}mhz"
        bench.figure(f"im3_{label}_dbc", 20 * math.log10(abs(actual[index]) / tone), 2)
        for check, values in unexplained.items():
            bench.figure(f"unexplained_{check}_{label}_pct", 100 * values[index], 1)
    # each share is the part of the product along the whole, so the shares add up to 100 %; the
    # magnitude and the phase against the whole show what a projection hides
    for name, values in shares.items():
        value = values[0]
        bench.figure(f"{name}_dbc", 20 * math.log10(max(abs(value), 1e-30) / tone), 2)
        bench.figure(f"{name}_phase_deg", math.degrees(np.angle(value / actual[0])), 1)
        bench.figure(f"{name}_share_pct", 100 * (value * np.conj(actual[0])).real / abs(actual[0]) ** 2, 1)


bench.main(run)
