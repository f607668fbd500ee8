import json
from pathlib import Path

import pytest

from conftest import fake_ngspice_on_path
from jouleslice import benchnetlist, constraints
from jouleslice.benchnetlist import CharacteriseError
from jouleslice.constraints import Search, check_reference, figures, parse, shift, works
from jouleslice.libertyreader import read_library
from jouleslice.spice import CORNERS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
CONFIG = ROOT / "signoff" / "jouleslice.toml"
LIBRARIES = (ROOT / "lib" / "jouleslice_tt_1p20V_27C.lib", ROOT / "lib" / "jouleslice_ss_1p08V_125C.lib")
LIBRARY = LIBRARIES[0]
SUPPLY = 1.2

# a cycle: (enable delay in ns or None, true output at the end of the hold, highest false output in the hold)
GOOD_CYCLE = (0.5, 1.2, 0.0)
REFERENCE = {cycle: GOOD_CYCLE for cycle in range(1, 5)}


def line(run, cycle, enable="0.5", true="1.2", false="0.0"):
    return f"con run={run} cycle={cycle} enable_ns={enable} true_v={true} false_max_v={false}"


def measurements(changed=None, runs=2, cycles=4):
    changed = changed or {}
    lines = [line(run, cycle, **changed.get((run, cycle), {})) for run in range(runs) for cycle in range(1, cycles + 1)]
    return "\n".join(lines) + "\n"


# the index and the grid

def test_the_index_is_the_grid_ends_and_the_operating_transitions():
    assert constraints.TRANSITIONS_NS == (0.3, 2.9515, 21.7662, 25.0)


def test_no_searched_shift_puts_an_input_breakpoint_on_a_pc_piece():
    for step in range(round(constraints.SETUP_RANGE * constraints.GRID)):
        pieces = shift(step) * constraints.SEGMENTS
        assert abs(pieces - round(pieces)) >= 0.5 * constraints.SEGMENTS / constraints.GRID - 1e-9
    assert shift(-1) == 0.0


def test_figures_from_the_shift():
    edge = benchnetlist.edge_ns(2.9515)
    assert Search("setup", "A", 2.9515).figure_ns(0.0) == pytest.approx(0.5 * edge)
    assert Search("setup", "A", 2.9515).figure_ns(1.0) == pytest.approx(-0.5 * edge)
    # a hold run starts from the pipeline's withdrawal, a quarter period (half an edge) after PC's 50%
    assert Search("hold", "A", 2.9515).figure_ns(0.0) == pytest.approx(0.5 * edge)
    assert Search("hold", "A", 2.9515).figure_ns(1.5) == pytest.approx(-1.0 * edge)
    assert Search("hold", "A", 2.9515).shifts(0.25) == {"arrive": -constraints.HOLD_RANGE, "withdraw": 0.75}


def test_each_pair_gives_both_its_rails_the_same_figures():
    brackets = {search: constraints.Bracket(10, 11) for search in constraints.searches("js_ecrl_xor2")}
    found = figures("js_ecrl_xor2", brackets)
    assert found["transition_ns"] == list(constraints.TRANSITIONS_NS)
    for kind in ("setup_ns", "hold_ns"):
        assert set(found[kind]) == {"A", "A_N", "B", "B_N"}
        assert found[kind]["A"] == found[kind]["A_N"] and found[kind]["B"] == found[kind]["B_N"]
    assert found["setup_ns"]["A"][0] == pytest.approx((0.5 - 10.5 / 64) * benchnetlist.edge_ns(0.3), rel=1e-5)


# the verdict of a run

def test_a_run_works_when_every_cycle_does():
    assert works(REFERENCE, REFERENCE, SUPPLY)


