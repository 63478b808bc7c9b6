import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, measure
from pistune.tester import Tester

ROLES = ("mnf", "mpf", "floor", "gate_bias")
GATES = ("gfp", "gfn")
PORTS = ("outp", "outn", "xp", "xn", "vcn", "vcp", "vc", "vss")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
# half of the differential sweep, and the common-mode shift that g1 is judged against
SPAN = 0.24
SWEEP_STEP = 0.01
SHIFT = 0.02
# differential tones of 20 mV per half, and a common-mode tone of 20 mV
TONES = (199e6, 201e6)
TONE_VOLTS = 0.04
COMMON_VOLTS = 0.02
COMMON = (2e6, 400e6)
STEP = 50e-12
# the gate network's corner is near 0.3 MHz, so a 2 MHz common-mode tone needs about three of its
# time constants before its start has died away
SETTLE = {2e6: 1.5e-6, 400e6: 100e-9, None: 100e-9}
WINDOW = 500e-9


def element_lines(netlist):
    """The feedback element of the core, both halves: MNF, MPF, the floor resistors and MNF's gate
    network (its resistors, its coupling capacitors and any wiring capacitance on the gate nets)."""
    roles = bench.core_roles(netlist)
    lines = []
    for line in bench.core_lines(netlist):
        words = line.lower().split()
        if not words:
            continue
        if words[0] in roles and roles[words[0]][0] in ROLES:
            lines.append(line)
        elif words[0][0] in "xc" and ("cap_cmim" in words or words[0][0] == "c") and set(words[1:3]) & set(GATES):
            lines.append(line)
    if not any(roles.get(line.split()[0].lower(), ("",))[0] == "mnf" for line in lines):
        raise measure.MeasureError(f"no feedback nmos in {netlist}")
    kept = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "c":
            # wiring capacitance from a gate net to a net outside the element is taken to ground
            words[1:3] = [net if net.lower() in PORTS + GATES else "vss" for net in words[1:3]]
            kept.append(" ".join(words))
            continue
        model = next(index for index, word in enumerate(words) if word in MODELS)
        stray = [net for net in words[1:model] if net.lower() not in PORTS + GATES]
        if stray:
            raise measure.MeasureError(f"{words[0]} of the feedback element reaches net {stray[0]}")
        kept.append(line)
    return kept


def plain_lines(lines):
    """The same element with MNF's gates on vcn and no gate network, as the core was drawn before."""
    plain = []
    for line in lines:
        words = line.split()
        nets = [word.lower() for word in words[1:4]]
        if set(nets) & set(GATES) and "sg13_lv_nmos" not in words:
            continue
        plain.append(" ".join("vcn" if word.lower() in GATES else word for word in words))
    return plain


def deck(tester, result, lines, sources):
    body = [tester.circuit(result.fcode, result.qcode, inputs=("dc 0", "dc 0")),
            f".subckt rf_bootstrapped {' '.join(PORTS)}", *lines, ".ends",
            f".subckt rf_plain {' '.join(PORTS)}", *plain_lines(lines), ".ends"]
    for kind in ("bootstrapped", "plain"):
        nets = [f"{kind}_{pin}" for pin in PORTS[:4]]
        body.append(f"x{kind} {' '.join(nets)} xdut.vcn xdut.vcp xdut.vc 0 rf_{kind}")
        for pin, net in zip(PORTS[:4], nets):
            body.append(f"vmeter_{kind}_{pin} {net} drive_{pin} 0")
    # outputs at cm + vd/2 + ct and cm - vd/2 + ct, inputs at cm + ct
    body += [f"bdrive_outp drive_outp 0 v=v(cm)+v(vd)/2+v(ct)", f"bdrive_outn drive_outn 0 v=v(cm)-v(vd)/2+v(ct)",
             "bdrive_xp drive_xp 0 v=v(cm)+v(ct)", "bdrive_xn drive_xn 0 v=v(cm)+v(ct)", *sources]
    return "\n".join(body)


def meters(kind):
    return [f"i(vmeter_{kind}_xp)", f"i(vmeter_{kind}_xn)"]


def common_mode(tester, result):
    output = tester.run("rf_op", tester.circuit(result.fcode, result.qcode, inputs=("dc 0", "dc 0")),
                        "op\nprint v(xdut.outp) v(xdut.outn)")
    values = [float(value) for value in re.findall(r"^v\(xdut\.out[pn]\) = (\S+)", output, re.M)]
    if len(values) != 2:
        raise measure.MeasureError("the operating point lacks the core's outputs")
    return sum(values) / 2


