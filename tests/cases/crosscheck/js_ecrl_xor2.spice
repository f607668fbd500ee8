* js_ecrl_xor2 written for the cross-check tests: the slice's devices and a few lumped capacitors
.subckt js_ecrl_xor2 A A_N B B_N Y Y_N PC VBN VSS
X0 Y_N Y PC PC sg13_lv_pmos w=0.15u l=0.13u
X4 PC Y_N Y PC sg13_lv_pmos w=0.15u l=0.13u
X1 VSS B n1 VSS sg13_lv_nmos w=0.3u l=0.13u
X2 n2 B_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X3 n1 A_N Y_N VSS sg13_lv_nmos w=0.3u l=0.13u
X5 Y A n1 VSS sg13_lv_nmos w=0.3u l=0.13u
X6 n2 A_N Y VSS sg13_lv_nmos w=0.3u l=0.13u
X7 Y_N A n2 VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 Y VSS 1f
Cw1 Y_N VSS 1f
Cw2 Y Y_N 0.5f
Cw3 PC VSS 0.5f
Cw4 PC Y 0.25f
Cw5 n1 VSS 0.2f
Cw6 A Y 0.1f
Cw7 VBN VSS 0.1f
.ends js_ecrl_xor2
