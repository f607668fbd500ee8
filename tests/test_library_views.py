"""The committed libraries as timing tools see them: the arcs and tables of every slice, and what OpenSTA says."""

import re
import subprocess
from pathlib import Path

import pytest

from jouleslice import cells as cell_table
from jouleslice.libertyreader import LibertyError, read_library

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = {"tt": ROOT / "lib" / "jouleslice_tt_1p20V_27C.lib", "ss": ROOT / "lib" / "jouleslice_ss_1p08V_125C.lib"}

LOGIC_CELLS = tuple(cell_table.names("logic"))
TAP = "js_tap"
TRANSITIONS_NS = cell_table.characterisation().transitions_ns
LOADS_FF = cell_table.characterisation().loads_ff
ENABLE, DISABLE = "three_state_enable", "three_state_disable"
ARCS = {ENABLE: ("positive_unate", ("cell_rise", "rise_transition")), DISABLE: ("negative_unate", ("cell_fall",))}
POWER_TABLES = ("fall_power", "rise_power")
TOOL_TIMEOUT_S = 120


# arcs and tables

def table_problems(where, tables, kinds, delays):
    problems = []
    if sorted(tables) != sorted(kinds):
        problems.append(f"{where} holds the tables {', '.join(sorted(tables)) or 'none'}, not {', '.join(kinds)}")
    for kind, table in sorted(tables.items()):
        if table.index_1 != TRANSITIONS_NS or table.index_2 != LOADS_FF:
            problems.append(f"{where} {kind} is on {list(table.index_1)} by {list(table.index_2)}, not the full grid")
        if delays and min(min(row) for row in table.values) <= 0:
            problems.append(f"{where} {kind} holds a value that is not positive: {min(map(min, table.values)):g}")
    return problems


def logic_problems(cell):
    entry = cell_table.entry(cell.name)
    outputs = entry.outputs
    inputs = [port for port in entry.ports if port not in outputs]
    # the legal states as Liberty conditions, and the output that rises in each
    states = {state.when(): state.output for state in entry.states()}
    problems = []
    pins = cell.pins
    if sorted(pins) != sorted(entry.ports):
        problems.append(f"{cell.name} has the pins {' '.join(pins)}")
    for name in inputs:
        if name in pins and pins[name].direction != "input":
            problems.append(f"{cell.name} {name}: direction {pins[name].direction}")
    for name in outputs:
        if name not in pins:
            continue
        pin = pins[name]
        if (pin.direction, pin.three_state) != ("output", "!PC"):
            problems.append(f"{cell.name} {name}: direction {pin.direction}, three_state {pin.three_state!r}")
        for arc in pin.timings + pin.powers:
            if arc.when not in states:
                problems.append(f"{cell.name} {name} has an arc when {arc.when!r}, which is no legal state")
            elif states[arc.when] != name:
                problems.append(f"{cell.name} {name} has an arc when {arc.when}, "
                                f"whose true output is {states[arc.when]}")

    for when, output in states.items():
        if output not in pins:
            continue
        pin = pins[output]
        for kind, (sense, tables) in ARCS.items():
            arcs = [arc for arc in pin.timings if arc.when == when and arc.timing_type == kind]
            where = f"{cell.name} {output} {kind} when {when}"
            if len(arcs) != 1:
                problems.append(f"{where}: {len(arcs)} arcs, not one")
                continue
            if (arcs[0].related_pin, arcs[0].timing_sense) != ("PC", sense):
                problems.append(f"{where} is related to {arcs[0].related_pin} and {arcs[0].timing_sense}")
            problems += table_problems(where, arcs[0].tables, tables, delays=True)
        others = [arc.timing_type for arc in pin.timings if arc.when == when and arc.timing_type not in ARCS]
        if others:
            problems.append(f"{cell.name} {output} has {', '.join(others)} arcs when {when}")
        powers = [arc for arc in pin.powers if arc.when == when]
        where = f"{cell.name} {output} internal power when {when}"
        if len(powers) != 1:
            problems.append(f"{where}: {len(powers)} groups, not one")
        elif powers[0].related_pin != "PC":
            problems.append(f"{where} is related to {powers[0].related_pin}")
        else:
            problems += table_problems(where, powers[0].tables, POWER_TABLES, delays=False)
    return problems


