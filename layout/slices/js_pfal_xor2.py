"""The PFAL XOR2 slice js_pfal_xor2 has its NMOS bodies on the substrate, in three strips of shared diffusion
that stay inside the active window of the isolated PWell. js_pfal_xor2_iso therefore draws the same devices
and wiring with draw_pfal_xor2() and adds the isolation around them. The bottom strip holds the tree top and
the two clamps that hold its idle node at VSS. Its B and B_N gates interleave, so B_N is joined below the
strip and B above it. The tree's PC drain rises to the PC bar on Metal3, and the VSS sources leave on Metal1
to the bottom rail, straight down or over to the drop at the right that the latch's VSS source also reaches.
"""

import gdsfactory as gf
from ihp.tech import LAYER

from layout import devices, template
from layout.devices import add_box, add_cut
from layout.isolation import TIE_HEIGHT
from layout.parts import (CONT_HALF, LINK_HEIGHT, M1_C1, OVERLAP, PAD_HALF_X, PAD_HALF_Y, POLY_BAR_HALF,
                          POLY_PAD_HALF, STACK_HALF_HEIGHT, VIA_LANDING_HALF_Y, WIRE_HALF, device, frame,
                          gate_contact, pmos_pair, poly_contact, poly_pad, strip_via)
from layout.template import GAT_B, M1_B, PSD_C1, PSD_J

T = template.TEMPLATE
WINDOW = template.iso_boxes(T)["active_window"]

SPARE = 0.05                # kept beyond a rule where the rows leave room for it
VSS_DROP_X = 5.90           # Metal1 from the latch's and the right clamp's VSS sources down to the rail


@gf.cell
def js_pfal_xor2(nmos_width_um: float = 0.3, pmos_width_um: float = 0.3, length_um: float = 0.13) -> gf.Component:
    """PFAL XOR2 slice of one bit pitch and one slice height."""
    c = gf.Component()
    draw_pfal_xor2(c, nmos_width_um, pmos_width_um, length_um)
    frame(c)
    return c


