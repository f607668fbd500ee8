"""The Verilog models of the cells and their generator, in testbenches under Icarus Verilog and Verilator."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from jouleslice import cells as cell_table
from jouleslice import verilog
from jouleslice.cells import Cell
from jouleslice.verilog import Arc, SetupHold, VerilogError as GeneratorError

ROOT = Path(__file__).resolve().parents[1]
XOR2_CELLS = tuple(cell_table.names("logic"))
ALL_CELLS = tuple(cell_table.names())
TAP_PORTS = list(cell_table.entry("js_tap").ports)


def model_path(cell, folder=ROOT / "cells"):
    return Path(folder) / cell / f"{cell}.v"


MODEL = model_path("js_ecrl_xor2")
LIBRARY = ROOT / "lib" / "jouleslice_tt_1p20V_27C.lib"
CASES = ROOT / "tests" / "cases" / "verilog"
NAIVE = CASES / "naive_ecrl_xor2.v"
WORDS = CASES / "pipeline_words.hex"
OPERANDS = CASES / "pipeline_operands.hex"
LEGAL = [(a, b) for a in "01" for b in "01"]


class VerilogError(RuntimeError):
    """A testbench that does not compile, stops early or prints nothing to judge."""


def _run(argv, what, folder):
    try:
        return subprocess.run(argv, capture_output=True, text=True, timeout=120, cwd=folder)
    except FileNotFoundError:
        raise VerilogError(f"{argv[0]} is not on PATH, so {what} cannot run") from None
    except subprocess.TimeoutExpired:
        raise VerilogError(f"{what} ran for more than 120 s") from None


# Icarus Verilog parses timing checks without running them, and under -gspecify it warns once for each.
TIMING_CHECK_WARNING = re.compile(r"^(?P<path>.+):(?P<line>\d+): warning: Timing checks are not supported\.\s*$")


def compiler_complaints(said, model, flags=()):
    """What iverilog said of a model beyond the one warning under -gspecify for each $setuphold line."""
    lines = [line for line in said.splitlines() if line.strip()]
    if "-gspecify" not in flags:
        return lines
    checks = [number for number, line in enumerate(Path(model).read_text().splitlines(), 1)
              if line.lstrip().startswith("$setuphold")]
    warned = [int(match["line"]) for line in lines
              if (match := TIMING_CHECK_WARNING.match(line)) and match["path"] == str(model)]
    complaints = [line for line in lines if not ((match := TIMING_CHECK_WARNING.match(line))
                                                 and match["path"] == str(model) and int(match["line"]) in checks)]
    if sorted(warned) != checks:
        complaints.append(f"iverilog warned of timing checks at lines {sorted(warned)} of {Path(model).name}, "
                          f"whose $setuphold lines are {checks}")
    return complaints


def simulate(bench, folder, model=MODEL, cell=None, plusargs=(), flags=()):
    """Compiles a testbench with a model under iverilog -Wall, runs it in vvp and returns what it printed."""
    bench, model = Path(bench), Path(model)
    for source in (model, bench):
        if not source.is_file():
            raise VerilogError(f"{source} does not exist")
    image = Path(folder) / f"{bench.stem}.vvp"
    argv = ["iverilog", "-g2012", "-Wall", *flags, "-s", bench.stem, "-o", str(image)]
    if cell:
        argv.append(f"-DCELL={cell}")
    compiled = _run([*argv, str(model), str(bench)], f"iverilog on {bench.name}", folder)
    said = (compiled.stdout + compiled.stderr).strip()
    if compiled.returncode or compiler_complaints(said, model, flags):
        raise VerilogError(f"{bench.name} with {model.name} does not compile cleanly under iverilog -Wall "
                           f"(exit status {compiled.returncode}):\n{said}")

    ran = _run(["vvp", "-n", str(image), *plusargs], f"vvp on {bench.name}", folder)
    if ran.returncode:
        raise VerilogError(f"{bench.name} with {model.name} stopped with exit status {ran.returncode}:\n"
                           f"{ran.stdout}{ran.stderr}")
    return ran.stdout


def rows(text, pattern, bench):
    """The named groups of every printed line that matches; a run with none is an error."""
    found = [match.groupdict() for match in re.finditer(pattern, text, re.M)]
    if not found:
        raise VerilogError(f"{bench} printed no line to judge:\n{text}")
    return found


def read_hex(path):
    """Whitespace-separated hexadecimal words, with // comments, as $readmemh reads them."""
    values = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        for word in line.split("//")[0].split():
            try:
                values.append(int(word, 16))
            except ValueError:
                raise VerilogError(f"{Path(path).name}, line {number}: {word!r} is not a hexadecimal word") from None
    if not values:
        raise VerilogError(f"{Path(path).name} holds no words")
    return values