@pytest.mark.parametrize("cycle, good", [
    ((None, 1.2, 0.0), False),                 # the true output never rose through 50%
    ((0.5, 0.9 * SUPPLY - 1e-4, 0.0), False),  # just under 90% at the end of the hold
    ((0.5, 0.9 * SUPPLY, 0.0), True),
    ((0.5, 1.2, 0.1 * SUPPLY + 1e-4), False),  # the false output just over 10% in the hold
    ((0.5, 1.2, 0.1 * SUPPLY), True),
    ((0.55 + 1e-6, 1.2, 0.0), False),          # just over 10% later than the nominal timing
    ((0.55, 1.2, 0.0), True),
])
def test_the_limits_of_a_cycle(cycle, good):
    assert works({1: cycle}, {1: GOOD_CYCLE}, SUPPLY) is good


@pytest.mark.parametrize("order", [(GOOD_CYCLE, (0.5, 0.3, 0.0)), ((0.5, 0.3, 0.0), GOOD_CYCLE)])
def test_one_failing_cycle_fails_the_run_in_either_order(order):
    assert not works(dict(enumerate(order, 1)), {1: GOOD_CYCLE, 2: GOOD_CYCLE}, SUPPLY)


@pytest.mark.parametrize("order", [((0.6, 1.2, 0.0), (0.5, 1.2, 0.0)), ((0.5, 1.2, 0.0), (0.6, 1.2, 0.0))])
def test_each_cycle_is_held_to_its_own_nominal_delay(order):
    # cycle 1 nominal 0.6 ns and cycle 2 0.5 ns: 0.6 passes in cycle 1 and fails in cycle 2
    assert works({1: order[0], 2: order[1]}, {1: (0.6, 1.2, 0.0), 2: (0.5, 1.2, 0.0)}, SUPPLY) is (order[0][0] == 0.6)


def test_a_slice_failing_at_its_nominal_timing_stops_the_search():
    with pytest.raises(CharacteriseError, match="setup of A at 2.9515 ns: cycle 2 fails at the nominal pipeline"):
        check_reference(Search("setup", "A", 2.9515), {1: GOOD_CYCLE, 2: (0.5, 0.4, 0.0)}, SUPPLY)


# the cycles judged

def test_a_search_judges_the_cycles_where_its_pair_takes_a_new_value():
    states = benchnetlist.sequence("js_ecrl_xor2")
    for pair in ("A", "B"):
        judged = constraints.judged_cycles("js_ecrl_xor2", Search("hold", pair, 2.9515))
        assert judged
        for cycle in range(1, len(states)):
            moved = states[cycle].level(pair) != states[cycle - 1].level(pair)
            assert (cycle in judged) is moved, (pair, cycle)


@pytest.mark.parametrize("order", [(GOOD_CYCLE, (0.5, 0.3, 0.0)), ((0.5, 0.3, 0.0), GOOD_CYCLE)])
def test_only_a_judged_cycle_can_fail_a_run(order):
    cycles = dict(enumerate(order, 1))
    failing = 1 if order[0] != GOOD_CYCLE else 2
    reference = {1: GOOD_CYCLE, 2: GOOD_CYCLE}
    assert works(cycles, reference, SUPPLY, judged=[3 - failing])
    assert not works(cycles, reference, SUPPLY, judged=[failing])
    assert not works(cycles, reference, SUPPLY)


def test_the_bench_moves_a_pair_only_in_its_judged_cycles():
    states = benchnetlist.sequence("js_ecrl_xor2")
    text = benchnetlist.pipeline_netlist("js_ecrl_xor2", "tt", states=states, segments=constraints.SEGMENTS)
    sources = {}
    for line in text.splitlines():
        if line.startswith("V"):
            name = line.split()[0].lower()
        elif line.startswith("+"):
            sources[name] = sources.get(name, "") + line
    for pair, moved in (("b", benchnetlist.moved_cycles(states, "B")), ("a", benchnetlist.moved_cycles(states, "A"))):
        pulses = sources[f"v{pair}"] + sources[f"v{pair}_n"]
        # one edge of SEGMENTS + 1 points each way in each moved cycle, on whichever rail pulses there
        assert pulses.count(f"+arrive_{pair}") == (constraints.SEGMENTS + 1) * len(moved)
        assert pulses.count(f"-withdraw_{pair}") == (constraints.SEGMENTS + 1) * len(moved)
        for cycle in moved:
            assert f"{{{cycle}*per-0.500000*te+arrive_{pair}}}" in pulses


