"""Every transistor of a slice's schematic and layout against the cell table's sizing."""

import dataclasses
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from conftest import VENV_PYTHON, apply_fault
from jouleslice import cells as cell_table
from jouleslice import sizes
from jouleslice.cells import Sizing
from jouleslice.gds import GdsError
from jouleslice.netlist import netlist_cell
from jouleslice.sizes import SizeError, check_layout, check_schematic, layout_devices

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizes"
GENERATOR = CASES / "make_cases.py"

SIZING = Sizing(0.13, {"ecrl": {"pmos": 0.15, "tree": 0.60},
                       "pfal": {"pmos": 0.30, "tree": 0.30, "latch": 0.30, "clamp": 0.30}})
ECRL = dataclasses.replace(cell_table.entry("js_ecrl_xor2"), name="nokit_ecrl_xor2")
PFAL = dataclasses.replace(cell_table.entry("js_pfal_xor2"), name="nokit_pfal_xor2")
TAP = dataclasses.replace(cell_table.entry("js_tap"), name="nokit_tap")
ECRL_TEXT = (CASES / "ecrl_xor2.spice").read_text()
PFAL_TEXT = (CASES / "pfal_xor2.spice").read_text()
MN2 = "XMN2 Y_N A_N n1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1"


def ecrl(replacement):
    assert MN2 in ECRL_TEXT
    return ECRL_TEXT.replace(MN2, replacement)


@pytest.fixture
def empty_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))


# schematics

def test_case_netlists_hold():
    assert check_schematic(ECRL_TEXT, ECRL, SIZING) == (
        [], Counter({("sg13_lv_nmos", 600, 130): 6, ("sg13_lv_pmos", 150, 130): 2}))
    assert check_schematic(PFAL_TEXT, PFAL, SIZING) == (
        [], Counter({("sg13_lv_nmos", 300, 130): 10, ("sg13_lv_pmos", 300, 130): 2}))


def test_roles_of_the_pfal_devices():
    roles = {name: sizes.role(PFAL, model, drain, gate, source)
             for name, model, drain, gate, source, _ in sizes.schematic_devices(PFAL_TEXT, PFAL)}
    assert roles == {"XMP1": "pmos", "XMP2": "pmos", "XMN7": "latch", "XMN8": "latch", "XMN9": "clamp",
                     "XMN10": "clamp", **{f"XMN{k}": "tree" for k in range(1, 7)}}


def test_roles_of_the_ecrl_devices():
    roles = {sizes.role(ECRL, model, drain, gate, source)
             for _, model, drain, gate, source, _ in sizes.schematic_devices(ECRL_TEXT, ECRL)}
    assert roles == {"pmos", "tree"}


@pytest.mark.parametrize("width", ["w=0.6u", "w=600n", "w=6e-7", "w=0.0006m"])
def test_width_written_otherwise(width):
    assert check_schematic(ecrl(MN2.replace("w=0.60u", width)), ECRL, SIZING)[0] == []


@pytest.mark.parametrize("width, shown", [("w=0.599u", "0.599"), ("w=0.601u", "0.601")])
def test_width_just_past_the_sizing(width, shown):
    found, _ = check_schematic(ecrl(MN2.replace("w=0.60u", width)), ECRL, SIZING)
    assert found == [f"nokit_ecrl_xor2 schematic: XMN2 has W = {shown} um, the sizing gives 0.6 um"]


@pytest.mark.parametrize("change, message", [
    (("l=0.13u", "l=0.14u"), "XMN2 has L = 0.14 um, the sizing gives 0.13 um"),
    (("ng=1", "ng=2"), "XMN2 has ng = 2, not 1"),
    (("m=1", "m=2"), "XMN2 has m = 2, not 1"),
    ((" m=1", ""), "XMN2 has m = nothing, not 1"),
])
def test_length_gates_and_multiplier(change, message):
    found, _ = check_schematic(ecrl(MN2.replace(*change)), ECRL, SIZING)
    assert found == [f"nokit_ecrl_xor2 schematic: {message}"]


def test_latch_in_a_kind_without_one():
    found, _ = check_schematic(ecrl(MN2.replace("A_N", "Y")), ECRL, SIZING)
    assert found == ["nokit_ecrl_xor2 schematic: XMN2 is a latch device, but the sizing of kind ecrl has no latch "
                     "(it gives pmos, tree)"]


def test_gate_on_an_inner_node():
    found, _ = check_schematic(ecrl(MN2.replace("A_N", "n2")), ECRL, SIZING)
    assert found == ["nokit_ecrl_xor2 schematic: XMN2 is gated by n2, which is neither an input rail nor an output"]


def test_kind_missing_from_the_sizing():
    found, _ = check_schematic(ECRL_TEXT, ECRL, Sizing(0.13, {"pfal": SIZING.widths_um["pfal"]}))
    assert len(found) == 8
    assert "the sizing gives no widths for kind ecrl" in found[0]


@pytest.mark.parametrize("replacement, message", [
    (MN2.replace(" w=0.60u", ""), "XMN2 has no w"),
    (MN2.replace("w=0.60u", "w=0.60x"), "XMN2 w: '0.60x' is no length"),
    (MN2.replace("w=0.60u", "w="), "XMN2 has a garbled parameter 'w='"),
    (MN2.replace("w=0.60u", "0.60u"), "XMN2 has a garbled parameter '0.60u'"),
    (MN2.replace("sg13_lv_nmos", "sg13_hv_nmos"), "no transistor or tie model of the kit on the line"),
    (MN2.replace(" VSS sg13", " sg13"), "XMN2 has 3 terminals"),
])
def test_garbled_device_fails(replacement, message):
    with pytest.raises(SizeError, match=message):
        check_schematic(ecrl(replacement), ECRL, SIZING)


