"""The PFAL XOR2 slice js_pfal_xor2_iso, with every NMOS in an isolated PWell whose body is VBN."""

import gdsfactory as gf

from layout.isolation import WINDOW, isolated_pwell
from layout.parts import frame
from layout.rules import rule
from layout.slices.js_pfal_xor2 import draw_pfal_xor2
from layout.template import M1_B, MN_B, PSD_C1, PSD_J

GAT_D = rule("Gat_d")     # GatPoly space to Activ

# The VBN tie starts 0.19 um right of the B_N poly, so its Metal1 and its via's Metal2 clear B_N's with room.
PWELL_TIE_X0 = 3.90
PWELL_TIE_VIA_X = 4.43


@gf.cell
def js_pfal_xor2_iso(nmos_width_um: float = 0.3, pmos_width_um: float = 0.3,
                     length_um: float = 0.13) -> gf.Component:
    """PFAL XOR2 slice with isolated NMOS."""
    c = gf.Component()
    nmos = draw_pfal_xor2(c, nmos_width_um, pmos_width_um, length_um)

    # isolated PWell and VBN tie
    isolation = isolated_pwell(pwell_tie_x0_um=PWELL_TIE_X0, pwell_tie_x1_um=round(WINDOW[2] - PSD_C1, 3),
                               pwell_tie_via_x_um=PWELL_TIE_VIA_X)
    c.add_ref(isolation)
    tie = isolation.info

    # VBN tie clearances
    if nmos["b_n_poly_x1_um"] + GAT_D > PWELL_TIE_X0:
        raise ValueError("the B_N poly comes closer than Gat.d to the VBN tie")
    if nmos["b_n_metal1_x1_um"] + M1_B > PWELL_TIE_X0:
        raise ValueError("the B_N pad's Metal1 comes closer than M1.b to the VBN tie's Metal1")
    if nmos["b_n_metal2_x1_um"] + MN_B > tie["pwell_tie_metal2_um"][0]:
        raise ValueError("B_N's Metal2 comes closer than Mn.b to the VBN via's Metal2")
    if tie["pwell_tie_psd_top_um"] + PSD_J > nmos["tree_top_y_um"]:
        raise ValueError("the tree top strip comes closer than pSD.j to the VBN tie's pSD")
    if tie["pwell_tie_um"][3] + GAT_D > nmos["b_poly_y0_um"]:
        raise ValueError("the B gate over the VBN tie comes closer than Gat.d to its Activ")
    if tie["pwell_tie_metal1_top_um"] + M1_B > nmos["vss_metal1_y0_um"]:
        raise ValueError("the right clamp's VSS Metal1 comes closer than M1.b to the VBN tie's Metal1")

    frame(c)
    return c
