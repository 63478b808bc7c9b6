import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, measure
from pistune.tester import Tester

RAMP = 1e-6
# past the 10 us limit, so that a late arrival is still measured
STOP = 12e-6
KICK = (0.5e-6, 2e-9)
KICK_VOLTS = 1e-3
RAIL_TOLERANCE = 0.01
BALANCE = 1e-3
NODES = ("xdut.vq", "xdut.vc", "xdut.vcn", "xdut.vcp", "xdut.outp", "xdut.outn")
# current of the diode-connected device of the core rail's constant-gm reference
REFERENCE = "@n.xdut.xcrail.xrb.nsg13_lv_pmos[ids]"


def run():
    result = bench.trimmed()
    tester = Tester()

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

    # supply ramp from 0 with a differential kick during it
    start, width = KICK
    half = KICK_VOLTS / 2
    kick = (f"pulse(0 {half} {start} 0.1n 0.1n {width} 1)", f"pulse(0 {-half} {start} 0.1n 0.1n {width} 1)")
    saved = " ".join([*(f"v({node})" for node in NODES), REFERENCE])
    tester.run("startup", tester.circuit(result.fcode, result.qcode, inputs=kick, ramp=RAMP),
               f"save {' '.join(NODES)} {REFERENCE}\ntran 1n {STOP} 0 0.5n uic\nlinearize\nwrdata startup.txt {saved}")
    data = tester.table("startup.txt", 2 * (len(NODES) + 1))
    time = data[:, 0]
    wave = dict(zip([*NODES, REFERENCE], data[:, 1::2].T))

    def settle(node, tolerance):
        return measure.settle_time(time, wave[node], target[node], tolerance)

    reference = settle(REFERENCE, RAIL_TOLERANCE * abs(target[REFERENCE]))
    core_rail = settle("xdut.vc", RAIL_TOLERANCE * target["xdut.vc"])
    q_rail = settle("xdut.vq", RAIL_TOLERANCE * target["xdut.vq"])
    difference = wave["xdut.outp"] - wave["xdut.outn"]
    common = (wave["xdut.outp"] + wave["xdut.outn"]) / 2
    core_target = (target["xdut.outp"] + target["xdut.outn"]) / 2
    core = max(settle("xdut.vcn", RAIL_TOLERANCE * target["xdut.vcn"]),
               settle("xdut.vcp", max(RAIL_TOLERANCE * target["xdut.vcp"], 1e-3)),
               measure.settle_time(time, difference, 0.0, BALANCE),
               measure.settle_time(time, common, core_target, RAIL_TOLERANCE * core_target))

    bench.figure("reference_settle_us", 1e6 * reference, 3)
    bench.figure("vc_settle_us", 1e6 * core_rail, 3)
    bench.figure("vq_settle_us", 1e6 * q_rail, 3)
    bench.figure("rail_settle_us", 1e6 * max(reference, core_rail, q_rail), 3)
    bench.figure("core_settle_us", 1e6 * core, 3)


bench.main(run)
