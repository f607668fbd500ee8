"""Array layouts, drawn from the array descriptions of jouleslice.array.

Each placed cell is an instance of the slice's own component in R0 on the template pitch, and the array adds
only what joins them: the phase Via3 over each row's js_tap, and in a datapath the Metal5 operand buses over
each row with one drop from a bus to every B and B_N pin. A drop is a Via4 onto a Metal4 stub that runs down
to a Via3 and Via2 stack on the pin, so the Metal4 stubs of a row cross its buses and a crossed bit is a Via4
on the other rail's bus.
"""

import gdsfactory as gf
from ihp.tech import LAYER

from jouleslice import array as description
from layout import slices, template
from layout.devices import add_box, add_pin, snap_up
from layout.parts import trunk_via
from layout.rules import rule

T = template.TEMPLATE

# SG13G2 Layout Rules, um
VN_A = rule("Vn_a")
VN_C1 = rule("Vn_c1")          # metal endcap enclosure of Via2 to Via4
MN_A = rule("Mn_a")
MN_D = rule("Mn_d")            # Metal(n) area

# operand buses on Metal5, by centre line from the row's bottom edge, and their drops
BUS_WIDTH = 0.30
BUS_PITCH = 0.84
BUS_FIRST_Y = 4.20
DROP_Y = 0.26                  # via stack on a B or B_N pin, inside its pin shape
PIN_HALF = T.pin_width_um / 2
VIA_HALF = VN_A / 2
STUB_HALF = MN_A / 2
PAD_HALF_X = VIA_HALF + VN_C1  # Metal3 pad with the endcap enclosure on every side
PAD_HALF_Y = max(VIA_HALF + VN_C1, snap_up(MN_D / (4 * PAD_HALF_X)))
LABEL_LENGTH = T.pin_length_um


def bus_y(bit, rail):
    """Centre of the bus of one rail (0 true, 1 complement) of one bit, from the row's bottom edge."""
    return BUS_FIRST_Y + (2 * bit + rail) * BUS_PITCH


def via(c, layer, x, y):
    add_box(c, layer, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)


def drop(c, x, y0, bus):
    """Via2 and Via3 on the pin at x, a Metal4 stub up to the bus at height bus, and the Via4 there."""
    y = y0 + DROP_Y
    via(c, LAYER.Via2drawing, x, y)
    add_box(c, LAYER.Metal3drawing, x - PAD_HALF_X, y - PAD_HALF_Y, x + PAD_HALF_X, y + PAD_HALF_Y)
    via(c, LAYER.Via3drawing, x, y)
    add_box(c, LAYER.Metal4drawing, x - STUB_HALF, y - VIA_HALF - VN_C1, x + STUB_HALF, bus + VIA_HALF + VN_C1)
    via(c, LAYER.Via4drawing, x, bus)


def array(name: str) -> gf.Component:
    """The array of that name, from its description, as a cell of that name."""
    found = description.get(name)
    c = gf.Component(name=name)
    height = T.slice_height_um
    width = found.width_um
    components = {cell: slices.build(cell) for cell in found.cells()}

    # slices and phase vias
    for instance in found.instances:
        reference = c.add_ref(components[instance.cell])
        reference.move((instance.x_um, instance.row * height))
    trunks = dict(zip(description.TRUNKS, (T.trunk_pc0_x_um, T.trunk_pc1_x_um, T.trunk_pc2_x_um, T.trunk_pc3_x_um)))
    for number, row in enumerate(found.rows):
        trunk_via(c, trunks[f"PC{row.phase}"], number * height + T.pc_bar_y_um)

    # operand buses and their drops
    for number, row in enumerate(found.rows):
        if row.operand is None:
            continue
        y0 = number * height
        starts = {}
        for instance in found.row_instances(number):
            if instance.bit is None:
                continue
            for port, pin_x in (("B", T.pin_b_x_um), ("B_N", T.pin_b_n_x_um)):
                rail = 0 if instance.nets[port] == f"{row.operand}_{instance.bit}" else 1
                x = instance.x_um + pin_x
                drop(c, x, y0, y0 + bus_y(instance.bit, rail))
                starts[instance.bit, rail] = min(starts.get((instance.bit, rail), width), x)
        for (bit, rail), x in starts.items():
            y = y0 + bus_y(bit, rail)
            add_box(c, LAYER.Metal5drawing, x - BUS_WIDTH / 2, y - BUS_WIDTH / 2, width, y + BUS_WIDTH / 2)

    # ports in the array's own cell
    for port in found.ports:
        if port.kind == "trunk":
            x = trunks.get(port.name, T.trunk_vbn_x_um)
            half = T.trunk_width_um / 2
            add_pin(c, port.name, "Metal4", x - half, 0, x + half, LABEL_LENGTH)
        elif port.kind == "ground":
            add_pin(c, port.name, "Metal1", 0, 0, T.tap_width_um, T.vss_rail_height_um)
        elif port.kind == "operand":
            instance = found.instance(port.instance)
            y = instance.row * height + bus_y(instance.bit, port.rail)
            add_pin(c, port.name, "Metal5", width - LABEL_LENGTH, y - BUS_WIDTH / 2, width, y + BUS_WIDTH / 2)
        else:
            instance = found.instance(port.instance)
            pins = description.BOTTOM_PINS if port.kind == "data_in" else description.TOP_PINS
            x = instance.x_um + pins[port.pin]
            y0 = instance.row * height + (0 if port.kind == "data_in" else height - LABEL_LENGTH)
            add_pin(c, port.name, "Metal2", x - PIN_HALF, y0, x + PIN_HALF, y0 + LABEL_LENGTH)

    add_box(c, LAYER.prBoundarydrawing, 0, 0, width, found.height_um)
    return c
