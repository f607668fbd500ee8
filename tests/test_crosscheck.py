import argparse
import json
import math
from pathlib import Path

import pytest

from jouleslice import crosscheck, wells
from jouleslice.crosscheck import (AC_POINTS, DC_STEPS, DELAY_CELLS, DEVICE_CAPACITANCES, LEGAL_STATES, RISE_SHARE,
                                   PC_CELLS, SLICE_CELLS, SWEEP_STEPS, TOLERANCES, CrosscheckError, DcTable, Hand, PcLoad,
                                   SweepPoint, compare, compare_delays, compare_pc, cycle_energy, delay_report,
                                   delay_times, device_charge, equation_one, external_capacitances, fixture_copy,
                                   fixture_wells, hand_calculation, mean_capacitance, moving_nodes, net_capacitance,
                                   output_net, parse_delays, parse_pins, pin_check, pin_deck, pin_ramps, compare_pins, parse_log, parse_netlist, parse_sweep, pc_report,
                                   raised_cosine_loss, read_characterised, read_delays, read_fixture,
                                   read_pc_capacitance, run_simulation, slice_check, slice_deck, slope, spice_number,
                                   stored_energy, sweep_vectors, well_charge, well_resistance, wiring_charge)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crosscheck"
CASE_JSON = CASES / "js_ecrl_xor2.json"
CASE_NETLIST = CASES / "js_ecrl_xor2.spice"
CASE_CONFIG = CASES / "jouleslice.toml"
# the case netlist characterised at the delay point only (2.5 ns, 5 fF)
CASE_POINT = CASES / "point"
FIXTURE = """
Rwell1_pc PC well1_n 1794.6
Xwell1 well1_n VSS ddnwpsub ab=2.7232p pb=7.76u
"""

NETLIST = """* two devices of the slice
.subckt js_ecrl_xor2 A A_N B B_N Y Y_N PC VBN VSS
X4 PC Y_N Y PC sg13_lv_pmos w=0.15u
+ l=0.13u
X5 Y A n1 VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 Y VSS 1f
Cw1 PC Y 0.25f
Cw2 n1 VSS 0.2f
Cw3 Y n1 0.3f
Cw4 PC VSS 5e-16
.ends js_ecrl_xor2
"""

# op variables in aF; every one not named here is 0
DEVICE_VALUES = {
    "X4": {"css": 3, "csd": 1, "csg": 1.5, "csb": 0.5, "cdd": 2, "cds": 0.3, "cdb": 0.2, "cdg": 1,
           "cbb": 1, "cbd": 0.1, "cbs": 0.2, "cbg": 0.7, "cgdol": 0.4, "cgsol": 0.6, "cjd": 0.7, "cjs": 0.8},
    "X5": {"cdd": 2, "cds": 0.5, "cdg": 1, "cdb": 0.3, "css": 2.5, "csd": 0.4, "csg": 1.2, "csb": 0.2,
           "cgdol": 0.9, "cgsol": 1.1, "cjd": 1.3, "cjs": 1.7},
}


def device_capacitances():
    return {name: {key: values.get(key, 0) * 1e-18 for key in DEVICE_CAPACITANCES}
            for name, values in DEVICE_VALUES.items()}


# hand figures of a made-up point, with the characterised figures at exactly these values
HAND = Hand(rise={10.0: 8.6, 25.0: 8.2}, fall={10.0: -5.8, 25.0: -6.0}, cycle={10.0: 2.8, 25.0: 2.2}, slope=10.0,
            output_capacitance={(0, 0): 2.6, (0, 1): 3.3, (1, 1): 2.6, (1, 0): 3.2})


def characterised(**changes):
    figures = {"rise": dict(HAND.rise), "fall": dict(HAND.fall), "cycle": dict(HAND.cycle),
               "output_capacitance": 3.0}
    figures.update(changes)
    return figures


def row(rows, start):
    found = [item for item in rows if item.figure.startswith(start)]
    assert len(found) == 1, start
    return found[0]


# numbers and netlists

@pytest.mark.parametrize("text, value", [("1f", 1e-15), ("57f", 57e-15), ("0.1005p", 0.1005e-12),
                                         ("1.3541e-16", 1.3541e-16), ("2meg", 2e6), ("0.3u", 0.3e-6)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_garbled_spice_number():
    with pytest.raises(CrosscheckError, match="not a number"):
        spice_number("1..2f")


def test_netlist():
    netlist = parse_netlist(NETLIST)
    assert [device.name for device in netlist.devices] == ["X4", "X5"]
    assert netlist.devices[0].terminals() == {"d": "PC", "g": "Y_N", "s": "Y", "b": "PC"}
    assert netlist.capacitors[4] == ("PC", "VSS", pytest.approx(5e-16))


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("js_ecrl_xor2 A A_N", "js_pfal_xor2 A A_N"), "no .subckt js_ecrl_xor2"),
    (NETLIST.replace(" VBN VSS", " VSS"), "the ports of js_ecrl_xor2"),
    (NETLIST.replace("Cw4 PC VSS 5e-16", "R0 PC VSS 10"), "does not model: R0"),
    (NETLIST.replace("Cw4 PC VSS 5e-16", "Cw4 PC VSS"), "capacitor without a value"),
    (NETLIST.replace("Y A n1 VSS sg13_lv_nmos", "Y A n1 sg13_lv_nmos"), "not a four-terminal"),
    (NETLIST.replace("sg13_lv_nmos", "sg13_hv_nmos"), "not a four-terminal"),
    (NETLIST + NETLIST, "more than one .subckt"),
])
def test_bad_netlist(text, message):
    with pytest.raises(CrosscheckError, match=message):
        parse_netlist(text)


# the fixture

def test_fixture_of_the_case_configuration():
    assert read_fixture(CASE_CONFIG).split() == ["Rwell1_pc", "PC", "well1_n", "2000", "Xwell1", "well1_n", "VSS",
                                                 "ddnwpsub", "ab=2.7p", "pb=7.8u"]


def config(tmp_path, text):
    path = tmp_path / "jouleslice.toml"
    path.write_text(text)
    return path


def test_fixture_of_the_library(tmp_path):
    path = config(tmp_path, '[library]\ncells = ["js_ecrl_xor2"]\nfixture = "Rw PC w 10"\n')
    assert read_fixture(path) == "Rw PC w 10"


def test_no_fixture(tmp_path):
    assert read_fixture(config(tmp_path, '[[cell]]\nname = "js_ecrl_xor2"\n')) == ""


@pytest.mark.parametrize("text, message", [('[[cell]]\nname = "js_pfal_xor2"\n', "does not list js_ecrl_xor2"),
                                           ("[library\n", "cannot read")])
def test_bad_configuration(tmp_path, text, message):
    with pytest.raises(CrosscheckError, match=message):
        read_fixture(config(tmp_path, text))


def test_missing_configuration(tmp_path):
    with pytest.raises(CrosscheckError, match="no configuration"):
        read_fixture(tmp_path / "jouleslice.toml")


def test_well_resistance():
    assert well_resistance(FIXTURE) == pytest.approx(1794.6)
    assert well_resistance("Rw well pc 2k\nXw well VSS ddnwpsub ab=1p pb=4u\n") == pytest.approx(2000)


@pytest.mark.parametrize("fixture, message", [
    ("Xwell1 well1_n VSS ddnwpsub ab=1p\n", "0 resistors on PC"),
    (FIXTURE + "Rwell2_pc PC well1_n 1000\n", "2 resistors on PC"),
    (FIXTURE + "Lwell PC well1_n 1n\n", "does not model: Lwell"),
    (FIXTURE + "Xwell2 ab=1p\n", "without nodes and subcircuit"),
])
def test_bad_fixture(fixture, message):
    with pytest.raises(CrosscheckError, match=message):
        well_resistance(fixture)


