v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -40 0 0 0 {lab=A}
N 40 -60 40 -30 {lab=Y}
N 40 30 40 60 {lab=VSS}
N 40 0 80 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 0 0 0 {name=MN1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} -40 0 0 0 {name=p1 lab=A}
C {opin.sym} 40 -60 0 0 {name=p2 lab=Y}
C {iopin.sym} 40 60 0 0 {name=p3 lab=VSS}
C {lab_pin.sym} 80 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
