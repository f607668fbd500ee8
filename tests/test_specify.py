"""Specify paths from the typical library, and the Verilog models that carry them."""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from jouleslice import liberty, specify, verilog
from jouleslice.liberty import figure
from jouleslice.libertyreader import Table
from jouleslice.specify import SpecifyError, library_arcs, library_limits, picoseconds
from jouleslice.verilog import Arc, SetupHold

from test_verilog import (OPERANDS, TIMING_CHECK_WARNING, WORDS, compiler_complaints, pipeline_errors, read_hex, rows,
                          simulate, verilator_warnings)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
VERILOG_CASES = ROOT / "tests" / "cases" / "verilog"
SLICE = "js_ecrl_xor2"
LIBRARY = "jouleslice_tt_1p20V_27C.lib"
POINT = (3, 3)
RAILS = ("A", "A_N", "B", "B_N")
# the 100 MHz point of the constraint index
LIMIT_POINT = 1

# the true output of each legal state of XOR2
STATES = {(0, 0): "Y_N", (0, 1): "Y", (1, 1): "Y_N", (1, 0): "Y"}


def case(corner="tt"):
    data = json.loads((CASES / "char" / "tt" / f"{SLICE}.json").read_text())
    if corner == "ss":
        data.update(corner="ss", process="ss", vdd=1.08, temp=125)
    return data


def entry(data, key, a, b):
    return next(item for item in data[key] if (item["when"]["A"], item["when"]["B"]) == (a, b))


def library(folder, data=None, corner="tt"):
    """A library of js_ecrl_xor2 written from the case, or from data."""
    char = folder / "char" / corner
    char.mkdir(parents=True, exist_ok=True)
    (char / f"{SLICE}.json").write_text(json.dumps(data or case(corner)))
    out = folder / ("jouleslice_ss_1p08V_125C.lib" if corner == "ss" else LIBRARY)
    status = liberty.main(["--corner", corner, "--char", str(folder / "char"), "--lef", str(CASES / "lef"),
                           "--out", str(out), SLICE])
    assert status == 0
    return out


def delay(data, key, a, b):
    """The figure at 2.5 ns and 5 fF as the library holds it, in whole ps."""
    return round(float(figure(entry(data, key, a, b)["delay_ns"][POINT[0]][POINT[1]])), 3)


def limit(data, key, rail):
    """The figure at the 100 MHz point as the library holds it, in whole ps."""
    return round(float(figure(data["constraints"][key][rail][LIMIT_POINT])), 3)


def ifnone(arcs, output):
    found = [arc for arc in arcs if arc.ifnone and arc.output == output]
    assert len(found) == 1
    return found[0]


# arcs from the library

def test_grid_point():
    assert liberty.TRANSITIONS_NS[POINT[0]] == specify.TRANSITION_NS
    assert liberty.LOADS_FF[POINT[1]] == specify.LOAD_FF
    assert liberty.CONSTRAINT_TRANSITIONS_NS[LIMIT_POINT] == specify.CONSTRAINT_TRANSITION_NS == 2.9515


def test_arcs_of_every_state(tmp_path, capsys):
    data = case()
    arcs = library_arcs(library(tmp_path, data), [SLICE])[SLICE]
    capsys.readouterr()
    conditional = [arc for arc in arcs if not arc.ifnone]
    assert len(conditional) == 2 * len(STATES)
    for (a, b), output in STATES.items():
        when = {"A": a, "A_N": 1 - a, "B": b, "B_N": 1 - b}
        mine = [arc for arc in conditional if arc.when == when]
        assert mine == [Arc("posedge", "PC", output, (delay(data, "enable", a, b),), when),
                        Arc("negedge", "PC", output, (delay(data, "disable", a, b),), when)]

    for output in ("Y", "Y_N"):
        states = [state for state, true in STATES.items() if true == output]
        rise = max(delay(data, "enable", *state) for state in states)
        fall = max(delay(data, "disable", *state) for state in states)
        assert ifnone(arcs, output) == Arc("", "PC", output, (rise, rise, fall, rise, fall, rise), ifnone=True)