def test_fixture_copy():
    assert fixture_copy(FIXTURE) == ["Rwell1_pc_copy well_pc well1_n_copy 1794.6",
                                     "Xwell1_copy well1_n_copy VSS ddnwpsub ab=2.7232p pb=7.76u"]


# capacitance sums

def test_output_net_capacitance():
    netlist = parse_netlist(NETLIST)
    wiring, devices = net_capacitance(netlist, device_capacitances(), {"Y", "n1"}, {"Y", "n1", "PC"})
    # Y-VSS and n1-VSS; PC-Y and Y-n1 move together
    assert wiring == pytest.approx(1.2e-15)
    # X4: css - csd - csb, and cgsol to the fixed gate; X5: cdd - cds + css - csd, and all four extrinsic parts
    assert devices == pytest.approx((3 - 1 - 0.5 + 0.6 + 2 - 0.5 + 2.5 - 0.4 + 0.9 + 1.1 + 1.3 + 1.7) * 1e-18)


def test_power_clock_capacitance():
    netlist = parse_netlist(NETLIST)
    wiring, devices = net_capacitance(netlist, device_capacitances(), {"PC"}, {"Y", "n1", "PC"})
    assert wiring == pytest.approx(0.5e-15)
    # X4 drain and bulk on PC: cdd - cds - cdb + cbb - cbd - cbs, and cgdol to the fixed gate
    assert devices == pytest.approx((2 - 0.3 - 0.2 + 1 - 0.1 - 0.2 + 0.4) * 1e-18)


@pytest.mark.parametrize("n1, follows", [(0.6 - 0.023, True), (0.6 + 0.023, True), (0.6 - 0.025, False),
                                         (0.6 + 0.025, False)])
def test_nodes_that_follow_the_output(n1, follows):
    netlist = parse_netlist(NETLIST)
    voltages = {"Y": 0.6, "n1": n1, "PC": 0.6, "Y_N": 0.0, "A": 1.2, "VSS": 0.0}
    assert output_net(netlist, voltages, 1.2) == ({"Y", "n1"} if follows else {"Y"})


# the RC circuit and equation 1

def linear_table(resistance, supply):
    step = supply / DC_STEPS
    currents = [[(i - j) * step / resistance for j in range(DC_STEPS + 1)] for i in range(DC_STEPS + 1)]
    return DcTable(step, currents, currents)


def test_equation_one():
    # 2 RC/t_r C V^2 with 10 kohm, 10 fF, 1.2 V and 10 ns
    assert equation_one(10e3, 10e-15, 1.2, 10e-9) == pytest.approx(2 * 1e-10 / 1e-8 * 1e-14 * 1.44)


def test_rc_circuit_with_a_fixed_resistance_gives_equation_one():
    """With one R and T >> RC the cycle loses equation 1 times pi^2/8, the raised cosine's share."""
    resistance, capacitance, supply, transition = 10e3, 10e-15, 1.2, 10.0
    rise, fall = cycle_energy(linear_table(resistance, supply), capacitance, 0.0, supply, transition)
    edge = transition / crosscheck.EDGE_SHARE * 1e-9
    expected = equation_one(resistance, capacitance, supply, edge) * math.pi ** 2 / 8
    assert rise + fall == pytest.approx(expected, rel=0.02)
    assert rise == pytest.approx(capacitance * supply ** 2 / 2 + expected / 2, rel=0.002)
    assert fall == pytest.approx(-capacitance * supply ** 2 / 2 + expected / 2, rel=0.002)


def test_power_clock_capacitance_is_charged_and_returned():
    table = linear_table(10e3, 1.2)
    rise, fall = cycle_energy(table, 10e-15, 0.0, 1.2, 10.0)
    rise_pc, fall_pc = cycle_energy(table, 10e-15, 1e-15, 1.2, 10.0)
    assert rise_pc - rise == pytest.approx(0.72e-15)
    assert fall_pc - fall == pytest.approx(-0.72e-15)


def test_raised_cosine_loss():
    # one edge loses pi^2/8 R C^2 V^2 / t
    assert raised_cosine_loss(2e3, 8e-15, 1.2, 20e-9) == pytest.approx(math.pi ** 2 / 8 * 2e3 * 64e-30 * 1.44 / 20e-9)


def test_stored_energy():
    # a fixed 10 fF to 1.2 V, and one that falls linearly from 10 fF to 6 fF
    assert stored_energy([(1.2, 10e-15), (0.0, 10e-15), (0.6, 10e-15)]) == pytest.approx(7.2e-15)
    points = [(v / 10, (10 - 4 * v / 12) * 1e-15) for v in range(13)]
    assert stored_energy(points) == pytest.approx((10 * 1.44 / 2 - 4 / 1.2 * 1.728 / 3) * 1e-15, rel=1e-3)


def test_slope():
    assert slope({10.0: 2.8, 25.0: 2.2}) == pytest.approx(0.6 / (0.1 - 0.04))
    assert slope({25.0: 2.2, 10.0: 2.8}) == pytest.approx(10.0)


def test_mean_capacitance():
    points = [(0.0, 4e-15), (0.6, 3e-15), (1.2, 2e-15)]
    assert mean_capacitance(points, 1.2) == pytest.approx(3e-15)
    assert mean_capacitance(list(reversed(points)), 1.2) == pytest.approx(3e-15)


def test_capacitance_not_over_the_whole_swing():
    with pytest.raises(CrosscheckError, match="not given from 0 V to the supply"):
        mean_capacitance([(0.0, 4e-15), (0.6, 3e-15)], 1.2)


# ngspice output

def dc_text(supply=1.2):
    step = supply / DC_STEPS
    lines = [" v-sweep v(pc) v(y) i(vy) i(vpc)"]
    for i in range(DC_STEPS + 1):
        for j in range(DC_STEPS + 1):
            lines.append(f" {j * step:e} {i * step:e} {j * step:e} {(i - j) * 1e-6:e} {-(i - j) * 2e-6:e}")
    return "\n".join(lines) + "\n"


def test_dc_table():
    table = DcTable.parse(dc_text(), 1.2)
    step = 1.2 / DC_STEPS
    assert table.output(5 * step, 2 * step) == pytest.approx(3e-6)
    assert table.drawn(5.5 * step, 2 * step) == pytest.approx(7e-6)
    assert table.resistance(1.2) == pytest.approx(step / 1e-6)


def test_dc_table_garbled():
    lines = dc_text().splitlines()
    lines[100] = " 0.1 0.0 x 1e-6 2e-6"
    with pytest.raises(CrosscheckError, match="garbled line of the DC table"):
        DcTable.parse("\n".join(lines), 1.2)


def test_dc_table_short():
    with pytest.raises(CrosscheckError, match="rows, not"):
        DcTable.parse("\n".join(dc_text().splitlines()[:-1]), 1.2)


def test_dc_table_out_of_order():
    lines = dc_text().splitlines()
    lines[1], lines[2] = lines[2], lines[1]
    with pytest.raises(CrosscheckError, match="out of order"):
        DcTable.parse("\n".join(lines), 1.2)


def test_open_charging_path():
    with pytest.raises(CrosscheckError, match="charging path is open"):
        linear_table(-10e3, 1.2).resistance(1.2)


