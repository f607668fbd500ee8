import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WRITER = ROOT / "layout" / "lef.py"
GENERATOR = ROOT / "tests" / "cases" / "lef" / "make_cases.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef_cases")
    subprocess.run([sys.executable, str(GENERATOR), str(folder)], check=True)
    return folder


def write_lef(cases, tmp_path, cell, *options, gds=None, out="out.lef"):
    target = tmp_path / out
    command = [sys.executable, str(WRITER), "--gds", str(gds or cases / f"{cell}.gds"), "--cell", cell, "--out", str(target), *options]
    result = subprocess.run(command, capture_output=True, text=True)
    return result, target


def pins(text):
    """{pin: (direction, use, [(layer, [shape line])] one for each PORT)}."""
    found = {}
    for name, body in re.findall(r"(?sm)^  PIN (\S+)\n(.*?)\n  END \1$", text):
        ports = [(layer, re.findall(r"(?:RECT|POLYGON) [^;]*;", shapes))
                 for layer, shapes in re.findall(r"(?s)PORT\n\s+LAYER (\S+) ;\n(.*?)\n    END", body)]
        direction = re.search(r"DIRECTION ([^;]+) ;", body).group(1)
        found[name] = (direction, re.search(r"USE (\S+) ;", body).group(1), ports)
    return found


def obstructions(text):
    """{layer: [shape line]} of the OBS block."""
    body = re.search(r"(?s)\n  OBS\n(.*?)\n  END\n", text).group(1)
    return {layer: re.findall(r"(?:RECT|POLYGON) [^;]*;", shapes)
            for layer, shapes in re.findall(r"(?s)LAYER (\S+) ;\n(.*?)(?=\n    LAYER|\Z)", body)}


# good cell

def test_good_cell(cases, tmp_path):
    result, target = write_lef(cases, tmp_path, "good", "--ports", "A VSS")
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert "\nMACRO good\n  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n  FOREIGN good 0 0 ;\n  SIZE 4.8 BY 3.78 ;\n" in text
    assert text.startswith("# Generated") and "VERSION 5.8 ;" in text and text.endswith("END good\n\nEND LIBRARY\n")

    found = pins(text)
    assert list(found) == ["A", "VSS"]
    assert found["A"] == ("INPUT", "SIGNAL", [("Metal2", ["RECT 1 0 1.2 1.8 ;", "RECT 1 1.8 2 2 ;"])])
    assert found["VSS"] == ("INOUT", "GROUND", [("Metal1", ["RECT 0 0 4.8 0.3 ;"]), ("Metal1", ["RECT 0 3.48 4.8 3.78 ;"])])

    # the subcell's Metal1 is placed at (0.5, 0.5); the Metal2 pin-purpose box is no metal
    assert obstructions(text) == {
        "Metal1": ["RECT 3 1 3.5 1.5 ;"],
        "Metal3": ["RECT 0 2.5 4.8 2.8 ;"],
        "Metal4": ["POLYGON 3 0.5 3.5 1 4 1 4 0.5 ;"],
    }


def test_ports_default_to_the_labels_in_port_order(cases, tmp_path):
    result, target = write_lef(cases, tmp_path, "good")
    assert result.returncode == 0, result.stderr
    assert list(pins(target.read_text())) == ["A", "VSS"]


def test_ports_keep_the_order_given(cases, tmp_path):
    result, target = write_lef(cases, tmp_path, "good", "--ports", "VSS A")
    assert result.returncode == 0, result.stderr
    assert list(pins(target.read_text())) == ["VSS", "A"]


def test_directions_override_the_defaults(cases, tmp_path):
    result, target = write_lef(cases, tmp_path, "good", "--directions", "A=TRISTATE VSS=INOUT")
    assert result.returncode == 0, result.stderr
    found = pins(target.read_text())
    assert found["A"][0] == "OUTPUT TRISTATE"
    assert found["VSS"][:2] == ("INOUT", "GROUND")


def test_unknown_name_with_direction(cases, tmp_path):
    result, target = write_lef(cases, tmp_path, "extra", "--directions", "EN=INPUT")
    assert result.returncode == 0, result.stderr
    assert pins(target.read_text()) == {"EN": ("INPUT", "SIGNAL", [("Metal2", ["RECT 1 0 1.2 1 ;"])])}


