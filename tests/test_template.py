import dataclasses
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import template  # noqa: E402
from layout.template import TEMPLATE, Row, floorplan_violations, violations  # noqa: E402

VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python"
BUILD = ROOT / "layout" / "build.py"


def broken(**changes):
    return violations(dataclasses.replace(TEMPLATE, **changes))


def names(found):
    return " | ".join(found)


# the template as fixed

def test_template_holds():
    assert violations() == []
    assert floorplan_violations() == []


def test_isolated_pwell_boxes():
    boxes = template.iso_boxes()
    assert boxes["nbulay"] == pytest.approx((0.75, 1.60, 5.97, 10.09))
    assert boxes["ring_nwell"] == pytest.approx((0.35, 1.20, 6.37, 10.09))
    assert boxes["iso_pwell"] == pytest.approx((1.60, 2.45, 5.12, 9.24))
    assert boxes["active_window"] == pytest.approx((1.99, 2.84, 4.73, 8.85))


# one case just past each limit; the rule must be named

@pytest.mark.parametrize("changes, rule", [
    ({"nwell_edge_margin_um": 0.895}, "NW.b1"),
    ({"nwell_zone_top_um": 11.705}, "NW.b1"),
    ({"nwell_zone_bottom_um": 8.71}, "Layout Rules 4.2"),
    ({"tie_activ_height_um": 0.56, "tie_psd_height_um": 0.695}, "NW.f"),
    ({"nbulay_edge_margin_um": 1.595}, "NBL.c"),
    ({"nwell_edge_margin_um": 0.595}, "NBL.d"),
    ({"nbulay_side_margin_um": 0.745}, "NBL.b"),
    ({"nplus_side_margin_um": 0.245}, "NBL.e"),
    ({"nplus_edge_margin_um": 0.61}, "pSD.d"),
    ({"nfet_gate_edge_margin_um": 0.73}, "pSD.j"),
    ({"nbulay_edge_margin_um": 0.595, "nplus_edge_margin_um": 0.40, "tie_psd_height_um": 0.22,
      "tie_activ_height_um": 0.085}, "NBL.e"),
    ({"nwell_edge_margin_um": 0.10, "nplus_edge_margin_um": 0.205, "tie_psd_height_um": 0.025}, "NW.d"),
    ({"nbulay_side_margin_um": 0.495, "nplus_side_margin_um": 0.51}, "NBL.f"),
    ({"nwell_side_margin_um": 0.305}, "NW.b"),
    ({"nwell_side_margin_um": 0.055, "iso_nwell_overhang_um": 0.40}, "NW.d"),
    ({"psd_side_margin_um": 0.15}, "pSD.b"),
    ({"nplus_side_margin_um": 0.02}, "pSD.d"),
    ({"tie_psd_height_um": 0.43}, "pSD.c1"),
    ({"tie_activ_height_um": 0.295}, "Cnt.c"),
    ({"vss_rail_height_um": 0.33}, "Cnt.h"),
    ({"tie_activ_margin_um": 0.10}, "Act.b"),
    ({"activ_margin_um": 0.10}, "Act.b"),
    ({"poly_margin_um": 0.085}, "Gat.b"),
    ({"metal1_margin_um": 0.105}, "M1.e"),
    ({"metal_margin_um": 0.115}, "Mn.e"),
    ({"iso_ring_width_um": 0.615}, "nmosi.d"),
    ({"nwell_zone_bottom_um": 10.155}, "NBL.c"),
    ({"iso_nwell_overhang_um": 0.445}, "NW.b"),
    ({"iso_nwell_overhang_um": 0.705, "nwell_side_margin_um": 0.045, "nplus_side_margin_um": 0.27}, "NW.b1"),
    ({"nbulay_side_margin_um": 2.125}, "nmosi.b"),
    ({"pc_bar_width_um": 0.195}, "Mn.a"),
    ({"pc_bar_y_um": 12.18, "pc_bar_width_um": 0.61}, "Mn.e"),
    ({"trunk_width_um": 0.725}, "Mn.e"),
    ({"pin_width_um": 0.195}, "Mn.a"),
    ({"pin_width_um": 0.28}, "Mn.b"),
    ({"pin_b_x_um": 0.48, "pin_width_um": 0.73}, "Mn.e"),
    ({"pin_y_x_um": 2.40}, "pins"),
    ({"pin_y_n_x_um": 3.36}, "pins"),
    ({"bit_pitch_um": 6.725}, "grid"),
    ({"slice_height_um": 12.65}, "grid"),
    ({"pin_a_x_um": 1.925, "pin_y_x_um": 1.925}, "grid"),
    ({"pc_bar_y_um": 10.51}, "grid"),
    ({"pc_bar_y_um": 10.5025}, "grid"),
])
def test_limit(changes, rule):
    found = broken(**changes)
    assert any(message.startswith(rule) for message in found), names(found)


