import re
from pathlib import Path

import pytest

NETLIST = Path(__file__).resolve().parent.parent / "netlist"
BLOCKS = ["biquad", "core_rail", "freq_dac", "q_dac", "q_rail", "out_buffer"]
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def cards(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line.split("$")[0].strip() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def subcircuits(lines):
    found = {}
    name = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is None:
            raise AssertionError(f"card outside a subcircuit: {line}")
        else:
            found[name].append(words)
    return found


def _model(words):
    return next((word for word in reversed(words) if "=" not in word), None)


@pytest.mark.parametrize("block", BLOCKS)
def test_block_is_transistors_and_kit_parts(block):
    found = subcircuits(cards(NETLIST / f"{block}.spice"))
    assert block in found, f"{block}.spice does not define {block}"
    assert found[block], f"{block} is empty"
    for name, body in found.items():
        for words in body:
            kind = words[0][0].lower()
            # plain capacitors are the estimated wire loads, nothing else is allowed but kit parts
            assert kind in "xc", f"{name}: {words[0]} is not a kit device or a wire estimate"
            if kind == "x":
                model = _model(words)
                assert model in KIT or model in found, f"{name}: {words[0]} uses {model}"
                assert not any(word.lower().startswith("m=") for word in words), f"{name}: m= on {words[0]}"


def test_top_holds_only_the_blocks():
    found = subcircuits(cards(NETLIST / "pistune.spice"))
    assert list(found) == ["pistune"]
    models = sorted(_model(words) for words in found["pistune"])
    assert all(words[0].lower().startswith("x") for words in found["pistune"])
    assert models == sorted(BLOCKS)


def test_core_roles_of_the_schematic():
    from pistune import bench

    roles = bench.core_roles(NETLIST / "biquad.spice")
    assert roles["xmnfp"] == ("mnf", "sg13_lv_nmos") and roles["xmnfn"] == ("mnf", "sg13_lv_nmos")
    assert roles["xrgp"] == ("gate_bias", "rppd") and roles["xrgn"] == ("gate_bias", "rppd")
    assert roles["xrf0p"][0] == "floor" and roles["xrtp"][0] == "tail" and roles["xrtn"][0] == "tail"
    assert roles["xm3n"][0] == "cross" and roles["xm5p"][0] == "shorted_p"


def test_core_roles_by_connection(tmp_path):
    from pistune import bench

    # an extracted core names its devices by number, so the roles come from the nets alone
    netlist = tmp_path / "biquad.spice"
    netlist.write_text(".subckt biquad inp inn outp outn vcn vcp vc vq vss\n"
                       "X7 xp gfp outp vss sg13_lv_nmos w=4u l=1u\n"
                       "X8 gfn vcn vss rppd l=47u w=0.5u b=11\n"
                       "X9 vt3 vc vss rppd l=0.5u w=8.9u\n"
                       "X10 outp xp vss rppd l=50u w=0.5u\n.ends\n")
    roles = bench.core_roles(netlist)
    assert roles == {"x7": ("mnf", "sg13_lv_nmos"), "x8": ("gate_bias", "rppd"),
                     "x9": ("tail", "rppd"), "x10": ("floor", "rppd")}
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(ValueError):
        bench.core_roles(netlist)
