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


def write_netlist(path, blocks):
    path.write_text("".join(f".subckt {block} a b\n.ends {block}\n" for block in blocks))
    return path


def make_tester(folder, name="tester", start=None):
    write_netlist(folder / "cells.spice", tester.BLOCKS)
    return tester.Tester(folder=folder, header=folder / "header.spice", netlist=folder / "cells.spice",
                  name=name, start=start)


def test_the_whole_macro_takes_no_schematic(tmp_path):
    assert tester.missing_blocks(write_netlist(tmp_path / "cells.spice", tester.BLOCKS)) == []


def test_the_drawn_core_alone_takes_the_other_schematics(tmp_path):
    netlist = write_netlist(tmp_path / "cells.spice", ["BIQUAD"])
    others = tester.missing_blocks(netlist)
    assert [path.name for path in others] == ["core_rail.spice", "freq_dac.spice", "q_dac.spice",
                                              "q_rail.spice", "out_buffer.spice"]
    assert all(path.is_file() for path in others)

    core = tester.Tester(folder=tmp_path, header=tmp_path / "header.spice", netlist=netlist)
    lines = core.circuit(23, 17).splitlines()
    assert lines.index(f".include {netlist}") < lines.index(f".include {others[0]}") < lines.index(f".include {tester.TOP}")


def test_nodesets_keep_only_the_macro_nodes(tmp_path):
    first = make_tester(tmp_path)
    (first.folder / "op.txt").write_text(OPERATING_POINT)
    first._keep_operating_point("op.txt", 23, 17)
    assert first.nearest_operating_point(23, 17).read_text().splitlines() == [
        ".nodeset v(xdut.xcore.outp)=6.0125000000e-01",
        ".nodeset v(xdut.xbuf.xrbn.dt)=0.0000000000e+00",
    ]


def test_an_operating_point_without_the_macro_fails(tmp_path):
    first = make_tester(tmp_path)
    (first.folder / "op.txt").write_text("fcode0 = 0\nvsupply#branch = -1e-3\n")
    with pytest.raises(tester.SimulationError):
        first._keep_operating_point("op.txt", 23, 17)


def test_nodesets_go_only_into_settled_whole_circuits(tmp_path):
    first = make_tester(tmp_path)
    assert ".include nodesets" not in first.circuit(23, 17)

    (first.folder / "op.txt").write_text(OPERATING_POINT)
    first._keep_operating_point("op.txt", 23, 17)
    assert ".include nodesets_23_17.inc" in first.circuit(23, 17)
    assert ".include nodesets" not in first.circuit(23, 17, ramp=1e-6)
    assert ".include nodesets" not in first.circuit(23, 17, split=True)


def test_nodesets_come_from_the_nearest_codes(tmp_path):
    first = make_tester(tmp_path)
    (first.folder / "op.txt").write_text(OPERATING_POINT)
    for fcode, qcode in [(20, 0), (23, 16), (23, 17), (30, 17)]:
        first._keep_operating_point("op.txt", fcode, qcode)
    assert first.nearest_operating_point(23, 17).name == "nodesets_23_17.inc"
    assert first.nearest_operating_point(22, 15).name == "nodesets_23_16.inc"
    assert first.nearest_operating_point(15, 1).name == "nodesets_20_0.inc"
    assert first.nearest_operating_point(40, 17).name == "nodesets_30_17.inc"


def test_a_tester_starts_from_another_and_not_from_its_own_past(tmp_path):
    first = make_tester(tmp_path, name="trim")
    (first.folder / "op.txt").write_text(OPERATING_POINT)
    first._keep_operating_point("op.txt", 23, 17)

    second = make_tester(tmp_path, start="trim")
    assert second.nearest_operating_point(0, 0).read_text() == first.nearest_operating_point(0, 0).read_text()
    assert make_tester(tmp_path, name="trim").nearest_operating_point(23, 17) is None


def test_nodesets_of_other_codes_leave_out_the_dac_whose_code_differs(tmp_path):
    first = make_tester(tmp_path)
    (first.folder / "op.txt").write_text(OPERATING_POINT + "xdut.xqdac.t3 = 9.1e-01\nxdut.xfdac.t5 = 3.2e-01\n")
    first._keep_operating_point("op.txt", 23, 17)

    def included(fcode, qcode):
        deck = first.circuit(fcode, qcode)
        name = next(line.split()[1] for line in deck.splitlines() if line.endswith("nodesets.inc") or " nodesets_" in line)
        return (first.folder / name).read_text()

    assert "xqdac" in included(23, 17) and "xfdac" in included(23, 17)
    assert "xqdac" not in included(23, 18) and "xfdac" in included(23, 18)
    assert "xfdac" not in included(24, 17) and "xqdac" in included(24, 17)
    assert "xdut.xcore.outp" in included(24, 18)
