"""Tests of the array bench: the committed deck, its words, its judging times, and the figures read from its logs."""

import dataclasses
import re
from pathlib import Path

import pytest

from jouleslice import array as arrays
from jouleslice import arraybench
from jouleslice import pipecheck, pipedeck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "arraybench"
VDD = 1.2
STAGES = len(arrays.DEMO_STAGES)
WORDS = arraybench.draw_words()
# the small logs judge bit 0 of stage 0 in two words, true on Y in the first and on Y_N in the second
SMALL = {(0, 0, 1): 1, (0, 0, 2): 0}


def wrong_phase(stage=2):
    """array_demo with one inner stage on the phase before its own, as the wrong_phase fault has it."""
    stages = list(arrays.DEMO_STAGES)
    stages[stage] = dataclasses.replace(stages[stage], phase=(stages[stage].phase - 1) % arrays.PHASES)
    return arrays.datapath("array_demo", tuple(stages))


# the committed deck

def test_the_committed_deck_is_the_generator_output():
    assert (ROOT / arraybench.DECK).read_text() == arraybench.deck(config=ROOT / arraybench.CONFIG), \
        f"{arraybench.DECK} differs; run {arraybench.COMMAND}"


def deck_sources(text):
    """{node: (phase, expression)} of the input and operand sources of a deck."""
    return {node: (int(phase), expression)
            for node, phase, expression in re.findall(r"(?m)^B(\w+) \1 0 V = v\(pc(\d)\)\*(pwl\(.*\))$", text)}


def deck_ports(text):
    """{port of array_demo: node} from the deck's Xarray line."""
    nodes = re.search(r"(?m)^Xarray (.*) array_demo$", text)[1].split()
    return dict(zip((port.name for port in arrays.get("array_demo").ports), nodes, strict=True))


def pwl_points(expression):
    numbers = [float(word) for word in re.search(r"pwl\(time\*\{freq\}, (.*)\)$", expression)[1].split(",")]
    return list(zip(numbers[::2], numbers[1::2]))


def pwl_level(expression, at):
    points = pwl_points(expression)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1:
            return v0 + (at - t0) / (t1 - t0) * (v1 - v0)
    raise AssertionError(f"{at} is outside the pwl")


def test_every_operand_comes_from_the_phase_before_its_stage_and_the_input_word_from_pc3():
    text = (ROOT / arraybench.DECK).read_text()
    sources, ports = deck_sources(text), deck_ports(text)
    fed = {}
    for bit in range(arraybench.BITS):
        fed[f"A{bit}"] = fed[f"A{bit}_N"] = (-1, WORDS.inputs, bit)
        for stage in range(STAGES):
            fed[f"K{stage}_{bit}"] = fed[f"K{stage}_{bit}_N"] = (stage - 1, WORDS.operands[stage], bit)
    assert {ports[port] for port in fed} == set(sources)
    for port, (phase, words, bit) in fed.items():
        source_phase, expression = sources[ports[port]]
        assert source_phase == phase % 4, port
        assert source_phase == 3 or not port.startswith("A"), port
        # each change sits on a trough of the source's phase, counted from the stage's index
        changes = [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(pwl_points(expression), pwl_points(expression)[1:])
                   if v0 != v1]
        assert changes and all(abs(time - phase / 4 - round(time - phase / 4)) < 1e-4 for time in changes), port
        # the rail holds its word's bit at the crest of the source's phase, which the stage evaluates on
        for word in range(len(words)):
            level = words[word] >> bit & 1
            assert pwl_level(expression, pipedeck.crest(phase, word)) == (1 - level if port.endswith("_N") else level)


def test_the_stages_of_the_clean_description_are_on_their_index_phases():
    array = arrays.get("array_demo")
    assert [row.phase for row in array.rows] == [stage % 4 for stage in range(STAGES)]
    text = (ROOT / arraybench.DECK).read_text()
    wells = re.findall(r"(?m)^XR(\d)C\d_wells pc(\d) vbn 0 ", text)
    assert len(wells) == STAGES * arraybench.BITS
    assert all(int(phase) == int(stage) % 4 for stage, phase in wells)


def judging_lines(text):
    return [line for line in text.splitlines() if line.startswith("meas ")]


