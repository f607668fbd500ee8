from pathlib import Path

import pytest

from jouleslice.sizing import (CYCLES, Point, SizingError, check_latch_widths, point_deck, read_figures, size_pair,
                               sized_netlist, table)

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches" / "sizing_ecrl_xor2.sp").read_text()
PFAL_DECK = (ROOT / "benches" / "sizing_pfal_xor2.sp").read_text()

NETLIST = """.subckt cell A Y PC VSS
XMP1 Y A PC PC sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends
"""


def ngspice_log(true_rails, false_rails, line=None):
    measured = []
    for true, false in zip(true_rails, false_rails):
        measured.append(f"vtrue               =  {true:e}")
        measured.append(f"vfalse              =  {false:e} at=  1.0e-07")
    if line is None:
        line = (f"sizing: energy_fJ=0.686 true_min_V={min(true_rails):g} false_max_V={max(false_rails):g}"
                " vpc_V=1.2")
    return "\n".join(["No. of Data Rows : 10258", "epc1 = 5.4e-15"] + measured + [line]) + "\n"


def test_widths_become_parameters():
    text = sized_netlist(NETLIST)
    assert "XMP1 Y A PC PC sg13_lv_pmos w={wp} l=0.13u" in text
    assert "XMN1 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u" in text


def test_netlist_without_pmos():
    with pytest.raises(SizingError, match="no sg13_lv_pmos device"):
        sized_netlist(NETLIST.replace("XMP1 Y A PC PC sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1\n", ""))


def test_device_with_two_widths():
    with pytest.raises(SizingError, match="no single width"):
        sized_netlist(NETLIST.replace("w=0.30u", "w=0.30u w=0.5u"))


def test_point_deck():
    deck = point_deck(DECK, Point("ss", 100e6, 0.3, 0.15, 2.0, -40))
    assert ".lib cornerMOSlv.lib mos_ss\n" in deck
    assert ".temp -40\n" in deck
    assert ".param vpc=1.08 fpc=1e+08 wn=0.3u wp=0.15u cwire=2f\n" in deck
    assert ".include js_ecrl_xor2_sized.spice\n" in deck


def test_point_deck_takes_the_corner_temperature():
    assert ".temp 125\n" in point_deck(DECK, Point("ss", 13.56e6, 0.5, 0.3))


def test_deck_without_temperature_line():
    with pytest.raises(SizingError, match=r"0 lines like .*temp"):
        point_deck(DECK.replace(".temp 27\n", ""), Point("tt", 13.56e6, 0.5, 0.3))


def test_deck_with_two_corner_lines():
    deck = DECK.replace(".lib cornerMOSlv.lib mos_tt\n", ".lib cornerMOSlv.lib mos_tt\n.lib cornerMOSlv.lib mos_ss\n")
    with pytest.raises(SizingError, match="2 lines like"):
        point_deck(deck, Point("tt", 13.56e6, 0.5, 0.3))


def test_figures():
    true_rails = [1.2, 1.19, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2]
    false_rails = [1e-4, 2e-4, 1e-4, 1e-4, 1e-4, 1e-4, 1e-4, 1e-4, 3e-4]
    figures = read_figures(ngspice_log(true_rails, false_rails))
    assert figures == {"energy_fJ": 0.686, "true_min_V": 1.19, "false_max_V": 3e-4, "vpc_V": 1.2}


@pytest.mark.parametrize("true_rails, false_rails", [
    ([1.10, 1.20] + [1.2] * (CYCLES - 2), [0.02, 0.01] + [0.0] * (CYCLES - 2)),
    ([1.20, 1.10] + [1.2] * (CYCLES - 2), [0.01, 0.02] + [0.0] * (CYCLES - 2)),
])
def test_lowest_true_and_highest_false_rail_in_either_order(true_rails, false_rails):
    figures = read_figures(ngspice_log(true_rails, false_rails))
    assert figures["true_min_V"] == 1.10
    assert figures["false_max_V"] == 0.02


def test_deck_pick_that_disagrees():
    true_rails = [1.1] + [1.2] * (CYCLES - 1)
    line = "sizing: energy_fJ=0.686 true_min_V=1.2 false_max_V=0 vpc_V=1.2"
    with pytest.raises(SizingError, match="true_min_V is 1.2 on the 'sizing:' line but 1.1 over the cycles"):
        read_figures(ngspice_log(true_rails, [0.0] * CYCLES, line))


def test_missing_cycle():
    with pytest.raises(SizingError, match=f"8 measurements of vtrue .* not {CYCLES}"):
        read_figures(ngspice_log([1.2] * (CYCLES - 1), [0.0] * CYCLES))


def test_failed_measurement():
    log = ngspice_log([1.2] * CYCLES, [0.0] * CYCLES) + " meas tran vtrue find v(y1) at=7.78e-06 failed!\n"
    with pytest.raises(SizingError, match="ngspice: meas tran vtrue .* failed!"):
        read_figures(log)