CONSTRAINTS = {"setup_rising": "rise_constraint", "hold_rising": "fall_constraint"}
CONSTRAINT_INDEX = (0.3, 2.9515, 21.766, 25.0)


def clocked_problems(cell):
    """The slice as a flip-flop clocked by PC: its ff group, PC as clock, and a setup and a hold on every rail."""
    entry = cell_table.entry(cell.name)
    problems = []
    if [(storage.kind, storage.attributes.get("clocked_on")) for storage in cell.storage] != [("ff", "PC")]:
        problems.append(f"{cell.name} holds {[(item.kind, item.attributes) for item in cell.storage]}, not one ff "
                        "clocked on PC")
    if "PC" in cell.pins and not cell.pins["PC"].clock:
        problems.append(f"{cell.name} PC is no clock")
    for rail in entry.rails:
        if rail not in cell.pins:
            continue
        timings = cell.pins[rail].timings
        kinds = sorted(timing.timing_type for timing in timings)
        if kinds != sorted(CONSTRAINTS):
            problems.append(f"{cell.name} {rail} has the timing groups {kinds}, not {sorted(CONSTRAINTS)}")
            continue
        for timing in timings:
            where = f"{cell.name} {rail} {timing.timing_type}"
            if timing.related_pin != "PC" or list(timing.tables) != [CONSTRAINTS[timing.timing_type]]:
                problems.append(f"{where} is related to {timing.related_pin} with {list(timing.tables)}")
                continue
            table = timing.tables[CONSTRAINTS[timing.timing_type]]
            if [round(value, 3) for value in table.index_1] != [round(value, 3) for value in CONSTRAINT_INDEX]:
                problems.append(f"{where} is on {list(table.index_1)}, not {list(CONSTRAINT_INDEX)}")
            if table.index_2 or len(table.values[0]) != len(CONSTRAINT_INDEX):
                problems.append(f"{where} does not hold one figure for each PC transition")
    return problems


def tap_problems(cell):
    problems = []
    if sorted(cell.pins) != sorted(cell_table.entry(cell.name).ports):
        problems.append(f"{cell.name} has the pins {' '.join(cell.pins)}")
    for pin in cell.pins.values():
        if pin.direction != "input" or pin.timings or pin.powers:
            problems.append(f"{cell.name} {pin.name}: direction {pin.direction}, "
                            f"{len(pin.timings)} arcs, {len(pin.powers)} power groups")
    return problems


def view_problems(path):
    """What keeps a library from the form of the slices; empty when it has it."""
    try:
        library = read_library(path)
    except LibertyError as error:
        return [str(error)]
    problems = []
    if sorted(library.cells) != sorted(cell_table.names()):
        problems.append(f"{path} holds the cells {' '.join(library.cells)}")
    for name in LOGIC_CELLS:
        if name in library.cells:
            problems += logic_problems(library.cells[name])
            problems += clocked_problems(library.cells[name])
    if TAP in library.cells:
        problems += tap_problems(library.cells[TAP])
    return problems


# the tools

def run(argv, folder):
    """Output of a tool; a tool that cannot run fails the test."""
    try:
        return subprocess.run(argv, cwd=folder, capture_output=True, text=True, timeout=TOOL_TIMEOUT_S)
    except FileNotFoundError:
        raise AssertionError(f"{argv[0]} is not on PATH, so the library cannot be read with it") from None
    except subprocess.TimeoutExpired:
        raise AssertionError(f"{argv[0]} ran for more than {TOOL_TIMEOUT_S} s") from None


def disable_arcs(text):
    """Line numbers of the three_state_disable timing groups, by cell."""
    lines = text.splitlines()
    found, cell = {}, None
    for number, line in enumerate(lines, 1):
        match = re.fullmatch(r"\s*cell \((\w+)\) \{", line)
        if match:
            cell = match[1]
            found[cell] = []
        if line.strip() != "timing () {":
            continue
        indent = line[:len(line) - len(line.lstrip())]
        for inner in lines[number:]:
            if inner == indent + "}":
                break
            if re.fullmatch(rf"\s*timing_type : {DISABLE};", inner):
                found[cell].append(number)
    return found


WARNING = re.compile(r"Warning \d+: (?P<path>.+) line (?P<line>\d+), missing fall_transition\.")


