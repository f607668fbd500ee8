"""The array descriptions, their netlist and Verilog generators, and array_demo under Icarus Verilog."""

import dataclasses
import importlib.util
import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import apply_fault
from jouleslice import array
from jouleslice import cells as cell_table
from jouleslice.array import ArrayError, Row, datapath
from layout.template import TEMPLATE
from test_verilog import VerilogError, _run, pipeline_errors, read_hex

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "array"
BENCH = ROOT / "tests" / "cases" / "verilog" / "tb_pipeline.v"
WORDS = CASES / "array_words.hex"
OPERANDS = CASES / "array_operands.hex"
MODELS = tuple(ROOT / "cells" / cell / f"{cell}.v" for cell in cell_table.names())
CELLS = tuple(cell_table.names())
TAP = "js_tap"
STAGES = len(array.DEMO_STAGES)
BITS = array.BITS


def committed(name):
    return ROOT / "cells" / name / f"{name}.v"


def replaced(index, **changes):
    """The demonstrator's stages with one stage changed."""
    stages = list(array.DEMO_STAGES)
    stages[index] = dataclasses.replace(stages[index], **changes)
    return stages


def stand_in_netlists(folder):
    """One netlist for each cell with an empty .subckt on the cell table's ports, as xschem names them."""
    folder = Path(folder)
    for cell in CELLS:
        ports = " ".join(cell_table.entry(cell).ports)
        (folder / f"{cell}.spice").write_text(f"** stand-in for the xschem netlist of {cell}, written by "
                                              f"tests/test_array.py\n.subckt {cell} {ports}\n.ends\n")
    return folder


