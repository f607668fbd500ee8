"""Tests of the pipe benches: the committed decks, their input sequence, and the figures read from their logs."""

import itertools
import json
import re
import shutil
from pathlib import Path

import pytest

from conftest import apply_fault
from jouleslice import cells as cell_table
from jouleslice import pipe, pipecheck, pipedeck, pipefigures, pipetable
from jouleslice.sequence import de_bruijn

ROOT = Path(__file__).resolve().parents[1]
XOR_SLICES = [cell for cell in cell_table.names("logic") if cell_table.entry(cell).function == "A ^ B"]
PIPE_BENCHES = [f"pipe_{cell[3:]}" for cell in XOR_SLICES]
VDD = 1.2


# the committed decks

def test_every_deck_is_the_generator_output():
    written = pipedeck.decks(ROOT / pipedeck.CONFIG)
    assert sorted(written) == sorted([f"{bench}.sp" for bench in PIPE_BENCHES] + ["kit_xor2.sp"])
    for name, text in written.items():
        assert (ROOT / "benches" / name).read_text() == text, f"benches/{name} differs; run {pipedeck.COMMAND}"


def test_a_non_logic_cell_has_no_pipe_deck():
    with pytest.raises(pipedeck.PipeError, match="no logic slice"):
        pipedeck.pipe_deck("js_tap", "")


# the sequence

def test_the_closed_sequence_holds_each_ordered_transition_once():
    states = pipedeck.middle_states()
    assert len(states) == pipedeck.CYCLES == 17
    assert states[0] == states[-1]
    transitions = list(zip(states, states[1:]))
    assert sorted(transitions) == sorted(itertools.product(pipedeck.STATES, repeat=2))


def test_de_bruijn_of_another_order():
    sequence = de_bruijn(2, 3)
    words = {tuple((sequence + sequence)[start:start + 3]) for start in range(len(sequence))}
    assert len(sequence) == 8 and len(words) == 8


