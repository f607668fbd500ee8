"""The template's values and the isolated PWell boxes it leaves room for, and layout/build.py."""

import dataclasses
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import template  # noqa: E402
from layout.template import TEMPLATE  # noqa: E402

VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python"
BUILD = ROOT / "layout" / "build.py"


def test_isolated_pwell_boxes():
    boxes = template.iso_boxes()
    assert boxes["nbulay"] == pytest.approx((0.75, 1.60, 5.97, 10.09))
    assert boxes["ring_nwell"] == pytest.approx((0.35, 1.20, 6.37, 10.09))
    assert boxes["iso_pwell"] == pytest.approx((1.60, 2.45, 5.12, 9.24))
    assert boxes["active_window"] == pytest.approx((1.99, 2.84, 4.73, 8.85))


# missing and garbled input

def test_missing_value():
    values = dataclasses.asdict(TEMPLATE)
    del values["nbulay_side_margin_um"]
    with pytest.raises(ValueError, match="missing: nbulay_side_margin_um"):
        template.iso_boxes(values)


def test_unknown_value():
    values = dict(dataclasses.asdict(TEMPLATE), nbulay_margin=0.75)
    with pytest.raises(ValueError, match="unknown template values: nbulay_margin"):
        template.iso_boxes(values)


@pytest.mark.parametrize("value", ["0.75", None, float("nan"), True, -0.75])
def test_garbled_value(value):
    values = dict(dataclasses.asdict(TEMPLATE), nbulay_side_margin_um=value)
    with pytest.raises(ValueError, match="nbulay_side_margin_um"):
        template.iso_boxes(values)


def test_garbled_values():
    with pytest.raises(TypeError, match="Template or a mapping"):
        template.iso_boxes([0.75])


# layout/build.py, run with the layout environment's Python

def run_build(*arguments):
    assert VENV_PYTHON.exists(), f"{VENV_PYTHON} is missing; run make setup"
    return subprocess.run([str(VENV_PYTHON), str(BUILD), *arguments], capture_output=True, text=True, cwd=ROOT)


def test_build_unknown_cell(tmp_path):
    result = run_build("--out", str(tmp_path), "js_nocell")
    assert result.returncode == 2
    assert "unknown cell js_nocell" in result.stderr and "js_ecrl_xor2" in result.stderr
    assert "array_demo" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_build_unwritable_folder(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    result = run_build("--out", str(blocker / "gds"), "js_ecrl_xor2")
    assert result.returncode == 1
    assert f"cannot write to {blocker / 'gds'}" in result.stderr


def test_build_without_cells(tmp_path):
    result = run_build("--out", str(tmp_path))
    assert result.returncode == 2
    assert "CELL" in result.stderr


def test_build_writes_top_cell(built_layouts):
    layout = kdb.Layout()
    layout.read(str(built_layouts / "js_ecrl_xor2.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["js_ecrl_xor2"]
    top = layout.top_cells()[0]
    outline = kdb.Region(top.begin_shapes_rec(layout.layer(189, 0)))
    assert outline.bbox() == kdb.Box(0, 0, 6720, 12600)
