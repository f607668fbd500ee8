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
L 4 -20 -120 -20 -100 {}
L 4 20 -120 20 -100 {}
L 4 0 100 0 120 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=PC dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=PC0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PC1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=PC2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=PC3 dir=in}
B 5 17.5 -122.5 22.5 -117.5 {name=VBN dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {PC0} -75 -67 0 0 0.2 0.2 {}
T {PC1} -75 -27 0 0 0.2 0.2 {}
T {PC2} -75 13 0 0 0.2 0.2 {}
T {PC3} -75 53 0 0 0.2 0.2 {}
T {PC} -20 -95 0 0 0.2 0.2 {hcenter=true}
T {VBN} 20 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 80 0 0 0.2 0.2 {hcenter=true}
