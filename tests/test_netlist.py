import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jouleslice.netlist import NetlistError, check_ports, netlist_cell, read_subckt, symbol_pins

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
TABLE = ROOT / "cells" / "cells.toml"
PORTS = "A A_N B B_N Y Y_N PC VBN VSS".split()

# name: drain, gate, source, body, model, width of js_ecrl_xor2
XOR2_DEVICES = {
    "XMP1": ("Y", "Y_N", "PC", "PC", "sg13_lv_pmos", "w=0.15u"),
    "XMP2": ("Y_N", "Y", "PC", "PC", "sg13_lv_pmos", "w=0.15u"),
    "XMN1": ("Y_N", "A", "n2", "VSS", "sg13_lv_nmos", "w=0.60u"),
    "XMN2": ("Y_N", "A_N", "n1", "VSS", "sg13_lv_nmos", "w=0.60u"),
    "XMN3": ("Y", "A", "n1", "VSS", "sg13_lv_nmos", "w=0.60u"),
    "XMN4": ("Y", "A_N", "n2", "VSS", "sg13_lv_nmos", "w=0.60u"),
    "XMN5": ("n1", "B", "VSS", "VSS", "sg13_lv_nmos", "w=0.60u"),
    "XMN6": ("n2", "B_N", "VSS", "VSS", "sg13_lv_nmos", "w=0.60u"),
}


@pytest.fixture(autouse=True)
def empty_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    return home


def test_xor2_netlist(tmp_path):
    path = netlist_cell("js_ecrl_xor2", ROOT / "cells", tmp_path / "out", table=TABLE)

    ports, pins, devices = read_subckt(path.read_text(), "js_ecrl_xor2")
    assert ports == PORTS
    assert sorted(pins) == sorted(PORTS)
    assert len(devices) == 8
    found = {}
    for line in devices:
        words = line.split()
        found[words[0]] = tuple(words[1:7])
        assert words[7:] == ["l=0.13u", "ng=1", "m=1"]
    assert found == XOR2_DEVICES


def test_command_with_empty_home(tmp_path, empty_home):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "jouleslice.netlist", "--out", str(out), "js_ecrl_xor2"],
                            cwd=ROOT, env=dict(os.environ, HOME=str(empty_home)), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert ".subckt js_ecrl_xor2 " + " ".join(PORTS) in (out / "js_ecrl_xor2.spice").read_text()


def test_missing_schematic(tmp_path):
    cells = tmp_path / "cells"
    (cells / "js_none").mkdir(parents=True)
    out = tmp_path / "out"
    out.mkdir()
    (out / "js_none.spice").write_text("* stale\n")

    with pytest.raises(NetlistError, match="no schematic .*js_none.sch"):
        netlist_cell("js_none", cells, out, ports=["A", "Y"])
    assert not (out / "js_none.spice").exists()


def test_garbled_schematic(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(NetlistError, match=r"xschem failed on .*garbled_cell.sch \(exit \d+\): Error"):
        netlist_cell("garbled_cell", CASES, out, ports=["A", "Y"])
    assert not (out / "garbled_cell.spice").exists()


def test_garbled_schematic_command(tmp_path):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "jouleslice.netlist", "--out", str(out),
                             "--cells-dir", str(CASES), "--ports", "A Y", "garbled_cell"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "netlist: garbled_cell: xschem failed" in result.stderr
    assert not (out / "garbled_cell.spice").exists()


def test_symbol_order_differs_from_ports(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(NetlistError, match="symbol pins of swapped_pins are 'Y A VSS', expected 'A Y VSS'"):
        netlist_cell("swapped_pins", CASES, out, ports=["A", "Y", "VSS"])
    assert not (out / "swapped_pins.spice").exists()


def test_subckt_follows_symbol_order(tmp_path):
    path = netlist_cell("swapped_pins", CASES, tmp_path / "out", ports=["Y", "A", "VSS"])
    ports, _, devices = read_subckt(path.read_text(), "swapped_pins")
    assert ports == ["Y", "A", "VSS"]
    assert len(devices) == 1


def test_cell_missing_from_the_table(tmp_path):
    with pytest.raises(NetlistError, match="gives no ports for swapped_pins"):
        netlist_cell("swapped_pins", CASES, tmp_path / "out", table=TABLE)


def test_symbol_without_pins(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(CASES / "swapped_pins", cells / "no_pins")
    (cells / "no_pins" / "swapped_pins.sch").rename(cells / "no_pins" / "no_pins.sch")
    (cells / "no_pins" / "no_pins.sym").write_text("v {xschem version=3.4.7 file_version=1.2\n}\nK {type=subcircuit}\n")
    with pytest.raises(NetlistError, match="symbol .*no_pins.sym has no pins"):
        netlist_cell("no_pins", cells, tmp_path / "out", ports=["A", "Y", "VSS"])


def test_symbol_pins_in_file_order():
    assert symbol_pins(ROOT / "cells" / "js_ecrl_xor2" / "js_ecrl_xor2.sym") == PORTS


def test_no_subckt_for_the_cell():
    text = ".subckt other A Y\nXM1 Y A 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    with pytest.raises(NetlistError, match="no .subckt js_ecrl_xor2"):
        read_subckt(text, "js_ecrl_xor2")


def test_continued_subckt_line():
    text = ".subckt cell A B\n+ Y VSS\n*.PININFO A:I B:I Y:O VSS:B\nXM1 Y A VSS VSS sg13_lv_nmos\n.ends\n"
    assert read_subckt(text, "cell") == (["A", "B", "Y", "VSS"], ["A", "B", "Y", "VSS"],
                                         ["XM1 Y A VSS VSS sg13_lv_nmos"])


@pytest.mark.parametrize("found, wanted", [(["A", "B"], ["B", "A"]), (["B", "A"], ["A", "B"]),
                                           (["A", "B"], ["A", "B", "Y"]), (["A", "B", "Y"], ["A", "B"])])
def test_port_lists_that_differ(found, wanted):
    with pytest.raises(NetlistError, match="expected"):
        check_ports(found, wanted, "ports")


def test_equal_port_lists():
    check_ports(["A", "B"], ["A", "B"], "ports")