# the measurement file

def test_good_measurements():
    found = parse(measurements({(1, 3): {"enable": ""}}), 2, 4)
    assert found[0][1] == (0.5, 1.2, 0.0) and found[1][3] == (None, 1.2, 0.0)


@pytest.mark.parametrize("text, message", [
    (measurements().replace(line(1, 4) + "\n", ""), "run 1 has no measurement of cycle 4"),
    (measurements() + line(1, 4) + "\n", "run 1, cycle 4 is measured twice"),
    (measurements() + line(2, 1) + "\n", "names run 2, cycle 1, which were not run"),
    (measurements({(0, 2): {"true": ""}}), "line 2 is no constraint measurement"),
    (measurements({(0, 2): {"false": "nan"}}), "line 2 has a level that is not a number"),
    (measurements({(0, 2): {"enable": "O.5"}}), "line 2 has an enable delay of 'O.5'"),
    (measurements({(0, 2): {"enable": "-0.1"}}), "line 2 has an enable delay of '-0.1'"),
    (measurements()[:-5], "the measurements are cut short at line 8"),
    (measurements() + "ngspice went on\n", "line 9 is no constraint measurement: 'ngspice went on'"),
    ("", "run 0 has no measurement of cycle 1"),
])
def test_bad_measurements(text, message):
    with pytest.raises(CharacteriseError, match=message):
        parse(text, 2, 4)


# runs, with a stand-in for ngspice

FAKE_NGSPICE = """#!/bin/sh
runs=$(grep -c '^\\* run ' constraints.sp)
run=0
while [ "$run" -lt "$runs" ]; do
  for cycle in 1 2 3 4; do
    echo "con run=$run cycle=$cycle enable_ns=0.5 true_v=1.2 false_max_v=0.0" >> constraints.txt
  done
  run=$((run + 1))
done
exit "${FAKE_NGSPICE_STATUS:-0}"
"""


def identity(cell, corner="tt"):
    """What a data file says of its cell and corner, which every reader checks."""
    return {"cell": cell, "corner": corner, "process": corner, "vdd": CORNERS[corner][1], "temp": CORNERS[corner][2]}


@pytest.fixture
def char_folder(tmp_path, monkeypatch):
    fake_ngspice_on_path(tmp_path, monkeypatch, FAKE_NGSPICE)
    out = tmp_path / "char"
    (out / "tt").mkdir(parents=True)
    (out / "tt" / "js_ecrl_xor2.json").write_text(json.dumps(identity("js_ecrl_xor2")))
    return out


def test_a_slice_that_works_at_the_end_of_the_range_is_undecided(char_folder):
    with pytest.raises(CharacteriseError, match="js_ecrl_xor2 tt: setup of A at 0.3 ns: the slice still works "
                                                "1.99219 edges off its nominal timing"):
        constraints.constrain("js_ecrl_xor2", "tt", char_folder, extracted=CASES, config=CONFIG)
    assert "constraints" not in json.loads((char_folder / "tt" / "js_ecrl_xor2.json").read_text())


