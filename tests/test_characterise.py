import json
import math
import os
import shutil
from pathlib import Path

import pytest

from conftest import fake_ngspice_on_path
from jouleslice import cells as cell_table
from jouleslice import benchnetlist, characterise
from jouleslice.benchnetlist import LOADS_FF, TRANSITIONS_NS, CharacteriseError, cap_ramps, sequence, waveform
from jouleslice.characterise import check_grid, check_netlist, figures, read_fixture
from jouleslice.measurement import energy_point, parse_measurements

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
CONFIG = ROOT / "signoff" / "jouleslice.toml"
GOOD = (CASES / "measurements_2x2.txt").read_text()

# the sub-grid of measurements_2x2.txt and of the real run
SUB_TRANSITIONS = (0.3, 2.5)
SUB_LOADS = (0.5, 5)
# the legal states of js_ecrl_xor2 by (A, B)
STATES = {(state.level("A"), state.level("B")): state for state in cell_table.entry("js_ecrl_xor2").states()}
KEYS = {"cell", "corner", "process", "vdd", "temp", "netlist", "transition_ns", "load_ff", "input_capacitance_ff",
        "output_capacitance_ff", "enable", "disable", "energy", "pipeline_energy", "transitions_from_upper_half",
        "waveform"}


def parse(text, cell="js_ecrl_xor2"):
    return parse_measurements(text, cell, "tt", SUB_TRANSITIONS, SUB_LOADS)


