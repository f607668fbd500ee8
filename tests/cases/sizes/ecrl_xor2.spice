** an ECRL XOR2 as xschem writes it, with the sizes of the cell table
.subckt nokit_ecrl_xor2 A A_N B B_N Y Y_N PC VBN VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:I VBN:B VSS:B
XMP1 Y Y_N PC PC sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP2 Y_N Y PC PC sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN1 Y_N A n2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMN2 Y_N A_N n1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMN3 Y A n1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMN4 Y A_N n2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMN5 n1 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMN6 n2 B_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ends