def ngspice_log(drop=None, points=AC_POINTS, well_points=0):
    lines = ["y = 6.000000e-01", "pc = 6.000000e-01", "y_n = 5.7e-08", "x1.n1 = 5.999979e-01", "a = 1.2",
             "a_n = 0", "b = 0", "b_n = 1.2", "vbn = 0", "vss = 0.000000e+00"]
    for name, values in device_capacitances().items():
        model = "sg13_lv_pmos" if name == "X4" else "sg13_lv_nmos"
        lines += [f"@n.x1.{name.lower()}.n{model}[{key}] = {value:e}" for key, value in values.items()]
    for state in LEGAL_STATES:
        lines += [f"crosscheck: cout A={state[0]} B={state[1]} v={1.2 * k / (AC_POINTS - 1):g} c=3e-15"
                  for k in range(points)]
    lines += [f"crosscheck: well v={1.2 * k / (AC_POINTS - 1):g} c=8e-15" for k in range(well_points)]
    return "\n".join(line for line in lines if drop is None or not line.startswith(drop)) + "\n"


def test_log():
    voltages, capacitances, output, well = parse_log(ngspice_log(well_points=AC_POINTS), parse_netlist(NETLIST), 1.2,
                                                     fixture=True)
    assert voltages["n1"] == pytest.approx(0.5999979) and voltages["VSS"] == 0.0
    assert capacitances["X5"]["cjs"] == pytest.approx(1.7e-18)
    assert sorted(output) == sorted(LEGAL_STATES) and len(output[(1, 0)]) == AC_POINTS
    assert len(well) == AC_POINTS and well[-1] == (1.2, 8e-15)


@pytest.mark.parametrize("well_points, fixture", [(AC_POINTS - 1, True), (0, True), (1, False)])
def test_log_with_the_wrong_fixture_points(well_points, fixture):
    with pytest.raises(CrosscheckError, match=f"{well_points} capacitances of the fixture"):
        parse_log(ngspice_log(well_points=well_points), parse_netlist(NETLIST), 1.2, fixture)


@pytest.mark.parametrize("drop, message", [("x1.n1", "no operating point of node n1"),
                                           ("@n.x1.x5.nsg13_lv_nmos[cjd]", "no cjd of X5")])
def test_log_without_a_value(drop, message):
    with pytest.raises(CrosscheckError, match=message):
        parse_log(ngspice_log(drop), parse_netlist(NETLIST), 1.2)


def test_log_short_of_capacitance_points():
    with pytest.raises(CrosscheckError, match=f"{AC_POINTS - 1} capacitances of Y"):
        parse_log(ngspice_log(points=AC_POINTS - 1), parse_netlist(NETLIST), 1.2)


def test_log_with_a_garbled_capacitance_line():
    log = ngspice_log().replace("c=3e-15", "c=", 1)
    with pytest.raises(CrosscheckError, match="garbled capacitance line"):
        parse_log(log, parse_netlist(NETLIST), 1.2)


# the characterisation data file

def write_case(tmp_path, change=None, text=None):
    path = tmp_path / "js_ecrl_xor2.json"
    if text is None:
        data = json.loads(CASE_JSON.read_text())
        if change:
            change(data)
        text = json.dumps(data)
    path.write_text(text)
    return path


def entry(data):
    return next(item for item in data["energy"] if item["when"] == {"A": 1, "A_N": 0, "B": 0, "B_N": 1})


def test_case_file():
    figures = read_characterised(CASE_JSON, "tt")
    # the 5 fF column of A=1 B=0
    assert figures["rise"] == {10.0: 13.63, 25.0: 13.17}
    assert figures["fall"] == {10.0: -10.6, 25.0: -10.81}
    assert figures["cycle"] == {10.0: 3.03, 25.0: 2.36}
    assert figures["output_capacitance"] == 3.2


def set_in(data, keys, value):
    for key in keys[:-1]:
        data = data[key]
    data[keys[-1]] = value


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("energy"), "no energy"),
    (lambda data: data.pop("vdd"), "vdd is not a number"),
    (lambda data: set_in(data, ["vdd"], 1.08), "vdd is 1.08"),
    (lambda data: set_in(data, ["cell"], "js_pfal_xor2"), "the cell is js_pfal_xor2"),
    (lambda data: set_in(data, ["corner"], "ss"), "the corner is ss"),
    (lambda data: set_in(data, ["transition_ns"], [5.0, 25.0]), "holds 10 ns 0 times"),
    (lambda data: set_in(data, ["load_ff"], [2.0, 10.0]), "holds 5 fF 0 times"),
    (lambda data: set_in(data, ["load_ff"], [5.0, 5.0]), "holds 5 fF 2 times"),
    (lambda data: set_in(data, ["transition_ns"], ["10", 25.0]), "a transition_ns is not a number"),
    (lambda data: data["energy"].remove(entry(data)), "0 energy entry for A=1 B=0s"),
    (lambda data: data["energy"].append(entry(data)), "2 energy entry for A=1 B=0s"),
    (lambda data: set_in(entry(data), ["output"], "Y_N"), "has output 'Y_N'"),
    (lambda data: entry(data).pop("fall_fj"), "no fall_fj"),
    (lambda data: set_in(entry(data), ["rise_fj"], [[5.3, 8.3]]), "rise_fj .* is not 2 by 2"),
    (lambda data: set_in(entry(data)["cycle_fj"], [0], [1.785]), "cycle_fj .* is not 2 by 2"),
    (lambda data: set_in(entry(data)["rise_fj"], [1, 1], None), "rise_fj at 25 ns and 5 fF is not a number"),
    (lambda data: set_in(entry(data)["rise_fj"], [1, 1], True), "rise_fj at 25 ns and 5 fF is not a number"),
    (lambda data: set_in(entry(data)["cycle_fj"], [0, 1], 2.9), "at 10 ns the cycle energy 2.9 fJ is not"),
    (lambda data: set_in(entry(data), ["rise_fj"], [[5.3, 8.3], "13.17"]), "rise_fj .* is not 2 by 2"),
    (lambda data: data["output_capacitance_ff"].pop("Y"), "no output_capacitance_ff of Y"),
    (lambda data: set_in(data, ["output_capacitance_ff", "Y"], "3.2"), "output_capacitance_ff of Y is not a number"),
])
def test_bad_data_file(tmp_path, change, message):
    with pytest.raises(CrosscheckError, match=message):
        read_characterised(write_case(tmp_path, change), "tt")


@pytest.mark.parametrize("text, message", [
    (CASE_JSON.read_text()[:-40], "is not JSON"),
    ("", "is not JSON"),
    ('{"energy": NaN', "is not JSON"),
    ("[1, 2]", "holds no object"),
    (CASE_JSON.read_text().replace('"vdd": 1.2', '"vdd": NaN'), "vdd is not a number"),
])
def test_garbled_data_file(tmp_path, text, message):
    with pytest.raises(CrosscheckError, match=message):
        read_characterised(write_case(tmp_path, text=text), "tt")


def test_missing_data_file(tmp_path):
    with pytest.raises(CrosscheckError, match="no characterisation data file"):
        read_characterised(tmp_path / "js_ecrl_xor2.json", "tt")


# comparison

def test_equal_figures_pass():
    assert all(item.passed for item in compare(HAND, characterised()))


ENERGY_ROWS = [(key, label, transition) for key, label in (("rise", "rising half"), ("fall", "falling half"),
                                                           ("cycle", "cycle"))
               for transition in (10.0, 25.0)]


@pytest.mark.parametrize("key, label, transition", ENERGY_ROWS)
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("past, passed", [(0.005, False), (-0.005, True)])
def test_energy_just_past_its_tolerance(key, label, transition, side, past, passed):
    figures = characterised()
    figures[key][transition] = getattr(HAND, key)[transition] * (1 + side * (TOLERANCES[key] + past))
    assert row(compare(HAND, figures), f"energy, {label}, {transition:g} ns").passed is passed


@pytest.mark.parametrize("ratio, passed", [(1 + TOLERANCES["slope"] + 0.005, False),
                                           (1 + TOLERANCES["slope"] - 0.005, True),
                                           (1 - TOLERANCES["slope"] - 0.005, False),
                                           (1 - TOLERANCES["slope"] + 0.005, True)])
