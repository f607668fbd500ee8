* array_abut: VBN is held apart from VSS and from every phase after abutment
* Every phase trunk sits at the trough and VBN at the most negative body bias, so the isolated PWell of each
* _iso slice is reverse-biased against its nBuLay ring and the substrate; a short anywhere draws current.

Xabut PC0 PC1 PC2 PC3 VBN 0 array_abut

VPC0 PC0 0 0
VPC1 PC1 0 0
VPC2 PC2 0 0
VPC3 PC3 0 0
VVBN VBN 0 -0.6

.control
op
let leak_pa = 1e12*(abs(i(VPC0)) + abs(i(VPC1)) + abs(i(VPC2)) + abs(i(VPC3)) + abs(i(VVBN)))
print leak_pa
.endc
.end
