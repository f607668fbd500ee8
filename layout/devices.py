"""The kit's SG13_dev transistors as gdsfactory components, and the boxes, cuts and pins that slices draw.

The transistors come from the kit's own PCells, run in KLayout and copied shape by shape into a component,
so Magic and the kit's decks see exactly what the kit draws. The PCells' pin and text shapes are left out,
because every port of a slice is labelled on its own metal in the slice's top cell.
"""

import math
import os
import sys
from functools import cache
from pathlib import Path

import gdsfactory as gf
import ihp
import klayout.db as kdb
from ihp.cells.via_stacks import via_array
from ihp.tech import LAYER

from layout import template
from layout.rules import rule
from layout.template import CNT_A

ihp.PDK.activate()

KIT_LIBRARY = "SG13_dev"
KIT_TECHNOLOGY = "sg13g2"

# SG13G2 Layout Rules, um
CNT_B = rule("Cnt_b")
V1_A = rule("V1_a")
V1_B = rule("V1_b")
VN_A = rule("Vn_a")
VN_B = rule("Vn_b")

# cut sizes and spaces
CUTS = {
    "Cont": (CNT_A, CNT_B),
    "Via1": (V1_A, V1_B),
    "Via2": (VN_A, VN_B),
}

# PCell pin purpose and device text, left out
DROPPED_DATATYPES = {2}
DROPPED_LAYERS = {tuple(LAYER.TEXTdrawing)}


@cache
def kit_library() -> kdb.Library:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's SG13_dev PCells cannot be loaded")
    python = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if not path.is_dir():
            raise RuntimeError(f"the kit's KLayout Python folder {path} is missing")
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # Importing the library registers SG13_dev with KLayout, so the import must stay.
    import sg13g2_pycell_lib  # noqa: F401

    library = kdb.Library.library_by_name(KIT_LIBRARY)
    if library is None:
        raise RuntimeError(f"the kit's PCell library {KIT_LIBRARY} did not register")
    return library


def _microns(value_um: float) -> str:
    return f"{round(value_um, 3):g}u"


def _copy_pcell(component: gf.Component, pcell: str, parameters: dict) -> dict:
    """Copies one PCell variant into component; returns its shapes' boxes by layer."""
    kit_library()
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.technology_name = KIT_TECHNOLOGY
    cell = layout.create_cell(pcell, KIT_LIBRARY, parameters)
    if cell is None:
        raise RuntimeError(f"the kit's PCell {pcell} could not be made with {parameters}")

    boxes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in DROPPED_DATATYPES or (info.layer, info.datatype) in DROPPED_LAYERS:
            continue
        region = kdb.Region(cell.begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        component.add_polygon(region, layer=(info.layer, info.datatype))
        boxes[(info.layer, info.datatype)] = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return boxes


def _transistor(component: gf.Component, pcell: str, width_um: float, length_um: float) -> None:
    boxes = _copy_pcell(component, pcell, {"w": _microns(width_um), "l": _microns(length_um), "ng": "1"})
    activ = boxes[tuple(LAYER.Activdrawing)]
    gate = boxes[tuple(LAYER.GatPolydrawing)][0]
    columns = sorted({round(box.center().x, 3) for box in boxes[tuple(LAYER.Contdrawing)]})
    strips = sorted(boxes[tuple(LAYER.Metal1drawing)], key=lambda box: box.left)
    if len(columns) != 2 or len(strips) != 2:
        raise RuntimeError(f"{pcell} of {width_um} um: expected one source and one drain column of contacts")

    # geometry that slices read
    source, drain = columns
    component.info["source_x_um"] = round(source, 3)
    component.info["drain_x_um"] = round(drain, 3)
    component.info["pitch_um"] = round(drain - source, 3)
    component.info["gate_x0_um"] = round(gate.left, 3)
    component.info["gate_x1_um"] = round(gate.right, 3)
    component.info["poly_y0_um"] = round(gate.bottom, 3)
    component.info["poly_y1_um"] = round(gate.top, 3)
    component.info["activ_y0_um"] = round(min(box.bottom for box in activ), 3)
    component.info["activ_y1_um"] = round(max(box.top for box in activ), 3)
    component.info["activ_x1_um"] = round(max(box.right for box in activ), 3)
    component.info["metal1_y0_um"] = round(strips[0].bottom, 3)
    component.info["metal1_y1_um"] = round(strips[0].top, 3)


@gf.cell
def nmos(width_um: float = 0.5, length_um: float = 0.13) -> gf.Component:
    """sg13_lv_nmos of one gate, from the kit's nmos PCell."""
    component = gf.Component()
    _transistor(component, "nmos", width_um, length_um)
    return component


@gf.cell
def pmos(width_um: float = 0.3, length_um: float = 0.13) -> gf.Component:
    """sg13_lv_pmos of one gate with its NWell and pSD, from the kit's pmos PCell."""
    component = gf.Component()
    _transistor(component, "pmos", width_um, length_um)
    return component


def snap(value_um: float) -> float:
    """value on the template's 5 nm shape grid."""
    grid = template.TEMPLATE.shape_grid_um
    return round(round(value_um / grid) * grid, 3)


def snap_up(value_um: float) -> float:
    """value rounded up onto the shape grid, for a size that must reach a rule's minimum."""
    grid = template.TEMPLATE.shape_grid_um
    return round(math.ceil(round(value_um / grid, 6)) * grid, 3)


def add_box(component: gf.Component, layer, x0: float, y0: float, x1: float, y1: float) -> None:
    x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty box ({x0}, {y0}, {x1}, {y1}) on {layer}")
    component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)


def add_cut(component: gf.Component, kind: str, x: float, y: float, columns: int = 1) -> None:
    """A row of contacts or vias centred on (x, y), at the rules' smallest pitch."""
    size, space = CUTS[kind]
    pitch = size + space
    cuts = via_array(via_type=kind, columns=columns, rows=1, via_size=size, via_spacing=pitch)
    reference = component.add_ref(cuts)
    reference.move((snap(x - size / 2 - (columns - 1) * pitch / 2), snap(y - size / 2)))


def add_pin(component: gf.Component, name: str, metal: str, x0: float, y0: float, x1: float, y1: float) -> None:
    """Pin shape and text of a port over metal that the caller has drawn."""
    add_box(component, getattr(LAYER, f"{metal}pin"), x0, y0, x1, y1)
    component.add_label(name, position=(snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                        layer=getattr(LAYER, f"{metal}text"))