def test_slope_just_past_its_tolerance(ratio, passed):
    cycle = {25.0: 2.2, 10.0: 2.2 + HAND.slope * ratio * (1 / 10 - 1 / 25)}
    assert row(compare(HAND, characterised(cycle=cycle)), "slope").passed is passed


@pytest.mark.parametrize("states", [HAND.output_capacitance, dict(reversed(HAND.output_capacitance.items()))])
@pytest.mark.parametrize("value, passed", [(2.6 * (1 - TOLERANCES["output_capacitance"]) * 0.995, False),
                                           (2.6 * (1 - TOLERANCES["output_capacitance"]) * 1.005, True),
                                           (3.3 * (1 + TOLERANCES["output_capacitance"]) * 1.005, False),
                                           (3.3 * (1 + TOLERANCES["output_capacitance"]) * 0.995, True)])
def test_output_capacitance_just_past_its_tolerance(states, value, passed):
    hand = Hand(HAND.rise, HAND.fall, HAND.cycle, HAND.slope, states)
    assert row(compare(hand, characterised(output_capacitance=value)), "output capacitance").passed is passed


def test_swapped_edges_fail():
    figures = characterised(rise=dict(HAND.fall), fall=dict(HAND.rise))
    rows = compare(HAND, figures)
    assert not any(item.passed for item in rows if "half" in item.figure)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_energy_off_by_a_factor_of_two_fails(factor):
    figures = characterised(**{key: {transition: value * factor for transition, value in getattr(HAND, key).items()}
                               for key in ("rise", "fall", "cycle")})
    rows = compare(HAND, figures)
    assert not any(item.passed for item in rows if item.unit in ("fJ", "fJ ns"))


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_output_capacitance_off_by_a_factor_of_two_fails(factor):
    for value in HAND.output_capacitance.values():
        assert not row(compare(HAND, characterised(output_capacitance=value * factor)), "output capacitance").passed


# hand figures of the extracted slice at tt without a fixture, and figures from a bench like the characteriser's
# whose edges lasted T (the transition time taken for the edge time) or T/0.5903^2 (the other way round)
TT_HAND = Hand(rise={10.0: 8.617, 25.0: 8.173}, fall={10.0: -5.858, 25.0: -6.028},
               cycle={10.0: 2.760, 25.0: 2.146}, slope=10.227, output_capacitance=HAND.output_capacitance)


@pytest.mark.parametrize("rise, fall, failing", [
    ({10.0: 8.694, 25.0: 8.080}, {10.0: -5.353, 25.0: -5.589}, ["energy, cycle, 10", "energy, cycle, 25", "slope"]),
    ({10.0: 8.018, 25.0: 7.701}, {10.0: -5.617, 25.0: -5.779}, ["slope"]),
])
def test_edge_time_mixed_up_with_the_transition_time_fails(rise, fall, failing):
    cycle = {transition: rise[transition] + fall[transition] for transition in rise}
    rows = compare(TT_HAND, characterised(rise=rise, fall=fall, cycle=cycle))
    failed = [item.figure for item in rows if not item.passed]
    assert len(failed) == len(failing) and all(name.startswith(start) for name, start in zip(failed, failing))


def test_bench_like_the_characteriser_passes():
    cycle = {10.0: 8.287 - 5.499, 25.0: 7.866 - 5.691}
    rows = compare(TT_HAND, characterised(rise={10.0: 8.287, 25.0: 7.866}, fall={10.0: -5.499, 25.0: -5.691},
                                          cycle=cycle))
    assert [item.figure for item in rows if not item.passed] == []


# the command

def fake_energy(monkeypatch, hand=HAND):
    monkeypatch.setattr(crosscheck, "run_simulation", lambda netlist, corner, folder, fixture: (None, None))
    monkeypatch.setattr(crosscheck, "hand_calculation", lambda netlist, run, corner: hand)


def fake_hand(monkeypatch, hand=HAND):
    """The energy check on a made-up hand calculation, and slice checks that pass."""
    fake_energy(monkeypatch, hand)
    fake_slices(monkeypatch)


def fake_slices(monkeypatch, pc_mean=None, pin_mean=None):
    """Slice and pin checks whose figures equal their references, or with a characterised mean PC or A
    capacitance."""
    def check(cell, arguments):
        rows = compare_delays(cell, DELAYS, DELAYS) if cell in DELAY_CELLS else []
        if cell not in PC_CELLS:
            return {}, {}, rows
        loads = {state: PcLoad(7.7, 0.9, 1.9, 1.4, ("PC", "Y")) for state in LEGAL_STATES}
        total = loads[(0, 0)].total_ff
        characterised = {"min": total, "max": total, "mean": total if pc_mean is None else pc_mean}
        return loads, characterised, rows

    def pins(cell, arguments):
        simulated = {pin: 2.0 for pin in ("A", "A_N", "B", "B_N")}
        characterised = {pin: {"mean": 2.0 if pin_mean is None or pin != "A" else pin_mean} for pin in simulated}
        return compare_pins(cell, simulated, characterised)

    monkeypatch.setattr(crosscheck, "slice_check", check)
    monkeypatch.setattr(crosscheck, "pin_check", pins)


def case_folders(tmp_path, change=None, text=None):
    (tmp_path / "char" / "tt").mkdir(parents=True)
    write_case(tmp_path / "char" / "tt", change, text)
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "js_ecrl_xor2.spice").write_text(CASE_NETLIST.read_text())
    return ["--char", str(tmp_path / "char"), "--extracted", str(tmp_path / "extracted"),
            "--config", str(CASE_CONFIG), "--out", str(tmp_path / "out")]


def case_hand():
    figures = read_characterised(CASE_JSON, "tt")
    return Hand(figures["rise"], figures["fall"], figures["cycle"], slope(figures["cycle"]), HAND.output_capacitance)


def test_command_passes(tmp_path, monkeypatch, capsys):
    fake_hand(monkeypatch, case_hand())
    assert crosscheck.main(case_folders(tmp_path)) == 0
    assert "FAIL" not in capsys.readouterr().out


def test_command_fails_on_a_figure(tmp_path, monkeypatch, capsys):
    fake_hand(monkeypatch, case_hand())
    arguments = case_folders(tmp_path, lambda data: set_in(data, ["output_capacitance_ff", "Y"], 178071.0))
    assert crosscheck.main(arguments) == 1
    error = capsys.readouterr().err
    assert "output capacitance of Y, PC low is 178071 fF" in error
    assert "1 of 24 figures outside their tolerance" in error


def test_command_without_a_data_file(tmp_path, monkeypatch, capsys):
    fake_hand(monkeypatch)
    arguments = case_folders(tmp_path)
    (tmp_path / "char" / "tt" / "js_ecrl_xor2.json").unlink()
    assert crosscheck.main(arguments) == 1
    assert "no characterisation data file" in capsys.readouterr().err


def test_command_with_a_garbled_data_file(tmp_path, monkeypatch, capsys):
    fake_hand(monkeypatch)
    assert crosscheck.main(case_folders(tmp_path, text=CASE_JSON.read_text()[:200])) == 1
    assert "is not JSON" in capsys.readouterr().err


def test_command_without_a_configuration(tmp_path, monkeypatch, capsys):
    fake_hand(monkeypatch)
    arguments = case_folders(tmp_path)
    arguments[arguments.index("--config") + 1] = str(tmp_path / "none.toml")
    assert crosscheck.main(arguments) == 1
    assert "no configuration" in capsys.readouterr().err