def crossing(points, share):
    """Time at which the waveform, taken as straight pieces like a PWL source, first reaches share."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < share <= v1:
            return t0 + (share - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"the waveform never reaches {share}")


# power-clock edge

def test_waveform_crosses_10_and_90_percent_at_the_stated_fractions():
    points = waveform()
    edge = points[-1][0]
    assert len(points) == 33
    assert points[0] == [0.0, 0.0] and points[-1][1] == 1.0
    assert edge == pytest.approx(1 / 0.5903, abs=1e-6)
    assert crossing(points, 0.1) / edge == pytest.approx(0.2048, abs=1e-3)
    assert crossing(points, 0.9) / edge == pytest.approx(0.7952, abs=1e-3)
    assert crossing(points, 0.9) - crossing(points, 0.1) == pytest.approx(1.0, abs=2e-3)
    assert all(b[0] > a[0] and b[1] > a[1] for a, b in zip(points, points[1:]))


def test_every_evaluation_follows_the_other_true_output():
    order = sequence("js_ecrl_xor2")
    assert order[0] == order[-1] and sorted(order[1:], key=lambda state: state.levels) == sorted(
        STATES.values(), key=lambda state: state.levels)
    assert [state.label() for state in order[1:]] == ["A=0 B=0", "A=0 B=1", "A=1 B=1", "A=1 B=0"]
    assert all(before.output != after.output for before, after in zip(order, order[1:]))


# grid

@pytest.mark.parametrize("transitions, loads, message", [
    ((25.1,), LOADS_FF, "transition of 25.1 ns is not on the grid"),
    ((0.29,), LOADS_FF, "transition of 0.29 ns is not on the grid"),
    ((3.0,), LOADS_FF, "transition of 3 ns is not on the grid"),
    (TRANSITIONS_NS, (0.49,), "load of 0.49 fF is not on the grid"),
    (TRANSITIONS_NS, (20.1,), "load of 20.1 fF is not on the grid"),
    ((0.3, 0.3), LOADS_FF, "asked for twice"),
    ((), LOADS_FF, "no transition asked for"),
])
def test_points_off_the_grid_are_rejected(transitions, loads, message):
    with pytest.raises(CharacteriseError, match=message):
        check_grid(transitions, loads)


def test_the_grid_and_its_limits_are_accepted():
    check_grid(TRANSITIONS_NS, LOADS_FF)
    check_grid((0.3, 25), (0.5, 20))


def test_command_rejects_a_point_off_the_grid(tmp_path, capsys):
    code = characterise.main(["--corner", "tt", "--out", str(tmp_path), "--loads-ff", "0.5,0.49", "js_ecrl_xor2"])
    assert code == 1
    assert "load of 0.49 fF is not on the grid" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


# netlist and configuration

def test_netlist_with_the_ports_of_the_slice():
    assert ".subckt js_ecrl_xor2" in check_netlist(CASES / "js_ecrl_xor2.spice", "js_ecrl_xor2")


def test_missing_netlist(tmp_path):
    with pytest.raises(CharacteriseError, match="no netlist .*js_ecrl_xor2.spice"):
        check_netlist(tmp_path / "js_ecrl_xor2.spice", "js_ecrl_xor2")


def test_netlist_with_other_ports():
    with pytest.raises(CharacteriseError, match="ports of js_ecrl_xor2 .* are 'A A_N B B_N Y_N Y PC VBN VSS', "
                                                "expected 'A A_N B B_N Y Y_N PC VBN VSS'"):
        check_netlist(CASES / "wrong_ports.spice", "js_ecrl_xor2")


def test_netlist_without_the_cell():
    with pytest.raises(CharacteriseError, match="holds no .subckt js_ecrl_xor2"):
        check_netlist(CASES / "other_cell.spice", "js_ecrl_xor2")


def test_fixture_of_the_configuration():
    assert "ddnwpsub" in read_fixture(CONFIG, "js_ecrl_xor2")
    assert "isolbox" in read_fixture(CONFIG, "js_pfal_xor2_iso")
    assert read_fixture(CONFIG, "js_tap") == ""


def test_cell_missing_from_the_configuration(tmp_path):
    config = tmp_path / "other.toml"
    config.write_text('[library]\ncells = ["js_tap"]\n')
    with pytest.raises(CharacteriseError, match="does not list js_ecrl_xor2"):
        read_fixture(config, "js_ecrl_xor2")
    with pytest.raises(CharacteriseError, match="no configuration"):
        read_fixture(tmp_path / "none.toml", "js_ecrl_xor2")


# measurement file

def test_good_measurements():
    arcs, caps = parse(GOOD)
    assert len(arcs) == len(SUB_TRANSITIONS) * len(SUB_LOADS) * len(STATES)
    assert len(caps) == len(cap_ramps("js_ecrl_xor2"))
    assert arcs[1, 1, STATES[0, 1]]["enable_ns"] == 0.640581
    assert caps["PC", STATES[0, 0]]["ff"] == 11.5557


def replace_line(text, start, new):
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(start))
    lines[index:index + 1] = [new] if new is not None else []
    return "\n".join(lines) + "\n"


ARC = "arc i=1 j=0 A=0 B=1 "


@pytest.mark.parametrize("text, message", [
    (replace_line(GOOD, ARC, None), "T=2.5 ns C=0.5 fF A=0 B=1: no measurement line"),
    (replace_line(GOOD, "cap pin=Y_N A=1 B=1", None), "capacitance of Y_N A=1 B=1: no measurement line"),
    (replace_line(GOOD, ARC, ARC + "enable_ns=0.40O transition_ns=1.22 upper_ns=0.87 start_v=0.01 disable_ns=0.16 rise_fj=9.5 "
                             "fall_fj=-7.6 false_v=1e-7"), "enable_ns is not a number: '0.40O'"),
    (replace_line(GOOD, ARC, ARC + "enable_ns=nan transition_ns=1.22 upper_ns=0.87 start_v=0.01 disable_ns=0.16 rise_fj=9.5 "
                             "fall_fj=-7.6 false_v=1e-7"), "enable_ns is not a number: 'nan'"),
    (replace_line(GOOD, "cap pin=PC A=0 B=0", "cap pin=PC A=0 B=0 ff=NaN"), "ff is not a number: 'NaN'"),
    (GOOD[:GOOD.rindex("rise_fj=")] + "\n", "T=2.5 ns C=5 fF A=1 B=0 with pipeline inputs: no rise_fj; no fall_fj; "
                                            "no true_v; no false_v; no rise_kept_fj"),
    (replace_line(GOOD, "arc i=1 j=1 A=1 B=0", "arc i=1 j=1 A=1 B=0 enable_ns=0.64"),
     "T=2.5 ns C=5 fF A=1 B=0: no transition_ns; no upper_ns; no start_v; no disable_ns"),
    (GOOD[:GOOD.rindex("false_v=") + 12], "T=2.5 ns C=5 fF A=1 B=0 with pipeline inputs: no measurement line(.|\n)*"
                                          "line 56 is cut short, so the file is truncated: "
                                          "'energy i=1 j=1 A=1 B=0 .* false_v=-0.0'"),
    (GOOD + GOOD.splitlines()[-1] + "\n", "T=2.5 ns C=5 fF A=1 B=0 with pipeline inputs: measured twice"),
    (GOOD + "arc i=2 j=0 A=0 B=1 enable_ns=0.4\n", "line 57 is no measurement of this run"),
    (GOOD + "ngspice went on\n", "is no measurement of this run: 'ngspice went on'"),
    ("", "16 of 16 arc points, 16 of 16 pipeline energy points and 24 of 24 capacitance runs failed"),
])
def test_bad_measurements(text, message):
    with pytest.raises(CharacteriseError, match=message) as error:
        parse(text)
    assert str(error.value).startswith("js_ecrl_xor2 tt: ")


@pytest.mark.parametrize("fields, message", [
    ("enable_ns= transition_ns= upper_ns= start_v=0.01 disable_ns=0.16 rise_fj=9.5 fall_fj=-7.6 false_v=0.54",
     "enable_ns has no value.*the true output Y never rose through 50% after PC"),
    ("enable_ns=-0.01 transition_ns=1.22 upper_ns=0.87 start_v=0.01 disable_ns=0.16 rise_fj=9.5 fall_fj=-7.6 false_v=1e-7",
     "enable_ns is -0.01, which cannot be"),
    ("enable_ns=0.4 transition_ns=1.22 upper_ns=0.87 start_v=0.01 disable_ns=0 rise_fj=9.5 fall_fj=-7.6 false_v=1e-7",
     "disable_ns is 0, which cannot be"),
    ("enable_ns=40.3 transition_ns=1.22 upper_ns=0.87 start_v=0.01 disable_ns=0.16 rise_fj=9.5 fall_fj=-7.6 false_v=1e-7",
     "enable_ns is 40.3, so Y rose through 50% after PC only in a later cycle"),
    ("enable_ns=0.4 transition_ns=1.22 upper_ns=0.87 start_v=0.01 disable_ns=0.16 rise_fj=9.5 fall_fj=-7.6 false_v=0.61",
     "the false output Y_N is at 0.61 V at the end of the hold, so the slice did not evaluate"),
])
def test_impossible_figures(fields, message):
    with pytest.raises(CharacteriseError, match=message):
        parse(replace_line(GOOD, ARC, ARC + fields))


def test_figures_just_inside_the_limits():
    # the hold of a 2.5-ns edge ends 5 edges + 2 ns after its rise, so an enable at 25 ns is in its cycle
    fields = "enable_ns=25 transition_ns=1.22 upper_ns=0.87 start_v=0.01 disable_ns=0.16 rise_fj=9.5 fall_fj=-7.6 false_v=0.59"
    arcs, _ = parse(replace_line(GOOD, ARC, ARC + fields))
    assert arcs[1, 0, STATES[0, 1]]["false_v"] == 0.59


def test_every_failed_point_is_named():
    text = replace_line(GOOD, ARC, ARC + "enable_ns= transition_ns= upper_ns= start_v=0.01 disable_ns=0.16 rise_fj=9.5 fall_fj=-7.6 "
                                         "false_v=0.5")
    text = replace_line(text, "arc i=1 j=1 A=1 B=1", None)
    with pytest.raises(CharacteriseError) as error:
        parse(text)
    message = str(error.value)
    assert "2 of 16 arc points, 0 of 16 pipeline energy points and 0 of 24 capacitance runs failed" in message
    assert "T=2.5 ns C=0.5 fF A=0 B=1:" in message and "T=2.5 ns C=5 fF A=1 B=1: no measurement line" in message


# an output lifted above the lower slew threshold before PC rises

LIFTED = ARC + "enable_ns=0.4 transition_ns={transition} upper_ns=0.87 start_v={start} disable_ns=0.16 rise_fj=9.5 " \
               "fall_fj=-7.6 false_v=1e-7"


def test_a_lifted_output_takes_twice_its_upper_half():
    arcs, _ = parse(replace_line(GOOD, ARC, LIFTED.format(transition="", start=0.12)))
    assert arcs[1, 0, STATES[0, 1]]["transition_ns"] == pytest.approx(1.74)
    data = figures("js_ecrl_xor2", "tt", SUB_TRANSITIONS, SUB_LOADS, arcs, parse(GOOD)[1], "x.spice")
    assert data["transitions_from_upper_half"] == 1


def test_an_output_just_below_the_threshold_needs_its_own_transition():
    # 10% of 1.20 V is 0.12 V
    with pytest.raises(CharacteriseError, match="transition_ns has no value"):
        parse(replace_line(GOOD, ARC, LIFTED.format(transition="", start=0.1199)))
    arcs, _ = parse(replace_line(GOOD, ARC, LIFTED.format(transition=1.22, start=0.1199)))
    assert arcs[1, 0, STATES[0, 1]]["transition_ns"] == 1.22


def test_a_lifted_output_needs_its_upper_half():
    with pytest.raises(CharacteriseError, match="upper_ns has no value"):
        parse(replace_line(GOOD, ARC, LIFTED.format(transition="", start=0.12).replace("upper_ns=0.87", "upper_ns=")))


# pipeline energy

ENERGY = "energy i=1 j=0 A=0 B=1 "
ENERGY_FIELDS = ("rise_fj=14.0 fall_fj=-10.0 true_v={true} false_v=0.01 rise_kept_fj=12.0 fall_kept_fj=-10.0 "
                 "true_kept_v=1.2 false_kept_v={false}")


@pytest.mark.parametrize("true, false, message", [
    (0.6, 0.01, "the true output Y is at 0.6 V at the end of the hold in the cycle that flipped it, so the slice "
                "did not evaluate with pipeline inputs"),
    (1.2, 0.6, "the false output Y_N is at 0.6 V at the end of the hold in the cycle that kept the true output, "
               "so the slice did not evaluate"),
])
def test_a_pipeline_cycle_that_did_not_evaluate_fails(true, false, message):
    with pytest.raises(CharacteriseError, match=message):
        parse(replace_line(GOOD, ENERGY, ENERGY + ENERGY_FIELDS.format(true=true, false=false)))


def test_levels_just_inside_half_the_supply_evaluate():
    arcs, _ = parse(replace_line(GOOD, ENERGY, ENERGY + ENERGY_FIELDS.format(true=0.601, false=0.599)))
    assert arcs[1, 0, STATES[0, 1]]["pipeline_rise_fj"] == pytest.approx(13.0)


def test_pipeline_energy_is_the_mean_of_the_flipping_and_the_keeping_cycle():
    arcs, caps = parse(replace_line(GOOD, ENERGY, ENERGY + ENERGY_FIELDS.format(true=1.2, false=0.0)))
    data = figures("js_ecrl_xor2", "tt", SUB_TRANSITIONS, SUB_LOADS, arcs, caps, "x.spice")
    entry = next(item for item in data["pipeline_energy"] if item["when"] == {"A": 0, "A_N": 1, "B": 1, "B_N": 0})
    assert entry["rise_fj"][1][0] == pytest.approx(13.0) and entry["fall_fj"][1][0] == pytest.approx(-10.0)
    assert entry["cycle_fj"][1][0] == pytest.approx(3.0)


def test_the_pipeline_sequence_flips_then_keeps_every_state():
    states = benchnetlist.pipeline_sequence("js_ecrl_xor2")
    assert len(states) == 9 and states[0] == states[-1]
    for first in range(1, 9, 2):
        assert states[first] == states[first + 1] and states[first].output != states[first - 1].output


def test_a_pipeline_pulse_rises_about_the_start_of_pc_on_its_breakpoints():
    text = benchnetlist.pipeline_netlist("js_ecrl_xor2", "tt")
    assert "{1*per-0.500000*te+arrive_a}" in text and "{1*per+1.000000*te-withdraw_a}" in text
    assert "{1*per+0.031250*te+arrive_a}" in text and "{1*per+0.031250*te}" in text
    assert "arrive_b=0" in text and "withdraw_b=0" in text


def test_an_output_is_measured_small_signal_and_every_other_pin_by_its_charge():
    lines = characterise.cap_control("js_ecrl_xor2", "tt")
    bench = benchnetlist.cap_netlist("js_ecrl_xor2", "tt")
    outputs = [line for line in lines if line.startswith('echo "cap pin=Y')]
    assert len(outputs) == 8 and sum(line.startswith("ac lin 1 1e+07 1e+07") for line in lines) == 8 * 3
    assert sum(line.startswith("tran ") for line in lines) == len(benchnetlist.cap_ramps("js_ecrl_xor2")) - 8
    # the three levels of Y over its small swing, then their mean by trapezoids
    assert "alterparam lo_y=0.05" in lines and "alterparam hi_y=0.1" in lines
    assert "let c = ($c0 / 2 + $c1 + $c2 / 2) / 2" in lines
    sources = [line for line in bench.splitlines() if line.endswith(") ac 1")]
    assert len(sources) == 2 and all(line.startswith("+ ") for line in sources)
    assert "Vy y_source 0 PWL(" in bench and "Vy_n y_n_source 0 PWL(" in bench


# data file

@pytest.mark.parametrize("order", [(2417.0, 3.6, 2417.0, 3.5), (3.5, 2417.0, 3.6, 2417.0)])
def test_output_capacitance_is_the_least_over_the_states(order):
    arcs, caps = parse(GOOD)
    caps = {**caps, **{("Y", state): {"ff": value} for state, value in zip(STATES.values(), order)}}
    data = figures("js_ecrl_xor2", "tt", SUB_TRANSITIONS, SUB_LOADS, arcs, caps, "x.spice")
    assert data["output_capacitance_ff"]["Y"] == 3.5


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_input_capacitance_spread_in_either_order(order):
    arcs, caps = parse(GOOD)
    caps = {**caps, ("A", STATES[1, 1]): {"ff": order[0]}, ("A", STATES[1, 0]): {"ff": order[1]}}
    data = figures("js_ecrl_xor2", "tt", SUB_TRANSITIONS, SUB_LOADS, arcs, caps, "x.spice")
    assert data["input_capacitance_ff"]["A"] == {"min": 1.0, "max": 3.0, "mean": 2.0}


def test_data_file_from_good_measurements():
    arcs, caps = parse(GOOD)
    data = figures("js_ecrl_xor2", "tt", SUB_TRANSITIONS, SUB_LOADS, arcs, caps, "x.spice")
    assert set(data) == KEYS
    assert json.loads(characterise.dump(data)) == data
    energy = data["energy"][1]
    assert energy["when"] == {"A": 0, "A_N": 1, "B": 1, "B_N": 0} and energy["output"] == "Y"
    assert energy["cycle_fj"][1][0] == pytest.approx(9.48403 - 7.55444)


# runs, with a stand-in for ngspice

FAKE_NGSPICE = """#!/bin/sh
if [ -n "$FAKE_NGSPICE_SLEEP" ]; then exec sleep "$FAKE_NGSPICE_SLEEP"; fi
if [ -n "$FAKE_MEASUREMENTS" ]; then cp "$FAKE_MEASUREMENTS" measurements.txt; fi
echo "Error: fake ngspice says no" >&2
exit "${FAKE_NGSPICE_STATUS:-0}"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """PATH with a shell script for ngspice that copies $FAKE_MEASUREMENTS and ends with $FAKE_NGSPICE_STATUS."""
    fake_ngspice_on_path(tmp_path, monkeypatch, FAKE_NGSPICE)
    return tmp_path


