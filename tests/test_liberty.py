"""The Liberty writer on small characterisation files, its reader, and the two tools that read its libraries."""

import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jouleslice import liberty, libertyreader
from jouleslice.liberty import CONSTRAINT_TRANSITIONS_NS, LOADS_FF, TRANSITIONS_NS, figure
from jouleslice.libertyreader import LibertyError, read_library
from jouleslice.measurement import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
SLICE, TAP = "js_ecrl_xor2", "js_tap"
RAILS = ("A", "A_N", "B", "B_N")
CORNERS = {"tt": ("tt", 1.2, 27, "jouleslice_tt_1p20V_27C"), "ss": ("ss", 1.08, 125, "jouleslice_ss_1p08V_125C")}
DISABLE_ARCS = 4

# the true output of each legal state of XOR2, and its Liberty condition
STATES = {
    (0, 0): ("Y_N", "!A&A_N&!B&B_N"),
    (0, 1): ("Y", "!A&A_N&B&!B_N"),
    (1, 1): ("Y_N", "A&!A_N&B&!B_N"),
    (1, 0): ("Y", "A&!A_N&!B&B_N"),
}


class ToolError(RuntimeError):
    """A tool that is missing, stops early or says something that is not allowed."""


def case(cell=SLICE, corner="tt"):
    """The characterisation case of a cell, moved to another corner if asked."""
    data = json.loads((CASES / "char" / "tt" / f"{cell}.json").read_text())
    data["corner"], data["vdd"], data["temp"] = corner, CORNERS[corner][1], CORNERS[corner][2]
    data["process"] = CORNERS[corner][0]
    return data


def entry(data, key, a, b):
    return next(item for item in data[key] if (item["when"]["A"], item["when"]["B"]) == (a, b))


def save(folder, data, corner="tt", cell=None, text=None):
    path = folder / "char" / corner / f"{cell or data['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data) if text is None else text)
    return path


def write(folder, corner="tt", cells=(SLICE, TAP), lef=CASES / "lef"):
    """Runs the writer's command line; returns its exit status and the library path."""
    out = folder / "lib" / f"{CORNERS[corner][3]}.lib"
    status = liberty.main(["--corner", corner, "--char", str(folder / "char"), "--lef", str(lef),
                           "--out", str(out), *cells])
    return status, out


@pytest.fixture
def characterised(tmp_path):
    """A folder with both cases at both corners."""
    for corner in CORNERS:
        for cell in (SLICE, TAP):
            save(tmp_path, case(cell, corner), corner)
    return tmp_path


@pytest.fixture
def written(characterised, capsys):
    status, out = write(characterised)
    assert status == 0, capsys.readouterr().err
    capsys.readouterr()
    return out


def _run(argv, what, folder):
    try:
        return subprocess.run(argv, capture_output=True, text=True, timeout=120, cwd=folder)
    except FileNotFoundError:
        raise ToolError(f"{argv[0]} is not on PATH, so {what} cannot run") from None
    except subprocess.TimeoutExpired:
        raise ToolError(f"{what} ran for more than 120 s") from None


# OpenSTA warns that the disable arcs have no fall_transition; their outputs stall near abs(Vtp), so that
# warning is known and every other one is a fault.
KNOWN_WARNING = re.compile(r"^Warning \d+: .+ line \d+, missing fall_transition\.$")


def opensta_complaints(library, folder):
    """What OpenSTA says on reading a library, as (known warnings, other lines); it must read every cell."""
    script = Path(folder) / "read_liberty.tcl"
    script.write_text(f'read_liberty "{library}"\nputs "CELLS [llength [get_lib_cells */*]]"\nexit\n')
    done = _run(["sta", "-no_init", "-no_splash", "-exit", str(script)], "OpenSTA", folder)
    said = (done.stdout + done.stderr).splitlines()
    cells = [line for line in said if line.startswith("CELLS ")]
    if done.returncode or not cells:
        raise ToolError(f"OpenSTA did not read {library} (exit status {done.returncode}):\n" + "\n".join(said))
    counted = int(cells[0].split()[1])
    expected = len(re.findall(r"^  cell \(", Path(library).read_text(), re.M))
    if counted != expected:
        raise ToolError(f"OpenSTA read {counted} cells of {expected} from {library}")
    others = [line for line in said if line.strip() and line not in cells]
    known = [line for line in others if KNOWN_WARNING.match(line)]
    return known, [line for line in others if line not in known]


