* js_ecrl_xor2 for the characteriser's tests: the schematic's devices with round wiring capacitances
.subckt js_ecrl_xor2 A A_N B B_N Y Y_N PC VBN VSS
XMP1 Y Y_N PC PC sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP2 Y_N Y PC PC sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN3 Y A n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN4 Y A_N n2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN1 Y_N A n2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN2 Y_N A_N n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN5 n1 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN6 n2 B_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Cw0 Y VSS 0.8f
Cw1 Y_N VSS 0.9f
Cw2 Y Y_N 0.7f
Cw3 PC VSS 0.5f
Cw4 VBN VSS 0.4f
.ends js_ecrl_xor2
