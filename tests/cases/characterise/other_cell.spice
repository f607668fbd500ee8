* a netlist that holds another cell only
.subckt js_pfal_xor2 A A_N B B_N Y Y_N PC VBN VSS
XMP1 Y Y_N PC PC sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ends js_pfal_xor2