def yosys_complaints(library, folder):
    """Lines of Yosys's read_liberty -lib that warn or fail; it must import every cell."""
    done = _run(["yosys", "-p", f"read_liberty -lib {library}"], "Yosys", folder)
    said = done.stdout + done.stderr
    imported = re.search(r"^Imported (\d+) cell types from liberty file\.$", said, re.M)
    if done.returncode or not imported:
        raise ToolError(f"Yosys did not read {library} (exit status {done.returncode}):\n{said}")
    expected = len(re.findall(r"^  cell \(", Path(library).read_text(), re.M))
    if int(imported[1]) != expected:
        raise ToolError(f"Yosys imported {imported[1]} cells of {expected} from {library}")
    return [line for line in said.splitlines() if re.search(r"warning|error", line, re.I)]


# the written library

def test_writes_both_corners(characterised, capsys):
    for corner, (_, vdd, temperature, name) in CORNERS.items():
        status, out = write(characterised, corner)
        assert status == 0, capsys.readouterr().err
        assert capsys.readouterr().out == f"liberty: wrote {out} ({name}, 2 cells)\n"
        text = out.read_text()
        conditions = name.removeprefix("jouleslice_")
        for line in (f"library ({name}) {{", f"  nom_temperature : {temperature};", f"  nom_voltage : {vdd:g};",
                     f"  operating_conditions ({conditions}) {{", f"    temperature : {temperature};",
                     f"    voltage : {vdd:g};", f"  default_operating_conditions : {conditions};",
                     "  capacitive_load_unit (1, ff);", '  time_unit : "1ns";', '  leakage_power_unit : "1nW";',
                     "  slew_lower_threshold_pct_rise : 10;", "  slew_upper_threshold_pct_fall : 90;",
                     "  output_threshold_pct_fall : 50;", "    variable_1 : input_net_transition;",
                     "    variable_1 : input_transition_time;", '    index_1 ("0.3, 0.6, 1.2, 2.5, 5, 10, 25");',
                     '    index_2 ("0.5, 1, 2, 5, 10, 20");'):
            assert f"\n{line}\n" in text, line
        assert read_library(out).name == name


def test_the_thresholds_are_those_of_the_characteriser(written):
    text = written.read_text()
    shares = {"input_threshold_pct": DELAY_THRESHOLD, "output_threshold_pct": DELAY_THRESHOLD,
              "slew_lower_threshold_pct": SLEW_LOW, "slew_upper_threshold_pct": SLEW_HIGH}
    for name, share in shares.items():
        for edge in ("rise", "fall"):
            assert f"\n  {name}_{edge} : {figure(100 * share)};\n" in text, name
    # every arc, setup and hold on the clock
    related = re.findall(r'related_pin : "(\w+)";', text)
    assert related and set(related) == {liberty.CLOCK}


def test_same_input_same_bytes(characterised, tmp_path, capsys):
    _, first = write(characterised)
    before = first.read_bytes()

    # the same figures with the states and keys of the file in another order
    data = case()
    for key in ("enable", "disable", "energy", "pipeline_energy"):
        data[key].reverse()
    for key in ("setup_ns", "hold_ns"):
        data["constraints"][key] = dict(reversed(list(data["constraints"][key].items())))
    shuffled = dict(reversed(list(data.items())))
    save(characterised, shuffled)
    _, second = write(characterised)
    assert second.read_bytes() == before