def pwl_level(expression, at):
    """The level of a pwl(time*{freq}, t0, v0, ...) at `at` cycles."""
    numbers = [float(word) for word in re.search(r"pwl\(time\*\{freq\}, (.*)\)\s*$", expression)[1].split(",")]
    points = list(zip(numbers[::2], numbers[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1:
            return v0 + (at - t0) / (t1 - t0) * (v1 - v0)
    raise AssertionError(f"{at} is outside the pwl")


def deck_sources(text):
    """{node: (phase, expression)} of the operand sources of a pipe deck."""
    found = {}
    for node, phase, expression in re.findall(r"(?m)^B(\w+) \1 0 V = v\(pc(\d)\)\*(pwl\(.*\))$", text):
        found[node] = (int(phase), expression)
    return found


def deck_slices(text):
    """{index: {port: node}} of the slices of a pipe deck, and the one cell they all are."""
    found, cells = {}, set()
    for index, nodes, cell in re.findall(r"(?m)^X(\d) (.*) (js_\w+)_wells$", text):
        found[int(index)] = dict(zip(cell_table.entry(cell).ports, nodes.split()))
        cells.add(cell)
    assert len(cells) == 1
    return found, cell_table.entry(cells.pop())


@pytest.mark.parametrize("bench", PIPE_BENCHES)
def test_the_middle_slice_sees_all_sixteen_transitions_from_the_deck(bench):
    """The middle slice's A comes from the first slice, whose operands are read from the deck's sources."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    sources, (slices, first) = deck_sources(text), deck_slices(text)
    assert sorted(slices) == [0, 1, 2, 3]

    def bit(node, index, cycle):
        """The level of a source at the crest of its own phase in the cycle of the slice it feeds."""
        phase, expression = sources[node]
        at = cycle + (index - 1) / pipedeck.PHASES + 0.5
        return pwl_level(expression, at)

    states = []
    for cycle in range(pipedeck.CYCLES):
        a0, b0 = bit(slices[0]["A"], 0, cycle), bit(slices[0]["B"], 0, cycle)
        assert a0 + bit(slices[0]["A_N"], 0, cycle) == pytest.approx(1)
        assert b0 + bit(slices[0]["B_N"], 0, cycle) == pytest.approx(1)
        a1 = first.value({"A": round(a0), "B": round(b0)})
        b1 = bit(slices[1]["B"], 1, cycle)
        assert b1 + bit(slices[1]["B_N"], 1, cycle) == pytest.approx(1)
        states.append((a1, round(b1)))
    assert slices[1]["A"] == "y0" and slices[1]["A_N"] == "y0_n"
    assert sorted(zip(states, states[1:])) == sorted(itertools.product(pipedeck.STATES, repeat=2))


@pytest.mark.parametrize("bench", PIPE_BENCHES)
def test_each_operand_comes_from_the_phase_before_its_slice(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    sources, (slices, _) = deck_sources(text), deck_slices(text)
    fed = 0
    for index, nodes in slices.items():
        assert nodes["PC"] == f"pc{index}"
        for port in ("A", "A_N", "B", "B_N"):
            if nodes[port] in sources:
                assert sources[nodes[port]][0] == (index - 1) % pipedeck.PHASES, (index, port)
                fed += 1
    assert fed == 10


@pytest.mark.parametrize("bench", PIPE_BENCHES)
def test_only_the_middle_slice_is_on_its_pc_source(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    on_pc1 = [line for line in text.splitlines() if re.match(r"X\d .* pc1 ", line)]
    assert on_pc1 == [line for line in text.splitlines() if line.startswith("X1 y0 ")]
    assert len(on_pc1) == 1 and text.count("VPC1 pc1 0 ") == 1


# figures from a log

def pipe_values(**changed):
    """The measured values of a clean pipe run: 1.2 V, every true rail at 1.1 V and every false rail at
    0.01 V at the crest, and 0.3 V and 0.02 V at the trough after it."""
    values = {"supply_v": VDD, "points_13m56": 6908, "points_100m": 6908}
    wanted = pipedeck.expected()
    for suffix, _ in cell_table.frequencies():
        for cycle in range(1, pipedeck.CYCLES):
            high, low = ("y", "yn") if wanted[cycle] else ("yn", "y")
            values.update({f"{high}_crest_{suffix}_{cycle:02d}": 1.1, f"{high}_hold_{suffix}_{cycle:02d}": 1.15,
                           f"{low}_crest_{suffix}_{cycle:02d}": 0.01, f"{low}_hold_{suffix}_{cycle:02d}": 0.012,
                           f"{high}_trough_{suffix}_{cycle:02d}": 0.3, f"{low}_trough_{suffix}_{cycle:02d}": 0.02})
        values[f"work_{suffix}"] = 32e-15
    for cycle in range(1, pipedeck.CYCLES):
        values[f"charge_13m56_{cycle:02d}"] = 12e-15
    values.update(changed)
    return values


def log_of(values):
    return "\n".join(f"{name:24} =  {value:.6e}" for name, value in values.items()) + "\n"


def rail(cycle, true):
    """The measured name of the true or false rail of a cycle at 13.56 MHz."""
    high = pipedeck.expected()[cycle]
    return "y" if high == true else "yn"


def test_a_clean_log_gives_every_figure():
    found = pipefigures.figures("pipe_ecrl_xor2", log_of(pipe_values()))
    assert found["errors_13m56"] == 0 and found["errors_100m"] == 0
    assert found["true_rail_pct_13m56"] == pytest.approx(100 * 1.1 / VDD)
    assert found["false_rail_pct_100m"] == pytest.approx(100 * 0.012 / VDD)
    assert found["energy_fj_13m56"] == pytest.approx(2.0)
    assert found["pc_load_ff"] == pytest.approx(10.0)
    assert found["leftover_pct_13m56"] == pytest.approx(25.0)


@pytest.mark.parametrize("order", [(0.35, 0.45), (0.45, 0.35)])
def test_the_leftover_is_the_greatest_trough_level_of_either_rail_in_either_order(order):
    changed = {f"{rail(6, False)}_trough_100m_06": order[0], f"{rail(12, True)}_trough_100m_12": order[1]}
    found = pipefigures.figures("pipe_ecrl_xor2", log_of(pipe_values(**changed)))
    assert found["leftover_pct_100m"] == pytest.approx(100 * 0.45 / VDD)
    assert found["leftover_pct_13m56"] == pytest.approx(25.0)


def test_a_true_rail_at_half_the_supply_is_an_error_and_just_above_is_not():
    at = f"{rail(5, True)}_crest_13m56_05"
    assert pipefigures.figures("pipe_ecrl_xor2", log_of(pipe_values(**{at: VDD / 2})))["errors_13m56"] == 1
    assert pipefigures.figures("pipe_ecrl_xor2", log_of(pipe_values(**{at: VDD / 2 + 1e-3})))["errors_13m56"] == 0


def test_a_false_rail_at_half_the_supply_is_an_error_and_just_below_is_not():
    at = f"{rail(9, False)}_crest_13m56_09"
    assert pipefigures.figures("pipe_ecrl_xor2", log_of(pipe_values(**{at: VDD / 2})))["errors_13m56"] == 1
    assert pipefigures.figures("pipe_ecrl_xor2", log_of(pipe_values(**{at: VDD / 2 - 1e-3})))["errors_13m56"] == 0


def test_swapped_rails_are_sixteen_errors():
    values = pipe_values()
    swapped = {re.sub(r"^(yn?)_", lambda match: {"y": "yn_", "yn": "y_"}[match[1]], name): value
               for name, value in values.items()}
    found = pipefigures.figures("pipe_ecrl_xor2", log_of(swapped))
    assert found["errors_13m56"] == 16 and found["errors_100m"] == 16


@pytest.mark.parametrize("order", [(0.95, 1.05), (1.05, 0.95)])
def test_the_true_rail_is_the_least_in_either_order(order):
    changed = {f"{rail(3, True)}_crest_13m56_03": order[0], f"{rail(11, True)}_crest_13m56_11": order[1]}
    found = pipefigures.figures("pipe_ecrl_xor2", log_of(pipe_values(**changed)))
    assert found["true_rail_pct_13m56"] == pytest.approx(100 * 0.95 / VDD)


@pytest.mark.parametrize("order", [(0.07, 0.11), (0.11, 0.07)])
def test_the_false_rail_is_the_greatest_hold_value_in_either_order(order):
    changed = {f"{rail(2, False)}_hold_100m_02": order[0], f"{rail(14, False)}_hold_100m_14": order[1]}
    found = pipefigures.figures("pipe_ecrl_xor2", log_of(pipe_values(**changed)))
    assert found["false_rail_pct_100m"] == pytest.approx(100 * 0.11 / VDD)
    assert found["false_rail_pct_13m56"] == pytest.approx(100 * 0.012 / VDD)


def test_the_true_rail_over_the_hold_is_not_taken_for_the_false_rail():
    changed = {f"{rail(4, True)}_hold_13m56_04": 1.3}
    found = pipefigures.figures("pipe_ecrl_xor2", log_of(pipe_values(**changed)))
    assert found["false_rail_pct_13m56"] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["supply_v", "y_crest_13m56_01", "yn_hold_100m_16", "y_trough_13m56_09", "work_100m",
                                  "charge_13m56_07"])
def test_a_missing_value_fails(name):
    values = pipe_values()
    del values[name]
    with pytest.raises(pipedeck.PipeError, match=f"no {name}"):
        pipefigures.figures("pipe_ecrl_xor2", log_of(values))


@pytest.mark.parametrize("line, message", [
    ("y_crest_13m56_01 = 1.1v", "not a number"),
    ("work_13m56 = nan", "not finite"),
    ("supply_v = 1.2", "printed twice"),
    ("meas tran yn_hold_13m56_03 max yn_probe from=1e-7 to=2e-7 failed!", "1 measurements failed"),
])
def test_a_garbled_line_fails(line, message):
    with pytest.raises(pipedeck.PipeError, match=message):
        pipefigures.figures("pipe_ecrl_xor2", log_of(pipe_values()) + line + "\n")


@pytest.mark.parametrize("bench, values", [("pipe_ecrl_xor2", pipe_values), ("kit_xor2", None)])
def test_a_transient_at_its_point_limit_fails_and_one_below_does_not(bench, values):
    make = values or kit_values
    assert pipefigures.figures(bench, log_of(make(points_100m=pipedeck.POINT_LIMIT - 1)))
    with pytest.raises(pipedeck.PipeError, match="100m transient stopped at its limit"):
        pipefigures.figures(bench, log_of(make(points_100m=pipedeck.POINT_LIMIT)))


def test_the_point_limit_is_reported_before_the_measures_that_it_left_failed():
    text = log_of(pipe_values(points_13m56=pipedeck.POINT_LIMIT)) + "meas tran work_13m56 integ pc1_power failed!\n"
    with pytest.raises(pipedeck.PipeError, match="13m56 transient stopped"):
        pipefigures.figures("pipe_ecrl_xor2", text)


@pytest.mark.parametrize("name", ["points_13m56", "points_100m"])
def test_a_missing_point_count_fails(name):
    values = pipe_values()
    del values[name]
    with pytest.raises(pipedeck.PipeError, match=f"no {name}"):
        pipefigures.figures("pipe_ecrl_xor2", log_of(values))


@pytest.mark.parametrize("volts", [0.3, 2.5])
def test_a_supply_out_of_range_fails(volts):
    with pytest.raises(pipedeck.PipeError, match="supply_v"):
        pipefigures.figures("pipe_ecrl_xor2", log_of(pipe_values(supply_v=volts)))


def test_an_unknown_bench_fails():
    with pytest.raises(pipedeck.PipeError, match="no pipe or kit bench"):
        pipefigures.figures("nokit_xor2", log_of(pipe_values()))


def kit_values(**changed):
    values = {"supply_v": VDD, "points_13m56": 6908, "points_100m": 6908, "work_13m56": 80e-15, "work_unaligned_13m56": 96e-15, "work_100m": 88e-15,
              "work_unaligned_100m": 104e-15}
    values.update({f"delay_{cycle:02d}": 100e-12 + cycle * 1e-12 for cycle, _ in pipedeck.kit_changes()})
    values.update(changed)
    return values


def test_the_kit_figures():
    found = pipefigures.figures("kit_xor2", log_of(kit_values()))
    cycles = [cycle for cycle, _ in pipedeck.kit_changes()]
    assert found["energy_fj_13m56"] == pytest.approx(5.0)
    assert found["glitch_fj_13m56"] == pytest.approx(1.0)
    assert found["energy_fj_100m"] == pytest.approx(5.5)
    assert found["delay_ps"] == pytest.approx(100 + sum(cycles) / len(cycles))


def test_the_kit_changes_are_the_eight_single_input_transitions():
    changes = pipedeck.kit_changes()
    assert len(changes) == 8
    states = pipedeck.middle_states()
    for cycle, source in changes:
        (a0, b0), (a1, b1) = states[cycle - 1], states[cycle]
        assert (a0 != a1) != (b0 != b1)
        assert source == ("kx0" if a0 != a1 else "kb1m")


@pytest.mark.parametrize("changed, message", [
    ({"delay_05": -1e-12}, "not positive"),
    ({"work_unaligned_100m": None}, "no work_unaligned_100m"),
    ({"delay_03": None}, "no delay_03"),
])
def test_a_bad_kit_log_fails(changed, message):
    values = kit_values()
    for name, value in changed.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    with pytest.raises(pipedeck.PipeError, match=message):
        pipefigures.figures("kit_xor2", log_of(values))


def test_the_post_command_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log_of(pipe_values()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pipe.main(["figures", "pipe_pfal_xor2"]) == 0
    printed = capsys.readouterr().out
    assert "errors_13m56 = 0\n" in printed and "pc_load_ff = 10\n" in printed


def test_the_post_command_fails_without_a_log(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pipe.main(["figures", "pipe_pfal_xor2"]) == 1
    assert pipe.main(["figures", "pipe_pfal_xor2", "--log", str(tmp_path / "run.log")]) == 1
    (tmp_path / "run.log").write_text(log_of(pipe_values()).replace("work_100m", "work_1OOm"))
    assert pipe.main(["figures", "pipe_pfal_xor2", "--log", str(tmp_path / "run.log")]) == 1
    assert "no work_100m" in capsys.readouterr().err


# our own runs

def test_our_own_deck_carries_the_point_and_the_netlists(tmp_path):
    for cell in ("js_ecrl_xor2",):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    text = pipecheck.own_deck((ROOT / "benches" / "pipe_ecrl_xor2.sp").read_text(), "ss", temp=-40, vbn=0.3,
                              netlists=tmp_path)
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".lib cornerDIO.lib dio_ss" in text
    assert ".temp -40" in text and ".param vdd=1.08 vbn=0.3\n.end" in text
    assert f".include {(tmp_path / 'js_ecrl_xor2.spice').resolve()}" in text


def test_our_own_deck_needs_every_netlist(tmp_path):
    with pytest.raises(pipedeck.PipeError, match="no extracted netlist"):
        pipecheck.own_deck((ROOT / "benches" / "kit_xor2.sp").read_text(), "tt", netlists=tmp_path)


# the second simulations

def pipe_waveform_text(energy_fj=2.0, true_volts=1.15, false_volts=0.02, steps=4000, swap_cycle=None):
    """Waveforms of the middle slice at 13.56 MHz: PC1 at 1.2 V drawing a constant current, and each output at
    a constant level by the expected data of its cycle (reversed in swap_cycle)."""
    frequency = dict(cell_table.frequencies())["13m56"]
    start, end = pipedeck.energy_window()
    current = -energy_fj * 1e-15 * pipedeck.JUDGED * frequency / (end - start) / VDD
    wanted = pipedeck.expected()
    lines = [" ".join(pipecheck.PIPE_WAVEFORMS)]
    for step in range(steps + 1):
        cycles = pipedeck.stop_cycles() * step / steps
        cycle = min(max(int(cycles - pipedeck.MIDDLE / pipedeck.PHASES), 0), pipedeck.CYCLES - 1)
        high = wanted[cycle] != (cycle == swap_cycle)
        y, y_n = (true_volts, false_volts) if high else (false_volts, true_volts)
        lines.append(f"{cycles / frequency:.9e} {VDD} {current:.9e} {y} {y_n}")
    return "\n".join(lines) + "\n"


def test_the_pipe_figures_of_a_known_waveform():
    frequency = dict(cell_table.frequencies())["13m56"]
    waves = pipecheck.read_waveforms(pipe_waveform_text(), pipecheck.PIPE_WAVEFORMS)
    found = pipecheck.pipe_waveform_figures(waves, frequency, VDD)
    assert found["errors"] == 0
    assert found["energy_fj"] == pytest.approx(2.0, rel=1e-6)
    assert found["true_rail_pct"] == pytest.approx(100 * 1.15 / VDD)
    assert found["false_rail_pct"] == pytest.approx(100 * 0.02 / VDD)
    assert found["leftover_pct"] == pytest.approx(100 * 1.15 / VDD)
    # a constant current over each rising half, half a period long
    current = 2.0e-15 * pipedeck.JUDGED * frequency / (pipedeck.energy_window()[1] - pipedeck.energy_window()[0]) / VDD
    assert found["pc_load_ff"] == pytest.approx(current / (2 * frequency) / VDD * 1e15, rel=1e-3)


def test_a_wrong_cycle_in_the_waveform_is_one_error():
    waves = pipecheck.read_waveforms(pipe_waveform_text(swap_cycle=7), pipecheck.PIPE_WAVEFORMS)
    assert pipecheck.pipe_waveform_figures(waves, dict(cell_table.frequencies())["13m56"], VDD)["errors"] == 1


def kit_waveform_text(steps=40000, delay_s=100e-12, power_w=(80e-9, 96e-9)):
    """The kit's middle cells at 13.56 MHz: constant power from each supply, and every input and output a
    step at the cycle's change, the output delay_s after its input."""
    frequency = dict(cell_table.frequencies())["13m56"]
    levels = pipedeck.kit_levels()
    a = pipedeck.operands().a[1]
    output = [x ^ y for x, y in zip(a, levels["kb1"])]
    lines = [" ".join(pipecheck.KIT_WAVEFORMS)]
    change = pipedeck.KIT_OFFSET / frequency
    for step in range(steps + 1):
        time = pipedeck.stop_cycles() / frequency * step / steps
        cycle = min(int((time - change) * frequency), pipedeck.CYCLES - 1) if time >= change else 0
        late = min(int((time - change - delay_s) * frequency), pipedeck.CYCLES - 1) if time >= change + delay_s else 0
        lines.append(f"{time:.12e} {VDD} {-power_w[0] / VDD:.9e} {VDD} {-power_w[1] / VDD:.9e} "
                     f"{VDD * a[cycle]} {VDD * levels['kb1'][cycle]} {VDD * output[late]}")
    return "\n".join(lines) + "\n"


def test_the_kit_figures_of_a_known_waveform():
    frequency = dict(cell_table.frequencies())["13m56"]
    waves = pipecheck.read_waveforms(kit_waveform_text(), pipecheck.KIT_WAVEFORMS)
    found = pipecheck.kit_waveform_figures(waves, frequency, VDD)
    assert found["energy_fj"] == pytest.approx(80e-9 / frequency * 1e15, rel=1e-6)
    assert found["glitch_fj"] == pytest.approx(16e-9 / frequency * 1e15, rel=1e-6)
    assert found["delay_ps"] == pytest.approx(100, abs=6)


def test_a_crossing_is_the_first_after_its_start_and_a_missing_one_fails():
    times, values = [0, 1, 2, 3, 4], [0, 1, 0, 1, 1]
    assert pipecheck.crossing(times, values, 0.5, 0) == pytest.approx(0.5)
    assert pipecheck.crossing(times, values, 0.5, 1.2) == pytest.approx(1.5)
    with pytest.raises(pipedeck.PipeError, match="nothing crosses"):
        pipecheck.crossing(times, values, 0.5, 3)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(pc1) i(vpc1) v(y1)\n0 1 2 3\n", "columns"),
    ("time v(pc1) i(vpc1) v(y1) v(y1_n)\n0 1 2 3 x\n", "not numbers"),
    ("time v(pc1) i(vpc1) v(y1) v(y1_n)\n0 1 2 3\n", "finite numbers"),
    ("time v(pc1) i(vpc1) v(y1) v(y1_n)\n1 1 2 3 4\n0 1 2 3 4\n", "does not rise"),
])
def test_a_garbled_waveform_file_fails(text, message):
    with pytest.raises(pipedeck.PipeError, match=message):
        pipecheck.read_waveforms(text, pipecheck.PIPE_WAVEFORMS)


def test_a_short_waveform_fails():
    lines = pipe_waveform_text().splitlines()
    waves = pipecheck.read_waveforms("\n".join(lines[:len(lines) // 2]), pipecheck.PIPE_WAVEFORMS)
    with pytest.raises(pipedeck.PipeError, match="outside the waveform"):
        pipecheck.pipe_waveform_figures(waves, 13.56e6, VDD)


def test_the_check_passes_inside_and_fails_just_outside_its_tolerances():
    second = {"errors": 0, "true_rail_pct": 99.0, "false_rail_pct": 1.0, "leftover_pct": 30.0, "energy_fj": 2.0,
              "pc_load_ff": 15.0}
    inside = {"errors": 0, "true_rail_pct": 99.0 - 1.99, "false_rail_pct": 1.0 + 1.99, "leftover_pct": 30.0 + 1.99,
              "energy_fj": 2.0 * 1.099, "pc_load_ff": 15.0 * 0.901}
    assert all(row[-1] for row in pipecheck.compare_check(inside, second, pipecheck.PIPE_TOLERANCES))
    for name, value in (("errors", 1), ("true_rail_pct", 96.99), ("false_rail_pct", 3.01), ("leftover_pct", 27.99),
                        ("energy_fj", 2.0 * 1.101), ("energy_fj", 2.0 * 0.899), ("pc_load_ff", 15.0 * 1.101)):
        rows = {row[0]: row[-1]
                for row in pipecheck.compare_check(inside | {name: value}, second, pipecheck.PIPE_TOLERANCES)}
        assert not rows[name] and sum(rows.values()) == len(rows) - 1


def test_the_kit_check_tolerances():
    second = {"energy_fj": 5.0, "glitch_fj": 1.0, "delay_ps": 100.0}
    assert all(row[-1] for row in pipecheck.compare_check({"energy_fj": 5.49, "glitch_fj": 0.81, "delay_ps": 109.9},
                                                     second, pipecheck.KIT_TOLERANCES))
    for name, value in (("energy_fj", 5.51), ("glitch_fj", 0.79), ("glitch_fj", 1.21), ("delay_ps", 89.9)):
        rows = {row[0]: row[-1]
                for row in pipecheck.compare_check(second | {name: value}, second, pipecheck.KIT_TOLERANCES)}
        assert not rows[name] and sum(rows.values()) == 2


def test_the_check_catches_a_factor_of_two():
    second = {"energy_fj": 2.0, "glitch_fj": 1.0, "delay_ps": 100.0}
    for name in second:
        for factor in (2.0, 0.5):
            rows = pipecheck.compare_check(second | {name: second[name] * factor}, second, pipecheck.KIT_TOLERANCES)
            assert not {row[0]: row[-1] for row in rows}[name]


def test_the_check_needs_every_figure():
    second = {"energy_fj": 2.0, "glitch_fj": 1.0, "delay_ps": 100.0}
    with pytest.raises(pipedeck.PipeError, match="no delay_ps from the bench"):
        pipecheck.compare_check({"energy_fj": 2.0, "glitch_fj": 1.0}, second, pipecheck.KIT_TOLERANCES)
    with pytest.raises(pipedeck.PipeError, match="no glitch_fj from the second simulation"):
        pipecheck.compare_check(second, {"energy_fj": 2.0, "delay_ps": 100.0}, pipecheck.KIT_TOLERANCES)



# the pipe's energy against the characteriser's pipeline bench

def test_the_characterised_energy_tolerance():
    assert pipecheck.LIBERTY_TOLERANCE.within(2.0 * 1.099, 2.0) and pipecheck.LIBERTY_TOLERANCE.within(2.0 * 0.901, 2.0)
    for value in (2.0 * 1.101, 2.0 * 0.899, 4.0, 1.0):
        assert not pipecheck.LIBERTY_TOLERANCE.within(value, 2.0)


def test_the_check_transitions_are_those_of_the_sinusoids():
    assert cell_table.transition_ns(13.56e6) == 21.7662 and cell_table.transition_ns(100e6) == 2.9515


def data_file(tmp_path, pins):
    (tmp_path / "tt").mkdir(exist_ok=True)
    data = {"cell": "js_ecrl_xor2", "corner": "tt", "process": "tt", "vdd": 1.2, "temp": 27,
            "input_capacitance_ff": pins}
    (tmp_path / "tt" / "js_ecrl_xor2.json").write_text(json.dumps(data))
    return tmp_path


@pytest.mark.parametrize("order", [(2.0, 3.0), (3.0, 2.0)])
def test_the_characterised_load_is_the_mean_of_the_first_pair(tmp_path, order):
    pins = {"A": {"mean": order[0]}, "A_N": {"mean": order[1]}, "B": {"mean": 9.0}, "B_N": {"mean": 9.0}}
    assert pipecheck.characterised_load(data_file(tmp_path, pins)) == 2.5


@pytest.mark.parametrize("pins, message", [
    ({"A": {"mean": 2.0}}, "gives no capacitance of the first input pair .*A_N"),
    ({"A": {"mean": 2.0}, "A_N": {"mean": "x"}}, "gives no capacitance of the first input pair"),
    ({"A": {"mean": 2.0}, "A_N": {"mean": 0.0}}, "gives a capacitance that is not positive"),
])
def test_a_bad_data_file_gives_no_load(tmp_path, pins, message):
    with pytest.raises(pipedeck.PipeError, match=message):
        pipecheck.characterised_load(data_file(tmp_path, pins))


def test_no_data_file_gives_no_load(tmp_path):
    with pytest.raises(pipedeck.PipeError, match="no data file"):
        pipecheck.characterised_load(tmp_path)


@pytest.mark.parametrize("text, message", [
    ('{"cell": "js_ecrl_xor2", "corner": ', "js_ecrl_xor2.json is not JSON"),
    ('{"cell": "js_ecrl_xor2", "corner": "tt", "process": "tt", "vdd": NaN}', r"NaN is not a number \(at vdd\)"),
])
def test_a_garbled_data_file_gives_no_load(tmp_path, text, message):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "js_ecrl_xor2.json").write_text(text)
    with pytest.raises(pipedeck.PipeError, match=message):
        pipecheck.characterised_load(tmp_path)


# the deliberate test bugs of the bench faults

@pytest.mark.parametrize("patch", ["r4_late_source", "r4_wait_source", "swapped_probes"])
def test_each_bench_fault_applies_to_the_committed_deck(tmp_path, patch):
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "pipe_ecrl_xor2.sp", tmp_path / "benches")
    apply_fault(tmp_path, patch)
    text = (tmp_path / "benches" / "pipe_ecrl_xor2.sp").read_text()
    if patch.startswith("r4_"):
        phase = {"r4_late_source": 1, "r4_wait_source": 2}[patch]
        assert deck_sources(text)["b1"][0] == phase and deck_sources(text)["b1_n"][0] == phase
    else:
        assert text.count("let y_probe = v(y1_n)") == 2 and text.count("let yn_probe = v(y1)\n") == 2


# the results table

def fake_run(tmp_path, post=True, name="tt_temp_27"):
    run = tmp_path / "run"
    figures = pipefigures.figures("pipe_ecrl_xor2", log_of(pipe_values()))
    kit = pipefigures.figures("kit_xor2", log_of(kit_values()))
    for bench, text in (("pipe_ecrl_xor2", "\n".join(f"{key} = {value:.6g}" for key, value in figures.items())),
                        ("kit_xor2", "\n".join(f"{key} = {value:.6g}" for key, value in kit.items()))):
        folder = run / "spec" / bench / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("")
        if post or bench == "kit_xor2":
            (folder / "post.log").write_text(text + "\n")
    return run


def test_the_results_table_marks_a_value_past_its_row():
    bounds = pipetable.limits(ROOT / pipetable.LIMITS)
    assert bounds["pipe_ecrl_xor2.errors_13m56"] == (None, 0)
    assert pipetable.cell_text(0, (None, 0)) == "0" and pipetable.cell_text(1, (None, 0)) == "**1**"
    assert pipetable.cell_text(89.9, (90, None)) == "**89.9**" and pipetable.cell_text(90.0, (90, None)) == "90"


def test_the_results_table_of_a_run(tmp_path):
    text = pipetable.results_table(fake_run(tmp_path), "abc1234", "2026-12-20", ROOT / pipetable.LIMITS)
    assert "commit abc1234, 2026-12-20" in text
    assert "   * - tt\n     - 27\n     - 0\n     - 0\n     - 91.7\n" in text
    assert "kit_xor2\n~~~~~~~~" in text


def test_a_point_without_figures_is_written_as_such(tmp_path):
    text = pipetable.results_table(fake_run(tmp_path, post=False), "abc1234", "2026-12-20", ROOT / pipetable.LIMITS)
    assert text.count("no figure") == 2 * len(pipetable.PIPE_COLUMNS) + 1


@pytest.mark.parametrize("name, message", [("tt_27", "is no point"), ("tt_temp_27_vbn_x", "is no point")])
def test_a_garbled_point_folder_fails(tmp_path, name, message):
    with pytest.raises(pipedeck.PipeError, match=message):
        pipetable.run_points(fake_run(tmp_path, name=name), "pipe_ecrl_xor2")


def test_a_point_without_a_run_log_fails(tmp_path):
    run = fake_run(tmp_path)
    (run / "spec" / "pipe_ecrl_xor2" / "tt_temp_27" / "run.log").unlink()
    with pytest.raises(pipedeck.PipeError, match="has no run.log"):
        pipetable.run_points(run, "pipe_ecrl_xor2")


def test_a_run_without_the_bench_fails(tmp_path):
    with pytest.raises(pipedeck.PipeError, match="has no folder spec/kit_xor2"):
        pipetable.run_points(tmp_path, "kit_xor2")


# the run folder of our own runs

def test_a_run_folder_holds_ngspice_to_one_thread(tmp_path):
    from jouleslice import spice
    folder = spice.run_folder(tmp_path / "run")
    lines = (folder / ".spiceinit").read_text().splitlines()
    assert lines[-1] == "set num_threads=1"
    assert any(line.startswith("osdi") for line in lines)


def test_the_error_lines_of_a_log():
    from jouleslice import spice
    log = "errors_13m56 = 0\nError: no such vector\n  ERROR, library file not found\nfatal error in ngspice\nerror_free\n"
    assert spice.error_lines(log) == ["Error: no such vector", "ERROR, library file not found", "fatal error in ngspice"]
    assert spice.error_lines("errors_100m = 3\n") == []


def test_a_run_whose_first_transient_stopped_quits():
    text = (ROOT / "benches" / "pipe_ecrl_xor2_iso.sp").read_text()
    first, second = (f"print points_{suffix}\n" for suffix, _ in cell_table.frequencies())
    assert f"{first}if points_13m56 >= {pipedeck.POINT_LIMIT}\nquit\nend\n" in text
    assert f"{second}if" not in text and text.count("\nquit\n") == 1