def pipeline_errors(text, words, operands):
    """Every stage's outputs at its own crest against the running XOR of the input word and the operands."""
    header = re.search(r"^PIPELINE stages=(\d+) bits=(\d+) words=(\d+)$", text, re.M)
    if not header:
        raise VerilogError(f"the pipeline bench printed no PIPELINE line:\n{text}")
    stages, bits, count = map(int, header.groups())
    if count != len(words) or stages * count != len(operands):
        raise VerilogError(f"the bench runs {count} words through {stages} stages, but the files hold "
                           f"{len(words)} words and {len(operands)} operands")
    mask = (1 << bits) - 1

    expected = {}
    for index, word in enumerate(words):
        running = word
        for stage in range(stages):
            running ^= operands[stage * count + index]
            expected[stage, index] = running

    errors, seen = [], set()
    for match in re.finditer(r"^CREST stage=(\d+) word=(\d+) Y=(\S+) Y_N=(\S+)$", text, re.M):
        key, y, y_n = (int(match[1]), int(match[2])), match[3], match[4]
        where = f"stage {key[0]}, word {key[1]}"
        if key not in expected:
            errors.append(f"{where} is not in the sequence")
            continue
        if key in seen:
            errors.append(f"{where} was printed twice")
            continue
        seen.add(key)
        if len(y) != bits or len(y_n) != bits or set(y + y_n) - set("01"):
            errors.append(f"{where}: Y={y} Y_N={y_n} is not a logic level")
        elif int(y, 2) != expected[key] or int(y_n, 2) != expected[key] ^ mask:
            errors.append(f"{where}: Y={y} Y_N={y_n}, expected Y={expected[key]:0{bits}b} "
                          f"Y_N={expected[key] ^ mask:0{bits}b}")
    errors += [f"stage {stage}, word {index} was never judged" for stage, index in sorted(expected.keys() - seen)]
    return errors


def run_pipeline(folder, model=MODEL, cell=None):
    plusargs = (f"+words={WORDS}", f"+operands={OPERANDS}")
    text = simulate(CASES / "tb_pipeline.v", folder, model, cell, plusargs)
    return text, pipeline_errors(text, read_hex(WORDS), read_hex(OPERANDS))


# evaluation

@pytest.mark.parametrize("cell", XOR2_CELLS)
def test_evaluate(tmp_path, cell):
    found = rows(simulate(CASES / "tb_evaluate.v", tmp_path, model_path(cell), cell),
                 r"^EVALUATE A=(?P<a>\S) B=(?P<b>\S) Y=(?P<y>\S) Y_N=(?P<y_n>\S)$", "tb_evaluate")
    assert sorted((row["a"], row["b"]) for row in found) == LEGAL
    for row in found:
        y = int(row["a"]) ^ int(row["b"])
        assert (row["y"], row["y_n"]) == (str(y), str(1 - y)), row


# hold while PC is high

@pytest.mark.parametrize("cell", XOR2_CELLS)
def test_hold(tmp_path, cell):
    found = rows(simulate(CASES / "tb_hold.v", tmp_path, model_path(cell), cell),
                 r"^HOLD A=(?P<a>\S) B=(?P<b>\S) step=(?P<step>\w+) Y=(?P<y>\S) Y_N=(?P<y_n>\S)$", "tb_hold")
    steps = ["evaluated", "withdrawn", "released", "opposite", "same", "fallen"]
    for a, b in LEGAL:
        mine = [row for row in found if (row["a"], row["b"]) == (a, b)]
        assert [row["step"] for row in mine] == steps, (a, b)
        y = int(a) ^ int(b)
        for row in mine:
            want = ("z", "z") if row["step"] == "fallen" else (str(y), str(1 - y))
            assert (row["y"], row["y_n"]) == want, row


# z while PC is low

@pytest.mark.parametrize("cell", XOR2_CELLS)
def test_pc_low(tmp_path, cell):
    found = rows(simulate(CASES / "tb_pc_low.v", tmp_path, model_path(cell), cell),
                 r"^PC_LOW when=(?P<when>\w+) Y=(?P<y>\S) Y_N=(?P<y_n>\S)$", "tb_pc_low")
    whens = [row["when"] for row in found]
    assert whens.count("inputs") == 4 and whens.count("fallen") == 4 and whens.count("withdrawn") == 4
    assert {"start", "illegal"} <= set(whens)
    for row in found:
        assert (row["y"], row["y_n"]) == ("z", "z"), row


# illegal pairs at the rising edge

