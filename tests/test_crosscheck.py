import argparse
import json
import math
from pathlib import Path

import pytest

from jouleslice import crosscheck
from jouleslice.crosscheck import (AC_POINTS, DC_STEPS, DELAY_CELLS, DEVICE_CAPACITANCES, LEGAL_STATES, TOLERANCES,
                                   CrosscheckError, DcTable, Hand, compare, compare_delays, cycle_energy, delay_check,
                                   delay_deck, delay_report, delay_times, equation_one, external_capacitances,
                                   fixture_copy, hand_calculation, mean_capacitance, net_capacitance, output_net,
                                   parse_delays, parse_log, parse_netlist, raised_cosine_loss, read_characterised,
                                   read_delays, read_fixture, run_simulation, slope, spice_number, stored_energy,
                                   well_resistance)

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
    (lambda data: data.pop("vdd"), "has no 'vdd'"),
    (lambda data: set_in(data, ["vdd"], 1.08), "vdd 1.08 V is not the 1.2 V of corner tt"),
    (lambda data: set_in(data, ["cell"], "js_pfal_xor2"), "holds cell js_pfal_xor2, not js_ecrl_xor2"),
    (lambda data: set_in(data, ["corner"], "ss"), "holds corner ss, not tt"),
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
    ("[1, 2]", "does not hold a JSON object"),
    (CASE_JSON.read_text().replace('"vdd": 1.2', '"vdd": NaN'), r"NaN is not a number \(at vdd\)"),
])
def test_garbled_data_file(tmp_path, text, message):
    with pytest.raises(CrosscheckError, match=message):
        read_characterised(write_case(tmp_path, text=text), "tt")


def test_missing_data_file(tmp_path):
    with pytest.raises(CrosscheckError, match="no data file"):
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


def fake_hand(monkeypatch, hand=HAND, enable=None):
    """The energy check on a made-up hand calculation, and delay checks that pass, or whose characterised
    enable delay of js_pfal_xor2 is the one given."""
    fake_energy(monkeypatch, hand)

    def check(cell, arguments):
        characterised = dict(DELAYS) if enable is None or cell != "js_pfal_xor2" else dict(DELAYS, enable=enable)
        return compare_delays(cell, DELAYS, characterised)

    monkeypatch.setattr(crosscheck, "delay_check", check)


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
    assert "1 of 14 figures outside their tolerance" in error


def test_command_without_a_data_file(tmp_path, monkeypatch, capsys):
    fake_hand(monkeypatch)
    arguments = case_folders(tmp_path)
    (tmp_path / "char" / "tt" / "js_ecrl_xor2.json").unlink()
    assert crosscheck.main(arguments) == 1
    assert "no data file" in capsys.readouterr().err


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


def test_command_fails_on_a_delay(tmp_path, monkeypatch, capsys):
    fake_hand(monkeypatch, case_hand(), enable=1.28)
    assert crosscheck.main(case_folders(tmp_path)) == 1
    error = capsys.readouterr().err
    assert "js_pfal_xor2 enable delay, A=1 B=0 is 1.28 ns against 0.6400 ns" in error
    assert "1 of 14 figures outside their tolerance" in error


def test_command_prints_every_check(tmp_path, monkeypatch, capsys):
    fake_hand(monkeypatch, case_hand())
    assert crosscheck.main(case_folders(tmp_path)) == 0
    said = capsys.readouterr().out
    assert "energy, cycle, 25 ns" in said and "output capacitance of Y, PC low" in said
    assert DELAY_CELLS == ("js_ecrl_xor2", "js_pfal_xor2")
    for cell in DELAY_CELLS:
        assert f"{cell} enable delay, A=1 B=0" in said and f"{cell} disable delay, A=1 B=0" in said
    assert "capacitance, mean of the states" not in said


def test_command_without_the_delay_files(tmp_path, monkeypatch, capsys):
    fake_energy(monkeypatch, case_hand())
    assert crosscheck.main(case_folders(tmp_path)) == 1
    error = capsys.readouterr().err
    # the energy case holds 10 ns and 25 ns only
    assert "js_ecrl_xor2: " in error and "transition_ns holds 2.5 ns 0 times" in error
    assert "js_pfal_xor2: no data file" in error
    assert "2 checks could not run" in error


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
    text = delay_deck(parse_netlist(NETLIST), "js_ecrl_xor2", "tt", "js_ecrl_xor2.spice")
    edge, hold, _, period = delay_times("tt")
    assert edge == pytest.approx(2.5e-9 / 0.5903)
    assert ".options method=gear reltol=1e-5" in text
    assert "Bpc pc 0 v = vdd * (" in text
    # the inputs go from A=1 B=1 to A=1 B=0, and the output of A=1 B=0 is Y
    assert "Vb b 0 pwl(0 1.2 " in text and text.split("Vb b 0 pwl(")[1].split(")")[0].endswith(" 0")
    assert ".meas tran pc_rise when v(pc)=0.6 rise=2" in text
    assert f".meas tran out_rise when v(y)=0.6 rise=1 td={period:.6e}" in text
    assert f".meas tran out_fall when v(y)=0.6 fall=1 td={period + edge + hold:.6e}" in text
    assert text.count("\ntran ") == 1 and f" {2 * period:.6e} 0 " in text
    assert "\ndc " not in text and "\nac " not in text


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
    (lambda data: set_in(data, ["cell"], "js_pfal_xor2"), "holds cell js_pfal_xor2, not js_ecrl_xor2"),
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


# The second deck's figures of js_ecrl_xor2 at tt and ss and of the ten-device js_pfal_xor2 at tt, in both
# orders. The clamped js_pfal_xor2 at tt (0.2026 and 0.1846 ns) lies within 10%, so a swap there is missed.
@pytest.mark.parametrize("enable, disable", [
    (0.6901, 0.3354), (1.0437, 0.7199), (0.3354, 0.6901), (0.6463, 0.2732), (0.2942, 0.1752), (0.2732, 0.6463),
    pytest.param(0.2026, 0.1846, marks=pytest.mark.xfail(strict=True, reason="listed miss: the enable and "
                                                          "disable delays of js_pfal_xor2 at tt are 10% apart")),
])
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


def delay_arguments(tmp_path, char=CASE_POINT, extracted=CASES):
    return argparse.Namespace(corner="tt", char=char, extracted=extracted, config=CASE_CONFIG, out=tmp_path / "out")


def test_delay_check_without_a_netlist(tmp_path):
    with pytest.raises(CrosscheckError, match="no extracted netlist"):
        delay_check("js_ecrl_xor2", delay_arguments(tmp_path, extracted=tmp_path))


def test_delay_check_without_a_data_file(tmp_path):
    with pytest.raises(CrosscheckError, match="no data file"):
        delay_check("js_pfal_xor2", delay_arguments(tmp_path))


# one ngspice run of the delay deck, on the written netlist

def test_simulated_delays(tmp_path):
    rows = delay_check("js_ecrl_xor2", delay_arguments(tmp_path))
    assert [item.figure for item in rows if not item.passed] == []
    enable, transition, disable = (float(item.hand) for item in rows)
    assert 0 < disable < enable < transition < 2.5
