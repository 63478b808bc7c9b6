import pytest

from pistune import tester

OPERATING_POINT = """\
fcode0 = 4.5873049511e-10
inpsource1 = 0.0000000000e+00
xdut.xcore.outp = 6.0125000000e-01
xdut.xbuf.xrbn.dt = 0.0000000000e+00
n.xdut.xcore.xm1.nsg13_lv_pmos#gp = 5.0174080753e-01
vsupply#branch = -3.4910000000e-03
"""


def make_tester(folder, name="tester", start=None):
    return tester.Tester(folder=folder, header=folder / "header.spice", netlist=folder / "cells.spice",
                  name=name, start=start)


def test_nodesets_keep_only_the_macro_nodes(tmp_path):
    first = make_tester(tmp_path)
    (first.folder / "op.txt").write_text(OPERATING_POINT)
    first._keep_operating_point("op.txt")
    assert first.nodesets.read_text().splitlines() == [
        ".nodeset v(xdut.xcore.outp)=6.0125000000e-01",
        ".nodeset v(xdut.xbuf.xrbn.dt)=0.0000000000e+00",
    ]


def test_an_operating_point_without_the_macro_fails(tmp_path):
    first = make_tester(tmp_path)
    (first.folder / "op.txt").write_text("fcode0 = 0\nvsupply#branch = -1e-3\n")
    with pytest.raises(tester.SimulationError):
        first._keep_operating_point("op.txt")


def test_nodesets_go_only_into_settled_whole_circuits(tmp_path):
    first = make_tester(tmp_path)
    assert ".include nodesets.inc" not in first.circuit(23, 17)

    (first.folder / "op.txt").write_text(OPERATING_POINT)
    first._keep_operating_point("op.txt")
    assert ".include nodesets.inc" in first.circuit(23, 17)
    assert ".include nodesets.inc" not in first.circuit(23, 17, ramp=1e-6)
    assert ".include nodesets.inc" not in first.circuit(23, 17, split=True)


def test_a_tester_starts_from_another_and_not_from_its_own_past(tmp_path):
    first = make_tester(tmp_path, name="trim")
    (first.folder / "op.txt").write_text(OPERATING_POINT)
    first._keep_operating_point("op.txt")

    second = make_tester(tmp_path, start="trim")
    assert second.nodesets.read_text() == first.nodesets.read_text()
    assert not make_tester(tmp_path, name="trim").nodesets.exists()