def test_size_from_bounding_box(cases, tmp_path):
    result, target = write_lef(cases, tmp_path, "unbounded")
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert "  SIZE 1 BY 1.2 ;\n" in text
    assert "  OBS\n" not in text


def test_label_on_the_metal_edge(cases, tmp_path):
    result, target = write_lef(cases, tmp_path, "edge")
    assert result.returncode == 0, result.stderr
    assert pins(target.read_text())["A"][2] == [("Metal2", ["RECT 1 0 1.2 1 ;"])]


def test_label_on_the_pin_purpose(cases, tmp_path):
    result, target = write_lef(cases, tmp_path, "pin_text")
    assert result.returncode == 0, result.stderr
    assert pins(target.read_text())["A"][2] == [("Metal2", ["RECT 1 0 1.2 1 ;"])]


# deterministic output

def test_same_bytes_run_to_run(cases, tmp_path):
    first = write_lef(cases, tmp_path, "good", out="first.lef")[1].read_bytes()
    second = write_lef(cases, tmp_path, "good", out="second.lef")[1].read_bytes()
    assert first == second


def test_same_bytes_for_shapes_in_reverse_order(cases, tmp_path):
    forward = write_lef(cases, tmp_path, "good", out="forward.lef")[1].read_text()
    backward = write_lef(cases, tmp_path, "good_reversed", out="backward.lef")[1].read_text()
    assert backward.replace("good_reversed", "good") == forward


# failures: nonzero exit, a message, no file

FAILURES = [
    ("missing GDS", "absent.gds", "good", [], "there is no GDS file"),
    ("unreadable GDS", "garbled.gds", "good", [], "can't be read as GDS"),
    ("missing top cell", "good.gds", "absent", [], "holds no cell absent"),
    ("port with no label", "good.gds", "good", ["--ports", "A B VSS"], "has no label for the port B"),
    ("label 5 nm beyond its metal", "beyond.gds", "beyond", [], "the label A at (1.205, 0.5) sits on no drawn Metal2"),
    ("label over another metal", "wrong_layer.gds", "wrong_layer", [], "sits on no drawn Metal2"),
    ("name with no direction", "extra.gds", "extra", [], "no direction for EN"),
    ("label that is no pin name", "bad_name.gds", "bad_name", [], "labels that are no LEF pin names: 'net 1'"),
    ("two ports on one shape", "shorted.gds", "shorted", [], "the labels A and B sit on one Metal2 shape"),
    ("corner off the grid", "off_grid.gds", "off_grid", [], "(0.502, 0.5) is off the 5 nm grid"),
    ("boundary off the origin", "off_origin.gds", "off_origin", [], "starts at (0.48, 0)"),
    ("ports repeated", "good.gds", "good", ["--ports", "A A VSS"], "--ports names A more than once"),
    ("ports with a bad name", "good.gds", "good", ["--ports", "A;B VSS"], "no LEF pin names: A;B"),
    ("ports empty", "good.gds", "good", ["--ports", " "], "--ports is empty"),
    ("direction without a value", "good.gds", "good", ["--directions", "A"], "is not NAME=DIRECTION"),
    ("direction unknown", "good.gds", "good", ["--directions", "A=SIDEWAYS"], "the direction must be one of"),
    ("direction of no port", "good.gds", "good", ["--directions", "Q=INPUT"], "--directions names Q, which is no port"),
    ("direction repeated", "good.gds", "good", ["--directions", "A=INPUT A=OUTPUT"], "--directions names A more than once"),
    ("directions empty", "good.gds", "good", ["--directions", ""], "--directions is empty"),
]


@pytest.mark.parametrize("gds, cell, options, message", [case[1:] for case in FAILURES], ids=[case[0] for case in FAILURES])
def test_failure(cases, tmp_path, gds, cell, options, message):
    result, target = write_lef(cases, tmp_path, cell, *options, gds=cases / gds)
    assert result.returncode != 0
    assert message in result.stderr
    assert "no LEF written" in result.stderr
    assert not list(tmp_path.iterdir())
