v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cf_array: Cf1 of the first integrator, 400 fF a side as four 100 fF kit MIM units per side (separate instances,
one mismatch draw each). Placement (common centroid, 2 x 4): row 1 A1 B1 B2 A2, row 2 B3 A3 A4 B4, with A = XP-FP, B = XN-FN.
Top plates (c0) on the summing nodes XP, XN; bottom plates (met3, the one with substrate parasitics) on FP, FN,
which the OTA outputs drive in P1 and P2. No wire-load estimates: the extracted layout of int1 stands for them.} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=XP}
C {iopin.sym} -600 40 0 0 {name=p2 lab=FP}
C {iopin.sym} -600 80 0 0 {name=p3 lab=XN}
C {iopin.sym} -600 120 0 0 {name=p4 lab=FN}
C {iopin.sym} -600 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l6 sig_type=std_logic lab=XP}
C {lab_pin.sym} 0 130 0 0 {name=l7 sig_type=std_logic lab=FP}
T {A1 100 fF} 40 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 100 0 0 {name=C2 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 70 0 0 {name=l8 sig_type=std_logic lab=XN}
C {lab_pin.sym} 360 130 0 0 {name=l9 sig_type=std_logic lab=FN}
T {B1 100 fF} 400 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 100 0 0 {name=C3 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l10 sig_type=std_logic lab=XN}
C {lab_pin.sym} 720 130 0 0 {name=l11 sig_type=std_logic lab=FN}
T {B2 100 fF} 760 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 100 0 0 {name=C4 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 70 0 0 {name=l12 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1080 130 0 0 {name=l13 sig_type=std_logic lab=FP}
T {A2 100 fF} 1120 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 100 0 0 {name=C5 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 70 0 0 {name=l14 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1440 130 0 0 {name=l15 sig_type=std_logic lab=FN}
T {B3 100 fF} 1480 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 100 0 0 {name=C6 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 70 0 0 {name=l16 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1800 130 0 0 {name=l17 sig_type=std_logic lab=FP}
T {A3 100 fF} 1840 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C7 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=XP}
C {lab_pin.sym} 0 290 0 0 {name=l19 sig_type=std_logic lab=FP}
T {A4 100 fF} 40 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 260 0 0 {name=C8 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 230 0 0 {name=l20 sig_type=std_logic lab=XN}
C {lab_pin.sym} 360 290 0 0 {name=l21 sig_type=std_logic lab=FN}
T {B4 100 fF} 400 300 0 0 0.15 0.15 {}