def test_cell_contents(written):
    data, tap = case(), case(TAP)
    cell = read_library(written).cells[SLICE]
    assert cell.area == pytest.approx(6.72 * 12.6)
    assert list(cell.pins) == ["A", "A_N", "B", "B_N", "Y", "Y_N", "PC", "VBN", "VSS"]
    for pin in ("A", "A_N", "B", "B_N", "PC", "VBN"):
        assert (cell.pins[pin].direction, cell.pins[pin].capacitance) == (
            "input", data["input_capacitance_ff"][pin]["mean"])
    assert (cell.pins["VSS"].direction, cell.pins["VSS"].capacitance) == ("input", 0)
    assert [name for name, pin in cell.pins.items() if pin.clock] == ["PC"]
    assert cell.storage == [libertyreader.Storage("ff", ("IQ", "IQN"),
                                                  {"clocked_on": "PC", "next_state": "(A&!B)|(!A&B)"})]
    assert cell.pins["Y"].function == "IQ"
    assert cell.pins["Y_N"].function == "IQN"
    for pin in ("Y", "Y_N"):
        assert (cell.pins[pin].direction, cell.pins[pin].three_state) == ("output", "!PC")
        assert cell.pins[pin].capacitance == data["output_capacitance_ff"][pin]

    for (a, b), (output, when) in STATES.items():
        pin = cell.pins[output]
        enable = [arc for arc in pin.timings if arc.when == when and arc.timing_type == "three_state_enable"]
        disable = [arc for arc in pin.timings if arc.when == when and arc.timing_type == "three_state_disable"]
        power = [arc for arc in pin.powers if arc.when == when]
        assert len(enable) == len(disable) == len(power) == 1
        assert (enable[0].related_pin, enable[0].timing_sense) == ("PC", "positive_unate")
        assert (disable[0].related_pin, disable[0].timing_sense) == ("PC", "negative_unate")
        assert sorted(enable[0].tables) == ["cell_rise", "rise_transition"]
        assert sorted(disable[0].tables) == ["cell_fall"]
        assert sorted(power[0].tables) == ["fall_power", "rise_power"]

        rounded = lambda matrix: tuple(tuple(float(figure(value)) for value in row) for row in matrix)
        assert enable[0].tables["cell_rise"].values == rounded(entry(data, "enable", a, b)["delay_ns"])
        assert enable[0].tables["rise_transition"].values == rounded(entry(data, "enable", a, b)["transition_ns"])
        assert disable[0].tables["cell_fall"].values == rounded(entry(data, "disable", a, b)["delay_ns"])
        assert power[0].tables["rise_power"].values == rounded(entry(data, "pipeline_energy", a, b)["rise_fj"])
        assert power[0].tables["fall_power"].values == rounded(entry(data, "pipeline_energy", a, b)["fall_fj"])
        assert min(min(row) for row in power[0].tables["fall_power"].values) < 0
        assert enable[0].tables["cell_rise"].index_1 == TRANSITIONS_NS
        assert enable[0].tables["cell_rise"].index_2 == LOADS_FF

        # no arc on the output that stays low
        other = "Y" if output == "Y_N" else "Y_N"
        assert not [arc for arc in cell.pins[other].timings + cell.pins[other].powers if arc.when == when]

    tap_cell = read_library(written).cells[TAP]
    assert tap_cell.area == pytest.approx(4.8 * 12.6)
    assert {name: (pin.direction, pin.capacitance, pin.timings, pin.clock) for name, pin in tap_cell.pins.items()} == {
        **{pin: ("input", tap["input_capacitance_ff"][pin]["mean"], [], False) for pin in ("PC", "PC0", "PC1", "PC2",
                                                                                            "PC3", "VBN")},
        "VSS": ("input", 0, [], False)}
    assert tap_cell.storage == []


def test_setup_and_hold(written):
    data = case()["constraints"]
    cell = read_library(written).cells[SLICE]
    for rail in RAILS:
        timings = cell.pins[rail].timings
        assert [(arc.related_pin, arc.timing_type, arc.timing_sense, arc.when, sorted(arc.tables))
                for arc in timings] == [("PC", "setup_rising", "", "", ["rise_constraint"]),
                                        ("PC", "hold_rising", "", "", ["fall_constraint"])]
        setup, hold = timings[0].tables["rise_constraint"], timings[1].tables["fall_constraint"]
        for table in (setup, hold):
            assert (table.index_1, table.index_2) == (CONSTRAINT_TRANSITIONS_NS, ())
        assert setup.values == (tuple(float(figure(value)) for value in data["setup_ns"][rail]),)
        assert hold.values == (tuple(float(figure(value)) for value in data["hold_ns"][rail]),)
    assert setup.at(2.9515) == -0.2103 and hold.at(21.766) == -0.8533
    assert cell.pins["A"].timings[0].tables["rise_constraint"].at(2.9515) == 0.5234
    for pin in ("Y", "Y_N", "PC", "VBN", "VSS"):
        assert not [arc for arc in cell.pins[pin].timings if "setup" in arc.timing_type or "hold" in arc.timing_type]