@pytest.mark.parametrize("changes", [
    {"nwell_zone_bottom_um": 8.715},
    {"nbulay_side_margin_um": 0.75, "nplus_side_margin_um": 0.25},
    {"nwell_zone_bottom_um": 10.15},
    {"nbulay_side_margin_um": 2.115},
    {"pin_width_um": 0.27},
])
def test_at_limit(changes):
    assert broken(**changes) == []


# orders: the checks sort bars, trunks and pins, so both orders must be caught

@pytest.mark.parametrize("vbn_y", [9.66, 11.34])
def test_bar_gap_both_orders(vbn_y):
    assert broken(vbn_bar_y_um=vbn_y, pc_bar_width_um=0.80) == []
    found = broken(vbn_bar_y_um=vbn_y, pc_bar_width_um=0.81)
    assert any(message.startswith("Mn.e") and "bars" in message for message in found), names(found)


@pytest.mark.parametrize("first, last", [(0.48, 4.32), (4.32, 0.48)])
def test_trunk_gap_both_orders(first, last):
    found = broken(trunk_pc0_x_um=first, trunk_vbn_x_um=last, trunk_pc1_x_um=1.44, trunk_width_um=0.725)
    assert any("trunks" in message for message in found), names(found)


@pytest.mark.parametrize("a_x, b_x", [(1.92, 2.40), (2.40, 1.92)])
def test_pin_gap_both_orders(a_x, b_x):
    found = broken(pin_a_x_um=a_x, pin_y_x_um=a_x, pin_b_x_um=b_x, pin_width_um=0.28)
    assert any(message.startswith("Mn.b") for message in found), names(found)


# floorplan of the largest slice

def moved(row_name, **changes):
    return tuple(dataclasses.replace(row, **changes) if row.name == row_name else row
                 for row in template.PFAL_XOR2_ISO_ROWS)


def test_floorplan_row_outside_window():
    found = floorplan_violations(moved("tree", x0=1.985))
    assert any(message.startswith("nmosi.b") for message in found), names(found)
    found = floorplan_violations(moved("VBN tie", y0=2.835))
    assert any(message.startswith("nmosi.b") for message in found), names(found)


@pytest.mark.parametrize("ring, x0, rule, other", [
    (0.70, 1.985, "nmosi.b", "nmosi.c"),
    (1.00, 2.135, "nmosi.c", "nmosi.b"),
])
def test_floorplan_binding_rule_both_orders(ring, x0, rule, other):
    values = dataclasses.replace(TEMPLATE, iso_ring_width_um=ring)
    found = floorplan_violations((Row("tree", "", "n+", True, x0, 6.54, 4.44, 7.04),), values=values)
    assert any(message.startswith(rule) for message in found), names(found)
    assert not any(message.startswith(other) for message in found), names(found)
    assert floorplan_violations((Row("tree", "", "n+", True, x0 + 0.005, 6.54, 4.44, 7.04),), values=values) == []


def test_floorplan_zone_rows():
    found = floorplan_violations(moved("PMOS", y0=9.545))
    assert any(message.startswith("NW.c") for message in found), names(found)
    found = floorplan_violations(moved("NWell tie", y0=9.475))
    assert any(message.startswith("NW.e") for message in found), names(found)
    found = floorplan_violations(moved("NWell tie", x0=0.245))
    assert any(message.startswith("NBL.e") for message in found), names(found)


