v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_fc: fully differential folded-cascode OTA, NMOS LVT input pair, for both integrators of Nyacap.
Currents from VBN (gate of the 10 uA bias diode, nfet_01v8 W=12 L=1 nf=2, Vov ~0.07 V so that the mirrors need little
headroom at 1.62 V): tail 80 uA, PMOS sources 60 uA each, NMOS sinks 20 uA each (their gate CMC is driven by the SC CMFB around VBC), bias branches 10, 5, 5 and 10 uA.
Sized for OTA1's noise (architecture section 6): sources and sinks at low gm/Id and the pair at twice the current, so that
n_f = 1 + gm_src/gm_pair + gm_sink/gm_pair is ~1.8 (2.9 before); OTA1's load capacitors are in int1.
Each current ratio that sets the output common mode is made of identical units (same W, L, nf) and mult: the kit's models take
their bin and Vth shift from an instance's total W, so a ratio made with nf was 2-5 % off at the corners (common mode +45 mV).
Long L on the current sources: the gain target (>= 66 dB at 125 C) sets them.
Start-up: every bias node follows from VBN in one direction, VBN -> VCP -> VCN -> VBP -> VBC, with no loop among them,
so the bias has one operating point, the biased one, and needs no start-up circuit (bench startup: from 0 V).} -700 -760 0 0 0.3 0.3 {}
C {iopin.sym} -700 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -340 0 0 {name=p3 lab=INP}
C {iopin.sym} -700 -300 0 0 {name=p4 lab=INN}
C {iopin.sym} -700 -260 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -700 -220 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -700 -180 0 0 {name=p7 lab=CMC}
C {iopin.sym} -700 -140 0 0 {name=p8 lab=VBN}
C {iopin.sym} -700 -100 0 0 {name=p9 lab=VBC}
N 20 -420 300 -420 {lab=VDD}
N 300 -420 580 -420 {lab=VDD}
N 580 -420 1020 -420 {lab=VDD}
N 1020 -420 1270 -420 {lab=VDD}
N 1270 -420 1520 -420 {lab=VDD}
N 1520 -420 1770 -420 {lab=VDD}
N 300 -420 300 -450 {lab=VDD}
C {lab_pin.sym} 300 -450 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 20 30 300 30 {lab=VSS}
N 300 30 580 30 {lab=VSS}
N 580 30 1020 30 {lab=VSS}
N 1020 30 1270 30 {lab=VSS}
N 1270 30 1520 30 {lab=VSS}
N 1520 30 1770 30 {lab=VSS}
N 300 30 300 60 {lab=VSS}
C {lab_pin.sym} 300 60 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=M4 W=8 L=2 nf=2 mult=6 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -420 20 -390 {lab=VDD}
N 20 -330 20 -300 {lab=FN}
C {lab_pin.sym} -20 -360 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -360 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {M4, M5: PMOS sources 60 uA, 6 units of M13 (W=8 L=2 nf=2):
Vov 0.22-0.28 V, gm/Id 6-8 (gm_src/gm_pair 0.55): low noise share;
Vds 0.25 V at ss_cold (VCP at its floor), 0.33-0.38 V elsewhere} -330 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=M6 W=30 L=1 nf=4 mult=1 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0.009667 nrs=0.009667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -300 20 -270 {lab=FN}
N 20 -210 20 -180 {lab=OUTN}
C {lab_pin.sym} -20 -240 0 0 {name=l5 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 -240 0 1 {name=l6 sig_type=std_logic lab=VDD}
T {M6, M7: PMOS cascodes 20 uA, low Vov
(headroom at 1.62 V), L 1 for gm*ro} -330 -260 0 0 0.15 0.15 {}
N 20 -180 -80 -180 {lab=OUTN}
C {lab_pin.sym} -80 -180 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=M8 W=12 L=1 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -180 20 -150 {lab=OUTN}
N 20 -90 20 -60 {lab=SN}
C {lab_pin.sym} -20 -120 0 0 {name=l8 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 -120 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -75 0 1 {name=l10 sig_type=std_logic lab=SN}
T {M8, M9: NMOS cascodes 20 uA, L 1 for gm*ro,
wide for low Vdsat (output down to 0.65 V at ff_hot)} -330 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -30 0 0 {name=M10 W=4 L=2 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 0 20 30 {lab=VSS}
C {lab_pin.sym} -20 -30 0 0 {name=l11 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 20 -30 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {M10, M11: NMOS sinks 20 uA, gate from the CMFB: 2 units
of M19 (W=4 L=2), gm/Id 8-12 (gm_sink/gm_pair 0.25); W/L 2 gave
a slow settling tail at ss_cold (their low ro), W/L 4 does not} -330 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -200 0 0 {name=M1 W=64 L=1 nf=16 mult=1 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.00453125 nrs=0.00453125 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 -300 200 -300 {lab=FN}
N 200 -300 200 -230 {lab=FN}
C {lab_pin.sym} 200 -300 0 1 {name=l13 sig_type=std_logic lab=FN}
C {lab_pin.sym} 160 -200 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 200 -200 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -200 0 1 {name=M2 W=64 L=1 nf=16 mult=1 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.00453125 nrs=0.00453125 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 580 -300 400 -300 {lab=FP}
N 400 -300 400 -230 {lab=FP}
C {lab_pin.sym} 400 -300 0 0 {name=l16 sig_type=std_logic lab=FP}
C {lab_pin.sym} 440 -200 0 1 {name=l17 sig_type=std_logic lab=INN}
C {lab_pin.sym} 400 -200 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 200 -170 200 -140 {lab=TAIL}
N 200 -140 300 -140 {lab=TAIL}
N 300 -140 400 -140 {lab=TAIL}
N 400 -140 400 -170 {lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 280 -80 0 0 {name=M3 W=12 L=1 nf=2 mult=8 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 300 -140 300 -110 {lab=TAIL}
N 300 -50 300 30 {lab=VSS}
C {lab_pin.sym} 300 -140 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 260 -80 0 0 {name=l20 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 -80 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {M1, M2: input pair, 40 uA each: gm/Id 16-22
(near weak inversion), L 1 for ro and matching} 100 80 0 0 0.15 0.15 {}
T {M3: tail 80 uA = 8 units of the bias diode (W=12 L=1 nf=2)} 100 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -360 0 1 {name=M5 W=8 L=2 nf=2 mult=6 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 580 -420 580 -390 {lab=VDD}
N 580 -330 580 -300 {lab=FP}
C {lab_pin.sym} 620 -360 0 1 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 580 -360 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 1 {name=M7 W=30 L=1 nf=4 mult=1 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0.009667 nrs=0.009667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 580 -300 580 -270 {lab=FP}
N 580 -210 580 -180 {lab=OUTP}
C {lab_pin.sym} 620 -240 0 1 {name=l24 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 580 -240 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 580 -180 680 -180 {lab=OUTP}
C {lab_pin.sym} 680 -180 0 1 {name=l26 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 1 {name=M9 W=12 L=1 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 580 -180 580 -150 {lab=OUTP}
N 580 -90 580 -60 {lab=SP}
C {lab_pin.sym} 620 -120 0 1 {name=l27 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 580 -120 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -75 0 0 {name=l29 sig_type=std_logic lab=SP}
C {sky130_fd_pr/nfet_01v8.sym} 600 -30 0 1 {name=M11 W=4 L=2 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 580 0 580 30 {lab=VSS}
C {lab_pin.sym} 620 -30 0 1 {name=l30 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 580 -30 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {Bias: branches of 10 (VBP), 5 (VCP), 5 (VCN, from VCP) and 10 uA (VBC) from VBN.} 1000 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -360 0 0 {name=M13 W=8 L=2 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 -420 1020 -390 {lab=VDD}
C {lab_pin.sym} 1020 -330 0 1 {name=l48 sig_type=std_logic lab=VBX}
C {lab_pin.sym} 1020 -60 0 1 {name=l53 sig_type=std_logic lab=VBY}
N 980 -360 960 -360 {lab=VBP}
N 960 -360 960 -300 {lab=VBP}
N 960 -300 1020 -300 {lab=VBP}
C {lab_pin.sym} 1020 -300 0 1 {name=l32 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1020 -360 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {M13: PMOS diode, the unit of M4/M5 at 10 uA:
VBP for 60 uA sources} 960 -510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -30 0 0 {name=M12 W=12 L=1 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 0 1020 30 {lab=VSS}
C {lab_pin.sym} 980 -30 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 -30 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {M12: 10 uA from VBN, one unit of
the tail, into the PMOS source diode} 960 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -360 0 0 {name=M15 W=0.42 L=1.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1270 -420 1270 -390 {lab=VDD}
N 1270 -330 1270 -300 {lab=VCP}
N 1270 -300 1270 -60 {lab=VCP}
N 1230 -360 1210 -360 {lab=VCP}
N 1210 -360 1210 -300 {lab=VCP}
N 1210 -300 1270 -300 {lab=VCP}
C {lab_pin.sym} 1270 -300 0 1 {name=l36 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1270 -360 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {M15: weak PMOS diode: VCP = VDD - Vth
- ~0.45 V, leaves M4 0.33-0.38 V Vds;
at ss_cold VCP is at its floor (0.07 V,
M14 in triode, 3.8 uA): M4 Vds 0.25 V} 1210 -530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -30 0 0 {name=M14 W=6 L=1 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1270 0 1270 30 {lab=VSS}
C {lab_pin.sym} 1230 -30 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1270 -30 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {M14: 5 uA from VBN into
the PMOS cascode-bias diode} 1210 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -360 0 0 {name=M16 W=0.42 L=1.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 -420 1520 -390 {lab=VDD}
N 1520 -330 1520 -90 {lab=VCN}
C {lab_pin.sym} 1480 -360 0 0 {name=l40 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1520 -360 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {M16: a copy of M15 on VCP into the NMOS
cascode-bias diode: 4.6 / 3.7 / 4.9 uA at tt /
ss_cold / ff_hot (M15's 4.7 / 3.9 / 5.0; VCN is no
ratio that matters: 1.09-1.14 V). Gate on VCP, not VBP:
VCN then waits on nothing but VBN, so the VBP
loop (M21's gate) has no zero-current state} 1460 -510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -30 0 0 {name=M17 W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 -90 1520 -60 {lab=VCN}
N 1480 -30 1460 -30 {lab=VCN}
N 1460 -30 1460 -90 {lab=VCN}
N 1460 -90 1520 -90 {lab=VCN}
N 1520 0 1520 30 {lab=VSS}
C {lab_pin.sym} 1520 -90 0 1 {name=l42 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1520 -30 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {M17: weak NMOS diode: VCN = Vth
+ ~0.5 V, leaves M10 ~0.3 V Vds} 1460 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -360 0 0 {name=M18 W=8 L=2 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1770 -420 1770 -390 {lab=VDD}
N 1770 -330 1770 -90 {lab=VBC}
C {lab_pin.sym} 1730 -360 0 0 {name=l44 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1770 -360 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {M18: 10 uA (one unit, mirror of M13)
into the VBC diode} 1710 -510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -30 0 0 {name=M19 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1770 -90 1770 -60 {lab=VBC}
N 1730 -30 1710 -30 {lab=VBC}
N 1710 -30 1710 -90 {lab=VBC}
N 1710 -90 1770 -90 {lab=VBC}
N 1770 0 1770 30 {lab=VSS}
C {lab_pin.sym} 1770 -90 0 1 {name=l46 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1770 -30 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {M19: VBC diode, one unit of M10/M11 at 10 uA:
nominal CMC for 20 uA sinks} 1710 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -200 0 0 {name=M20 W=15 L=1 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.0193333 nrs=0.0193333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -230 0 1 {name=l49 sig_type=std_logic lab=VBX}
C {lab_pin.sym} 1140 -170 0 1 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1100 -200 0 0 {name=l51 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1140 -200 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {M20: cascode of the M13 diode at M6's current
density (gate VCP): M13's Vds equals M4's, so the
sources copy 6 x 10 uA although their Vds is only
~0.27 V at ss_cold (VCP near 0.07 V there)} 1080 -300 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -80 0 0 {name=M21 W=6 L=1 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -110 0 1 {name=l54 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1140 -50 0 1 {name=l55 sig_type=std_logic lab=VBY}
C {lab_pin.sym} 1100 -80 0 0 {name=l56 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1140 -80 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {M21: cascode of M12 (gate VCN, M8's
current density): holds M12's Vds near the
tail's (0.3-0.4 V), so I(M12) tracks a unit of
the tail over corners; in triode at ss_cold,
where VBP is only ~0.26 V and M12's Vds
equals the tail's anyway} 1080 -10 0 0 0.12 0.12 {}