def opensta_problems(path, folder):
    """What OpenSTA prints on reading a library beyond one 'missing fall_transition' warning per disable arc."""
    script = Path(folder) / "read.tcl"
    script.write_text(f'read_liberty "{path}"\nputs "cells [llength [get_lib_cells */*]]"\n')
    done = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder)
    said = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    arcs = disable_arcs(Path(path).read_text())
    problems = []
    if done.returncode != 0 or f"cells {len(arcs)}" not in said:
        problems.append(f"OpenSTA did not read the {len(arcs)} cells (exit status {done.returncode})")
    warned = []
    for line in said:
        match = WARNING.fullmatch(line)
        if match and match["path"] == str(path):
            warned.append(int(match["line"]))
        elif line != f"cells {len(arcs)}":
            problems.append(f"OpenSTA: {line}")
    for cell, lines in arcs.items():
        wanted = len(cell_table.entry(cell).states())
        if len(lines) != wanted:
            problems.append(f"{cell} has {len(lines)} disable arcs, not {wanted}")
        count = sum(line in lines for line in warned)
        if count != len(lines):
            problems.append(f"OpenSTA warned of {count} missing fall_transitions in {cell}, not {len(lines)}")
    known = {line for lines in arcs.values() for line in lines}
    problems += [f"OpenSTA warned of a missing fall_transition at line {line}, which holds no disable arc"
                 for line in warned if line not in known]
    problems += [f"OpenSTA warned twice at line {line}" for line in sorted(set(warned)) if warned.count(line) > 1]
    return problems


# the committed libraries

@pytest.mark.parametrize("corner", LIBRARIES)
def test_committed_library_has_the_arcs_of_every_slice(corner):
    assert view_problems(LIBRARIES[corner]) == []


@pytest.mark.parametrize("corner", LIBRARIES)
def test_opensta_reads_the_committed_library(corner, tmp_path):
    assert opensta_problems(LIBRARIES[corner], tmp_path) == []


def test_every_logic_cell_has_a_disable_arc_for_each_legal_state():
    wanted = {cell: len(cell_table.entry(cell).states()) for cell in cell_table.names()}
    assert wanted == {**dict.fromkeys(LOGIC_CELLS, 4), TAP: 0}
    for path in LIBRARIES.values():
        arcs = disable_arcs(path.read_text())
        assert {cell: len(lines) for cell, lines in arcs.items()} == wanted


# edited copies, each just past one rule

TEXT = LIBRARIES["tt"].read_text()


def group_span(lines, start):
    """Index of the line that closes the group opened at lines[start]."""
    indent = lines[start][:len(lines[start]) - len(lines[start].lstrip())]
    return next(number for number in range(start + 1, len(lines)) if lines[number] == indent + "}")


def find_group(lines, cell, header, contains):
    """Index of the first line equal to header after cell starts whose group holds a line with contains."""
    first = lines.index(f"  cell ({cell}) {{")
    for number in range(first, len(lines)):
        if lines[number].strip() == header and any(contains in line for line in
                                                   lines[number:group_span(lines, number) + 1]):
            return number
    raise ValueError(f"no {header} holding {contains} in {cell}")


def without_group(cell, header, contains):
    lines = TEXT.splitlines()
    start = find_group(lines, cell, header, contains)
    return "\n".join(lines[:start] + lines[group_span(lines, start) + 1:]) + "\n"


def with_lines(cell, header, contains, added):
    """The text with lines added before the closing line of a group."""
    lines = TEXT.splitlines()
    place = group_span(lines, find_group(lines, cell, header, contains))
    return "\n".join(lines[:place] + added + lines[place:]) + "\n"


def in_cell(cell, old, new):
    """The text with the first old in the group of cell replaced by new."""
    lines = TEXT.splitlines(keepends=True)
    start = lines.index(f"  cell ({cell}) {{\n")
    end = next(number for number in range(start + 1, len(lines)) if lines[number] == "  }\n")
    body = "".join(lines[start:end])
    assert old in body, old
    return "".join(lines[:start]) + body.replace(old, new, 1) + "".join(lines[end:])


