import json
from pathlib import Path

import pytest

from conftest import fake_ngspice_on_path
from jouleslice import characterise, constraints
from jouleslice.characterise import CharacteriseError
from jouleslice.constraints import Search, check_reference, figures, parse, shift, works

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
CONFIG = ROOT / "signoff" / "jouleslice.toml"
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
    edge = characterise.edge_ns(2.9515)
    assert Search("setup", "A", 2.9515).figure_ns(0.0) == pytest.approx(0.5 * edge)
    assert Search("setup", "A", 2.9515).figure_ns(1.0) == pytest.approx(-0.5 * edge)
    assert Search("hold", "A", 2.9515).figure_ns(0.0) == pytest.approx(edge)
    assert Search("hold", "A", 2.9515).figure_ns(1.5) == pytest.approx(-0.5 * edge)


def test_each_pair_gives_both_its_rails_the_same_figures():
    brackets = {search: constraints.Bracket(10, 11) for search in constraints.searches("js_ecrl_xor2")}
    found = figures("js_ecrl_xor2", brackets)
    assert found["transition_ns"] == list(constraints.TRANSITIONS_NS)
    for kind in ("setup_ns", "hold_ns"):
        assert set(found[kind]) == {"A", "A_N", "B", "B_N"}
        assert found[kind]["A"] == found[kind]["A_N"] and found[kind]["B"] == found[kind]["B_N"]
    assert found["setup_ns"]["A"][0] == pytest.approx((0.5 - 10.5 / 64) * characterise.edge_ns(0.3), rel=1e-5)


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


@pytest.fixture
def char_folder(tmp_path, monkeypatch):
    fake_ngspice_on_path(tmp_path, monkeypatch, FAKE_NGSPICE)
    out = tmp_path / "char"
    (out / "tt").mkdir(parents=True)
    (out / "tt" / "js_ecrl_xor2.json").write_text(json.dumps({"cell": "js_ecrl_xor2", "corner": "tt"}))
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
    with pytest.raises(CharacteriseError, match="no data file .*; characterise the cell first"):
        constraints.constrain("js_ecrl_xor2", "tt", char_folder, extracted=CASES, config=CONFIG)


def test_a_data_file_of_another_cell_fails(char_folder):
    (char_folder / "tt" / "js_ecrl_xor2.json").write_text(json.dumps({"cell": "js_pfal_xor2", "corner": "tt"}))
    with pytest.raises(CharacteriseError, match="holds js_pfal_xor2 at tt"):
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
    path.write_text(json.dumps({"constraints": values}))
    return path


@pytest.mark.parametrize("setup, hold", [(14.7, 13.2), (13.2, 14.7)])
def test_the_check_reads_its_pair_and_transition(tmp_path, setup, hold):
    assert constraints.checked_figures(constrained(tmp_path, setup, hold)) == {"setup": setup, "hold": hold}


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("constraints"), "gives no setup and hold of B at 21.7662 ns"),
    (lambda data: data["constraints"].update(transition_ns=[0.3, 2.9515, 21.766, 25.0]), "21.7662 is not in list"),
    (lambda data: data["constraints"]["hold_ns"].pop("B"), "gives no setup and hold"),
    (lambda data: data["constraints"]["setup_ns"].update(B=[0.1, 1.0]), "IndexError"),
])
def test_a_bad_data_file_fails_the_check(tmp_path, change, message):
    path = constrained(tmp_path, 14.7, 13.2)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(CharacteriseError, match=message):
        constraints.checked_figures(path)


def test_no_data_file_fails_the_check(tmp_path):
    with pytest.raises(CharacteriseError, match="no data file"):
        constraints.checked_figures(tmp_path / "js_pfal_xor2.json")


def test_the_shift_of_a_figure_undoes_the_figure():
    for kind in ("setup", "hold"):
        search = Search(kind, "B", constraints.CHECK_TRANSITION_NS)
        for step in (-1, 0, 40, 95):
            assert constraints.shift_of(search, search.figure_ns(shift(step))) == pytest.approx(shift(step))