def test_constraint_index():
    assert CONSTRAINT_TRANSITIONS_NS == (0.3, 2.9515, 21.766, 25.0)


def test_constraint_template_and_energy_note(written):
    text = written.read_text()
    assert ("  lu_table_template (pc_constraint) {\n    variable_1 : related_pin_transition;\n"
            '    index_1 ("0.3, 2.9515, 21.766, 25");\n  }\n') in text
    assert ("  /* Internal power is the energy of one PC cycle, drawn as PC rises and as it falls, with the inputs\n"
            "     arriving with the phase before and withdrawn during the slice's hold. */\n"
            "  power_lut_template (pc_energy) {\n") in text


def test_power_from_pipeline_energy(characterised, capsys):
    data = case()
    entry(data, "pipeline_energy", 1, 1)["rise_fj"][3][3] = 7.25
    entry(data, "energy", 1, 1)["rise_fj"][3][3] = 1.5
    save(characterised, data)
    status, out = write(characterised)
    assert status == 0, capsys.readouterr().err
    power = [arc for arc in read_library(out).cells[SLICE].pins["Y_N"].powers if arc.when == "A&!A_N&B&!B_N"]
    assert power[0].tables["rise_power"].at(2.5, 5.0) == 7.25


def test_index_that_rounds_to_the_same_figures(characterised, capsys):
    data = case()
    data["constraints"]["transition_ns"] = [0.3, 2.95151, 21.76622, 25]
    save(characterised, data)
    status, out = write(characterised)
    assert status == 0, capsys.readouterr().err
    assert read_library(out).cells[SLICE].pins["B"].timings[0].tables["rise_constraint"].index_1 == (
        CONSTRAINT_TRANSITIONS_NS)


@pytest.mark.parametrize("value, text", [
    (0.123456, "0.12346"), (84.67199999999999, "84.672"), (25.0, "25"), (-0.5564, "-0.5564"), (-1e-9, "-1e-09"),
    (-0.0, "0"), (123456.0, "1.2346e+05"),
])
def test_figure(value, text):
    assert figure(value) == text


# the tools that read it

def test_opensta_reads_library(written, tmp_path):
    known, others = opensta_complaints(written, tmp_path)
    assert others == []
    assert len(known) == DISABLE_ARCS


def test_opensta_reads_both_corners(characterised, tmp_path):
    _, out = write(characterised, "ss")
    known, others = opensta_complaints(out, tmp_path)
    assert (len(known), others) == (DISABLE_ARCS, [])


def test_opensta_check_finds_another_warning(written, tmp_path):
    text = written.read_text()
    start = text.index("        rise_transition (pc_load) {")
    end = text.index("        }\n", start) + len("        }\n")
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:start] + text[end:])
    known, others = opensta_complaints(broken, tmp_path)
    assert len(known) == DISABLE_ARCS
    assert len(others) == 1 and "missing rise_transition" in others[0]