def draw_pfal_xor2(c, nmos_width_um, pmos_width_um, length_um):
    """Every device and wire of the PFAL XOR2 into c; returns the NMOS geometry that the isolation needs."""
    height = T.slice_height_um
    n = devices.nmos(width_um=nmos_width_um, length_um=length_um)
    p = devices.pmos(width_um=pmos_width_um, length_um=length_um)
    ni, pi = n.info, p.info

    # d1 under the A_N pin
    pitch = ni["pitch_um"]
    x0 = T.pin_a_n_x_um - pitch - ni["source_x_um"]
    d = [x0 + ni["source_x_um"] + k * pitch for k in range(5)]
    g = [(x0 + k * pitch + ni["gate_x0_um"], x0 + k * pitch + ni["gate_x1_um"]) for k in range(4)]
    activ_height = ni["activ_y1_um"] - ni["activ_y0_um"]
    strip_bottom = ni["metal1_y0_um"]
    strip_top = ni["metal1_y1_um"]
    strip_middle = (strip_bottom + strip_top) / 2
    gate_below = -ni["poly_y0_um"]
    gate_above = ni["poly_y1_um"] - activ_height

    # rows and bridges
    y1 = WINDOW[1] + TIE_HEIGHT + PSD_C1 + PSD_J + SPARE - ni["activ_y0_um"]
    pad_bn_y = y1 - gate_below - GAT_B - POLY_PAD_HALF
    bridge = gate_above + GAT_B + POLY_PAD_HALF
    bridge_b_y = y1 + activ_height + bridge
    bridge_a_y = bridge_b_y + POLY_PAD_HALF + GAT_B + POLY_BAR_HALF
    y2 = bridge_a_y + POLY_PAD_HALF + GAT_B + gate_below
    bridge_an_y = y2 + activ_height + bridge
    y3 = bridge_an_y + POLY_PAD_HALF + GAT_B + gate_below

    # NMOS: MN9 MN5 MN6 MN10 below, MN3 MN2 MN1 MN4 in the middle, MN7 and MN8 above
    for k in range(4):
        device(c, n, x0 + k * pitch, y1)
    for k in range(4):
        device(c, n, x0 + k * pitch, y2)
    for k in (2, 3):
        device(c, n, x0 + k * pitch, y3)

    # B bridge above the tree top
    gate_bn = g[2]
    add_box(c, LAYER.GatPolydrawing, T.pin_b_x_um - POLY_PAD_HALF, bridge_b_y - POLY_BAR_HALF, g[3][1],
            bridge_b_y + POLY_BAR_HALF)
    poly_pad(c, T.pin_b_x_um, bridge_b_y, [])
    for gate in (g[1], g[3]):
        add_box(c, LAYER.GatPolydrawing, gate[0], y1 + activ_height + gate_above - OVERLAP, gate[1], bridge_b_y)
    gate_contact(c, T.pin_b_x_um, bridge_b_y)
    add_box(c, LAYER.Metal2drawing, T.pin_b_x_um - WIRE_HALF, 0, T.pin_b_x_um + WIRE_HALF,
            bridge_b_y + PAD_HALF_Y)

    # B_N bridge below the tree top
    add_box(c, LAYER.GatPolydrawing, g[0][0], pad_bn_y - POLY_BAR_HALF, gate_bn[1], pad_bn_y + POLY_BAR_HALF)
    poly_pad(c, T.pin_b_n_x_um, pad_bn_y, [gate_bn])
    for gate in (g[0], gate_bn):
        add_box(c, LAYER.GatPolydrawing, gate[0], pad_bn_y, gate[1], y1 - gate_below + OVERLAP)
    gate_contact(c, T.pin_b_n_x_um, pad_bn_y)
    add_box(c, LAYER.Metal2drawing, T.pin_b_n_x_um - WIRE_HALF, 0, T.pin_b_n_x_um + WIRE_HALF,
            pad_bn_y + PAD_HALF_Y)

    # A bridge between the strips
    add_box(c, LAYER.GatPolydrawing, T.pin_a_x_um - POLY_PAD_HALF, bridge_a_y - POLY_BAR_HALF, g[2][1],
            bridge_a_y + POLY_BAR_HALF)
    poly_pad(c, T.pin_a_x_um, bridge_a_y, [])
    for gate in (g[0], g[2]):
        add_box(c, LAYER.GatPolydrawing, gate[0], bridge_a_y, gate[1], y2 - gate_below + OVERLAP)
    gate_contact(c, T.pin_a_x_um, bridge_a_y)
    add_box(c, LAYER.Metal2drawing, T.pin_a_x_um - WIRE_HALF, 0, T.pin_a_x_um + WIRE_HALF,
            bridge_a_y + PAD_HALF_Y)

    # A_N bridge above the input strip
    add_box(c, LAYER.GatPolydrawing, T.pin_a_n_x_um - POLY_PAD_HALF, bridge_an_y - POLY_BAR_HALF, g[3][1],
            bridge_an_y + POLY_BAR_HALF)
    poly_pad(c, T.pin_a_n_x_um, bridge_an_y, [g[1]])
    for gate in (g[1], g[3]):
        add_box(c, LAYER.GatPolydrawing, gate[0], y2 + activ_height + gate_above - OVERLAP, gate[1], bridge_an_y)
    gate_contact(c, T.pin_a_n_x_um, bridge_an_y)
    add_box(c, LAYER.Metal2drawing, T.pin_a_n_x_um - WIRE_HALF, 0, T.pin_a_n_x_um + WIRE_HALF,
            bridge_an_y + PAD_HALF_Y)

    # clamp sources to VSS
    add_box(c, LAYER.Metal1drawing, d[0] - CONT_HALF, T.vss_rail_height_um / 2, d[0] + CONT_HALF,
            y1 + strip_bottom + OVERLAP)
    add_box(c, LAYER.Metal1drawing, d[4] - CONT_HALF, y1 + strip_bottom, VSS_DROP_X + CONT_HALF,
            y1 + strip_top)

    # m1 and m2 up
    for k in (1, 3):
        add_box(c, LAYER.Metal1drawing, d[k] - CONT_HALF, y1 + strip_top - OVERLAP, d[k] + CONT_HALF,
                y2 + strip_bottom + OVERLAP)

    # tree top drain to PC
    add_box(c, LAYER.Metal1drawing, d[2] - CONT_HALF, y1 + strip_top - OVERLAP, d[2] + CONT_HALF, bridge_a_y)
    strip_via(c, d[2], bridge_a_y)
    add_box(c, LAYER.Metal2drawing, d[2] - VIA_LANDING_HALF_Y, bridge_a_y - STACK_HALF_HEIGHT,
            d[2] + VIA_LANDING_HALF_Y, bridge_a_y + STACK_HALF_HEIGHT)
    add_cut(c, "Via2", d[2], bridge_a_y)
    add_box(c, LAYER.Metal3drawing, d[2] - WIRE_HALF, bridge_a_y - VIA_LANDING_HALF_Y, d[2] + WIRE_HALF,
            T.pc_bar_y_um)

    # Y and Y_N up to the latch
    for k in (2, 4):
        add_box(c, LAYER.Metal1drawing, d[k] - CONT_HALF, y2 + strip_top - OVERLAP, d[k] + CONT_HALF,
                y3 + strip_bottom + OVERLAP)

    # latch source to VSS
    add_box(c, LAYER.Metal1drawing, d[3] - CONT_HALF, bridge_an_y, d[3] + CONT_HALF, y3 + strip_bottom + OVERLAP)
    strip_via(c, d[3], bridge_an_y)
    add_box(c, LAYER.Metal2drawing, d[3] - VIA_LANDING_HALF_Y, bridge_an_y - WIRE_HALF,
            VSS_DROP_X + VIA_LANDING_HALF_Y, bridge_an_y + WIRE_HALF)
    strip_via(c, VSS_DROP_X, bridge_an_y)
    add_box(c, LAYER.Metal1drawing, VSS_DROP_X - CONT_HALF, T.vss_rail_height_um / 2, VSS_DROP_X + CONT_HALF,
            bridge_an_y)

    # latch gates
    # The Y link ends only 0.05 um short of the Y_N drain's Metal1, so it keeps M1.b above the drain's top.
    latch_top = y3 + activ_height
    gate_y, gate_yn = g[3], g[2]
    x = (gate_y[0] + gate_y[1]) / 2
    link_y = latch_top + M1_B + SPARE + LINK_HEIGHT / 2
    link_yn = link_y + LINK_HEIGHT + M1_B
    column_yn = x + CONT_HALF + M1_C1 + M1_B + CONT_HALF + SPARE
    poly_contact(c, gate_y, link_y, y3 + activ_height + gate_above)
    add_box(c, LAYER.Metal1drawing, T.pin_y_x_um - VIA_LANDING_HALF_Y, link_y - LINK_HEIGHT / 2,
            x + CONT_HALF + M1_C1, link_y + LINK_HEIGHT / 2)
    add_box(c, LAYER.Metal1drawing, d[2] - CONT_HALF, y3 + strip_top - OVERLAP, d[2] + CONT_HALF,
            link_y)
    add_cut(c, "Via1", T.pin_y_x_um, link_y)
    add_box(c, LAYER.Metal2drawing, T.pin_y_x_um - WIRE_HALF, link_y - VIA_LANDING_HALF_Y,
            T.pin_y_x_um + WIRE_HALF, height)

    x = (gate_yn[0] + gate_yn[1]) / 2
    poly_contact(c, gate_yn, link_yn, y3 + activ_height + gate_above)
    add_box(c, LAYER.Metal1drawing, x - CONT_HALF - M1_C1, link_yn - LINK_HEIGHT / 2,
            column_yn + CONT_HALF, link_yn + LINK_HEIGHT / 2)
    add_box(c, LAYER.Metal1drawing, d[4] - CONT_HALF, y3 + strip_bottom, column_yn + CONT_HALF,
            y3 + strip_top)
    add_box(c, LAYER.Metal1drawing, column_yn - CONT_HALF, y3 + strip_bottom, column_yn + CONT_HALF, link_yn)
    strip_via(c, column_yn, link_yn)

    # Y_N to the top edge
    strip_via(c, d[0], y2 + strip_middle)
    add_box(c, LAYER.Metal2drawing, d[0] - WIRE_HALF, y2 + strip_middle - VIA_LANDING_HALF_Y, d[0] + WIRE_HALF,
            link_yn + WIRE_HALF)
    add_box(c, LAYER.Metal2drawing, d[0] - WIRE_HALF, link_yn - WIRE_HALF,
            column_yn + VIA_LANDING_HALF_Y, link_yn + WIRE_HALF)
    add_box(c, LAYER.Metal2drawing, T.pin_y_n_x_um - WIRE_HALF, link_yn - WIRE_HALF, T.pin_y_n_x_um + WIRE_HALF,
            height)

    pmos_pair(c, p, pi)
    return {"tree_top_y_um": round(y1, 3), "b_poly_y0_um": round(y1 - gate_below, 3),
            "vss_metal1_y0_um": round(y1 + strip_bottom, 3), "b_n_poly_x1_um": round(gate_bn[1], 3),
            "b_n_metal1_x1_um": round(T.pin_b_n_x_um + PAD_HALF_X, 3),
            "b_n_metal2_x1_um": round(T.pin_b_n_x_um + WIRE_HALF, 3)}