def test_command_without_a_netlist(tmp_path, monkeypatch, capsys):
    fake_hand(monkeypatch)
    arguments = case_folders(tmp_path)
    (tmp_path / "extracted" / "js_ecrl_xor2.spice").unlink()
    assert crosscheck.main(arguments) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_command_fails_on_the_pc_capacitance(tmp_path, monkeypatch, capsys):
    fake_hand(monkeypatch, case_hand())
    fake_slices(monkeypatch, pc_mean=9.3)
    assert crosscheck.main(case_folders(tmp_path)) == 1
    error = capsys.readouterr().err
    assert "js_pfal_xor2 PC capacitance, mean of the states is 9.3 fF against 11.900 fF" in error
    assert "2 of 24 figures outside their tolerance" in error


def test_command_fails_on_a_data_pin_capacitance(tmp_path, monkeypatch, capsys):
    fake_hand(monkeypatch, case_hand())
    fake_slices(monkeypatch, pin_mean=4.0)
    assert crosscheck.main(case_folders(tmp_path)) == 1
    error = capsys.readouterr().err
    assert "js_pfal_xor2 A capacitance, mean of the states is 4 fF against 2.000 fF" in error
    assert "2 of 24 figures outside their tolerance" in error


def test_command_prints_every_check(tmp_path, monkeypatch, capsys):
    fake_hand(monkeypatch, case_hand())
    assert crosscheck.main(case_folders(tmp_path)) == 0
    said = capsys.readouterr().out
    for cell in SLICE_CELLS:
        assert (f"{cell} PC capacitance, mean of the states" in said) == (cell in PC_CELLS)
    assert PC_CELLS == ("js_pfal_xor2", "js_pfal_xor2_iso")
    for cell in PC_CELLS:
        assert f"{cell} B_N capacitance, mean of the states" in said
    for cell in DELAY_CELLS:
        assert f"{cell} enable delay, A=1 B=0" in said and f"{cell} disable delay, A=1 B=0" in said


def test_command_without_the_slice_files(tmp_path, monkeypatch, capsys):
    fake_energy(monkeypatch, case_hand())
    assert crosscheck.main(case_folders(tmp_path)) == 1
    error = capsys.readouterr().err
    # the energy case holds 10 ns and 25 ns only
    assert "js_ecrl_xor2: " in error and "transition_ns holds 2.5 ns 0 times" in error
    # the PC and the data-pin checks of both PFAL slices
    assert error.count("no characterisation data file") == 4
    assert "5 checks could not run" in error


# one ngspice run, on the written netlist

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("crosscheck")
    netlist, run = run_simulation(CASE_NETLIST, "tt", folder / "tt", read_fixture(CASE_CONFIG))
    return hand_calculation(netlist, run, "tt")


def test_simulated_capacitance_sums(simulated):
    # Y-VSS, Y-Y_N, A-Y and n1-VSS; PC-Y moves with Y
    assert simulated.net == ("Y", "n1")
    assert simulated.wiring_ff == pytest.approx(1.8)
    assert 0.5 < simulated.devices_ff < 3.0
    assert simulated.output_c_ff == pytest.approx(5 + simulated.wiring_ff + simulated.devices_ff)
    # PC-VSS and the PMOS parts on PC
    assert 0.5 < simulated.supply_c_ff < 1.5
    assert 3e3 < simulated.resistance < 20e3
    assert simulated.well_ohm == 2000
    # the NWell junction of 2.7 um2 and 7.8 um
    assert 3 < simulated.well_c_ff < 15
    assert simulated.well_stored_fj < simulated.well_c_ff * 1.2 ** 2 / 2 * 1.1


def test_simulated_output_capacitance(simulated):
    # with PC low, PC-Y counts as well: 1.85 fF of capacitors, and devices on top
    assert sorted(simulated.output_capacitance) == sorted(LEGAL_STATES)
    assert all(1.85 < value < 1.85 + 3.0 for value in simulated.output_capacitance.values())


def test_simulated_energies(simulated):
    stored = (simulated.output_c_ff + simulated.supply_c_ff) * 1.2 ** 2 / 2 + simulated.well_stored_fj
    for transition in (10.0, 25.0):
        assert simulated.rise[transition] > stored
        assert -stored < simulated.fall[transition] < 0
        # the threshold loss comes on top of equation 1
        assert simulated.cycle[transition] > 5 * simulated.equation_one[transition]
    assert simulated.cycle[10.0] > simulated.cycle[25.0]


def test_simulated_case_within_tolerance(simulated):
    rows = compare(simulated, read_characterised(CASE_JSON, "tt"))
    assert [item.figure for item in rows if not item.passed] == []


# delays from a second simulation

DELAYS = {"enable": 0.64, "transition": 1.13, "disable": 0.28}
POINT_JSON = CASE_POINT / "tt" / "js_ecrl_xor2.json"


def test_delay_deck():
    text = slice_deck(parse_netlist(NETLIST), "js_ecrl_xor2", "tt", "js_ecrl_xor2.spice", delay=True)
    edge, hold, _, period = delay_times("tt")
    assert edge == pytest.approx(2.5e-9 / 0.5903)
    assert ".options method=gear reltol=1e-5" in text
    assert "Bpc pc_edge 0 v = v(edges) * vdd * (" in text and "Vpc_dc pc pc_edge dc 0" in text
    # the inputs go from A=1 B=1 to A=1 B=0, and the output of A=1 B=0 is Y
    assert "Vb b 0 dc 0 pwl(0 1.2 " in text and text.split("Vb b 0 dc 0 pwl(")[1].split(")")[0].endswith(" 0")
    assert ".meas tran pc_rise when v(pc)=0.6 rise=2" in text
    assert f".meas tran out_rise when v(y)=0.6 rise=1 td={period:.6e}" in text
    assert f".meas tran out_fall when v(y)=0.6 fall=1 td={period + edge + hold:.6e}" in text
    assert text.index("tran ") < text.index("alter vedges dc=0") < text.index("save ")
    assert text.count("dc vpc_dc 0 1.2 0.05") == len(LEGAL_STATES)


def test_deck_without_delays():
    text = slice_deck(parse_netlist(NETLIST), "js_ecrl_xor2", "ss", "js_ecrl_xor2.spice", delay=False)
    assert ".meas" not in text and "\ntran " not in text
    assert text.count("dc vpc_dc 0 1.08 0.045") == len(LEGAL_STATES)


def test_slice_deck_without_the_sweep():
    text = slice_deck(parse_netlist(NETLIST), "js_ecrl_xor2", "tt", "js_ecrl_xor2.spice", delay=True, sweep=False)
    assert "dc vpc_dc" not in text and "wrdata" not in text
    assert "tran " in text


DELAY_LOG = """crosscheck: delay
pc_rise             =   5.27040e-08
enable_delay        =  6.46345e-10
rise_transition     =  1.09550e-09
disable_delay       =  2.73232e-10
"""


def test_delays_of_the_log():
    assert parse_delays("enable_delay = 1e-9\n" + DELAY_LOG) == pytest.approx(
        {"enable": 0.646345, "transition": 1.0955, "disable": 0.273232})


def test_delay_that_ngspice_could_not_measure():
    log = DELAY_LOG.replace("enable_delay        =  6.46345e-10\n",
                            " .meas tran out_rise when v(y)=0.6 rise=1 td=5.06e-08 failed!\n")
    with pytest.raises(CrosscheckError, match="measured no enable_delay: .meas tran out_rise .* failed"):
        parse_delays(log)


def test_delays_without_the_transient():
    with pytest.raises(CrosscheckError, match="ran no transient"):
        parse_delays(DELAY_LOG.replace("crosscheck: delay\n", ""))


def test_delays_of_the_data_file():
    assert read_delays(POINT_JSON, "js_ecrl_xor2", "tt") == {"enable": 0.642228, "transition": 1.13449,
                                                            "disable": 0.287987}


