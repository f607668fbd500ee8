v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PFAL XOR2: Y = A xor B, Y_N = not Y, on the power-clock PC} -360 -460 0 0 0.4 0.4 {}
T {A latch of two inverters between PC and VSS, and an NMOS tree from PC to each output} -360 -420 0 0 0.25 0.25 {}
T {VBN is a port of every logic slice and connects to no device here} -360 -390 0 0 0.25 0.25 {}
T {MN9 and MN10 pull the tree node that is cut off from PC to VSS} -360 -360 0 0 0.25 0.25 {}
N 40 -320 120 -320 {lab=PC}
N 120 -320 420 -320 {lab=PC}
N 420 -320 720 -320 {lab=PC}
N 720 -320 1160 -320 {lab=PC}
N 40 -40 120 -40 {lab=VSS}
N 120 -40 420 -40 {lab=VSS}
N 120 -320 120 -290 {lab=PC}
N 120 -260 160 -260 {lab=PC}
N 120 -230 120 -180 {lab=Y}
N 120 -180 120 -130 {lab=Y}
N 120 -180 200 -180 {lab=Y}
N 120 -100 160 -100 {lab=VSS}
N 120 -70 120 -40 {lab=VSS}
N 40 -260 80 -260 {lab=Y_N}
N 40 -100 80 -100 {lab=Y_N}
N 40 -260 40 -180 {lab=Y_N}
N 40 -180 40 -100 {lab=Y_N}
N 0 -180 40 -180 {lab=Y_N}
N 420 -320 420 -290 {lab=PC}
N 420 -260 460 -260 {lab=PC}
N 420 -230 420 -180 {lab=Y_N}
N 420 -180 420 -130 {lab=Y_N}
N 420 -180 500 -180 {lab=Y_N}
N 420 -100 460 -100 {lab=VSS}
N 420 -70 420 -40 {lab=VSS}
N 340 -260 380 -260 {lab=Y}
N 340 -100 380 -100 {lab=Y}
N 340 -260 340 -180 {lab=Y}
N 340 -180 340 -100 {lab=Y}
N 300 -180 340 -180 {lab=Y}
N 720 -320 720 -290 {lab=PC}
N 640 -260 680 -260 {lab=B}
N 720 -260 760 -260 {lab=VSS}
N 720 -230 720 -180 {lab=m1}
N 1160 -320 1160 -290 {lab=PC}
N 1080 -260 1120 -260 {lab=B_N}
N 1160 -260 1200 -260 {lab=VSS}
N 1160 -230 1160 -180 {lab=m2}
N 620 -180 620 -130 {lab=m1}
N 540 -100 580 -100 {lab=A_N}
N 620 -100 660 -100 {lab=VSS}
N 620 -70 620 -30 {lab=Y}
N 840 -180 840 -130 {lab=m1}
N 760 -100 800 -100 {lab=A}
N 840 -100 880 -100 {lab=VSS}
N 840 -70 840 -30 {lab=Y_N}
N 1060 -180 1060 -130 {lab=m2}
N 980 -100 1020 -100 {lab=A}
N 1060 -100 1100 -100 {lab=VSS}
N 1060 -70 1060 -30 {lab=Y}
N 1280 -180 1280 -130 {lab=m2}
N 1200 -100 1240 -100 {lab=A_N}
N 1280 -100 1320 -100 {lab=VSS}
N 1280 -70 1280 -30 {lab=Y_N}
N 620 -180 720 -180 {lab=m1}
N 720 -180 840 -180 {lab=m1}
N 1060 -180 1160 -180 {lab=m2}
N 1160 -180 1280 -180 {lab=m2}
N 1500 -180 1500 -130 {lab=m1}
N 1420 -100 1460 -100 {lab=B_N}
N 1500 -100 1540 -100 {lab=VSS}
N 1500 -70 1500 -30 {lab=VSS}
N 1720 -180 1720 -130 {lab=m2}
N 1640 -100 1680 -100 {lab=B}
N 1720 -100 1760 -100 {lab=VSS}
N 1720 -70 1720 -30 {lab=VSS}
C {ipin.sym} -320 -220 0 0 {name=p1 lab=A}
C {ipin.sym} -320 -180 0 0 {name=p2 lab=A_N}
C {ipin.sym} -320 -140 0 0 {name=p3 lab=B}
C {ipin.sym} -320 -100 0 0 {name=p4 lab=B_N}
C {opin.sym} -240 -220 0 0 {name=p5 lab=Y}
C {opin.sym} -240 -180 0 0 {name=p6 lab=Y_N}
C {ipin.sym} -320 -60 0 0 {name=p7 lab=PC}
C {iopin.sym} -240 -80 0 0 {name=p8 lab=VBN}
C {iopin.sym} -240 -40 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -260 0 0 {name=MP1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MN7
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=MP2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN8
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -260 0 0 {name=MN5
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -260 0 0 {name=MN6
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 2 1 {name=MN2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -100 2 1 {name=MN3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 2 1 {name=MN1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -100 2 1 {name=MN4
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -100 0 0 {name=MN9
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=MN10
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 -320 0 0 {name=l1 sig_type=std_logic lab=PC}
C {lab_pin.sym} 40 -40 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -260 0 1 {name=l3 sig_type=std_logic lab=PC}
C {lab_pin.sym} 200 -180 0 1 {name=l4 sig_type=std_logic lab=Y}
C {lab_pin.sym} 160 -100 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -180 0 0 {name=l6 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 460 -260 0 1 {name=l7 sig_type=std_logic lab=PC}
C {lab_pin.sym} 500 -180 0 1 {name=l8 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 460 -100 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -180 0 0 {name=l10 sig_type=std_logic lab=Y}
C {lab_pin.sym} 640 -260 0 0 {name=l11 sig_type=std_logic lab=B}
C {lab_pin.sym} 760 -260 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -260 0 0 {name=l13 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 1200 -260 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -100 0 0 {name=l15 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 660 -100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -30 3 0 {name=l17 sig_type=std_logic lab=Y}
C {lab_pin.sym} 760 -100 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 880 -100 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -30 3 0 {name=l20 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 980 -100 0 0 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} 1100 -100 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -30 3 0 {name=l23 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1200 -100 0 0 {name=l24 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 1320 -100 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -30 3 0 {name=l26 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 620 -180 0 0 {name=l27 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1060 -180 0 0 {name=l28 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1500 -180 0 0 {name=l29 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1420 -100 0 0 {name=l30 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 1540 -100 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -30 3 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -180 0 0 {name=l33 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1640 -100 0 0 {name=l34 sig_type=std_logic lab=B}
C {lab_pin.sym} 1760 -100 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -30 3 0 {name=l36 sig_type=std_logic lab=VSS}
