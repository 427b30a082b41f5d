"""Rules of the hand-written blocks that the simulator would not refuse on its own."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = sorted((ROOT / "netlist").glob("lvds_*.spice"))
# the top levels only wire their blocks
LEAVES = [path for path in BLOCKS if path.stem not in ("lvds_tx", "lvds_rx")]
OWN = {path.stem for path in BLOCKS}


def cards(path):
    """(comment heading the card's group, card) pairs with continuation lines joined."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found, comment = [], ""
    for line in text.split("\n"):
        line = line.strip()
        if line.startswith("*"):
            comment = line
        elif line:
            found.append((comment, line))
        else:
            comment = ""
    return found


@pytest.mark.parametrize("path", LEAVES, ids=lambda path: path.stem)
def test_every_mosfet_has_junction_geometry(path):
    for _, card in cards(path):
        if re.search(r"sky130_fd_pr__[np]fet", card):
            for key in ("ad", "as", "pd", "ps"):
                assert re.search(rf"\b{key}=", card), f"{path.name}: {card.split()[0]} lacks {key}"


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.stem)
def test_no_multiplier_on_own_subcircuits(path):
    for _, card in cards(path):
        words = card.lower().split()
        if words[0].startswith("x") and words[-1] in OWN:
            assert not any(word.startswith("m=") for word in words), f"{path.name}: {words[0]} has m="


@pytest.mark.parametrize("path", LEAVES, ids=lambda path: path.stem)
def test_only_marked_wire_loads_are_ideal(path):
    for comment, card in cards(path):
        first = card[0].lower()
        if card.startswith("."):
            continue
        # the kit's metal resistors are models, not subcircuits, so they are R cards
        kit_resistor = first == "r" and re.search(r"\ssky130_fd_pr__res_generic_m\w*\s", card + " ")
        assert first in "xc" or kit_resistor, f"{path.name}: ideal element {card.split()[0]} in a block"
        if first == "c":
            assert "estimated wire load" in comment, f"{path.name}: {card.split()[0]} is not marked as an estimated wire load"


@pytest.mark.parametrize("path", LEAVES, ids=lambda path: path.stem)
def test_one_block_a_file(path):
    subcircuits = [card.split()[1] for _, card in cards(path) if card.lower().startswith(".subckt")]
    assert subcircuits == [path.stem]
    assert not any(card.lower().startswith((".lib", ".include", ".param")) for _, card in cards(path))
