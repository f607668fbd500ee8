v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Tap: substrate ties, the power-clock trunks PC0 to PC3 and the VBN trunk} -360 -340 0 0 0.4 0.4 {}
T {The array places the phase via from PC to one trunk, so every port is a net of its own here} -360 -300 0 0 0.25 0.25 {}
T {R1 and R2 are the substrate ties under the bottom and top half-rails; LVS reads a ptap1 as a wire} -360 -280 0 0 0.25 0.25 {}
C {ipin.sym} -320 -220 0 0 {name=p1 lab=PC}
C {ipin.sym} -320 -180 0 0 {name=p2 lab=PC0}
C {ipin.sym} -320 -140 0 0 {name=p3 lab=PC1}
C {ipin.sym} -320 -100 0 0 {name=p4 lab=PC2}
C {ipin.sym} -320 -60 0 0 {name=p5 lab=PC3}
C {iopin.sym} -240 -220 0 0 {name=p6 lab=VBN}
C {iopin.sym} -240 -180 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/ptap1.sym} 0 -160 0 0 {name=R1
model=ptap1
spiceprefix=X
w=4.59e-6
l=0.30e-6
}
C {sg13g2_pr/ptap1.sym} 120 -160 0 0 {name=R2
model=ptap1
spiceprefix=X
w=4.59e-6
l=0.30e-6
}
C {lab_pin.sym} 0 -190 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -130 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -190 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -130 0 0 {name=l4 sig_type=std_logic lab=VSS}