def test_limits_of_every_rail(tmp_path, capsys):
    data = case()
    limits = library_limits(library(tmp_path, data), [SLICE])[SLICE]
    capsys.readouterr()
    assert limits == [SetupHold("posedge", "PC", rail, limit(data, "setup_ns", rail), limit(data, "hold_ns", rail))
                      for rail in RAILS]
    # negative figures of the case, rounded to the nearest ps
    assert [(item.setup_ns, item.hold_ns) for item in limits if item.data == "B"] == [(-0.217, -0.133)]


@pytest.mark.parametrize("values, rounded", [
    ([0.1, 0.5236, 0.3, 0.2], 0.523),
    ([0.6, 0.5234, 0.7, 0.8], 0.524),
    ([-0.9, -0.2104, -0.5, -0.3], -0.211),
    ([-0.1, -0.2106, -0.15, -0.2], -0.21),
    ([-0.9, -0.2104, -0.1, -0.3], -0.21),
])
def test_limit_within_its_table(tmp_path, capsys, values, rounded):
    data = case()
    data["constraints"]["hold_ns"]["A_N"] = values
    limits = library_limits(library(tmp_path, data), [SLICE])[SLICE]
    capsys.readouterr()
    assert [item.hold_ns for item in limits if item.data == "A_N"] == [rounded]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("timing_type : setup_rising;", "timing_type : hold_rising;", 1),
     "js_ecrl_xor2: A has 0 setup_rising arcs to PC, not one"),
    (lambda text: text.replace("timing_type : hold_rising;", "timing_type : setup_rising;", 1),
     "js_ecrl_xor2: A has 2 setup_rising arcs to PC, not one"),
    (lambda text: text.replace("        fall_constraint (pc_constraint)", "        rise_constraint (pc_constraint)", 1),
     "js_ecrl_xor2: A: the hold_rising arc has no fall_constraint table"),
    (lambda text: text.replace('index_1 ("0.3, 2.9515, 21.766, 25");', 'index_1 ("0.3, 2.9516, 21.766, 25");'),
     "js_ecrl_xor2: A: setup_rising rise_constraint: 2.9515 ns is not a point of the index "
     "[0.3, 2.9516, 21.766, 25.0]"),
    (lambda text: text.replace("pin (B_N)", "pin (C)"), "js_ecrl_xor2 has no pin B_N"),
])
def test_limits_from_a_faulty_library(tmp_path, capsys, change, message):
    path = library(tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(SpecifyError, match=re.escape(message)):
        library_limits(path, [SLICE])


def test_limits_need_the_typical_library(tmp_path, capsys):
    with pytest.raises(SpecifyError, match="the delays come from jouleslice_tt_1p20V_27C"):
        library_limits(library(tmp_path, case("ss"), "ss"), [SLICE])


@pytest.mark.parametrize("worse", [(0, 1), (1, 0)])
@pytest.mark.parametrize("key", ["enable", "disable"])
def test_worst_state(tmp_path, capsys, worse, key):
    data = case()
    other = (1, 0) if worse == (0, 1) else (0, 1)
    entry(data, key, *worse)["delay_ns"][POINT[0]][POINT[1]] = 0.9876
    entry(data, key, *other)["delay_ns"][POINT[0]][POINT[1]] = 0.4321
    arcs = library_arcs(library(tmp_path, data), [SLICE])[SLICE]
    capsys.readouterr()
    delays = ifnone(arcs, "Y").delays_ns
    if key == "enable":
        assert delays[0] == delays[1] == delays[3] == delays[5] == 0.988
    else:
        assert delays[2] == delays[4] == 0.988


def test_worst_state_of_y_n(tmp_path, capsys):
    data = case()
    entry(data, "disable", 0, 0)["delay_ns"][POINT[0]][POINT[1]] = 0.5
    entry(data, "disable", 1, 1)["delay_ns"][POINT[0]][POINT[1]] = 0.6
    arcs = library_arcs(library(tmp_path, data), [SLICE])[SLICE]
    capsys.readouterr()
    assert ifnone(arcs, "Y_N").delays_ns[2] == 0.6


@pytest.mark.parametrize("value, low, high, rounded", [
    (0.47346, 0.2, 0.9, 0.473),
    (0.47346, 0.47346, 0.9, 0.474),
    (0.98765, 0.2, 0.98765, 0.987),
    (0.9875, 0.2, 0.99, 0.988),
])
def test_picoseconds(value, low, high, rounded):
    table = Table((0.3, 25.0), (0.5, 20.0), ((low, high), (high, low)))
    assert picoseconds(value, table) == pytest.approx(rounded, abs=1e-12)


def test_picoseconds_needs_a_whole_ps_in_range():
    table = Table((0.3, 25.0), (0.5, 20.0), ((0.4731, 0.4732), (0.4731, 0.4732)))
    with pytest.raises(SpecifyError, match="no whole ps lies within the table's range 0.4731 to 0.4732 ns"):
        picoseconds(0.4731, table)


def test_arcs_need_the_typical_library(tmp_path, capsys):
    with pytest.raises(SpecifyError, match="holds library jouleslice_ss_1p08V_125C; the delays come from "
                                           "jouleslice_tt_1p20V_27C"):
        library_arcs(library(tmp_path, case("ss"), "ss"), [SLICE])


def test_arcs_need_the_cell(tmp_path, capsys):
    with pytest.raises(SpecifyError, match="jouleslice_tt_1p20V_27C has no cell js_pfal_xor2"):
        library_arcs(library(tmp_path), [SLICE, "js_pfal_xor2"])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("timing_type : three_state_disable;", "timing_type : three_state_enable;", 1),
     "Y has 2 three_state_enable arcs from PC when !A&A_N&B&!B_N, not one"),
    (lambda text: text.replace("        cell_fall (pc_load)", "        cell_rise (pc_load)", 1),
     "the three_state_disable arc when !A&A_N&B&!B_N has no cell_fall table"),
    (lambda text: text.replace('index_1 ("0.3, 0.6, 1.2, 2.5, 5, 10, 25");',
                               'index_1 ("0.3, 0.6, 1.2, 2.4, 5, 10, 25");', 1),
     r"cell_rise when !A&A_N&!B&B_N: 2.5 ns, 5 fF is not a point of the grid"),
    (lambda text: text.replace("pin (Y_N)", "pin (Z)"), "js_ecrl_xor2 has no pin Y_N"),
])
def test_arcs_from_a_faulty_library(tmp_path, capsys, change, message):
    path = library(tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(SpecifyError, match=re.escape(message) if "\\" not in message else message):
        library_arcs(path, [SLICE])


# models written with them

@pytest.fixture
def timed(tmp_path, capsys):
    """A folder with the library of the case and the js_ecrl_xor2 and js_tap models written from it."""
    path = library(tmp_path)
    cells = tmp_path / "cells"
    assert specify.main(["--cells-dir", str(cells), "--lib", str(path), SLICE, "js_tap"]) == 0
    capsys.readouterr()
    return path, cells


def model(cells, cell=SLICE):
    return cells / cell / f"{cell}.v"


def test_model_carries_the_arcs(timed):
    path, cells = timed
    text = model(cells).read_text()
    arcs = library_arcs(path, [SLICE])[SLICE]
    limits = library_limits(path, [SLICE])[SLICE]
    assert text == verilog.model(SLICE, arcs, limits)
    assert text.count("\t\tif ((A == 1'b") == 8
    assert "\t\tifnone\n\t\t\t(PC => Y) = (" in text and "\t\tifnone\n\t\t\t(PC => Y_N) = (" in text
    assert "// Timing" not in model(cells, "js_tap").read_text()


def test_model_carries_the_limits(timed):
    _, cells = timed
    data = case()
    lines = [line for line in model(cells).read_text().splitlines() if "$setuphold" in line]
    assert lines == [f"\t\t$setuphold (posedge PC, {rail}, {limit(data, 'setup_ns', rail):.3f}, "
                     f"{limit(data, 'hold_ns', rail):.3f});" for rail in RAILS]
    assert lines[0] == "\t\t$setuphold (posedge PC, A, 0.523, 0.958);"
    assert lines[2] == "\t\t$setuphold (posedge PC, B, -0.217, -0.133);"


def test_check_compares_the_arcs(timed, capsys):
    path, cells = timed
    assert specify.main(["--check", "--cells-dir", str(cells), "--lib", str(path), SLICE, "js_tap"]) == 0
    assert verilog.main(["--check", "--cells-dir", str(cells), SLICE]) == 1
    assert "js_ecrl_xor2.v differs from the generated model from line 25" in capsys.readouterr().err

    # another delay in the library
    data = case()
    entry(data, "enable", 1, 1)["delay_ns"][POINT[0]][POINT[1]] = 0.25
    changed = library(path.parent / "changed", data)
    assert specify.main(["--check", "--cells-dir", str(cells), "--lib", str(changed), SLICE]) == 1
    assert f"run python3 -m jouleslice.specify --lib {changed} js_ecrl_xor2" in capsys.readouterr().err

    # another hold in the library
    data = case()
    data["constraints"]["hold_ns"]["B_N"][LIMIT_POINT] = -0.25
    changed = library(path.parent / "hold", data)
    assert specify.main(["--check", "--cells-dir", str(cells), "--lib", str(changed), SLICE]) == 1
    line = next(number for number, text in enumerate(model(cells).read_text().splitlines(), 1)
                if text.startswith("\t\t$setuphold (posedge PC, B_N,"))
    assert f"js_ecrl_xor2.v differs from the generated model from line {line}" in capsys.readouterr().err


def test_library_without_limits_writes_nothing(tmp_path, capsys):
    path = library(tmp_path)
    text = path.read_text()
    start = text.index("      timing () {\n        related_pin : \"PC\";\n        timing_type : hold_rising;")
    end = text.index("\n      }\n", start) + len("\n      }\n")
    path.write_text(text[:start] + text[end:])
    cells = tmp_path / "cells"
    assert specify.main(["--cells-dir", str(cells), "--lib", str(path), SLICE]) == 1
    assert capsys.readouterr().err == "verilog: js_ecrl_xor2: A has 0 hold_rising arcs to PC, not one\n"
    assert not cells.exists()


def test_garbled_library_writes_nothing(tmp_path, capsys):
    garbled = tmp_path / LIBRARY
    garbled.write_text("library (jouleslice_tt_1p20V_27C) {\n  cell (js_ecrl_xor2) {\n    area : 84.672\n")
    cells = tmp_path / "cells"
    assert specify.main(["--cells-dir", str(cells), "--lib", str(garbled)]) == 1
    assert f"verilog: {garbled}, line 3: the file ends where ; belongs" in capsys.readouterr().err
    assert not cells.exists()


def test_missing_library_writes_nothing(tmp_path, capsys):
    cells = tmp_path / "cells"
    done = subprocess.run([sys.executable, "-m", "jouleslice.specify", "--cells-dir", str(cells),
                           "--lib", str(tmp_path / LIBRARY)], capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert done.returncode == 1
    assert done.stderr == f"verilog: {tmp_path / LIBRARY} does not exist\n"
    assert not cells.exists()


def test_timed_model_compiles_cleanly(timed, tmp_path):
    _, cells = timed
    for flags in ((), ("-gspecify",)):
        done = subprocess.run(["iverilog", "-g2012", "-Wall", *flags, "-o", str(tmp_path / "model.vvp"),
                               str(model(cells))], capture_output=True, text=True, timeout=60)
        said = done.stdout + done.stderr
        assert done.returncode == 0 and compiler_complaints(said, model(cells), flags) == [], said
        warned = [line for line in said.splitlines() if TIMING_CHECK_WARNING.match(line)]
        assert len(warned) == (len(RAILS) if flags else 0)


def test_timed_model_under_verilator(timed, tmp_path):
    _, cells = timed
    assert verilator_warnings(model(cells), tmp_path, ("-Wno-SPECIFYIGN",)) == ["UNUSEDSIGNAL VBN",
                                                                                 "UNUSEDSIGNAL VSS"]


def test_timed_model_evaluates_with_delays(timed, tmp_path):
    _, cells = timed
    found = rows(simulate(VERILOG_CASES / "tb_evaluate.v", tmp_path, model(cells), SLICE, flags=("-gspecify",)),
                 r"^EVALUATE A=(?P<a>\S) B=(?P<b>\S) Y=(?P<y>\S) Y_N=(?P<y_n>\S)$", "tb_evaluate")
    assert len(found) == 4
    for row in found:
        y = int(row["a"]) ^ int(row["b"])
        assert (row["y"], row["y_n"]) == (str(y), str(1 - y)), row


def test_timed_pipeline(timed, tmp_path):
    _, cells = timed
    text = simulate(VERILOG_CASES / "tb_pipeline.v", tmp_path, model(cells), SLICE,
                    (f"+words={WORDS}", f"+operands={OPERANDS}"), ("-gspecify",))
    assert pipeline_errors(text, read_hex(WORDS), read_hex(OPERANDS)) == []