def run_with(tmp_path, monkeypatch, text, **environment):
    measurements = tmp_path / "given.txt"
    measurements.write_text(text)
    monkeypatch.setenv("FAKE_MEASUREMENTS", str(measurements))
    for key, value in environment.items():
        monkeypatch.setenv(key, value)
    out = tmp_path / "char"
    (out / "tt").mkdir(parents=True)
    (out / "tt" / "js_ecrl_xor2.json").write_text("{}\n")
    return out, lambda: characterise.characterise("js_ecrl_xor2", "tt", out, SUB_TRANSITIONS, SUB_LOADS,
                                                  extracted=CASES, config=CONFIG)


def test_good_run_writes_the_data_file(fake_ngspice, monkeypatch):
    out, run = run_with(fake_ngspice, monkeypatch, GOOD)
    summary = run()
    data = json.loads((out / "tt" / "js_ecrl_xor2.json").read_text())
    assert set(data) == KEYS and summary.points == 4
    folder = out / "tt" / "js_ecrl_xor2"
    assert {path.name for path in folder.iterdir()} >= {".spiceinit", "char.sp", "arcs.sp", "caps.sp",
                                                        "js_ecrl_xor2.spice", "measurements.txt", "ngspice.log"}
    assert [path.name for path in (out / "tt").iterdir() if path.name.startswith(".")] == []