def test_missing_sizing_line():
    log = ngspice_log([1.2] * CYCLES, [0.0] * CYCLES, line="")
    with pytest.raises(SizingError, match="0 'sizing:' lines"):
        read_figures(log)


def test_garbled_sizing_line():
    line = "sizing: energy_fJ=epc1 true_min_V=1.2 false_max_V=0 vpc_V=1.2"
    with pytest.raises(SizingError, match="energy_fJ is not a number: 'epc1'"):
        read_figures(ngspice_log([1.2] * CYCLES, [0.0] * CYCLES, line))


def test_sizing_line_without_supply():
    line = "sizing: energy_fJ=0.686 true_min_V=1.2 false_max_V=0"
    with pytest.raises(SizingError, match="lacks vpc_V"):
        read_figures(ngspice_log([1.2] * CYCLES, [0.0] * CYCLES, line))


def test_size_pairs():
    assert size_pair("0.3:0.15") == (0.3, 0.15)
    with pytest.raises(SizingError, match="NMOS:PMOS"):
        size_pair("0.3")


LATCH_NETLIST = NETLIST.replace(".ends", "XMN7 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1\n.ends")


def test_latch_devices_get_their_own_width():
    text = sized_netlist(LATCH_NETLIST, ["MN7"])
    assert "XMN7 Y A VSS VSS sg13_lv_nmos w={wl} l=0.13u" in text
    assert "XMN1 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u" in text
    assert "XMP1 Y A PC PC sg13_lv_pmos w={wp} l=0.13u" in text


def test_latch_device_not_in_the_netlist():
    with pytest.raises(SizingError, match="no latch device MN8"):
        sized_netlist(LATCH_NETLIST, ["MN7", "MN8"])


def test_latch_device_that_is_a_pmos():
    with pytest.raises(SizingError, match="latch device MP1 is not an sg13_lv_nmos"):
        sized_netlist(LATCH_NETLIST, ["MP1"])


def test_every_nmos_a_latch_device():
    with pytest.raises(SizingError, match="every sg13_lv_nmos is a latch device"):
        sized_netlist(LATCH_NETLIST, ["MN1", "MN7"])


def test_point_deck_with_latch_width():
    point = Point("tt", 13.56e6, 0.3, 0.3, latch_um=0.15)
    deck = point_deck(PFAL_DECK, point, "js_pfal_xor2_sized.spice")
    assert ".param vpc=1.2 fpc=1.356e+07 wn=0.3u wp=0.3u cwire=0f wl=0.15u\n" in deck
    assert ".include js_pfal_xor2_sized.spice\n" in deck
    assert point.name == "tt_27C_13.56MHz_wn0.3_wp0.3_wl0.15"


def test_point_without_latch_width_keeps_its_name():
    assert Point("ss", 100e6, 0.3, 0.15, 2.0).name == "ss_125C_100MHz_wn0.3_wp0.15_wire2fF"


def test_size_with_latch_width():
    assert size_pair("0.3:0.15:0.2") == (0.3, 0.15, 0.2)


@pytest.mark.parametrize("text", ["0.3:0.15:0.2:0.1", "0.3:0.15:x", "0.3::0.2"])
def test_garbled_size(text):
    with pytest.raises(SizingError, match="NMOS:PMOS or NMOS:PMOS:LATCH"):
        size_pair(text)


def test_latch_devices_without_latch_width():
    with pytest.raises(SizingError, match="latch devices MN7 MN8 are named, but the size 0.3:0.3 gives no latch"):
        check_latch_widths([(0.3, 0.3, 0.3), (0.3, 0.3)], ["MN7", "MN8"])


def test_latch_width_without_latch_devices():
    with pytest.raises(SizingError, match="the size 0.3:0.3:0.15 gives a latch width, but no latch device"):
        check_latch_widths([(0.3, 0.3), (0.3, 0.3, 0.15)], [])


def test_table_columns():
    figures = {"energy_fJ": 0.921, "true_min_V": 1.2, "false_max_V": 1.2e-4, "vpc_V": 1.2}
    plain = table([(Point("tt", 13.56e6, 0.3, 0.15), figures)]).splitlines()
    assert plain[1].split()[5:7] == ["NMOS", "(um)"]
    assert plain[3].split() == ["tt", "27", "13.56", "0.30", "0.15", "0", "0.921", "100.0", "0.01"]
    latch = table([(Point("tt", 13.56e6, 0.3, 0.3, latch_um=0.15), figures)]).splitlines()
    assert latch[1].split()[5:9] == ["Tree", "(um)", "Latch", "(um)"]
    assert latch[3].split() == ["tt", "27", "13.56", "0.30", "0.15", "0.30", "0", "0.921", "100.0", "0.01"]