def command(*argv):
    return subprocess.run([sys.executable, "-m", "jouleslice.array", *argv], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


# simulation

def simulate_array(folder, design=committed("array_demo"), words=WORDS, operands=OPERANDS):
    """Compiles tb_pipeline with an array_demo in place of its chain, and the slice models, under iverilog -Wall
    and runs it."""
    sources = [*MODELS, Path(design), BENCH]
    for source in sources:
        if not source.is_file():
            raise VerilogError(f"{source} does not exist")
    image = Path(folder) / "tb_array_demo.vvp"
    argv = ["iverilog", "-g2012", "-Wall", "-DARRAY_DEMO", "-s", "tb_pipeline", "-o", str(image), *map(str, sources)]
    compiled = _run(argv, "iverilog on tb_pipeline.v with array_demo", folder)
    said = (compiled.stdout + compiled.stderr).strip()
    if compiled.returncode or said:
        raise VerilogError(f"tb_pipeline.v with {Path(design).name} does not compile cleanly under iverilog -Wall "
                           f"(exit status {compiled.returncode}):\n{said}")

    ran = _run(["vvp", "-n", str(image), f"+words={words}", f"+operands={operands}"], "vvp on tb_pipeline.v",
               folder)
    if ran.returncode:
        raise VerilogError(f"tb_pipeline.v with {Path(design).name} stopped with exit status {ran.returncode}:\n"
                           f"{ran.stdout}{ran.stderr}")
    return ran.stdout


def checksum_errors(folder, design=committed("array_demo")):
    text = simulate_array(folder, design)
    return text, pipeline_errors(text, read_hex(WORDS), read_hex(OPERANDS))


ERROR = re.compile(r"^stage (?P<stage>\d+), word (?P<word>\d+): Y=(?P<y>\S+) Y_N=(?P<y_n>\S+)"
                   r"(?:, expected Y=(?P<want>[01]+) Y_N=[01]+| is not a logic level)$")


def judged(errors):
    """Each error of the checksum check as (stage, word) to its groups; an error of another form fails."""
    found = {}
    for error in errors:
        match = ERROR.match(error)
        assert match, error
        found[int(match["stage"]), int(match["word"])] = match.groupdict()
    return found


def every_word(stages):
    return {(stage, word) for stage in stages for word in range(len(read_hex(WORDS)))}


def written_demo(folder, stages):
    design = Path(folder) / "array_demo.v"
    design.write_text(array.verilog(datapath("array_demo", stages)))
    return design


# array_demo against the checksum

def test_words_reach_every_state():
    words, operands = read_hex(WORDS), read_hex(OPERANDS)
    assert len(words) == 16 and len(operands) == STAGES * len(words)
    count = len(words)
    for stage in range(STAGES):
        for bit in range(BITS):
            states = set()
            for index, running in enumerate(words):
                for before in range(stage):
                    running ^= operands[before * count + index]
                states.add(((running >> bit) & 1, (operands[stage * count + index] >> bit) & 1))
            assert states == {(0, 0), (0, 1), (1, 0), (1, 1)}, (stage, bit)


def test_demo_checksum(tmp_path):
    text, errors = checksum_errors(tmp_path)
    assert errors == []
    assert text.count("CREST ") == STAGES * len(read_hex(WORDS))


def test_crossed_operand_bit_is_caught(tmp_path):
    stage, bit = 3, 2
    design = written_demo(tmp_path, replaced(stage, crossed=(bit,)))
    assert ".B(K3_2_N), .B_N(K3_2)" in design.read_text()

    found = judged(checksum_errors(tmp_path, design)[1])
    assert set(found) == every_word(range(stage, STAGES))
    for where, groups in found.items():
        assert groups["want"] is not None, (where, groups)
        assert int(groups["y"], 2) ^ int(groups["want"], 2) == 1 << bit, (where, groups)
        assert int(groups["y"], 2) ^ int(groups["y_n"], 2) == (1 << BITS) - 1, (where, groups)


def test_stage_on_phase_before_its_own_is_caught(tmp_path):
    # Stage 3 on PC2 samples its A pair in the step in which stage 2 starts to drive it, and Icarus gives
    # it the z from before the edge, so it holds x and passes x on. By the crest of PC3, where the bench
    # judges it, it has fallen to z.
    stage = 3
    design = written_demo(tmp_path, replaced(stage, phase=2))
    assert ".PC(PC2)" in design.read_text().split("R3C1 (")[1].splitlines()[0]

    found = judged(checksum_errors(tmp_path, design)[1])
    assert set(found) == every_word(range(stage, STAGES))
    for (number, _), groups in found.items():
        level = "z" if number == stage else "x"
        assert (groups["y"], groups["y_n"], groups["want"]) == (level * BITS, level * BITS, None), groups


def test_bench_refuses_short_words(tmp_path):
    short = tmp_path / "short.hex"
    short.write_text("// fifteen words\n" + " ".join(f"{word:x}" for word in read_hex(WORDS)[:-1]) + "\n")
    with pytest.raises(VerilogError, match=r"(?s)stopped with exit status 1.*short\.hex holds fewer than 16 words"):
        simulate_array(tmp_path, words=short)


def test_bench_refuses_missing_and_garbled_operands(tmp_path):
    with pytest.raises(VerilogError, match=r"(?s)stopped with exit status 1.*Unable to open"):
        simulate_array(tmp_path, operands=tmp_path / "missing.hex")
    garbled = tmp_path / "garbled.hex"
    garbled.write_text(OPERANDS.read_text().replace("d 2 7", "d q 7", 1))
    with pytest.raises(VerilogError, match=r"(?s)stopped with exit status 1.*Invalid input character: q"):
        simulate_array(tmp_path, operands=garbled)


def test_bench_needs_an_array(tmp_path):
    with pytest.raises(VerilogError, match="does not exist"):
        simulate_array(tmp_path, tmp_path / "array_demo.v")
    broken = tmp_path / "array_demo.v"
    broken.write_text(committed("array_demo").read_text().replace("endmodule", ""))
    with pytest.raises(VerilogError, match="does not compile cleanly"):
        simulate_array(tmp_path, broken)


# committed Verilog

def test_every_committed_array_has_a_description():
    assert sorted(path.parent.name for path in (ROOT / "cells").glob("array_*/array_*.v")) == sorted(array.NAMES)


@pytest.mark.parametrize("name", array.NAMES)
def test_committed_verilog_is_generated(tmp_path, name):
    generated = array.verilog(array.get(name))
    assert committed(name).read_text() == generated

    done = command("verilog", name, "--out", str(tmp_path / f"{name}.v"))
    assert done.returncode == 0, done.stderr
    assert (tmp_path / f"{name}.v").read_text() == generated


# the description

@pytest.mark.parametrize("stages, bits, message", [
    (replaced(3, cell="nokit_xor2"), 4, r"array_demo stage 3: no cell 'nokit_xor2' in the cell table \(js_ecrl_xor2"),
    (replaced(3, cell=TAP), 4, r"array_demo stage 3: js_tap is no two-input logic slice with ports A A_N B B_N Y"),
    (replaced(3, phase=4), 4, r"array_demo stage 3: phase 4 is unknown; the phases are 0 to 3 \(PC0 to PC3\)"),
    (replaced(3, phase=-1), 4, r"array_demo stage 3: phase -1 is unknown"),
    (replaced(3, phase=3.0), 4, r"array_demo stage 3: phase 3\.0 is unknown"),
    (replaced(3, phase="3"), 4, r"array_demo stage 3: phase '3' is unknown"),
    (replaced(3, phase=True), 4, r"array_demo stage 3: phase True is unknown"),
    (array.DEMO_STAGES, 3, r"array_demo: 3 bits; a jouleslice pipeline is 4 bits wide"),
    (array.DEMO_STAGES, 5, r"array_demo: 5 bits; a jouleslice pipeline is 4 bits wide"),
    (replaced(3, crossed=(4,)), 4, r"array_demo row 3: crossed bit 4 is no bit of the row"),
    (replaced(3, crossed=(1, -1)), 4, r"array_demo row 3: crossed bit -1 is no bit of the row"),
    (replaced(3, operand="K2"), 4, r"array_demo: operand K2 of stage 3 is the operand K2 of stage 2"),
    (replaced(0, operand="K7"), 4, r"array_demo: operand K7 of stage 7 is the operand K7 of stage 0"),
    (replaced(3, operand="3K"), 4, r"array_demo stage 3: operand '3K' is no name"),
    ((), 4, r"array_demo has no stage"),
])
def test_description_refuses(stages, bits, message):
    with pytest.raises(ArrayError, match=message):
        datapath("array_demo", stages, bits)


@pytest.mark.parametrize("changes", [{"phase": 0}, {"phase": 3}, {"crossed": (0,)}, {"crossed": (3,)}])
def test_description_takes_the_limits(changes):
    stages = replaced(3, **changes)
    assert datapath("array_demo", stages).rows[3] == Row((TAP, *[stages[3].cell] * BITS), stages[3].phase, "K3",
                                                         stages[3].crossed)


def test_wrong_phase_stays_buildable(tmp_path):
    demo = datapath("array_demo", replaced(3, phase=2))
    assert [row.phase for row in demo.rows] == [0, 1, 2, 2, 0, 1, 2, 3]

    netlist = tmp_path / "array_demo.spice"
    netlist.write_text(array.spice(demo, stand_in_netlists(tmp_path)))
    assert "XR3C1 S2_Y0 S2_Y0_N K3_0 K3_0_N S3_Y0 S3_Y0_N PC2 VBN VSS js_pfal_xor2_iso\n" in netlist.read_text()
    assert "XR3C0 PC2 PC0 PC1 PC2 PC3 VBN VSS js_tap\n" in netlist.read_text()

    design = written_demo(tmp_path, replaced(3, phase=2))
    assert "\tjs_pfal_xor2_iso R3C1 (.A(S2_Y0), .A_N(S2_Y0_N), .B(K3_0), .B_N(K3_0_N), .Y(S3_Y0), .Y_N(S3_Y0_N), " \
           ".PC(PC2), .VBN(VBN), .VSS(VSS));\n" in design.read_text()


def test_unknown_array():
    assert command("names").stdout == "array_demo array_abut\n"
    with pytest.raises(ArrayError, match=r"no array 'nokit'; the arrays are array_demo, array_abut"):
        array.get("nokit")
    done = command("ports", "nokit")
    assert done.returncode == 1 and done.stdout == ""
    assert "array: no array 'nokit'" in done.stderr


# port order

DEMO_PORTS = (
    [f"A{bit}{rail}" for bit in range(BITS) for rail in ("", "_N")]
    + [f"K{stage}_{bit}{rail}" for stage in range(STAGES) for bit in range(BITS) for rail in ("", "_N")]
    + [f"Y{bit}{rail}" for bit in range(BITS) for rail in ("", "_N")]
    + ["PC0", "PC1", "PC2", "PC3", "VBN", "VSS"])


def test_demo_port_order():
    assert [port.name for port in array.get("array_demo").ports] == DEMO_PORTS
    assert [port.name for port in array.get("array_abut").ports] == DEMO_PORTS[-6:]


@pytest.mark.parametrize("name", array.NAMES)
def test_generators_agree_on_ports(tmp_path, name):
    described = array.get(name)
    order = [port.name for port in described.ports]

    netlist = array.spice(described, stand_in_netlists(tmp_path))
    heads = [line for line in netlist.splitlines() if line.split()[:2] == [".subckt", name]]
    assert len(heads) == 1
    assert heads[0].split()[2:] == order

    verilog = array.verilog(described)
    module = re.search(rf"^module {name} \((.*)\);$", verilog, re.M)
    assert module and module[1].split(", ") == order
    for direction in ("input", "output", "inout"):
        declared = re.search(rf"^\t{direction} (.*);$", verilog, re.M)
        names = [port.name for port in described.ports if port.direction == direction]
        assert (declared[1].split(", ") if declared else []) == names, direction

    done = command("ports", name)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == order

    done = command("netlist", name, "--netlists", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout == netlist


# slice netlists

def test_spice_needs_every_slice_netlist(tmp_path):
    folder = stand_in_netlists(tmp_path)
    (folder / "js_pfal_xor2.spice").unlink()
    with pytest.raises(ArrayError, match=r"no schematic netlist \S*js_pfal_xor2\.spice of js_pfal_xor2"):
        array.spice(array.get("array_demo"), folder)
    done = command("netlist", "array_demo", "--netlists", str(folder))
    assert done.returncode == 1 and "array: no schematic netlist" in done.stderr


@pytest.mark.parametrize("ports", [
    "A_N A B B_N Y Y_N PC VBN VSS",
    "A A_N B B_N Y_N Y PC VBN VSS",
    "A A_N B B_N Y Y_N PC VSS",
    "A A_N B B_N Y Y_N PC VBN VSS VDD",
])
def test_spice_refuses_other_ports(tmp_path, ports):
    folder = stand_in_netlists(tmp_path)
    (folder / "js_ecrl_xor2.spice").write_text(f".subckt js_ecrl_xor2 {ports}\n.ends\n")
    with pytest.raises(ArrayError, match=r"js_ecrl_xor2\.spice: the ports of js_ecrl_xor2 are not those of the cell"):
        array.spice(array.get("array_demo"), folder)


@pytest.mark.parametrize("text", [
    ".subckt js_tap PC PC0 PC1 PC2 PC3 VBN VSS\n",
    ".subckt js_ecrl_xor2 PC PC0 PC1 PC2 PC3 VBN VSS\n.ends\n",
    "",
])
def test_spice_refuses_garbled_netlist(tmp_path, text):
    folder = stand_in_netlists(tmp_path)
    (folder / "js_tap.spice").write_text(text)
    with pytest.raises(ArrayError, match=r"js_tap\.spice holds no whole \.subckt js_tap"):
        array.spice(array.get("array_demo"), folder)


# abutment

def abutment_pairs(described):
    """Ordered pairs of cells side by side in a row, and one above the other at the x of the tap's edge."""
    beside, above = set(), set()
    by_place = {(instance.row, instance.column): instance for instance in described.instances}
    for instance in described.instances:
        right = by_place.get((instance.row, instance.column + 1))
        if right:
            assert right.x_um == pytest.approx(instance.x_um + array.width(instance.cell))
            beside.add((instance.cell, right.cell))
        if instance.x_um == pytest.approx(TEMPLATE.tap_width_um):
            upper = [other for other in described.instances if other.row == instance.row + 1
                     and other.x_um == pytest.approx(instance.x_um)]
            above |= {(instance.cell, other.cell) for other in upper}
    return beside, above


@pytest.mark.parametrize("cells", [CELLS, ("js_pfal_xor2", TAP)])
def test_abutment_pairs(cells):
    described = array.abutment("array_abut", cells)
    beside, above = abutment_pairs(described)
    every = set(itertools.product(cells, repeat=2))
    assert every <= beside
    assert every <= above


@pytest.mark.parametrize("cells", [CELLS, ("js_pfal_xor2", TAP)])
def test_abutment_rows(cells):
    described = array.abutment("array_abut", cells)
    assert len(described.rows) == len(cells) ** 2 + 2
    for number, row in enumerate(described.rows):
        assert row.cells[0] == TAP
        assert row.phase == number % 4
        instances = described.row_instances(number)
        assert [instance.cell for instance in instances] == list(row.cells)
        assert instances[0].x_um == 0
        assert {instance.nets["PC"] for instance in instances} == {f"PC{number % 4}"}


def test_library_abutment_is_every_cell():
    assert array.get("array_abut") == array.abutment("array_abut", CELLS)


@pytest.mark.parametrize("cells, message", [
    ((), r"array_abut has no cell"),
    (("js_ecrl_xor2", "nokit_xor2"), r"array_abut: no cell 'nokit_xor2' in the cell table"),
])
def test_abutment_refuses(cells, message):
    with pytest.raises(ArrayError, match=message):
        array.abutment("array_abut", cells)


# placement

# A tap is 4.80 um wide and a slice 6.72 um, so every origin lies on a 0.96 um grid. A slice offset from
# the one below can land Y on A_N or Y_N on A, but never reaches B or B_N, which sit 0.48 um off that grid.
LOW_RIGHT = (TAP, "js_ecrl_xor2", "js_ecrl_xor2", "js_ecrl_xor2")   # last slice at 18.24 um
HIGH_RIGHT = (TAP, TAP, TAP, TAP, "js_pfal_xor2")                  # slice at 19.20 um


def test_offsets_reach_only_a_pins():
    origins = {round(a * TEMPLATE.tap_width_um + b * TEMPLATE.bit_pitch_um, 6) for a in range(8) for b in range(8)}
    offsets = {round(high - low, 6) for high in origins for low in origins}
    landings = {(top, bottom) for top, x in array.TOP_PINS.items() for bottom, y in array.BOTTOM_PINS.items()
                if round(x - y, 6) in offsets}
    assert landings == {("Y", "A"), ("Y_N", "A_N"), ("Y", "A_N"), ("Y_N", "A")}


def test_misaligned_slice_above_is_refused():
    with pytest.raises(ArrayError, match=r"^skew: Y_N of js_ecrl_xor2 in row 0 at x = 18\.24 um lands on A of "
                                         r"js_pfal_xor2 in row 1 at x = 19\.2 um$"):
        array._place("skew", (Row(LOW_RIGHT, 0), Row(HIGH_RIGHT, 1)))


def test_misaligned_slice_below_is_refused():
    low = (TAP, TAP, TAP, TAP, "js_pfal_xor2_iso")
    with pytest.raises(ArrayError, match=r"^skew: Y of js_pfal_xor2_iso in row 0 at x = 19\.2 um lands on A_N of "
                                         r"js_ecrl_xor2 in row 1 at x = 18\.24 um$"):
        array._place("skew", (Row(low, 0), Row(LOW_RIGHT, 1)))


# the lower tap at 24.96 um puts its PC0 trunk on the PC1 trunk of the upper one at 24.00 um
SKEWED_TAPS = (Row((*LOW_RIGHT, TAP), 0), Row((TAP,) * 6, 1))


def test_misaligned_tap_is_refused():
    with pytest.raises(ArrayError, match=r"^skew: PC0 of js_tap in row 0 at x = 24\.96 um lands on PC\d of js_tap "
                                         r"in row 1 at x = 24 um$"):
        array._place("skew", SKEWED_TAPS)


@pytest.mark.parametrize("low, high", [
    ((TAP, TAP, "js_ecrl_xor2"), (TAP, "js_pfal_xor2", "js_pfal_xor2")),
    ((TAP, "js_ecrl_xor2", "js_ecrl_xor2"), (TAP, TAP, "js_pfal_xor2")),
])
def test_slices_two_steps_apart_are_placed(low, high):
    instances = array._place("skew", (Row(low, 0), Row(high, 1)))
    assert [instance.x_um for instance in instances] == pytest.approx(
        [x for row in (low, high) for x in array._origins(Row(row, 0))])


def test_stacked_slice_takes_a_from_y_below():
    instances = array._place("stack", (Row((TAP, "js_ecrl_xor2"), 0), Row((TAP, "js_pfal_xor2"), 1)))
    low, high = instances[1], instances[3]
    assert (high.nets["A"], high.nets["A_N"]) == (low.nets["Y"], low.nets["Y_N"]) == ("S0_Y0", "S0_Y0_N")
    assert (high.nets["PC"], low.nets["PC"]) == ("PC1", "PC0")


# what the description refuses

@pytest.mark.parametrize("crossed", [(1.5,), (True,)])
def test_crossed_bit_is_a_whole_number(crossed):
    with pytest.raises(ArrayError, match=r"crossed bit"):
        datapath("array_demo", replaced(3, crossed=crossed))


@pytest.mark.parametrize("crossed", [2, ("1",)])
def test_crossed_is_a_list_of_bits(crossed):
    with pytest.raises(ArrayError, match=r"crossed"):
        datapath("array_demo", replaced(3, crossed=crossed))


def test_misaligned_tap_names_the_trunk_it_meets():
    with pytest.raises(ArrayError, match=r"PC0 of js_tap in row 0 at x = 24\.96 um lands on PC1 of js_tap"):
        array._place("skew", SKEWED_TAPS)


def test_abutment_of_one_cell():
    described = array.abutment("array_abut", ("js_ecrl_xor2_iso",))
    assert set(itertools.product(("js_ecrl_xor2_iso",), repeat=2)) <= abutment_pairs(described)[1]


def test_shared_operand_is_named():
    with pytest.raises(ArrayError, match=r"K2 .*stages 2 and 3"):
        datapath("array_demo", replaced(3, operand="K2"))


def test_operands_differ_beyond_case():
    with pytest.raises(ArrayError, match=r"operand"):
        datapath("array_demo", replaced(3, operand="k2"))


def test_operand_is_a_verilog_name():
    with pytest.raises(ArrayError, match=r"operand"):
        datapath("array_demo", replaced(3, operand="K\u00e43"))


@pytest.mark.parametrize("name", ["array demo", "js_tap", "js_ecrl_xor2"])
def test_array_name_is_checked(name):
    with pytest.raises(ArrayError, match=re.escape(name)):
        datapath(name, array.DEMO_STAGES)


# the deliberate test bugs of the array faults

def patched_description(tmp_path, patch):
    """jouleslice/array.py with one fault patch applied to a copy, loaded as a module of its own."""
    (tmp_path / "jouleslice").mkdir()
    shutil.copy(ROOT / "jouleslice" / "array.py", tmp_path / "jouleslice")
    apply_fault(tmp_path, patch)
    spec = importlib.util.spec_from_file_location(f"array_{patch}", tmp_path / "jouleslice" / "array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def changed_lines(first, second):
    return sorted(set(first.splitlines()) ^ set(second.splitlines()))


def test_wrong_phase_moves_one_inner_stage_to_the_phase_before(tmp_path):
    faulted = patched_description(tmp_path, "wrong_phase")
    moved = [index for index, (clean, stage) in enumerate(zip(array.DEMO_STAGES, faulted.DEMO_STAGES))
             if dataclasses.astuple(clean) != dataclasses.astuple(stage)]
    assert moved == [5]
    assert faulted.DEMO_STAGES[5].phase == (array.DEMO_STAGES[5].phase - 1) % array.PHASES
    netlists = stand_in_netlists(tmp_path)
    clean = array.spice(array.get("array_demo"), netlists)
    wrong = faulted.spice(faulted.get("array_demo"), netlists)
    assert all(line.startswith("XR5C") for line in changed_lines(clean, wrong))
    assert "XR5C0 PC0 PC0 PC1 PC2 PC3 VBN VSS js_tap" in wrong


def test_swapped_rails_crosses_one_inner_slice(tmp_path):
    faulted = patched_description(tmp_path, "swapped_rails")
    netlists = stand_in_netlists(tmp_path)
    clean = array.spice(array.get("array_demo"), netlists)
    crossed = faulted.spice(faulted.get("array_demo"), netlists)
    assert changed_lines(clean, crossed) == sorted([
        "XR4C3 S3_Y2 S3_Y2_N K4_2 K4_2_N S4_Y2 S4_Y2_N PC0 VBN VSS js_ecrl_xor2",
        "XR4C3 S3_Y2 S3_Y2_N K4_2_N K4_2 S4_Y2 S4_Y2_N PC0 VBN VSS js_ecrl_xor2"])