def disable_group(cell="js_pfal_xor2", when="A&!A_N&!B&B_N"):
    """The lines of the disable arc of a state."""
    lines = TEXT.splitlines()
    for number in range(lines.index(f"  cell ({cell}) {{"), len(lines)):
        if lines[number].strip() == "timing () {":
            group = lines[number:group_span(lines, number) + 1]
            if f'        when : "{when}";' in group and f"        timing_type : {DISABLE};" in group:
                return group
    raise ValueError(f"no disable arc when {when} in {cell}")


def fall_transition(indent="        "):
    rows = ", \\\n".join(f'{indent}    "{", ".join(["0.1"] * len(LOADS_FF))}"' for _ in TRANSITIONS_NS)
    return [f"{indent}fall_transition (pc_load) {{", f"{indent}  values ( \\", *f"{rows} \\".split("\n"),
            f"{indent}  );", f"{indent}}}"]


def replace_once(old, new):
    assert TEXT.count(old) >= 1, old
    return TEXT.replace(old, new, 1)


def first_value(timing_type, table, change):
    """The library with the first value of the first `table` under a `timing_type` arc (js_ecrl_xor2, Y)
    changed, from its old text to change(old)."""
    match = re.search(rf'timing_type : {timing_type};.*?{table} \(pc_load\) \{{\s*values \( \\\s*"([0-9.e+-]+), ', TEXT,
                      re.S)
    assert match, f"no {timing_type} arc with a {table} table"
    return TEXT[:match.start(1)] + change(match[1]) + TEXT[match.end(1):]


LOGIC_EDITS = {
    "a disable arc removed": (
        lambda: without_group("js_ecrl_xor2_iso", "timing () {", DISABLE),
        r"js_ecrl_xor2_iso Y three_state_disable when !A&A_N&B&!B_N: 0 arcs, not one"),
    "an enable arc on the false output": (
        lambda: with_lines("js_pfal_xor2", "pin (Y) {", "direction : output;",
                           [line.replace("three_state_disable", "three_state_enable")
                            .replace("cell_fall", "cell_rise") for line in disable_group(when="!A&A_N&!B&B_N")]),
        r"js_pfal_xor2 Y has an arc when !A&A_N&!B&B_N, whose true output is Y_N"),
    "a second disable arc": (
        lambda: with_lines("js_pfal_xor2", "pin (Y) {", "direction : output;", disable_group()),
        r"js_pfal_xor2 Y three_state_disable when A&!A_N&!B&B_N: 2 arcs, not one"),
    "no rise_transition": (
        lambda: without_group("js_pfal_xor2", "rise_transition (pc_load) {", "values"),
        r"three_state_enable when !A&A_N&B&!B_N holds the tables cell_rise, not cell_rise, rise_transition"),
    "a fall_transition on a disable arc": (
        lambda: with_lines("js_ecrl_xor2", "timing () {", DISABLE, fall_transition()),
        r"js_ecrl_xor2 Y three_state_disable when !A&A_N&B&!B_N holds the tables cell_fall, fall_transition"),
    "no internal power": (
        lambda: without_group("js_ecrl_xor2", "internal_power () {", "A&!A_N&B&!B_N"),
        r"js_ecrl_xor2 Y_N internal power when A&!A_N&B&!B_N: 0 groups, not one"),
    "a grid point moved": (
        lambda: replace_once('index_2 ("0.5, 1, 2, 5, 10, 20");', 'index_2 ("0.5, 1, 2, 5, 10, 21");'),
        r"cell_rise is on .* by \[0.5, 1.0, 2.0, 5.0, 10.0, 21.0\], not the full grid"),
    "a zero delay": (
        lambda: first_value("three_state_disable", "cell_fall", lambda old: "0"),
        r"js_ecrl_xor2 Y three_state_disable when !A&A_N&B&!B_N cell_fall holds a value that is not positive: 0"),
    "a negative transition": (
        lambda: first_value("three_state_enable", "rise_transition", lambda old: "-" + old),
        r"three_state_enable when !A&A_N&B&!B_N rise_transition holds a value that is not positive"),
    "an arc in an illegal state": (
        lambda: replace_once('when : "A&!A_N&B&!B_N";', 'when : "A&A_N&B&!B_N";'),
        r"js_ecrl_xor2 Y_N has an arc when 'A&A_N&B&!B_N', which is no legal state"),
    "an input as an output": (
        lambda: in_cell("js_ecrl_xor2", "    pin (VBN) {\n      direction : input;",
                        "    pin (VBN) {\n      direction : output;"),
        r"js_ecrl_xor2 VBN: direction output"),
    "the tap left out": (
        lambda: without_group(TAP, "cell (js_tap) {", "area"),
        r"holds the cells js_ecrl_xor2 js_ecrl_xor2_iso js_pfal_xor2 js_pfal_xor2_iso$"),
    "a tap pin as an output": (
        lambda: in_cell(TAP, "    pin (PC2) {\n      direction : input;", "    pin (PC2) {\n      direction : output;"),
        r"js_tap PC2: direction output"),
    "a library cut short": (lambda: "".join(TEXT.splitlines(keepends=True)[:700]), r"the file ends where"),
    "no hold on a rail": (
        lambda: without_group("js_pfal_xor2", "timing () {", "timing_type : hold_rising;"),
        r"js_pfal_xor2 A has the timing groups \['setup_rising'\], not \['hold_rising', 'setup_rising'\]"),
    "a setup on the fall": (
        lambda: in_cell("js_ecrl_xor2", "rise_constraint (pc_constraint)", "fall_constraint (pc_constraint)"),
        r"js_ecrl_xor2 A setup_rising is related to PC with \['fall_constraint'\]"),
    "PC no clock": (
        lambda: in_cell("js_ecrl_xor2_iso", "clock : true;", "clock : false;"),
        r"js_ecrl_xor2_iso PC is no clock"),
    "the ff clocked on another pin": (
        lambda: in_cell("js_pfal_xor2_iso", 'clocked_on : "PC";', 'clocked_on : "B";'),
        r"js_pfal_xor2_iso holds .*, not one ff clocked on PC"),
}


