v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XOTA"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -60 -80 60 {}
L 4 -80 -60 80 -10 {}
L 4 -80 60 80 10 {}
L 4 80 -10 80 10 {}
L 4 -40 -80 -40 -48 {}
L 4 -40 48 -40 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 35 0 80 {}
L 4 40 23 40 80 {}
L 4 40 -80 40 -23 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDD dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=CMC dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=VBN dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=VBC dir=inout}
T {+} -72 -30 0 0 0.25 0.25 {}
T {-} -72 10 0 0 0.25 0.25 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 90 -60 0 0 0.2 0.2 {}
T {INP} -76 -28 0 0 0.12 0.12 {}
T {INN} -76 14 0 0 0.12 0.12 {}
T {OUTP} 45 -28 0 0 0.12 0.12 {}
T {OUTN} 45 14 0 0 0.12 0.12 {}
T {VDD} -36 -78 0 0 0.12 0.12 {}
T {VSS} -36 68 0 0 0.12 0.12 {}
T {CMC} 3 68 0 0 0.12 0.12 {}
T {VBN} 43 68 0 0 0.12 0.12 {}
T {VBC} 43 -78 0 0 0.12 0.12 {}
