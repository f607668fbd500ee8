"""The ECRL XOR2 slice js_ecrl_xor2, with its NMOS bodies on the substrate.

The NMOS sit in two strips of shared diffusion above the bottom rail, MN5 and MN6 on a common VSS source
below and MN2, MN3, MN4 and MN1 as Y_N, n1, Y, n2, Y_N above. A poly bridge joins the two gates of each input
of the upper strip, so each input needs one contact. The PMOS pair shares its PC source under the PC bar.
"""

import gdsfactory as gf

from layout import devices
from layout.parts import ecrl_xor2_nmos, frame, pmos_pair


@gf.cell
def js_ecrl_xor2(nmos_width_um: float = 0.3, pmos_width_um: float = 0.15, length_um: float = 0.13) -> gf.Component:
    """ECRL XOR2 slice of one bit pitch and one slice height, ports A A_N B B_N Y Y_N PC VBN VSS."""
    c = gf.Component()
    n = devices.nmos(width_um=nmos_width_um, length_um=length_um)
    p = devices.pmos(width_um=pmos_width_um, length_um=length_um)

    ecrl_xor2_nmos(c, n)
    pmos_pair(c, p, p.info)
    frame(c)
    return c