@pytest.mark.parametrize("cell", XOR2_CELLS)
def test_illegal_pair_gives_x(tmp_path, cell):
    found = rows(simulate(CASES / "tb_illegal.v", tmp_path, model_path(cell), cell),
                 r"^ILLEGAL pair=(?P<pair>\S{4}) phase=(?P<phase>\w+) Y=(?P<y>\S) Y_N=(?P<y_n>\S)$", "tb_illegal")
    pairs = {row["pair"] for row in found}
    assert {"0000", "1111", "0001", "1101", "0100", "0111", "x001", "zz01", "10x1", "01z0"} == pairs
    want = {"high": ("x", "x"), "low": ("z", "z"), "next": ("1", "0")}
    for pair in pairs:
        mine = [row for row in found if row["pair"] == pair]
        assert [row["phase"] for row in mine] == ["high", "low", "next"], pair
        for row in mine:
            assert (row["y"], row["y_n"]) == want[row["phase"]], row


# four-phase pipeline

@pytest.mark.parametrize("cell", XOR2_CELLS)
def test_pipeline(tmp_path, cell):
    text, errors = run_pipeline(tmp_path, model_path(cell), cell)
    assert errors == []
    assert text.count("CREST ") == len(read_hex(OPERANDS))


def test_pipeline_catches_naive_model(tmp_path):
    evaluated = rows(simulate(CASES / "tb_evaluate.v", tmp_path, NAIVE, "naive_ecrl_xor2"),
                     r"^EVALUATE A=(?P<a>\S) B=(?P<b>\S) Y=(?P<y>\S) Y_N=(?P<y_n>\S)$", "tb_evaluate")
    assert all(int(row["y"]) == int(row["a"]) ^ int(row["b"]) for row in evaluated)

    _, errors = run_pipeline(tmp_path, NAIVE, "naive_ecrl_xor2")
    assert errors
    assert any("not a logic level" in error for error in errors)


# the pipeline check

def crest_text(words, operands, stages, bits=2):
    mask, lines = (1 << bits) - 1, [f"PIPELINE stages={stages} bits={bits} words={len(words)}"]
    for index, running in enumerate(words):
        for stage in range(stages):
            running ^= operands[stage * len(words) + index]
            lines.append(f"CREST stage={stage} word={index} Y={running:0{bits}b} Y_N={running ^ mask:0{bits}b}")
    return "\n".join(lines) + "\n"


def alter(text, old, new):
    assert old in text, old
    return text.replace(old, new)


SMALL = ([1, 2], [3, 0, 2, 1])


def test_check_passes_right_chain():
    assert pipeline_errors(crest_text(*SMALL, stages=2), *SMALL) == []


def test_check_finds_one_wrong_bit():
    text = alter(crest_text(*SMALL, stages=2), "stage=1 word=1 Y=11 Y_N=00", "stage=1 word=1 Y=10 Y_N=01")
    assert pipeline_errors(text, *SMALL) == ["stage 1, word 1: Y=10 Y_N=01, expected Y=11 Y_N=00"]


def test_check_finds_rails_that_agree():
    text = alter(crest_text(*SMALL, stages=2), "stage=0 word=0 Y=10 Y_N=01", "stage=0 word=0 Y=10 Y_N=11")
    assert pipeline_errors(text, *SMALL) == ["stage 0, word 0: Y=10 Y_N=11, expected Y=10 Y_N=01"]


def test_check_finds_x_and_z():
    text = crest_text(*SMALL, stages=2)
    text = alter(text, "stage=0 word=1 Y=10 Y_N=01", "stage=0 word=1 Y=1x Y_N=01")
    text = alter(text, "stage=1 word=0 Y=00 Y_N=11", "stage=1 word=0 Y=00 Y_N=z1")
    errors = pipeline_errors(text, *SMALL)
    assert len(errors) == 2 and all("not a logic level" in error for error in errors)


def test_check_finds_missing_and_doubled_rows():
    lines = crest_text(*SMALL, stages=2).splitlines()
    assert pipeline_errors("\n".join(lines[:-1]), *SMALL) == ["stage 1, word 1 was never judged"]
    assert pipeline_errors("\n".join(lines + lines[-1:]), *SMALL) == ["stage 1, word 1 was printed twice"]
    assert pipeline_errors("\n".join(lines + ["CREST stage=2 word=0 Y=00 Y_N=11"]), *SMALL) == [
        "stage 2, word 0 is not in the sequence"]


def test_check_needs_a_header():
    with pytest.raises(VerilogError, match="no PIPELINE line"):
        pipeline_errors("", *SMALL)
    with pytest.raises(VerilogError, match="files hold"):
        pipeline_errors(crest_text(*SMALL, stages=2), [1], [3, 0])


