* js_ecrl_xor2 with Y and Y_N exchanged in its port list
.subckt js_ecrl_xor2 A A_N B B_N Y_N Y PC VBN VSS
XMP1 Y Y_N PC PC sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP2 Y_N Y PC PC sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends js_ecrl_xor2
