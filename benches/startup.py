import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, measure
from pistune.tester import Tester

RAMP = 1e-6
# a first record long enough for the usual 4.5 to 7.5 us start-up, which MNF's gate network sets,
# and a hold after it; a node that has not held its target for HOLD by the end sends the run on to
# STOP, past the 10 us limit
FIRST_STOP = 10e-6
HOLD = 2e-6
STOP = 10.5e-6
KICK = (0.5e-6, 2e-9)
KICK_VOLTS = 1e-3
RAIL_TOLERANCE = 0.01
BALANCE = 1e-3
NODES = ("xdut.vq", "xdut.vc", "xdut.vcn", "xdut.vcp", "xdut.outp", "xdut.outn", "xdut.xcore.gfp", "xdut.xcore.gfn")
# current of the diode-connected device of the core rail's constant-gm reference
REFERENCE = "@n.xdut.xcrail.xrb.nsg13_lv_pmos[ids]"


def run():
    result = bench.trimmed()
    tester = Tester(start=bench.TRIM_NAME)

    # targets from the trimmed operating point at this temperature, never from the end of the ramp
    probes = [f"v({node})" for node in NODES] + [REFERENCE]
    output = tester.run("startup_op", tester.circuit(result.fcode, result.qcode),
                        "op\n" + "\n".join(f"print {probe}" for probe in probes))
    printed = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in output.splitlines()
               if "=" in line and line.strip().split("=")[0].strip() in probes}
    target = {probe.removeprefix("v(").removesuffix(")") if probe != REFERENCE else REFERENCE: value
              for probe, value in printed.items()}
    missing = [probe for probe in [*NODES, REFERENCE] if probe not in target]
    if missing:
        raise measure.MeasureError(f"operating point lacks {', '.join(missing)}")

    # supply ramp from 0 with a differential kick during it, longer only when something is late
    times = settle_times(tester, result, target, FIRST_STOP)
    if any(time is None or time > FIRST_STOP - HOLD for time in times.values()):
        times = settle_times(tester, result, target, STOP)

    # a node still outside its band at the end has taken longer than the record, which is printed
    for name, time in times.items():
        if time is None:
            print(f"{name}: not settled by the end of the record at {1e6 * STOP:g} us", file=sys.stderr)
    figures = {name: STOP if time is None else time for name, time in times.items()}

    bench.figure("reference_settle_us", 1e6 * figures["reference"], 3)
    bench.figure("vc_settle_us", 1e6 * figures["vc"], 3)
    bench.figure("vq_settle_us", 1e6 * figures["vq"], 3)
    bench.figure("rail_settle_us", 1e6 * max(figures["reference"], figures["vc"], figures["vq"]), 3)
    bench.figure("core_settle_us", 1e6 * figures["core"], 3)


def settle_times(tester, result, target, stop):
    """Settling time of the reference, each rail and the core from one ramp, or None for what has
    not settled by the end of the record."""
    start, width = KICK
    half = KICK_VOLTS / 2
    kick = (f"pulse(0 {half} {start} 0.1n 0.1n {width} 1)", f"pulse(0 {-half} {start} 0.1n 0.1n {width} 1)")
    saved = " ".join([*(f"v({node})" for node in NODES), REFERENCE])
    name = f"startup_{round(stop * 1e7)}"
    tester.run(name, tester.circuit(result.fcode, result.qcode, inputs=kick, ramp=RAMP),
               f"save {' '.join(NODES)} {REFERENCE}\ntran 1n {stop} 0 0.5n uic\nlinearize\nwrdata {name}.txt {saved}")
    data = tester.table(f"{name}.txt", 2 * (len(NODES) + 1))
    time = data[:, 0]
    wave = dict(zip([*NODES, REFERENCE], data[:, 1::2].T))

    def settle(voltage, level, tolerance):
        try:
            return measure.settle_time(time, voltage, level, tolerance)
        except measure.MeasureError:
            if abs(voltage[-1] - level) > tolerance:
                return None
            raise

    def rail(node):
        return settle(wave[node], target[node], RAIL_TOLERANCE * abs(target[node]))

    difference = wave["xdut.outp"] - wave["xdut.outn"]
    common = (wave["xdut.outp"] + wave["xdut.outn"]) / 2
    core_target = (target["xdut.outp"] + target["xdut.outn"]) / 2
    # MNF's gates reach vcn through 300 kohm, later than vcn itself
    core = [rail("xdut.vcn"), rail("xdut.xcore.gfp"), rail("xdut.xcore.gfn"),
            settle(wave["xdut.vcp"], target["xdut.vcp"], max(RAIL_TOLERANCE * target["xdut.vcp"], 1e-3)),
            settle(difference, 0.0, BALANCE),
            settle(common, core_target, RAIL_TOLERANCE * core_target)]
    return {"reference": rail(REFERENCE), "vc": rail("xdut.vc"), "vq": rail("xdut.vq"),
            "core": None if None in core else max(core)}


bench.main(run)
