v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cf_array: Cf1 of the first integrator, 400 fF a side as four 100 fF kit MIM units per side (separate instances,
one mismatch draw each). Placement (common centroid, 2 x 4): row 1 A1 B1 B2 A2, row 2 B3 A3 A4 B4, with A = XP-FP, B = XN-FN.
Top plates (c0) on the summing nodes XP, XN; bottom plates (met3, the one with substrate parasitics) on FP, FN,
which the OTA outputs drive in P1 and P2. No wire-load estimates: the extracted layout of int1 stands for them.
VSS: the substrate under the array (its dummy ring in the layout); no schematic device touches it.} -300 -420 0 0 0.3 0.3 {}
C {iopin.sym} -300 -220 0 0 {name=p1 lab=XP}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=FP}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=XN}
C {iopin.sym} -300 -100 0 0 {name=p4 lab=FN}
C {iopin.sym} -300 -60 0 0 {name=p5 lab=VSS}
T {A: XP - FP, 4 x 100 fF (W = L = 7.07)} 0 -160 0 0 0.2 0.2 {}
N -80 -100 0 -100 {lab=XP}
N 0 -100 200 -100 {lab=XP}
N 200 -100 400 -100 {lab=XP}
N 400 -100 600 -100 {lab=XP}
N -80 100 0 100 {lab=FP}
N 0 100 200 100 {lab=FP}
N 200 100 400 100 {lab=FP}
N 400 100 600 100 {lab=FP}
C {lab_pin.sym} -80 -100 0 0 {name=l1 sig_type=std_logic lab=XP}
C {lab_pin.sym} -80 100 0 0 {name=l2 sig_type=std_logic lab=FP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
N 0 -100 0 -30 {lab=XP}
N 0 30 0 100 {lab=FP}
T {A1} 10 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C4 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
N 200 -100 200 -30 {lab=XP}
N 200 30 200 100 {lab=FP}
T {A2} 210 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C6 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
N 400 -100 400 -30 {lab=XP}
N 400 30 400 100 {lab=FP}
T {A3} 410 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C7 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
N 600 -100 600 -30 {lab=XP}
N 600 30 600 100 {lab=FP}
T {A4} 610 -60 0 0 0.2 0.2 {}
T {B: XN - FN, 4 x 100 fF (W = L = 7.07)} 900 -160 0 0 0.2 0.2 {}
N 900 -100 1100 -100 {lab=XN}
N 1100 -100 1300 -100 {lab=XN}
N 1300 -100 1500 -100 {lab=XN}
N 1500 -100 1580 -100 {lab=XN}
N 900 100 1100 100 {lab=FN}
N 1100 100 1300 100 {lab=FN}
N 1300 100 1500 100 {lab=FN}
N 1500 100 1580 100 {lab=FN}
C {lab_pin.sym} 1580 -100 0 1 {name=l3 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1580 100 0 1 {name=l4 sig_type=std_logic lab=FN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C2 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
N 900 -100 900 -30 {lab=XN}
N 900 30 900 100 {lab=FN}
T {B1} 910 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C3 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
N 1100 -100 1100 -30 {lab=XN}
N 1100 30 1100 100 {lab=FN}
T {B2} 1110 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C5 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
N 1300 -100 1300 -30 {lab=XN}
N 1300 30 1300 100 {lab=FN}
T {B3} 1310 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C8 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
N 1500 -100 1500 -30 {lab=XN}
N 1500 30 1500 100 {lab=FN}
T {B4} 1510 -60 0 0 0.2 0.2 {}
