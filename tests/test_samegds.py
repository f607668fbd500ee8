import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "layout" / "samegds.py"


def write(folder, box=(0, 0, 100, 200), child_x=0, text="A", extra_cell=False):
    """A top cell with one Metal1 box and one label, and one instance of a child with one Activ box."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    child.shapes(layout.layer(1, 0)).insert(kdb.Box(0, 0, 50, 50))
    top.shapes(layout.layer(8, 0)).insert(kdb.Box(*box))
    top.shapes(layout.layer(8, 25)).insert(kdb.Text(text, kdb.Trans(10, 10)))
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(child_x, 0)))
    if extra_cell:
        layout.create_cell("spare")
    folder.mkdir(exist_ok=True)
    layout.write(str(folder / "cell.gds"))


def compare(tmp_path):
    return subprocess.run([sys.executable, str(TOOL), str(tmp_path / "before"), str(tmp_path / "after")],
                          capture_output=True, text=True)


def test_same_layout_passes(tmp_path):
    write(tmp_path / "before")
    write(tmp_path / "after")
    result = compare(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == "cell.gds: identical\n"


@pytest.mark.parametrize("change, message", [
    ({"box": (0, 0, 100, 205)}, "cell top, layer 8/0: 1 polygons of XOR"),
    ({"child_x": 5}, "cell top: instances differ"),
    ({"text": "B"}, "cell top, layer 8/25: texts differ"),
    ({"extra_cell": True}, "cell spare only after"),
])
def test_differing_layout_fails(tmp_path, change, message):
    write(tmp_path / "before")
    write(tmp_path / "after", **change)
    result = compare(tmp_path)
    assert result.returncode == 1
    assert "cell.gds: DIFFERENT" in result.stdout
    assert message in result.stdout


def test_missing_file_fails(tmp_path):
    write(tmp_path / "before")
    (tmp_path / "after").mkdir()
    result = compare(tmp_path)
    assert result.returncode == 1
    assert "is missing" in result.stdout
