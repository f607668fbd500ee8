"""The well fixtures and the PC edge of signoff/jouleslice.toml against the code that makes them."""

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from jouleslice import cells as cell_table

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "jouleslice.toml"
LOGIC_SLICES = tuple(cell_table.names("logic"))


def element_lines(text):
    """The SPICE element lines of a fixture or of the generator's output, comments and blank lines left out."""
    lines = [line.strip() for line in text.splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


def configured_fixtures(path=CONFIG):
    cells = tomllib.loads(Path(path).read_text())["cell"]
    return {cell["name"]: cell.get("fixture") for cell in cells}


def written_lines(gds_folder, cell):
    result = subprocess.run([sys.executable, "-m", "jouleslice.wells", "--gds", str(gds_folder / f"{cell}.gds"),
                             "--cell", cell], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return element_lines(result.stdout)


@pytest.mark.parametrize("cell", LOGIC_SLICES)
def test_fixture_is_the_generators(built_layouts, cell):
    fixture = configured_fixtures()[cell]
    assert fixture, f"{cell} has no well fixture in {CONFIG.name}"
    assert element_lines(fixture) == written_lines(built_layouts, cell), (
        f"the fixture of {cell} differs from python3 -m jouleslice.wells on its GDS; write it again")


def test_tap_has_no_well():
    assert configured_fixtures().get("js_tap") is None


def test_a_changed_value_is_seen(built_layouts):
    lines = written_lines(built_layouts, "js_ecrl_xor2")
    changed = [line.replace(line.split()[-1], f"{float(line.split()[-1]) + 0.1:.1f}") if line.startswith("R")
               else line for line in lines]
    assert changed != lines
    assert element_lines("\n".join(changed)) != lines


def test_garbled_config_fails(tmp_path):
    garbled = tmp_path / "jouleslice.toml"
    garbled.write_text('[[cell]]\nname = "js_ecrl_xor2"\nfixture = """\nunclosed\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        configured_fixtures(garbled)


def test_waveform_is_the_characterisers():
    from jouleslice.benchnetlist import waveform

    configured = tomllib.loads(CONFIG.read_text())["models"]["waveform"]
    assert configured == [list(point) for point in waveform()], (
        f"[models] waveform of {CONFIG.name} differs from the characteriser's PC edge; write it again")