def dc_fit(tester, result, lines, cm):
    """g1 per half, the even term of one half and the odd term of both, and g1's change per +SHIFT of
    common mode, from DC sweeps of the differential voltage with the inputs held at the common mode."""
    sources = [f"vcm cm 0 dc {cm!r}", "vd vd 0 dc 0", "vct ct 0 dc 0"]
    control = []
    levels = (cm, cm + SHIFT)
    for index, level in enumerate(levels):
        control += [f"alter vcm dc={level!r}", f"dc vd {-2 * SPAN} {2 * SPAN} {2 * SWEEP_STEP}",
                    f"wrdata rf_dc{index}.txt {' '.join(meters('bootstrapped') + meters('plain'))}"]
    tester.run("rf_dc", deck(tester, result, lines, sources), "\n".join(control))
    fits = {}
    for index, _ in enumerate(levels):
        data = tester.table(f"rf_dc{index}.txt", 8)
        half = data[:, 0] / 2
        for column, kind in enumerate(("bootstrapped", "plain")):
            plus, minus = data[:, 1 + 4 * column], data[:, 3 + 4 * column]
            g1, _, g3 = measure.conductance_terms(half, (plus - minus) / 2)
            h1, h2, _ = measure.conductance_terms(half, plus)
            fits[(kind, index)] = (g1, h2 / h1, g3 / g1)
    return fits


def ac_fit(tester, result, lines, cm, common):
    """With two differential tones (common None): each half's even-order current at the tones'
    difference and sum over its current at the first tone, per volt of the half's tone. With a
    common-mode tone: the swing of the differential current at the first tone that it causes."""
    if common is None:
        sources = [f"vcm cm 0 dc {cm!r}", f"vd vda 0 dc 0 sin(0 {TONE_VOLTS} {TONES[0]:.6g})",
                   f"vd2 vd vda dc 0 sin(0 {TONE_VOLTS} {TONES[1]:.6g})", "vct ct 0 dc 0"]
        freqs = TONES + (TONES[1] - TONES[0], TONES[1] + TONES[0], 2 * TONES[0], 2 * TONES[1],
                         2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
        name = "rf_tones"
    else:
        sources = [f"vcm cm 0 dc {cm!r}", f"vd vd 0 dc 0 sin(0 {TONE_VOLTS} {TONES[0]:.6g})",
                   f"vct ct 0 dc 0 sin(0 {COMMON_VOLTS} {common:.6g})"]
        freqs = (TONES[0], abs(TONES[0] - common), TONES[0] + common, common, 2 * TONES[0])
        name = f"rf_common_{round(common / 1e6)}mhz"
    settle = SETTLE[common]
    probes = meters("bootstrapped") + meters("plain")
    tester.run(name, deck(tester, result, lines, sources),
               f"tran {STEP} {settle + WINDOW:.6e} 0 {STEP}\nlinearize {' '.join(probes)}\nwrdata {name}.txt {' '.join(probes)}")
    data = tester.table(f"{name}.txt", 8)
    time = data[:, 0]
    figures = {}
    for column, kind in enumerate(("bootstrapped", "plain")):
        plus, minus = data[:, 1 + 4 * column], data[:, 3 + 4 * column]
        if common is None:
            first, _, difference, total = measure.tone_phasors(time, plus, freqs, settle, settle + WINDOW)[:4]
            half = TONE_VOLTS / 2
            figures[kind] = (abs(difference) / (half * abs(first)), abs(total) / (half * abs(first)))
        else:
            carrier, lower, upper = measure.tone_phasors(time, (plus - minus) / 2, freqs, settle, settle + WINDOW)[:3]
            figures[kind] = measure.modulation_index(carrier, lower, upper)
    return figures


def run():
    result = bench.trimmed()
    tester = Tester(temp=bench.TRIM_TEMP, start=bench.TRIM_NAME, name="rf_fit")
    lines = element_lines(tester.netlist)
    bench.figure("trim_fcode", result.fcode, 0)
    bench.figure("trim_qcode", result.qcode, 0)
    cm = common_mode(tester, result)
    bench.figure("common_mode_v", cm, 3)

    fits = dc_fit(tester, result, lines, cm)
    for kind in ("bootstrapped", "plain"):
        g1, even, odd = fits[(kind, 0)]
        shifted = fits[(kind, 1)][0]
        bench.figure(f"{kind}_dc_g1_ms", 1e3 * g1, 4)
        bench.figure(f"{kind}_dc_g2_over_g1_per_v", even, 3)
        bench.figure(f"{kind}_dc_g3_over_g1_per_v2", odd, 3)
        bench.figure(f"{kind}_dc_g1_shift_pct", 100 * (shifted / g1 - 1), 2)

    tones = ac_fit(tester, result, lines, cm, None)
    for kind, (difference, total) in tones.items():
        bench.figure(f"{kind}_g2_over_g1_2mhz_per_v", difference, 3)
        bench.figure(f"{kind}_g2_over_g1_400mhz_per_v", total, 3)
    for common in COMMON:
        swings = ac_fit(tester, result, lines, cm, common)
        for kind, value in swings.items():
            bench.figure(f"{kind}_g1_swing_{round(common / 1e6)}mhz_pct", 100 * value, 2)


bench.main(run)