def point_file(tmp_path, change):
    data = json.loads(POINT_JSON.read_text())
    change(data)
    path = tmp_path / "js_ecrl_xor2.json"
    path.write_text(json.dumps(data))
    return path


def state_entry(data, key):
    return next(item for item in data[key] if item["when"] == {"A": 1, "A_N": 0, "B": 0, "B_N": 1})


@pytest.mark.parametrize("change, message", [
    (lambda data: set_in(data, ["transition_ns"], [5.0]), "holds 2.5 ns 0 times"),
    (lambda data: set_in(data, ["load_ff"], [2.0]), "holds 5 fF 0 times"),
    (lambda data: data["disable"].remove(state_entry(data, "disable")), "0 disable entry for A=1 B=0s"),
    (lambda data: set_in(state_entry(data, "enable"), ["output"], "Y_N"), "enable entry .* has output 'Y_N'"),
    (lambda data: state_entry(data, "enable").pop("transition_ns"), "no transition_ns in the enable entry"),
    (lambda data: set_in(state_entry(data, "disable"), ["delay_ns"], [["0.28"]]), "is not a number: '0.28'"),
    (lambda data: set_in(state_entry(data, "enable"), ["delay_ns"], [[0.6, 0.7]]), "is not 1 by 1"),
    (lambda data: set_in(data, ["cell"], "js_pfal_xor2"), "the cell is js_pfal_xor2"),
])
def test_bad_delays(tmp_path, change, message):
    with pytest.raises(CrosscheckError, match=message):
        read_delays(point_file(tmp_path, change), "js_ecrl_xor2", "tt")


DELAY_ROWS = [(key, "transition" if key == "transition" else "delay") for key in DELAYS]


def delay_row(rows, key):
    return row(rows, f"js_ecrl_xor2 {crosscheck.DELAY_LABELS[key]}")


@pytest.mark.parametrize("key, tolerance", DELAY_ROWS)
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("past, passed", [(0.005, False), (-0.005, True)])
def test_delay_just_past_its_tolerance(key, tolerance, side, past, passed):
    figures = dict(DELAYS, **{key: DELAYS[key] * (1 + side * (TOLERANCES[tolerance] + past))})
    assert delay_row(compare_delays("js_ecrl_xor2", DELAYS, figures), key).passed is passed


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_delays_off_by_a_factor_of_two_fail(factor):
    rows = compare_delays("js_ecrl_xor2", DELAYS, {key: value * factor for key, value in DELAYS.items()})
    assert not any(item.passed for item in rows)


# the figures of js_ecrl_xor2 and js_pfal_xor2 at tt, in both orders
@pytest.mark.parametrize("enable, disable", [(0.6463, 0.2732), (0.2942, 0.1752), (0.2732, 0.6463)])
def test_swapped_delays_fail(enable, disable):
    simulated = dict(DELAYS, enable=enable, disable=disable)
    swapped = dict(simulated, enable=disable, disable=enable)
    rows = compare_delays("js_ecrl_xor2", simulated, swapped)
    assert not delay_row(rows, "enable").passed and not delay_row(rows, "disable").passed


def test_power_clock_taken_at_the_wrong_edge_fails():
    edge, hold, wait, _ = (time * 1e9 for time in delay_times("tt"))
    for key, shift in (("disable", edge + hold), ("enable", edge + wait), ("enable", (edge - 2.5) / 2),
                       ("disable", (edge - 2.5) / 2)):
        figures = dict(DELAYS, **{key: DELAYS[key] + shift})
        assert not delay_row(compare_delays("js_ecrl_xor2", DELAYS, figures), key).passed, (key, shift)


def test_delay_report():
    text = delay_report(compare_delays("js_pfal_xor2", DELAYS, DELAYS), "tt")
    assert "after A=1 B=1, output Y, PC transition 2.5 ns, load 5 fF" in text
    assert "Second run" in text and "js_pfal_xor2 rise transition, A=1 B=0" in text


# the PC load from a hand calculation

ISO_FIXTURE = """
Rwell1_pc PC well1_n 1488.4
Xwell1 well1_p well1_n VSS isolbox aw=23.9008p pw=20.62u ab=56.093p pb=31.56u
Rwell1_vbn VBN well1_p 2126.6
"""


def test_wells_of_the_fixtures():
    (plain,) = fixture_wells(read_fixture(CASE_CONFIG))
    assert (plain.area_um2, plain.perimeter_um, plain.pc_ohm) == pytest.approx((2.7, 7.8, 2000))
    assert not plain.isolated
    (isolated,) = fixture_wells(ISO_FIXTURE)
    assert (isolated.area_um2, isolated.perimeter_um, isolated.iso_area_um2, isolated.iso_perimeter_um) == \
        pytest.approx((56.093, 31.56, 23.9008, 20.62))
    assert isolated.isolated and fixture_wells("") == []


@pytest.mark.parametrize("fixture, message", [
    (FIXTURE.replace("ddnwpsub", "nokit_diode"), "no well junction: Xwell1 of nokit_diode"),
    (FIXTURE.replace(" pb=7.76u", ""), "has not the nodes and sizes of ddnwpsub"),
    (ISO_FIXTURE.replace("well1_p well1_n VSS", "well1_n VSS"), "has not the nodes and sizes of isolbox"),
    (FIXTURE.replace("Rwell1_pc PC well1_n", "Rwell1_pc VSS well1_n"), "well1_n of Xwell1 hangs on no resistor"),
    (FIXTURE.replace("ab=2.7232p", "ab=2..7p"), "not a number"),
    (FIXTURE + "Cextra PC VSS 1f\n", "does not count: Cextra"),
])
def test_bad_wells(fixture, message):
    with pytest.raises(CrosscheckError, match=message):
        fixture_wells(fixture)


def test_well_charge_lies_between_the_end_capacitances():
    found = fixture_wells(FIXTURE)
    mean = well_charge(found, 1.2) / 1.2
    # the junctions are reverse-biased further as PC rises
    assert wells.pc_load_farads(found, 1.2) < mean < wells.pc_load_farads(found, 0.0)
    assert well_charge(found + found, 1.2) == pytest.approx(2 * well_charge(found, 1.2))


def sweep_point(pc, y, n1, capacitances=None, supply=1.2):
    voltages = {"A": supply, "A_N": 0.0, "B": 0.0, "B_N": supply, "Y": y, "Y_N": 0.0, "PC": pc, "VBN": 0.0,
                "VSS": 0.0, "n1": n1}
    zero = {name: 0.0 for name in DEVICE_CAPACITANCES}
    return SweepPoint(pc, voltages, {"X4": dict(zero), "X5": dict(zero, **(capacitances or {}))})


def ramp(n1_end, capacitances=None, steps=4, supply=1.2):
    return [sweep_point(supply * k / steps, supply * k / steps, n1_end * k / steps, capacitances) for k in
            range(steps + 1)]


@pytest.mark.parametrize("share, moves", [(RISE_SHARE * 1.01, True), (RISE_SHARE * 0.99, False)])
def test_nodes_that_rise_with_the_power_clock(share, moves):
    moving = moving_nodes(parse_netlist(NETLIST), ramp(1.2 * share), 1.2)
    assert moving == ({"PC", "Y", "n1"} if moves else {"PC", "Y"})


def test_wiring_charge():
    netlist = parse_netlist(NETLIST)
    # PC-VSS from PC; Y-VSS and n1-VSS from the slice; PC-Y and Y-n1 move together
    assert wiring_charge(netlist, ramp(0.6), {"PC", "Y", "n1"}) == pytest.approx((0.6e-15, 1.32e-15))
    # with n1 held, Y-n1 takes its share from Y and n1-VSS nothing
    assert wiring_charge(netlist, ramp(0.06), {"PC", "Y"}) == pytest.approx((0.6e-15, 1.2e-15 + 0.3e-15 * 1.14))


