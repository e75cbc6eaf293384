v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb_sc: switched-capacitor common-mode feedback of one OTA. Cc (OUTP, OUTN to CMC) senses the output common mode
at all times; Cs is charged to VCM - VBC in PA (= AZD) and put in parallel with Cc in PI (= IN), so that the
output common mode settles at VCM when CMC = VBC. Cs = Cc: a third of the error is removed per sample.
CMC drives the NMOS sinks of ota_fc (~100 fF gate load): a rise of the output common mode raises CMC and the sinks' current.} -500 -560 0 0 0.3 0.3 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 -320 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -500 -280 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -500 -240 0 0 {name=p5 lab=CMC}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=VCM}
C {iopin.sym} -500 -160 0 0 {name=p7 lab=VBC}
C {iopin.sym} -500 -120 0 0 {name=p8 lab=PA}
C {iopin.sym} -500 -80 0 0 {name=p9 lab=PAB}
C {iopin.sym} -500 -40 0 0 {name=p10 lab=PI}
C {iopin.sym} -500 0 0 0 {name=p11 lab=PIB}
C {iopin.sym} -500 40 0 0 {name=p12 lab=RS}
N -200 -300 20 -300 {lab=OUTP}
N 20 -300 240 -300 {lab=OUTP}
C {lab_pin.sym} -200 -300 0 0 {name=l1 sig_type=std_logic lab=OUTP}
N 360 -300 580 -300 {lab=OUTN}
N 580 -300 800 -300 {lab=OUTN}
C {lab_pin.sym} 800 -300 0 1 {name=l2 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -270 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -270 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {Cc+, Cc-: 50 fF units,
top plate on the output} 250 -360 0 0 0.15 0.15 {}
N 240 -240 240 -210 {lab=CMC}
N 240 -210 300 -210 {lab=CMC}
N 300 -210 360 -210 {lab=CMC}
N 360 -210 360 -240 {lab=CMC}
N 300 -210 300 60 {lab=CMC}
N 300 60 300 120 {lab=CMC}
N 300 120 300 150 {lab=CMC}
N 300 60 340 60 {lab=CMC}
C {lab_pin.sym} 340 60 0 1 {name=l3 sig_type=std_logic lab=CMC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -220 0 0 {name=M1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -220 2 0 {name=M2 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -250 20 -280 {lab=OUTP}
N 20 -280 120 -280 {lab=OUTP}
N 120 -280 120 -250 {lab=OUTP}
N 20 -280 20 -300 {lab=OUTP}
N 20 -190 20 -160 {lab=TP}
N 20 -160 120 -160 {lab=TP}
N 120 -160 120 -190 {lab=TP}
C {lab_pin.sym} -20 -220 0 0 {name=l4 sig_type=std_logic lab=PI}
C {lab_pin.sym} 160 -220 0 1 {name=l5 sig_type=std_logic lab=PIB}
C {lab_pin.sym} 20 -220 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -220 0 0 {name=l7 sig_type=std_logic lab=VDD}
T {M1, M2, PI: Cs+ to OUTP, a TG (output swings
0.65-1.15 V); PMOS LVT: min L 0.35} -200 -260 0 0 0.15 0.15 {}
N 20 -160 -100 -160 {lab=TP}
N 20 -160 20 -100 {lab=TP}
C {lab_pin.sym} -100 -160 0 0 {name=l8 sig_type=std_logic lab=TP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 -100 2 0 {name=M7 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -100 -160 -100 -130 {lab=TP}
N -100 -70 -100 -40 {lab=VCM}
C {lab_pin.sym} -100 -40 0 0 {name=l9 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -60 -100 0 1 {name=l10 sig_type=std_logic lab=PAB}
C {lab_pin.sym} -100 -100 0 0 {name=l11 sig_type=std_logic lab=VDD}
T {M7, PA: Cs+ top to VCM (0.9 V: LVT PMOS,
an LVT NMOS is below threshold at ss_cold)} -420 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 -70 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {Cs+ 50 fF unit} 30 -140 0 0 0.15 0.15 {}
N 20 -40 20 0 {lab=BP}
N 20 0 -80 0 {lab=BP}
N 20 0 140 0 {lab=BP}
C {lab_pin.sym} -80 0 0 0 {name=l12 sig_type=std_logic lab=BP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 60 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -80 0 -80 30 {lab=BP}
N -80 90 -80 120 {lab=VBC}
C {lab_pin.sym} -80 120 0 0 {name=l13 sig_type=std_logic lab=VBC}
C {lab_pin.sym} -120 60 0 0 {name=l14 sig_type=std_logic lab=PA}
C {lab_pin.sym} -80 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {M9, PA: Cs+ bottom to VBC} -200 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 60 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 140 0 140 30 {lab=BP}
N 140 90 140 120 {lab=CMC}
N 140 120 300 120 {lab=CMC}
C {lab_pin.sym} 100 60 0 0 {name=l16 sig_type=std_logic lab=PI}
C {lab_pin.sym} 140 60 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {M5, PI: Cs+ bottom to CMC (0.72-0.77 V:
LVT NMOS alone is on, Vov ~0.1 V at ss_cold)} 20 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 180 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 300 210 300 240 {lab=VBC}
C {lab_pin.sym} 300 240 0 1 {name=l18 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 260 180 0 0 {name=l19 sig_type=std_logic lab=RS}
C {lab_pin.sym} 300 180 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {M11, RS: CMC held at VBC in reset, when PI never comes: gives CMC its DC level
(operating point) and starts the loop near its settled state; minimum size, Vgs >= 0.9 V} 180 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -220 0 1 {name=M3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -220 2 1 {name=M4 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 580 -250 580 -280 {lab=OUTN}
N 580 -280 480 -280 {lab=OUTN}
N 480 -280 480 -250 {lab=OUTN}
N 580 -280 580 -300 {lab=OUTN}
N 580 -190 580 -160 {lab=TN}
N 580 -160 480 -160 {lab=TN}
N 480 -160 480 -190 {lab=TN}
C {lab_pin.sym} 620 -220 0 1 {name=l21 sig_type=std_logic lab=PI}
C {lab_pin.sym} 440 -220 0 0 {name=l22 sig_type=std_logic lab=PIB}
C {lab_pin.sym} 580 -220 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -220 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {M3, M4, PI: Cs- to OUTN, a TG} 640 -260 0 0 0.15 0.15 {}
N 580 -160 700 -160 {lab=TN}
N 580 -160 580 -100 {lab=TN}
C {lab_pin.sym} 700 -160 0 1 {name=l25 sig_type=std_logic lab=TN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -100 2 1 {name=M8 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 700 -160 700 -130 {lab=TN}
N 700 -70 700 -40 {lab=VCM}
C {lab_pin.sym} 700 -40 0 1 {name=l26 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 660 -100 0 0 {name=l27 sig_type=std_logic lab=PAB}
C {lab_pin.sym} 700 -100 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {M8, PA: Cs- top to VCM} 760 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -70 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {Cs- 50 fF unit} 500 -140 0 0 0.15 0.15 {}
N 580 -40 580 0 {lab=BN}
N 580 0 680 0 {lab=BN}
N 580 0 460 0 {lab=BN}
C {lab_pin.sym} 680 0 0 1 {name=l29 sig_type=std_logic lab=BN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 60 0 1 {name=M10 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 680 0 680 30 {lab=BN}
N 680 90 680 120 {lab=VBC}
C {lab_pin.sym} 680 120 0 1 {name=l30 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 720 60 0 1 {name=l31 sig_type=std_logic lab=PA}
C {lab_pin.sym} 680 60 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {M10, PA: Cs- bottom to VBC} 640 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 60 0 1 {name=M6 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 460 0 460 30 {lab=BN}
N 460 90 460 120 {lab=CMC}
N 460 120 300 120 {lab=CMC}
C {lab_pin.sym} 500 60 0 1 {name=l33 sig_type=std_logic lab=PI}
C {lab_pin.sym} 460 60 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {M6, PI: Cs- bottom to CMC} 420 150 0 0 0.15 0.15 {}