def test_garbled_hex_file(tmp_path):
    garbled = tmp_path / "garbled.hex"
    garbled.write_text("// words\n1 2 q3\n")
    with pytest.raises(VerilogError, match=r"line 2: 'q3' is not a hexadecimal word"):
        read_hex(garbled)
    empty = tmp_path / "empty.hex"
    empty.write_text("// nothing\n")
    with pytest.raises(VerilogError, match="holds no words"):
        read_hex(empty)


# broken inputs

def test_garbled_model_does_not_compile(tmp_path):
    with pytest.raises(VerilogError, match=r"tb_evaluate\.v with garbled_ecrl_xor2\.v does not compile"):
        simulate(CASES / "tb_evaluate.v", tmp_path, CASES / "garbled_ecrl_xor2.v")


def test_garbled_bench_does_not_compile(tmp_path):
    with pytest.raises(VerilogError, match=r"tb_garbled\.v with js_ecrl_xor2\.v does not compile"):
        simulate(CASES / "tb_garbled.v", tmp_path)


def test_missing_model(tmp_path):
    with pytest.raises(VerilogError, match="does not exist"):
        simulate(CASES / "tb_evaluate.v", tmp_path, tmp_path / "nokit_xor2.v")


def test_silent_run_fails():
    with pytest.raises(VerilogError, match="printed no line to judge"):
        rows("tb_evaluate.v:30: $finish called at 160000 (1ps)\n", r"^EVALUATE (?P<rest>.*)$", "tb_evaluate")


def test_bench_that_stops_early(tmp_path):
    with pytest.raises(VerilogError, match="stopped with exit status"):
        simulate(CASES / "tb_pipeline.v", tmp_path, plusargs=(f"+words={WORDS}",))


# lint

@pytest.mark.parametrize("cell", ALL_CELLS)
def test_model_compiles_alone(tmp_path, cell):
    image = str(tmp_path / "model.vvp")
    done = _run(["iverilog", "-g2012", "-Wall", "-o", image, str(model_path(cell))], "iverilog", tmp_path)
    assert done.returncode == 0 and not (done.stdout + done.stderr).strip(), done.stdout + done.stderr


@pytest.mark.parametrize("cell", ALL_CELLS)
def test_verilator_lint(tmp_path, cell):
    argv = ["verilator", "--lint-only", "-Wall", "-Wno-UNUSEDSIGNAL", "-Wno-SPECIFYIGN", str(model_path(cell))]
    done = _run(argv, "verilator", tmp_path)
    assert done.returncode == 0 and not done.stderr.strip(), done.stderr


def verilator_warnings(model, folder, flags=()):
    """What verilator --lint-only -Wall says of a model, as 'KIND signal' for unused signals."""
    done = _run(["verilator", "--lint-only", "-Wall", "-Wno-fatal", *flags, str(model)], "verilator", folder)
    assert done.returncode == 0, done.stderr
    said = re.findall(r"^%(?:Warning|Error).*$", done.stderr, re.M)
    return sorted(re.sub(r"^%Warning-(\w+): .*: Signal is not used: '(\w+)'$", r"\1 \2", line) for line in said)


# VBN and VSS are ports of a slice that its function never reads, and a tap reads none of its ports, which is
# all the suppression above hides besides the specify paths that Verilator ignores.

@pytest.mark.parametrize("cell", XOR2_CELLS)
def test_verilator_warns_only_of_bias_ports(tmp_path, cell):
    warnings = verilator_warnings(model_path(cell), tmp_path, ("-Wno-SPECIFYIGN",))
    assert warnings == ["UNUSEDSIGNAL VBN", "UNUSEDSIGNAL VSS"]


def test_verilator_warns_only_of_tap_ports(tmp_path):
    assert verilator_warnings(model_path("js_tap"), tmp_path) == sorted(f"UNUSEDSIGNAL {port}" for port in TAP_PORTS)


def test_tap_passes_plain_verilator_lint(tmp_path):
    done = _run(["verilator", "--lint-only", str(model_path("js_tap"))], "verilator", tmp_path)
    assert done.returncode == 0 and not done.stderr.strip(), done.stderr


# ports of the committed models

def declared(path):
    """Module name, port order and direction of each port of a model."""
    text = Path(path).read_text()
    header = re.search(r"^module (\w+) \(([^)]*)\);$", text, re.M)
    assert header, f"{path} has no module header"
    directions = {}
    for direction, names in re.findall(r"^\t(input|output) ([^;]+);$", text, re.M):
        directions.update((name.strip(), direction) for name in names.split(","))
    return header[1], [port.strip() for port in header[2].split(",")], directions


