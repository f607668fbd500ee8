"""The tap js_tap, with the power-clock and VBN trunks of its row."""

import gdsfactory as gf
from ihp.tech import LAYER

from layout import template
from layout.devices import add_box, add_pin
from layout.parts import frame, trunk_via

T = template.TEMPLATE

TRUNKS = (("PC0", T.trunk_pc0_x_um), ("PC1", T.trunk_pc1_x_um), ("PC2", T.trunk_pc2_x_um),
          ("PC3", T.trunk_pc3_x_um), ("VBN", T.trunk_vbn_x_um))


@gf.cell
def js_tap() -> gf.Component:
    """Tap of the tap width and one slice height."""
    c = gf.Component()
    height = T.slice_height_um
    half = T.trunk_width_um / 2

    # trunks from edge to edge
    for name, x in TRUNKS:
        add_box(c, LAYER.Metal4drawing, x - half, 0, x + half, height)
        add_pin(c, name, "Metal4", x - half, 0, x + half, height)

    # VBN strap. The phase via lands where the PC bar crosses PC0 to PC3, so nothing else is drawn there.
    trunk_via(c, T.trunk_vbn_x_um, T.vbn_bar_y_um)

    frame(c, T.tap_width_um, data_pins=False)
    return c
