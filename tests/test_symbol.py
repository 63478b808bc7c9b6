import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "xschem" / "pistune.sym"


def subckt_ports():
    text = re.sub(r"\n\+", " ", (ROOT / "netlist" / "pistune.spice").read_text())
    return text.split(".subckt pistune", 1)[1].splitlines()[0].split()


def test_the_symbol_netlists_with_the_macro_behind_it(tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    (tmp_path / "xschemrc").write_text(f"append XSCHEM_LIBRARY_PATH :{SYMBOL.parent}\n")
    (tmp_path / "testbench.sch").write_text(
        "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        "C {pistune.sym} 0 0 0 0 {name=x1}\n")
    subprocess.run(["xschem", "-n", "-s", "-q", "--no_x", "--rcfile", str(tmp_path / "xschemrc"),
                    "-o", str(tmp_path), "testbench.sch"], cwd=tmp_path, capture_output=True, timeout=120)
    netlist = (tmp_path / "testbench.spice").read_text()

    # one net for each port of the subcircuit, in its order, and every block included
    instance = next(line.split() for line in netlist.splitlines() if line.startswith("x1 "))
    assert instance[-1] == "pistune" and len(instance) == 2 + len(subckt_ports())
    symbol_pins = re.findall(r"^B 5 .*\{name=(\S+) .*sim_pinnumber=(\d+)\}", SYMBOL.read_text(), re.M)
    assert [name for name, _ in sorted(symbol_pins, key=lambda pin: int(pin[1]))] == subckt_ports()
    included = [Path(line.split(None, 1)[1]) for line in netlist.splitlines() if line.startswith(".include")]
    assert {path.name for path in included} == {path.name for path in (ROOT / "netlist").glob("*.spice")}
    assert all(path.is_file() for path in included)
    assert ".subckt pistune" not in netlist