def test_a_failing_ngspice_fails(char_folder, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_STATUS", "1")
    with pytest.raises(CharacteriseError, match="ngspice ended with status 1"):
        constraints.constrain("js_ecrl_xor2", "tt", char_folder, extracted=CASES, config=CONFIG)


def test_no_data_file_fails(char_folder):
    (char_folder / "tt" / "js_ecrl_xor2.json").unlink()
    with pytest.raises(CharacteriseError, match="no data file .*; characterise js_ecrl_xor2 at tt first"):
        constraints.constrain("js_ecrl_xor2", "tt", char_folder, extracted=CASES, config=CONFIG)


def test_a_data_file_of_another_cell_fails(char_folder):
    (char_folder / "tt" / "js_ecrl_xor2.json").write_text(json.dumps(identity("js_pfal_xor2")))
    with pytest.raises(CharacteriseError, match="holds cell js_pfal_xor2, not js_ecrl_xor2"):
        constraints.constrain("js_ecrl_xor2", "tt", char_folder, extracted=CASES, config=CONFIG)


def test_a_garbled_data_file_fails(char_folder):
    path = char_folder / "tt" / "js_ecrl_xor2.json"
    path.write_text(path.read_text()[:-10])
    with pytest.raises(CharacteriseError, match="js_ecrl_xor2 tt: .*js_ecrl_xor2.json is not JSON"):
        constraints.constrain("js_ecrl_xor2", "tt", char_folder, extracted=CASES, config=CONFIG)


def test_the_tap_has_no_setup_or_hold(char_folder):
    with pytest.raises(CharacteriseError, match="js_tap tt: the cell has no logic"):
        constraints.constrain("js_tap", "tt", char_folder, extracted=CASES, config=CONFIG)


def test_ngspice_missing(char_folder, monkeypatch):
    monkeypatch.setenv("PATH", str(char_folder))
    with pytest.raises(CharacteriseError, match="ngspice is not on the PATH"):
        constraints.constrain("js_ecrl_xor2", "tt", char_folder, extracted=CASES, config=CONFIG)


# the second simulation of one setup and one hold

def constrained(tmp_path, setup, hold):
    path = tmp_path / "js_pfal_xor2.json"
    values = {"transition_ns": list(constraints.TRANSITIONS_NS),
              "setup_ns": {"B": [0.1, 1.0, setup, 9.0]}, "hold_ns": {"B": [0.1, 1.0, hold, 9.0]}}
    path.write_text(json.dumps(identity("js_pfal_xor2") | {"constraints": values}))
    return path


@pytest.mark.parametrize("setup, hold", [(14.7, 13.2), (13.2, 14.7)])
def test_the_check_reads_its_pair_and_transition(tmp_path, setup, hold):
    assert constraints.checked_figures(constrained(tmp_path, setup, hold)) == {"setup": setup, "hold": hold}


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("constraints"), "gives no constraints"),
    (lambda data: data["constraints"].update(transition_ns=[0.3, 2.9515, 21.766, 25.0]), "21.7662 is not in list"),
    (lambda data: data["constraints"]["hold_ns"].pop("B"), "gives no hold of B at 21.7662 ns"),
    (lambda data: data["constraints"]["setup_ns"].update(B=[0.1, 1.0]), "IndexError"),
    (lambda data: data["constraints"]["setup_ns"].update(B=[0.1, 1.0, "14.7", 9.0]), "setup of B .* is '14.7'"),
])
def test_a_bad_data_file_fails_the_check(tmp_path, change, message):
    path = constrained(tmp_path, 14.7, 13.2)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(CharacteriseError, match=message):
        constraints.checked_figures(path)


@pytest.mark.parametrize("text, message", [
    ('{"cell": "js_pfal_xor2", "constraints": {', "js_pfal_xor2.json is not JSON"),
    ("[]", "does not hold a JSON object"),
])
def test_a_garbled_data_file_fails_the_check(tmp_path, text, message):
    (tmp_path / "js_pfal_xor2.json").write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        constraints.checked_figures(tmp_path / "js_pfal_xor2.json")


def test_a_data_file_of_another_corner_fails_the_check(tmp_path):
    path = constrained(tmp_path, 14.7, 13.2)
    path.write_text(json.dumps(json.loads(path.read_text()) | identity("js_pfal_xor2", "ss")))
    with pytest.raises(CharacteriseError, match="holds corner ss, not tt"):
        constraints.checked_figures(path)


def test_no_data_file_fails_the_check(tmp_path):
    with pytest.raises(CharacteriseError, match="no data file"):
        constraints.checked_figures(tmp_path / "js_pfal_xor2.json")


def test_the_shift_of_a_figure_undoes_the_figure():
    for kind in ("setup", "hold"):
        search = Search(kind, "B", constraints.CHECK_TRANSITION_NS)
        for step in (-1, 0, 40, 95):
            assert constraints.shift_of(search, search.figure_ns(shift(step))) == pytest.approx(shift(step))



