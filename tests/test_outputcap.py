import json
import os
from pathlib import Path

import pytest

from jouleslice import characterise, crosscheck, outputcap
from jouleslice.crosscheck import Device, Netlist
from jouleslice.outputcap import OutputCapError, agrees, characterised, triangle_capacitances, within_bound

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
CONFIG = ROOT / "signoff" / "jouleslice.toml"
LABELS = ("A=0 B=0", "A=0 B=1", "A=1 B=1", "A=1 B=0")


# the bound

@pytest.mark.parametrize("value, inside", [(2.0, True), (2.0 * 0.9999, False), (8.0, True), (8.0 * 1.0001, False)])
def test_the_bound_just_inside_and_past_each_end(value, inside):
    assert within_bound(value, 4.0) is inside


def test_a_net_without_capacitance_cannot_bound():
    with pytest.raises(OutputCapError, match="extracted net"):
        within_bound(4.0, 0.0)


# the net of one pin

def test_the_net_takes_its_capacitors_and_its_device_terminals():
    device = Device("X1", "Y", "A", "n1", "VSS", "sg13_lv_nmos")
    zero = {name: 0.0 for name in crosscheck.DEVICE_CAPACITANCES}
    values = dict(zero, cdd=1e-15, cjd=0.2e-15, cgdol=0.1e-15, cdg=0.05e-15)
    netlist = Netlist(("Y",), [device], [("Y", "VSS", 2e-15), ("Y", "PC", 0.5e-15), ("A", "VSS", 9e-15)])
    # 2.5 fF of capacitors, cdd with no moving neighbour, the junction and the gate overlap
    assert outputcap.net_ff(netlist, {"X1": values}, "Y") == pytest.approx(2.5 + 1.0 + 0.2 + 0.1)


# the data file

def data_file(tmp_path, change=None):
    data = {"cell": "js_pfal_xor2", "corner": "tt", "process": "tt", "vdd": 1.2, "temp": 27,
            "output_capacitance_ff": {"Y": 4.1, "Y_N": 4.6}}
    if change:
        change(data)
    path = tmp_path / "js_pfal_xor2.json"
    path.write_text(json.dumps(data))
    return path


def test_the_data_file_gives_every_output(tmp_path):
    assert characterised(data_file(tmp_path), "js_pfal_xor2", "tt") == {"Y": 4.1, "Y_N": 4.6}


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(corner="ss"), "holds corner ss, not tt"),
    (lambda data: data["output_capacitance_ff"].pop("Y_N"), "no output capacitance of each"),
    (lambda data: data.pop("output_capacitance_ff"), "no output capacitance of each"),
    (lambda data: data["output_capacitance_ff"].update(Y=0.0), "capacitance of Y is 0.0"),
    (lambda data: data["output_capacitance_ff"].update(Y="4.1"), "capacitance of Y is '4.1'"),
    (lambda data: data["output_capacitance_ff"].update(Y=float("nan")),
     r"NaN is not a number \(at output_capacitance_ff\.Y\)"),
])
def test_a_bad_data_file_fails(tmp_path, change, message):
    with pytest.raises(OutputCapError, match=message):
        characterised(data_file(tmp_path, change), "js_pfal_xor2", "tt")


def test_a_missing_or_garbled_data_file_fails(tmp_path):
    with pytest.raises(OutputCapError, match="no data file"):
        characterised(tmp_path / "none.json", "js_pfal_xor2", "tt")
    path = tmp_path / "cut.json"
    path.write_text('{"cell": "js_pfal_xor2", ')
    with pytest.raises(OutputCapError, match="cut.json is not JSON"):
        characterised(path, "js_pfal_xor2", "tt")


# the triangle runs

def triangle_log(rises=None, skip=None, extra=""):
    rises = rises or {}
    lines = [f"tri {label} qrise={rises.get(label, -5e-16)} qfall=3e-16" for label in LABELS if label != skip]
    return "\n".join(["ngspice banner"] + lines) + "\n" + extra


def test_the_triangle_takes_half_the_difference_of_its_halves():
    # 0.5 fC goes into the net as it rises and 0.3 fC comes back as it falls: (0.5 + 0.3) / 2 / 0.1 V
    found = triangle_capacitances(triangle_log(), "js_pfal_xor2", 0.1)
    assert set(found) == set(LABELS)
    assert all(value == pytest.approx(4.0) for value in found.values())


@pytest.mark.parametrize("text, message", [
    (triangle_log(skip="A=1 B=0"), "no triangle run of A=1 B=0"),
    (triangle_log(extra="tri A=0 B=0 qrise=-5e-16 qfall=3e-16\n"), "of one twice"),
    (triangle_log(extra="tri A=2 B=0 qrise=-5e-16 qfall=3e-16\n"), "of no state"),
    (triangle_log(rises={"A=0 B=1": "x"}), "garbled triangle line"),
    (triangle_log(rises={"A=0 B=1": "nan"}), "not a number"),
    ("", "no triangle run of A=0 B=0"),
])
def test_a_bad_triangle_log_fails(text, message):
    with pytest.raises(OutputCapError, match=message):
        triangle_capacitances(text, "js_pfal_xor2", 0.1)


@pytest.mark.parametrize("value, within", [(4.399, True), (4.401, False), (3.601, True), (3.599, False)])
def test_the_second_simulation_tolerance_on_either_side(value, within):
    assert agrees(value, 4.0) is within


def test_the_report_names_a_net_outside_its_bound():
    rows = [("js_pfal_xor2", "tt", "Y", 2418.7, 3.68, False), ("js_pfal_xor2", "tt", "Y_N", 4.6, 4.26, True)]
    text = outputcap.report(rows, (4.06, 3.98, {"A=0 B=0": 3.98}))
    assert "2419 " in text and "OUTSIDE" in text.splitlines()[2] and "within" in text.splitlines()[3]


def test_the_command_fails_without_data_files(tmp_path, capsys):
    assert outputcap.main(["--char", str(tmp_path), "--extracted", str(CASES)]) == 1
    assert "no data file" in capsys.readouterr().err


# real runs on the characteriser's test netlist

def test_a_real_net_and_triangle(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    nets = outputcap.extracted_nets("js_ecrl_xor2", "tt", tmp_path / "net", CASES, CONFIG)
    assert set(nets) == {"Y", "Y_N"} and all(1.0 < value < 20.0 for value in nets.values())

    fixture = characterise.read_fixture(CONFIG, "js_ecrl_xor2")
    _, _, log = crosscheck.run_deck(CASES / "js_ecrl_xor2.spice", "js_ecrl_xor2", tmp_path / "triangle",
                                    outputcap.TRIANGLE_DECK,
                                    lambda netlist, name: outputcap.triangle_deck("js_ecrl_xor2", "tt", "Y", name,
                                                                                  fixture))
    states = triangle_capacitances(log, "js_ecrl_xor2", 0.12)
    assert all(within_bound(value, nets["Y"]) for value in states.values()), (states, nets)