@pytest.mark.parametrize("text", [GOOD[:len(GOOD) // 2], replace_line(GOOD, ARC, ARC + "enable_ns=nan")])
def test_bad_run_writes_no_data_file(fake_ngspice, monkeypatch, text):
    out, run = run_with(fake_ngspice, monkeypatch, text)
    with pytest.raises(CharacteriseError, match="js_ecrl_xor2 tt: .* failed"):
        run()
    assert not (out / "tt" / "js_ecrl_xor2.json").exists()


def test_failing_ngspice(fake_ngspice, monkeypatch):
    out, run = run_with(fake_ngspice, monkeypatch, GOOD, FAKE_NGSPICE_STATUS="1")
    with pytest.raises(CharacteriseError, match="js_ecrl_xor2 tt: ngspice ended with status 1: Error: fake"):
        run()
    assert not (out / "tt" / "js_ecrl_xor2.json").exists()


def test_ngspice_that_writes_nothing(fake_ngspice, monkeypatch):
    out, run = run_with(fake_ngspice, monkeypatch, GOOD)
    monkeypatch.delenv("FAKE_MEASUREMENTS")
    with pytest.raises(CharacteriseError, match="ngspice wrote no .*measurements.txt"):
        run()
    assert not (out / "tt" / "js_ecrl_xor2.json").exists()


def test_ngspice_timing_out(fake_ngspice, monkeypatch):
    monkeypatch.setattr(characterise, "TIMEOUT_BASE_S", 0.5)
    monkeypatch.setattr(characterise, "TIMEOUT_PER_POINT_S", 0)
    out, run = run_with(fake_ngspice, monkeypatch, GOOD, FAKE_NGSPICE_SLEEP="5")
    with pytest.raises(CharacteriseError, match="js_ecrl_xor2 tt: ngspice took more than 0.5 s"):
        run()
    assert not (out / "tt" / "js_ecrl_xor2.json").exists()


def test_ngspice_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    out, run = run_with(tmp_path, monkeypatch, GOOD)
    with pytest.raises(CharacteriseError, match="js_ecrl_xor2 tt: ngspice is not on the PATH"):
        run()
    assert not (out / "tt" / "js_ecrl_xor2.json").exists()


def test_command_goes_on_past_a_failing_cell(fake_ngspice, monkeypatch, capsys):
    out, _ = run_with(fake_ngspice, monkeypatch, GOOD)
    code = characterise.main(["--corner", "tt", "--out", str(out), "--workers", "4", "--transitions-ns", "0.3,2.5",
                              "--loads-ff", "0.5,5", "--extracted", str(CASES), "js_ecrl_xor2", "js_tap"])
    printed = capsys.readouterr()
    assert code == 1
    assert json.loads((out / "tt" / "js_ecrl_xor2.json").read_text())["cell"] == "js_ecrl_xor2"
    assert not (out / "tt" / "js_tap.json").exists()
    assert "1 of 2 runs done on 2 workers" in printed.out
    assert "characterise: js_tap tt: no netlist" in printed.err


@pytest.mark.parametrize("netlist", [None, "wrong_ports.spice"])
def test_bad_netlist_writes_no_data_file(tmp_path, netlist):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    if netlist:
        shutil.copy(CASES / netlist, extracted / "js_ecrl_xor2.spice")
    out = tmp_path / "char"
    (out / "tt").mkdir(parents=True)
    (out / "tt" / "js_ecrl_xor2.json").write_text("{}\n")
    with pytest.raises(CharacteriseError, match="js_ecrl_xor2 tt: (no netlist|the ports of)"):
        characterise.characterise("js_ecrl_xor2", "tt", out, SUB_TRANSITIONS, SUB_LOADS, extracted=extracted,
                                  config=CONFIG)
    assert not (out / "tt" / "js_ecrl_xor2.json").exists()


# one real run

def test_real_run_on_a_sub_grid(tmp_path, monkeypatch):
    """js_ecrl_xor2's devices at tt in ngspice with the kit's models, on 2 transitions by 2 loads."""
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    summary = characterise.characterise("js_ecrl_xor2", "tt", tmp_path, SUB_TRANSITIONS, SUB_LOADS,
                                        extracted=CASES, config=CONFIG)
    data = json.loads((tmp_path / "tt" / "js_ecrl_xor2.json").read_text())
    assert summary.points == 4
    assert set(data) == KEYS
    assert data["transition_ns"] == list(SUB_TRANSITIONS) and data["load_ff"] == list(SUB_LOADS)
    assert set(data["input_capacitance_ff"]) == {"A", "A_N", "B", "B_N", "VBN", "PC"}
    assert all(0 < value["min"] <= value["mean"] <= value["max"] for value in data["input_capacitance_ff"].values())
    assert set(data["output_capacitance_ff"]) == {"Y", "Y_N"}
    assert data["waveform"] == waveform()

    for key in ("enable", "disable", "energy", "pipeline_energy"):
        assert sorted(tuple(entry["when"][pin] for pin in ("A", "B")) for entry in data[key]) == sorted(STATES)
    for entry in data["enable"] + data["disable"]:
        for row in entry["delay_ns"]:
            assert len(row) == 2 and 0 < row[0] < row[1], f"{entry['output']} {entry['when']}: {row}"
    for entry in data["enable"]:
        assert all(value > 0 for row in entry["transition_ns"] for value in row)
    for entry in data["energy"] + data["pipeline_energy"]:
        for cycle, rise, fall in zip(entry["cycle_fj"], entry["rise_fj"], entry["fall_fj"]):
            assert all(math.isclose(c, r + f, rel_tol=1e-5) and c > 0 for c, r, f in zip(cycle, rise, fall))


# the pipeline energy at one point off the grid

POINT = "".join(f"energy i=0 j=0 {label} rise_fj=14.0 fall_fj=-10.0 true_v=1.2 false_v=0.0 rise_kept_fj=12.0 "
                f"fall_kept_fj=-10.0 true_kept_v=1.2 false_kept_v=0.0\n"
                for label in ("A=0 B=0", "A=0 B=1", "A=1 B=1", "A=1 B=0"))


def point_with(tmp_path, monkeypatch, text):
    measurements = tmp_path / "given.txt"
    measurements.write_text(text)
    monkeypatch.setenv("FAKE_MEASUREMENTS", str(measurements))
    return characterise.pipeline_energy_point("js_ecrl_xor2", "tt", 21.7662, 2.5, tmp_path / "point",
                                              extracted=CASES, config=CONFIG)


def test_pipeline_energy_at_a_point_is_the_mean_over_the_states(fake_ngspice, monkeypatch):
    text = POINT.replace("energy i=0 j=0 A=1 B=0 rise_fj=14.0", "energy i=0 j=0 A=1 B=0 rise_fj=18.0")
    assert point_with(fake_ngspice, monkeypatch, text) == pytest.approx(3.5)


@pytest.mark.parametrize("text, message", [
    (POINT.replace("energy i=0 j=0 A=1 B=0", "energy i=0 j=0 A=1 B=1"), "A=1 B=1 is measured twice"),
    ("".join(POINT.splitlines(True)[:3]), "no energy measurement of A=1 B=0"),
    (POINT.replace("rise_kept_fj=12.0", "rise_kept_fj=", 1), "a measurement failed or is garbled"),
    (POINT + "ngspice went on\n", "'ngspice went on' is no energy measurement"),
    (POINT.replace("true_kept_v=1.2", "true_kept_v=0.3", 1), "A=0 B=0: the true output Y_N is at 0.3 V"),
])
def test_a_bad_point_fails(fake_ngspice, monkeypatch, text, message):
    with pytest.raises(CharacteriseError, match=message):
        point_with(fake_ngspice, monkeypatch, text)


@pytest.mark.parametrize("text, message", [
    ("", "no energy measurement of A=0 B=0"),
    (POINT.replace("rise_fj=14.0", "rise_fj=x", 1), "a measurement failed or is garbled"),
    (POINT.replace("energy i=0 j=0", "energy i=0 j=", 1), "is no energy measurement"),
])
def test_a_missing_or_garbled_energy_measurement_fails(text, message):
    with pytest.raises(CharacteriseError, match=message):
        energy_point(text, "js_ecrl_xor2", "tt")


def test_the_energy_of_the_measurements():
    assert energy_point(POINT, "js_ecrl_xor2", "tt") == pytest.approx(3.0)