def test_device_charge_of_the_extrinsic_parts():
    netlist = parse_netlist(NETLIST)
    # X5 (Y A n1 VSS): Y against the fixed gate, and n1 against the bulk
    found = device_charge(netlist, ramp(0.6, {"cgdol": 1e-15, "cjs": 2e-15}), {"PC", "Y", "n1"})
    assert found == pytest.approx(1e-15 * 1.2 + 2e-15 * 0.6)


def test_device_charge_of_the_intrinsic_parts():
    netlist = parse_netlist(NETLIST)
    # with Y and n1 moving: dQd = cdd dVd - cds dVs, dQs = css dVs - csd dVd
    values = {"cdd": 2e-15, "cds": 0.5e-15, "css": 3e-15, "csd": 0.25e-15, "cdg": 1e-15}
    found = device_charge(netlist, ramp(0.6, values), {"PC", "Y", "n1"})
    assert found == pytest.approx(2e-15 * 1.2 - 0.5e-15 * 0.6 + 3e-15 * 0.6 - 0.25e-15 * 1.2)


def test_device_charge_in_the_netlist_frame():
    """With n1 above Y the NMOS X5 is reported the other way round, so its cjd is the junction of n1."""
    netlist = parse_netlist(NETLIST)
    points = [sweep_point(0.3 * k, 0.1 * k, 0.3 * k, {"cjd": 2e-15, "cjs": 1e-15}) for k in range(5)]
    # Y rises 0.4 V and n1 1.2 V; the 2 fF junction is on n1
    assert device_charge(netlist, points, {"PC", "Y", "n1"}) == pytest.approx(2e-15 * 1.2 + 1e-15 * 0.4)


NMOS = parse_netlist(NETLIST).devices[1]
PMOS = parse_netlist(NETLIST).devices[0]
REPORTED = dict({name: 0.0 for name in DEVICE_CAPACITANCES}, cdd=1.0, css=3.0, cds=0.5, csd=0.7, cdg=0.2,
                csg=0.4, cjd=5.0, cjs=6.0, cgdol=7.0, cgsol=8.0)


@pytest.mark.parametrize("device, drain, source, swapped", [
    (NMOS, 0.6, 0.5, False), (NMOS, 0.5, 0.6, True), (NMOS, 0.6, 0.6, False),
    (PMOS, 0.5, 0.6, False), (PMOS, 0.6, 0.5, True), (PMOS, 0.6, 0.6, False),
])
def test_device_frame(device, drain, source, swapped):
    # the PMOS has its bulk on its drain node, so the terminals are set last
    voltages = {device.gate: 0.0, device.bulk: 0.0, device.drain: drain, device.source: source}
    found = external_capacitances(device, REPORTED, voltages)
    if swapped:
        assert (found["cdd"], found["css"], found["cds"], found["csd"]) == (3.0, 1.0, 0.7, 0.5)
        assert (found["cdg"], found["csg"], found["cjd"], found["cjs"], found["cgdol"]) == (0.4, 0.2, 6.0, 5.0, 8.0)
    else:
        assert found == REPORTED


def sweep_text(netlist, state, supply=1.2, steps=SWEEP_STEPS):
    names = sweep_vectors(netlist)
    lines = [" v-sweep " + " ".join(names)]
    inputs = crosscheck.levels(state)
    for k in range(steps + 1):
        bias = supply * k / steps
        levels = {**{pin: inputs[pin] * supply for pin in inputs}, "Y": bias, "Y_N": 0.0, "PC": bias, "VBN": 0.0,
                  "VSS": 0.0, "n1": bias / 2}
        values = [levels[node] for node in crosscheck.slice_nodes(netlist)]
        values += [1e-18] * (len(names) - len(values))
        lines.append(" " + " ".join(f"{value:.8e}" for value in [bias] + values))
    return "\n".join(lines) + "\n"


def test_sweep_file():
    netlist = parse_netlist(NETLIST)
    points = parse_sweep(sweep_text(netlist, (1, 0)), netlist, (1, 0), 1.2)
    assert len(points) == SWEEP_STEPS + 1
    assert points[-1].voltages["n1"] == pytest.approx(0.6) and points[-1].voltages["A"] == 1.2
    assert points[3].capacitances["X4"]["cgsol"] == 1e-18


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("v(x1.n1)", "v(x1.n2)"), "does not name the vectors"),
    (lambda text: "", "does not name the vectors"),
    (lambda text: text.replace(" 5.00000000e-02 ", " 5.0000000Oe-02 ", 1), "garbled line"),
    (lambda text: "\n".join(text.splitlines()[:-1]), f"{SWEEP_STEPS} points, not {SWEEP_STEPS + 1}"),
    (lambda text: text.rstrip("\n").rsplit(" ", 1)[0] + "\n", "a line of .* values, not"),
])
def test_bad_sweep_file(change, message):
    netlist = parse_netlist(NETLIST)
    with pytest.raises(CrosscheckError, match=message):
        parse_sweep(change(sweep_text(netlist, (1, 0))), netlist, (1, 0), 1.2)


def test_sweep_whose_power_clock_is_not_the_swept_level():
    netlist = parse_netlist(NETLIST)
    lines = sweep_text(netlist, (1, 0)).splitlines()
    place = crosscheck.slice_nodes(netlist).index("PC") + 1
    words = lines[5].split()
    words[place] = f"{float(words[place]) + 1.2:.8e}"
    lines[5] = " ".join(words)
    with pytest.raises(CrosscheckError, match="PC is at 1.4 V where the sweep sets 0.2 V"):
        parse_sweep("\n".join(lines), netlist, (1, 0), 1.2)


def test_pc_capacitance_of_the_data_file():
    assert read_pc_capacitance(POINT_JSON, "js_ecrl_xor2", "tt") == {"min": 11.5117, "max": 11.8636,
                                                                    "mean": 11.6868}


@pytest.mark.parametrize("change, message", [
    (lambda data: data["input_capacitance_ff"].pop("PC"), "no input_capacitance_ff of PC"),
    (lambda data: data["input_capacitance_ff"]["PC"].pop("mean"), "no mean of the input_capacitance_ff of PC"),
    (lambda data: set_in(data, ["input_capacitance_ff", "PC", "mean"], "11.7"), "mean .* is not a number"),
    (lambda data: set_in(data, ["input_capacitance_ff", "PC", "min"], 11.7), "not 0 < min <= mean <= max"),
    (lambda data: set_in(data, ["input_capacitance_ff", "PC", "min"], 0), "not 0 < min <= mean <= max"),
    (lambda data: set_in(data, ["corner"], "ss"), "the corner is ss"),
])
def test_bad_pc_capacitance(tmp_path, change, message):
    with pytest.raises(CrosscheckError, match=message):
        read_pc_capacitance(point_file(tmp_path, change), "js_ecrl_xor2", "tt")


def test_missing_pc_capacitance_file(tmp_path):
    with pytest.raises(CrosscheckError, match="no characterisation data file"):
        read_pc_capacitance(tmp_path / "js_pfal_xor2.json", "js_pfal_xor2", "tt")


# hand figures of js_pfal_xor2 at tt, by state
PFAL_LOADS = {(0, 0): PcLoad(7.642, 1.538, 2.346, 2.808, ()), (0, 1): PcLoad(7.642, 1.695, 2.079, 2.701, ()),
              (1, 1): PcLoad(7.642, 1.543, 2.362, 2.808, ()), (1, 0): PcLoad(7.642, 1.690, 2.044, 2.701, ())}
