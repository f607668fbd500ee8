* js_tap: the phase trunks, the PC bar, VBN and VSS are nets of their own
* Every port is held at its own voltage, so a short between any two draws current from both sources.

Xtap PC PC0 PC1 PC2 PC3 VBN 0 js_tap

VPC PC 0 {vdd}
VPC0 PC0 0 {0.1*vdd}
VPC1 PC1 0 {0.3*vdd}
VPC2 PC2 0 {0.5*vdd}
VPC3 PC3 0 {0.7*vdd}
VVBN VBN 0 -0.3

.control
op
let leak_pa = 1e12*(abs(i(VPC)) + abs(i(VPC0)) + abs(i(VPC1)) + abs(i(VPC2)) + abs(i(VPC3)) + abs(i(VVBN)))
print leak_pa
.endc
.end
