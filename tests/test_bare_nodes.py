import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tile  # noqa: E402

RAILS = {"vdd", "vss", "0"}


def parse(text):
    """Subcircuits of a SPICE text as {name: (ports, element lines)}, nested ones as their own entries."""
    text = re.sub(r"\n\+", " ", text)
    stack, found = [], {}
    for line in text.splitlines():
        line = re.split(r"[;$]", line)[0].strip()
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            stack.append((words[1], words[2:], []))
        elif words[0].lower() == ".ends":
            name, ports, body = stack.pop()
            found[name] = (ports, body)
        elif stack and words[0][0] not in "*.":
            stack[-1][2].append(words)
    if stack:
        raise ValueError(f"subckt {stack[-1][0]} has no .ends")
    return found


def nets(cells, name):
    """(capped, driven) nets of one subcircuit: those with a capacitor on them here or inside an instance, and
    those that a transistor's channel or an instance's driven port reaches."""
    ports, body = cells[name]
    capped, driven = set(), set()
    for words in body:
        kind = words[0][0].upper()
        if kind == "C":
            capped.update(words[1:3])
        elif kind == "N":
            driven.update((words[1], words[3]))
        elif kind == "X":
            inner_ports = cells[words[-1]][0]
            inner_capped, inner_driven = nets(cells, words[-1])
            for outer, inner in zip(words[1:-1], inner_ports):
                if inner in inner_capped:
                    capped.add(outer)
                if inner in inner_driven:
                    driven.add(outer)
    return capped - RAILS, driven - RAILS


@pytest.fixture(scope="module")
def cells():
    found = {}
    for path in sorted((ROOT / "analog").glob("*.sp")):
        found.update(parse(path.read_text()))
    return found


def test_every_internal_net_of_a_block_has_a_capacitor(cells):
    for name, (ports, _) in cells.items():
        capped, driven = nets(cells, name)
        assert not driven - capped - set(ports), f"{name}: bare nets {sorted(driven - capped - set(ports))}"


def test_every_driven_net_of_the_whole_deck_has_a_capacitor(cells):
    ports, _ = cells["sourcelock"]
    capped, driven = nets(cells, "sourcelock")
    deck = parse(".subckt deck\n" + tile.TILE + "\n"
                 + (ROOT / "benches/cosim.inc").read_text() + "\n.ends deck\n")["deck"][1]
    outside = {word for words in deck if words[0][0].upper() == "C" for word in words[1:3]}
    # the logic's outputs: the bridge's drivers, and the static levels that the loop bench sets behind 100 ohm
    bridge = re.search(r"^Adrive .*?\] *\n?\+? *\[(.*?)\]", (ROOT / "benches/cosim.inc").read_text(), re.M | re.S)
    logic = set(bridge.group(1).replace("+", " ").split()) | {"cal", "park"} | {f"otrim{bit}" for bit in range(6)}
    assert {"band0", "code8", "trim6", "div_rst_n"} <= logic
    bare = sorted(net for net in driven - capped - logic if net not in ports or net not in outside)
    assert not bare, f"bare nets in the whole deck: {bare}"
    for net in ["dec", "pol", "ck_ref"] + [f"st{bit}" for bit in range(8)]:
        assert net in driven and net in capped and net in outside


def test_a_bare_net_is_found():
    text = """.subckt leaf a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=1
Nn y a vss vss nmos_rvt l=20n nfin=1
Nm mid a vss vss nmos_rvt l=20n nfin=1
.ends leaf
.subckt top a y vdd vss
Xleaf a y vdd vss leaf
Cy y vss 1f
.ends top
"""
    found = parse(text)
    assert nets(found, "leaf") == (set(), {"y", "mid"})
    assert nets(found, "top") == ({"y"}, {"y"})
    with pytest.raises(ValueError):
        parse(".subckt open a\nNn a a 0 0 nmos_rvt\n")
