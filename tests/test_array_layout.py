"""The drawn arrays against their descriptions: placements, phase vias, operand drops and port labels."""

from pathlib import Path

import klayout.db as kdb
import pytest

from jouleslice import array
from layout.template import TEMPLATE

ROOT = Path(__file__).resolve().parents[1]
VIA3, VIA4, METAL5 = (49, 0), (66, 0), (67, 0)
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
TRUNK_X = {"PC0": TEMPLATE.trunk_pc0_x_um, "PC1": TEMPLATE.trunk_pc1_x_um, "PC2": TEMPLATE.trunk_pc2_x_um,
           "PC3": TEMPLATE.trunk_pc3_x_um, "VBN": TEMPLATE.trunk_vbn_x_um}
PORT_LAYERS = {"data_in": "Metal2", "data_out": "Metal2", "trunk": "Metal4", "operand": "Metal5",
               "ground": "Metal1"}


def um(value):
    return round(value * 1000)


def read(folder, name):
    layout = kdb.Layout()
    layout.read(str(folder / f"{name}.gds"))
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == [name]
    return layout, tops[0]


def centres(layout, cell, layer):
    """Centres in nm of the shapes on one layer of the top cell itself."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return sorted(kdb.Region(cell.shapes(index)).merged().each(), key=lambda polygon: polygon.bbox().center().y)


@pytest.mark.parametrize("name", array.NAMES)
def test_every_instance_is_a_slice_cell_at_its_place(built_layouts, name):
    described = array.get(name)
    layout, top = read(built_layouts, name)
    placed = sorted((layout.cell(instance.cell_index).name, instance.trans.disp.x, instance.trans.disp.y,
                     instance.trans.rot, instance.trans.is_mirror()) for instance in top.each_inst())
    wanted = sorted((instance.cell, um(instance.x_um), um(instance.row * TEMPLATE.slice_height_um), 0, False)
                    for instance in described.instances)
    assert placed == wanted


@pytest.mark.parametrize("name", array.NAMES)
def test_outline_is_the_description(built_layouts, name):
    described = array.get(name)
    layout, top = read(built_layouts, name)
    outline = kdb.Region(top.shapes(layout.layer(189, 0)))
    assert outline.bbox() == kdb.Box(0, 0, um(described.width_um), um(described.height_um))


@pytest.mark.parametrize("name", array.NAMES)
def test_each_row_joins_its_pc_bar_to_its_phase_trunk(built_layouts, name):
    described = array.get(name)
    layout, top = read(built_layouts, name)
    on_bars = {}
    for polygon in centres(layout, top, VIA3):
        centre = polygon.bbox().center()
        row, height = divmod(centre.y, um(TEMPLATE.slice_height_um))
        if height == um(TEMPLATE.pc_bar_y_um):
            on_bars.setdefault(row, []).append(centre.x)
    assert on_bars == {row: [um(TRUNK_X[f"PC{described.rows[row].phase}"])] for row in range(len(described.rows))}


def test_every_b_pin_drops_from_the_bus_of_its_rail(built_layouts):
    described = array.get("array_demo")
    layout, top = read(built_layouts, "array_demo")
    height = um(TEMPLATE.slice_height_um)
    buses = {}
    for polygon in centres(layout, top, METAL5):
        box = polygon.bbox()
        buses.setdefault(box.center().y // height, []).append(box.center().y)
    vias = {(polygon.bbox().center().x, polygon.bbox().center().y) for polygon in centres(layout, top, VIA4)}
    assert len(vias) == 2 * described.bits * len(described.rows)
    for row, stage in enumerate(described.rows):
        lines = sorted(buses[row])
        assert len(lines) == 2 * described.bits
        for instance in described.row_instances(row):
            if instance.bit is None:
                continue
            for port, pin_x in (("B", TEMPLATE.pin_b_x_um), ("B_N", TEMPLATE.pin_b_n_x_um)):
                rail = 0 if instance.nets[port] == f"{stage.operand}_{instance.bit}" else 1
                assert (um(instance.x_um + pin_x), lines[2 * instance.bit + rail]) in vias, (instance.name, port)


@pytest.mark.parametrize("name", array.NAMES)
def test_every_port_is_labelled_once_on_its_metal(built_layouts, name):
    described = array.get(name)
    layout, top = read(built_layouts, name)
    found = {}
    for metal, layer in LABELS.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            found.setdefault(shape.text.string, []).append(metal)
    assert found == {port.name: [PORT_LAYERS[port.kind]] for port in described.ports}


def test_data_ports_sit_on_the_pins_of_their_slices(built_layouts):
    described = array.get("array_demo")
    layout, top = read(built_layouts, "array_demo")
    index = layout.find_layer(*LABELS["Metal2"])
    texts = {shape.text.string: shape.text.trans.disp for shape in top.shapes(index).each(kdb.Shapes.STexts)}
    for port in described.ports:
        if port.kind not in ("data_in", "data_out"):
            continue
        instance = described.instance(port.instance)
        pins = array.BOTTOM_PINS if port.kind == "data_in" else array.TOP_PINS
        assert texts[port.name].x == um(instance.x_um + pins[port.pin])
        bottom = instance.row * TEMPLATE.slice_height_um
        edge = bottom if port.kind == "data_in" else bottom + TEMPLATE.slice_height_um
        assert abs(texts[port.name].y - um(edge)) <= um(TEMPLATE.pin_length_um)

