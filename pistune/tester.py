import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "netlist" / "pistune.spice"
BLOCKS = ["biquad", "core_rail", "freq_dac", "q_dac", "q_rail", "out_buffer"]
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)

FCODE_BITS = 6
QCODE_BITS = 5
VREF = 0.9
SOURCE_OHMS = 50
LOAD_FARADS = 1e-12
LOAD_OHMS = 2e3
EDGE = 0.1e-9
STEP_VOLTS = 1e-3
# long enough for the late third of the record to show growth or decay at a Q of 30
STEP_STOP = 80e-9
STEP_DELAY = 5e-9
STEP_RESOLUTION = 100e-12

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|unable to open input file|undefined parameter|"
                   r"unknown subckt|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def _bits(code, count, level):
    return [level * ((code >> bit) & 1) for bit in reversed(range(count))]


def _codes(path):
    fcode, qcode = path.stem.split("_")[1:]
    return int(fcode), int(qcode)


def _code_pins():
    return ([f"fcode{bit}" for bit in reversed(range(FCODE_BITS))]
            + [f"qcode{bit}" for bit in reversed(range(QCODE_BITS))])


def _sweep(freqs):
    """The AC analysis over a log or linear frequency grid."""
    ratios = freqs[1:] / freqs[:-1]
    if np.allclose(ratios, ratios[0], rtol=1e-6):
        per_decade = round((len(freqs) - 1) / math.log10(freqs[-1] / freqs[0]))
        return f"ac dec {per_decade} {freqs[0]:.6g} {freqs[-1] * 1.0001:.6g}"
    return f"ac lin {len(freqs)} {freqs[0]:.9g} {freqs[-1]:.9g}"


def _resampled(data, freqs):
    h = data[:, 1] + 1j * data[:, 2]
    return np.interp(freqs, data[:, 0], h.real) + 1j * np.interp(freqs, data[:, 0], h.imag)


def missing_blocks(netlist):
    """The schematics under netlist/ of the blocks that the given netlist does not define. A bench
    of the drawn core alone gets only the core from signoff, and takes the rest of the macro from
    its schematics."""
    defined = {name.lower() for name in SUBCKT.findall(Path(netlist).read_text())}
    return [ROOT / "netlist" / f"{block}.spice" for block in BLOCKS if block not in defined]


