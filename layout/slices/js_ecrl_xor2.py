"""The ECRL XOR2 slice js_ecrl_xor2, with its NMOS bodies on the substrate.

The NMOS sit in two strips of shared diffusion above the bottom rail, MN5 and MN6 on a common VSS source
below and MN2, MN3, MN4 and MN1 as Y_N, n1, Y, n2, Y_N above. A poly bridge joins the two gates of each input
of the upper strip, so each input needs one contact. The PMOS pair shares its PC source under the PC bar.
"""

import gdsfactory as gf
from ihp.tech import LAYER

from layout import devices, template
from layout.devices import add_box, add_cut
from layout.parts import (CONT_HALF, LINK_HEIGHT, OVERLAP, PAD_HALF_Y, POLY_BAR_HALF, POLY_PAD_HALF,
                          VIA_LANDING_HALF_X, VIA_LANDING_HALF_Y, WIRE_HALF, device, frame, gate_contact,
                          pmos_pair, poly_pad, strip_via)
from layout.template import CNT_E, GAT_B, M1_B, MN_B

T = template.TEMPLATE


@gf.cell
def js_ecrl_xor2(nmos_width_um: float = 0.3, pmos_width_um: float = 0.15, length_um: float = 0.13) -> gf.Component:
    """ECRL XOR2 slice of one bit pitch and one slice height, ports A A_N B B_N Y Y_N PC VBN VSS."""
    c = gf.Component()
    height = T.slice_height_um
    n = devices.nmos(width_um=nmos_width_um, length_um=length_um)
    p = devices.pmos(width_um=pmos_width_um, length_um=length_um)
    ni, pi = n.info, p.info

    # x of the upper NMOS strip: its Y diffusion (D2) under the A_N pin
    pitch = ni["pitch_um"]
    x0 = T.pin_a_n_x_um - 2 * pitch - ni["source_x_um"]
    d = [x0 + ni["source_x_um"] + k * pitch for k in range(5)]
    g = [(x0 + k * pitch + ni["gate_x0_um"], x0 + k * pitch + ni["gate_x1_um"]) for k in range(4)]

    # y of rows, bridges and links, from the bottom
    pad_y = T.vss_rail_height_um + M1_B + PAD_HALF_Y
    y1 = max(pad_y + PAD_HALF_Y + M1_B - ni["metal1_y0_um"], pad_y + CONT_HALF + CNT_E - ni["activ_y0_um"],
             T.nplus_edge_margin_um, T.nfet_gate_edge_margin_um)
    bridge_an_y = y1 + ni["poly_y1_um"] + GAT_B + POLY_PAD_HALF
    y2 = bridge_an_y + POLY_PAD_HALF + GAT_B - ni["poly_y0_um"]
    bridge_a_y = y2 + ni["poly_y1_um"] + GAT_B + POLY_PAD_HALF
    link_yn_y = bridge_a_y + PAD_HALF_Y + MN_B
    branch_y_y = link_yn_y + 2 * WIRE_HALF + MN_B + VIA_LANDING_HALF_Y
    strip_bottom = ni["metal1_y0_um"]
    strip_top = ni["metal1_y1_um"]
    strip_middle = (strip_bottom + strip_top) / 2

    # NMOS: MN5 and MN6 below, MN2 MN3 MN4 MN1 above
    for k in (1, 2):
        device(c, n, x0 + k * pitch, y1)
    for k in range(4):
        device(c, n, x0 + k * pitch, y2)

    # B and B_N: poly from each lower gate out to a contact under the pin
    for gate, pin_x in ((g[1], T.pin_b_x_um), (g[2], T.pin_b_n_x_um)):
        left = min(pin_x - POLY_PAD_HALF, gate[0])
        right = max(pin_x + POLY_PAD_HALF, gate[1])
        add_box(c, LAYER.GatPolydrawing, left, pad_y - POLY_PAD_HALF, right, pad_y + POLY_PAD_HALF)
        add_box(c, LAYER.GatPolydrawing, gate[0], pad_y, gate[1], y1 + ni["poly_y0_um"] + OVERLAP)
        gate_contact(c, pin_x, pad_y)
        add_box(c, LAYER.Metal2drawing, pin_x - WIRE_HALF, 0, pin_x + WIRE_HALF, pad_y + PAD_HALF_Y)

    # A_N: bridge between the strips from G0 to G2 of the upper strip
    add_box(c, LAYER.GatPolydrawing, g[0][0], bridge_an_y - POLY_BAR_HALF, g[2][1], bridge_an_y + POLY_BAR_HALF)
    poly_pad(c, T.pin_a_n_x_um, bridge_an_y, g)
    for gate in (g[0], g[2]):
        add_box(c, LAYER.GatPolydrawing, gate[0], bridge_an_y, gate[1], y2 + ni["poly_y0_um"] + OVERLAP)
    gate_contact(c, T.pin_a_n_x_um, bridge_an_y)
    add_box(c, LAYER.Metal2drawing, T.pin_a_n_x_um - WIRE_HALF, 0, T.pin_a_n_x_um + WIRE_HALF,
            bridge_an_y + PAD_HALF_Y)

    # A: bridge above the upper strip from G1 to G3, out to a contact under the pin
    add_box(c, LAYER.GatPolydrawing, min(T.pin_a_x_um - POLY_PAD_HALF, g[1][0]), bridge_a_y - POLY_BAR_HALF,
            g[3][1], bridge_a_y + POLY_BAR_HALF)
    poly_pad(c, T.pin_a_x_um, bridge_a_y, g)
    for gate in (g[1], g[3]):
        add_box(c, LAYER.GatPolydrawing, gate[0], y2 + ni["poly_y1_um"] - OVERLAP, gate[1], bridge_a_y)
    gate_contact(c, T.pin_a_x_um, bridge_a_y)
    add_box(c, LAYER.Metal2drawing, T.pin_a_x_um - WIRE_HALF, 0, T.pin_a_x_um + WIRE_HALF,
            bridge_a_y + PAD_HALF_Y)

    # VSS source down to the rail, n1 and n2 up to the upper strip
    add_box(c, LAYER.Metal1drawing, d[2] - CONT_HALF, T.vss_rail_height_um / 2, d[2] + CONT_HALF,
            y1 + strip_bottom + OVERLAP)
    for k in (1, 3):
        add_box(c, LAYER.Metal1drawing, d[k] - CONT_HALF, y1 + strip_top - OVERLAP, d[k] + CONT_HALF,
                y2 + strip_bottom + OVERLAP)

    # Y_N: both ends of the upper strip up on Metal2, joined above the A contact, then up to the top edge.
    # The left end rises 0.62 um left of the A track, because A's own Metal2 passes over it.
    left_x = T.pin_a_x_um - 0.62
    add_box(c, LAYER.Metal1drawing, left_x - VIA_LANDING_HALF_X, y2 + strip_middle - VIA_LANDING_HALF_Y,
            d[0], y2 + strip_middle + VIA_LANDING_HALF_Y)
    for x in (left_x, d[4]):
        strip_via(c, x, y2 + strip_middle)
        add_box(c, LAYER.Metal2drawing, x - WIRE_HALF, y2 + strip_middle - VIA_LANDING_HALF_Y,
                x + WIRE_HALF, link_yn_y + 2 * WIRE_HALF)
    add_box(c, LAYER.Metal2drawing, left_x - WIRE_HALF, link_yn_y, d[4] + WIRE_HALF, link_yn_y + 2 * WIRE_HALF)
    add_box(c, LAYER.Metal2drawing, T.pin_y_n_x_um - WIRE_HALF, link_yn_y, T.pin_y_n_x_um + WIRE_HALF, height)

    # Y: the middle of the upper strip up on Metal1, over to the Y pin's track, then up on Metal2
    add_box(c, LAYER.Metal1drawing, d[2] - CONT_HALF, y2 + strip_top - OVERLAP, d[2] + CONT_HALF,
            branch_y_y + LINK_HEIGHT / 2)
    add_box(c, LAYER.Metal1drawing, T.pin_y_x_um - VIA_LANDING_HALF_Y, branch_y_y - LINK_HEIGHT / 2,
            d[2] + CONT_HALF, branch_y_y + LINK_HEIGHT / 2)
    add_cut(c, "Via1", T.pin_y_x_um, branch_y_y)
    add_box(c, LAYER.Metal2drawing, T.pin_y_x_um - WIRE_HALF, branch_y_y - VIA_LANDING_HALF_Y,
            T.pin_y_x_um + WIRE_HALF, height)

    pmos_pair(c, p, pi)
    frame(c)
    return c


