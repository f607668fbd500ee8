v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
N -40 0 0 0 {lab=A
C {ipin.sym} -40 0 0 0 {name=p1 lab=A
C {opin.sym 80 0 0 0 name=p2 lab=Y}
