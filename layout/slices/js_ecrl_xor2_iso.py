"""The ECRL XOR2 slice js_ecrl_xor2_iso, with its NMOS in an isolated PWell whose body is VBN."""

import gdsfactory as gf

from layout import devices
from layout.isolation import WINDOW, isolated_pwell
from layout.parts import CONT_HALF, ecrl_xor2_nmos, frame, pmos_pair
from layout.template import M1_B, PSD_C1, PSD_D, PSD_J

# The B_N contact's pad and the VBN tie's Metal1 keep M1.b from the VSS drop on the Y diffusion with 0.05 um
# to spare, and the VBN via's Metal2 keeps Mn.b from B_N's Metal2 with 0.195 um to spare.
B_N_CONTACT_OFFSET = 0.46      # from the Y diffusion
PWELL_TIE_OFFSET = 0.31        # from the Y diffusion
PWELL_TIE_VIA_X = 4.30


@gf.cell
def js_ecrl_xor2_iso(nmos_width_um: float = 0.6, pmos_width_um: float = 0.15,
                     length_um: float = 0.13) -> gf.Component:
    """ECRL XOR2 slice with isolated NMOS."""
    c = gf.Component()
    n = devices.nmos(width_um=nmos_width_um, length_um=length_um)
    p = devices.pmos(width_um=pmos_width_um, length_um=length_um)
    ni = n.info

    # upper strip just inside the window
    x0 = WINDOW[0] + 0.03
    y_diffusion = x0 + ni["source_x_um"] + 2 * ni["pitch_um"]

    # isolated PWell and VBN tie
    isolation = isolated_pwell(pwell_tie_x0_um=round(y_diffusion + PWELL_TIE_OFFSET, 3),
                               pwell_tie_x1_um=round(WINDOW[2] - PSD_C1, 3), pwell_tie_via_x_um=PWELL_TIE_VIA_X)
    c.add_ref(isolation)
    tie = isolation.info
    if y_diffusion + CONT_HALF + M1_B > tie["pwell_tie_um"][0]:
        raise ValueError("the VSS drop comes too close to the VBN tie")

    # The VSS source still drops to the bottom rail left of the tie, so the B_N contact moves right of that
    # drop and the A_N contact over the Y diffusion.
    ecrl_xor2_nmos(c, n, x_um=x0, floor_y_um=tie["pwell_tie_metal1_top_um"],
                   activ_floor_um=tie["pwell_tie_psd_top_um"] + max(PSD_D, PSD_J),
                   a_n_contact_x_um=round(y_diffusion, 3),
                   b_n_contact_x_um=round(y_diffusion + B_N_CONTACT_OFFSET, 3))
    pmos_pair(c, p, p.info)
    frame(c)
    return c
