v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -20 -120 -20 -100 {}
L 4 20 -120 20 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=A dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A_N dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=B dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=B_N dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=Y dir=out}
B 5 97.5 17.5 102.5 22.5 {name=Y_N dir=out}
B 5 -22.5 -122.5 -17.5 -117.5 {name=PC dir=in}
B 5 17.5 -122.5 22.5 -117.5 {name=VBN dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {A} -75 -67 0 0 0.2 0.2 {}
T {A_N} -75 -27 0 0 0.2 0.2 {}
T {B} -75 13 0 0 0.2 0.2 {}
T {B_N} -75 53 0 0 0.2 0.2 {}
T {Y} 75 -27 0 1 0.2 0.2 {}
T {Y_N} 75 13 0 1 0.2 0.2 {}
T {PC} -20 -95 0 0 0.2 0.2 {hcenter=true}
T {VBN} 20 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 80 0 0 0.2 0.2 {hcenter=true}