def test_the_judging_times_come_from_the_stage_index_and_not_from_the_description():
    clean, faulted = arraybench.deck(), arraybench.deck(wrong_phase(2))
    assert judging_lines(faulted) == judging_lines(clean)
    # the fault reaches the deck only through the wells of the moved stage
    moved = [line for line in faulted.splitlines() if line.startswith("XR2C")]
    assert moved and all(" pc1 vbn 0 " in line for line in moved)

    frequency = arraybench.FREQUENCY
    found = 0
    for line in judging_lines(clean)[1:]:
        name, what, at = re.fullmatch(r"meas tran (s(\d)_y\d(?:_n)?_(crest|wait)_(\d\d)) (?:find|max) v\(\S+\) (.*)",
                                      line).group(1, 3, 5)
        stage, word = int(name[1]), int(name[-2:])
        if what == "crest":
            assert float(at.removeprefix("at=")) * frequency == pytest.approx(word + stage / 4 + 0.5, abs=1e-5)
        else:
            start, end = (float(part.split("=")[1]) * frequency for part in at.split())
            assert (start + end) / 2 == pytest.approx(word + stage / 4, abs=1e-5)
            assert end - start == pytest.approx(0.25, abs=1e-5)
        found += 1
    assert found == STAGES * arraybench.BITS * arraybench.WORDS * 4
    # on PC1, where the fault puts stage 2, the crest comes a quarter of a period before the judged one
    assert pipedeck.crest(1, 3) == arraybench.crest(2, 3) - 0.25


def test_the_probes_are_inner_nets_and_the_last_stage_ports():
    text = (ROOT / arraybench.DECK).read_text()
    assert "meas tran s0_y1_n_crest_04 find v(xarray.s0_y1_n) at=" in text
    assert f"meas tran s6_y3_wait_{arraybench.WORDS:02d} max v(xarray.s6_y3) from=" in text
    assert "meas tran s7_y2_crest_01 find v(y2) at=" in text
    assert "xarray.s7_" not in text


def test_words_for_another_number_of_stages_fail():
    seven = arrays.datapath("array_demo", arrays.DEMO_STAGES[:-1])
    assert "Xarray " in arraybench.deck(seven)
    with pytest.raises(arraybench.ArrayBenchError, match="7 stages of 4 bits; the words are for 8"):
        arraybench.deck(seven, words=WORDS)


def test_the_transient_ends_after_the_last_judged_instant():
    text = (ROOT / arraybench.DECK).read_text()
    step, stop = (float(word) for word in re.search(r"(?m)^tran (\S+) (\S+) 0 \S+$", text).groups())
    assert step == pytest.approx(1 / arraybench.FREQUENCY / arraybench.STEPS, rel=1e-6)
    assert f"stop after {pipedeck.POINT_LIMIT}\n" in text
    times = [float(value) for value in re.findall(r"(?:at|to)=(\S+)", text)]
    assert max(times) <= stop


# the words

def test_the_words_cover_the_four_states_of_every_slice():
    assert len(WORDS.inputs) == arraybench.WORDS + 1
    assert len(WORDS.operands) == STAGES
    for stage in range(STAGES):
        for bit in range(arraybench.BITS):
            assert WORDS.states(stage, bit) == {(0, 0), (0, 1), (1, 0), (1, 1)}, (stage, bit)
    assert arraybench.draw_words() == WORDS


def test_the_checksum_at_stage_3_by_hand():
    word = 3
    assert (WORDS.inputs[word], *(WORDS.operands[stage][word] for stage in range(4))) == \
        (0b0000, 0b1100, 0b0110, 0b0101, 0b0011)
    # 0000 ^ 1100 = 1100, ^ 0110 = 1010, ^ 0101 = 1111, ^ 0011 = 1100
    wanted = arraybench.expected(WORDS)
    assert [wanted[(3, bit, word)] for bit in range(4)] == [0, 0, 1, 1]


def test_a_generator_that_cannot_cover_a_stage_fails():
    with pytest.raises(arraybench.ArrayBenchError, match="no input word"):
        arraybench.draw_words(judged=3)


# figures from small logs

def small(name):
    return arraybench.judge(arraybench.read_values((CASES / f"{name}.txt").read_text()), SMALL)


def test_a_clean_small_log():
    found = small("clean")
    assert found == pytest.approx({"errors": 0, "crest_errors": 0, "wait_errors": 0, "true_rail_pct": 100 * 1.1 / VDD,
                                   "false_rail_pct": 100 * 0.02 / VDD, "wait_pct": 100 * 0.35 / VDD})