@pytest.mark.parametrize("name", LOGIC_EDITS)
def test_edited_library_fails(name, tmp_path):
    edit, message = LOGIC_EDITS[name]
    text = edit()
    assert text != TEXT
    path = tmp_path / "edited.lib"
    path.write_text(text)
    problems = view_problems(path)
    assert any(re.search(message, problem) for problem in problems), problems


def test_small_positive_delay_passes(tmp_path):
    path = tmp_path / "edited.lib"
    path.write_text(first_value("three_state_disable", "cell_fall", lambda old: "1e-06"))
    assert view_problems(path) == []


def test_edit_helpers_leave_the_rest():
    # an empty addition before the closing line gives the library back
    assert with_lines("js_pfal_xor2", "pin (Y) {", "direction : output;", []) == TEXT
    # a disable arc is 17 lines: five attributes, a table of seven rows in five lines, and the closing line
    assert len(without_group("js_ecrl_xor2", "timing () {", DISABLE).splitlines()) == len(TEXT.splitlines()) - 17


def write(tmp_path, text):
    path = tmp_path / "edited.lib"
    path.write_text(text)
    return path


def test_opensta_check_finds_one_more_warning(tmp_path):
    path = write(tmp_path, without_group("js_pfal_xor2", "rise_transition (pc_load) {", "values"))
    problems = opensta_problems(path, tmp_path)
    assert len(problems) == 1 and "missing rise_transition" in problems[0], problems


def test_opensta_check_finds_one_warning_short(tmp_path):
    path = write(tmp_path, with_lines("js_ecrl_xor2", "timing () {", DISABLE, fall_transition()))
    assert opensta_problems(path, tmp_path) == [
        "OpenSTA warned of 3 missing fall_transitions in js_ecrl_xor2, not 4"]


def test_opensta_check_finds_a_fifth_disable_arc(tmp_path):
    path = write(tmp_path, with_lines("js_pfal_xor2", "pin (Y) {", "direction : output;", disable_group()))
    assert opensta_problems(path, tmp_path) == ["js_pfal_xor2 has 5 disable arcs, not 4"]


def test_opensta_check_fails_on_an_unread_library(tmp_path):
    problems = opensta_problems(write(tmp_path, TEXT[:len(TEXT) // 2]), tmp_path)
    assert problems and problems[0].startswith("OpenSTA did not read the")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="is not on PATH"):
        opensta_problems(LIBRARIES["tt"], tmp_path)