@pytest.mark.parametrize("cell", XOR2_CELLS)
def test_slice_ports(cell):
    name, ports, directions = declared(model_path(cell))
    wanted = list(cell_table.entry(cell).ports)
    assert (name, ports) == (cell, wanted)
    assert directions == {port: "output" if port in ("Y", "Y_N") else "input" for port in wanted}


def test_tap_ports():
    name, ports, directions = declared(model_path("js_tap"))
    assert (name, ports) == ("js_tap", TAP_PORTS)
    assert directions == dict.fromkeys(TAP_PORTS, "input")
    assert "// Function" not in model_path("js_tap").read_text()


# the generator

def generate(*arguments, module="jouleslice.verilog"):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          capture_output=True, text=True, timeout=60, cwd=ROOT)


def test_committed_models_are_generated():
    done = generate("--check", "--lib", LIBRARY, module="jouleslice.specify")
    assert done.returncode == 0 and not done.stderr, done.stderr


@pytest.mark.parametrize("cell", ALL_CELLS)
def test_model_says_it_is_generated(cell):
    first = model_path(cell).read_text().splitlines()[0]
    assert first.startswith("// Generated by python3 -m jouleslice.specify from cells/cells.toml"), first


@pytest.fixture
def written(tmp_path, capsys):
    assert verilog.main(["--cells-dir", str(tmp_path)]) == 0
    capsys.readouterr()
    return tmp_path


def test_check_passes_fresh_models(written, capsys):
    assert verilog.main(["--check", "--cells-dir", str(written)]) == 0
    assert capsys.readouterr().err == ""


def test_check_finds_edited_line(written, capsys):
    path = model_path("js_pfal_xor2", written)
    lines = path.read_text().splitlines(keepends=True)
    assert lines[17] == "\t\t\tstate <= A ^ B;\n"
    lines[17] = "\t\t\tstate <= A & B;\n"
    path.write_text("".join(lines))
    assert verilog.main(["--check", "--cells-dir", str(written)]) == 1
    said = capsys.readouterr().err.splitlines()
    assert said == [f"verilog: js_pfal_xor2: {path} differs from the generated model from line 18; "
                    "run python3 -m jouleslice.verilog js_pfal_xor2"]


def test_check_finds_added_line_at_end(written, capsys):
    path = model_path("js_tap", written)
    count = len(path.read_text().splitlines())
    path.write_text(path.read_text() + "\n")
    assert verilog.main(["--check", "--cells-dir", str(written), "js_tap"]) == 1
    assert f"differs from the generated model from line {count + 1}" in capsys.readouterr().err


def test_check_finds_missing_model_and_writes_nothing(written, capsys):
    path = model_path("js_ecrl_xor2_iso", written)
    path.unlink()
    assert verilog.main(["--check", "--cells-dir", str(written)]) == 1
    assert capsys.readouterr().err.splitlines() == [f"verilog: js_ecrl_xor2_iso: {path} does not exist; "
                                                    "run python3 -m jouleslice.verilog js_ecrl_xor2_iso"]
    assert not path.exists()


def test_writing_leaves_other_files_alone(tmp_path, capsys):
    symbol = tmp_path / "js_tap" / "js_tap.sym"
    symbol.parent.mkdir()
    symbol.write_text("v {xschem version=3.4.5}\n")
    assert verilog.main(["--cells-dir", str(tmp_path), "js_tap"]) == 0
    assert symbol.read_text() == "v {xschem version=3.4.5}\n"
    assert sorted(path.name for path in symbol.parent.iterdir()) == ["js_tap.sym", "js_tap.v"]

    stamp = model_path("js_tap", tmp_path).stat().st_mtime_ns
    assert verilog.main(["--cells-dir", str(tmp_path), "js_tap"]) == 0
    assert "is up to date" in capsys.readouterr().out
    assert model_path("js_tap", tmp_path).stat().st_mtime_ns == stamp


@pytest.mark.parametrize("check", [(), ("--check",)])
def test_unknown_cell_fails(tmp_path, check):
    done = generate(*check, "--cells-dir", tmp_path, "js_tap", "nokit_xor2")
    assert done.returncode == 2
    assert "verilog: unknown cell nokit_xor2; the table holds js_ecrl_xor2" in done.stderr
    assert list(tmp_path.iterdir()) == []

    with pytest.raises(GeneratorError, match="nokit_xor2: unknown cell"):
        verilog.model("nokit_xor2")


# functions added to the table later