@pytest.mark.parametrize("case, crest_errors, wait_errors", [
    ("true_at_half", 1, 0), ("true_above_half", 0, 0),
    ("false_below_half", 0, 0), ("false_at_half", 1, 0),
    ("wait_below_half", 0, 0), ("wait_at_half", 0, 1),
    ("both_wrong", 1, 1),
])
def test_each_limit_is_an_error_at_half_the_supply(case, crest_errors, wait_errors):
    found = small(case)
    assert (found["crest_errors"], found["wait_errors"]) == (crest_errors, wait_errors)
    assert found["errors"] == max(crest_errors, wait_errors)


@pytest.mark.parametrize("case", ["order_first", "order_second"])
def test_the_lowest_true_rail_and_the_highest_false_rail_and_wait_in_either_order(case):
    found = small(case)
    assert found["errors"] == 0
    assert found["true_rail_pct"] == pytest.approx(100 * 0.95 / VDD)
    assert found["false_rail_pct"] == pytest.approx(100 * 0.07 / VDD)
    assert found["wait_pct"] == pytest.approx(100 * 0.45 / VDD)


@pytest.mark.parametrize("case, message", [
    ("missing", "no s0_y0_n_wait_01"),
    ("failed", "1 measurements failed, the first: meas tran s0_y0_wait_02"),
    ("garbled", "s0_y0_n_crest_01 is not a number"),
    ("not_finite", "s0_y0_wait_01 is not finite"),
    ("stopped", "stopped at its limit"),
])
def test_a_bad_log_fails(case, message):
    with pytest.raises(pipedeck.PipeError, match=message):
        small(case)


def test_nothing_to_judge_fails():
    with pytest.raises(arraybench.ArrayBenchError, match="nothing to judge"):
        arraybench.judge(arraybench.read_values((CASES / "clean.txt").read_text()), {})


# figures from a whole log

def whole_log(swapped_stage=None, **changed):
    """A log of the whole bench: every true rail at 1.1 V and every false rail at 0.01 V at the crest, and
    every rail at 0.3 V at most in its wait; the rails of one stage reversed if asked."""
    values = {"points": 4162, "supply_v": VDD}
    for (stage, bit, word), level in arraybench.expected(WORDS).items():
        high = bool(level) != (stage == swapped_stage)
        values[arraybench.measure(stage, bit, False, "crest", word)] = 1.1 if high else 0.01
        values[arraybench.measure(stage, bit, True, "crest", word)] = 0.01 if high else 1.1
        for negated in (False, True):
            values[arraybench.measure(stage, bit, negated, "wait", word)] = 0.3
    values.update(changed)
    return "\n".join(f"{name:20} =  {value:.6e}" for name, value in values.items()) + "\n"


def test_a_clean_whole_log():
    found = arraybench.figures(whole_log())
    assert found["errors"] == 0 and found["wait_pct"] == pytest.approx(25.0)


def test_one_stage_with_reversed_rails_is_wrong_in_every_bit_and_word():
    found = arraybench.figures(whole_log(swapped_stage=5))
    assert found["errors"] == found["crest_errors"] == arraybench.BITS * arraybench.WORDS
    assert found["wait_errors"] == 0


