"""The ECRL XOR2 slice js_ecrl_xor2, with its NMOS bodies on the substrate."""

import gdsfactory as gf

from layout import devices
from layout.parts import ecrl_xor2_nmos, frame, pmos_pair


@gf.cell
def js_ecrl_xor2(nmos_width_um: float = 0.6, pmos_width_um: float = 0.15, length_um: float = 0.13) -> gf.Component:
    """ECRL XOR2 slice of one bit pitch and one slice height."""
    c = gf.Component()
    n = devices.nmos(width_um=nmos_width_um, length_um=length_um)
    p = devices.pmos(width_um=pmos_width_um, length_um=length_um)

    ecrl_xor2_nmos(c, n)
    pmos_pair(c, p, p.info)
    frame(c)
    return c
