"""The one reader of the characteriser's data file, and the number test that the readers share."""

import json
from pathlib import Path

import pytest

from jouleslice import datafile
from jouleslice.datafile import DataFileError, read
from jouleslice.numeric import finite

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crosscheck" / "js_ecrl_xor2.json"


def write(tmp_path, text):
    path = tmp_path / "js_ecrl_xor2.json"
    path.write_text(text)
    return path


def changed(tmp_path, change):
    data = json.loads(CASE.read_text())
    change(data)
    return write(tmp_path, json.dumps(data))


def test_the_case_reads():
    data = read(CASE, "js_ecrl_xor2", "tt")
    assert (data["cell"], data["corner"], data["vdd"]) == ("js_ecrl_xor2", "tt", 1.2)
    assert data == json.loads(CASE.read_text())


def test_the_path_of_a_cell_and_corner():
    assert datafile.path_of("build/char", "js_tap", "ss") == Path("build/char/ss/js_tap.json")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(DataFileError, match="no data file .*js_ecrl_xor2.json; characterise js_ecrl_xor2 at tt first"):
        read(tmp_path / "js_ecrl_xor2.json", "js_ecrl_xor2", "tt")


@pytest.mark.parametrize("text, message", [
    (CASE.read_text()[:-40], "js_ecrl_xor2.json is not JSON"),
    ("", "is not JSON"),
    ("[1, 2]", "does not hold a JSON object"),
    ('"js_ecrl_xor2"', "does not hold a JSON object"),
    (CASE.read_text().replace('"vdd": 1.2', '"vdd": NaN'), r"NaN is not a number \(at vdd\)"),
    (CASE.read_text().replace('"vdd": 1.2', '"vdd": 1e999'), r"1e999 is not a number \(at vdd\)"),
    (CASE.read_text().replace('"load_ff": [2.0,', '"load_ff": [-Infinity,'),
     r"-Infinity is not a number \(at load_ff\[0\]\)"),
])
def test_a_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(DataFileError, match=message):
        read(write(tmp_path, text), "js_ecrl_xor2", "tt")


def test_a_number_that_is_not_finite_is_found_deep_in_the_file(tmp_path):
    text = json.dumps(json.loads(CASE.read_text()))
    first = text.index('"rise_fj": [[') + len('"rise_fj": [[')
    text = text[:first] + "Infinity, " + text[text.index(",", first) + 2:]
    with pytest.raises(DataFileError, match=r"Infinity is not a number \(at energy\[0\]\.rise_fj\[0\]\[0\]\)"):
        read(write(tmp_path, text), "js_ecrl_xor2", "tt")


def test_unreadable_bytes_fail(tmp_path):
    path = tmp_path / "js_ecrl_xor2.json"
    path.write_bytes(b'{"cell": "\xff"}')
    with pytest.raises(DataFileError, match="cannot read"):
        read(path, "js_ecrl_xor2", "tt")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(cell="js_pfal_xor2"), "holds cell js_pfal_xor2, not js_ecrl_xor2"),
    (lambda data: data.update(corner="ss"), "holds corner ss, not tt"),
    (lambda data: data.update(process="mos_ss"), r"process mos_ss is not that of corner tt \(mos_tt\)"),
    (lambda data: data.update(vdd=1.08), "vdd 1.08 V is not the 1.2 V of corner tt"),
    (lambda data: data.update(temp=125), "temp 125 C is not the 27 C of corner tt"),
    (lambda data: data.update(vdd="1.2"), "vdd is not a finite number: '1.2'"),
    (lambda data: data.update(temp=True), "temp is not a finite number: True"),
    (lambda data: data.pop("cell"), "has no 'cell'"),
    (lambda data: data.pop("corner"), "has no 'corner'"),
    (lambda data: data.pop("process"), "has no 'process'"),
    (lambda data: data.pop("temp"), "has no 'temp'"),
    (lambda data: data.update(cell=["js_ecrl_xor2"]), "'cell' is a list, not a str"),
])
def test_a_file_of_another_cell_or_corner_fails(tmp_path, change, message):
    with pytest.raises(DataFileError, match=message):
        read(changed(tmp_path, change), "js_ecrl_xor2", "tt")


def test_the_process_may_be_named_by_the_corner_or_the_models(tmp_path):
    path = changed(tmp_path, lambda data: data.update(process="mos_tt"))
    assert read(path, "js_ecrl_xor2", "tt")["process"] == "mos_tt"


def test_an_unknown_corner_fails():
    with pytest.raises(DataFileError, match="no corner ff"):
        read(CASE, "js_ecrl_xor2", "ff")


@pytest.mark.parametrize("value, expected", [
    (1, True), (0.0, True), (-2.5e-15, True), (float("nan"), False), (float("inf"), False), (-float("inf"), False),
    (True, False), (False, False), ("1.2", False), (None, False), ([1.0], False),
])
def test_finite(value, expected):
    assert finite(value) is expected