# each kind's largest constraint

def data_with(folder, corner, setup_b=1.0, hold_a=1.0):
    values = {"transition_ns": list(constraints.TRANSITIONS_NS),
              "setup_ns": {rail: [0.1, 0.5, 1.0, 1.0] for rail in ("A", "A_N", "B", "B_N")},
              "hold_ns": {rail: [0.1, 0.5, 1.0, 1.0] for rail in ("A", "A_N", "B", "B_N")}}
    values["setup_ns"]["B"][2] = setup_b
    values["hold_ns"]["A"][3] = hold_a
    path = folder / corner / "js_ecrl_xor2.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(identity("js_ecrl_xor2", corner) | {"constraints": values}))
    return path


@pytest.mark.parametrize("setup_b, hold_a, kind, pair, transition", [
    (9.0, 8.0, "setup", "B", 21.7662), (8.0, 9.0, "hold", "A", 25.0)])
def test_the_largest_constraint_in_either_order(tmp_path, setup_b, hold_a, kind, pair, transition):
    paths = {"tt": data_with(tmp_path, "tt", setup_b, hold_a)}
    point = constraints.largest("js_ecrl_xor2", paths)
    assert (point.corner, point.search, point.figure_ns) == ("tt", Search(kind, pair, transition), 9.0)


@pytest.mark.parametrize("larger", ["tt", "ss"])
def test_the_largest_constraint_over_the_corners(tmp_path, larger):
    paths = {corner: data_with(tmp_path, corner, 9.5 if corner == larger else 9.0) for corner in ("tt", "ss")}
    assert constraints.largest("js_ecrl_xor2", paths).corner == larger


def test_the_largest_of_a_missing_data_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no data file"):
        constraints.largest("js_ecrl_xor2", {"tt": tmp_path / "tt" / "js_ecrl_xor2.json"})


# the quarter period

def library_with(change=None):
    text = LIBRARY.read_text()
    if change:
        text = change(text)
    return read_library_text(text)


def read_library_text(text, folder=None):
    import tempfile
    with tempfile.TemporaryDirectory() as name:
        path = Path(name) / "edited.lib"
        path.write_text(text)
        return read_library(path)


def hold_edited(value):
    def change(text):
        start = text.index("cell (js_ecrl_xor2)")
        at = text.index("timing_type : hold_rising;", start)
        row = text.index("values (", at)
        end = text.index(")", row)
        numbers = text[row + len('values ("'):end - 1].split(", ")
        numbers[2] = value
        return text[:row] + 'values ("' + ", ".join(numbers) + '")' + text[end + 1:]
    return change


def test_the_committed_libraries_fit_the_quarter_period():
    for path in LIBRARIES:
        assert constraints.quarter_period_problems(read_library(path)) == []


# a quarter of the period at 13.56 MHz is 18.4366 ns
@pytest.mark.parametrize("value, good", [("18.4365", True), ("18.4367", False)])
def test_a_hold_just_past_the_quarter_period_fails(value, good):
    problems = constraints.quarter_period_problems(library_with(hold_edited(value)))
    assert (problems == []) is good, problems
    if not good:
        assert problems == ["js_ecrl_xor2 A hold_rising at 13m56 is 18.4367 ns, over the quarter period of 18.44 ns"]


def test_a_missing_constraint_table_fails():
    def change(text):
        start = text.index("cell (js_pfal_xor2)")
        return text[:start] + text[start:].replace("timing_type : setup_rising;", "timing_type : setup_falling;", 1)
    problems = constraints.quarter_period_problems(library_with(change))
    assert problems == ["js_pfal_xor2 A has no setup_rising table"]


def test_a_late_hold_is_simulated_again_from_the_bench_withdrawal():
    found = {"late_holds": [constraints.late_label("B", 0.3)]}
    assert constraints.search_of(found, "hold", "B", 0.3).late
    assert not constraints.search_of(found, "setup", "B", 0.3).late
    assert not constraints.search_of(found, "hold", "A", 0.3).late
    assert not constraints.search_of(found, "hold", "B", 25.0).late
