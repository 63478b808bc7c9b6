import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, measure
from pistune.tester import Tester

RAMP = 1e-6
STOP = 20e-6
KICK = (0.5e-6, 2e-9)
KICK_VOLTS = 1e-3
RAIL_TOLERANCE = 0.01
BALANCE = 1e-3
NODES = ("xdut.vq", "xdut.vcn", "xdut.vcp", "xdut.outp", "xdut.outn")


def run():
    result = bench.trimmed()
    tester = Tester()

    # targets from the trimmed operating point at this temperature, never from the end of the ramp
    output = tester.run("startup_op", tester.circuit(result.fcode, result.qcode),
                        "op\n" + "\n".join(f"print v({node})" for node in NODES))
    target = {}
    for line in output.splitlines():
        for node in NODES:
            if line.strip().startswith(f"v({node})"):
                target[node] = float(line.split("=")[1])
    missing = [node for node in NODES if node not in target]
    if missing:
        raise measure.MeasureError(f"operating point lacks {', '.join(missing)}")

    # supply ramp from 0 with a differential kick during it
    start, width = KICK
    half = KICK_VOLTS / 2
    kick = (f"pulse(0 {half} {start} 0.1n 0.1n {width} 1)", f"pulse(0 {-half} {start} 0.1n 0.1n {width} 1)")
    saved = " ".join(f"v({node})" for node in NODES)
    tester.run("startup", tester.circuit(result.fcode, result.qcode, inputs=kick, ramp=RAMP),
               f"save {' '.join(NODES)}\ntran 1n {STOP} 0 0.5n uic\nlinearize\nwrdata startup.txt {saved}")
    data = tester.table("startup.txt", 2 * len(NODES))
    time = data[:, 0]
    wave = dict(zip(NODES, data[:, 1::2].T))

    def settle(node, tolerance):
        return measure.settle_time(time, wave[node], target[node], tolerance)

    rail = settle("xdut.vq", RAIL_TOLERANCE * target["xdut.vq"])
    difference = wave["xdut.outp"] - wave["xdut.outn"]
    common = (wave["xdut.outp"] + wave["xdut.outn"]) / 2
    core_target = (target["xdut.outp"] + target["xdut.outn"]) / 2
    core = max(settle("xdut.vcn", RAIL_TOLERANCE * target["xdut.vcn"]),
               settle("xdut.vcp", max(RAIL_TOLERANCE * target["xdut.vcp"], 1e-3)),
               measure.settle_time(time, difference, 0.0, BALANCE),
               measure.settle_time(time, common, core_target, RAIL_TOLERANCE * core_target))

    bench.figure("rail_settle_us", 1e6 * rail, 3)
    bench.figure("core_settle_us", 1e6 * core, 3)


bench.main(run)