def test_tie_policy():
    found = floorplan_violations(pwell_ties=0)
    assert any(message.startswith("nmosi note 4") for message in found), names(found)

    wide = dataclasses.replace(TEMPLATE, bit_pitch_um=13.44)
    rows = (Row("tree", "", "n+", True, 2.0, 3.0, 11.0, 3.5),)
    found = floorplan_violations(rows, pwell_ties=1, values=wide)
    assert any(message.startswith("nmosi note 4") for message in found), names(found)
    assert floorplan_violations(rows, pwell_ties=2, values=wide) == []


# missing and garbled input

def test_missing_value():
    values = dataclasses.asdict(TEMPLATE)
    del values["nbulay_side_margin_um"]
    with pytest.raises(ValueError, match="missing: nbulay_side_margin_um"):
        violations(values)


def test_unknown_value():
    values = dict(dataclasses.asdict(TEMPLATE), nbulay_margin=0.75)
    with pytest.raises(ValueError, match="unknown template values: nbulay_margin"):
        violations(values)


@pytest.mark.parametrize("value", ["0.75", None, float("nan"), True, -0.75])
def test_garbled_value(value):
    values = dict(dataclasses.asdict(TEMPLATE), nbulay_side_margin_um=value)
    with pytest.raises(ValueError, match="nbulay_side_margin_um"):
        violations(values)


def test_garbled_values():
    with pytest.raises(TypeError, match="Template or a mapping"):
        violations([0.75])


def test_empty_row():
    with pytest.raises(ValueError, match="empty box"):
        floorplan_violations(moved("tree", x1=2.22))


# layout/build.py, run with the layout environment's Python

def run_build(*arguments):
    assert VENV_PYTHON.exists(), f"{VENV_PYTHON} is missing; run make setup"
    return subprocess.run([str(VENV_PYTHON), str(BUILD), *arguments], capture_output=True, text=True, cwd=ROOT)


def test_build_unknown_cell(tmp_path):
    result = run_build("--out", str(tmp_path), "js_nocell")
    assert result.returncode == 2
    assert "unknown cell js_nocell" in result.stderr and "js_ecrl_xor2" in result.stderr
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


def test_build_writes_top_cell(built_slices):
    layout = kdb.Layout()
    layout.read(str(built_slices / "js_ecrl_xor2.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["js_ecrl_xor2"]
    top = layout.top_cells()[0]
    outline = kdb.Region(top.begin_shapes_rec(layout.layer(189, 0)))
    assert outline.bbox() == kdb.Box(0, 0, 6720, 12600)


# the floorplan rows against the drawn js_pfal_xor2_iso

def activ_boxes(gds, cell):
    """Bounding boxes in um of the merged Activ pieces of a cell, apart from the ties under the VSS rails."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(1, 0))).merged()
    rail = TEMPLATE.tie_activ_margin_um + TEMPLATE.tie_activ_height_um
    boxes = []
    for polygon in activ.each():
        box = polygon.bbox()
        x0, y0, x1, y1 = (round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
        if y1 <= rail + 1e-6 or y0 >= TEMPLATE.slice_height_um - rail - 1e-6:
            continue
        boxes.append((x0, y0, x1, y1))
    return sorted(boxes)


def row_boxes(rows):
    return sorted((round(row.x0, 3), round(row.y0, 3), round(row.x1, 3), round(row.y1, 3)) for row in rows)


def test_floorplan_rows_are_the_drawn_slice(built_slices):
    drawn = activ_boxes(built_slices / "js_pfal_xor2_iso.gds", "js_pfal_xor2_iso")
    assert drawn == row_boxes(template.PFAL_XOR2_ISO_ROWS)


def test_a_moved_row_is_seen(built_slices):
    moved = [dataclasses.replace(row, x0=row.x0 + 0.005, x1=row.x1 + 0.005) if row.name == "latch" else row
             for row in template.PFAL_XOR2_ISO_ROWS]
    drawn = activ_boxes(built_slices / "js_pfal_xor2_iso.gds", "js_pfal_xor2_iso")
    assert drawn != row_boxes(moved)
