v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XCM"
spice_primitive=true
}
V {}
S {}
E {}
P 4 5 -120 -100 120 -100 120 100 -120 100 -120 -100 {}
L 4 -80 -120 -80 -100 {}
L 4 -80 100 -80 120 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 120 -60 140 -60 {}
L 4 -40 100 -40 120 {}
L 4 0 100 0 120 {}
L 4 40 100 40 120 {}
L 4 80 100 80 120 {}
L 4 120 60 140 60 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VDD dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=VSS dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=OUTP dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=OUTN dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=CMC dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=VCM dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=VBC dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=PA dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=PAB dir=inout}
B 5 37.5 117.5 42.5 122.5 {name=PI dir=inout}
B 5 77.5 117.5 82.5 122.5 {name=PIB dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=RS dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 125 -100 0 0 0.2 0.2 {}
T {OUTP} -115 -66 0 0 0.12 0.12 {}
T {OUTN} -115 -26 0 0 0.12 0.12 {}
T {VCM} -115 14 0 0 0.12 0.12 {}
T {VBC} -115 54 0 0 0.12 0.12 {}
T {CMC} 90 -66 0 0 0.12 0.12 {}
T {RS} 98 54 0 0 0.12 0.12 {}
T {VDD} -76 -96 0 0 0.12 0.12 {}
T {VSS} -76 84 0 0 0.12 0.12 {}
T {PA} -36 84 0 0 0.12 0.12 {}
T {PAB} 4 84 0 0 0.12 0.12 {}
T {PI} 44 84 0 0 0.12 0.12 {}
T {PIB} 84 84 0 0 0.12 0.12 {}