def logic_cell(name, inputs, function):
    """A slice of the table's form with the true inputs given, and Y as the function."""
    pairs = (*((rail, f"{rail}_N") for rail in inputs), ("Y", "Y_N"))
    ports = (*(rail for pair in pairs for rail in pair), "PC", "VBN", "VSS")
    legal = " & ".join(f"({rail} ^ {rail}_N)" for rail in inputs) if len(inputs) > 1 else f"{inputs[0]} ^ {inputs[0]}_N"
    return Cell(name, "ecrl", False, ports, pairs, ("Y", "Y_N"), legal, function, "")


def test_and2_from_its_function(tmp_path):
    model = tmp_path / "js_ecrl_and2.v"
    model.write_text(verilog.slice_model(logic_cell("js_ecrl_and2", ("A", "B"), "A & B")))
    found = rows(simulate(CASES / "tb_evaluate.v", tmp_path, model, "js_ecrl_and2"),
                 r"^EVALUATE A=(?P<a>\S) B=(?P<b>\S) Y=(?P<y>\S) Y_N=(?P<y_n>\S)$", "tb_evaluate")
    assert sorted((row["a"], row["b"]) for row in found) == LEGAL
    for row in found:
        y = int(row["a"]) & int(row["b"])
        assert (row["y"], row["y_n"]) == (str(y), str(1 - y)), row


def test_inv_from_its_function(tmp_path):
    model = tmp_path / "js_ecrl_inv.v"
    model.write_text(verilog.slice_model(logic_cell("js_ecrl_inv", ("A",), "~A")))
    assert declared(model)[1] == "A A_N Y Y_N PC VBN VSS".split()
    assert "\t\tif (A ^ A_N)\n\t\t\tstate <= ~A;\n" in model.read_text()
    assert verilator_warnings(model, tmp_path) == ["UNUSEDSIGNAL VBN", "UNUSEDSIGNAL VSS"]


# timing arcs

ARCS = (
    Arc("posedge", "PC", "Y", (0.25, 0.3, 0.1, 0.2, 0.3, 0.1), {"A": 0, "B": 1}),
    Arc("negedge", "PC", "Y_N", (0.5,)),
)


def test_timing_block(tmp_path):
    text = verilog.model("js_ecrl_xor2", ARCS)
    assert text.endswith("""\tnotif1 (Y_N, state, PC);

\t// Timing

\tspecify
\t\tif ((A == 1'b0) && (B == 1'b1))
\t\t\t(posedge PC => (Y : PC)) = (0.250,0.300,0.100,0.200,0.300,0.100);
\t\t(negedge PC => (Y_N : PC)) = (0.500);
\tendspecify

endmodule
`endcelldefine
""")
    model = tmp_path / "js_ecrl_xor2.v"
    model.write_text(text)

    # Verilator ignores specify paths, as it does the kit's, and says so.
    warnings = verilator_warnings(model, tmp_path)
    ignored = [line for line in warnings if line.startswith("%Warning-SPECIFYIGN")]
    assert ignored
    assert [line for line in warnings if line not in ignored] == ["UNUSEDSIGNAL VBN", "UNUSEDSIGNAL VSS"]

    assert run_pipeline(tmp_path, model, "js_ecrl_xor2")[1] == []


def test_timed_model_under_specify_delays(tmp_path):
    model = tmp_path / "js_ecrl_xor2.v"
    model.write_text(verilog.model("js_ecrl_xor2", ARCS))
    found = rows(simulate(CASES / "tb_evaluate.v", tmp_path, model, "js_ecrl_xor2", flags=("-gspecify",)),
                 r"^EVALUATE A=(?P<a>\S) B=(?P<b>\S) Y=(?P<y>\S) Y_N=(?P<y_n>\S)$", "tb_evaluate")
    for row in found:
        y = int(row["a"]) ^ int(row["b"])
        assert (row["y"], row["y_n"]) == (str(y), str(1 - y)), row


def test_main_passes_arcs(written, capsys):
    arcs = {"js_pfal_xor2": ARCS}
    assert verilog.main(["--cells-dir", str(written), "js_pfal_xor2"], arcs) == 0
    assert "\t// Timing\n" in model_path("js_pfal_xor2", written).read_text()
    assert verilog.main(["--check", "--cells-dir", str(written)], arcs) == 0
    assert verilog.main(["--check", "--cells-dir", str(written)]) == 1
    assert "js_pfal_xor2.v differs from the generated model from line 25" in capsys.readouterr().err


