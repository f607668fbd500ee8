"""The four-phase decks of tests/cases/four_phase against the well fixtures of signoff/jouleslice.toml."""

import re
from pathlib import Path

import pytest

from jouleslice import config as configuration

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "jouleslice.toml"
DECKS = ROOT / "tests" / "cases" / "four_phase"
CELLS = ("js_ecrl_xor2", "js_ecrl_xor2_iso")


def element_lines(text):
    lines = [line.strip() for line in text.splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


def slice_lines(text):
    """The element lines of the deck's subcircuit slice: the cell's instance, then its fixture."""
    match = re.search(r"^\.subckt slice [^\n]*\n(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise ValueError("the deck has no subcircuit slice")
    return element_lines(match[1])


@pytest.mark.parametrize("cell", CELLS)
def test_the_deck_carries_the_fixture(cell):
    lines = slice_lines((DECKS / f"{cell[3:]}.sp").read_text())
    assert lines[0] == f"X1 A A_N B B_N Y Y_N PC VBN VSS {cell}"
    assert lines[1:] == element_lines(configuration.fixture(CONFIG, cell)), (
        f"the fixture in tests/cases/four_phase/{cell[3:]}.sp differs from signoff/jouleslice.toml")


def test_a_changed_resistor_is_seen():
    text = (DECKS / "ecrl_xor2_iso.sp").read_text()
    changed = text.replace("Rwell1_pc PC well1_n 1488.4", "Rwell1_pc PC well1_n 1488.5")
    assert changed != text
    assert slice_lines(changed)[1:] != element_lines(configuration.fixture(CONFIG, "js_ecrl_xor2_iso"))


def test_a_deck_without_the_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit slice"):
        slice_lines("* four_phase\n.subckt slice_pwell_body A\n.ends\n.end\n")
