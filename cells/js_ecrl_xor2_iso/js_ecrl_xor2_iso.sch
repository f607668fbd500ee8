v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ECRL XOR2, isolated: Y = A xor B, Y_N = not Y, on the power-clock PC} -360 -340 0 0 0.4 0.4 {}
T {Every NMOS body is on VBN, the isolated PWell. MN5 and MN6 keep their sources on VSS.} -360 -300 0 0 0.25 0.25 {}
N 120 -240 520 -240 {lab=PC}
N 40 -240 120 -240 {lab=PC}
N 120 -240 120 -190 {lab=PC}
N 520 -240 520 -190 {lab=PC}
N 120 -160 160 -160 {lab=PC}
N 520 -160 560 -160 {lab=PC}
N 40 -160 80 -160 {lab=Y_N}
N 440 -160 480 -160 {lab=Y}
N 120 -130 120 -80 {lab=Y}
N 20 -80 120 -80 {lab=Y}
N 120 -80 220 -80 {lab=Y}
N 220 -80 280 -80 {lab=Y}
N 20 -80 20 -30 {lab=Y}
N 220 -80 220 -30 {lab=Y}
N 520 -130 520 -80 {lab=Y_N}
N 420 -80 520 -80 {lab=Y_N}
N 520 -80 620 -80 {lab=Y_N}
N 620 -80 680 -80 {lab=Y_N}
N 420 -80 420 -30 {lab=Y_N}
N 620 -80 620 -30 {lab=Y_N}
N -60 0 -20 0 {lab=A}
N 140 0 180 0 {lab=A_N}
N 340 0 380 0 {lab=A}
N 540 0 580 0 {lab=A_N}
N 20 0 60 0 {lab=VBN}
N 220 0 260 0 {lab=VBN}
N 420 0 460 0 {lab=VBN}
N 620 0 660 0 {lab=VBN}
N 20 30 20 70 {lab=n1}
N 220 30 220 70 {lab=n2}
N 420 30 420 70 {lab=n2}
N 620 30 620 70 {lab=n1}
N 220 130 220 170 {lab=n1}
N 420 130 420 170 {lab=n2}
N 140 200 180 200 {lab=B}
N 340 200 380 200 {lab=B_N}
N 220 200 260 200 {lab=VBN}
N 420 200 460 200 {lab=VBN}
N 220 230 220 270 {lab=VSS}
N 420 230 420 270 {lab=VSS}
N 220 270 420 270 {lab=VSS}
N 140 270 220 270 {lab=VSS}
C {ipin.sym} -320 -220 0 0 {name=p1 lab=A}
C {ipin.sym} -320 -180 0 0 {name=p2 lab=A_N}
C {ipin.sym} -320 -140 0 0 {name=p3 lab=B}
C {ipin.sym} -320 -100 0 0 {name=p4 lab=B_N}
C {opin.sym} -240 -220 0 0 {name=p5 lab=Y}
C {opin.sym} -240 -180 0 0 {name=p6 lab=Y_N}
C {ipin.sym} -320 -60 0 0 {name=p7 lab=PC}
C {iopin.sym} -240 -80 0 0 {name=p8 lab=VBN}
C {iopin.sym} -240 -40 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -160 0 0 {name=MP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -160 0 0 {name=MP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN3
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN4
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN5
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN6
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 -240 0 0 {name=l1 sig_type=std_logic lab=PC}
C {lab_pin.sym} 160 -160 0 1 {name=l2 sig_type=std_logic lab=PC}
C {lab_pin.sym} 560 -160 0 1 {name=l3 sig_type=std_logic lab=PC}
C {lab_pin.sym} 40 -160 0 0 {name=l4 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 440 -160 0 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 280 -80 0 1 {name=l6 sig_type=std_logic lab=Y}
C {lab_pin.sym} 680 -80 0 1 {name=l7 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} -60 0 0 0 {name=l8 sig_type=std_logic lab=A}
C {lab_pin.sym} 140 0 0 0 {name=l9 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 340 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 60 0 0 1 {name=l12 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 260 0 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 460 0 0 1 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 660 0 0 1 {name=l15 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 70 3 0 {name=l16 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 70 3 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 70 3 0 {name=l18 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 70 3 0 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 130 1 0 {name=l20 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 130 1 0 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 140 200 0 0 {name=l22 sig_type=std_logic lab=B}
C {lab_pin.sym} 340 200 0 0 {name=l23 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 260 200 0 1 {name=l24 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 460 200 0 1 {name=l25 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 140 270 0 0 {name=l26 sig_type=std_logic lab=VSS}