@pytest.mark.parametrize("arc, message", [
    (Arc("anyedge", "PC", "Y", (0.1,)), "edge 'anyedge' is neither posedge nor negedge"),
    (Arc("posedge", "Q", "Y", (0.1,)), "source 'Q' is not an input"),
    (Arc("posedge", "PC", "A", (0.1,)), "output 'A' is not an output"),
    (Arc("posedge", "PC", "Y", (0.1, 0.2, 0.3, 0.4)), "posedge PC to Y has 4 delays, and Verilog takes 1, 2, 3, 6, 12"),
    (Arc("posedge", "PC", "Y", (0.1, -0.001)), "posedge PC to Y has a delay that is negative or no number"),
    (Arc("negedge", "PC", "Y_N", (float("nan"),)), "negedge PC to Y_N has a delay that is negative or no number"),
    (Arc("posedge", "PC", "Y", (0.1,), {"Y": 1}), "condition names 'Y', which is not an input"),
    (Arc("posedge", "PC", "Y", (0.1,), {"A": 2}), "condition sets A to 2, not 0 or 1"),
])
def test_bad_arc(arc, message):
    with pytest.raises(GeneratorError, match=re.escape(f"js_ecrl_xor2: arc {message}")):
        verilog.model("js_ecrl_xor2", [arc])


def test_ifnone_paths():
    arcs = (
        Arc("posedge", "PC", "Y", (0.25,), {"A": 0, "A_N": 1, "B": 1, "B_N": 0}),
        Arc("", "PC", "Y", (0.3, 0.3, 0.5, 0.3, 0.5, 0.3), ifnone=True),
        Arc("negedge", "PC", "Y_N", (0.5,), ifnone=True),
    )
    assert verilog.timing("js_ecrl_xor2", arcs, ("A", "A_N", "B", "B_N", "PC"), ("Y", "Y_N")) == [
        "", "\t// Timing", "", "\tspecify",
        "\t\tif ((A == 1'b0) && (A_N == 1'b1) && (B == 1'b1) && (B_N == 1'b0))",
        "\t\t\t(posedge PC => (Y : PC)) = (0.250);",
        "\t\tifnone",
        "\t\t\t(PC => Y) = (0.300,0.300,0.500,0.300,0.500,0.300);",
        "\t\tifnone",
        "\t\t\t(negedge PC => (Y_N : PC)) = (0.500);",
        "\tendspecify"]


@pytest.mark.parametrize("arcs, message", [
    ((Arc("", "PC", "Y", (0.1,), {"A": 1}, ifnone=True),), "arc PC to Y is ifnone and has a condition"),
    ((Arc("negedge", "PC", "Y", (0.1,)), Arc("", "PC", "Y", (0.1,), ifnone=True)),
     "path PC to Y is both unconditional and ifnone"),
    ((Arc("", "PC", "Y", (0.1, 0.2, 0.3, 0.4), ifnone=True),), "arc PC to Y has 4 delays"),
])
def test_bad_ifnone(arcs, message):
    with pytest.raises(GeneratorError, match=re.escape(f"js_ecrl_xor2: {message}")):
        verilog.model("js_ecrl_xor2", arcs)


def test_tap_takes_no_arcs(tmp_path, capsys):
    with pytest.raises(GeneratorError, match="js_tap: a tap has no function, so it takes no timing arcs"):
        verilog.model("js_tap", ARCS)
    assert verilog.main(["--cells-dir", str(tmp_path), "js_tap"], {"js_tap": ARCS}) == 1
    assert "takes no timing arcs" in capsys.readouterr().err
    assert not model_path("js_tap", tmp_path).exists()


# setup and hold limits

LIMITS = (SetupHold("posedge", "PC", "A", 0.523, -0.1), SetupHold("posedge", "PC", "B_N", -0.2104, 1.25))
RAILS_AND_CLOCK = ("A", "A_N", "B", "B_N", "PC")


def test_setuphold_lines():
    assert verilog.timing("js_ecrl_xor2", ARCS[1:], RAILS_AND_CLOCK, ("Y", "Y_N"), LIMITS) == [
        "", "\t// Timing", "", "\tspecify",
        "\t\t(negedge PC => (Y_N : PC)) = (0.500);",
        "\t\t$setuphold (posedge PC, A, 0.523, -0.100);",
        "\t\t$setuphold (posedge PC, B_N, -0.210, 1.250);",
        "\tendspecify"]


def test_limits_without_arcs():
    limits = (SetupHold("posedge", "PC", "B", -0.0004, 0),)
    assert verilog.timing("js_ecrl_xor2", (), RAILS_AND_CLOCK, ("Y", "Y_N"), limits) == [
        "", "\t// Timing", "", "\tspecify", "\t\t$setuphold (posedge PC, B, 0.000, 0.000);", "\tendspecify"]


