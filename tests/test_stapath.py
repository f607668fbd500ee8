import pytest

from jouleslice import cells as cell_table
from jouleslice import stapath
from jouleslice.stapath import PathError, Slacks, parse

LOGIC_CELLS = tuple(cell_table.names("logic"))


def log(setup="16.2311", hold="2.4120", extra=""):
    return (f"Warning 1210: lib/jouleslice_tt_1p20V_27C.lib line 153, missing fall_transition.\n{extra}"
            f"worst setup {setup}\nworst hold {hold}\n")


def test_the_slacks_of_a_log():
    assert parse(log()) == Slacks(16.2311, 2.412)


@pytest.mark.parametrize("setup, hold, met", [("0.0000", "0.0000", True), ("-0.0001", "5.0", False),
                                              ("5.0", "-0.0001", False)])
def test_a_slack_just_below_zero_is_a_violation(setup, hold, met):
    assert parse(log(setup, hold)).met() is met


@pytest.mark.parametrize("text, message", [
    (log(extra="Warning 1140: lib/x.lib line 9, cell js_ecrl_xor2 not found.\n"), "complained: Warning 1140"),
    (log(extra="Error: two_stages.v line 3, syntax error\n"), "complained: Error"),
    (log(setup="INF"), "no path is timed"),
    (log(hold="1.0e+30"), "no path is timed"),
    (log(hold="x"), "not a number"),
    ("worst setup 1.0\n", "no worst hold slack"),
    ("", "no worst setup slack"),
    (log() + "worst hold 3.0\n", "printed twice"),
])
def test_a_bad_log_fails(text, message):
    with pytest.raises(PathError, match=message):
        parse(text)


def test_every_input_pair_of_the_second_stage_comes_from_a_first_stage():
    for cell in LOGIC_CELLS:
        text = stapath.verilog(cell)
        second = next(line for line in text.splitlines() if " second (" in line)
        for rail, rail_n in cell_table.entry(cell).input_pairs:
            first = f"first_{rail.lower()}"
            assert f".{rail}({first}_y)" in second and f".{rail_n}({first}_y_n)" in second
            assert f" {first} (" in text and f".PC(pc0)" in text
        assert ".PC(pc1)" in second


def test_the_second_clock_is_a_quarter_period_late():
    text = stapath.constraints(100e6)
    assert "-period 10 -waveform {0 5} [get_ports pc0]" in text
    assert "-period 10 -waveform {2.5 7.5} [get_ports pc1]" in text
    assert "set_clock_transition 2.9515" in text


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(PathError, match="no library"):
        stapath.time_path("js_ecrl_xor2", "tt", 13.56e6, tmp_path, {"tt": tmp_path / "none.lib"})


def test_missing_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PathError, match="not on the PATH"):
        stapath.time_path("js_ecrl_xor2", "tt", 13.56e6, tmp_path / "run")


# the pipe benches work at every point of the committed libraries' corners, VBN 0
@pytest.mark.parametrize("cell", LOGIC_CELLS)
@pytest.mark.parametrize("corner", sorted(stapath.LIBRARIES))
@pytest.mark.parametrize("frequency", [frequency for _, frequency in cell_table.frequencies()])
def test_two_stages_show_no_violation(cell, corner, frequency, tmp_path, monkeypatch):
    monkeypatch.chdir(stapath.Path(__file__).resolve().parents[1])
    slacks = stapath.time_path(cell, corner, frequency, tmp_path)
    assert slacks.met(), slacks
