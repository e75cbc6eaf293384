v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XCF"
spice_primitive=true
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 60 0 80 {}
L 4 -10 -30 -10 -10 {}
L 4 10 -30 10 -10 {}
L 4 -10 10 -10 30 {}
L 4 10 10 10 30 {}
L 4 -60 -20 -10 -20 {}
L 4 10 -20 60 -20 {}
L 4 -60 20 -10 20 {}
L 4 10 20 60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=XP dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=FP dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=XN dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=FN dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -30 -55 0 0 0.15 0.15 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
T {XP} -55 -28 0 0 0.12 0.12 {}
T {XN} -55 12 0 0 0.12 0.12 {}
T {FP} 38 -28 0 0 0.12 0.12 {}
T {FN} 38 12 0 0 0.12 0.12 {}
T {VSS} 3 45 0 0 0.12 0.12 {}