def test_the_post_command_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(whole_log(**{"s7_y3_n_wait_04": 0.9}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert arraybench.main(["figures"]) == 0
    printed = capsys.readouterr().out
    assert "errors = 1\n" in printed and "wait_errors = 1\n" in printed and "wait_pct = 75\n" in printed


def test_the_post_command_fails_without_a_whole_log(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert arraybench.main(["figures"]) == 1
    assert arraybench.main(["figures", "--log", str(tmp_path / "run.log")]) == 1
    (tmp_path / "run.log").write_text(whole_log().replace("s4_y1_crest_03 ", "s4_y1_crest_3 "))
    assert arraybench.main(["figures", "--log", str(tmp_path / "run.log")]) == 1
    assert "no s4_y1_crest_03" in capsys.readouterr().err


# our own runs

def test_our_own_deck_carries_the_point_and_the_netlist(tmp_path):
    netlist = tmp_path / "array_demo.spice"
    netlist.write_text(".subckt array_demo\n.ends\n")
    text = arraybench.own_deck((ROOT / arraybench.DECK).read_text(), "ss", netlist, temp=-40)
    assert text.startswith("* array: array_demo")
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".lib cornerDIO.lib dio_ss" in text
    assert ".lib cornerRES.lib res_wcs" in text and ".temp -40\n" in text
    assert f".include {netlist.resolve()}\n" in text and text.endswith(".param vdd=1.08 vbn=0.0\n.end\n")


def test_our_own_deck_needs_its_netlist(tmp_path):
    with pytest.raises(arraybench.ArrayBenchError, match="no netlist"):
        arraybench.own_deck((ROOT / arraybench.DECK).read_text(), "tt", tmp_path / "array_demo.spice")


# the second simulation

def test_the_second_deck_runs_the_bench_circuit():
    bench = (ROOT / arraybench.DECK).read_text()
    second = arraybench.second_deck()
    assert second[:second.index(".control")] == bench[:bench.index(".control")]
    assert f"wrdata {pipecheck.WAVEFORMS} v(xarray.s0_y0) v(xarray.s0_y0_n)" in second
    assert second.count("meas tran") == 0 and len(arraybench.columns(STAGES)) == 1 + 2 * STAGES * arraybench.BITS


def clean_waves(wrong=None):
    """Waveforms of every rail: at the level of its checksum bit at each crest and at 0 V through each wait,
    with the Y rail of the (stage, bit, word) named in wrong held at the false level at its crest."""
    wanted = arraybench.expected(WORDS)
    times = sorted({at / arraybench.FREQUENCY for stage in range(STAGES) for word in WORDS.judged
                    for at in (*arraybench.wait(stage, word), arraybench.crest(stage, word))} | {0.0, 1e-5})
    waves = {"time": times}
    for stage in range(STAGES):
        for bit in range(arraybench.BITS):
            for negated in (False, True):
                levels = {}
                for word in WORDS.judged:
                    start, end = arraybench.wait(stage, word)
                    high = wanted[stage, bit, word] != negated
                    if (stage, bit, word) == wrong and not negated:
                        high = not high
                    levels[arraybench.crest(stage, word) / arraybench.FREQUENCY] = VDD if high else 0.0
                    levels[start / arraybench.FREQUENCY] = levels[end / arraybench.FREQUENCY] = 0.0
                waves[f"v({arraybench.probe(stage, bit, negated, STAGES)})"] = [levels.get(time, 0.0) for time in times]
    return waves


def test_the_waveforms_give_the_bench_figures():
    values = arraybench.waveform_values(clean_waves(), STAGES, WORDS, VDD)
    found = arraybench.judge(values, arraybench.expected(WORDS))
    assert found["errors"] == 0 and found["true_rail_pct"] == pytest.approx(100.0)
    assert found["wait_pct"] == pytest.approx(0.0)


def test_one_wrong_crest_in_the_waveforms_is_one_error():
    values = arraybench.waveform_values(clean_waves(wrong=(6, 1, 3)), STAGES, WORDS, VDD)
    found = arraybench.judge(values, arraybench.expected(WORDS))
    assert found["errors"] == found["crest_errors"] == 1 and found["wait_errors"] == 0


def test_a_missing_rail_in_the_waveforms_fails():
    waves = clean_waves()
    del waves["v(y3_n)"]
    with pytest.raises(KeyError):
        arraybench.waveform_values(waves, STAGES, WORDS, VDD)


@pytest.mark.parametrize("bench, second, within", [(2.0, 4.0, True), (2.0, 4.01, False), (4.01, 2.0, False)])
def test_the_check_tolerance_of_a_rail(bench, second, within):
    rows = pipecheck.compare_check({**dict.fromkeys(arraybench.TOLERANCES, 0), "wait_pct": bench},
                              {**dict.fromkeys(arraybench.TOLERANCES, 0), "wait_pct": second}, arraybench.TOLERANCES)
    assert dict((row[0], row[-1]) for row in rows)["wait_pct"] is within


def test_the_check_needs_every_figure():
    with pytest.raises(pipedeck.PipeError, match="no crest_errors from the second simulation"):
        pipecheck.compare_check(dict.fromkeys(arraybench.TOLERANCES, 0), {"errors": 0}, arraybench.TOLERANCES)