PFAL_MEAN = sum(load.total_ff for load in PFAL_LOADS.values()) / 4


def pc_figures(mean):
    return {"min": mean, "max": mean, "mean": mean}


@pytest.mark.parametrize("past, passed", [(0.005, False), (-0.005, True)])
@pytest.mark.parametrize("side", [1, -1])
def test_pc_capacitance_just_past_its_tolerance(past, passed, side):
    value = PFAL_MEAN * (1 + side * (TOLERANCES["pc_capacitance"] + past))
    (found,) = compare_pc("js_pfal_xor2", PFAL_LOADS, pc_figures(value))
    assert found.passed is passed


def test_pc_capacitance_takes_the_mean_of_the_states():
    reversed_loads = dict(reversed(list(PFAL_LOADS.items())))
    for loads in (PFAL_LOADS, reversed_loads):
        (found,) = compare_pc("js_pfal_xor2", loads, pc_figures(14.0909))
        assert found.hand == "14.221" and found.passed


@pytest.mark.parametrize("value", [2 * PFAL_MEAN, PFAL_MEAN / 2, PFAL_MEAN - 7.642,
                                   # what signoff's arcs check measures with its 85 ps edge
                                   8.6, 9.3])
def test_pc_capacitance_far_off_fails(value):
    (found,) = compare_pc("js_pfal_xor2", PFAL_LOADS, pc_figures(value))
    assert not found.passed


def test_pc_report():
    rows = compare_pc("js_pfal_xor2", PFAL_LOADS, pc_figures(14.0909))
    text = pc_report(rows, {"js_pfal_xor2": PFAL_LOADS}, {"js_pfal_xor2": pc_figures(14.0909)}, "tt")
    assert "js_pfal_xor2  A=0 B=0        7.642  1.538      2.346         2.808    14.334" in text
    assert "js_pfal_xor2  characterised" in text and "14.221  14.0909" in text


def slice_arguments(tmp_path, char=CASE_POINT, extracted=CASES, config=CASE_CONFIG):
    return argparse.Namespace(corner="tt", char=char, extracted=extracted, config=config, out=tmp_path / "out")


def test_slice_check_without_a_netlist(tmp_path):
    with pytest.raises(CrosscheckError, match="no extracted netlist"):
        slice_check("js_ecrl_xor2", slice_arguments(tmp_path, extracted=tmp_path))


def test_slice_check_with_a_fixture_it_cannot_size(tmp_path):
    path = config(tmp_path, '[library]\ncells = ["js_ecrl_xor2"]\nfixture = "Rw PC w 10\\nXw w VSS nokit_well"\n')
    with pytest.raises(CrosscheckError, match="no well junction: Xw of nokit_well"):
        slice_check("js_ecrl_xor2", slice_arguments(tmp_path, config=path))


# one ngspice run of the delay and sweep deck, on the written netlist

@pytest.fixture(scope="module")
def sliced(tmp_path_factory):
    return slice_check("js_ecrl_xor2", slice_arguments(tmp_path_factory.mktemp("slice")), pc=True)


def test_simulated_delays(sliced):
    _, _, rows = sliced
    assert [item.figure for item in rows if not item.passed] == []
    enable, transition, disable = (float(item.hand) for item in rows)
    assert 0 < disable < enable < transition < 2.5


def test_simulated_pc_load(sliced):
    loads, characterised, _ = sliced
    assert {state: load.moving for state, load in loads.items()} == {
        (0, 0): ("PC", "Y_N", "n1"), (0, 1): ("PC", "Y", "n2"), (1, 1): ("PC", "Y_N", "n2"), (1, 0): ("PC", "Y", "n1")}
    for state, load in loads.items():
        # the case fixture's junction; PC-VSS, and PC-Y where Y stays low
        assert 7.0 < load.wells_ff < 8.5
        assert load.pc_wiring_ff == pytest.approx(0.5 if crosscheck.true_output(state) == "Y" else 0.75, abs=1e-6)
        assert 1.0 < load.slice_wiring_ff < 2.0 and 0.5 < load.devices_ff < 3.0
    assert compare_pc("js_ecrl_xor2", loads, characterised)[0].passed


# data-pin capacitance

def pin_log(values=None, skip=None, extra=""):
    """Log lines of the pin sweeps, each pin at a constant capacitance in fF."""
    values = values or {"A": 1.0, "A_N": 1.5, "B": 0.5, "B_N": 0.75}
    lines = []
    for pin, state in pin_ramps():
        for k in range(AC_POINTS):
            if (pin, state, k) == skip:
                continue
            bias = 1.2 * k / (AC_POINTS - 1)
            lines.append(f"crosscheck: cin pin={pin} A={state[0]} B={state[1]} v={bias:.6g} c={values[pin] * 1e-15:g}")
    return "\n".join(lines) + extra


def test_pins_are_swept_where_the_characteriser_ramps_them():
    assert pin_ramps() == [("A", (1, 1)), ("A", (1, 0)), ("A_N", (0, 0)), ("A_N", (0, 1)),
                           ("B", (0, 1)), ("B", (1, 1)), ("B_N", (0, 0)), ("B_N", (1, 0))]


def test_pin_deck_drives_one_pin_at_a_time():
    netlist = parse_netlist(CASE_NETLIST.read_text())
    text = pin_deck(netlist, "js_ecrl_xor2", "tt", "js_ecrl_xor2.spice", FIXTURE)
    assert text.count("alter @va[acmag]=1") == 2 and text.count("alter @va[acmag]=0") == 2
    assert text.count('echo "crosscheck: cin pin=B_N') == 2 * AC_POINTS
    assert "Vpc pc 0 dc 0 ac 0" in text and "Vy " not in text and "Rwell1_pc PC well1_n 1794.6" in text


def test_pin_capacitances_from_a_log():
    assert parse_pins(pin_log(), 1.2) == pytest.approx({"A": 1.0, "A_N": 1.5, "B": 0.5, "B_N": 0.75})


@pytest.mark.parametrize("log, message", [
    (pin_log(skip=("B", (1, 1), 3)), "12 capacitances of B at A=1 B=1, not 13 numbers"),
    (pin_log(extra="\ncrosscheck: cin pin=A A=1 B=0 v=0.1 c=abc"), "a garbled capacitance line"),
    (pin_log(extra="\ncrosscheck: cin pin=VBN A=1 B=0 v=0.1 c=1e-15"), "that no sweep asked for"),
    ("", "0 capacitances of A at A=1 B=1"),
])
def test_bad_pin_log_fails(log, message):
    with pytest.raises(CrosscheckError, match=message):
        parse_pins(log, 1.2)


@pytest.mark.parametrize("value, passed", [(2.19, True), (2.21, False), (1.81, True), (1.79, False), (4.0, False)])
def test_pin_capacitance_tolerance(value, passed):
    rows = compare_pins("js_pfal_xor2", {"A": 2.0}, {"A": {"mean": value}})
    assert [row.passed for row in rows] == [passed]


def test_swapped_pins_fail():
    simulated = {"A": 1.0, "A_N": 1.5}
    rows = compare_pins("js_pfal_xor2", simulated, {"A": {"mean": 1.5}, "A_N": {"mean": 1.0}})
    assert [row.passed for row in rows] == [False, False]


def test_simulated_pin_capacitances(tmp_path):
    rows = pin_check("js_ecrl_xor2", slice_arguments(tmp_path))
    assert [row.figure for row in rows if not row.passed] == []
    assert [row.figure.split()[1] for row in rows] == ["A", "A_N", "B", "B_N"]


def test_pin_check_without_a_data_file(tmp_path):
    with pytest.raises(CrosscheckError, match="no characterisation data file"):
        pin_check("js_pfal_xor2", slice_arguments(tmp_path))