def _environment(folder):
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in sorted((pdk_root / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")


def series_sources(name, node, specs):
    """Voltage sources named name, name1, ... stacked in series from ground up to node, one for
    each specification (a single string gives one source)."""
    specs = [specs] if isinstance(specs, str) else list(specs)
    nodes = [f"{node}{index}" for index in range(1, len(specs))] + [node]
    below = "0"
    lines = []
    for index, (spec, above) in enumerate(zip(specs, nodes)):
        lines.append(f"{name}{index if index else ''} {above} {below} {spec}")
        below = above
    return lines


def top_instances():
    """The instance lines of the top level, joined across continuations, with the port names of
    the pistune subcircuit."""
    text = re.sub(r"\n\+", " ", TOP.read_text())
    body = text.split(".subckt pistune", 1)[1].split(".ends", 1)[0]
    ports = body.splitlines()[0].split()
    return ports, [line.split() for line in body.splitlines()[1:] if line.lower().startswith("x")]


def _split_top():
    """The top level inlined as xdut_NAME instances, each block on its own supply net vdd_NAME fed
    through a zero-volt ammeter vblock_NAME. Bench nets keep the top level's port names, vss is 0."""
    ports, instances = top_instances()
    lines = []
    for words in instances:
        name = words[0][1:]
        nodes = [f"vdd_{name}" if node == "vdd" else "0" if node == "vss" else
                 node if node in ports else f"xdut.{node}" for node in words[1:-1]]
        lines.append(f"vblock_{name} vdd vdd_{name} 0")
        lines.append(f"xdut_{name} {' '.join(nodes)} {words[-1]}")
    return lines


class Tester:
    """Drives the macro in ngspice as a production tester would: 50 ohm sources, static code pins
    and the mixer load. Each call is a fresh ngspice run on the same circuit, so a mismatch draw
    made from the header's seed is the same in every run."""

    def __init__(self, temp=None, folder=None, header=None, netlist=None, vdd=None, name="tester", start=None):
        self.header = Path(header or os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(vdd if vdd is not None else os.environ.get("SIGNOFF_VDD", "1.2"))
        self.temp = temp
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR", ".")) / name
        self.folder.mkdir(parents=True, exist_ok=True)
        self.environment = _environment(self.folder)
        self.runs = 0

        # The operating points of earlier sweeps, by their codes, given to later runs as nodesets
        # from the nearest codes. A cold operating point of the whole macro takes about 1600
        # iterations of gmin stepping, while one started from the same codes takes about 16 and
        # from a neighbouring code mostly about 20 (one Q code step at tt took gmin stepping again).
        # start names another tester beside this one (the trim's) whose operating points seed this one.
        self.operating_points = {}
        for old in self.folder.glob("nodesets_*.inc"):
            old.unlink()
        if start is not None:
            for path in sorted((self.folder.parent / start).glob("nodesets_*.inc")):
                copy = self.folder / path.name
                copy.write_text(path.read_text())
                self.operating_points[_codes(path)] = copy

    # circuit
    def circuit(self, fcode, qcode, supply=None, inputs=None, ramp=None, split=False):
        """The macro with its sources and load. supply and inputs are source specifications (an
        input may be a list, stacked in series); with ramp (seconds) the supply, reference and code
        pins rise together from 0. With split, the top level is written out with an ammeter in
        each block's supply."""
        if not (0 <= fcode < 2 ** FCODE_BITS and 0 <= qcode < 2 ** QCODE_BITS):
            raise ValueError(f"code out of range: fcode {fcode}, qcode {qcode}")
        supply = supply or f"dc {self.vdd}"
        if ramp:
            supply = f"pwl(0 0 {ramp} {self.vdd}) dc {self.vdd}"
        plus, minus = inputs or ("dc 0 ac 0.5", "dc 0 ac 0.5 180")
        level = self.vdd
        pins = _code_pins()
        values = _bits(fcode, FCODE_BITS, level) + _bits(qcode, QCODE_BITS, level)

        lines = self.models()
        lines += [".options method=gear reltol=1e-4",
                  f"vsupply vdd 0 {supply}",
                  f"vreference refsource 0 {self._level(VREF, ramp)}",
                  f"rreference refsource vref {SOURCE_OHMS}",
                  *series_sources("vinp", "inpsource", plus),
                  *series_sources("vinn", "innsource", minus),
                  f"rinp inpsource inp {SOURCE_OHMS}",
                  f"rinn innsource inn {SOURCE_OHMS}"]
        for pin, value in zip(pins, values):
            lines.append(f"v{pin} {pin}source 0 {self._level(value, ramp)}")
            lines.append(f"r{pin} {pin}source {pin} {SOURCE_OHMS}")
        if split:
            lines += _split_top()
        else:
            lines.append(self.instance(pins))
        nodesets = self.nearest_operating_point(fcode, qcode)
        if nodesets is not None and not (ramp or split):
            lines.append(f".include {self._nodesets_for(nodesets, fcode, qcode).name}")
        lines += [f"cloadp voutp 0 {LOAD_FARADS}",
                  f"cloadn voutn 0 {LOAD_FARADS}",
                  f"rload voutp voutn {LOAD_OHMS}"]
        return "\n".join(lines)

    def models(self):
        """The device models, the temperature and the macro's netlists."""
        lines = [f".include {self.header}"]
        if self.temp is not None:
            lines.append(f".temp {self.temp}")
        lines.append(f".include {self.netlist}")
        lines += [f".include {path}" for path in missing_blocks(self.netlist)]
        return lines + [f".include {TOP}"]

    def instance(self, pins):
        return f"xdut vdd 0 vref inp inn voutp voutn {' '.join(pins)} pistune"

    @staticmethod
    def _level(value, ramp):
        if ramp and value:
            return f"pwl(0 0 {ramp} {value}) dc {value}"
        return f"dc {value}"

    def run(self, name, body, control):
        """Runs one deck and returns ngspice's output; any error is raised."""
        self.runs += 1
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* pistune {name}\n{body}\n.control\n{control}\n.endc\n.end\n")
        # an hour: a two-tone record of 3 us in the dr bench took 25 minutes beside the other benches
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.environment,
                                    capture_output=True, text=True, timeout=3600)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{deck} timed out") from error
        output = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(output)
        found = ERROR.search(output)
        if result.returncode != 0 or found:
            reason = found.group(0).strip() if found else f"exit {result.returncode}"
            raise SimulationError(f"{deck}: {reason}")
        return output

    def nearest_operating_point(self, fcode, qcode):
        """The nodeset file of the nearest codes measured so far, or None."""
        if not self.operating_points:
            return None
        nearest = min(self.operating_points, key=lambda codes: abs(codes[0] - fcode) + abs(codes[1] - qcode))
        return self.operating_points[nearest]

    def _nodesets_for(self, nodesets, fcode, qcode):
        """The nodesets of other codes without the nodes of a DAC whose code differs, since its
        switch tree's nodes follow the code. At ss, -40 C, this took Q code 31 from code 30's point
        in 4 s without gmin stepping, against 11 s; codes 4, 12 and 20 still needed it."""
        kept_fcode, kept_qcode = _codes(nodesets)
        dropped = [block for block, same in (("xdut.xfdac.", kept_fcode == fcode), ("xdut.xqdac.", kept_qcode == qcode))
                   if not same]
        if not dropped:
            return nodesets
        lines = [line for line in nodesets.read_text().splitlines()
                 if not any(line.startswith(f".nodeset v({block}") for block in dropped)]
        partial = self.folder / "partial_nodesets.inc"
        partial.write_text("\n".join(lines) + "\n")
        return partial

    def _keep_operating_point(self, path, fcode, qcode):
        """Nodesets for every node inside the macro, from a printed operating point. Nodes of the
        bench are left out, since another bench may not have them."""
        lines = []
        for line in (self.folder / path).read_text().splitlines():
            words = line.split()
            if len(words) == 3 and words[1] == "=" and words[0].startswith("xdut.") and "#" not in words[0]:
                lines.append(f".nodeset v({words[0]})={words[2]}")
        if not lines:
            raise SimulationError(f"{path} holds no operating point of the macro")
        nodesets = self.folder / f"nodesets_{fcode}_{qcode}.inc"
        nodesets.write_text("\n".join(lines) + "\n")
        self.operating_points[(fcode, qcode)] = nodesets

    def table(self, path, columns):
        data = np.loadtxt(self.folder / path, ndmin=2)
        if data.shape[1] < columns:
            raise SimulationError(f"{path} holds {data.shape[1]} columns, {columns} expected")
        return data

    # tester calls
    def response(self, fcode, qcode, freqs):
        freqs = np.asarray(freqs, dtype=float)
        self.run("ac", self.circuit(fcode, qcode) + "\n.options keepopinfo",
                 f"{_sweep(freqs)}\nlet h = v(voutp) - v(voutn)\nwrdata ac.txt h\nsetplot op1\nprint all > op.txt")
        data = self.table("ac.txt", 3)
        self._keep_operating_point("op.txt", fcode, qcode)
        return _resampled(data, freqs)

    def responses(self, codes, freqs):
        """The response at each (fcode, qcode) pair over one sweep, all in one ngspice run, which
        reads the netlist once. The code pins are altered between analyses, and each operating
        point starts from the nodesets of the pairs' middle codes."""
        freqs = np.asarray(freqs, dtype=float)
        codes = list(codes)
        middle = codes[len(codes) // 2]
        control = []
        for index, (fcode, qcode) in enumerate(codes):
            if not (0 <= fcode < 2 ** FCODE_BITS and 0 <= qcode < 2 ** QCODE_BITS):
                raise ValueError(f"code out of range: fcode {fcode}, qcode {qcode}")
            values = _bits(fcode, FCODE_BITS, self.vdd) + _bits(qcode, QCODE_BITS, self.vdd)
            control += [f"alter v{pin} dc={value}" for pin, value in zip(_code_pins(), values)]
            control += [_sweep(freqs), "let h = v(voutp) - v(voutn)", f"wrdata ac_{index}.txt h"]
        self.run("ac_codes", self.circuit(*middle), "\n".join(control))
        return [_resampled(self.table(f"ac_{index}.txt", 3), freqs) for index in range(len(codes))]

    def step(self, fcode, qcode, stop=STEP_STOP, delay=STEP_DELAY):
        """Differential output after a 1 mV differential input step, from the settled state."""
        half = STEP_VOLTS / 2
        inputs = (f"pwl(0 0 {delay} 0 {delay + EDGE} {half}) dc 0",
                  f"pwl(0 0 {delay} 0 {delay + EDGE} {-half}) dc 0")
        self.run("step", self.circuit(fcode, qcode, inputs=inputs),
                 f"save voutp voutn\ntran {STEP_RESOLUTION} {stop + delay} 0 {STEP_RESOLUTION}\n"
                 f"linearize v(voutp) v(voutn)\nlet d = v(voutp) - v(voutn)\nwrdata step.txt d")
        data = self.table("step.txt", 2)
        after = data[:, 0] >= delay + 2 * EDGE
        return data[after, 0] - delay, data[after, 1]
