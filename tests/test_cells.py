"""The cell table as the flow's Python, the layout environment's Python and make read it."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jouleslice import cells
from jouleslice.cells import CellTableError, read, vectors
from test_verilog import logic_cell

ROOT = Path(__file__).resolve().parents[1]
VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python"
NAMES = ["js_ecrl_xor2", "js_ecrl_xor2_iso", "js_pfal_xor2", "js_pfal_xor2_iso", "js_tap"]

HEAD = """
[characterisation]
transitions_ns = [0.3, 25.0]
loads_ff = [0.5, 20.0]
edge_share = 0.5903
hold_edges = 5
settle_ns = 2.0
frequencies_hz = { 13m56 = 13.56e6, 100m = 100e6 }

[sizing]
length_um = 0.13

[sizing.ecrl]
pmos = 0.15
tree = 0.60
"""
XOR2 = """
[[cell]]
name = "nokit_xor2"
kind = "ecrl"
isolated = false
ports = "A A_N B B_N Y Y_N PC VBN VSS"
pairs = [["A", "A_N"], ["B", "B_N"], ["Y", "Y_N"]]
outputs = ["Y", "Y_N"]
legal = "(A ^ A_N) & (B ^ B_N)"
function = "A ^ B"
layout = "layout.slices.nokit_xor2:nokit_xor2"
"""
TAP = """
[[cell]]
name = "nokit_tap"
kind = "tap"
ports = "PC PC0 VBN VSS"
layout = "layout.slices.nokit_tap:nokit_tap"
"""


def write(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return path


# the library's own table

def test_the_library_table():
    table = cells.table()
    assert table.names() == NAMES
    assert table.names("logic") == NAMES[:4]
    assert table.names("pfal") == ["js_pfal_xor2", "js_pfal_xor2_iso"]
    assert [name for name in NAMES if table.cell(name).isolated] == ["js_ecrl_xor2_iso", "js_pfal_xor2_iso"]
    xor2 = table.cell("js_pfal_xor2")
    assert (xor2.rails, xor2.inputs, xor2.others) == (("A", "A_N", "B", "B_N"), ("A", "B"), ("PC", "VBN", "VSS"))
    assert table.characterisation.transitions_ns == (0.3, 0.6, 1.2, 2.5, 5.0, 10.0, 25.0)
    assert table.characterisation.loads_ff == (0.5, 1.0, 2.0, 5.0, 10.0, 20.0)
    assert cells.frequencies() == (("13m56", 13.56e6), ("100m", 100e6))


def test_xor2_states_in_gray_order():
    states = cells.entry("js_ecrl_xor2").states()
    assert [(state.label(), state.when(), state.output) for state in states] == [
        ("A=0 B=0", "!A&A_N&!B&B_N", "Y_N"), ("A=0 B=1", "!A&A_N&B&!B_N", "Y"),
        ("A=1 B=1", "A&!A_N&B&!B_N", "Y_N"), ("A=1 B=0", "A&!A_N&!B&B_N", "Y")]
    assert cells.entry("js_tap").states() == []


def test_vectors_visit_every_state_and_return():
    assert vectors(cells.entry("js_ecrl_xor2")) == [
        "? PC=0 A=0 A_N=1 B=0 B_N=1", "PC=1", "? PC=0 A=0 A_N=1 B=1 B_N=0", "PC=1",
        "? PC=0 A=1 A_N=0 B=1 B_N=0", "PC=1", "? PC=0 A=1 A_N=0 B=0 B_N=1", "PC=1",
        "? PC=0 A=0 A_N=1 B=0 B_N=1", "PC=1"]


@pytest.mark.parametrize("inputs, function, outputs", [
    (("A",), "~A", ["Y", "Y_N"]),
    (("A", "B"), "A & B", ["Y_N", "Y_N", "Y", "Y_N"]),
])
def test_other_functions(inputs, function, outputs):
    cell = logic_cell("nokit_gate", inputs, function)
    assert [state.output for state in cell.states()] == outputs


def test_python_312_reads_the_same_table():
    assert VENV_PYTHON.exists(), f"{VENV_PYTHON} is missing; run make setup"
    done = subprocess.run([str(VENV_PYTHON), "-m", "jouleslice.cells", "names"], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == NAMES


def test_layout_functions_are_those_of_the_table():
    assert VENV_PYTHON.exists(), f"{VENV_PYTHON} is missing; run make setup"
    script = "import layout.slices as s; print(' '.join(s.NAMES))"
    done = subprocess.run([str(VENV_PYTHON), "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == NAMES
    assert all(cells.entry(name).layout == f"layout.slices.{name}:{name}" for name in NAMES)


# make

def make_copy(tmp_path, table):
    """A folder with the Makefile, the package and the table given, as make sees a checkout."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    for folder in ("jouleslice", "layout"):
        (tmp_path / folder).symlink_to(ROOT / folder)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "cells.toml").write_text(table)
    environment = dict(os.environ, PYTHON311=sys.executable)
    return subprocess.run(["make", "-n", "gds"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          env=environment)


def test_make_takes_the_cells_from_the_table(tmp_path):
    done = make_copy(tmp_path, (ROOT / "cells" / "cells.toml").read_text())
    assert done.returncode == 0, done.stderr
    assert f"layout/build.py --out build/gds {' '.join(NAMES)}" in done.stdout


def test_make_stops_on_a_garbled_table(tmp_path):
    done = make_copy(tmp_path, HEAD + XOR2.replace('kind = "ecrl"', 'kind = "nokit"'))
    assert done.returncode != 0
    assert "kind 'nokit' is none of ecrl, pfal, tap" in done.stderr
    assert "the cell table cells/cells.toml cannot be read" in done.stderr


def test_command_fails_on_a_missing_table(tmp_path, capsys):
    assert cells.main(["names", "--table", str(tmp_path / "none.toml")]) == 1
    assert f"cells: no cell table {tmp_path / 'none.toml'}" in capsys.readouterr().err


def test_command_lists_a_kind(tmp_path, capsys):
    assert cells.main(["names", "--kind", "tap", "--table", str(write(tmp_path, HEAD + XOR2 + TAP))]) == 0
    assert capsys.readouterr().out == "nokit_tap\n"


# garbled and missing entries

def test_a_good_small_table(tmp_path):
    table = read(write(tmp_path, HEAD + XOR2 + TAP))
    assert table.names() == ["nokit_xor2", "nokit_tap"]
    assert table.cell("nokit_tap").ports == ("PC", "PC0", "VBN", "VSS")


@pytest.mark.parametrize("text, message", [
    ("[[cell]]\nname = \"a\n", "cannot read the cell table"),
    (HEAD, "holds no \\[\\[cell\\]\\] entry"),
    (XOR2, "has no \\[characterisation\\] table"),
    (HEAD + XOR2 + XOR2, "nokit_xor2 has two entries"),
    (HEAD + XOR2.replace('function = "A ^ B"\n', ""), "a logic slice needs function"),
    (HEAD + XOR2.replace('name = "nokit_xor2"\n', ""), "cell 1: name is missing"),
    (HEAD + XOR2.replace('name = "nokit_xor2"', 'name = "nokit xor2"'), "name 'nokit xor2' is garbled"),
    (HEAD + XOR2.replace('kind = "ecrl"', 'kind = "nokit"'), "kind 'nokit' is none of ecrl, pfal, tap"),
    (HEAD + XOR2 + 'drive = 1\n', "unknown key drive"),
    (HEAD + XOR2.replace("A A_N B B_N Y", "A A_N B B_N A"), "ports 'A A_N B B_N A Y_N PC VBN VSS' repeat a name"),
    (HEAD + XOR2.replace('["B", "B_N"], ', '["B", "C_N"], '), "pairs repeat a rail or name one that is no port"),
    (HEAD + XOR2.replace('outputs = ["Y", "Y_N"]', 'outputs = ["Y", "B"]'), "outputs Y B are not one pair of ports"),
    (HEAD + XOR2.replace('function = "A ^ B"', 'function = "A ^ C"'), "function 'A \\^ C' reads C"),
    (HEAD + XOR2.replace('function = "A ^ B"', 'function = "A ^ A_N"'), "reads A_N, which are no true input"),
    (HEAD + XOR2.replace('function = "A ^ B"', 'function = "A ^^ B"'), "function 'A \\^\\^ B' is no expression"),
    (HEAD + XOR2.replace('function = "A ^ B"', 'function = "A + B"'), "function 'A \\+ B' is garbled"),
    (HEAD + XOR2.replace('legal = "(A ^ A_N) & (B ^ B_N)"', 'legal = "(A ^ A_N)"'),
     "admits A=0 A_N=1 B=0 B_N=0, where a pair is not complementary"),
    (HEAD + XOR2.replace('legal = "(A ^ A_N) & (B ^ B_N)"', 'legal = "A & A_N"'), "admits no state"),
    (HEAD + XOR2.replace('layout = "layout.slices.nokit_xor2:nokit_xor2"', 'layout = "nokit_xor2"'),
     "layout 'nokit_xor2' is garbled"),
    (HEAD + TAP.replace('layout = ', 'function = "A"\nlayout = '), "a tap has no logic, so it takes no function"),
    (HEAD + XOR2.replace("isolated = false", 'isolated = "no"'), "isolated is not true or false"),
    (HEAD.replace("edge_share = 0.5903", "edge_share = 1.0") + XOR2, "edge_share 1.0 is not below 1"),
    (HEAD.replace("[0.3, 25.0]", "[25.0, 0.3]") + XOR2, "transitions_ns is not strictly rising"),
    (HEAD.replace("[0.5, 20.0]", "[0.5, -20.0]") + XOR2, "loads_ff holds -20.0, which is no positive number"),
    (HEAD.replace("hold_edges = 5\n", "") + XOR2, "missing hold_edges"),
    (HEAD.replace("frequencies_hz = { 13m56 = 13.56e6, 100m = 100e6 }\n", "") + XOR2, "missing frequencies_hz"),
    (HEAD.replace("{ 13m56 = 13.56e6, 100m = 100e6 }", "[13.56e6, 100e6]") + XOR2,
     "frequencies_hz is not a table of figure suffixes and frequencies"),
    (HEAD.replace("{ 13m56 = 13.56e6, 100m = 100e6 }", "{}") + XOR2, "frequencies_hz is not a table"),
    (HEAD.replace("100m = 100e6", "100m = 0") + XOR2, "frequencies_hz.100m holds 0, which is no positive number"),
    (HEAD.replace("100m = 100e6", '100m = "100e6"') + XOR2, "frequencies_hz.100m holds '100e6', which is no positive"),
    (HEAD.replace("100m = 100e6", '"100 m" = 100e6') + XOR2, "frequencies_hz names '100 m', which is no figure suffix"),
    (HEAD + "[extra]\n" + XOR2, "unknown table extra"),
    (HEAD.replace("[sizing]\nlength_um = 0.13\n\n[sizing.ecrl]\npmos = 0.15\ntree = 0.60\n", "") + XOR2,
     "has no \\[sizing\\] table"),
    (HEAD.replace("length_um = 0.13\n", "") + XOR2, "length_um is missing"),
    (HEAD.replace("length_um = 0.13", "length_um = 0") + XOR2, "length_um holds 0, which is no positive number"),
    (HEAD.replace("tree = 0.60", "tree = -0.60") + XOR2, "ecrl.tree holds -0.6, which is no positive number"),
    (HEAD.replace("tree = 0.60", 'tree = "0.60u"') + XOR2, "ecrl.tree holds '0.60u', which is no positive number"),
    (HEAD.replace("tree = 0.60", "tree = 0.60\nbody = 0.30") + XOR2, "ecrl has an unknown role body"),
    (HEAD.replace("[sizing.ecrl]", "[sizing.pfal]") + XOR2, "no widths for kind ecrl, which a cell has"),
    (HEAD.replace("[sizing.ecrl]", "[sizing.nokit]") + XOR2, "unknown key nokit"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(CellTableError, match=message):
        read(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(CellTableError, match="no cell table"):
        read(tmp_path / "none.toml")


def test_unknown_cell_and_kind(tmp_path):
    table = read(write(tmp_path, HEAD + XOR2))
    with pytest.raises(CellTableError, match="no cell nokit_inv in the cell table"):
        table.cell("nokit_inv")
    with pytest.raises(CellTableError, match="no kind 'nokit'"):
        table.names("nokit")
