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
