import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import bench, measure
from pistune.tester import Tester

# differential input kicks of 2 ns from the settled state, with the 27 C codes at the run's temperature
KICKS = (0.1, 0.5, 1.0)
DELAY = 20e-9
WIDTH = 2e-9
EDGE = 0.1e-9
STOP = 1e-6
# a Q of 30 falls about 40 dB from the early window to the late one; a limit cycle does not fall
EARLY = (20e-9, 70e-9)
LATE = (700e-9, 750e-9)


def kick(tester, result, volts):
    half = volts / 2
    pulses = (f"pulse(0 {half} {DELAY} {EDGE} {EDGE} {WIDTH} 1)", f"pulse(0 {-half} {DELAY} {EDGE} {EDGE} {WIDTH} 1)")
    name = f"kick_{round(volts * 1e3)}mv"
    tester.run(name, tester.circuit(result.fcode, result.qcode, inputs=pulses),
               f"save voutp voutn xdut.outp xdut.outn\ntran 0.1n {STOP} 0 0.1n\nlinearize\n"
               f"wrdata {name}.txt v(voutp)-v(voutn) v(xdut.outp)-v(xdut.outn)")
    data = tester.table(f"{name}.txt", 4)
    after = data[:, 0] >= DELAY + WIDTH
    time = data[after, 0] - DELAY - WIDTH
    return time, data[after, 1], data[after, 3]


def run():
    result = bench.trimmed()
    tester = Tester(start=bench.TRIM_NAME)
    for volts in KICKS:
        time, output, core = kick(tester, result, volts)
        label = f"{volts:.1f}".replace(".", "v")
        late = (time >= LATE[0]) & (time <= LATE[1])
        bench.figure(f"kick_{label}_core_peak_v", float(abs(core[time <= EARLY[1]]).max()), 3)
        bench.figure(f"kick_{label}_late_mv", 1e3 * float(abs(core[late] - core[late].mean()).max()), 4)
        bench.figure(f"kick_{label}_fall_db", measure.envelope_fall_db(time, core, EARLY, LATE), 1)


bench.main(run)