@pytest.mark.parametrize("limit, message", [
    (SetupHold("anyedge", "PC", "A", 0.1, 0.1), "edge 'anyedge' is neither posedge nor negedge"),
    (SetupHold("posedge", "Q", "A", 0.1, 0.1), "'Q' is not an input (A A_N B B_N PC)"),
    (SetupHold("posedge", "PC", "Y", 0.1, 0.1), "'Y' is not an input"),
    (SetupHold("posedge", "PC", "PC", 0.1, 0.1), "checks a pin against itself"),
    (SetupHold("posedge", "PC", "A", float("nan"), 0.1), "has a limit that is no finite number: (nan, 0.1)"),
    (SetupHold("posedge", "PC", "A", 0.1, float("-inf")), "has a limit that is no finite number"),
    (SetupHold("posedge", "PC", "A", True, 0.1), "has a limit that is no finite number"),
    (SetupHold("posedge", "PC", "A", "0.1", 0.1), "has a limit that is no finite number"),
])
def test_bad_limit(limit, message):
    with pytest.raises(GeneratorError, match=re.escape(f"js_ecrl_xor2: $setuphold of {limit.data} to ")):
        verilog.model("js_ecrl_xor2", ARCS, (limit,))
    with pytest.raises(GeneratorError, match=re.escape(message)):
        verilog.model("js_ecrl_xor2", (), (limit,))


def test_tap_takes_no_limits():
    with pytest.raises(GeneratorError, match="js_tap: a tap has no function, so it takes no timing arcs or limits"):
        verilog.model("js_tap", (), LIMITS)


@pytest.fixture
def limited(tmp_path):
    model = tmp_path / "js_ecrl_xor2.v"
    model.write_text(verilog.model("js_ecrl_xor2", ARCS, LIMITS))
    return model


def test_model_with_limits_compiles(limited, tmp_path):
    image = str(tmp_path / "model.vvp")
    done = _run(["iverilog", "-g2012", "-Wall", "-o", image, str(limited)], "iverilog", tmp_path)
    assert done.returncode == 0 and not (done.stdout + done.stderr).strip(), done.stdout + done.stderr

    done = _run(["iverilog", "-g2012", "-Wall", "-gspecify", "-o", image, str(limited)], "iverilog", tmp_path)
    said = done.stdout + done.stderr
    assert done.returncode == 0
    assert len([line for line in said.splitlines() if TIMING_CHECK_WARNING.match(line)]) == len(LIMITS)
    assert compiler_complaints(said, limited, ("-gspecify",)) == []


def test_model_with_limits_evaluates(limited, tmp_path):
    found = rows(simulate(CASES / "tb_evaluate.v", tmp_path, limited, "js_ecrl_xor2", flags=("-gspecify",)),
                 r"^EVALUATE A=(?P<a>\S) B=(?P<b>\S) Y=(?P<y>\S) Y_N=(?P<y_n>\S)$", "tb_evaluate")
    assert len(found) == 4
    for row in found:
        y = int(row["a"]) ^ int(row["b"])
        assert (row["y"], row["y_n"]) == (str(y), str(1 - y)), row
    assert verilator_warnings(limited, tmp_path, ("-Wno-SPECIFYIGN",)) == ["UNUSEDSIGNAL VBN", "UNUSEDSIGNAL VSS"]


def test_compiler_complaints(limited):
    lines = limited.read_text().splitlines()
    first, second = (number for number, line in enumerate(lines, 1) if "$setuphold" in line)
    warning = f"{limited}:{{}}: warning: Timing checks are not supported."
    both = f"{warning.format(first)}\n{warning.format(second)} \n"
    assert compiler_complaints(both, limited, ("-gspecify",)) == []
    assert compiler_complaints(both, limited) == [warning.format(first), f"{warning.format(second)} "]

    # a warning of another kind, one too few, and one at a line that holds no check
    other = f"{limited}:3: warning: Port declaration of Y inherits its type."
    assert compiler_complaints(f"{both}{other}\n", limited, ("-gspecify",)) == [other]
    assert compiler_complaints(warning.format(second), limited, ("-gspecify",)) == [
        f"iverilog warned of timing checks at lines [{second}] of js_ecrl_xor2.v, whose $setuphold lines are "
        f"[{first}, {second}]"]
    stray = warning.format(first - 1)
    assert compiler_complaints(f"{both}{stray}", limited, ("-gspecify",)) == [
        stray, f"iverilog warned of timing checks at lines [{first - 1}, {first}, {second}] of js_ecrl_xor2.v, "
               f"whose $setuphold lines are [{first}, {second}]"]