def test_netlist_of_another_cell_fails():
    with pytest.raises(SizeError, match="no .subckt nokit_ecrl_xor2"):
        check_schematic(PFAL_TEXT, ECRL, SIZING)


def test_slice_without_transistors_fails():
    text = "\n".join(line for line in ECRL_TEXT.splitlines() if not line.startswith("XM"))
    with pytest.raises(SizeError, match="holds no transistor"):
        check_schematic(text, ECRL, SIZING)


def test_tap_holds_ties_only():
    text = (".subckt nokit_tap PC PC0 VBN VSS\nXR1 VSS VSS ptap1 R=87.84 w=4.59e-6 l=0.30e-6\n"
            "XR2 VSS VSS ptap1 R=87.84 w=4.59e-6 l=0.30e-6\n.ends\n")
    assert check_schematic(text, TAP, SIZING) == ([], Counter())
    found, _ = check_schematic(text.replace(".ends", MN2.replace("Y_N A_N n1", "VSS PC0 VSS") + "\n.ends"),
                               TAP, SIZING)
    assert found == ["nokit_tap schematic: XMN2 is a transistor, and a tap has none"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SizeError, match="there is no netlist"):
        sizes.check("js_ecrl_xor2", tmp_path / "js_ecrl_xor2.spice", tmp_path / "js_ecrl_xor2.gds")


# layouts

@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizes_cases")
    subprocess.run([sys.executable, str(GENERATOR), str(folder)], check=True)
    return folder


PAIR = Counter({("sg13_lv_nmos", 600, 130): 1, ("sg13_lv_pmos", 150, 130): 1})


def test_pair_is_measured(cases):
    assert layout_devices(cases / "pair.gds", "pair") == PAIR
    assert check_layout(cases / "pair.gds", dataclasses.replace(ECRL, name="pair"), PAIR) == []


def test_channel_across_the_strip(cases):
    assert layout_devices(cases / "across.gds", "across") == Counter({("sg13_lv_nmos", 600, 130): 1})


def test_gate_just_past_the_sizing(cases):
    found = check_layout(cases / "pair_wide.gds", dataclasses.replace(ECRL, name="pair_wide"), PAIR)
    assert found == ["pair_wide layout: 1 sg13_lv_nmos of 0.605 x 0.13 um that the sizing does not ask for",
                     "pair_wide layout: 1 sg13_lv_nmos of 0.6 x 0.13 um missing"]


def test_count_differs(cases):
    wanted = PAIR + Counter({("sg13_lv_pmos", 150, 130): 1})
    assert check_layout(cases / "pair.gds", dataclasses.replace(ECRL, name="pair"), wanted) == [
        "pair layout: 1 sg13_lv_pmos of 0.15 x 0.13 um missing"]


@pytest.mark.parametrize("name, message", [
    ("bent", "is not a rectangle"),
    ("thick", "is under ThickGateOx"),
    ("half_psd", "is only partly under pSD"),
    ("end_of_strip", "has no source and drain on two opposite sides"),
])
def test_unreadable_gate_fails(cases, name, message):
    with pytest.raises(SizeError, match=message):
        layout_devices(cases / f"{name}.gds", name)


def test_missing_and_garbled_gds_fail(cases, tmp_path):
    with pytest.raises(GdsError, match="there is no GDS file"):
        layout_devices(tmp_path / "pair.gds", "pair")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream of records" * 8)
    with pytest.raises(GdsError, match="can.t be read as GDS"):
        layout_devices(garbled, "garbled")
    with pytest.raises(GdsError, match="holds no cell js_ecrl_xor2"):
        layout_devices(cases / "pair.gds", "js_ecrl_xor2")


# the library

@pytest.mark.parametrize("name", cell_table.names())
def test_library_cell_holds_the_sizing(built_layouts, tmp_path, empty_home, name):
    netlist = netlist_cell(name, ROOT / "cells", tmp_path, table=cell_table.TABLE)
    assert sizes.check(name, netlist, built_layouts / f"{name}.gds") == []


def test_command_fails_on_a_missing_view(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jouleslice.sizes", "--netlists", str(tmp_path), "--gds",
                             str(tmp_path), "js_ecrl_xor2"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "sizes: there is no netlist" in result.stderr


# the deliberate test bug narrow_tree

def test_narrow_tree_is_caught(tmp_path, empty_home):
    copy = tmp_path / "copy"
    for folder in ("cells", "jouleslice", "layout"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    apply_fault(copy, "narrow_tree")
    name = "js_ecrl_xor2_iso"
    netlist = netlist_cell(name, copy / "cells", tmp_path / "netlist", table=copy / "cells" / "cells.toml")
    built = subprocess.run([str(VENV_PYTHON), "layout/build.py", "--out", str(tmp_path / "gds"), name],
                           cwd=copy, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    assert sizes.check(name, netlist, tmp_path / "gds" / f"{name}.gds") == [
        "js_ecrl_xor2_iso schematic: XMN2 has W = 0.3 um, the sizing gives 0.6 um",
        "js_ecrl_xor2_iso layout: 1 sg13_lv_nmos of 0.3 x 0.13 um that the sizing does not ask for",
        "js_ecrl_xor2_iso layout: 1 sg13_lv_nmos of 0.6 x 0.13 um missing"]