def test_opensta_check_fails_on_unread_library(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  cell (a) {\n")
    with pytest.raises(ToolError, match="OpenSTA did not read"):
        opensta_complaints(garbled, tmp_path)


def test_yosys_reads_library(written, tmp_path):
    assert yosys_complaints(written, tmp_path) == []


def test_yosys_check_fails_on_unread_library(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  cell (a) {\n")
    with pytest.raises(ToolError, match="Yosys did not read"):
        yosys_complaints(garbled, tmp_path)


# inputs the writer refuses

def _without_row(matrix):
    return matrix[:-1]


def _without_column(matrix):
    return [row if number != 3 else row[:-1] for number, row in enumerate(matrix)]


def _edit(change):
    def edited():
        data = case()
        change(data)
        return data
    return edited


def _set(path, value):
    def change(data):
        target = data
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value(target[path[-1]]) if callable(value) else value
    return change


BROKEN = {
    "transition past 25 ns": (_set(["transition_ns", 6], 25.1), "transition_ns is [0.3, 0.6, 1.2, 2.5, 5.0, 10.0, "
                                                                "25.1], not the fixed grid"),
    "load below 0.5 fF": (_set(["load_ff", 0], 0.49), "load_ff is [0.49, 1.0, 2.0, 5.0, 10.0, 20.0], not the fixed "
                                                      "grid"),
    "grid of six transitions": (_set(["transition_ns"], lambda grid: grid[:-1]), "not the fixed grid"),
    "other cell": (_set(["cell"], "js_pfal_xor2"), "holds cell js_pfal_xor2, not js_ecrl_xor2"),
    "other corner": (_set(["corner"], "ss"), "holds corner ss, not tt"),
    "other supply": (_set(["vdd"], 1.08), "vdd 1.08 V is not the 1.2 V of corner tt"),
    "other temperature": (_set(["temp"], 125), "temp 125 C is not the 27 C of corner tt"),
    "other process": (_set(["process"], "ss"), "process ss is not that of corner tt"),
    "missing state": (lambda data: data["disable"].pop(3), "disable has no entry for A=1 B=0"),
    "doubled state": (lambda data: data["energy"].append(copy.deepcopy(data["energy"][0])),
                      "energy[4]: a second entry for A=0 B=0"),
    "illegal state": (lambda data: data["enable"][0]["when"].update(A_N=0), "is not a legal state"),
    "state on the false output": (lambda data: data["enable"][1].update(output="Y_N"),
                                  "output Y_N is not the true output of A=0 B=1, which is Y"),
    "missing matrix": (lambda data: data["energy"][2].pop("fall_fj"), "energy A=1 B=1 fall_fj is missing"),
    "missing row": (_set(["enable", 2, "transition_ns"], _without_row),
                    "enable A=1 B=1 transition_ns is not a matrix of 7 rows of 6"),
    "missing column": (_set(["disable", 0, "delay_ns"], _without_column),
                       "disable A=0 B=0 delay_ns, row 3 does not hold 6 values"),
    "null figure": (_set(["energy", 1, "rise_fj", 2, 2], None),
                    "energy A=0 B=1 rise_fj[2][2] is not a finite number: None"),
    "negative delay": (_set(["enable", 3, "delay_ns", 0, 0], -0.01), "enable A=1 B=0 delay_ns[0][0] is -0.01"),
    "missing output capacitance": (lambda data: data["output_capacitance_ff"].pop("Y_N"),
                                   "output_capacitance_ff has no 'Y_N'"),
    "missing pin capacitance": (lambda data: data["input_capacitance_ff"].pop("PC"),
                                "input_capacitance_ff has no 'PC'"),
    "mean outside its range": (_set(["input_capacitance_ff", "A", "mean"], 0.7), "A has a mean outside min to max"),
    "missing pipeline energy": (lambda data: data.pop("pipeline_energy"), "has no 'pipeline_energy'"),
    "pipeline energy of no list": (_set(["pipeline_energy"], {"rise_fj": []}),
                                   "'pipeline_energy' is a dict, not a list"),
    "missing pipeline energy state": (lambda data: data["pipeline_energy"].pop(1),
                                      "pipeline_energy has no entry for A=0 B=1"),
    "missing pipeline matrix": (lambda data: data["pipeline_energy"][0].pop("cycle_fj"),
                                "pipeline_energy A=0 B=0 cycle_fj is missing"),
    "pipeline row short": (_set(["pipeline_energy", 3, "fall_fj"], _without_column),
                           "pipeline_energy A=1 B=0 fall_fj, row 3 does not hold 6 values"),
    "null pipeline figure": (_set(["pipeline_energy", 2, "fall_fj", 6, 5], None),
                             "pipeline_energy A=1 B=1 fall_fj[6][5] is not a finite number: None"),
    "missing constraints": (lambda data: data.pop("constraints"), "has no 'constraints'"),
    "constraints of no object": (_set(["constraints"], [0.3, 2.9515]), "'constraints' is a list, not a dict"),
    "missing constraint index": (lambda data: data["constraints"].pop("transition_ns"),
                                 "constraints has no 'transition_ns'"),
    "constraint index past 25 ns": (_set(["constraints", "transition_ns", 3], 25.001),
                                    "constraints transition_ns is [0.3, 2.9515, 21.766, 25.001], not the constraint "
                                    "index [0.3, 2.9515, 21.766, 25.0]"),
    "constraint index below 0.3 ns": (_set(["constraints", "transition_ns", 0], 0.29999),
                                      "transition_ns is [0.29999, 2.9515, 21.766, 25.0], not the constraint index"),
    "100 MHz point just past": (_set(["constraints", "transition_ns", 1], 2.95156), "not the constraint index"),
    "13.56 MHz point just past": (_set(["constraints", "transition_ns", 2], 21.7666), "not the constraint index"),
    "constraint index of the delay grid": (_set(["constraints", "transition_ns"], TRANSITIONS_NS),
                                           "not the constraint index"),
    "constraint index of three points": (_set(["constraints", "transition_ns"], lambda index: index[:3]),
                                         "transition_ns is [0.3, 2.9515, 21.766], not the constraint index"),
    "constraint index of text": (_set(["constraints", "transition_ns", 2], "21.766"),
                                 "constraints transition_ns is not a finite number: '21.766'"),
    "missing setup": (lambda data: data["constraints"].pop("setup_ns"), "constraints has no 'setup_ns'"),
    "hold of no object": (_set(["constraints", "hold_ns"], [1, 2, 3, 4]), "'hold_ns' is a list, not a dict"),
    "setup of a rail missing": (lambda data: data["constraints"]["setup_ns"].pop("B_N"),
                                "constraints setup_ns has no 'B_N'"),
    "hold of a rail missing": (lambda data: data["constraints"]["hold_ns"].pop("A"), "constraints hold_ns has no 'A'"),
    "setup of PC": (lambda data: data["constraints"]["setup_ns"].update(PC=[0, 0, 0, 0]),
                    "constraints setup_ns names PC, which are no input rails (A A_N B B_N)"),
    "setup of three values": (_set(["constraints", "setup_ns", "A"], lambda values: values[:3]),
                              "constraints setup_ns A holds 3 values, not one for each of the 4 points"),
    "hold of five values": (_set(["constraints", "hold_ns", "B"], lambda values: values + [1.0]),
                            "constraints hold_ns B holds 5 values, not one for each of the 4 points"),
    "null setup": (_set(["constraints", "setup_ns", "A_N", 2], None),
                   "constraints setup_ns A_N[2] is not a finite number: None"),
    "hold of text": (_set(["constraints", "hold_ns", "B_N"], "0.1, 0.2"), "'B_N' is a str, not a list"),
}


def _refused(characterised, capsys, message):
    out = characterised / "lib" / f"{CORNERS['tt'][3]}.lib"
    out.parent.mkdir()
    out.write_text("committed\n")
    status, _ = write(characterised)
    said = capsys.readouterr().err
    assert status == 1
    assert message in said, said
    assert said.rstrip().endswith(f"liberty: wrote nothing to {out}")
    assert out.read_text() == "committed\n"
    assert sorted(path.name for path in out.parent.iterdir()) == [out.name]


@pytest.mark.parametrize("name", BROKEN)
def test_broken_input(characterised, capsys, name):
    change, message = BROKEN[name]
    data = case()
    change(data)
    save(characterised, data, cell=SLICE)
    _refused(characterised, capsys, message)


def test_infinite_hold(characterised, capsys):
    text = json.dumps(case()).replace('"hold_ns": {"A": [0.2146,', '"hold_ns": {"A": [-Infinity,', 1)
    assert "-Infinity" in text
    save(characterised, None, cell=SLICE, text=text)
    _refused(characterised, capsys, "js_ecrl_xor2.json: -Infinity is not a number")


def test_nan(characterised, capsys):
    text = json.dumps(case()).replace('"delay_ns": [[0.08,', '"delay_ns": [[NaN,', 1)
    assert "NaN" in text
    save(characterised, None, cell=SLICE, text=text)
    _refused(characterised, capsys, "js_ecrl_xor2.json: NaN is not a number")


def test_infinity(characterised, capsys):
    save(characterised, None, cell=TAP, text=json.dumps(case(TAP)).replace("6.2", "Infinity", 1))
    _refused(characterised, capsys, "js_tap.json: Infinity is not a number")


def test_missing_json(characterised, capsys):
    (characterised / "char" / "tt" / f"{SLICE}.json").unlink()
    status, out = write(characterised)
    said = capsys.readouterr().err
    assert status == 1 and not out.exists()
    assert "no data file" in said and "js_ecrl_xor2.json; characterise js_ecrl_xor2 at tt first" in said


def test_garbled_json(characterised, capsys):
    text = (CASES / "char" / "tt" / f"{SLICE}.json").read_text()
    save(characterised, None, cell=SLICE, text=text[: len(text) // 2])
    _refused(characterised, capsys, "js_ecrl_xor2.json is not JSON")


def test_json_of_no_object(characterised, capsys):
    save(characterised, None, cell=TAP, text="[1, 2]")
    _refused(characterised, capsys, "js_tap.json does not hold a JSON object")


def test_every_fault_is_named(characterised, capsys):
    save(characterised, case(corner="ss"), "tt")
    (characterised / "char" / "tt" / f"{TAP}.json").unlink()
    status, out = write(characterised)
    said = capsys.readouterr().err.splitlines()
    assert status == 1 and not out.exists()
    assert [line.split(":")[1].strip() for line in said[:-1]] == [SLICE, TAP]


def test_missing_lef(characterised, tmp_path, capsys):
    lef = tmp_path / "lef"
    lef.mkdir()
    shutil.copy(CASES / "lef" / f"{TAP}.lef", lef)
    status, out = write(characterised, lef=lef)
    said = capsys.readouterr().err
    assert status == 1 and not out.exists()
    assert f"{lef / 'js_ecrl_xor2.lef'} does not exist, so js_ecrl_xor2 has no area" in said


@pytest.mark.parametrize("text, message", [
    ("MACRO js_tap\n  CLASS BLOCK ;\nEND js_tap\n", "MACRO js_tap has no SIZE"),
    ("MACRO js_tap\n  SIZE 4.8 BY twelve ;\nEND js_tap\n", "which is no pair of numbers"),
    ("MACRO js_tap\n  SIZE 0 BY 12.6 ;\nEND js_tap\n", "has SIZE 0 BY 12.6"),
    ("MACRO nokit_tap\n  SIZE 4.8 BY 12.6 ;\nEND nokit_tap\n", "has no MACRO js_tap"),
])
def test_garbled_lef(tmp_path, text, message):
    (tmp_path / "js_tap.lef").write_text(text)
    with pytest.raises(LibertyError, match=message):
        liberty.lef_area(tmp_path, TAP)


def test_unknown_cell_and_corner(characterised, capsys):
    status, out = write(characterised, cells=(SLICE, "nokit_xor2"))
    assert status == 2 and "liberty: unknown cell nokit_xor2" in capsys.readouterr().err
    assert not out.exists()
    with pytest.raises(SystemExit):
        liberty.main(["--corner", "ff", "--out", str(characterised / "x.lib")])
    with pytest.raises(LibertyError, match="unknown corner 'ff'"):
        liberty.corner_name("ff")


# the reader

def _drop_line(text, after):
    """The text without the line that follows the first line ending in after."""
    lines = text.splitlines(keepends=True)
    place = next(number for number, line in enumerate(lines) if line.rstrip("\n").endswith(after))
    return "".join(lines[: place + 1] + lines[place + 2:])


@pytest.mark.parametrize("change, message", [
    (lambda text: text[: len(text) // 2], r"the file ends where"),
    (lambda text: text.replace("area : 84.672;", "area : 84.672"), r"line \d+: 'pin' where ;"),
    (lambda text: text.replace("direction : input;", "direction : input; ?", 1), r"line \d+: cannot read '\?"),
    (lambda text: text.replace('"0.3, 0.6, 1.2, 2.5, 5, 10, 25"', '"0.3, 0.6, 1.2, 2.5, 5, 10, x"', 1),
     r"index_1: '0.3, 0.6, 1.2, 2.5, 5, 10, x' is not a list of numbers"),
    (lambda text: text.replace("      timing () {", "      timing () {\n        pin (Q) { }", 1),
     r"timing holds a pin group"),
    (lambda text: text.replace("      internal_power () {", "      leakage_power () {", 1),
     r"pin Y, line \d+: a leakage_power group"),
    (lambda text: text.replace("area : 84.672;", "area : 84.672;\n    area : 1;"), r"area is given twice"),
    (lambda text: text.replace("cell_rise (pc_load)", "cell_rise (other)", 1), r"names no template"),
    (lambda text: _drop_line(text, "      values ( \\"), r"is not 7 rows of 6 values"),
    (lambda text: text + "library (second) {\n}\n", r"text after the library group"),
    (lambda text: text.replace("capacitance : 0.62;", "capacitance : nan;", 1), r"capacitance 'nan' is not finite"),
])
def test_reader_refuses(written, tmp_path, change, message):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(change(written.read_text()))
    assert garbled.read_text() != written.read_text()
    with pytest.raises(LibertyError, match=message):
        read_library(garbled)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('values ("0.0813, 0.5234, 3.612, 4.127");',
                               'values ("0.0813, 0.5234, 3.612, 4.127", "1, 2, 3, 4");'),
     r"rise_constraint is not one row of 4 values"),
    (lambda text: text.replace('values ("0.0813, 0.5234, 3.612, 4.127");', 'values ("0.0813, 0.5234, 3.612");'),
     r"rise_constraint is not one row of 4 values"),
    (lambda text: text.replace('    index_1 ("0.3, 2.9515, 21.766, 25");\n', ""), r"lu_table_template has no single index_1"),
    (lambda text: text.replace("      clock : true;", "      clock : yes;"), r"pin PC: clock 'yes' is neither"),
    (lambda text: text.replace('      clocked_on : "PC";', '      clocked_on : "PC";\n      pin (Q) { }', 1),
     r"ff holds a pin group"),
    (lambda text: text.replace("        timing_type : setup_rising;\n", "", 1), r"pin A has no timing_type"),
    (lambda text: text[: text.index('values ("0.0813') + 14], r'the file ends where the closing " of a string belongs'),
])
def test_reader_refuses_constraints(written, tmp_path, change, message):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(change(written.read_text()))
    assert garbled.read_text() != written.read_text()
    with pytest.raises(LibertyError, match=message):
        read_library(garbled)


def test_reader_needs_a_sense_on_delay_arcs_only(written, tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(written.read_text().replace("        timing_sense : positive_unate;\n", "", 1))
    with pytest.raises(LibertyError, match="pin Y has no timing_sense"):
        read_library(garbled)


def test_reader_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="nokit.lib does not exist"):
        read_library(tmp_path / "nokit.lib")


def test_reader_grid_point(written):
    table = read_library(written).cells[SLICE].pins["Y"].timings[0].tables["cell_rise"]
    assert table.at(2.5, 5.0) == table.values[3][3]
    with pytest.raises(LibertyError, match="2.95 ns, 5 fF is not a point of the grid"):
        table.at(2.95, 5.0)
    with pytest.raises(LibertyError, match="2.5 ns, 4 fF is not a point of the grid"):
        table.at(2.5, 4.0)
    with pytest.raises(LibertyError, match="a table of two indices takes a load with the transition 2.5 ns"):
        table.at(2.5)


def test_reader_index_point(written):
    table = read_library(written).cells[SLICE].pins["A_N"].timings[1].tables["fall_constraint"]
    assert [table.at(point) for point in CONSTRAINT_TRANSITIONS_NS] == [0.2201, 0.9712, 6.912, 7.903]
    assert table.range() == (0.2201, 7.903)
    with pytest.raises(LibertyError, match=r"2.95 ns is not a point of the index \[0.3, 2.9515, 21.766, 25.0\]"):
        table.at(2.95)
    with pytest.raises(LibertyError, match="a table of one index takes no load, and 5 fF was given"):
        table.at(2.9515, 5.0)
