** a PFAL XOR2 as xschem writes it, with the sizes of the cell table
.subckt nokit_pfal_xor2 A A_N B B_N Y Y_N PC VBN VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:I VBN:B VSS:B
XMP1 Y Y_N PC PC sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN7 Y Y_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP2 Y_N Y PC PC sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN8 Y_N Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN5 PC B m1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN6 PC B_N m2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN2 Y A_N m1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN3 Y_N A m1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN1 Y A m2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN4 Y_N A_N m2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN9 m1 B_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN10 m2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends
